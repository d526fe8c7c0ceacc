.subckt pi ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 sela3 sela2 sela1 sela0 selb3 selb2 selb1 selb0
+ wb7 wb6 wb5 wb4 wb3 wb2 wb1 wb0 outp outn vbn vdd vss

* LOADS
Rloadp vdd outp {210*rscale}   $ 0.96 mA full steer gives 0.2 V a side, 0.4 Vppd
Rloadn vdd outn {210*rscale}
Cshapep outp vss {20f*cscale}  $ output pole near 8 ps smooths the steps between phases
Cshapen outn vss {20f*cscale}

* MUX A
* A pair pulls outn when its own phase is high, so outp follows the selected phase.
Nck0n outn ck0 sourcea0 vss nmos_lvt nfin=64   $ full steer of 0.96 mA at a Vgs near 0.46 V at ss
Nck0p outp ck4 sourcea0 vss nmos_lvt nfin=64
Nsel0 sourcea0 sela0 taila vss nmos_lvt nfin=128   $ deep triode, 50 to 60 mV at the full current
Nck2n outn ck2 sourcea2 vss nmos_lvt nfin=64
Nck2p outp ck6 sourcea2 vss nmos_lvt nfin=64
Nsel2 sourcea2 sela1 taila vss nmos_lvt nfin=128
Nck4n outn ck4 sourcea4 vss nmos_lvt nfin=64
Nck4p outp ck0 sourcea4 vss nmos_lvt nfin=64
Nsel4 sourcea4 sela2 taila vss nmos_lvt nfin=128
Nck6n outn ck6 sourcea6 vss nmos_lvt nfin=64
Nck6p outp ck2 sourcea6 vss nmos_lvt nfin=64
Nsel6 sourcea6 sela3 taila vss nmos_lvt nfin=128

* MUX B
Nck1n outn ck1 sourceb1 vss nmos_lvt nfin=64   $ full steer of 0.96 mA at a Vgs near 0.46 V at ss
Nck1p outp ck5 sourceb1 vss nmos_lvt nfin=64
Nsel1 sourceb1 selb0 tailb vss nmos_lvt nfin=128   $ deep triode, 50 to 60 mV at the full current
Nck3n outn ck3 sourceb3 vss nmos_lvt nfin=64
Nck3p outp ck7 sourceb3 vss nmos_lvt nfin=64
Nsel3 sourceb3 selb1 tailb vss nmos_lvt nfin=128
Nck5n outn ck5 sourceb5 vss nmos_lvt nfin=64
Nck5p outp ck1 sourceb5 vss nmos_lvt nfin=64
Nsel5 sourceb5 selb2 tailb vss nmos_lvt nfin=128
Nck7n outn ck7 sourceb7 vss nmos_lvt nfin=64
Nck7p outp ck3 sourceb7 vss nmos_lvt nfin=64
Nsel7 sourceb7 selb3 tailb vss nmos_lvt nfin=128

* UNIT CELLS
* Each cell has a tail on each mux, and the gate of the idle one is pulled to vss.
* The gate drivers take their high level from vbn, so no switch sits in series with a tail.
Ntaila0 taila gatea0 vss vss nmos_lvt nfin=12   $ 10 uA a fin from vbn, 120 uA a cell
Ntailb0 tailb gateb0 vss vss nmos_lvt nfin=12
Ngatea0up gatea0 wb0 vbn vdd pmos_lvt nfin=1   $ static drivers, minimum size
Ngatea0down gatea0 wb0 vss vss nmos_lvt nfin=1
Nwbn0up wbn0 wb0 vdd vdd pmos_lvt nfin=1
Nwbn0down wbn0 wb0 vss vss nmos_lvt nfin=1
Ngateb0up gateb0 wbn0 vbn vdd pmos_lvt nfin=1
Ngateb0down gateb0 wbn0 vss vss nmos_lvt nfin=1

Ntaila1 taila gatea1 vss vss nmos_lvt nfin=12
Ntailb1 tailb gateb1 vss vss nmos_lvt nfin=12
Ngatea1up gatea1 wb1 vbn vdd pmos_lvt nfin=1
Ngatea1down gatea1 wb1 vss vss nmos_lvt nfin=1
Nwbn1up wbn1 wb1 vdd vdd pmos_lvt nfin=1
Nwbn1down wbn1 wb1 vss vss nmos_lvt nfin=1
Ngateb1up gateb1 wbn1 vbn vdd pmos_lvt nfin=1
Ngateb1down gateb1 wbn1 vss vss nmos_lvt nfin=1

