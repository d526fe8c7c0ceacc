.subckt slicer inp inn clk thr6 thr5 thr4 thr3 thr2 thr1 thr0 q qb vdd vss

* STRONGARM
Ntail tail clk vss vss nmos_lvt nfin=24 $ about 0.9 mA peak, so the pair sources fall fast
Nin1 diffp inp tail vss nmos_lvt nfin=12 $ offset-sensitive, 12 fins for gm against the wire loads
Nin2 diffn inn tail vss nmos_lvt nfin=12 $ offset-sensitive, 12 fins for gm against the wire loads
Nref1 diffp refp tail vss nmos_lvt nfin=12 $ offset-sensitive, equal to the main pair for a linear threshold
Nref2 diffn refn tail vss nmos_lvt nfin=12 $ offset-sensitive, equal to the main pair for a linear threshold
Ncrossn1 latp latn diffp vss nmos_lvt nfin=12 $ offset-sensitive, regeneration gm
Ncrossn2 latn latp diffn vss nmos_lvt nfin=12 $ offset-sensitive, regeneration gm
Ncrossp1 latp latn vdd vdd pmos_lvt nfin=12 $ offset-sensitive, holds the losing side at vdd
Ncrossp2 latn latp vdd vdd pmos_lvt nfin=12 $ offset-sensitive, holds the losing side at vdd

* PRECHARGE
Nprelat1 latp clk vdd vdd pmos_lvt nfin=6 $ resets about 2 fF within the 83 ps low phase
Nprelat2 latn clk vdd vdd pmos_lvt nfin=6 $ resets about 2 fF within the 83 ps low phase
Nprediff1 diffp clk vdd vdd pmos_lvt nfin=4 $ clears the last decision from the pair drains
Nprediff2 diffn clk vdd vdd pmos_lvt nfin=4 $ clears the last decision from the pair drains

* SET-RESET LATCH
* latp and latn drive only inverters, whose input capacitance does not depend on the output state.
* A NAND latch loaded them unequally and held a 10 mV input to the previous decision. Pull-ups gated
* straight from latp and latn made the decisions alternate over a 2 mV band.
* The drivers break before they make. The 1-fin pull-down only starts the falling output, the other
* output's pull-up overtakes it one inverter later, and the keeper finishes the fall, so q and qb
* cross near 0.75 of vdd. Equal drivers crossed at 0.23 to 0.32 of vdd, where both tap devices of
* the summer fed from q and qb are nearly off and its DAC cells fell 108 mV under vdssat at ss.
Nsetinvp set latp vdd vdd pmos_lvt nfin=6 $ skewed high so set fires early
Nsetinvn set latp vss vss nmos_lvt nfin=1 $ skewed high so set fires early
Nresetinvp reset latn vdd vdd pmos_lvt nfin=6 $ skewed high so reset fires early
Nresetinvn reset latn vss vss nmos_lvt nfin=1 $ skewed high so reset fires early
Nsetbufp setb set vdd vdd pmos_lvt nfin=1 $ skewed low for a fast pull-up
Nsetbufn setb set vss vss nmos_lvt nfin=3 $ skewed low for a fast pull-up
Nresetbufp resetb reset vdd vdd pmos_lvt nfin=1 $ skewed low for a fast pull-up
Nresetbufn resetb reset vss vss nmos_lvt nfin=3 $ skewed low for a fast pull-up
Nqup q setb vdd vdd pmos_lvt nfin=12 $ 3 fF to mid-rail in about 5 ps at 19 uA/fin (ss)
Nqdown q reset vss vss nmos_lvt nfin=1 $ 25 uA at ss against the keeper's 19 uA, trails the pull-up
Nqbup qb resetb vdd vdd pmos_lvt nfin=12 $ 3 fF to mid-rail in about 5 ps at 19 uA/fin (ss)
Nqbdown qb set vss vss nmos_lvt nfin=1 $ 25 uA at ss against the keeper's 19 uA, trails the pull-up

