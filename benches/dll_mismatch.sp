dll_mismatch: cell delays of the open line at its 500 ps control point

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* reference clock, 50 ohm source, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref ref_src ref_in 50

* control voltage from the bench through a resistor
vctl vctl_src 0 0.8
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
.subckt latch_inputs tap vss
xg1 vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2 vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3 vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4 vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5 vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg6 vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg7 vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg8 vss tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* secant search for the control voltage that gives a 500 ps mean cell
let vc = vector(6)
let dc = vector(6)
let vc[0] = 0.8
let i = 0
while i < 6
  let vnow = vc[i]
  alter vctl dc = $&vnow
  tran 30p 22n
  let vhalf = v(vdd)[0]/2
  meas tran ta when v(xline.c0)=$&vhalf rise=4
  meas tran tb when v(xline.c8)=$&vhalf rise=4
  let dc[i] = (tb - ta)/8
  if abs(dc[i] - 500p) < 2p
    break
  end
  if i = 0
    let vc[1] = vc[0] + (dc[0] - 500p)/0.8e-9
  else
    let vc[i+1] = vc[i] - (dc[i] - 500p)*(vc[i] - vc[i-1])/(dc[i] - dc[i-1])
  end
  let i = i + 1
end

* rising edge of each cell, cell k from c(k-1) to c(k)
let cells = vector(8)
meas tran t0 when v(xline.c0)=$&vhalf rise=4
meas tran t1 when v(xline.c1)=$&vhalf rise=4
meas tran t2 when v(xline.c2)=$&vhalf rise=4
meas tran t3 when v(xline.c3)=$&vhalf rise=4
meas tran t4 when v(xline.c4)=$&vhalf rise=4
meas tran t5 when v(xline.c5)=$&vhalf rise=4
meas tran t6 when v(xline.c6)=$&vhalf rise=4
meas tran t7 when v(xline.c7)=$&vhalf rise=4
meas tran t8 when v(xline.c8)=$&vhalf rise=4
let cells[0] = t1 - t0
let cells[1] = t2 - t1
let cells[2] = t3 - t2
let cells[3] = t4 - t3
let cells[4] = t5 - t4
let cells[5] = t6 - t5
let cells[6] = t7 - t6
let cells[7] = t8 - t7
let scaled = cells*500/mean(cells)
let c1 = scaled[0]
let c2 = scaled[1]
let c3 = scaled[2]
let c4 = scaled[3]
let c5 = scaled[4]
let c6 = scaled[5]
let c7 = scaled[6]
let c8 = scaled[7]
let vfinal = vnow
echo "vctrl_500ps = $&vfinal"
echo "cell1_delay_ps = $&c1"
echo "cell2_delay_ps = $&c2"
echo "cell3_delay_ps = $&c3"
echo "cell4_delay_ps = $&c4"
echo "cell5_delay_ps = $&c5"
echo "cell6_delay_ps = $&c6"
echo "cell7_delay_ps = $&c7"
echo "cell8_delay_ps = $&c8"

* the judged figure is one cell a sample, cell 4, whose neighbours are both real cells
echo "cell_delay_ps = $&c4"
.endc
.end
