.subckt deser4 d clk clkb div_in q3 q2 q1 q0 clk_1g5 vdd vss

* RETIME

* Every flip-flop is a static master-slave with clocked keepers, so each node stays driven at the
* operating point. Dynamic TSPC flops left nodes floating there, and the operating point did not converge.

* edge or data stream onto clk
Nretime_gate_n d clkb retime_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nretime_gate_p d clk retime_master vdd pmos_lvt nfin=2  $ matches its nmos
Nretime_master_n retime_masterb retime_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nretime_master_p retime_masterb retime_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nretime_keep_n retime_master_keep retime_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nretime_keep_p retime_master_keep retime_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nretime_hold_n retime_master_keep clk retime_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nretime_hold_p retime_master_keep clkb retime_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nretime_pass_n retime_masterb clk retime_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nretime_pass_p retime_masterb clkb retime_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nretime_out_n retimed retime_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nretime_out_p retimed retime_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nretime_slave_keep_n retime_slave_keep retimed vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nretime_slave_keep_p retime_slave_keep retimed vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nretime_slave_hold_n retime_slave_keep clkb retime_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nretime_slave_hold_p retime_slave_keep clk retime_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* SHIFT REGISTER

* newest bit
Nshift0_gate_n retimed clkb shift0_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nshift0_gate_p retimed clk shift0_master vdd pmos_lvt nfin=2  $ matches its nmos
Nshift0_master_n shift0_masterb shift0_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nshift0_master_p shift0_masterb shift0_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nshift0_keep_n shift0_master_keep shift0_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift0_keep_p shift0_master_keep shift0_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift0_hold_n shift0_master_keep clk shift0_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift0_hold_p shift0_master_keep clkb shift0_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift0_pass_n shift0_masterb clk shift0_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nshift0_pass_p shift0_masterb clkb shift0_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nshift0_out_n shift0 shift0_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nshift0_out_p shift0 shift0_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nshift0_slave_keep_n shift0_slave_keep shift0 vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift0_slave_keep_p shift0_slave_keep shift0 vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift0_slave_hold_n shift0_slave_keep clkb shift0_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift0_slave_hold_p shift0_slave_keep clk shift0_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* bit 1
Nshift1_gate_n shift0 clkb shift1_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nshift1_gate_p shift0 clk shift1_master vdd pmos_lvt nfin=2  $ matches its nmos
Nshift1_master_n shift1_masterb shift1_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nshift1_master_p shift1_masterb shift1_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nshift1_keep_n shift1_master_keep shift1_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift1_keep_p shift1_master_keep shift1_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift1_hold_n shift1_master_keep clk shift1_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift1_hold_p shift1_master_keep clkb shift1_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift1_pass_n shift1_masterb clk shift1_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nshift1_pass_p shift1_masterb clkb shift1_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nshift1_out_n shift1 shift1_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nshift1_out_p shift1 shift1_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nshift1_slave_keep_n shift1_slave_keep shift1 vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift1_slave_keep_p shift1_slave_keep shift1 vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift1_slave_hold_n shift1_slave_keep clkb shift1_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift1_slave_hold_p shift1_slave_keep clk shift1_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* bit 2
Nshift2_gate_n shift1 clkb shift2_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nshift2_gate_p shift1 clk shift2_master vdd pmos_lvt nfin=2  $ matches its nmos
Nshift2_master_n shift2_masterb shift2_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nshift2_master_p shift2_masterb shift2_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nshift2_keep_n shift2_master_keep shift2_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift2_keep_p shift2_master_keep shift2_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift2_hold_n shift2_master_keep clk shift2_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift2_hold_p shift2_master_keep clkb shift2_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift2_pass_n shift2_masterb clk shift2_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nshift2_pass_p shift2_masterb clkb shift2_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nshift2_out_n shift2 shift2_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nshift2_out_p shift2 shift2_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nshift2_slave_keep_n shift2_slave_keep shift2 vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift2_slave_keep_p shift2_slave_keep shift2 vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift2_slave_hold_n shift2_slave_keep clkb shift2_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift2_slave_hold_p shift2_slave_keep clk shift2_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* oldest bit
Nshift3_gate_n shift2 clkb shift3_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nshift3_gate_p shift2 clk shift3_master vdd pmos_lvt nfin=2  $ matches its nmos
Nshift3_master_n shift3_masterb shift3_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nshift3_master_p shift3_masterb shift3_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nshift3_keep_n shift3_master_keep shift3_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift3_keep_p shift3_master_keep shift3_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift3_hold_n shift3_master_keep clk shift3_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift3_hold_p shift3_master_keep clkb shift3_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift3_pass_n shift3_masterb clk shift3_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nshift3_pass_p shift3_masterb clkb shift3_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nshift3_out_n shift3 shift3_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nshift3_out_p shift3 shift3_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nshift3_slave_keep_n shift3_slave_keep shift3 vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift3_slave_keep_p shift3_slave_keep shift3 vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift3_slave_hold_n shift3_slave_keep clkb shift3_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nshift3_slave_hold_p shift3_slave_keep clk shift3_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* OUTPUT REGISTER

