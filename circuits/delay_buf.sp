.subckt delay_buf inp inn outp outn dly3 dly2 dly1 dly0 vbn vdd vss
.param rfirst=400 rsecond=276 rdegenfirst=390 rdegensecond=252

* FIRST STAGE
Rlp1 vdd midp {rfirst*rscale} $ 0.38 mA drops 0.154 V at tt, second pair's tails at 0.19 V at ss
Rln1 vdd midn {rfirst*rscale} $ 0.38 mA drops 0.154 V at tt, second pair's tails at 0.19 V at ss
Ninp1 midn inp sp1 vss nmos_lvt nfin=80 $ gm/ID 13 at 5 uA/fin
Ninn1 midp inn sn1 vss nmos_lvt nfin=80 $ gm/ID 13 at 5 uA/fin
Rdegen1 sp1 sn1 {rdegenfirst*rscale} $ takes gm times rfirst from 2.0 to a stage gain near one
Ntailp1 sp1 tailgate vss vss nmos_lvt nfin=164 $ 0.39 mA at 2.4 uA/fin, vdssat 0.11 V at ss
Ntailn1 sn1 tailgate vss vss nmos_lvt nfin=164 $ 0.39 mA at 2.4 uA/fin, vdssat 0.11 V at ss

* SECOND STAGE
Rlp2 vdd outp {rsecond*rscale} $ tails and bleed drop 0.162 V, output at 0.538 V at tt
Rln2 vdd outn {rsecond*rscale} $ tails and bleed drop 0.162 V, output at 0.538 V at tt
Ninp2 outn midp sp2 vss nmos_lvt nfin=100 $ gm/ID 13 at 5 uA/fin
Ninn2 outp midn sn2 vss nmos_lvt nfin=100 $ gm/ID 13 at 5 uA/fin
Rdegen2 sp2 sn2 {rdegensecond*rscale} $ takes gm times rsecond from 1.8 to a stage gain near one
Ntailp2 sp2 tailgate vss vss nmos_lvt nfin=208 $ 0.49 mA at 2.4 uA/fin, vdssat 0.11 V at ss
Ntailn2 sn2 tailgate vss vss nmos_lvt nfin=208 $ 0.49 mA at 2.4 uA/fin, vdssat 0.11 V at ss

* TAIL BIAS
* vbn comes from a 2-fin diode at 10 uA/fin. Tails at that density kept only 8 mV over vdssat
* at ss, so they run at a quarter of it from a local diode fed with a copy of the diode's current.
Ncopy copy vbn vss vss nmos_lvt nfin=2 $ copies the bias block's 20 uA
Ncopydiode copy copy vdd vdd pmos_lvt nfin=2 $ 10 uA/fin
Ncopymirror tailgate copy vdd vdd pmos_lvt nfin=2 $ 20 uA into the local diode
Ntaildiode tailgate tailgate vss vss nmos_lvt nfin=8 $ 2.5 uA/fin, the tails' density
Ctailgate tailgate vss {1p*cscale} $ holds the tail gates against kickback

* COMMON-MODE BLEED
* A tail current from the bias block times an ideal load gives the same drop at ss and ff, while
* the output window moves with vdd. The bleed devices sit near threshold, so they carry 0.66 of
* their tt current at ss and 1.55 at ff, and pull the output common mode the way vdd does not.
Rbleedtop vdd bleedgate {45k*rscale} $ bleed gate at 0.55*vdd, 7 uA
Rbleedbottom bleedgate vss {55k*rscale} $ bleed gate at 0.55*vdd, 7 uA
Nbleedp outp bleedgate vss vss nmos_lvt nfin=11 $ 0.1 mA at tt, 28 mV of the drop
Nbleedn outn bleedgate vss vss nmos_lvt nfin=11 $ 0.1 mA at tt, 28 mV of the drop

