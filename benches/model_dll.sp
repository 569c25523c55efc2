Sectick model: the open line at its 500 ps control point, tap rises and falls at the latch inputs

* models, cells and the run's control point search
.include model_dll.inc

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref ref_src ref_in 50

vctl vctl_src 0 0.61
rctl vctl_src vctrl 10k
cctl vctrl 0 1p

* detector held in reset: it only loads the line's detector outputs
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

* eight latch data inputs, and the wire to the array (20 fF) and across it (12 fF) on each tap
* Between hits a latch's input device has its drain precharged high and its tail off, so it is
* loaded here the same way; a device with source and drain grounded would add its whole
* channel.
.subckt latch_inputs tap vdd vss
xinput vdd tap tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire tap vss 32f
.ends latch_inputs
xload1 tap1 vdd 0 latch_inputs
xload2 tap2 vdd 0 latch_inputs
xload3 tap3 vdd 0 latch_inputs
xload4 tap4 vdd 0 latch_inputs
xload5 tap5 vdd 0 latch_inputs
xload6 tap6 vdd 0 latch_inputs
xload7 tap7 vdd 0 latch_inputs
xload8 tap8 vdd 0 latch_inputs

.options klu

.control
save v(vdd) v(ref_in) v(ref_out) v(xline.c0) v(xline.c8) v(xline.tap0)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)

* Secant on vctrl for a 4 ns line, to 1 ps a cell, at reltol 1e-4: at the default the
* simulated line delay jumps by several ps as vctrl moves, and the search wandered at ff.
option reltol=1e-4
let vc = vector(10)
let dc = vector(10)
let vc[0] = 0.61
let i = 0
while i < 9
  let vnow = vc[i]
  alter vctl dc = $&vnow
  tran 20p 11n
  let vhalf = v(vdd)[0]/2
  meas tran ta when v(xline.c0)=$&vhalf rise=2
  meas tran tb when v(xline.c8)=$&vhalf rise=2
  let dc[i] = (tb - ta)/8
  let cell_error = (dc[i] - 500p)*1e12
  set error_found = "$&cell_error"
  if abs(dc[i] - 500p) < 1p
    break
  end
  if i = 0
    let vc[1] = vc[0] + (dc[0] - 500p)/2.4e-9
  else
    let vc[i+1] = vc[i] - (dc[i] - 500p)*(vc[i] - vc[i-1])/(dc[i] - dc[i-1])
  end
  let i = i + 1
end
let vfound = vnow
echo "vctrl_500ps = $&vfound"
echo "cell_error_ps = $error_found"

set filetype=binary
tran 10p 11n
write dll_taps.raw v(vdd) v(ref_in) v(ref_out) v(xline.c0) v(xline.c8) v(xline.tap0)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
.endc
.end
