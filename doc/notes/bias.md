# Bias

## Design

The bench reference of 20 uA enters `iref` into a diode made of two stacked 4-fin NMOS devices. A matching stacked sink copies it into a 3-fin PMOS diode, and seven 3-fin PMOS devices mirror that current into seven diode-connected NMOS devices, one for each `vbn` output. The diodes have 2 fins, except those of the CTLE (24 fins on `vbn0` and 4 fins on `vbn1`) and the summers (6 fins on `vbn3` and `vbn4`). The CTLE's stage 1 tails then run at about 0.9 uA/fin, where their vdssat is low enough for the large-signal check (CTLE note), the stage 2 tails at about 5 uA/fin, and the summer tails at about 3.5 uA/fin, where their vdssat is 0.12 V at ss (summer note). The delay buffer takes a 2-fin copy of `vbn2` into a local diode of its own (delay buffer note). Every output has 1 pF to vss, and the PMOS gate has 0.5 pF to vdd.

| Output | Tails fed | Diode |
|---|---|---|
| vbn0 | ctle_stage1 | 24 fins |
| vbn1 | ctle_stage2 | 4 fins |
| vbn2 | delay_buf | 2 fins |
| vbn3 | summer, even | 6 fins |
| vbn4 | summer, odd | 6 fins |
| vbn5 | pi, data | 2 fins |
| vbn6 | pi, edge | 2 fins |

The reference and sink are stacked because the sink drain follows vdd. A stack of two moves less with its drain than a single device and costs no headroom there, since the sink has about 0.28 V.

## Results

`benches/bias_dc.sp` sweeps the supply over 0.665, 0.70 and 0.735 V at each corner. Each output drives a 10-fin replica tail held at 0.2 V, near the quiescent tail Vds of the CTLE at ss. The reference includes the 100 kΩ across the bench source. The figures come from own runs of that deck with the corner header and the bias block in front of it (transistors), with the CTLE diodes at 24 and 4 fins.

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply current at 0.70 V (uA) | 194 | 185 | 201 |
| Replica tail current at 0.70 V, vbn2, vbn5 and vbn6 (uA/fin) | 9.44 | 8.66 | 9.98 |
| Replica tail current over supply, vbn2, vbn5 and vbn6 | ±4.2% | ±4.9% | ±4.0% |
| Replica tail current at 0.70 V, vbn1 (uA/fin) | 5.07 | 4.80 | 5.27 |
| Replica tail current over supply, vbn1 | ±4.0% | ±4.5% | ±3.9% |
| Replica tail current at 0.70 V, vbn3 and vbn4 (uA/fin) | 3.47 | 3.31 | 3.59 |
| Replica tail current over supply, vbn3 and vbn4 | ±3.9% | ±4.4% | ±3.9% |
| Replica tail current at 0.70 V, vbn0 (uA/fin) | 0.917 | 0.893 | 0.946 |
| Replica tail current over supply, vbn0 | ±3.7% | ±4.1% | ±3.8% |

The vbn3 and vbn4 rows come from own runs of the same deck after the summers' diodes went to 6 fins, which moved the supply current to 196.7, 188.4 and 203.1 uA at tt, ss and ff. The other outputs on 2-fin diodes gave the same figures. The larger diodes sit lower (0.25 V on vbn0 at ss, against about 0.42 V), and their replicas move less with supply. In the CTLE bench's ac deck at ss (own runs at 0.665, 0.70 and 0.735 V) the stage currents move ±5.3% (stage 1) and ±5.6% (stage 2), against ±6.8% and ±6.3% with 2-fin diodes, because the tail Vds also follows the termination common mode (0.8·vdd).

## Open points

- The ±5% budget is met by the block alone but not by a CTLE stage fed from it (±5.3% and ±5.6% at ss). With 2-fin diodes, at ss about ±1.5% is the 100 kΩ across the bench reference, about ±3.4% the mirrors (the replica shows ±4.9% with the reference included) and about ±2% the CTLE tail Vds (the stage moves ±3.5% on the bench diode). The PMOS outputs are the larger part, because their drains sit at a fixed diode voltage while their sources follow vdd. A PMOS cascode does not fit at 0.665 V.
- The replica tail at 0.2 V carries about 8% less than 10 uA/fin because the 2-fin output diodes sit at a Vds near 0.42 V. Tail sizes in the blocks on those outputs should count on about 9.4 uA/fin at tt.

## Design failures and fixes

- A first cut with single devices everywhere gave ±4.6% (tt) and ±5.2% (ss) on the replica. Stacking the reference and sink brought this to ±4.2% and ±4.9%.
- Stacking the PMOS devices as well, or adding 2 to 6 kΩ of source degeneration to every mirror device, made things worse (±5.8 to ±7.6% at ss), because the PMOS outputs lose headroom at 0.665 V.
