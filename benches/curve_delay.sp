curve_delay: open-loop line delay against vctrl across the pump's compliance range

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* reference clock, 50 ohm source, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rref ref_src ref_in 50

* the open line with its real neighbours; the detector is held in reset
vrst rst_n 0 0
xclk ref_in ref_out vdd 0 clock_buffer
xbias ibias ipump ifloor iosc vdd 0 bias_mirror
xdb vctrl ifloor vbn vbp vdd 0 delay_bias
xline ref_out vbn vbp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 pd_ref pd_fb vdd 0 delay_line
xpd pd_ref pd_fb rst_n up down gear locked vdd 0 phase_detector

* loads: logic clock, detector outputs, stopped pump and oscillator legs
clogic ref_out 0 30f
cup up 0 5f
cdown down 0 5f
cgear gear 0 5f
clocked locked 0 5f
cpump ipump 0 100f
cosc iosc 0 100f

* vctrl held by the bench through the pump's loop capacitor strap
vhold vhold 0 0.5
rhold vhold vctrl 10
cctl vctrl 0 10f

* tap loads, eight latch inputs and 10 fF of wire each
* The gates are one device with m=8, since only their capacitance matters here.
.subckt latch_inputs tap vss
xgate vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire tap vss 10f
.ends latch_inputs
xload1 tap1 0 latch_inputs
xload2 tap2 0 latch_inputs
xload3 tap3 0 latch_inputs
xload4 tap4 0 latch_inputs
xload5 tap5 0 latch_inputs
xload6 tap6 0 latch_inputs
xload7 tap7 0 latch_inputs
xload8 tap8 0 latch_inputs

.control
save v(xline.c0) v(xline.c8) v(tap1) v(tap8)
let vhalf = @vdd[dc]/2
let high = 0.8*@vdd[dc]
let first = 0.5
let knee = 0.9
let last = @vdd[dc] - 0.5
let dense = 11
let sparse = 3
let points = dense + sparse
let vctrl = vector(points)
let line = vector(points)
let taps = vector(points)

* The delay is steep below the knee and flat above it, so the points are 40 mV apart
* below it and three more reach the short edge. Each point is timed on the second edge,
* because the first, leaving the operating point, read up to 48 ps off at ff. The run
* stops once that edge is at tap 8. Line delay runs from the dummy cell's output to
* cell 8's, as in the range bench, and the tap figure from tap 1 to tap 8 as the
* latches see it.
let k = 0
while k < points
  if k < dense
    let level = first + k*(knee - first)/(dense - 1)
  else
    let level = knee + (k - dense + 1)*(last - knee)/sparse
  end
  alter vhold dc = $&level
  stop when time > 11.5n when v(tap8) > $&high
  tran 20p 16n
  delete all
  meas tran tc0 when v(xline.c0)=$&vhalf rise=2
  meas tran tc8 when v(xline.c8)=$&vhalf rise=2
  meas tran tt1 when v(tap1)=$&vhalf rise=2
  meas tran tt8 when v(tap8)=$&vhalf rise=2
  set held = "$&level"
  set found = "$&tc8"
  set from = "$&tc0"
  set tap_last = "$&tt8"
  set tap_first = "$&tt1"
  setplot const
  destroy all
  let vctrl[k] = $held
  let line[k] = ($found - $from)*1e9
  let taps[k] = ($tap_last - $tap_first)*1e9
  let k = k + 1
end

* one line a point, and the two ends as figures
setplot new
let vctrl_v = vctrl
let line_ns = line
let tap1_to_tap8_ns = taps
setscale vctrl_v
set wr_singlescale
set wr_vecnames
wrdata curve_delay.txt line_ns tap1_to_tap8_ns
let delay_long_ns = line[0]
let delay_short_ns = line[points - 1]
print delay_long_ns delay_short_ns
.endc
.end