* KEEPER
* The keepers also end each fall. A 2-fin nmos ended it 7 ps sooner but held the crossing lower.
Nkeepqp q qb vdd vdd pmos_lvt nfin=1 $ must stay under the 1-fin pull-down
Nkeepqn q qb vss vss nmos_lvt nfin=1 $ pulls q down once qb is up
Nkeepqbp qb q vdd vdd pmos_lvt nfin=1 $ must stay under the 1-fin pull-down
Nkeepqbn qb q vss vss nmos_lvt nfin=1 $ pulls qb down once q is up

* THRESHOLD DAC SWITCHES
* Each bit has two NAND2 gates followed by two inverters. pos is high for a positive threshold and
* neg for a negative one. Only inverters drive the legs, so that the neutral state does not depend
* on the sign bit. NAND outputs on the legs moved the code-0 trip by 0.15 mV with the sign.
* Switch fins follow the leg conductance on the upper bits, so that switch resistance stays at or
* below 1% of every leg. Smaller switches on the top bits would make the major-carry steps small.
Nsignbp signb thr6 vdd vdd pmos_lvt nfin=1 $ static, minimum size
Nsignbn signb thr6 vss vss nmos_lvt nfin=1 $ static, minimum size

* bit 5
Nposn5p1 posn5 thr5 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn5p2 posn5 signb vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn5n1 posn5 thr5 posmid5 vss nmos_lvt nfin=1 $ drives one inverter
Nposn5n2 posmid5 signb vss vss nmos_lvt nfin=1 $ drives one inverter
Npos5p pos5 posn5 vdd vdd pmos_lvt nfin=8 $ 1k switch against a 100k leg
Npos5n pos5 posn5 vss vss nmos_lvt nfin=8 $ 1k switch against a 100k leg
Nposb5p posb5 pos5 vdd vdd pmos_lvt nfin=8 $ 1k switch against a 100k leg
Nposb5n posb5 pos5 vss vss nmos_lvt nfin=8 $ 1k switch against a 100k leg
Nnegn5p1 negn5 thr5 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn5p2 negn5 thr6 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn5n1 negn5 thr5 negmid5 vss nmos_lvt nfin=1 $ drives one inverter
Nnegn5n2 negmid5 thr6 vss vss nmos_lvt nfin=1 $ drives one inverter
Nneg5p neg5 negn5 vdd vdd pmos_lvt nfin=8 $ 1k switch against a 100k leg
Nneg5n neg5 negn5 vss vss nmos_lvt nfin=8 $ 1k switch against a 100k leg
Nnegb5p negb5 neg5 vdd vdd pmos_lvt nfin=8 $ 1k switch against a 100k leg
Nnegb5n negb5 neg5 vss vss nmos_lvt nfin=8 $ 1k switch against a 100k leg

* bit 4
Nposn4p1 posn4 thr4 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn4p2 posn4 signb vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn4n1 posn4 thr4 posmid4 vss nmos_lvt nfin=1 $ drives one inverter
Nposn4n2 posmid4 signb vss vss nmos_lvt nfin=1 $ drives one inverter
Npos4p pos4 posn4 vdd vdd pmos_lvt nfin=4 $ 2k switch against a 200k leg
Npos4n pos4 posn4 vss vss nmos_lvt nfin=4 $ 2k switch against a 200k leg
Nposb4p posb4 pos4 vdd vdd pmos_lvt nfin=4 $ 2k switch against a 200k leg
Nposb4n posb4 pos4 vss vss nmos_lvt nfin=4 $ 2k switch against a 200k leg
Nnegn4p1 negn4 thr4 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn4p2 negn4 thr6 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn4n1 negn4 thr4 negmid4 vss nmos_lvt nfin=1 $ drives one inverter
Nnegn4n2 negmid4 thr6 vss vss nmos_lvt nfin=1 $ drives one inverter
Nneg4p neg4 negn4 vdd vdd pmos_lvt nfin=4 $ 2k switch against a 200k leg
Nneg4n neg4 negn4 vss vss nmos_lvt nfin=4 $ 2k switch against a 200k leg
Nnegb4p negb4 neg4 vdd vdd pmos_lvt nfin=4 $ 2k switch against a 200k leg
Nnegb4n negb4 neg4 vss vss nmos_lvt nfin=4 $ 2k switch against a 200k leg

