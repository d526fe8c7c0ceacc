.subckt rx_term inp inn vcm vdd vss

* TERMINATION
Rtermp inp vcm {50*rscale}
Rtermn inn vcm {50*rscale}

* COMMON MODE
Rtop vdd vcm {2.8k*rscale} $ 14k from vdd to vss: 50 uA at 0.70 V
Rbottom vcm vss {11.2k*rscale} $ ratio sets vcm at 0.8*vdd
Cdecouple vcm vss {2p*cscale} $ 4.5 ns with the 2.24k divider source

* WIRE LOADS
Cw_vcm vcm vss {0.15f*cscale*wscale}
.ends rx_term
