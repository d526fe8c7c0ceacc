.subckt pi ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 sela3 sela2 sela1 sela0 selb3 selb2 selb1 selb0
+ wb7 wb6 wb5 wb4 wb3 wb2 wb1 wb0 outp outn vbn vdd vss

* LOADS
Rloadp vdd outp {250*rscale}   $ 0.96 mA full steer gives 0.24 V a side, 0.48 Vppd
Rloadn vdd outn {250*rscale}
Cshapep outp vss {16.8f*cscale}  $ keeps the output pole near 8 ps
Cshapen outn vss {16.8f*cscale}

* MUX A
* A pair pulls outn when its own phase is high, so outp follows the selected phase.
* Every select gate is fed through 20 kOhm, so that a select change does not kick its pair's
* source low enough to draw current from the outputs. A select settles in about 0.55 ns.
Nck0n outn ck0 sourcea0 vss nmos_lvt nfin=64   $ full steer of 0.96 mA at a Vgs near 0.46 V at ss
Nck0p outp ck4 sourcea0 vss nmos_lvt nfin=64
Rsel0 sela0 selgate0 {20k*rscale}   $ slow enough not to kick the pair's source
Nsel0 sourcea0 selgate0 taila vss nmos_lvt nfin=128   $ deep triode, 50 to 60 mV at the full current
Nck2n outn ck2 sourcea2 vss nmos_lvt nfin=64
Nck2p outp ck6 sourcea2 vss nmos_lvt nfin=64
Rsel2 sela1 selgate2 {20k*rscale}
Nsel2 sourcea2 selgate2 taila vss nmos_lvt nfin=128
Nck4n outn ck4 sourcea4 vss nmos_lvt nfin=64
Nck4p outp ck0 sourcea4 vss nmos_lvt nfin=64
Rsel4 sela2 selgate4 {20k*rscale}
Nsel4 sourcea4 selgate4 taila vss nmos_lvt nfin=128
Nck6n outn ck6 sourcea6 vss nmos_lvt nfin=64
Nck6p outp ck2 sourcea6 vss nmos_lvt nfin=64
Rsel6 sela3 selgate6 {20k*rscale}
Nsel6 sourcea6 selgate6 taila vss nmos_lvt nfin=128

* MUX B
Nck1n outn ck1 sourceb1 vss nmos_lvt nfin=64   $ full steer of 0.96 mA at a Vgs near 0.46 V at ss
Nck1p outp ck5 sourceb1 vss nmos_lvt nfin=64
Rsel1 selb0 selgate1 {20k*rscale}
Nsel1 sourceb1 selgate1 tailb vss nmos_lvt nfin=128   $ deep triode, 50 to 60 mV at the full current
Nck3n outn ck3 sourceb3 vss nmos_lvt nfin=64
Nck3p outp ck7 sourceb3 vss nmos_lvt nfin=64
Rsel3 selb1 selgate3 {20k*rscale}
Nsel3 sourceb3 selgate3 tailb vss nmos_lvt nfin=128
Nck5n outn ck5 sourceb5 vss nmos_lvt nfin=64
Nck5p outp ck1 sourceb5 vss nmos_lvt nfin=64
Rsel5 selb2 selgate5 {20k*rscale}
Nsel5 sourceb5 selgate5 tailb vss nmos_lvt nfin=128
Nck7n outn ck7 sourceb7 vss nmos_lvt nfin=64
Nck7p outp ck3 sourceb7 vss nmos_lvt nfin=64
Rsel7 selb3 selgate7 {20k*rscale}
Nsel7 sourceb7 selgate7 tailb vss nmos_lvt nfin=128

* BLEED
* A standing 40 uA on each tail keeps an empty mux's tail node near its working level,
* so the first cell moved into it does not dip the output current.
Nbleeda taila vbn vss vss nmos_lvt nfin=4   $ 40 uA at 10 uA a fin
Nbleedb tailb vbn vss vss nmos_lvt nfin=4

* UNIT CELLS
* Each cell has a tail on each mux, and the gate of the idle one is pulled to vss.
* The gate drivers take their high level from vbn, so no switch sits in series with a tail.
* The NMOS pass device on each gate lets a tail turn on as fast as its other tail turns off,
* since the PMOS alone pulls up slowly from vbn.
Ntaila0 taila gatea0 vss vss nmos_lvt nfin=12   $ 10 uA a fin from vbn, 120 uA a cell
Ntailb0 tailb gateb0 vss vss nmos_lvt nfin=12
Ngatea0up gatea0 wb0 vbn vdd pmos_lvt nfin=1   $ static drivers, minimum size
Ngatea0down gatea0 wb0 vss vss nmos_lvt nfin=1
Ngatea0pass vbn wbn0 gatea0 vss nmos_lvt nfin=2   $ pull-up from vbn while the gate is low
Nwbn0up wbn0 wb0 vdd vdd pmos_lvt nfin=1
Nwbn0down wbn0 wb0 vss vss nmos_lvt nfin=1
Ngateb0up gateb0 wbn0 vbn vdd pmos_lvt nfin=1
Ngateb0down gateb0 wbn0 vss vss nmos_lvt nfin=1
Ngateb0pass vbn wb0 gateb0 vss nmos_lvt nfin=2

