dll_mismatch: cell delays of the open line at its 500 ps control point, between tap buffer outputs

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* reference clock, 50 ohm source, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref ref_src ref_in 50

* control voltage from the bench through a resistor
vctl vctl_src 0 0.62
rctl vctl_src vctrl 10k
cctl vctrl 0 1p

* the open line with its real neighbours; the detector is held in reset
vrst rst_n 0 0
xclk ref_in ref_out vdd 0 clock_buffer
xbias ibias ipump ifloor iosc vdd 0 bias_mirror
xdb vctrl ifloor vbn vbp vdd 0 delay_bias
xline ref_out vbn vbp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 pd_ref pd_fb vdd 0 delay_line
xpd pd_ref pd_fb rst_n up down gear locked vdd 0 phase_detector
clogic ref_out 0 30f
cpump ipump 0 100f
cosc iosc 0 100f
cup up 0 5f
cdown down 0 5f
cgear gear 0 5f
clocked locked 0 5f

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
save v(vdd) v(xline.c0) v(xline.c1) v(xline.c2) v(xline.c3) v(xline.c4) v(xline.c5) v(xline.c6) v(xline.c7) v(xline.c8)
+ v(xline.tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)

* secant search for the control voltage that gives a 500 ps mean cell, to
* within 10 ps, since the delays are scaled to a 500 ps mean below
* It starts at the typical control point, so most samples need one search run.
* Edges are timed on the second reference cycle: the bias starts from its
* operating point, and cell 4 reads within 0.4 ps of the third cycle's figure.
let vc = vector(6)
let dc = vector(6)
let vc[0] = 0.61
let i = 0
while i < 5
  let vnow = vc[i]
  set vfinal = "$&vnow"
  alter vctl dc = $&vnow
  tran 30p 11n
  let vhalf = v(vdd)[0]/2
  meas tran ta when v(xline.c0)=$&vhalf rise=2
  meas tran tb when v(xline.c8)=$&vhalf rise=2
  let dc[i] = (tb - ta)/8
  if abs(dc[i] - 500p) < 10p
    break
  end
  if i = 0
    let vc[1] = vc[0] + (dc[0] - 500p)/2.4e-9
  else
    let vc[i+1] = vc[i] - (dc[i] - 500p)*(vc[i] - vc[i-1])/(dc[i] - dc[i-1])
  end
  let i = i + 1
end

* timing run at a 10 ps step; at 30 ps the simulator moves single edges by a few ps
tran 10p 11n
let vhalf = v(vdd)[0]/2

* rising edges at each cell output and at each tap buffer output
meas tran t0 when v(xline.c0)=$&vhalf rise=2
meas tran t1 when v(xline.c1)=$&vhalf rise=2
meas tran t2 when v(xline.c2)=$&vhalf rise=2
meas tran t3 when v(xline.c3)=$&vhalf rise=2
meas tran t4 when v(xline.c4)=$&vhalf rise=2
meas tran t5 when v(xline.c5)=$&vhalf rise=2
meas tran t6 when v(xline.c6)=$&vhalf rise=2
meas tran t7 when v(xline.c7)=$&vhalf rise=2
meas tran t8 when v(xline.c8)=$&vhalf rise=2
meas tran u0 when v(xline.tap0)=$&vhalf rise=2
meas tran u1 when v(tap1)=$&vhalf rise=2
meas tran u2 when v(tap2)=$&vhalf rise=2
meas tran u3 when v(tap3)=$&vhalf rise=2
meas tran u4 when v(tap4)=$&vhalf rise=2
meas tran u5 when v(tap5)=$&vhalf rise=2
meas tran u6 when v(tap6)=$&vhalf rise=2
meas tran u7 when v(tap7)=$&vhalf rise=2
meas tran u8 when v(tap8)=$&vhalf rise=2

* cell k from output k-1 to output k, both views scaled to a 500 ps mean
let inner = vector(8)
let inner[0] = t1 - t0
let inner[1] = t2 - t1
let inner[2] = t3 - t2
let inner[3] = t4 - t3
let inner[4] = t5 - t4
let inner[5] = t6 - t5
let inner[6] = t7 - t6
let inner[7] = t8 - t7
let inner = inner*500/mean(inner)
let taps = vector(8)
let taps[0] = u1 - u0
let taps[1] = u2 - u1
let taps[2] = u3 - u2
let taps[3] = u4 - u3
let taps[4] = u5 - u4
let taps[5] = u6 - u5
let taps[6] = u7 - u6
let taps[7] = u8 - u7
let taps = taps*500/mean(taps)
echo "vctrl_500ps = $vfinal"
let a1 = taps[0]
let b1 = inner[0]
let a2 = taps[1]
let b2 = inner[1]
let a3 = taps[2]
let b3 = inner[2]
let a4 = taps[3]
let b4 = inner[3]
let a5 = taps[4]
let b5 = inner[4]
let a6 = taps[5]
let b6 = inner[5]
let a7 = taps[6]
let b7 = inner[6]
let a8 = taps[7]
let b8 = inner[7]
echo "cell1_delay_ps = $&a1"
echo "cell2_delay_ps = $&a2"
echo "cell3_delay_ps = $&a3"
echo "cell4_delay_ps = $&a4"
echo "cell5_delay_ps = $&a5"
echo "cell6_delay_ps = $&a6"
echo "cell7_delay_ps = $&a7"
echo "cell8_delay_ps = $&a8"
echo "cell1_inner_ps = $&b1"
echo "cell2_inner_ps = $&b2"
echo "cell3_inner_ps = $&b3"
echo "cell4_inner_ps = $&b4"
echo "cell5_inner_ps = $&b5"
echo "cell6_inner_ps = $&b6"
echo "cell7_inner_ps = $&b7"
echo "cell8_inner_ps = $&b8"

* tap buffer delay and the 10-90 % edge at cell output 4, which the detector buffers see
let buffer = (u4 - t4)*1e12
echo "tap4_buffer_ps = $&buffer"
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
meas tran e10 when v(xline.c4)=$&v10 rise=2
meas tran e90 when v(xline.c4)=$&v90 rise=2
let edge = (e90 - e10)*1e12
echo "cell_edge_ps = $&edge"

* the judged figure is one cell a sample, cell 4, whose neighbours are both real
* cells, timed where the latches see it
echo "cell_delay_ps = $&a4"
.endc
.end
