.subckt summer inp inn fbp fbn outp outn tap4 tap3 tap2 tap1 tap0 vbn vdd vss
.param rload=230

* LOADS
Rlp vdd outp {rload*rscale} $ 0.67 mA a side puts the output at 0.545 V tt, 0.51 V ss
Rln vdd outn {rload*rscale} $ 0.67 mA a side puts the output at 0.545 V tt, 0.51 V ss

* MAIN PAIR
Nmainp outn inp main vss nmos_lvt nfin=80 $ gm/ID 13 at 6 uA/fin, gain 1.4 into 230 Ohm
Nmainn outp inn main vss nmos_lvt nfin=80 $ gm/ID 13 at 6 uA/fin, gain 1.4 into 230 Ohm
Ntail main vbn vss vss nmos_lvt nfin=100 $ 10 uA/fin, 1.0 mA

* TAP PAIR
* fbp high steers the tap current into outp, so h1 is subtracted after a one.
Ntapp outp fbp tap vss nmos_lvt nfin=28 $ 310 uA at Vgs 0.45 V leaves the DAC 0.21 V at ss
Ntapn outn fbn tap vss nmos_lvt nfin=28 $ 310 uA at Vgs 0.45 V leaves the DAC 0.21 V at ss

* DUMP PAIR
* The current of every bit that is off is split between both loads, so the output common mode
* does not move with the tap code.
Ndumpp outp vdd dump vss nmos_lvt nfin=14 $ half the tap pair for half its current
Ndumpn outn vdd dump vss nmos_lvt nfin=14 $ half the tap pair for half its current

* TAP CURRENT DAC
* The code switches the gates of the current cells, not their drains. Series switches in the
* drains put 60 fins of extra capacitance on the tap node, which dips when fbp and fbn cross,
* and its recharge through the new side overshot h1 by 20%.
Ntapcell4 tap tapgate4 vss vss nmos_lvt nfin=16 $ 16 units of 10 uA
Ndumpcell4 dump dumpgate4 vss vss nmos_lvt nfin=16 $ 16 units of 10 uA
Ntapgaten4 tapgate4 tap4 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ntapgatep4 tapgate4 tapb4 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ntapgateoff4 tapgate4 tapb4 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten4 dumpgate4 tapb4 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep4 dumpgate4 tap4 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff4 dumpgate4 tap4 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp4 tapb4 tap4 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn4 tapb4 tap4 vss vss nmos_lvt nfin=1 $ static code, minimum size

Ntapcell3 tap tapgate3 vss vss nmos_lvt nfin=8 $ 8 units of 10 uA
Ndumpcell3 dump dumpgate3 vss vss nmos_lvt nfin=8 $ 8 units of 10 uA
Ntapgaten3 tapgate3 tap3 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ntapgatep3 tapgate3 tapb3 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ntapgateoff3 tapgate3 tapb3 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten3 dumpgate3 tapb3 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep3 dumpgate3 tap3 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff3 dumpgate3 tap3 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp3 tapb3 tap3 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn3 tapb3 tap3 vss vss nmos_lvt nfin=1 $ static code, minimum size

Ntapcell2 tap tapgate2 vss vss nmos_lvt nfin=4 $ 4 units of 10 uA
Ndumpcell2 dump dumpgate2 vss vss nmos_lvt nfin=4 $ 4 units of 10 uA
Ntapgaten2 tapgate2 tap2 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ntapgatep2 tapgate2 tapb2 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ntapgateoff2 tapgate2 tapb2 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten2 dumpgate2 tapb2 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep2 dumpgate2 tap2 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff2 dumpgate2 tap2 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp2 tapb2 tap2 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn2 tapb2 tap2 vss vss nmos_lvt nfin=1 $ static code, minimum size

Ntapcell1 tap tapgate1 vss vss nmos_lvt nfin=2 $ 2 units of 10 uA
Ndumpcell1 dump dumpgate1 vss vss nmos_lvt nfin=2 $ 2 units of 10 uA
Ntapgaten1 tapgate1 tap1 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ntapgatep1 tapgate1 tapb1 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ntapgateoff1 tapgate1 tapb1 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgaten1 dumpgate1 tapb1 vbn vss nmos_lvt nfin=1 $ static code, minimum size
Ndumpgatep1 dumpgate1 tap1 vbn vdd pmos_lvt nfin=1 $ static code, minimum size
Ndumpgateoff1 dumpgate1 tap1 vss vss nmos_lvt nfin=1 $ static code, minimum size
Ninvp1 tapb1 tap1 vdd vdd pmos_lvt nfin=1 $ static code, minimum size
Ninvn1 tapb1 tap1 vss vss nmos_lvt nfin=1 $ static code, minimum size

Ntapcell0 tap tapgate0 vss vss nmos_lvt nfin=1 $ one unit of 10 uA, 2.4 mV of h1
Ndumpcell0 dump dumpgate0 vss vss nmos_lvt nfin=1 $ one unit of 10 uA, 2.4 mV of h1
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
