"""Receiver lane support code: corners, ngspice runs, measurements."""