Ntaila1 taila gatea1 vss vss nmos_lvt nfin=12
Ntailb1 tailb gateb1 vss vss nmos_lvt nfin=12
Ngatea1up gatea1 wb1 vbn vdd pmos_lvt nfin=1
Ngatea1down gatea1 wb1 vss vss nmos_lvt nfin=1
Ngatea1pass vbn wbn1 gatea1 vss nmos_lvt nfin=2
Nwbn1up wbn1 wb1 vdd vdd pmos_lvt nfin=1
Nwbn1down wbn1 wb1 vss vss nmos_lvt nfin=1
Ngateb1up gateb1 wbn1 vbn vdd pmos_lvt nfin=1
Ngateb1down gateb1 wbn1 vss vss nmos_lvt nfin=1
Ngateb1pass vbn wb1 gateb1 vss nmos_lvt nfin=2

Ntaila2 taila gatea2 vss vss nmos_lvt nfin=12
Ntailb2 tailb gateb2 vss vss nmos_lvt nfin=12
Ngatea2up gatea2 wb2 vbn vdd pmos_lvt nfin=1
Ngatea2down gatea2 wb2 vss vss nmos_lvt nfin=1
Ngatea2pass vbn wbn2 gatea2 vss nmos_lvt nfin=2
Nwbn2up wbn2 wb2 vdd vdd pmos_lvt nfin=1
Nwbn2down wbn2 wb2 vss vss nmos_lvt nfin=1
Ngateb2up gateb2 wbn2 vbn vdd pmos_lvt nfin=1
Ngateb2down gateb2 wbn2 vss vss nmos_lvt nfin=1
Ngateb2pass vbn wb2 gateb2 vss nmos_lvt nfin=2

Ntaila3 taila gatea3 vss vss nmos_lvt nfin=12
Ntailb3 tailb gateb3 vss vss nmos_lvt nfin=12
Ngatea3up gatea3 wb3 vbn vdd pmos_lvt nfin=1
Ngatea3down gatea3 wb3 vss vss nmos_lvt nfin=1
Ngatea3pass vbn wbn3 gatea3 vss nmos_lvt nfin=2
Nwbn3up wbn3 wb3 vdd vdd pmos_lvt nfin=1
Nwbn3down wbn3 wb3 vss vss nmos_lvt nfin=1
Ngateb3up gateb3 wbn3 vbn vdd pmos_lvt nfin=1
Ngateb3down gateb3 wbn3 vss vss nmos_lvt nfin=1
Ngateb3pass vbn wb3 gateb3 vss nmos_lvt nfin=2

Ntaila4 taila gatea4 vss vss nmos_lvt nfin=12
Ntailb4 tailb gateb4 vss vss nmos_lvt nfin=12
Ngatea4up gatea4 wb4 vbn vdd pmos_lvt nfin=1
Ngatea4down gatea4 wb4 vss vss nmos_lvt nfin=1
Ngatea4pass vbn wbn4 gatea4 vss nmos_lvt nfin=2
Nwbn4up wbn4 wb4 vdd vdd pmos_lvt nfin=1
Nwbn4down wbn4 wb4 vss vss nmos_lvt nfin=1
Ngateb4up gateb4 wbn4 vbn vdd pmos_lvt nfin=1
Ngateb4down gateb4 wbn4 vss vss nmos_lvt nfin=1
Ngateb4pass vbn wb4 gateb4 vss nmos_lvt nfin=2

Ntaila5 taila gatea5 vss vss nmos_lvt nfin=12
Ntailb5 tailb gateb5 vss vss nmos_lvt nfin=12
Ngatea5up gatea5 wb5 vbn vdd pmos_lvt nfin=1
Ngatea5down gatea5 wb5 vss vss nmos_lvt nfin=1
Ngatea5pass vbn wbn5 gatea5 vss nmos_lvt nfin=2
Nwbn5up wbn5 wb5 vdd vdd pmos_lvt nfin=1
Nwbn5down wbn5 wb5 vss vss nmos_lvt nfin=1
Ngateb5up gateb5 wbn5 vbn vdd pmos_lvt nfin=1
Ngateb5down gateb5 wbn5 vss vss nmos_lvt nfin=1
Ngateb5pass vbn wb5 gateb5 vss nmos_lvt nfin=2

