.subckt summer inp inn fbp fbn outp outn tap4 tap3 tap2 tap1 tap0 vbn vdd vss
.param rload=320

* LOADS
Rlp vdd outp {rload*rscale} $ main, tap and bleed currents drop 0.14 V, output at 0.80*vdd
Rln vdd outn {rload*rscale} $ main, tap and bleed currents drop 0.14 V, output at 0.80*vdd

* MAIN PAIR
Nmainp outn inp main vss nmos_lvt nfin=80 $ 3.2 uA/fin, gm/ID 17, gain 1.4 into 320 Ohm at tt
Nmainn outp inn main vss nmos_lvt nfin=80 $ 3.2 uA/fin, gm/ID 17, gain 1.4 into 320 Ohm at tt
Ntail main vbn vss vss nmos_lvt nfin=148 $ 0.52 mA at 3.5 uA/fin from the 6-fin diode, vdssat 0.12 V at ss

* TAP PAIR
* fbp high steers the tap current into outp, so h1 is subtracted after a one.
Ntapp outp fbp tap vss nmos_lvt nfin=28 $ 8 uA/fin at full scale keeps the tap node at 0.27 V at ss
Ntapn outn fbn tap vss nmos_lvt nfin=28 $ 8 uA/fin at full scale keeps the tap node at 0.27 V at ss

* DUMP PAIR
* The current of every bit that is off is split between both loads, so the output common mode
* does not move with the tap code.
Ndumpp outp vdd dump vss nmos_lvt nfin=14 $ half the tap pair for half its current
Ndumpn outn vdd dump vss nmos_lvt nfin=14 $ half the tap pair for half its current

* COMMON-MODE BLEED
* A tail current from the bias block times an ideal load drops more at ss than at ff, while the
* output must follow vdd to stay at the slicers' 0.80*vdd reference. The bleed devices sit near
* threshold, so they carry 0.66 of their tt current at ss and 1.56 at ff.
Rbleedtop vdd bleedgate {45k*rscale} $ bleed gate at 0.55*vdd, 7 uA
Rbleedbottom bleedgate vss {55k*rscale} $ bleed gate at 0.55*vdd, 7 uA
Nbleedp outp bleedgate vss vss nmos_lvt nfin=7 $ 65 uA at tt, 21 mV of the drop
Nbleedn outn bleedgate vss vss nmos_lvt nfin=7 $ 65 uA at tt, 21 mV of the drop

* TAP CURRENT DAC
* The code switches the gates of the current cells, not their drains. Series switches in the
* drains put 60 fins of extra capacitance on the tap node, which dips when fbp and fbn cross,
* and its recharge through the new side overshot h1 by 20%.
* The dip also kicks the cell gates through their drain capacitance. The switches of the upper
* bits that pass vbn are sized with the cells, so the gates recover within about 5 ps rather than
* 40 ps, and the h1 error is under 2% of the step 15 ps after the fb crossing.
Ntapcell4 tap tapgate4 vss vss nmos_lvt nfin=32 $ 16 units of 7.3 uA
Ndumpcell4 dump dumpgate4 vss vss nmos_lvt nfin=32 $ 16 units of 7.3 uA
Ntapgaten4 tapgate4 tap4 vbn vss nmos_lvt nfin=8 $ holds the cell gate at vbn through the fb crossings
Ntapgatep4 tapgate4 tapb4 vbn vdd pmos_lvt nfin=8 $ holds the cell gate at vbn through the fb crossings
Ntapgateoff4 tapgate4 tapb4 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten4 dumpgate4 tapb4 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep4 dumpgate4 tap4 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff4 dumpgate4 tap4 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp4 tapb4 tap4 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn4 tapb4 tap4 vss vss nmos_lvt nfin=1 $ static code, minimum size

