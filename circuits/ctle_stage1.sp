.subckt ctle_stage1 inp inn outp outn ctle1 ctle0 vbn vdd vss

* LOADS
Rloadp vdd outp {195*rscale} $ tails and bleed drop 0.15 V at ss, output near 0.51 V
Rloadn vdd outn {195*rscale}
Cloadp outp vss {70f*cscale} $ with the load resistor, puts the peak near 6 GHz at ss
Cloadn outn vss {70f*cscale}

* INPUT PAIR
Ninputp outn inp sourcep vss nmos_lvt nfin=640 $ 1.0 uA/fin at ss, which lifts the sources and gives the tails their headroom
Ninputn outp inn sourcen vss nmos_lvt nfin=640

* SPLIT TAILS
Ntailp sourcep vbn vss vss nmos_lvt nfin=672 $ 0.9 uA/fin from the 24-fin vbn0 diode, vdssat 0.094 V at ss
Ntailn sourcen vbn vss vss nmos_lvt nfin=672

* DEGENERATION
Rdegen sourcep sourcen {1500*rscale} $ 1+gm*R/2 near 10, so the large DC swing steers little current
Cdegen sourcep sourcen {30f*cscale} $ sets the code 0 zero near 3.5 GHz

* SWITCHED CAPACITORS
* The branch nodes rest at the source voltage through 100 kOhm. Held at vss, they swung
* 0.12 V below it at ss and the open switches conducted on the largest bits.
Cbit0p sourcep bit0p {45f*cscale}
Cbit0n sourcen bit0n {45f*cscale}
Nswitch0 bit0p ctle0 bit0n vss nmos_lvt nfin=96 $ 130 ohm on at ss, so the series pole is past 40 GHz
Rbias0p bit0p sourcep {100k*rscale}
Rbias0n bit0n sourcen {100k*rscale}

Cbit1p sourcep bit1p {90f*cscale}
Cbit1n sourcen bit1n {90f*cscale}
Nswitch1 bit1p ctle1 bit1n vss nmos_lvt nfin=192 $ twice bit 0
Rbias1p bit1p sourcep {100k*rscale}
Rbias1n bit1n sourcen {100k*rscale}

* COMMON-MODE BLEED
* The tails alone drop about the same voltage at ss and ff while vdd moves by 70 mV. The
* bleed sits near threshold and carries 2.4 times more at ff, which holds the output in the window.
Rbleedtop vdd bleedgate {45k*rscale} $ bleed gate at 0.55*vdd, 7 uA
Rbleedbottom bleedgate vss {55k*rscale}
Nbleedp outp bleedgate vss vss nmos_lvt nfin=20 $ 0.12 mA at ss, 0.28 mA at ff
Nbleedn outn bleedgate vss vss nmos_lvt nfin=20

* WIRE LOADS
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_sourcep sourcep vss {0.15f*cscale*wscale}
Cw_sourcen sourcen vss {0.15f*cscale*wscale}
Cw_bit0p bit0p vss {0.15f*cscale*wscale}
Cw_bit0n bit0n vss {0.15f*cscale*wscale}
Cw_bit1p bit1p vss {0.15f*cscale*wscale}
Cw_bit1n bit1n vss {0.15f*cscale*wscale}
Cw_bleedgate bleedgate vss {0.15f*cscale*wscale}
.ends ctle_stage1