* load clock
Nload_clock_n div_inb div_in vss vss nmos_lvt nfin=2  $ 2n/3p, four flops of gate load
Nload_clock_p div_inb div_in vdd vdd pmos_lvt nfin=3  $ 2n/3p, four flops of gate load

* word bit 3
Nload3_gate_n shift3 div_inb load3_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nload3_gate_p shift3 div_in load3_master vdd pmos_lvt nfin=2  $ matches its nmos
Nload3_master_n load3_masterb load3_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nload3_master_p load3_masterb load3_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nload3_keep_n load3_master_keep load3_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload3_keep_p load3_master_keep load3_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload3_hold_n load3_master_keep div_in load3_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload3_hold_p load3_master_keep div_inb load3_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload3_pass_n load3_masterb div_in load3_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nload3_pass_p load3_masterb div_inb load3_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nload3_out_n q3 load3_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nload3_out_p q3 load3_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nload3_slave_keep_n load3_slave_keep q3 vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload3_slave_keep_p load3_slave_keep q3 vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload3_slave_hold_n load3_slave_keep div_inb load3_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload3_slave_hold_p load3_slave_keep div_in load3_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* word bit 2
Nload2_gate_n shift2 div_inb load2_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nload2_gate_p shift2 div_in load2_master vdd pmos_lvt nfin=2  $ matches its nmos
Nload2_master_n load2_masterb load2_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nload2_master_p load2_masterb load2_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nload2_keep_n load2_master_keep load2_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload2_keep_p load2_master_keep load2_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload2_hold_n load2_master_keep div_in load2_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload2_hold_p load2_master_keep div_inb load2_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload2_pass_n load2_masterb div_in load2_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nload2_pass_p load2_masterb div_inb load2_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nload2_out_n q2 load2_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nload2_out_p q2 load2_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nload2_slave_keep_n load2_slave_keep q2 vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload2_slave_keep_p load2_slave_keep q2 vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload2_slave_hold_n load2_slave_keep div_inb load2_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload2_slave_hold_p load2_slave_keep div_in load2_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* word bit 1
Nload1_gate_n shift1 div_inb load1_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nload1_gate_p shift1 div_in load1_master vdd pmos_lvt nfin=2  $ matches its nmos
Nload1_master_n load1_masterb load1_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nload1_master_p load1_masterb load1_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nload1_keep_n load1_master_keep load1_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload1_keep_p load1_master_keep load1_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload1_hold_n load1_master_keep div_in load1_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload1_hold_p load1_master_keep div_inb load1_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload1_pass_n load1_masterb div_in load1_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nload1_pass_p load1_masterb div_inb load1_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nload1_out_n q1 load1_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nload1_out_p q1 load1_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nload1_slave_keep_n load1_slave_keep q1 vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload1_slave_keep_p load1_slave_keep q1 vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload1_slave_hold_n load1_slave_keep div_inb load1_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload1_slave_hold_p load1_slave_keep div_in load1_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* word bit 0
Nload0_gate_n shift0 div_inb load0_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Nload0_gate_p shift0 div_in load0_master vdd pmos_lvt nfin=2  $ matches its nmos
Nload0_master_n load0_masterb load0_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nload0_master_p load0_masterb load0_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nload0_keep_n load0_master_keep load0_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload0_keep_p load0_master_keep load0_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload0_hold_n load0_master_keep div_in load0_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload0_hold_p load0_master_keep div_inb load0_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload0_pass_n load0_masterb div_in load0_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Nload0_pass_p load0_masterb div_inb load0_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nload0_out_n q0 load0_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Nload0_out_p q0 load0_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Nload0_slave_keep_n load0_slave_keep q0 vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload0_slave_keep_p load0_slave_keep q0 vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Nload0_slave_hold_n load0_slave_keep div_inb load0_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Nload0_slave_hold_p load0_slave_keep div_in load0_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* DIVIDER

