.subckt ctle_stage1 inp inn outp outn ctle1 ctle0 vbn vdd vss

* LOADS
Rloadp vdd outp {157*rscale} $ drops just under 0.1 V at ss, so the input pair stays saturated
Rloadn vdd outn {157*rscale}
Cloadp outp vss {60f*cscale} $ with the load resistor, puts the peak near 6 GHz at ss
Cloadn outn vss {60f*cscale}

* INPUT PAIR
Ninputp outn inp sourcep vss nmos_lvt nfin=192 $ 3 uA/fin, Vgs 0.31 V, gm/ID 17
Ninputn outp inn sourcen vss nmos_lvt nfin=192

* SPLIT TAILS
Ntailp sourcep vbn vss vss nmos_lvt nfin=56 $ 11.5 uA/fin from the 23 uA bench diode, 0.6 mA a side
Ntailn sourcen vbn vss vss nmos_lvt nfin=56

* DEGENERATION
Rdegen sourcep sourcen {480*rscale} $ 1+gm*R/2 near 3, so about 7 dB a stage at code 3
Cdegen sourcep sourcen {60f*cscale} $ sets the code 0 zero near 5 GHz

* SWITCHED CAPACITORS
Cbit0p sourcep bit0p {130f*cscale}
Cbit0n sourcen bit0n {130f*cscale}
Nswitch0 bit0p ctle0 bit0n vss nmos_lvt nfin=96 $ 55 ohm on at tt, so the series pole is past 40 GHz
Rbias0p bit0p vss {20k*rscale}
Rbias0n bit0n vss {20k*rscale}

Cbit1p sourcep bit1p {260f*cscale}
Cbit1n sourcen bit1n {260f*cscale}
Nswitch1 bit1p ctle1 bit1n vss nmos_lvt nfin=192 $ twice bit 0
Rbias1p bit1p vss {20k*rscale}
Rbias1n bit1n vss {20k*rscale}

* WIRE LOADS
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_sourcep sourcep vss {0.15f*cscale*wscale}
Cw_sourcen sourcen vss {0.15f*cscale*wscale}
Cw_bit0p bit0p vss {0.15f*cscale*wscale}
Cw_bit0n bit0n vss {0.15f*cscale*wscale}
Cw_bit1p bit1p vss {0.15f*cscale*wscale}
Cw_bit1n bit1n vss {0.15f*cscale*wscale}
.ends ctle_stage1
