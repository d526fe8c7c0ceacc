.subckt deser4 d clkfirst clkfirstb clk clkb load q3 q2 q1 q0 vdd vss

* FIRST STAGE

* Each stream enters the data clock's domain here, on the edge given by clkfirst.
Nfront_gate_n d clkfirstb front_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nfront_gate_p d clkfirst front_master vdd pmos_lvt nfin=2  $ matches its nmos
Nfront_master_n front_masterb front_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nfront_master_p front_masterb front_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nfront_keep_n front_master_keep front_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nfront_keep_p front_master_keep front_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nfront_hold_n front_master_keep clkfirst front_master vss nmos_lvt nfin=1  $ weak keeper
Nfront_hold_p front_master_keep clkfirstb front_master vdd pmos_lvt nfin=1  $ weak keeper
Nfront_pass_n front_masterb clkfirst front_slave vss nmos_lvt nfin=2  $ as the input gate
Nfront_pass_p front_masterb clkfirstb front_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nfront_out_n front front_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nfront_out_p front front_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nfront_slave_keep_n front_slave_keep front vss vss nmos_lvt nfin=1  $ weak keeper
Nfront_slave_keep_p front_slave_keep front vdd vdd pmos_lvt nfin=1  $ weak keeper
Nfront_slave_hold_n front_slave_keep clkfirstb front_slave vss nmos_lvt nfin=1  $ weak keeper
Nfront_slave_hold_p front_slave_keep clkfirst front_slave vdd pmos_lvt nfin=1  $ weak keeper

* SHIFT REGISTER

* stage 1, newest word bit
Nshift1_gate_n front clkb shift1_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nshift1_gate_p front clk shift1_master vdd pmos_lvt nfin=2  $ matches its nmos
Nshift1_master_n shift1_masterb shift1_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nshift1_master_p shift1_masterb shift1_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nshift1_keep_n shift1_master_keep shift1_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nshift1_keep_p shift1_master_keep shift1_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nshift1_hold_n shift1_master_keep clk shift1_master vss nmos_lvt nfin=1  $ weak keeper
Nshift1_hold_p shift1_master_keep clkb shift1_master vdd pmos_lvt nfin=1  $ weak keeper
Nshift1_pass_n shift1_masterb clk shift1_slave vss nmos_lvt nfin=2  $ as the input gate
Nshift1_pass_p shift1_masterb clkb shift1_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nshift1_out_n shift1 shift1_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nshift1_out_p shift1 shift1_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nshift1_slave_keep_n shift1_slave_keep shift1 vss vss nmos_lvt nfin=1  $ weak keeper
Nshift1_slave_keep_p shift1_slave_keep shift1 vdd vdd pmos_lvt nfin=1  $ weak keeper
Nshift1_slave_hold_n shift1_slave_keep clkb shift1_slave vss nmos_lvt nfin=1  $ weak keeper
Nshift1_slave_hold_p shift1_slave_keep clk shift1_slave vdd pmos_lvt nfin=1  $ weak keeper

* stage 2
Nshift2_gate_n shift1 clkb shift2_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nshift2_gate_p shift1 clk shift2_master vdd pmos_lvt nfin=2  $ matches its nmos
Nshift2_master_n shift2_masterb shift2_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nshift2_master_p shift2_masterb shift2_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nshift2_keep_n shift2_master_keep shift2_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nshift2_keep_p shift2_master_keep shift2_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nshift2_hold_n shift2_master_keep clk shift2_master vss nmos_lvt nfin=1  $ weak keeper
Nshift2_hold_p shift2_master_keep clkb shift2_master vdd pmos_lvt nfin=1  $ weak keeper
Nshift2_pass_n shift2_masterb clk shift2_slave vss nmos_lvt nfin=2  $ as the input gate
Nshift2_pass_p shift2_masterb clkb shift2_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nshift2_out_n shift2 shift2_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nshift2_out_p shift2 shift2_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nshift2_slave_keep_n shift2_slave_keep shift2 vss vss nmos_lvt nfin=1  $ weak keeper
Nshift2_slave_keep_p shift2_slave_keep shift2 vdd vdd pmos_lvt nfin=1  $ weak keeper
Nshift2_slave_hold_n shift2_slave_keep clkb shift2_slave vss nmos_lvt nfin=1  $ weak keeper
Nshift2_slave_hold_p shift2_slave_keep clk shift2_slave vdd pmos_lvt nfin=1  $ weak keeper