* first divide by 2 on rising clkb
Ndivide_a_gate_n halfb clk divide_a_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Ndivide_a_gate_p halfb clkb divide_a_master vdd pmos_lvt nfin=2  $ matches its nmos
Ndivide_a_master_n divide_a_masterb divide_a_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Ndivide_a_master_p divide_a_masterb divide_a_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Ndivide_a_keep_n divide_a_master_keep divide_a_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_a_keep_p divide_a_master_keep divide_a_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_a_hold_n divide_a_master_keep clkb divide_a_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_a_hold_p divide_a_master_keep clk divide_a_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_a_pass_n divide_a_masterb clkb divide_a_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Ndivide_a_pass_p divide_a_masterb clk divide_a_slave vdd pmos_lvt nfin=2  $ matches its nmos
Ndivide_a_out_n half divide_a_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Ndivide_a_out_p half divide_a_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Ndivide_a_slave_keep_n divide_a_slave_keep half vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_a_slave_keep_p divide_a_slave_keep half vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_a_slave_hold_n divide_a_slave_keep clk divide_a_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_a_slave_hold_p divide_a_slave_keep clkb divide_a_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_a_invert_n halfb half vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Ndivide_a_invert_p halfb half vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p

* second divide by 2 on rising half
* halfb lags half by one inverter. That overlap is shorter than the path round to quarterb, so the toggle cannot race.
Ndivide_b_gate_n quarterb halfb divide_b_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Ndivide_b_gate_p quarterb half divide_b_master vdd pmos_lvt nfin=2  $ matches its nmos
Ndivide_b_master_n divide_b_masterb divide_b_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Ndivide_b_master_p divide_b_masterb divide_b_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Ndivide_b_keep_n divide_b_master_keep divide_b_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_b_keep_p divide_b_master_keep divide_b_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_b_hold_n divide_b_master_keep half divide_b_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_b_hold_p divide_b_master_keep halfb divide_b_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_b_pass_n divide_b_masterb half divide_b_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Ndivide_b_pass_p divide_b_masterb halfb divide_b_slave vdd pmos_lvt nfin=2  $ matches its nmos
Ndivide_b_out_n quarter divide_b_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Ndivide_b_out_p quarter divide_b_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Ndivide_b_slave_keep_n divide_b_slave_keep quarter vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_b_slave_keep_p divide_b_slave_keep quarter vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_b_slave_hold_n divide_b_slave_keep halfb divide_b_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_b_slave_hold_p divide_b_slave_keep half divide_b_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_b_invert_n quarterb quarter vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Ndivide_b_invert_p quarterb quarter vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p

* retime onto clkb
* The ripple delay of the two dividers is taken out here, so the load edge lands near the middle of the shift window.
Ndivide_retime_gate_n quarter clk divide_retime_master vss nmos_lvt nfin=2  $ 2 fins settle the master well inside half a period
Ndivide_retime_gate_p quarter clkb divide_retime_master vdd pmos_lvt nfin=2  $ matches its nmos
Ndivide_retime_master_n divide_retime_masterb divide_retime_master vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Ndivide_retime_master_p divide_retime_masterb divide_retime_master vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Ndivide_retime_keep_n divide_retime_master_keep divide_retime_masterb vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_retime_keep_p divide_retime_master_keep divide_retime_masterb vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_retime_hold_n divide_retime_master_keep clkb divide_retime_master vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_retime_hold_p divide_retime_master_keep clk divide_retime_master vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_retime_pass_n divide_retime_masterb clkb divide_retime_slave vss nmos_lvt nfin=2  $ 2 fins as the input gate
Ndivide_retime_pass_p divide_retime_masterb clk divide_retime_slave vdd pmos_lvt nfin=2  $ matches its nmos
Ndivide_retime_out_n word divide_retime_slave vss vss nmos_lvt nfin=2  $ 2n/3p for about 1.5 fF of load
Ndivide_retime_out_p word divide_retime_slave vdd vdd pmos_lvt nfin=3  $ 2n/3p for about 1.5 fF of load
Ndivide_retime_slave_keep_n divide_retime_slave_keep word vss vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_retime_slave_keep_p divide_retime_slave_keep word vdd vdd pmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_retime_slave_hold_n divide_retime_slave_keep clk divide_retime_slave vss nmos_lvt nfin=1  $ 1 fin, weak keeper
Ndivide_retime_slave_hold_p divide_retime_slave_keep clkb divide_retime_slave vdd pmos_lvt nfin=1  $ 1 fin, weak keeper

* WORD CLOCK BUFFER

Nword_buffer_a_n wordb word vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nword_buffer_a_p wordb word vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nword_buffer_b_n clk_1g5 wordb vss vss nmos_lvt nfin=4  $ 4n/6p, about 6 fF with div_in and the logic
Nword_buffer_b_p clk_1g5 wordb vdd vdd pmos_lvt nfin=6  $ 4n/6p, about 6 fF with div_in and the logic

* WIRE LOADS

