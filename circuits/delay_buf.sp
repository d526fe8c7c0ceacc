.subckt delay_buf inp inn outp outn dly3 dly2 dly1 dly0 vbn vdd vss
.param rload=280 rdegen=240
.param cstep0=16.6f cstep1=15.3f cstep2=14.5f cstep3=14.3f
.param capfins0=216 capfins1=200 capfins2=190 capfins3=186

* LOADS
Rlp vdd outp {rload*rscale} $ 0.5 mA puts the output at 0.555 V tt, 0.516 V ss
Rln vdd outn {rload*rscale} $ 0.5 mA puts the output at 0.555 V tt, 0.516 V ss

* INPUT PAIR
Ninp outn inp sp vss nmos_lvt nfin=100 $ gm/ID 13 at 5 uA/fin, leaves the tail 0.16 V at a 0.5 V input
Ninn outp inn sn vss nmos_lvt nfin=100 $ gm/ID 13 at 5 uA/fin, leaves the tail 0.16 V at a 0.5 V input
Rdegen sp sn {rdegen*rscale} $ takes gm times rload from 1.8 down to unity gain

* TAILS
Ntailp sp vbn vss vss nmos_lvt nfin=50 $ 10 uA/fin, 0.5 mA
Ntailn sn vbn vss vss nmos_lvt nfin=50 $ 10 uA/fin, 0.5 mA

* SWITCHED LOAD CAPACITORS
* Each step capacitor is part ideal and part gate capacitance. Gate capacitance is highest at ff,
* where the ideal part and the load resistor are smallest, so the step stays between 3.8 and 6 ps
* at every corner. An ideal capacitor alone spreads the step by 1.49 from ss to ff.
* Bit 0 is sized largest because the first notch shows less delay while the buffer pole is still
* hidden behind the input edge and the summer.
Cp0 outp xp0 {cstep0*cscale} $ ideal part of the first step
Cn0 outn xn0 {cstep0*cscale} $ ideal part of the first step
Ncapp0 xp0 outp xp0 vss nmos_lvt nfin={capfins0} $ 65 aF/fin at a 0.55 V gate
Ncapn0 xn0 outn xn0 vss nmos_lvt nfin={capfins0} $ 65 aF/fin at a 0.55 V gate
Nswp0 xp0 dly0 vss vss nmos_lvt nfin=80 $ 5.4 kOhm/fin at full drive, 67 Ohm
Nswn0 xn0 dly0 vss vss nmos_lvt nfin=80 $ 5.4 kOhm/fin at full drive, 67 Ohm

Cp1 outp xp1 {cstep1*cscale} $ ideal part of the second step
Cn1 outn xn1 {cstep1*cscale} $ ideal part of the second step
Ncapp1 xp1 outp xp1 vss nmos_lvt nfin={capfins1} $ 65 aF/fin at a 0.55 V gate
Ncapn1 xn1 outn xn1 vss nmos_lvt nfin={capfins1} $ 65 aF/fin at a 0.55 V gate
Nswp1 xp1 dly1 vss vss nmos_lvt nfin=80 $ 5.4 kOhm/fin at full drive, 67 Ohm
Nswn1 xn1 dly1 vss vss nmos_lvt nfin=80 $ 5.4 kOhm/fin at full drive, 67 Ohm

Cp2 outp xp2 {cstep2*cscale} $ ideal part of the third step
Cn2 outn xn2 {cstep2*cscale} $ ideal part of the third step
Ncapp2 xp2 outp xp2 vss nmos_lvt nfin={capfins2} $ 65 aF/fin at a 0.55 V gate
Ncapn2 xn2 outn xn2 vss nmos_lvt nfin={capfins2} $ 65 aF/fin at a 0.55 V gate
Nswp2 xp2 dly2 vss vss nmos_lvt nfin=80 $ 5.4 kOhm/fin at full drive, 67 Ohm
Nswn2 xn2 dly2 vss vss nmos_lvt nfin=80 $ 5.4 kOhm/fin at full drive, 67 Ohm

Cp3 outp xp3 {cstep3*cscale} $ ideal part of the fourth step
Cn3 outn xn3 {cstep3*cscale} $ ideal part of the fourth step
Ncapp3 xp3 outp xp3 vss nmos_lvt nfin={capfins3} $ 65 aF/fin at a 0.55 V gate
Ncapn3 xn3 outn xn3 vss nmos_lvt nfin={capfins3} $ 65 aF/fin at a 0.55 V gate
Nswp3 xp3 dly3 vss vss nmos_lvt nfin=80 $ 5.4 kOhm/fin at full drive, 67 Ohm
Nswn3 xn3 dly3 vss vss nmos_lvt nfin=80 $ 5.4 kOhm/fin at full drive, 67 Ohm

* WIRE LOADS
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_sp sp vss {0.15f*cscale*wscale}
Cw_sn sn vss {0.15f*cscale*wscale}
Cw_xp0 xp0 vss {0.15f*cscale*wscale}
Cw_xn0 xn0 vss {0.15f*cscale*wscale}
Cw_xp1 xp1 vss {0.15f*cscale*wscale}
Cw_xn1 xn1 vss {0.15f*cscale*wscale}
Cw_xp2 xp2 vss {0.15f*cscale*wscale}
Cw_xn2 xn2 vss {0.15f*cscale*wscale}
Cw_xp3 xp3 vss {0.15f*cscale*wscale}
Cw_xn3 xn3 vss {0.15f*cscale*wscale}
.ends delay_buf
