.subckt div4 ckd ckdb rst_n load clk_1g5 vdd vss

* RESET SYNCHRONISER

* The reset is asserted at once and released on a rising ckd, so the divider always
* starts from the same ckd edge and no flop sees a release inside its set-up window.
Nreset_invert_n rst rst_n vss vss nmos_lvt nfin=2  $ FO4 unit, two NOR inputs
Nreset_invert_p rst rst_n vdd vdd pmos_lvt nfin=3  $ FO4 unit, two NOR inputs

* first stage
Nsync_a_gate_n vdd ckdb sync_a_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nsync_a_gate_p vdd ckd sync_a_master vdd pmos_lvt nfin=2  $ matches its nmos
Nsync_a_master_n sync_a_masterb sync_a_master sync_a_master_stack vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nsync_a_master_rn sync_a_master_stack rst_n vss vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nsync_a_master_p sync_a_masterb sync_a_master vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nsync_a_master_rp sync_a_masterb rst_n vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nsync_a_keep_n sync_a_master_keep sync_a_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nsync_a_keep_p sync_a_master_keep sync_a_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nsync_a_hold_n sync_a_master_keep ckd sync_a_master vss nmos_lvt nfin=1  $ weak keeper
Nsync_a_hold_p sync_a_master_keep ckdb sync_a_master vdd pmos_lvt nfin=1  $ weak keeper
Nsync_a_pass_n sync_a_masterb ckd sync_a_slave vss nmos_lvt nfin=2  $ as the input gate
Nsync_a_pass_p sync_a_masterb ckdb sync_a_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nsync_a_out_n sync_a sync_a_slave vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nsync_a_out_rn sync_a rst vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nsync_a_out_p sync_a sync_a_slave sync_a_out_stack vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nsync_a_out_rp sync_a_out_stack rst vdd vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nsync_a_slave_keep_n sync_a_slave_keep sync_a vss vss nmos_lvt nfin=1  $ weak keeper
Nsync_a_slave_keep_p sync_a_slave_keep sync_a vdd vdd pmos_lvt nfin=1  $ weak keeper
Nsync_a_slave_hold_n sync_a_slave_keep ckdb sync_a_slave vss nmos_lvt nfin=1  $ weak keeper
Nsync_a_slave_hold_p sync_a_slave_keep ckd sync_a_slave vdd pmos_lvt nfin=1  $ weak keeper

* second stage
Nsync_b_gate_n sync_a ckdb sync_b_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nsync_b_gate_p sync_a ckd sync_b_master vdd pmos_lvt nfin=2  $ matches its nmos
Nsync_b_master_n sync_b_masterb sync_b_master sync_b_master_stack vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nsync_b_master_rn sync_b_master_stack rst_n vss vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nsync_b_master_p sync_b_masterb sync_b_master vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nsync_b_master_rp sync_b_masterb rst_n vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nsync_b_keep_n sync_b_master_keep sync_b_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nsync_b_keep_p sync_b_master_keep sync_b_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nsync_b_hold_n sync_b_master_keep ckd sync_b_master vss nmos_lvt nfin=1  $ weak keeper
Nsync_b_hold_p sync_b_master_keep ckdb sync_b_master vdd pmos_lvt nfin=1  $ weak keeper
Nsync_b_pass_n sync_b_masterb ckd sync_b_slave vss nmos_lvt nfin=2  $ as the input gate
Nsync_b_pass_p sync_b_masterb ckdb sync_b_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nsync_b_out_n run sync_b_slave vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nsync_b_out_rn run rst vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nsync_b_out_p run sync_b_slave sync_b_out_stack vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nsync_b_out_rp sync_b_out_stack rst vdd vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nsync_b_slave_keep_n sync_b_slave_keep run vss vss nmos_lvt nfin=1  $ weak keeper
Nsync_b_slave_keep_p sync_b_slave_keep run vdd vdd pmos_lvt nfin=1  $ weak keeper
Nsync_b_slave_hold_n sync_b_slave_keep ckdb sync_b_slave vss nmos_lvt nfin=1  $ weak keeper
Nsync_b_slave_hold_p sync_b_slave_keep ckd sync_b_slave vdd pmos_lvt nfin=1  $ weak keeper

Nrun_invert_n runb run vss vss nmos_lvt nfin=2  $ FO4 unit, three NOR inputs
Nrun_invert_p runb run vdd vdd pmos_lvt nfin=3  $ FO4 unit, three NOR inputs

* DIVIDER

