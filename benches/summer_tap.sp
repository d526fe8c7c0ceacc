Summer tap settling, h1 against tap code, main-path gain and bandwidth, tail margins
* The delay buffer's output sits at 0.534, 0.517 and 0.555 V at tt, ss and ff. 0.77*vdd is within
* 5 mV of that at tt and ss and on the low side at ss, where the main tail has least room.
.param incm={0.77*vdd}

* SUPPLY
Vsupply vdd 0 {vdd}
Vsumsupply vdd vdd_sum 0

* BIAS
* The lane's reference, 20 uA with 100 kOhm returned to vdd, into the bias block.
Iref vdd iref 20u
Rref vdd iref 100k
Xbias iref vbn6 vbn5 vbn4 vbn vbn2 vbn1 vbn0 vdd 0 bias

* MAIN INPUT
Vdatap srcp 0 dc {incm} ac 0.5
Vdatan srcn 0 dc {incm} ac 0.5 180
Rdatap srcp inp 50
Rdatan srcn inn 50

* FEEDBACK
* The odd data slicer as the lane wires it, clocked on ckdb by a bench phase, with a deser4 on q.
* It decides a one on the edge at 100 ps and a zero on the edge at 600 ps.
* The clamps of v(hold) siemens set fb for the operating points, where the keepers alone would
* leave the latch undecided, and let go at 40 to 60 ps.
.param clock_amp={vdd/2/0.866} decision=10m
Vckdb ckdb_s ckdb_h sin({vdd/2} {clock_amp} 6g 0 0 144)
Vckdbh ckdb_h 0 sin(0 {clock_amp/6} 18g 0 0 72)
Rckdb ckdb_s ckdb 50
Vckd ckd_s ckd_h sin({vdd/2} {clock_amp} 6g 0 0 324)
Vckdh ckd_h 0 sin(0 {clock_amp/6} 18g 0 0 252)
Rckd ckd_s ckd 50
Vdecidep decide_sp 0 pwl(0 {0.8*vdd-decision/2} 10p {0.8*vdd-decision/2} 25p {0.8*vdd+decision/2}
+ 510p {0.8*vdd+decision/2} 525p {0.8*vdd-decision/2})
Vdeciden decide_sn 0 pwl(0 {0.8*vdd+decision/2} 10p {0.8*vdd+decision/2} 25p {0.8*vdd-decision/2}
+ 510p {0.8*vdd-decision/2} 525p {0.8*vdd+decision/2})
Rdecidep decide_sp decidep 50
Rdeciden decide_sn deciden 50
Rdecidethr decidethr 0 1k
Xdecide decidep deciden ckdb decidethr decidethr decidethr decidethr decidethr decidethr decidethr
+ fbp fbn vdd 0 slicer
Xdeser fbp ckd ckdb ckd ckdb 0 deser3 deser2 deser1 deser0 vdd 0 deser4
Cw_fbp fbp 0 {0.15f*cscale*wscale}
Cw_fbn fbn 0 {0.15f*cscale*wscale}
Cw_ckd ckd 0 {0.15f*cscale*wscale}
Cw_ckdb ckdb 0 {0.15f*cscale*wscale}
Vhold hold 0 pwl(0 1 40p 1 60p 0)
Vfbp_force fbp_force 0 0
Vfbn_force fbn_force 0 {vdd}
Bfbp_force fbp_force fbp i=v(hold)*(v(fbp_force)-v(fbp))
Bfbn_force fbn_force fbn i=v(hold)*(v(fbn_force)-v(fbn))

* TAP CODE
Vtap4 tap4_src 0 0
Vtap3 tap3_src 0 0
Vtap2 tap2_src 0 0
Vtap1 tap1_src 0 0
Vtap0 tap0_src 0 0
Rtap4 tap4_src tap4 1k
Rtap3 tap3_src tap3 1k
Rtap2 tap2_src tap2 1k
Rtap1 tap1_src tap1 1k
Rtap0 tap0_src tap0 1k

* DEVICE UNDER TEST
Xsummer inp inn fbp fbn outp outn tap4 tap3 tap2 tap1 tap0 vbn vdd_sum 0 summer

* SLICER LOADS
* The slicer clocks are held low. Clocked slicers would put their kickback on the settling edge.
Rclk clk 0 50
Rthr thr 0 1k
Xdata outp outn clk thr thr thr thr thr thr thr qdata qbdata vdd 0 slicer
Xedge outp outn clk thr thr thr thr thr thr thr qedge qbedge vdd 0 slicer

.option method=gear