Ntapcell3 tap tapgate3 vss vss nmos_lvt nfin=16 $ 8 units of 7.3 uA
Ndumpcell3 dump dumpgate3 vss vss nmos_lvt nfin=16 $ 8 units of 7.3 uA
Ntapgaten3 tapgate3 tap3 vbn vss nmos_lvt nfin=4 $ holds the cell gate at vbn through the fb crossings
Ntapgatep3 tapgate3 tapb3 vbn vdd pmos_lvt nfin=4 $ holds the cell gate at vbn through the fb crossings
Ntapgateoff3 tapgate3 tapb3 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten3 dumpgate3 tapb3 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep3 dumpgate3 tap3 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff3 dumpgate3 tap3 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp3 tapb3 tap3 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn3 tapb3 tap3 vss vss nmos_lvt nfin=1 $ static code, minimum size

Ntapcell2 tap tapgate2 vss vss nmos_lvt nfin=8 $ 4 units of 7.3 uA
Ndumpcell2 dump dumpgate2 vss vss nmos_lvt nfin=8 $ 4 units of 7.3 uA
Ntapgaten2 tapgate2 tap2 vbn vss nmos_lvt nfin=2 $ holds the cell gate at vbn through the fb crossings
Ntapgatep2 tapgate2 tapb2 vbn vdd pmos_lvt nfin=2 $ holds the cell gate at vbn through the fb crossings
Ntapgateoff2 tapgate2 tapb2 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten2 dumpgate2 tapb2 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep2 dumpgate2 tap2 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff2 dumpgate2 tap2 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp2 tapb2 tap2 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn2 tapb2 tap2 vss vss nmos_lvt nfin=1 $ static code, minimum size

Ntapcell1 tap tapgate1 vss vss nmos_lvt nfin=4 $ 2 units of 7.3 uA
Ndumpcell1 dump dumpgate1 vss vss nmos_lvt nfin=4 $ 2 units of 7.3 uA
Ntapgaten1 tapgate1 tap1 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ntapgatep1 tapgate1 tapb1 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ntapgateoff1 tapgate1 tapb1 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten1 dumpgate1 tapb1 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep1 dumpgate1 tap1 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff1 dumpgate1 tap1 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp1 tapb1 tap1 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn1 tapb1 tap1 vss vss nmos_lvt nfin=1 $ static code, minimum size

Ntapcell0 tap tapgate0 vss vss nmos_lvt nfin=2 $ one unit of 7.3 uA, 2.3 mV of h1
Ndumpcell0 dump dumpgate0 vss vss nmos_lvt nfin=2 $ one unit of 7.3 uA, 2.3 mV of h1
Ntapgaten0 tapgate0 tap0 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ntapgatep0 tapgate0 tapb0 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ntapgateoff0 tapgate0 tapb0 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten0 dumpgate0 tapb0 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep0 dumpgate0 tap0 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff0 dumpgate0 tap0 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp0 tapb0 tap0 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn0 tapb0 tap0 vss vss nmos_lvt nfin=1 $ static code, minimum size

* WIRE LOADS
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_main main vss {0.15f*cscale*wscale}
Cw_tap tap vss {0.15f*cscale*wscale}
Cw_dump dump vss {0.15f*cscale*wscale}
Cw_bleedgate bleedgate vss {0.15f*cscale*wscale}
Cw_tapgate4 tapgate4 vss {0.15f*cscale*wscale}
Cw_tapgate3 tapgate3 vss {0.15f*cscale*wscale}
Cw_tapgate2 tapgate2 vss {0.15f*cscale*wscale}
Cw_tapgate1 tapgate1 vss {0.15f*cscale*wscale}
Cw_tapgate0 tapgate0 vss {0.15f*cscale*wscale}
Cw_dumpgate4 dumpgate4 vss {0.15f*cscale*wscale}
Cw_dumpgate3 dumpgate3 vss {0.15f*cscale*wscale}
Cw_dumpgate2 dumpgate2 vss {0.15f*cscale*wscale}
Cw_dumpgate1 dumpgate1 vss {0.15f*cscale*wscale}
Cw_dumpgate0 dumpgate0 vss {0.15f*cscale*wscale}
Cw_tapb4 tapb4 vss {0.15f*cscale*wscale}
Cw_tapb3 tapb3 vss {0.15f*cscale*wscale}
Cw_tapb2 tapb2 vss {0.15f*cscale*wscale}
Cw_tapb1 tapb1 vss {0.15f*cscale*wscale}
Cw_tapb0 tapb0 vss {0.15f*cscale*wscale}
.ends summer