* SWITCHED LOAD CAPACITORS
* Bits 0 and 2 load the first stage and bits 1 and 3 the second, so at code 4 each stage carries
* two steps. Each step is half ideal capacitor and half gate capacitance, because an ideal
* capacitor times the load moves by 1.21 at ss and 0.81 at ff, and gate capacitance moves the
* other way. The channel's slow edge sees the first notch on a stage in full and the second
* partly behind the first, so bit 0 is smaller than the second-stage bits.
* The steps sit in the middle of 3 to 6 ps over the crossings, where ff with R and C at +10%
* gives the largest and ss with R and C at -10% the smallest. Bit 2, the largest step at ff, is
* trimmed 4% further than the others and sits 5% above bit 0.
Cp0 midp xp0 {5.94f*cscale} $ first notch, ideal part, 4.6 ps at ss
Cn0 midn xn0 {5.94f*cscale} $ first notch, ideal part, 4.6 ps at ss
Ncapp0 xp0 midp xp0 vss nmos_lvt nfin=91 $ first notch, gate part
Ncapn0 xn0 midn xn0 vss nmos_lvt nfin=91 $ first notch, gate part
Nswp0 xp0 dly0 vss vss nmos_lvt nfin=50 $ 108 Ohm, branch time constant under 2 ps
Nswn0 xn0 dly0 vss vss nmos_lvt nfin=50 $ 108 Ohm, branch time constant under 2 ps

Cp1 outp xp1 {8.84f*cscale} $ second notch, ideal part
Cn1 outn xn1 {8.84f*cscale} $ second notch, ideal part
Ncapp1 xp1 outp xp1 vss nmos_lvt nfin=136 $ second notch, gate part
Ncapn1 xn1 outn xn1 vss nmos_lvt nfin=136 $ second notch, gate part
Nswp1 xp1 dly1 vss vss nmos_lvt nfin=70 $ 77 Ohm, branch time constant under 2 ps
Nswn1 xn1 dly1 vss vss nmos_lvt nfin=70 $ 77 Ohm, branch time constant under 2 ps

Cp2 midp xp2 {6.25f*cscale} $ third notch, ideal part
Cn2 midn xn2 {6.25f*cscale} $ third notch, ideal part
Ncapp2 xp2 midp xp2 vss nmos_lvt nfin=96 $ third notch, gate part
Ncapn2 xn2 midn xn2 vss nmos_lvt nfin=96 $ third notch, gate part
Nswp2 xp2 dly2 vss vss nmos_lvt nfin=50 $ 108 Ohm, branch time constant under 2 ps
Nswn2 xn2 dly2 vss vss nmos_lvt nfin=50 $ 108 Ohm, branch time constant under 2 ps

Cp3 outp xp3 {8.65f*cscale} $ fourth notch, ideal part
Cn3 outn xn3 {8.65f*cscale} $ fourth notch, ideal part
Ncapp3 xp3 outp xp3 vss nmos_lvt nfin=133 $ fourth notch, gate part
Ncapn3 xn3 outn xn3 vss nmos_lvt nfin=133 $ fourth notch, gate part
Nswp3 xp3 dly3 vss vss nmos_lvt nfin=70 $ 77 Ohm, branch time constant under 2 ps
Nswn3 xn3 dly3 vss vss nmos_lvt nfin=70 $ 77 Ohm, branch time constant under 2 ps

* WIRE LOADS
Cw_midp midp vss {0.15f*cscale*wscale}
Cw_midn midn vss {0.15f*cscale*wscale}
Cw_outp outp vss {0.15f*cscale*wscale}
Cw_outn outn vss {0.15f*cscale*wscale}
Cw_sp1 sp1 vss {0.15f*cscale*wscale}
Cw_sn1 sn1 vss {0.15f*cscale*wscale}
Cw_sp2 sp2 vss {0.15f*cscale*wscale}
Cw_sn2 sn2 vss {0.15f*cscale*wscale}
Cw_bleedgate bleedgate vss {0.15f*cscale*wscale}
Cw_copy copy vss {0.15f*cscale*wscale}
Cw_tailgate tailgate vss {0.15f*cscale*wscale}
Cw_xp0 xp0 vss {0.15f*cscale*wscale}
Cw_xn0 xn0 vss {0.15f*cscale*wscale}
Cw_xp1 xp1 vss {0.15f*cscale*wscale}
Cw_xn1 xn1 vss {0.15f*cscale*wscale}
Cw_xp2 xp2 vss {0.15f*cscale*wscale}
Cw_xn2 xn2 vss {0.15f*cscale*wscale}
Cw_xp3 xp3 vss {0.15f*cscale*wscale}
Cw_xn3 xn3 vss {0.15f*cscale*wscale}
.ends delay_buf
