* rx_lane: the receiver lane's top level, the blocks as the block diagram joins them
* Supplies come first: ngspice substituted the global parameter vdd for a node
* named vdd late in a port list of over a hundred names, which cut the supply.
* Each block group has its own supply port, so that a bench can meter it.
.subckt rx_lane vss vdd_frontend vdd_summers vdd_slicers vdd_clkin vdd_pi vdd_deser vdd_bias
+ inp inn iref
+ ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0
+ ctle1 ctle0 dly3 dly2 dly1 dly0 tap4 tap3 tap2 tap1 tap0
+ thde6 thde5 thde4 thde3 thde2 thde1 thde0
+ thdo6 thdo5 thdo4 thdo3 thdo2 thdo1 thdo0
+ thee6 thee5 thee4 thee3 thee2 thee1 thee0
+ theo6 theo5 theo4 theo3 theo2 theo1 theo0
+ dsela3 dsela2 dsela1 dsela0 dselb3 dselb2 dselb1 dselb0
+ dwb7 dwb6 dwb5 dwb4 dwb3 dwb2 dwb1 dwb0
+ esela3 esela2 esela1 esela0 eselb3 eselb2 eselb1 eselb0
+ ewb7 ewb6 ewb5 ewb4 ewb3 ewb2 ewb1 ewb0 rst_n
+ qde3 qde2 qde1 qde0 qdo3 qdo2 qdo1 qdo0
+ qee3 qee2 qee1 qee0 qeo3 qeo2 qeo1 qeo0
+ clk_1g5

* DATA PATH
xterm inp inn vcm vdd_frontend vss rx_term
xctle1 inp inn c1p c1n ctle1 ctle0 vbn0 vdd_frontend vss ctle_stage1
xctle2 c1p c1n c2p c2n ctle1 ctle0 vbn1 vdd_frontend vss ctle_stage2
xdelay c2p c2n dbp dbn dly3 dly2 dly1 dly0 vbn2 vdd_frontend vss delay_buf

* an edge slicer samples the summer of the bit after its edge
xsumeven dbp dbn dodd doddb sep sen tap4 tap3 tap2 tap1 tap0 vbn3 vdd_summers vss summer
xsumodd dbp dbn deven devenb sop son tap4 tap3 tap2 tap1 tap0 vbn4 vdd_summers vss summer
xdataeven sep sen ckd thde6 thde5 thde4 thde3 thde2 thde1 thde0 deven devenb vdd_slicers vss slicer
xedgeodd sep sen ckeb theo6 theo5 theo4 theo3 theo2 theo1 theo0 eodd eoddb vdd_slicers vss slicer
xdataodd sop son ckdb thdo6 thdo5 thdo4 thdo3 thdo2 thdo1 thdo0 dodd doddb vdd_slicers vss slicer
xedgeeven sop son cke thee6 thee5 thee4 thee3 thee2 thee1 thee0 eeven eevenb vdd_slicers vss slicer

* CLOCK PATH
xin0 ck0 cb0 vdd_clkin vss clk_inbuf
xin1 ck1 cb1 vdd_clkin vss clk_inbuf
xin2 ck2 cb2 vdd_clkin vss clk_inbuf
xin3 ck3 cb3 vdd_clkin vss clk_inbuf
xin4 ck4 cb4 vdd_clkin vss clk_inbuf
xin5 ck5 cb5 vdd_clkin vss clk_inbuf
xin6 ck6 cb6 vdd_clkin vss clk_inbuf
xin7 ck7 cb7 vdd_clkin vss clk_inbuf
xpidata cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 dsela3 dsela2 dsela1 dsela0 dselb3 dselb2 dselb1 dselb0
+ dwb7 dwb6 dwb5 dwb4 dwb3 dwb2 dwb1 dwb0 pidp pidn vbn5 vdd_pi vss pi
xpiedge cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 esela3 esela2 esela1 esela0 eselb3 eselb2 eselb1 eselb0
+ ewb7 ewb6 ewb5 ewb4 ewb3 ewb2 ewb1 ewb0 piep pien vbn6 vdd_pi vss pi
xc2cdata pidp pidn ckd ckdb vdd_pi vss cml2cmos
xc2cedge piep pien cke ckeb vdd_pi vss cml2cmos

