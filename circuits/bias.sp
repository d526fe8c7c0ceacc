.subckt bias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd vss

* REFERENCE
* The reference stack turns the bench current into the voltage that the regulation
* sets across Rset. At 5 uA/fin that voltage moves less than 1% over 0 to 85 C and
* over supply, and 6% over process. The sink and mirror bias only the amplifier,
* so the loop has no state without current.
Nreference iref iref referencelow vss nmos_lvt nfin=4 $ stack of two at 5 uA/fin
Nreferencelow referencelow iref vss vss nmos_lvt nfin=4
Nsink mirror iref sinklow vss nmos_lvt nfin=4
Nsinklow sinklow iref vss vss nmos_lvt nfin=4
Nmirror mirror mirror vdd vdd pmos_lvt nfin=3 $ 7 uA/fin at Vsg 0.4 V
Cmirror mirror vdd {0.5p*cscale}
Creference iref vss {0.5p*cscale}

* TRACKING REGULATION
* The amplifier holds `replica` at the reference voltage, so Rset carries that voltage over
* a resistor of the loads' kind and every tail's I*R holds over rscale. Its PMOS sits under
* vdd as the output devices do, so the tail currents do not follow vdd.
* The PMOS devices on `regulated` have 8 fins so that it sits near 0.34 V at ss. With
* 3 fins it sat at 0.24 V, which put the amplifier's output device in triode.
Nregulated replica regulated vdd vdd pmos_lvt nfin=8
Rset replica vss {19.9k*rscale} $ 20 uA at ss, as the bench reference gave before
Namplifierp amplifierload replica amplifiertail vss nmos_lvt nfin=2
Namplifiern regulated iref amplifiertail vss nmos_lvt nfin=2
Nloadp amplifierload amplifierload vdd vdd pmos_lvt nfin=2
Nloadn regulated amplifierload vdd vdd pmos_lvt nfin=2
Namplifiertail amplifiertail amplifierbias vss vss nmos_lvt nfin=6 $ about 9 uA at 1.5 uA/fin, vdssat near 0.1 V
Cregulated regulated vdd {0.25p*cscale} $ dominant pole of the loop

* AMPLIFIER TAIL BIAS
* A diode of its own, because a tail on iref had a vdssat of 0.19 V at ss and sat in triode.
Nsourceamplifier amplifierbias mirror vdd vdd pmos_lvt nfin=1
Ndiodeamplifier amplifierbias amplifierbias vss vss nmos_lvt nfin=4

* OUTPUTS
Nsource0 vbn0 regulated vdd vdd pmos_lvt nfin=8 $ as Nregulated, with no source resistor
Ndiode0 vbn0 vbn0 vss vss nmos_lvt nfin=24 $ 0.83 uA/fin, so the CTLE stage 1 tails sit at a low vdssat
Cdecouple0 vbn0 vss {1p*cscale} $ holds vbn against tail kickback

Nsource1 vbn1 regulated vdd vdd pmos_lvt nfin=8
Ndiode1 vbn1 vbn1 vss vss nmos_lvt nfin=4 $ tails of nfin N carry N times 5 uA, twice that on the 2-fin diodes
Cdecouple1 vbn1 vss {1p*cscale}

Rsource2 vdd source2 {360*rscale} $ holds the delay buffer's current at ss to that of the former plain mirror
Nsource2 vbn2 regulated source2 vdd pmos_lvt nfin=8
Ndiode2 vbn2 vbn2 vss vss nmos_lvt nfin=2
Cdecouple2 vbn2 vss {1p*cscale}

Nsource3 vbn3 regulated vdd vdd pmos_lvt nfin=8
Ndiode3 vbn3 vbn3 vss vss nmos_lvt nfin=6 $ 3.5 uA/fin, so the summer tails sit at a low vdssat
Cdecouple3 vbn3 vss {1p*cscale}

Nsource4 vbn4 regulated vdd vdd pmos_lvt nfin=8
Ndiode4 vbn4 vbn4 vss vss nmos_lvt nfin=6 $ 3.5 uA/fin, so the summer tails sit at a low vdssat
Cdecouple4 vbn4 vss {1p*cscale}

Nsource5 vbn5 regulated vdd vdd pmos_lvt nfin=8
Ndiode5 vbn5 vbn5 vss vss nmos_lvt nfin=2
Cdecouple5 vbn5 vss {1p*cscale}

Nsource6 vbn6 regulated vdd vdd pmos_lvt nfin=8
Ndiode6 vbn6 vbn6 vss vss nmos_lvt nfin=2
Cdecouple6 vbn6 vss {1p*cscale}

* WIRE LOADS
Cw_iref iref vss {0.15f*cscale*wscale}
Cw_mirror mirror vss {0.15f*cscale*wscale}
Cw_referencelow referencelow vss {0.15f*cscale*wscale}
Cw_sinklow sinklow vss {0.15f*cscale*wscale}
Cw_regulated regulated vss {0.15f*cscale*wscale}
Cw_replica replica vss {0.15f*cscale*wscale}
Cw_amplifierload amplifierload vss {0.15f*cscale*wscale}
Cw_amplifiertail amplifiertail vss {0.15f*cscale*wscale}
Cw_amplifierbias amplifierbias vss {0.15f*cscale*wscale}
Cw_source2 source2 vss {0.15f*cscale*wscale}
Cw_vbn0 vbn0 vss {0.15f*cscale*wscale}
Cw_vbn1 vbn1 vss {0.15f*cscale*wscale}
Cw_vbn2 vbn2 vss {0.15f*cscale*wscale}
Cw_vbn3 vbn3 vss {0.15f*cscale*wscale}
Cw_vbn4 vbn4 vss {0.15f*cscale*wscale}
Cw_vbn5 vbn5 vss {0.15f*cscale*wscale}
Cw_vbn6 vbn6 vss {0.15f*cscale*wscale}
.ends bias