* bit 3
Nposn3p1 posn3 thr3 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn3p2 posn3 signb vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn3n1 posn3 thr3 posmid3 vss nmos_lvt nfin=1 $ drives one inverter
Nposn3n2 posmid3 signb vss vss nmos_lvt nfin=1 $ drives one inverter
Npos3p pos3 posn3 vdd vdd pmos_lvt nfin=2 $ 4k switch against a 400k leg
Npos3n pos3 posn3 vss vss nmos_lvt nfin=2 $ 4k switch against a 400k leg
Nposb3p posb3 pos3 vdd vdd pmos_lvt nfin=2 $ 4k switch against a 400k leg
Nposb3n posb3 pos3 vss vss nmos_lvt nfin=2 $ 4k switch against a 400k leg
Nnegn3p1 negn3 thr3 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn3p2 negn3 thr6 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn3n1 negn3 thr3 negmid3 vss nmos_lvt nfin=1 $ drives one inverter
Nnegn3n2 negmid3 thr6 vss vss nmos_lvt nfin=1 $ drives one inverter
Nneg3p neg3 negn3 vdd vdd pmos_lvt nfin=2 $ 4k switch against a 400k leg
Nneg3n neg3 negn3 vss vss nmos_lvt nfin=2 $ 4k switch against a 400k leg
Nnegb3p negb3 neg3 vdd vdd pmos_lvt nfin=2 $ 4k switch against a 400k leg
Nnegb3n negb3 neg3 vss vss nmos_lvt nfin=2 $ 4k switch against a 400k leg

* bit 2
Nposn2p1 posn2 thr2 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn2p2 posn2 signb vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn2n1 posn2 thr2 posmid2 vss nmos_lvt nfin=1 $ drives one inverter
Nposn2n2 posmid2 signb vss vss nmos_lvt nfin=1 $ drives one inverter
Npos2p pos2 posn2 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 800k leg
Npos2n pos2 posn2 vss vss nmos_lvt nfin=1 $ 8k switch against a 800k leg
Nposb2p posb2 pos2 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 800k leg
Nposb2n posb2 pos2 vss vss nmos_lvt nfin=1 $ 8k switch against a 800k leg
Nnegn2p1 negn2 thr2 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn2p2 negn2 thr6 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn2n1 negn2 thr2 negmid2 vss nmos_lvt nfin=1 $ drives one inverter
Nnegn2n2 negmid2 thr6 vss vss nmos_lvt nfin=1 $ drives one inverter
Nneg2p neg2 negn2 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 800k leg
Nneg2n neg2 negn2 vss vss nmos_lvt nfin=1 $ 8k switch against a 800k leg
Nnegb2p negb2 neg2 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 800k leg
Nnegb2n negb2 neg2 vss vss nmos_lvt nfin=1 $ 8k switch against a 800k leg

* bit 1
Nposn1p1 posn1 thr1 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn1p2 posn1 signb vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn1n1 posn1 thr1 posmid1 vss nmos_lvt nfin=1 $ drives one inverter
Nposn1n2 posmid1 signb vss vss nmos_lvt nfin=1 $ drives one inverter
Npos1p pos1 posn1 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 1600k leg
Npos1n pos1 posn1 vss vss nmos_lvt nfin=1 $ 8k switch against a 1600k leg
Nposb1p posb1 pos1 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 1600k leg
Nposb1n posb1 pos1 vss vss nmos_lvt nfin=1 $ 8k switch against a 1600k leg
Nnegn1p1 negn1 thr1 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn1p2 negn1 thr6 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn1n1 negn1 thr1 negmid1 vss nmos_lvt nfin=1 $ drives one inverter
Nnegn1n2 negmid1 thr6 vss vss nmos_lvt nfin=1 $ drives one inverter
Nneg1p neg1 negn1 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 1600k leg
Nneg1n neg1 negn1 vss vss nmos_lvt nfin=1 $ 8k switch against a 1600k leg
Nnegb1p negb1 neg1 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 1600k leg
Nnegb1n negb1 neg1 vss vss nmos_lvt nfin=1 $ 8k switch against a 1600k leg