.control
* Another plot cannot read a vector as const.name, so values that pass from one analysis
* to the next travel in control variables.
let h1 = vector(32)
let cm = vector(32)
let main_margin = vector(32)
op
let supply = v(vdd)
set supply = $&supply

* h1 against code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alter vtap4 = bit4*$supply
  alter vtap3 = bit3*$supply
  alter vtap2 = bit2*$supply
  alter vtap1 = bit1*$supply
  alter vtap0 = bit0*$supply
  alter vfbp_force = 0
  alter vfbn_force = $supply
  op
  let low = v(outp)-v(outn)
  let cm_low = (v(outp)+v(outn))/2
  set low = $&low
  set cm_low = $&cm_low
  alter vfbp_force = $supply
  alter vfbn_force = 0
  op
  let const.h1[$code] = ($low - (v(outp)-v(outn)))/2
  let const.cm[$code] = ($cm_low + (v(outp)+v(outn))/2)/2
  let const.main_margin[$code] = v(xsummer.main) - @n.xsummer.ntail[vdssat]
  if $code eq 0
    let dump_margin = v(xsummer.dump) - vecmax(@n.xsummer.ndumpcell4[vdssat])
    set dump_margin = $&dump_margin
  end
  if $code eq 31
    let cell_margin = v(xsummer.tap) - vecmax(@n.xsummer.ntapcell4[vdssat])
    set cell_margin = $&cell_margin
  end
end
alter vfbp_force = 0
alter vfbn_force = $supply

* settling at full scale
* The tail probes are saved through the fb edges, where the tap node dips.
save all @n.xsummer.ntail[vdssat] @n.xsummer.ntapcell4[vdssat] @n.xsummer.ntapcell0[vdssat]
tran 0.1p 1000p
let cell_swing = v(xsummer.tap) - @n.xsummer.ntapcell4[vdssat]
let cell_swing0 = v(xsummer.tap) - @n.xsummer.ntapcell0[vdssat]
let main_swing = v(xsummer.main) - @n.xsummer.ntail[vdssat]
let cell_switching = vecmin(cell_swing)
if vecmin(cell_swing0) lt cell_switching
  let cell_switching = vecmin(cell_swing0)
end
let main_switching = vecmin(main_swing)
set cell_switching = $&cell_switching
set main_switching = $&main_switching
let output = v(outp)-v(outn)
let fbdiff = v(fbp)-v(fbn)
meas tran fb_rise when fbdiff=0 rise=1
meas tran fb_fall when fbdiff=0 fall=1
meas tran fb_rise_level find v(fbp) at=fb_rise
meas tran fb_fall_level find v(fbp) at=fb_fall
let clock_offset = v(ckdb) - $supply/2
meas tran clock_first when clock_offset=0 rise=1 td=90p
meas tran clock_second when clock_offset=0 rise=1 td=590p
meas tran start_high find output at=95p
meas tran end_low find output at=595p
meas tran end_high find output at=995p
let fall10 = start_high + 0.1*(end_low-start_high)
let fall90 = start_high + 0.9*(end_low-start_high)
let rise10 = end_low + 0.1*(end_high-end_low)
let rise90 = end_low + 0.9*(end_high-end_low)
meas tran fall_first when output=fall10 fall=1
meas tran fall_settled when output=fall90 fall=last
meas tran rise_first when output=rise10 rise=1
meas tran rise_settled when output=rise90 rise=last
let settle_fall = (fall_settled - fb_rise)*1e12
let settle_rise = (rise_settled - fb_fall)*1e12
let edge_fall = (fall_settled - fall_first)*1e12
let clock_fall = (fall_settled - clock_first)*1e12
let clock_rise = (rise_settled - clock_second)*1e12
let cross_rise = fb_rise_level/$supply
let cross_fall = fb_fall_level/$supply
let edge_rise = (rise_settled - rise_first)*1e12

