slicer clock-to-q against input amplitude, and power at 6 GHz
.param period=166.667p amp=10m cm={0.80*vdd}
.option method=gear reltol=1e-4

* SUPPLIES
* The slicer has its own source so that the drivers and the clock do not count in its power.
Vbench vdd 0 {vdd}
Vslicer vdd_slicer 0 {vdd}

* CLOCK
Vclk clk_source 0 pulse(0 {vdd} 1n 18p 18p {period/2-18p} {period})
Rclk clk_source clk 50

* DATA
* The differential input alternates sign every cycle and switches at the falling clock edge.
Vinp inp_source 0 pulse({cm-amp/2} {cm+amp/2} {1n+period/2} 15p 15p {period-15p} {2*period})
Vinn inn_source 0 pulse({cm+amp/2} {cm-amp/2} {1n+period/2} 15p 15p {period-15p} {2*period})
Rinp inp_source inp 50
Rinn inn_source inn 50

* THRESHOLD CODE 0
Rthr6 thr6 0 1k
Rthr5 thr5 0 1k
Rthr4 thr4 0 1k
Rthr3 thr3 0 1k
Rthr2 thr2 0 1k
Rthr1 thr1 0 1k
Rthr0 thr0 0 1k

* DEVICE UNDER TEST
Xslicer inp inn clk thr6 thr5 thr4 thr3 thr2 thr1 thr0 q qb vdd_slicer 0 slicer

* LOAD
* Each output drives one summer tap-pair gate and one deser4 input, 1 fF each, plus a wire.
Cq_tap q 0 {1f*cscale}
Cq_deser q 0 {1f*cscale}
Cq_wire q 0 {0.15f*cscale*wscale}
Cqb_tap qb 0 {1f*cscale}
Cqb_deser qb 0 {1f*cscale}
Cqb_wire qb 0 {0.15f*cscale*wscale}

.control
set num_threads=1
let start = 1n + 9*166.667p

* AMPLITUDE SWEEP
* Odd edges see a positive input, so q rises on the edge at start and falls on the next one.
foreach millivolts 1 5 10 50
  let amplitude = $millivolts*1e-3
  alterparam amp = $&amplitude
  reset
  tran 0.2p 3.2n
  let half = 0.5*v(vdd)[0]
  let tq = start - 20p
  let tqb = start + 166.667p - 20p
  let rise_delay = -1
  let fall_delay = -1
  meas tran rise_delay trig v(clk) val=$&half rise=1 td=$&tq targ v(q) val=$&half rise=1 td=$&tq
  meas tran fall_delay trig v(clk) val=$&half rise=1 td=$&tqb targ v(q) val=$&half fall=1 td=$&tqb
  if rise_delay lt 0
    echo "error: q did not rise at $millivolts mV"
  end
  if fall_delay lt 0
    echo "error: q did not fall at $millivolts mV"
  end
  let rise_ps = 1e12*rise_delay
  let fall_ps = 1e12*fall_delay
  let worst_ps = rise_ps
  if fall_ps gt rise_ps
    let worst_ps = fall_ps
  end
  echo "clk_to_q_rise_ps_{$millivolts}mv = $&rise_ps"
  echo "clk_to_q_fall_ps_{$millivolts}mv = $&fall_ps"
  echo "clk_to_q_ps_{$millivolts}mv = $&worst_ps"
end

* POWER
* Taken on the last run (50 mV) over four cycles, with q toggling every cycle.
let t_from = start - 10p
let t_to = t_from + 4*166.667p
meas tran supply_current avg i(vslicer) from=$&t_from to=$&t_to
let power_mw = -1e3*supply_current*v(vdd)[0]
echo "power_mw = $&power_mw"
.endc
.end