* bit 0
Nposn0p1 posn0 thr0 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn0p2 posn0 signb vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nposn0n1 posn0 thr0 posmid0 vss nmos_lvt nfin=1 $ drives one inverter
Nposn0n2 posmid0 signb vss vss nmos_lvt nfin=1 $ drives one inverter
Npos0p pos0 posn0 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 3200k leg
Npos0n pos0 posn0 vss vss nmos_lvt nfin=1 $ 8k switch against a 3200k leg
Nposb0p posb0 pos0 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 3200k leg
Nposb0n posb0 pos0 vss vss nmos_lvt nfin=1 $ 8k switch against a 3200k leg
Nnegn0p1 negn0 thr0 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn0p2 negn0 thr6 vdd vdd pmos_lvt nfin=1 $ drives one inverter
Nnegn0n1 negn0 thr0 negmid0 vss nmos_lvt nfin=1 $ drives one inverter
Nnegn0n2 negmid0 thr6 vss vss nmos_lvt nfin=1 $ drives one inverter
Nneg0p neg0 negn0 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 3200k leg
Nneg0n neg0 negn0 vss vss nmos_lvt nfin=1 $ 8k switch against a 3200k leg
Nnegb0p negb0 neg0 vdd vdd pmos_lvt nfin=1 $ 8k switch against a 3200k leg
Nnegb0n negb0 neg0 vss vss nmos_lvt nfin=1 $ 8k switch against a 3200k leg

* THRESHOLD DAC RESISTORS
* Every bit keeps one half leg at each rail when off, so the reference common mode and the node
* conductance do not move with the code and the DAC stays linear.
Rrefp5a refp posb5 {100k*rscale}
Rrefp5b refp neg5 {100k*rscale}
Rrefn5a refn negb5 {100k*rscale}
Rrefn5b refn pos5 {100k*rscale}
Rrefp4a refp posb4 {200k*rscale}
Rrefp4b refp neg4 {200k*rscale}
Rrefn4a refn negb4 {200k*rscale}
Rrefn4b refn pos4 {200k*rscale}
Rrefp3a refp posb3 {400k*rscale}
Rrefp3b refp neg3 {400k*rscale}
Rrefn3a refn negb3 {400k*rscale}
Rrefn3b refn pos3 {400k*rscale}
Rrefp2a refp posb2 {800k*rscale}
Rrefp2b refp neg2 {800k*rscale}
Rrefn2a refn negb2 {800k*rscale}
Rrefn2b refn pos2 {800k*rscale}
Rrefp1a refp posb1 {1600k*rscale}
Rrefp1b refp neg1 {1600k*rscale}
Rrefn1a refn negb1 {1600k*rscale}
Rrefn1b refn pos1 {1600k*rscale}
Rrefp0a refp posb0 {3200k*rscale}
Rrefp0b refp neg0 {3200k*rscale}
Rrefn0a refn negb0 {3200k*rscale}
Rrefn0b refn pos0 {3200k*rscale}

* REFERENCE COMMON MODE AND FILTER
* The dividers put refp and refn at 0.80*vdd, where the summer output sits at every corner when
* its tail is fed from the bias block (0.797 to 0.803 of vdd). The threshold scales with the gm
* ratio of the two pairs, which moves by about 0.6% for each mV of common-mode difference.
Rrefptop refp vdd {13.08k*rscale} $ with the DAC legs, 0.80*vdd through 8.3k
Rrefpbottom refp vss {229.7k*rscale} $ keeps the node at 8.3k, so the DAC step is unchanged
Rrefntop refn vdd {13.08k*rscale} $ with the DAC legs, 0.80*vdd through 8.3k
Rrefnbottom refn vss {229.7k*rscale} $ keeps the node at 8.3k, so the DAC step is unchanged
* The caps absorb the kickback from the threshold pair. With 8.3k they settle in about 1.5 ns after
* power-up or a code change.
Crefp refp vss {40f*cscale}
Crefn refn vss {40f*cscale}

