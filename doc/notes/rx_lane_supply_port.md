# Lane supply cut inside rx_lane

## Symptom
The first front-end pulse through the whole lane deck gave 70 nV at the summer output. The operating point showed every node of `rx_lane` near 0 V while the bench's `vdd` node sat at 0.70 V.

## Cause
The corner header defines a global parameter named `vdd`, and `rx_lane` then had `vdd` as its 103rd port. We cut the deck down to `rx_term` alone inside `rx_lane` and the fault stayed. Removing the global parameter cured it, and so did moving the supplies to the front of the port list. With `vdd` late in the long port list, ngspice did not join the port to the bench's supply net. The leaf blocks, with `vdd` late in short port lists, were not affected.

## Fix
`rx_lane` took `vdd vss` as its first two ports. Its ground and the group supplies that replaced `vdd` now take the same place, at the front. The leaf blocks keep the plan's port order.

## Port order
The supplies stay first. The lane has one supply port for each block group, so that a testbench can meter each group through its own 0 V source, and no port named `vdd`, because every block belongs to a group. The lane has 108 ports in this order:

| ports | direction | use |
|---|---|---|
| vss | supply | ground of every block |
| vdd_frontend | supply | rx_term, ctle_stage1, ctle_stage2, delay_buf |
| vdd_summers | supply | both summers with their tap DACs |
| vdd_slicers | supply | the four slicers |
| vdd_clkin | supply | the eight clk_inbuf |
| vdd_pi | supply | both interpolators and both cml2cmos |
| vdd_deser | supply | the four deser4 and div4 |
| vdd_bias | supply | bias |
| inp, inn | in | channel end, with the pads in the channel model |
| iref | in | 20 uA bias reference |
| ck7..ck0 | in | the eight bench phases |
| ctle1, ctle0, dly3..dly0, tap4..tap0 | in | CTLE, data delay and DFE tap codes |
| thde6..0, thdo6..0, thee6..0, theo6..0 | in | thresholds of the data even, data odd, edge even and edge odd slicers |
| dsela3..0, dselb3..0, dwb7..0 | in | data interpolator code |
| esela3..0, eselb3..0, ewb7..0 | in | edge interpolator code |
| rst_n | in | asynchronous reset of the word clock divider, active low |
| qde3..0, qdo3..0, qee3..0, qeo3..0 | out | data even, data odd, edge even and edge odd words, bit 3 the oldest |
| clk_1g5 | out | word clock, the logic samples the words on its rising edge |

Every bench holds rst_n low through the operating point and releases it afterwards (see the deser4 and div4 note).

## Supply meters
The lane and lane_op testbenches feed every group port from the one bench supply (`vdd_lane`) through a 0 V source named `vmeter_` and the group (`vmeter_frontend` for example). The 20 uA reference and its 100 kOhm source resistance return to `vdd_bias`, behind the bias meter, so the seven meters add up to `i(vdd_lane)`. The block decks of the characterisation take the lane's instances with every group port on the one supply.
