.subckt clk_inbuf in out vdd vss

* INPUT STAGE
Nfirstdown mid in vss vss nmos_lvt nfin=4   $ fan-out of 3 into the driver, light load on the 50 Ohm source
Nfirstup mid in vdd vdd pmos_lvt nfin=6     $ PMOS at 70% of NMOS current per fin

* DRIVER
Noutdown drive mid vss vss nmos_lvt nfin=12   $ about 0.6 kOhm on, small against Rseries
Noutup drive mid vdd vdd pmos_lvt nfin=17     $ rise matched to the fall

* EDGE RESISTOR
* The output edge is set mostly by Rseries and the interpolator gates rather than by the driver.
* An ideal resistor spreads only 10% over corners, so the edge stays within 20 to 30 ps where an inverter alone would spread by 60%.
Rseries drive out {1.2k*rscale}

* WIRE LOADS
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_drive drive vss {0.15f*cscale*wscale}
Cw_out out vss {0.15f*cscale*wscale}
.ends clk_inbuf
