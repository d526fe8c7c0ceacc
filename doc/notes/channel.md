# Channels

Both channels are the same edge-coupled stripline pair at two lengths. Each has a 100 nF series capacitor in each leg at the transmitter end, because the transmitter's common mode (0.35 V) and the on-die termination's differ, and 150 fF of pad and ESD from each leg to ground at the receiver end. The scikit-rf model in `channel/channel.py` is the reference. `channel/macromodel.py` fits the same line with rational functions and writes the ngspice subcircuits `channel_short` and `channel_long` that the lane benches include.

## Line parameters

The pair is symmetric, so we model it by its odd mode (differential) and even mode (common). The capacitances are given at 1 GHz.

| parameter | value |
|---|---|
| self inductance of a leg | 367 nH/m |
| mutual inductance | 33 nH/m |
| capacitance of a leg to the planes | 111 pF/m |
| capacitance leg to leg | 11 pF/m |
| DC resistance of a leg | 20 ohm/m |
| skin resistance coefficient | 3.5 mohm/m/sqrt(Hz) |
| relative permittivity, loss tangent | 4.0, 0.025 at 1 GHz |

The internal impedance of a conductor is R_DC·sqrt(1 + j·f/f_skin), with f_skin = (R_DC/R_SKIN)²/2 = 16.3 MHz. Its real part is R_DC at DC and R_SKIN·sqrt(f) well above f_skin, and its imaginary part is the internal inductance that goes with that resistance, so the model stays causal. The laminate is a wideband Debye (Djordjevic-Sarkar) dielectric between 1 kHz and 1 THz, which keeps the loss tangent within 0.024 to 0.026 over 0.1 to 20 GHz and lowers the capacitance by about 3.5% a decade. G is ω·C·tanδ of that permittivity.

With these values the odd-mode impedance is 51.4 ohm (103 ohm differential) and the even-mode impedance 61.4 ohm, both at 1 to 6 GHz. The delay is 6.67 ps/mm.

## Lengths and loss

A root search on the length sets SDD21 with the pads, referenced to 50 ohm a side, to the target loss at 6 GHz.

| channel | length | delay | loss at 3 GHz | at 6 GHz | at 12 GHz | ngspice at 6 GHz |
|---|---|---|---|---|---|---|
| short | 96.52 mm | 643 ps | 2.94 dB | 5.00 dB | 8.83 dB | 5.0015 dB |
| long | 313.04 mm | 2086 ps | 9.48 dB | 16.00 dB | 27.90 dB | 16.001 dB |

`doc/plots/channel_loss.png` shows SDD21 of both, model against ngspice, written by `python3 channel/plot.py`.

## Macromodel

The subcircuit is a method-of-characteristics model of the coupled line. At each end a mode is a characteristic impedance Zc in series with a source E, and E is the far end's V + Zc·I after the line's propagation. The coupling capacitors and pads are plain capacitors outside it, as in the scikit-rf model.

- **Ends.** Each leg passes through the odd-mode Zc to its own source, and the two sources meet at a common node that returns to vss through (Ze − Zo)/2. A differential current sees Zo and a common one Ze, so both modes have their own impedance and no controlled source carries the pin current. The sources hold Ee + Eo and Ee − Eo.
- **Impedances.** Zo (9 real poles) and (Ze − Zo)/2 (6 real poles) are fitted from 10 kHz to 60 GHz and written as a resistor in series with R‖C stages (positive residues) and R‖L stages (negative residues). Every element is positive, so these networks are passive by construction.
- **Waves.** Each end launches V + Zc·I of each mode (a B source) into a 50 ohm lossless T line matched at its far end. The T line carries the mode's phase delay at 300 GHz (1993.2 ps odd and 1992.3 ps even on the long channel, 614.6 and 614.3 ps on the short one). Behind it the rest of the propagation is a fit with 16 states, each a capacitor with a conductance to vss, driven by 1 mS transconductances. The states are scaled to the wave's own volts so that ngspice's tolerances apply to them.
- **Leaks.** 1 Mohm from each pin to vss.

Each channel has 112 reactive states and about 170 circuit equations in ngspice, against about 4400 for the 348-section ladder that this replaces.

| figure | short | long |
|---|---|---|
| propagation fit, worst error, 10 kHz to 60 GHz | 3.9e-5 | 8.7e-5 |
| Zo and Ze fit, worst relative error above 1 MHz | 0.17%, 0.25% | 0.17%, 0.25% |
| passivity margin, 1 Hz to 10 THz (smallest real part of a line eigen-admittance) | 1.0 µS | 1.0 µS |
| same without the leaks | 1.8 nS | 1.6 nS |