* WIRE LOAD
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_diffp diffp vss {0.15f*cscale*wscale}
Cw_diffn diffn vss {0.15f*cscale*wscale}
Cw_latp latp vss {0.15f*cscale*wscale}
Cw_latn latn vss {0.15f*cscale*wscale}
Cw_q q vss {0.15f*cscale*wscale}
Cw_qb qb vss {0.15f*cscale*wscale}
Cw_set set vss {0.15f*cscale*wscale}
Cw_reset reset vss {0.15f*cscale*wscale}
Cw_setb setb vss {0.15f*cscale*wscale}
Cw_resetb resetb vss {0.15f*cscale*wscale}
Cw_signb signb vss {0.15f*cscale*wscale}
Cw_refp refp vss {0.15f*cscale*wscale}
Cw_refn refn vss {0.15f*cscale*wscale}
Cw_posn5 posn5 vss {0.15f*cscale*wscale}
Cw_posmid5 posmid5 vss {0.15f*cscale*wscale}
Cw_pos5 pos5 vss {0.15f*cscale*wscale}
Cw_posb5 posb5 vss {0.15f*cscale*wscale}
Cw_negn5 negn5 vss {0.15f*cscale*wscale}
Cw_negmid5 negmid5 vss {0.15f*cscale*wscale}
Cw_neg5 neg5 vss {0.15f*cscale*wscale}
Cw_negb5 negb5 vss {0.15f*cscale*wscale}
Cw_posn4 posn4 vss {0.15f*cscale*wscale}
Cw_posmid4 posmid4 vss {0.15f*cscale*wscale}
Cw_pos4 pos4 vss {0.15f*cscale*wscale}
Cw_posb4 posb4 vss {0.15f*cscale*wscale}
Cw_negn4 negn4 vss {0.15f*cscale*wscale}
Cw_negmid4 negmid4 vss {0.15f*cscale*wscale}
Cw_neg4 neg4 vss {0.15f*cscale*wscale}
Cw_negb4 negb4 vss {0.15f*cscale*wscale}
Cw_posn3 posn3 vss {0.15f*cscale*wscale}
Cw_posmid3 posmid3 vss {0.15f*cscale*wscale}
Cw_pos3 pos3 vss {0.15f*cscale*wscale}
Cw_posb3 posb3 vss {0.15f*cscale*wscale}
Cw_negn3 negn3 vss {0.15f*cscale*wscale}
Cw_negmid3 negmid3 vss {0.15f*cscale*wscale}
Cw_neg3 neg3 vss {0.15f*cscale*wscale}
Cw_negb3 negb3 vss {0.15f*cscale*wscale}
Cw_posn2 posn2 vss {0.15f*cscale*wscale}
Cw_posmid2 posmid2 vss {0.15f*cscale*wscale}
Cw_pos2 pos2 vss {0.15f*cscale*wscale}
Cw_posb2 posb2 vss {0.15f*cscale*wscale}
Cw_negn2 negn2 vss {0.15f*cscale*wscale}
Cw_negmid2 negmid2 vss {0.15f*cscale*wscale}
Cw_neg2 neg2 vss {0.15f*cscale*wscale}
Cw_negb2 negb2 vss {0.15f*cscale*wscale}
Cw_posn1 posn1 vss {0.15f*cscale*wscale}
Cw_posmid1 posmid1 vss {0.15f*cscale*wscale}
Cw_pos1 pos1 vss {0.15f*cscale*wscale}
Cw_posb1 posb1 vss {0.15f*cscale*wscale}
Cw_negn1 negn1 vss {0.15f*cscale*wscale}
Cw_negmid1 negmid1 vss {0.15f*cscale*wscale}
Cw_neg1 neg1 vss {0.15f*cscale*wscale}
Cw_negb1 negb1 vss {0.15f*cscale*wscale}
Cw_posn0 posn0 vss {0.15f*cscale*wscale}
Cw_posmid0 posmid0 vss {0.15f*cscale*wscale}
Cw_pos0 pos0 vss {0.15f*cscale*wscale}
Cw_posb0 posb0 vss {0.15f*cscale*wscale}
Cw_negn0 negn0 vss {0.15f*cscale*wscale}
Cw_negmid0 negmid0 vss {0.15f*cscale*wscale}
Cw_neg0 neg0 vss {0.15f*cscale*wscale}
Cw_negb0 negb0 vss {0.15f*cscale*wscale}

.ends slicer