* first divide by 2 on rising ckd
Nhalf_gate_n halfb ckdb half_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nhalf_gate_p halfb ckd half_master vdd pmos_lvt nfin=2  $ matches its nmos
Nhalf_master_n half_masterb half_master half_master_stack vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nhalf_master_rn half_master_stack run vss vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nhalf_master_p half_masterb half_master vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nhalf_master_rp half_masterb run vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nhalf_keep_n half_master_keep half_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nhalf_keep_p half_master_keep half_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nhalf_hold_n half_master_keep ckd half_master vss nmos_lvt nfin=1  $ weak keeper
Nhalf_hold_p half_master_keep ckdb half_master vdd pmos_lvt nfin=1  $ weak keeper
Nhalf_pass_n half_masterb ckd half_slave vss nmos_lvt nfin=2  $ as the input gate
Nhalf_pass_p half_masterb ckdb half_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nhalf_out_n half half_slave vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nhalf_out_rn half runb vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nhalf_out_p half half_slave half_out_stack vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nhalf_out_rp half_out_stack runb vdd vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nhalf_slave_keep_n half_slave_keep half vss vss nmos_lvt nfin=1  $ weak keeper
Nhalf_slave_keep_p half_slave_keep half vdd vdd pmos_lvt nfin=1  $ weak keeper
Nhalf_slave_hold_n half_slave_keep ckdb half_slave vss nmos_lvt nfin=1  $ weak keeper
Nhalf_slave_hold_p half_slave_keep ckd half_slave vdd pmos_lvt nfin=1  $ weak keeper
Nhalf_invert_n halfb half vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nhalf_invert_p halfb half vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p

* second divide by 2 on rising half
* halfb lags half by one inverter, which is shorter than the path round to quarterb, so the toggle cannot race.
Nquarter_gate_n quarterb halfb quarter_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nquarter_gate_p quarterb half quarter_master vdd pmos_lvt nfin=2  $ matches its nmos
Nquarter_master_n quarter_masterb quarter_master quarter_master_stack vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nquarter_master_rn quarter_master_stack run vss vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nquarter_master_p quarter_masterb quarter_master vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nquarter_master_rp quarter_masterb run vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nquarter_keep_n quarter_master_keep quarter_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nquarter_keep_p quarter_master_keep quarter_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nquarter_hold_n quarter_master_keep half quarter_master vss nmos_lvt nfin=1  $ weak keeper
Nquarter_hold_p quarter_master_keep halfb quarter_master vdd pmos_lvt nfin=1  $ weak keeper
Nquarter_pass_n quarter_masterb half quarter_slave vss nmos_lvt nfin=2  $ as the input gate
Nquarter_pass_p quarter_masterb halfb quarter_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nquarter_out_n quarter quarter_slave vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nquarter_out_rn quarter runb vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nquarter_out_p quarter quarter_slave quarter_out_stack vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nquarter_out_rp quarter_out_stack runb vdd vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nquarter_slave_keep_n quarter_slave_keep quarter vss vss nmos_lvt nfin=1  $ weak keeper
Nquarter_slave_keep_p quarter_slave_keep quarter vdd vdd pmos_lvt nfin=1  $ weak keeper
Nquarter_slave_hold_n quarter_slave_keep halfb quarter_slave vss nmos_lvt nfin=1  $ weak keeper
Nquarter_slave_hold_p quarter_slave_keep half quarter_slave vdd pmos_lvt nfin=1  $ weak keeper
Nquarter_invert_n quarterb quarter vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nquarter_invert_p quarterb quarter vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p

* retime onto rising ckdb
* This takes out the ripple delay and puts the load edge a flop delay after rising ckdb,
* in the middle of the 2 UI in which every shift register of the deserialisers holds still.
Nword_gate_n quarter ckd word_master vss nmos_lvt nfin=2  $ settles the master well inside half a 6 GHz period
Nword_gate_p quarter ckdb word_master vdd pmos_lvt nfin=2  $ matches its nmos
Nword_master_n word_masterb word_master word_master_stack vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nword_master_rn word_master_stack run vss vss nmos_lvt nfin=4  $ NAND2, series pair at twice the unit
Nword_master_p word_masterb word_master vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nword_master_rp word_masterb run vdd vdd pmos_lvt nfin=3  $ NAND2, FO4 unit pull-up
Nword_keep_n word_master_keep word_masterb vss vss nmos_lvt nfin=1  $ weak keeper
Nword_keep_p word_master_keep word_masterb vdd vdd pmos_lvt nfin=1  $ weak keeper
Nword_hold_n word_master_keep ckdb word_master vss nmos_lvt nfin=1  $ weak keeper
Nword_hold_p word_master_keep ckd word_master vdd pmos_lvt nfin=1  $ weak keeper
Nword_pass_n word_masterb ckdb word_slave vss nmos_lvt nfin=2  $ as the input gate
Nword_pass_p word_masterb ckd word_slave vdd pmos_lvt nfin=2  $ matches its nmos
Nword_out_n word word_slave vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nword_out_rn word runb vss vss nmos_lvt nfin=2  $ NOR2, unit pull-down
Nword_out_p word word_slave word_out_stack vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nword_out_rp word_out_stack runb vdd vdd pmos_lvt nfin=6  $ NOR2, series pair at twice the unit
Nword_slave_keep_n word_slave_keep word vss vss nmos_lvt nfin=1  $ weak keeper
Nword_slave_keep_p word_slave_keep word vdd vdd pmos_lvt nfin=1  $ weak keeper
Nword_slave_hold_n word_slave_keep ckd word_slave vss nmos_lvt nfin=1  $ weak keeper
Nword_slave_hold_p word_slave_keep ckdb word_slave vdd pmos_lvt nfin=1  $ weak keeper

