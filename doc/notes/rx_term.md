# Termination

## Design

Each input has 50 Ω to the on-die common mode `vcm`. A divider of 2.8 kΩ over 11.2 kΩ sets `vcm` at 0.8·vdd and draws 50 uA at 0.70 V, and 2 pF on `vcm` decouples it. The divider ratio does not move with `rscale`, so `vcm` is 0.560 V at tt, 0.532 V at ss and 0.588 V at ff. The input is AC coupled by the 100 nF capacitors in the channel, so no DC flows in the 50 Ω resistors.

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | pads, AC coupled |
| vcm | out | 0.8·vdd, 2.24 kΩ source, 2 pF |
| vdd, vss | supply | |

## Results

The termination was simulated only inside `benches/ctle.py`, which measured the common mode in the table above at each corner. No design failure was found in this block.
