.subckt ctle_stage2 inp inn outp outn ctle1 ctle0 vbn vdd vss

* LOADS
Rloadp vdd outp {250*rscale} $ output common mode near 0.52 V at ss
Rloadn vdd outn {250*rscale}
Cloadp outp vss {90f*cscale} $ with the load resistor, puts the peak near 6 GHz at ss
Cloadn outn vss {90f*cscale}

* INPUT PAIR
Ninputp outn inp sourcep vss nmos_lvt nfin=384 $ 1.4 uA/fin, Vgs 0.27 V, gm/ID 20 at ss
Ninputn outp inn sourcen vss nmos_lvt nfin=384

* SPLIT TAILS
Ntailp sourcep vbn vss vss nmos_lvt nfin=112 $ 4.7 uA/fin from the 4-fin vbn1 diode, 0.53 mA a side at ss
Ntailn sourcen vbn vss vss nmos_lvt nfin=112

* DEGENERATION
Rdegen sourcep sourcen {330*rscale} $ 1+gm*R/2 near 3, DC gain near one
Cdegen sourcep sourcen {85f*cscale} $ sets the code 0 zero near 5.7 GHz

* SWITCHED CAPACITORS
* The branch nodes rest at the source voltage, as in stage 1.
Cbit0p sourcep bit0p {46f*cscale}
Cbit0n sourcen bit0n {46f*cscale}
Nswitch0 bit0p ctle0 bit0n vss nmos_lvt nfin=96 $ 130 ohm on at ss, so the series pole is past 40 GHz
Rbias0p bit0p sourcep {100k*rscale}
Rbias0n bit0n sourcen {100k*rscale}

Cbit1p sourcep bit1p {92f*cscale}
Cbit1n sourcen bit1n {92f*cscale}
Nswitch1 bit1p ctle1 bit1n vss nmos_lvt nfin=192 $ twice bit 0
Rbias1p bit1p sourcep {100k*rscale}
Rbias1n bit1n sourcen {100k*rscale}

* WIRE LOADS
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_sourcep sourcep vss {0.15f*cscale*wscale}
Cw_sourcen sourcen vss {0.15f*cscale*wscale}
Cw_bit0p bit0p vss {0.15f*cscale*wscale}
Cw_bit0n bit0n vss {0.15f*cscale*wscale}
Cw_bit1p bit1p vss {0.15f*cscale*wscale}
Cw_bit1n bit1n vss {0.15f*cscale*wscale}
.ends ctle_stage2