Ntaila6 taila gatea6 vss vss nmos_lvt nfin=12
Ntailb6 tailb gateb6 vss vss nmos_lvt nfin=12
Ngatea6up gatea6 wb6 vbn vdd pmos_lvt nfin=1
Ngatea6down gatea6 wb6 vss vss nmos_lvt nfin=1
Ngatea6pass vbn wbn6 gatea6 vss nmos_lvt nfin=2
Nwbn6up wbn6 wb6 vdd vdd pmos_lvt nfin=1
Nwbn6down wbn6 wb6 vss vss nmos_lvt nfin=1
Ngateb6up gateb6 wbn6 vbn vdd pmos_lvt nfin=1
Ngateb6down gateb6 wbn6 vss vss nmos_lvt nfin=1
Ngateb6pass vbn wb6 gateb6 vss nmos_lvt nfin=2

Ntaila7 taila gatea7 vss vss nmos_lvt nfin=12
Ntailb7 tailb gateb7 vss vss nmos_lvt nfin=12
Ngatea7up gatea7 wb7 vbn vdd pmos_lvt nfin=1
Ngatea7down gatea7 wb7 vss vss nmos_lvt nfin=1
Ngatea7pass vbn wbn7 gatea7 vss nmos_lvt nfin=2
Nwbn7up wbn7 wb7 vdd vdd pmos_lvt nfin=1
Nwbn7down wbn7 wb7 vss vss nmos_lvt nfin=1
Ngateb7up gateb7 wbn7 vbn vdd pmos_lvt nfin=1
Ngateb7down gateb7 wbn7 vss vss nmos_lvt nfin=1
Ngateb7pass vbn wb7 gateb7 vss nmos_lvt nfin=2

* WIRE LOADS
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_sourcea0 sourcea0 vss {0.15f*cscale*wscale}
Cw_sourcea2 sourcea2 vss {0.15f*cscale*wscale}
Cw_sourcea4 sourcea4 vss {0.15f*cscale*wscale}
Cw_sourcea6 sourcea6 vss {0.15f*cscale*wscale}
Cw_sourceb1 sourceb1 vss {0.15f*cscale*wscale}
Cw_sourceb3 sourceb3 vss {0.15f*cscale*wscale}
Cw_sourceb5 sourceb5 vss {0.15f*cscale*wscale}
Cw_sourceb7 sourceb7 vss {0.15f*cscale*wscale}
Cw_taila taila vss {0.15f*cscale*wscale}
Cw_tailb tailb vss {0.15f*cscale*wscale}
Cw_gatea0 gatea0 vss {0.15f*cscale*wscale}
Cw_gatea1 gatea1 vss {0.15f*cscale*wscale}
Cw_gatea2 gatea2 vss {0.15f*cscale*wscale}
Cw_gatea3 gatea3 vss {0.15f*cscale*wscale}
Cw_gatea4 gatea4 vss {0.15f*cscale*wscale}
Cw_gatea5 gatea5 vss {0.15f*cscale*wscale}
Cw_gatea6 gatea6 vss {0.15f*cscale*wscale}
Cw_gatea7 gatea7 vss {0.15f*cscale*wscale}
Cw_gateb0 gateb0 vss {0.15f*cscale*wscale}
Cw_gateb1 gateb1 vss {0.15f*cscale*wscale}
Cw_gateb2 gateb2 vss {0.15f*cscale*wscale}
Cw_gateb3 gateb3 vss {0.15f*cscale*wscale}
Cw_gateb4 gateb4 vss {0.15f*cscale*wscale}
Cw_gateb5 gateb5 vss {0.15f*cscale*wscale}
Cw_gateb6 gateb6 vss {0.15f*cscale*wscale}
Cw_gateb7 gateb7 vss {0.15f*cscale*wscale}
Cw_wbn0 wbn0 vss {0.15f*cscale*wscale}
Cw_wbn1 wbn1 vss {0.15f*cscale*wscale}
Cw_wbn2 wbn2 vss {0.15f*cscale*wscale}
Cw_wbn3 wbn3 vss {0.15f*cscale*wscale}
Cw_wbn4 wbn4 vss {0.15f*cscale*wscale}
Cw_wbn5 wbn5 vss {0.15f*cscale*wscale}
Cw_wbn6 wbn6 vss {0.15f*cscale*wscale}
Cw_wbn7 wbn7 vss {0.15f*cscale*wscale}
Cw_selgate0 selgate0 vss {0.15f*cscale*wscale}
Cw_selgate2 selgate2 vss {0.15f*cscale*wscale}
Cw_selgate4 selgate4 vss {0.15f*cscale*wscale}
Cw_selgate6 selgate6 vss {0.15f*cscale*wscale}
Cw_selgate1 selgate1 vss {0.15f*cscale*wscale}
Cw_selgate3 selgate3 vss {0.15f*cscale*wscale}
Cw_selgate5 selgate5 vss {0.15f*cscale*wscale}
Cw_selgate7 selgate7 vss {0.15f*cscale*wscale}
.ends pi