* last time outside 10% of the final value, and the overshoot
let fraction_fall = (output - start_high)/(end_low - start_high)
let fraction_rise = (output - end_low)/(end_high - end_low)
let window_fall = (time gt fb_rise) * (time lt 595p)
let window_rise = (time gt fb_fall)
let outside_fall = vecmax(time * window_fall * (abs(fraction_fall - 1) gt 0.1))
let outside_rise = vecmax(time * window_rise * (abs(fraction_rise - 1) gt 0.1))
let band_fall = (outside_fall - fb_rise)*1e12
let band_rise = (outside_rise - fb_fall)*1e12
let band_clock_fall = (outside_fall - clock_first)*1e12
let band_clock_rise = (outside_rise - clock_second)*1e12
let outside2_fall = vecmax(time * window_fall * (abs(fraction_fall - 1) gt 0.02))
let outside2_rise = vecmax(time * window_rise * (abs(fraction_rise - 1) gt 0.02))
let band2_fall = (outside2_fall - fb_rise)*1e12
let band2_rise = (outside2_rise - fb_fall)*1e12
let overshoot_fall = (vecmax(fraction_fall * window_fall) - 1)*100
let overshoot_rise = (vecmax(fraction_rise * window_rise) - 1)*100
set settle_fall = $&settle_fall
set settle_rise = $&settle_rise
set edge_fall = $&edge_fall
set clock_fall = $&clock_fall
set clock_rise = $&clock_rise
set cross_rise = $&cross_rise
set cross_fall = $&cross_fall
set edge_rise = $&edge_rise
set band_fall = $&band_fall
set band_rise = $&band_rise
set band_clock_fall = $&band_clock_fall
set band_clock_rise = $&band_clock_rise
set band2_fall = $&band2_fall
set band2_rise = $&band2_rise
set overshoot_fall = $&overshoot_fall
set overshoot_rise = $&overshoot_rise
wrdata tap_step.txt output fbdiff v(fbp) v(fbn) v(ckdb) v(xsummer.tap)

* main path
ac dec 40 100meg 1t
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_dc find gain at=100meg
let gain_corner = gain_dc/sqrt(2)
meas ac bandwidth when gain=gain_corner fall=1
let gain_db = 20*log10(gain_dc)
let bandwidth_ghz = bandwidth*1e-9
set gain_db = $&gain_db
set bandwidth_ghz = $&bandwidth_ghz
wrdata main_gain.txt gain

op
let current = i(vsumsupply)*1e3
set current = $&current

setplot const
let steps = h1[1,31] - h1[0,30]
let h1_lsb_mv = h1[1]*1e3
let h1_full_mv = h1[31]*1e3
let h1_monotonic = vecmin(steps) gt 0
let h1_dnl_lsb = vecmax(abs(steps/(h1[31]/31) - 1))
let cm_code0_v = cm[0]
let cm_code31_v = cm[31]
let tap_settle_fall_ps = $settle_fall
let tap_settle_rise_ps = $settle_rise
let tap_settle_ps = tap_settle_fall_ps
if tap_settle_rise_ps gt tap_settle_fall_ps
  let tap_settle_ps = tap_settle_rise_ps
end
let tap_band_fall_ps = $band_fall
let tap_band_rise_ps = $band_rise
let tap_band_ps = tap_band_fall_ps
if tap_band_rise_ps gt tap_band_fall_ps
  let tap_band_ps = tap_band_rise_ps
end
let tap_band2_ps = $band2_fall
if $band2_rise gt $band2_fall
  let tap_band2_ps = $band2_rise
end
let tap_overshoot_pct = $overshoot_fall
if $overshoot_rise gt $overshoot_fall
  let tap_overshoot_pct = $overshoot_rise
end
let tap_clock_fall_ps = $clock_fall
let tap_clock_rise_ps = $clock_rise
let tap_clock_ps = tap_clock_fall_ps
if tap_clock_rise_ps gt tap_clock_fall_ps
  let tap_clock_ps = tap_clock_rise_ps
end
let tap_band_clock_ps = $band_clock_fall
if $band_clock_rise gt $band_clock_fall
  let tap_band_clock_ps = $band_clock_rise
end
let fb_cross_rise_frac = $cross_rise
let fb_cross_fall_frac = $cross_fall
let tap_10_90_fall_ps = $edge_fall
let tap_10_90_rise_ps = $edge_rise
let main_margin_mv = vecmin(main_margin)*1e3
let dac_margin_code31_mv = $cell_margin*1e3
let dump_margin_code0_mv = $dump_margin*1e3
let dac_margin_switching_mv = $cell_switching*1e3
let main_margin_switching_mv = $main_switching*1e3
let main_gain_db = $gain_db
let main_bw_ghz = $bandwidth_ghz
let summer_ma = $current
print h1_lsb_mv h1_full_mv h1_monotonic h1_dnl_lsb cm_code0_v cm_code31_v
print tap_settle_fall_ps tap_settle_rise_ps tap_settle_ps tap_10_90_fall_ps tap_10_90_rise_ps
print tap_band_ps tap_band2_ps tap_overshoot_pct
print tap_clock_fall_ps tap_clock_rise_ps tap_clock_ps tap_band_clock_ps fb_cross_rise_frac fb_cross_fall_frac
print main_gain_db main_bw_ghz summer_ma
print main_margin_mv dac_margin_code31_mv dump_margin_code0_mv dac_margin_switching_mv main_margin_switching_mv
.endc
.end
