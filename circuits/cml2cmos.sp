.subckt cml2cmos inp inn out outb vdd vss

* AC COUPLING
Ccoupp inp acp {30f*cscale}    $ 30 fF against about 1 fF of gate keeps 95% of the swing
Ccoupn inn acn {30f*cscale}

* SELF-BIASED FIRST STAGE
* The feedback resistors hold each input at its own inverter threshold, so the duty cycle does not follow the interpolator common mode.
Rfbp acp firstp {20k*rscale}   $ high-pass corner far below 6 GHz, settles in about 1 ns
Rfbn acn firstn {20k*rscale}
Nfirstpdown firstp acp vss vss nmos_lvt nfin=2   $ smallest stage, keeps the 2:3 ratio of the chain for a common threshold
Nfirstpup firstp acp vdd vdd pmos_lvt nfin=3
Nfirstndown firstn acn vss vss nmos_lvt nfin=2
Nfirstnup firstn acn vdd vdd pmos_lvt nfin=3

* SECOND STAGE
Nsecondpdown secondp firstp vss vss nmos_lvt nfin=6   $ fan-out of 3
Nsecondpup secondp firstp vdd vdd pmos_lvt nfin=8
Nsecondndown secondn firstn vss vss nmos_lvt nfin=6
Nsecondnup secondn firstn vdd vdd pmos_lvt nfin=8

* CROSS-COUPLED KEEPER
* Kept at a third of the second stage so it aligns the two sides without latching them.
Nkeeppdown secondp secondn vss vss nmos_lvt nfin=2
Nkeeppup secondp secondn vdd vdd pmos_lvt nfin=3
Nkeepndown secondn secondp vss vss nmos_lvt nfin=2
Nkeepnup secondn secondp vdd vdd pmos_lvt nfin=3

* OUTPUT DRIVERS
Noutdown out secondn vss vss nmos_lvt nfin=24    $ 10-90 edge near 20 ps into 25 fF of clock pins at tt
Noutup out secondn vdd vdd pmos_lvt nfin=32
Noutbdown outb secondp vss vss nmos_lvt nfin=24
Noutbup outb secondp vdd vdd pmos_lvt nfin=32

* WIRE LOADS
Cw_acp acp vss {0.15f*cscale*wscale}
Cw_acn acn vss {0.15f*cscale*wscale}
Cw_firstp firstp vss {0.15f*cscale*wscale}
Cw_firstn firstn vss {0.15f*cscale*wscale}
Cw_secondp secondp vss {0.15f*cscale*wscale}
Cw_secondn secondn vss {0.15f*cscale*wscale}
Cw_out out vss {0.15f*cscale*wscale}
Cw_outb outb vss {0.15f*cscale*wscale}
.ends cml2cmos
