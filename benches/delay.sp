Delay of delay_buf and summer against delay code
.param code=0 swing=0.15 incm=0.55

* SUPPLY
Vsupply vdd 0 {vdd}
Vbufsupply vdd vdd_buf 0
Vsumsupply vdd vdd_sum 0

* BIAS
* The lane's reference and bias block, so that every tail carries its lane current.
Iref vdd iref 20u
Rref vdd iref 100k
Xbias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd 0 bias

* DATA SOURCE
Vdatap srcp 0 dc {incm} ac 0.5 pulse({incm-swing/2} {incm+swing/2} 100p 15p 15p 485p 1n)
Vdatan srcn 0 dc {incm} ac 0.5 180 pulse({incm+swing/2} {incm-swing/2} 100p 15p 15p 485p 1n)
Rdatap srcp inp 50
Rdatan srcn inn 50

* DELAY CODE
Vdly3 dly3_src 0 {code>=4 ? vdd : 0}
Vdly2 dly2_src 0 {code>=3 ? vdd : 0}
Vdly1 dly1_src 0 {code>=2 ? vdd : 0}
Vdly0 dly0_src 0 {code>=1 ? vdd : 0}
Rdly3 dly3_src dly3 1k
Rdly2 dly2_src dly2 1k
Rdly1 dly1_src dly1 1k
Rdly0 dly0_src dly0 1k

* FEEDBACK AND TAP HELD AT ZERO
Vfbp fbp_src 0 0
Vfbn fbn_src 0 {vdd}
Rfbp fbp_src fbp 1k
Rfbn fbn_src fbn 1k
Vtap tap_src 0 0
Rtap tap_src tap 1k

* DEVICES UNDER TEST
Xbuffer inp inn bufp bufn dly3 dly2 dly1 dly0 vbn2 vdd_buf 0 delay_buf
Xeven bufp bufn fbp fbn evenp evenn tap tap tap tap tap vbn3 vdd_sum 0 summer
Xodd bufp bufn fbn fbp oddp oddn tap tap tap tap tap vbn4 vdd 0 summer

* SLICER LOADS
* The slicer clocks are held low. Clocked slicers would put their kickback on the crossings.
Rclk clk 0 50
Rthr thr 0 1k
Xdataeven evenp evenn clk thr thr thr thr thr thr thr qdataeven qbdataeven vdd 0 slicer
Xedgeodd evenp evenn clk thr thr thr thr thr thr thr qedgeodd qbedgeodd vdd 0 slicer
Xdataodd oddp oddn clk thr thr thr thr thr thr thr qdataodd qbdataodd vdd 0 slicer
Xedgeeven oddp oddn clk thr thr thr thr thr thr thr qedgeeven qbedgeeven vdd 0 slicer

* WIRE LOADS BETWEEN BLOCKS
Cw_bufp bufp 0 {0.15f*cscale*wscale}
Cw_bufn bufn 0 {0.15f*cscale*wscale}
Cw_evenp evenp 0 {0.15f*cscale*wscale}
Cw_evenn evenn 0 {0.15f*cscale*wscale}
Cw_oddp oddp 0 {0.15f*cscale*wscale}
Cw_oddn oddn 0 {0.15f*cscale*wscale}

.option method=gear

.control
let delays = vector(5)
let bandwidths = vector(5)
let losses = vector(5)
foreach k 0 1 2 3 4
  alterparam code = $k
  reset
  tran 0.2p 1100p 0 1p
  let input = v(inp)-v(inn)
  let output = v(evenp)-v(evenn)
  meas tran in_rise when input=0 rise=1
  meas tran in_fall when input=0 fall=1
  meas tran out_rise when output=0 rise=1
  meas tran out_fall when output=0 fall=1
  let const.delays[$k] = (out_rise - in_rise + out_fall - in_fall)/2
  ac dec 40 100meg 200g
  let buffer_gain = mag((v(bufp)-v(bufn))/(v(inp)-v(inn)))
  meas ac buffer_gain_dc find buffer_gain at=100meg
  meas ac buffer_gain_nyquist find buffer_gain at=6g
  let buffer_gain_corner = buffer_gain_dc/sqrt(2)
  meas ac buffer_bw when buffer_gain=buffer_gain_corner fall=1
  let const.bandwidths[$k] = buffer_bw
  let const.losses[$k] = 20*log10(buffer_gain_dc/buffer_gain_nyquist)
end

op
let buffer_cm_v = (v(bufp)+v(bufn))/2
let summer_cm_v = (v(evenp)+v(evenn))/2
let buffer_ma = i(vbufsupply)*1e3
let summer_ma = i(vsumsupply)*1e3
print buffer_cm_v summer_cm_v buffer_ma summer_ma

setplot const
let steps = delays[1,4] - delays[0,3]
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
* A bare > redirects output in a control block, so comparisons are written gt.
let monotonic = vecmin(steps) gt 0
let delay_code0_ps = delays[0]*1e12
let delay_code4_ps = delays[4]*1e12
print step_min_ps step_max_ps monotonic delay_code0_ps delay_code4_ps
foreach k 0 1 2 3 4
  let bandwidth_ghz = bandwidths[$k]*1e-9
  let loss_db = losses[$k]
  echo "buffer_bw_code{$k}_ghz = $&bandwidth_ghz"
  echo "buffer_loss_6ghz_code{$k}_db = $&loss_db"
end
let step_code1_ps = steps[0]*1e12
let step_code2_ps = steps[1]*1e12
let step_code3_ps = steps[2]*1e12
let step_code4_ps = steps[3]*1e12
print step_code1_ps step_code2_ps step_code3_ps step_code4_ps
.endc
.end