The DC series resistance of the fitted line is 2.6 ohm (short) and 7.9 ohm (long), against 1.9 and 6.3 ohm in the model. The fit starts at 10 kHz and the coupling capacitors block DC, so only the operating point sees this.

The files are bench elements. Their values are not scaled by rscale or cscale and have no temperature coefficient, so they are the same at every corner. A deck uses them as follows:

```
.include channel/channel_long.sp
Xchannel txp txn rxp rxn vss channel_long
```

The committed `channel/channel_short.sp` and `channel/channel_long.sp` are output of `python3 channel/macromodel.py`, and their first line says so. A test compares them with a fresh fit element by element. Names and nodes must be equal and every number within a relative 1e-4. Random errors of 1e-10 on every sample of the fitted functions move the written values by at most 2e-6, so package versions that differ in the last digits pass. The fit magnifies such errors about 1e4 times, so the length root is solved to 1e-12 m. At its old tolerance of 1e-7 m a length could move the written values by more than 1e-4.

## Verification

`tests/test_channel.py` runs in about 5 s. The pulse bench drives a one-UI pulse (83.33 ps, 15 ps edges) from 50 ohm a side. Each side's source swings 0.15 V either way of 0.35 V, so the differential EMF steps from -0.3 V to +0.3 V and back (0.6 Vppd). The load is 50 ohm a side returned to 0.56 V. The reference is the inverse FFT of the model's SDD21 times the spectrum of the same pulse, over a 20.48 ns window to 100 GHz. The coupling capacitors do not discharge in that window, so its DC bin takes the line's own DC gain. We compare the two over 1 ns that starts 0.25 ns ahead of the model's peak. The test requires the peak within 5% and the RMS error under 3% of the model's peak.

| channel | model peak | ngspice peak | peak error | RMS error |
|---|---|---|---|---|
| short | 231.58 mV | 231.55 mV | −0.016% | 0.004% |
| long | 111.52 mV | 111.51 mV | −0.013% | 0.007% |

The ac runs (0.1 to 20 GHz, 200 points) drive each mode at one end and compare the netlist with the scikit-rf four-port:

| figure | short | long | test limit |
|---|---|---|---|
| SDD21, worst error | 0.0022 dB | 0.0089 dB | 0.05 dB |
| SCC21, worst error | 0.0027 dB | 0.0078 dB | 0.05 dB |
| SDD12 (driven from the receiver end), worst error | 0.0022 dB | 0.0089 dB | 0.05 dB |
| SDD11, SDD22, SCC11, worst vector error | 0.0016 | 0.0014 | 0.01 |

The operating point leaves the line side of the coupling capacitors at the termination's 0.56 V (0.55993 V through the leaks) and the transmitter pins at 0.35 V, so a transient starts with the capacitors settled. A 20 ns run of the long channel with the lane's steps rings by less than 0.01 mV over its last 5 ns. The tests also check the vector fit against a known rational function, the passivity check against a gain of 1% in either mode and against negative leaks, the file comparison against changed values, nodes, names, signs and lines in both orders, and they make a missing, truncated, edited or unparsable netlist raise.

## Simulation cost

The lane transient is dominated by the transistors, not by the channel. The long channel alone, driven by the lane's 219-bit PRBS7 transmitter with the lane's steps (0.5 ps, largest 2 ps), takes 10.6 s of CPU as the ladder (4419 equations) and 0.66 s as the macromodel (179 equations), for the same 9772 timepoints. Inside the lane the difference nearly vanishes:

| lane16 transient at tt, 219 bits (18.35 ns) | Newton iterations | timepoints | transient CPU | device load | factor, solve and truncation | CPU an iteration |
|---|---|---|---|---|---|---|
| ladder | 40264 | 9772 | 605 s | 533 s | 49.7 s (8.2%) | 15.0 ms |
| ladder | 40264 | 9772 | 346 s | 304 s | 30.0 s (8.7%) | 8.6 ms |
| ladder | 40264 | 9772 | 624 s | 553 s | 50.1 s (8.0%) | 15.5 ms |
| macromodel, first version | 40345 | 9775 | 338 s | 311 s | 20.1 s (6.0%) | 8.4 ms |
| macromodel | 40348 | 9775 | 445 s | 411 s | 26.3 s (5.9%) | 11.0 ms |
| macromodel, 2.5 ps and looser tolerances (below) | 33141 | 7993 | 531 s | 495 s | 28.3 s (5.3%) | 16.0 ms |