Cw_retime_master retime_master vss {0.15f*cscale*wscale}
Cw_retime_masterb retime_masterb vss {0.15f*cscale*wscale}
Cw_retime_master_keep retime_master_keep vss {0.15f*cscale*wscale}
Cw_retime_slave retime_slave vss {0.15f*cscale*wscale}
Cw_retime_slave_keep retime_slave_keep vss {0.15f*cscale*wscale}
Cw_retimed retimed vss {0.15f*cscale*wscale}
Cw_shift0_master shift0_master vss {0.15f*cscale*wscale}
Cw_shift0_masterb shift0_masterb vss {0.15f*cscale*wscale}
Cw_shift0_master_keep shift0_master_keep vss {0.15f*cscale*wscale}
Cw_shift0_slave shift0_slave vss {0.15f*cscale*wscale}
Cw_shift0_slave_keep shift0_slave_keep vss {0.15f*cscale*wscale}
Cw_shift0 shift0 vss {0.15f*cscale*wscale}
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
Cw_div_inb div_inb vss {0.15f*cscale*wscale}
Cw_load3_master load3_master vss {0.15f*cscale*wscale}
Cw_load3_masterb load3_masterb vss {0.15f*cscale*wscale}
Cw_load3_master_keep load3_master_keep vss {0.15f*cscale*wscale}
Cw_load3_slave load3_slave vss {0.15f*cscale*wscale}
Cw_load3_slave_keep load3_slave_keep vss {0.15f*cscale*wscale}
Cw_q3 q3 vss {0.15f*cscale*wscale}
Cw_load2_master load2_master vss {0.15f*cscale*wscale}
Cw_load2_masterb load2_masterb vss {0.15f*cscale*wscale}
Cw_load2_master_keep load2_master_keep vss {0.15f*cscale*wscale}
Cw_load2_slave load2_slave vss {0.15f*cscale*wscale}
Cw_load2_slave_keep load2_slave_keep vss {0.15f*cscale*wscale}
Cw_q2 q2 vss {0.15f*cscale*wscale}
Cw_load1_master load1_master vss {0.15f*cscale*wscale}
Cw_load1_masterb load1_masterb vss {0.15f*cscale*wscale}
Cw_load1_master_keep load1_master_keep vss {0.15f*cscale*wscale}
Cw_load1_slave load1_slave vss {0.15f*cscale*wscale}
Cw_load1_slave_keep load1_slave_keep vss {0.15f*cscale*wscale}
Cw_q1 q1 vss {0.15f*cscale*wscale}
Cw_load0_master load0_master vss {0.15f*cscale*wscale}
Cw_load0_masterb load0_masterb vss {0.15f*cscale*wscale}
Cw_load0_master_keep load0_master_keep vss {0.15f*cscale*wscale}
Cw_load0_slave load0_slave vss {0.15f*cscale*wscale}
Cw_load0_slave_keep load0_slave_keep vss {0.15f*cscale*wscale}
Cw_q0 q0 vss {0.15f*cscale*wscale}
Cw_divide_a_master divide_a_master vss {0.15f*cscale*wscale}
Cw_divide_a_masterb divide_a_masterb vss {0.15f*cscale*wscale}
Cw_divide_a_master_keep divide_a_master_keep vss {0.15f*cscale*wscale}
Cw_divide_a_slave divide_a_slave vss {0.15f*cscale*wscale}
Cw_divide_a_slave_keep divide_a_slave_keep vss {0.15f*cscale*wscale}
Cw_half half vss {0.15f*cscale*wscale}
Cw_halfb halfb vss {0.15f*cscale*wscale}
Cw_divide_b_master divide_b_master vss {0.15f*cscale*wscale}
Cw_divide_b_masterb divide_b_masterb vss {0.15f*cscale*wscale}
Cw_divide_b_master_keep divide_b_master_keep vss {0.15f*cscale*wscale}
Cw_divide_b_slave divide_b_slave vss {0.15f*cscale*wscale}
Cw_divide_b_slave_keep divide_b_slave_keep vss {0.15f*cscale*wscale}
Cw_quarter quarter vss {0.15f*cscale*wscale}
Cw_quarterb quarterb vss {0.15f*cscale*wscale}
Cw_divide_retime_master divide_retime_master vss {0.15f*cscale*wscale}
Cw_divide_retime_masterb divide_retime_masterb vss {0.15f*cscale*wscale}
Cw_divide_retime_master_keep divide_retime_master_keep vss {0.15f*cscale*wscale}
Cw_divide_retime_slave divide_retime_slave vss {0.15f*cscale*wscale}
Cw_divide_retime_slave_keep divide_retime_slave_keep vss {0.15f*cscale*wscale}
Cw_word word vss {0.15f*cscale*wscale}
Cw_wordb wordb vss {0.15f*cscale*wscale}
Cw_clk_1g5 clk_1g5 vss {0.15f*cscale*wscale}

.ends deser4