* stage 3
Nshift3_gate_n shift2 clkb shift3_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nshift3_gate_p shift2 clk shift3_master vdd pmos_lvt nfin=2  $ matches its nmos
Nshift3_master_n shift3_masterb shift3_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nshift3_master_p shift3_masterb shift3_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nshift3_keep_n shift3_master_keep shift3_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nshift3_keep_p shift3_master_keep shift3_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nshift3_hold_n shift3_master_keep clk shift3_master vss nmos_lvt nfin=1  $ weak keeper
Nshift3_hold_p shift3_master_keep clkb shift3_master vdd pmos_lvt nfin=1  $ weak keeper
Nshift3_pass_n shift3_masterb clk shift3_slave vss nmos_lvt nfin=2  $ as the input gate
Nshift3_pass_p shift3_masterb clkb shift3_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nshift3_out_n shift3 shift3_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nshift3_out_p shift3 shift3_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nshift3_slave_keep_n shift3_slave_keep shift3 vss vss nmos_lvt nfin=1  $ weak keeper
Nshift3_slave_keep_p shift3_slave_keep shift3 vdd vdd pmos_lvt nfin=1  $ weak keeper
Nshift3_slave_hold_n shift3_slave_keep clkb shift3_slave vss nmos_lvt nfin=1  $ weak keeper
Nshift3_slave_hold_p shift3_slave_keep clk shift3_slave vdd pmos_lvt nfin=1  $ weak keeper

* stage 4, oldest word bit
Nshift4_gate_n shift3 clkb shift4_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nshift4_gate_p shift3 clk shift4_master vdd pmos_lvt nfin=2  $ matches its nmos
Nshift4_master_n shift4_masterb shift4_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nshift4_master_p shift4_masterb shift4_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nshift4_keep_n shift4_master_keep shift4_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nshift4_keep_p shift4_master_keep shift4_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nshift4_hold_n shift4_master_keep clk shift4_master vss nmos_lvt nfin=1  $ weak keeper
Nshift4_hold_p shift4_master_keep clkb shift4_master vdd pmos_lvt nfin=1  $ weak keeper
Nshift4_pass_n shift4_masterb clk shift4_slave vss nmos_lvt nfin=2  $ as the input gate
Nshift4_pass_p shift4_masterb clkb shift4_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nshift4_out_n shift4 shift4_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nshift4_out_p shift4 shift4_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nshift4_slave_keep_n shift4_slave_keep shift4 vss vss nmos_lvt nfin=1  $ weak keeper
Nshift4_slave_keep_p shift4_slave_keep shift4 vdd vdd pmos_lvt nfin=1  $ weak keeper
Nshift4_slave_hold_n shift4_slave_keep clkb shift4_slave vss nmos_lvt nfin=1  $ weak keeper
Nshift4_slave_hold_p shift4_slave_keep clk shift4_slave vdd pmos_lvt nfin=1  $ weak keeper

* OUTPUT REGISTER

Nload_invert_n loadb load vss vss nmos_lvt nfin=2  $ 2n/3p, four flops of gate load
Nload_invert_p loadb load vdd vdd pmos_lvt nfin=3  $ 2n/3p, four flops of gate load

* word bit 3
Nout3_gate_n shift4 loadb out3_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nout3_gate_p shift4 load out3_master vdd pmos_lvt nfin=2  $ matches its nmos
Nout3_master_n out3_masterb out3_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nout3_master_p out3_masterb out3_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nout3_keep_n out3_master_keep out3_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nout3_keep_p out3_master_keep out3_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nout3_hold_n out3_master_keep load out3_master vss nmos_lvt nfin=1  $ weak keeper
Nout3_hold_p out3_master_keep loadb out3_master vdd pmos_lvt nfin=1  $ weak keeper
Nout3_pass_n out3_masterb load out3_slave vss nmos_lvt nfin=2  $ as the input gate
Nout3_pass_p out3_masterb loadb out3_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nout3_out_n q3 out3_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nout3_out_p q3 out3_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nout3_slave_keep_n out3_slave_keep q3 vss vss nmos_lvt nfin=1  $ weak keeper
Nout3_slave_keep_p out3_slave_keep q3 vdd vdd pmos_lvt nfin=1  $ weak keeper
Nout3_slave_hold_n out3_slave_keep loadb out3_slave vss nmos_lvt nfin=1  $ weak keeper
Nout3_slave_hold_p out3_slave_keep load out3_slave vdd pmos_lvt nfin=1  $ weak keeper