* WORD CLOCK BUFFERS

Nword_invert_n wordb word vss vss nmos_lvt nfin=2  $ FO4 unit, 2n/3p
Nword_invert_p wordb word vdd vdd pmos_lvt nfin=3  $ FO4 unit, 2n/3p
Nload_n load wordb vss vss nmos_lvt nfin=6  $ 6n/9p for four load pins, about 6 fF with wire
Nload_p load wordb vdd vdd pmos_lvt nfin=9  $ 6n/9p for four load pins, about 6 fF with wire
* clk_1g5 is the complement of load, so the logic samples the words in the middle of their 8 UI
Nclock_n clk_1g5 load vss vss nmos_lvt nfin=4  $ 4n/6p for the logic clock pin and wire
Nclock_p clk_1g5 load vdd vdd pmos_lvt nfin=6  $ 4n/6p for the logic clock pin and wire

* WIRE LOADS
Cw_rst rst vss {0.15f*cscale*wscale}
Cw_sync_a_master sync_a_master vss {0.15f*cscale*wscale}
Cw_sync_a_masterb sync_a_masterb vss {0.15f*cscale*wscale}
Cw_sync_a_master_keep sync_a_master_keep vss {0.15f*cscale*wscale}
Cw_sync_a_slave sync_a_slave vss {0.15f*cscale*wscale}
Cw_sync_a_slave_keep sync_a_slave_keep vss {0.15f*cscale*wscale}
Cw_sync_a_master_stack sync_a_master_stack vss {0.15f*cscale*wscale}
Cw_sync_a_out_stack sync_a_out_stack vss {0.15f*cscale*wscale}
Cw_sync_a sync_a vss {0.15f*cscale*wscale}
Cw_sync_b_master sync_b_master vss {0.15f*cscale*wscale}
Cw_sync_b_masterb sync_b_masterb vss {0.15f*cscale*wscale}
Cw_sync_b_master_keep sync_b_master_keep vss {0.15f*cscale*wscale}
Cw_sync_b_slave sync_b_slave vss {0.15f*cscale*wscale}
Cw_sync_b_slave_keep sync_b_slave_keep vss {0.15f*cscale*wscale}
Cw_sync_b_master_stack sync_b_master_stack vss {0.15f*cscale*wscale}
Cw_sync_b_out_stack sync_b_out_stack vss {0.15f*cscale*wscale}
Cw_run run vss {0.15f*cscale*wscale}
Cw_runb runb vss {0.15f*cscale*wscale}
Cw_half_master half_master vss {0.15f*cscale*wscale}
Cw_half_masterb half_masterb vss {0.15f*cscale*wscale}
Cw_half_master_keep half_master_keep vss {0.15f*cscale*wscale}
Cw_half_slave half_slave vss {0.15f*cscale*wscale}
Cw_half_slave_keep half_slave_keep vss {0.15f*cscale*wscale}
Cw_half_master_stack half_master_stack vss {0.15f*cscale*wscale}
Cw_half_out_stack half_out_stack vss {0.15f*cscale*wscale}
Cw_half half vss {0.15f*cscale*wscale}
Cw_halfb halfb vss {0.15f*cscale*wscale}
Cw_quarter_master quarter_master vss {0.15f*cscale*wscale}
Cw_quarter_masterb quarter_masterb vss {0.15f*cscale*wscale}
Cw_quarter_master_keep quarter_master_keep vss {0.15f*cscale*wscale}
Cw_quarter_slave quarter_slave vss {0.15f*cscale*wscale}
Cw_quarter_slave_keep quarter_slave_keep vss {0.15f*cscale*wscale}
Cw_quarter_master_stack quarter_master_stack vss {0.15f*cscale*wscale}
Cw_quarter_out_stack quarter_out_stack vss {0.15f*cscale*wscale}
Cw_quarter quarter vss {0.15f*cscale*wscale}
Cw_quarterb quarterb vss {0.15f*cscale*wscale}
Cw_word_master word_master vss {0.15f*cscale*wscale}
Cw_word_masterb word_masterb vss {0.15f*cscale*wscale}
Cw_word_master_keep word_master_keep vss {0.15f*cscale*wscale}
Cw_word_slave word_slave vss {0.15f*cscale*wscale}
Cw_word_slave_keep word_slave_keep vss {0.15f*cscale*wscale}
Cw_word_master_stack word_master_stack vss {0.15f*cscale*wscale}
Cw_word_out_stack word_out_stack vss {0.15f*cscale*wscale}
Cw_word word vss {0.15f*cscale*wscale}
Cw_wordb wordb vss {0.15f*cscale*wscale}
.ends div4
