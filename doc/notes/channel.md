# Channels

Both channels are the same edge-coupled stripline pair at two lengths. Each has a 100 nF series capacitor in each leg at the transmitter end, because the transmitter's common mode (0.35 V) and the on-die termination's differ, and 150 fF of pad and ESD from each leg to ground at the receiver end. The scikit-rf model in `channel/channel.py` is the reference. `channel/ladder.py` turns the same parameters into the ngspice subcircuits `channel_short` and `channel_long` that the lane benches include.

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

| channel | length | delay | loss at 3 GHz | at 6 GHz | at 12 GHz | ladder at 3 / 6 / 12 / 20 GHz |
|---|---|---|---|---|---|---|
| short | 96.52 mm | 643 ps | 2.94 dB | 5.00 dB | 8.83 dB | 2.95 / 4.97 / 8.83 / 13.80 dB |
| long | 313.04 mm | 2086 ps | 9.48 dB | 16.00 dB | 27.90 dB | 9.45 / 16.02 / 27.89 / 42.91 dB |

`doc/plots/channel_loss.png` shows SDD21 of both, model against ladder, written by `python3 channel/plot.py`.

## Ladder

Each leg is a chain of pi sections of plain L and C. The two legs' inductors of a section are coupled by a K element (k = 33/367) and their nodes by a leg-to-leg capacitor. The losses are lumped once per group of sections. A group carries, in each leg, R_DC in series with three stages of R parallel L for the skin effect. It also has four series R-C branches for the dielectric in each of the three positions (each leg to ground and leg to leg), in proportion to the line's own capacitances, so both modes see the right loss.

| channel | section delay | sections | group | groups |
|---|---|---|---|---|
| short | 3 ps | 216 | 6 sections | 36 |
| long | 6 ps | 348 | 3 sections | 116 |

- The section delay sets the cut-off at 1/(π·delay), 106 GHz for the short channel and 53 GHz for the long one. Above about 10 GHz a lumped section lags the line. The long channel's ladder lags its model by 9° at 6 GHz and 70° at 12 GHz, where the signal is already 28 dB down.
- The groups repeat every 18 ps, which puts their Bragg stop band at 28 GHz, above the band we use.
- The branch values are fitted for each channel from 10 MHz to 20 GHz. The fit matches the attenuation of the whole ladder through the Bloch propagation of one group, because a lumped ladder loses about 1/sqrt(1 - (π·f·delay)²) times more than its per-metre values say. It holds the internal reactance and the capacitance to the model's values, which keeps delay and impedance where the model has them.

The files are bench elements. Their values are not scaled by rscale or cscale and have no temperature coefficient, so they are the same at every corner. A deck uses them as follows:

```
.include channel/channel_long.sp
Xchannel txp txn rxp rxn vss channel_long
```

The committed `channel/channel_short.sp` and `channel/channel_long.sp` are output of `python3 channel/ladder.py`, and a test fails when they differ from what the writer produces.

## Verification

`tests/test_channel.py` runs in about 20 s. The pulse bench drives a one-UI pulse (83.33 ps, 15 ps edges) from 50 ohm a side. Each side's source swings 0.15 V either way of 0.35 V, so the differential EMF steps from -0.3 V to +0.3 V and back (0.6 Vppd). The load is 50 ohm a side returned to 0.56 V. The reference is the inverse FFT of the model's SDD21 times the spectrum of the same pulse, over a 20.48 ns window to 100 GHz. The coupling capacitors do not discharge in that window, so its DC bin takes the line's own DC gain. We compare the two over 1 ns that starts 0.25 ns ahead of the model's peak. The test requires the peak within 5% and the RMS error under 3% of the model's peak.

| channel | model peak | ladder peak | peak error | RMS error | ac error, 0.1 to 20 GHz |
|---|---|---|---|---|---|
| short | 231.6 mV | 227.8 mV | -1.6% | 0.70% | 0.05 dB |
| long | 111.5 mV | 111.8 mV | +0.3% | 1.21% | 0.08 dB |

The common mode (SCC21) of the ladder is within 0.34 dB of the model up to 20 GHz. The test also checks the pulse arithmetic against an ideal through, rejects the short ladder in place of the long one, and makes a missing, truncated, edited or unparsable ladder file raise.

## Simulation cost

A 20 ns transient of the ladder alone, at the lane's 0.2 ps step with only the two receiver nets saved, takes 114 s of CPU for the long channel and 42 s for the short one. The long channel has about 4400 unknowns, and ngspice's time grows with that count. The transistor lane, at about a CPU second a bit, spends about 240 s on the same 20 ns, so the long channel adds about half to every lane16 run.

We measured cheaper settings of the long ladder (20 ns figures scaled from 2 ns runs):

| section delay | group | CPU for 20 ns | pulse RMS error | worst ac error to 20 GHz |
|---|---|---|---|---|
| 6 ps | 3 sections (used) | 114 s (measured on 20 ns) | 1.21% | 0.08 dB |
| 6 ps | 4 sections | about 94 s | 1.22% | 0.17 dB, with a 2 dB step at the 20.8 GHz Bragg band |
| 8 ps | 3 sections | about 92 s | 2.05% | 0.22 dB |
| 6 ps | 8 sections | about 64 s | 1.20% | 0.32 dB, ripple at the 10.4 GHz Bragg band |

Note that ngspice keeps every node of the ladder when a deck saves nothing. A trial ladder of about 16000 unknowns grew past 6 GB in a 20 ns run before we stopped it, so a deck that includes a channel must `save` only the nets it needs.

## Design failures

- The first ladder put five skin stages and four dielectric branches a position in every 5 ps section. It cost 113 s for 2 ns, about 19 minutes for 20 ns. Lumping the losses once a group and fitting fewer branches cut this by ten.
- Fitting R(f) and the permittivity on their own left 4 to 8% error with three branches, and the ladder still lost too much near cut-off. Fitting through the Bloch propagation of a group fixed both.
- A fit that also tried to take out the ladder's phase lag with the loss branches spoilt the magnitude by 2 dB or more at 6 GHz. We dropped it and hold the reactance and capacitance to the model instead.
- The short channel with 6 ps sections rang after the pulse (peak 4.5% low), because it passes enough above 20 GHz to show the lag of the sections. 3 ps sections fixed it at a cost of 42 s for 20 ns.
- Groups of 24 ps or longer put a Bragg stop band at or below 20.8 GHz. Groups of 18 ps keep it at 28 GHz.

## Not run

- No corner runs, because the channel has no corner dependence.
- No transient of the channel with the transistor front end, which belongs to the lane benches.
