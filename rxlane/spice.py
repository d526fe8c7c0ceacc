"""ngspice runs in a folder of their own, with the kit's OSDI model loaded."""
import re
import subprocess
from pathlib import Path

import numpy as np

from rxlane.corners import OSDI


class SimulationError(RuntimeError):
    pass


SPICEINIT = f"""set num_threads=1
osdi {OSDI}
"""

# ngspice on this kit can stop with exit code 0, so the log is read too
FATAL = re.compile(
    r"(?im)^.*(error|aborted|timestep too small|singular matrix|"
    r"no such vector|could not find|simulation\(s\) aborted|fatal).*$")
HARMLESS = re.compile(r"(?i)(unrecognized parameter|warning)")


def run(deck_text, folder, name="deck", timeout=3600):
    """Run one deck; return the log text. Raise SimulationError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
            text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = [m.group(0) for m in FATAL.finditer(text) if not HARMLESS.search(m.group(0))]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    return text


def read_table(path):
    """Read a wrdata file: columns of time and value pairs, as one array."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no output written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path}: output is empty")
    return data


def wrdata_columns(path, count):
    """wrdata writes x,y pairs for each vector: return x and the count y columns."""
    data = read_table(path)
    if data.shape[1] != 2 * count:
        raise SimulationError(
            f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]