The runs used the tt codes of the last lane16 run (ctle 3, tap 1, pi 1) and the blocks as committed before the channel change. ngspice spends 88 to 90% of the transient loading the devices, nearly all of it in the 1700 BSIM-CMG instances, so the cost follows the count of Newton iterations (184 a bit). The macromodel takes the matrix work from about 8.5% of the transient to 6%. Its summer outputs at the data clock's edges differ from the ladder's by 5.9 mV at most (2.7 mV RMS, which is the ladder's own 1.2% pulse error) with the same decisions.

Note that the CPU time of the same deck ranged from 8.4 to 15.5 ms an iteration on this machine as the load from other jobs changed, which is 1.5 to 2.9 s a bit. Only runs made back to back, or counts of iterations, can be compared.

What else moves the lane's cost, measured on 80-bit runs of the same transient with the macromodel:

| change | timepoints | iterations | summer output at the data clock, against 2 ps |
|---|---|---|---|
| none (2 ps largest step) | 3602 | 14867 | reference |
| vntol 1e-5 | 3602 | 14695 (−1%) | identical to 0.01 mV |
| reltol 2e-3 | 3598 | 14462 (−3%) | identical to 0.01 mV |
| vntol 1e-5, abstol 1e-10, reltol 2e-3 | 3598 | 13834 (−7%) | identical to 0.01 mV |
| 2.5 ps largest step | 2945 | 12766 (−14%) | 0.7 mV worst, same decisions |
| 3, 4 or 6 ps largest step | | | stops with "timestep too small" within 0.4 ns |
| 3 ps largest step, Gear integration | | | stops within 0.3 ns |

Together, the 2.5 ps step and the looser tolerances take the 219-bit transient from 40348 to 33141 iterations (−18%), with the summer outputs within 0.7 mV of the 2 ps run and the same decisions. At the best cost an iteration seen here (8.4 ms) that is 1.27 s a bit, so the 1.2 s target is not reached by the channel and the solver settings alone, and under load it is 2.4 s a bit. A 4 ps step also stalls with the ladder (at 0.17 ns), so the limit lies with the transistor models, as at ff. We did not measure fewer saved vectors, because the bench already saves only the 17 it uses and writes them once a timepoint, not once an iteration. What is left is the number of device evaluations, that is fewer iterations a timepoint (now 4.1) or fewer simulated bits, which the 127 compared bits and the preamble fix at about 219.

## Design failures

- **Breakpoint storm in the T lines.** ngspice's T line sets a breakpoint one delay after every timepoint where its input's slope changes by more than rel times the slope (rel = 1 by default). The echoes between the two ends set breakpoints ever closer together, and a 2.7 ns pulse on the short channel did not finish in 10 minutes (0.04 ps steps after the first echo). rel=10 turns the test off, since the change can never exceed twice the slope, and the run takes 0.3 s.
- **Modal split in controlled sources.** The first netlist split the pins into odd and even nodes with voltage-controlled voltage sources, zero-volt current sensors and current-controlled current sources. It ran alone, but inside the lane with KLU the transient's step collapsed to 1e-19 s at 10 fs. The pin-level form above (each leg's Zo, the two wave sources and the shared impedance) has no current sensing and runs under KLU.
- **Delay taken at Nyquist.** With the T line at the phase delay of 20 to 60 GHz, 30 to 55 ps of delay was left in the low-frequency part and the fits missed by 1 to 6%. The delay at 300 GHz leaves a nearly minimum-phase rest that fits to 1e-4.
- **Passivity below the fit band.** With seven poles in Zo, the common-mode admittance of the long line fell 2 nS below zero just under 10 kHz. Nine poles and the leaks fixed it, and `write()` refuses a model whose margin is negative.
- **Lane operating point.** With 100 Mohm leaks the whole lane's operating point at tt failed (dynamic gmin, true gmin and source stepping all failed at xlane.c1p). The same netlist passed at ss and ff. Without leaks the lane passed at tt, ss and ff, and with the 1 Mohm leaks now used it passed at tt, ss and ff, at tt and ss with wscale 2, and on the short channel at tt. The lane's operating point needs dynamic gmin stepping with every channel we tried and warns of singular matrices at code pins and latch nodes. It passes or fails on changes as small as this, which belongs to the lane's open operating-point item, not to the channel.

## Not run

- No corner runs of the channel itself, because it has no corner dependence. The lane's operating point with the macromodel was run at the corners listed above. The lane transient with the macromodel was run at tt only, and the short channel only in the operating point.
- The 2.5 ps largest step and the looser tolerances were tried at tt only. At ff the bench already needs 1 ps.
- The lane bench itself (code search and error count) was not run with the macromodel. The lane transient was driven with the tt codes of the last lane16 run.