* DESERIALISERS
* Every stream enters the ckd domain in its first flip-flop, and one divider loads all four words.
* The even data stream is taken on the rising ckd after the one its slicer fired on, because its
* bit must wait one period for the odd-edge bit of the same word. That path is register to
* register on one clock net. The odd-edge stream takes rising ckdb, 1 to 1.5 UI after its slicer.
xdivider ckd ckdb rst_n load clk_1g5 vdd_deser vss div4
xdesde deven ckd ckdb ckd ckdb load qde3 qde2 qde1 qde0 vdd_deser vss deser4
xdesdo dodd ckd ckdb ckd ckdb load qdo3 qdo2 qdo1 qdo0 vdd_deser vss deser4
xdesee eeven ckd ckdb ckd ckdb load qee3 qee2 qee1 qee0 vdd_deser vss deser4
xdeseo eodd ckdb ckd ckd ckdb load qeo3 qeo2 qeo1 qeo0 vdd_deser vss deser4

* BIAS
xbias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd_bias vss bias

* WIRE LOADS BETWEEN BLOCKS
cw_vcm vcm vss {0.15f*cscale*wscale}
cw_c1p c1p vss {0.15f*cscale*wscale}
cw_c1n c1n vss {0.15f*cscale*wscale}
cw_c2p c2p vss {0.15f*cscale*wscale}
cw_c2n c2n vss {0.15f*cscale*wscale}
cw_dbp dbp vss {0.15f*cscale*wscale}
cw_dbn dbn vss {0.15f*cscale*wscale}
cw_sep sep vss {0.15f*cscale*wscale}
cw_sen sen vss {0.15f*cscale*wscale}
cw_sop sop vss {0.15f*cscale*wscale}
cw_son son vss {0.15f*cscale*wscale}
cw_deven deven vss {0.15f*cscale*wscale}
cw_devenb devenb vss {0.15f*cscale*wscale}
cw_dodd dodd vss {0.15f*cscale*wscale}
cw_doddb doddb vss {0.15f*cscale*wscale}
cw_eeven eeven vss {0.15f*cscale*wscale}
cw_eevenb eevenb vss {0.15f*cscale*wscale}
cw_eodd eodd vss {0.15f*cscale*wscale}
cw_eoddb eoddb vss {0.15f*cscale*wscale}
cw_cb0 cb0 vss {0.15f*cscale*wscale}
cw_cb1 cb1 vss {0.15f*cscale*wscale}
cw_cb2 cb2 vss {0.15f*cscale*wscale}
cw_cb3 cb3 vss {0.15f*cscale*wscale}
cw_cb4 cb4 vss {0.15f*cscale*wscale}
cw_cb5 cb5 vss {0.15f*cscale*wscale}
cw_cb6 cb6 vss {0.15f*cscale*wscale}
cw_cb7 cb7 vss {0.15f*cscale*wscale}
cw_pidp pidp vss {0.15f*cscale*wscale}
cw_pidn pidn vss {0.15f*cscale*wscale}
cw_piep piep vss {0.15f*cscale*wscale}
cw_pien pien vss {0.15f*cscale*wscale}
cw_ckd ckd vss {0.15f*cscale*wscale}
cw_ckdb ckdb vss {0.15f*cscale*wscale}
cw_cke cke vss {0.15f*cscale*wscale}
cw_ckeb ckeb vss {0.15f*cscale*wscale}
cw_load load vss {0.15f*cscale*wscale}
cw_vbn0 vbn0 vss {0.15f*cscale*wscale}
cw_vbn1 vbn1 vss {0.15f*cscale*wscale}
cw_vbn2 vbn2 vss {0.15f*cscale*wscale}
cw_vbn3 vbn3 vss {0.15f*cscale*wscale}
cw_vbn4 vbn4 vss {0.15f*cscale*wscale}
cw_vbn5 vbn5 vss {0.15f*cscale*wscale}
cw_vbn6 vbn6 vss {0.15f*cscale*wscale}
.ends rx_lane