* word bit 2
Nout2_gate_n shift3 loadb out2_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nout2_gate_p shift3 load out2_master vdd pmos_lvt nfin=2  $ matches its nmos
Nout2_master_n out2_masterb out2_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nout2_master_p out2_masterb out2_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nout2_keep_n out2_master_keep out2_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nout2_keep_p out2_master_keep out2_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nout2_hold_n out2_master_keep load out2_master vss nmos_lvt nfin=1  $ weak keeper
Nout2_hold_p out2_master_keep loadb out2_master vdd pmos_lvt nfin=1  $ weak keeper
Nout2_pass_n out2_masterb load out2_slave vss nmos_lvt nfin=2  $ as the input gate
Nout2_pass_p out2_masterb loadb out2_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nout2_out_n q2 out2_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nout2_out_p q2 out2_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nout2_slave_keep_n out2_slave_keep q2 vss vss nmos_lvt nfin=1  $ weak keeper
Nout2_slave_keep_p out2_slave_keep q2 vdd vdd pmos_lvt nfin=1  $ weak keeper
Nout2_slave_hold_n out2_slave_keep loadb out2_slave vss nmos_lvt nfin=1  $ weak keeper
Nout2_slave_hold_p out2_slave_keep load out2_slave vdd pmos_lvt nfin=1  $ weak keeper

* word bit 1
Nout1_gate_n shift2 loadb out1_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nout1_gate_p shift2 load out1_master vdd pmos_lvt nfin=2  $ matches its nmos
Nout1_master_n out1_masterb out1_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nout1_master_p out1_masterb out1_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nout1_keep_n out1_master_keep out1_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nout1_keep_p out1_master_keep out1_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nout1_hold_n out1_master_keep load out1_master vss nmos_lvt nfin=1  $ weak keeper
Nout1_hold_p out1_master_keep loadb out1_master vdd pmos_lvt nfin=1  $ weak keeper
Nout1_pass_n out1_masterb load out1_slave vss nmos_lvt nfin=2  $ as the input gate
Nout1_pass_p out1_masterb loadb out1_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nout1_out_n q1 out1_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nout1_out_p q1 out1_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nout1_slave_keep_n out1_slave_keep q1 vss vss nmos_lvt nfin=1  $ weak keeper
Nout1_slave_keep_p out1_slave_keep q1 vdd vdd pmos_lvt nfin=1  $ weak keeper
Nout1_slave_hold_n out1_slave_keep loadb out1_slave vss nmos_lvt nfin=1  $ weak keeper
Nout1_slave_hold_p out1_slave_keep load out1_slave vdd pmos_lvt nfin=1  $ weak keeper

* word bit 0
Nout0_gate_n shift1 loadb out0_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nout0_gate_p shift1 load out0_master vdd pmos_lvt nfin=2  $ matches its nmos
Nout0_master_n out0_masterb out0_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nout0_master_p out0_masterb out0_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nout0_keep_n out0_master_keep out0_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nout0_keep_p out0_master_keep out0_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nout0_hold_n out0_master_keep load out0_master vss nmos_lvt nfin=1  $ weak keeper
Nout0_hold_p out0_master_keep loadb out0_master vdd pmos_lvt nfin=1  $ weak keeper
Nout0_pass_n out0_masterb load out0_slave vss nmos_lvt nfin=2  $ as the input gate
Nout0_pass_p out0_masterb loadb out0_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nout0_out_n q0 out0_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nout0_out_p q0 out0_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nout0_slave_keep_n out0_slave_keep q0 vss vss nmos_lvt nfin=1  $ weak keeper
Nout0_slave_keep_p out0_slave_keep q0 vdd vdd pmos_lvt nfin=1  $ weak keeper
Nout0_slave_hold_n out0_slave_keep loadb out0_slave vss nmos_lvt nfin=1  $ weak keeper
Nout0_slave_hold_p out0_slave_keep load out0_slave vdd pmos_lvt nfin=1  $ weak keeper