Ntaila2 taila gatea2 vss vss nmos_lvt nfin=12
Ntailb2 tailb gateb2 vss vss nmos_lvt nfin=12
Ngatea2up gatea2 wb2 vbn vdd pmos_lvt nfin=1
Ngatea2down gatea2 wb2 vss vss nmos_lvt nfin=1
Nwbn2up wbn2 wb2 vdd vdd pmos_lvt nfin=1
Nwbn2down wbn2 wb2 vss vss nmos_lvt nfin=1
Ngateb2up gateb2 wbn2 vbn vdd pmos_lvt nfin=1
Ngateb2down gateb2 wbn2 vss vss nmos_lvt nfin=1

Ntaila3 taila gatea3 vss vss nmos_lvt nfin=12
Ntailb3 tailb gateb3 vss vss nmos_lvt nfin=12
Ngatea3up gatea3 wb3 vbn vdd pmos_lvt nfin=1
Ngatea3down gatea3 wb3 vss vss nmos_lvt nfin=1
Nwbn3up wbn3 wb3 vdd vdd pmos_lvt nfin=1
Nwbn3down wbn3 wb3 vss vss nmos_lvt nfin=1
Ngateb3up gateb3 wbn3 vbn vdd pmos_lvt nfin=1
Ngateb3down gateb3 wbn3 vss vss nmos_lvt nfin=1

Ntaila4 taila gatea4 vss vss nmos_lvt nfin=12
Ntailb4 tailb gateb4 vss vss nmos_lvt nfin=12
Ngatea4up gatea4 wb4 vbn vdd pmos_lvt nfin=1
Ngatea4down gatea4 wb4 vss vss nmos_lvt nfin=1
Nwbn4up wbn4 wb4 vdd vdd pmos_lvt nfin=1
Nwbn4down wbn4 wb4 vss vss nmos_lvt nfin=1
Ngateb4up gateb4 wbn4 vbn vdd pmos_lvt nfin=1
Ngateb4down gateb4 wbn4 vss vss nmos_lvt nfin=1

Ntaila5 taila gatea5 vss vss nmos_lvt nfin=12
Ntailb5 tailb gateb5 vss vss nmos_lvt nfin=12
Ngatea5up gatea5 wb5 vbn vdd pmos_lvt nfin=1
Ngatea5down gatea5 wb5 vss vss nmos_lvt nfin=1
Nwbn5up wbn5 wb5 vdd vdd pmos_lvt nfin=1
Nwbn5down wbn5 wb5 vss vss nmos_lvt nfin=1
Ngateb5up gateb5 wbn5 vbn vdd pmos_lvt nfin=1
Ngateb5down gateb5 wbn5 vss vss nmos_lvt nfin=1

Ntaila6 taila gatea6 vss vss nmos_lvt nfin=12
Ntailb6 tailb gateb6 vss vss nmos_lvt nfin=12
Ngatea6up gatea6 wb6 vbn vdd pmos_lvt nfin=1
Ngatea6down gatea6 wb6 vss vss nmos_lvt nfin=1
Nwbn6up wbn6 wb6 vdd vdd pmos_lvt nfin=1
Nwbn6down wbn6 wb6 vss vss nmos_lvt nfin=1
Ngateb6up gateb6 wbn6 vbn vdd pmos_lvt nfin=1
Ngateb6down gateb6 wbn6 vss vss nmos_lvt nfin=1

Ntaila7 taila gatea7 vss vss nmos_lvt nfin=12
Ntailb7 tailb gateb7 vss vss nmos_lvt nfin=12
Ngatea7up gatea7 wb7 vbn vdd pmos_lvt nfin=1
Ngatea7down gatea7 wb7 vss vss nmos_lvt nfin=1
Nwbn7up wbn7 wb7 vdd vdd pmos_lvt nfin=1
Nwbn7down wbn7 wb7 vss vss nmos_lvt nfin=1
Ngateb7up gateb7 wbn7 vbn vdd pmos_lvt nfin=1
Ngateb7down gateb7 wbn7 vss vss nmos_lvt nfin=1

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
.ends pi
