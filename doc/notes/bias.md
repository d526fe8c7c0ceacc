# Bias

## Design

The bench reference of 20 uA enters `iref` into a diode made of two stacked 4-fin NMOS devices. A matching stacked sink copies it into a 3-fin PMOS diode, and seven 3-fin PMOS devices mirror that current into seven diode-connected 2-fin NMOS devices, one for each `vbn` output. Every output has 1 pF to vss, and the PMOS gate has 0.5 pF to vdd.

| Output | Tails fed |
|---|---|
| vbn0 | ctle_stage1 |
| vbn1 | ctle_stage2 |
| vbn2 | delay_buf |
| vbn3 | summer, even |
| vbn4 | summer, odd |
| vbn5 | pi, data |
| vbn6 | pi, edge |

The reference and sink are stacked because the sink drain follows vdd. A stack of two moves less with its drain than a single device and costs no headroom there, since the sink has about 0.28 V.

## Results

`benches/bias_dc.sp` sweeps the supply over 0.665, 0.70 and 0.735 V at each corner. Each output drives a 10-fin replica tail held at 0.2 V, the quiescent tail Vds of stage 1 at ss. The reference includes the 100 kΩ across the bench source.

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply current at 0.70 V (uA) | 192 | 181 | 199 |
| Replica tail current at 0.70 V (uA/fin) | 9.44 | 8.66 | 9.98 |
| Replica tail current over supply | ±4.2% | ±4.9% | ±4.0% |

Every output gave the same figures. In the CTLE bench the stage current fed from this block moves ±5.8% at tt, ±6.8% at ss and ±5.4% at ff over the same supply range, because the tail Vds also follows the termination common mode (0.8·vdd).

## Open points

- The ±5% budget is met by the block alone but not by a CTLE tail fed from it. At ss about ±1.5% is the 100 kΩ across the bench reference, about ±3.4% the mirrors (the replica shows ±4.9% with the reference included) and about ±2% the CTLE tail Vds (the stage moves ±3.5% on the bench diode). The PMOS outputs are the larger part, because their drains sit at a fixed diode voltage while their sources follow vdd. A PMOS cascode does not fit at 0.665 V.
- The replica tail at 0.2 V carries about 8% less than 10 uA/fin because the output diodes sit at a Vds near 0.42 V. Tail sizes in the blocks should count on about 9.4 uA/fin at tt.

## Design failures and fixes

- A first cut with single devices everywhere gave ±4.6% (tt) and ±5.2% (ss) on the replica. Stacking the reference and sink brought this to ±4.2% and ±4.9%.
- Stacking the PMOS devices as well, or adding 2 to 6 kΩ of source degeneration to every mirror device, made things worse (±5.8 to ±7.6% at ss), because the PMOS outputs lose headroom at 0.665 V.