* WIRE LOADS
Cw_front_master front_master vss {0.15f*cscale*wscale}
Cw_front_masterb front_masterb vss {0.15f*cscale*wscale}
Cw_front_master_keep front_master_keep vss {0.15f*cscale*wscale}
Cw_front_slave front_slave vss {0.15f*cscale*wscale}
Cw_front_slave_keep front_slave_keep vss {0.15f*cscale*wscale}
Cw_front front vss {0.15f*cscale*wscale}
Cw_shift1_master shift1_master vss {0.15f*cscale*wscale}
Cw_shift1_masterb shift1_masterb vss {0.15f*cscale*wscale}
Cw_shift1_master_keep shift1_master_keep vss {0.15f*cscale*wscale}
Cw_shift1_slave shift1_slave vss {0.15f*cscale*wscale}
Cw_shift1_slave_keep shift1_slave_keep vss {0.15f*cscale*wscale}
Cw_shift1 shift1 vss {0.15f*cscale*wscale}
Cw_shift2_master shift2_master vss {0.15f*cscale*wscale}
Cw_shift2_masterb shift2_masterb vss {0.15f*cscale*wscale}
Cw_shift2_master_keep shift2_master_keep vss {0.15f*cscale*wscale}
Cw_shift2_slave shift2_slave vss {0.15f*cscale*wscale}
Cw_shift2_slave_keep shift2_slave_keep vss {0.15f*cscale*wscale}
Cw_shift2 shift2 vss {0.15f*cscale*wscale}
Cw_shift3_master shift3_master vss {0.15f*cscale*wscale}
Cw_shift3_masterb shift3_masterb vss {0.15f*cscale*wscale}
Cw_shift3_master_keep shift3_master_keep vss {0.15f*cscale*wscale}
Cw_shift3_slave shift3_slave vss {0.15f*cscale*wscale}
Cw_shift3_slave_keep shift3_slave_keep vss {0.15f*cscale*wscale}
Cw_shift3 shift3 vss {0.15f*cscale*wscale}
Cw_shift4_master shift4_master vss {0.15f*cscale*wscale}
Cw_shift4_masterb shift4_masterb vss {0.15f*cscale*wscale}
Cw_shift4_master_keep shift4_master_keep vss {0.15f*cscale*wscale}
Cw_shift4_slave shift4_slave vss {0.15f*cscale*wscale}
Cw_shift4_slave_keep shift4_slave_keep vss {0.15f*cscale*wscale}
Cw_shift4 shift4 vss {0.15f*cscale*wscale}
Cw_loadb loadb vss {0.15f*cscale*wscale}
Cw_out3_master out3_master vss {0.15f*cscale*wscale}
Cw_out3_masterb out3_masterb vss {0.15f*cscale*wscale}
Cw_out3_master_keep out3_master_keep vss {0.15f*cscale*wscale}
Cw_out3_slave out3_slave vss {0.15f*cscale*wscale}
Cw_out3_slave_keep out3_slave_keep vss {0.15f*cscale*wscale}
Cw_out2_master out2_master vss {0.15f*cscale*wscale}
Cw_out2_masterb out2_masterb vss {0.15f*cscale*wscale}
Cw_out2_master_keep out2_master_keep vss {0.15f*cscale*wscale}
Cw_out2_slave out2_slave vss {0.15f*cscale*wscale}
Cw_out2_slave_keep out2_slave_keep vss {0.15f*cscale*wscale}
Cw_out1_master out1_master vss {0.15f*cscale*wscale}
Cw_out1_masterb out1_masterb vss {0.15f*cscale*wscale}
Cw_out1_master_keep out1_master_keep vss {0.15f*cscale*wscale}
Cw_out1_slave out1_slave vss {0.15f*cscale*wscale}
Cw_out1_slave_keep out1_slave_keep vss {0.15f*cscale*wscale}
Cw_out0_master out0_master vss {0.15f*cscale*wscale}
Cw_out0_masterb out0_masterb vss {0.15f*cscale*wscale}
Cw_out0_master_keep out0_master_keep vss {0.15f*cscale*wscale}
Cw_out0_slave out0_slave vss {0.15f*cscale*wscale}
Cw_out0_slave_keep out0_slave_keep vss {0.15f*cscale*wscale}
.ends deser4
