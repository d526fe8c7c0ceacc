.subckt bias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd vss

* REFERENCE
* The reference and its sink are stacked pairs, so the sink current moves
* less with its drain, which follows vdd.
Nreference iref iref referencelow vss nmos_lvt nfin=4 $ stack of two at 5 uA/fin
Nreferencelow referencelow iref vss vss nmos_lvt nfin=4
Nsink mirror iref sinklow vss nmos_lvt nfin=4
Nsinklow sinklow iref vss vss nmos_lvt nfin=4
Nmirror mirror mirror vdd vdd pmos_lvt nfin=3 $ 7 uA/fin at Vsg 0.4 V
Cmirror mirror vdd {0.5p*cscale}
Creference iref vss {0.5p*cscale}

* REGULATED MIRROR FOR THE CTLE
* The amplifier sets the CTLE mirror's gate so that a copy of the reference stack
* carries the reference current. That copy's PMOS sits under vdd as the output
* devices do, so the CTLE currents no longer follow vdd.
* The mirror PMOS devices have 8 fins so that `regulated` sits near 0.34 V at ss. With
* 3 fins it sat at 0.24 V, which put the amplifier's output device in triode.
Nregulated replica regulated vdd vdd pmos_lvt nfin=8
Nreplica replica replica replicalow vss nmos_lvt nfin=4 $ same stack as the reference
Nreplicalow replicalow replica vss vss nmos_lvt nfin=4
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
Rsource0 vdd source0 {300*rscale} $ holds the CTLE currents at ss within 2.5% of the 3-fin mirror's
Nsource0 vbn0 regulated source0 vdd pmos_lvt nfin=8 $ 20 uA into its own diode
Ndiode0 vbn0 vbn0 vss vss nmos_lvt nfin=24 $ 0.83 uA/fin, so the CTLE stage 1 tails sit at a low vdssat
Cdecouple0 vbn0 vss {1p*cscale} $ holds vbn against tail kickback

Rsource1 vdd source1 {300*rscale}
Nsource1 vbn1 regulated source1 vdd pmos_lvt nfin=8
Ndiode1 vbn1 vbn1 vss vss nmos_lvt nfin=4 $ tails of nfin N carry N times 5 uA, twice that on the 2-fin diodes
Cdecouple1 vbn1 vss {1p*cscale}

Nsource2 vbn2 mirror vdd vdd pmos_lvt nfin=3
Ndiode2 vbn2 vbn2 vss vss nmos_lvt nfin=2
Cdecouple2 vbn2 vss {1p*cscale}

Nsource3 vbn3 mirror vdd vdd pmos_lvt nfin=3
Ndiode3 vbn3 vbn3 vss vss nmos_lvt nfin=6 $ 3.5 uA/fin, so the summer tails sit at a low vdssat
Cdecouple3 vbn3 vss {1p*cscale}

Nsource4 vbn4 mirror vdd vdd pmos_lvt nfin=3
Ndiode4 vbn4 vbn4 vss vss nmos_lvt nfin=6 $ 3.5 uA/fin, so the summer tails sit at a low vdssat
Cdecouple4 vbn4 vss {1p*cscale}

Nsource5 vbn5 mirror vdd vdd pmos_lvt nfin=3
Ndiode5 vbn5 vbn5 vss vss nmos_lvt nfin=2
Cdecouple5 vbn5 vss {1p*cscale}

Nsource6 vbn6 mirror vdd vdd pmos_lvt nfin=3
Ndiode6 vbn6 vbn6 vss vss nmos_lvt nfin=2
Cdecouple6 vbn6 vss {1p*cscale}

* WIRE LOADS
Cw_iref iref vss {0.15f*cscale*wscale}
Cw_mirror mirror vss {0.15f*cscale*wscale}
Cw_referencelow referencelow vss {0.15f*cscale*wscale}
Cw_sinklow sinklow vss {0.15f*cscale*wscale}
Cw_source0 source0 vss {0.15f*cscale*wscale}
Cw_source1 source1 vss {0.15f*cscale*wscale}
Cw_regulated regulated vss {0.15f*cscale*wscale}
Cw_replica replica vss {0.15f*cscale*wscale}
Cw_replicalow replicalow vss {0.15f*cscale*wscale}
Cw_amplifierload amplifierload vss {0.15f*cscale*wscale}
Cw_amplifiertail amplifiertail vss {0.15f*cscale*wscale}
Cw_amplifierbias amplifierbias vss {0.15f*cscale*wscale}
Cw_vbn0 vbn0 vss {0.15f*cscale*wscale}
Cw_vbn1 vbn1 vss {0.15f*cscale*wscale}
Cw_vbn2 vbn2 vss {0.15f*cscale*wscale}
Cw_vbn3 vbn3 vss {0.15f*cscale*wscale}
Cw_vbn4 vbn4 vss {0.15f*cscale*wscale}
Cw_vbn5 vbn5 vss {0.15f*cscale*wscale}
Cw_vbn6 vbn6 vss {0.15f*cscale*wscale}
.ends bias
