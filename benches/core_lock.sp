core lock: the DLL alone from reset, taps loaded by latch inputs

* models, cells and the run's timing
.include core_lock.inc

vpwr vpwr 0 {vdd}
ibias vpwr ibias 10u
ribias vpwr ibias 10meg

* reference from 50 ohm, 100 ps edges, crossing mid-rail at ref_delay + m period
vref ref_src 0 pulse(0 {vdd} {ref_delay - 50p} 100p 100p {period/2 - 100p} {period})
rref ref_src ref_in 50
vrst rst_src 0 pwl(0 0 {reset_release} 0 {reset_release + 0.2n} {vdd})
rrst rst_src rst_n 1k

xclock ref_in ref_out vpwr 0 clock_buffer
xbias ibias ipump ifloor iosc vpwr 0 bias_mirror
xdelay_bias vctrl ifloor vbn vbp vpwr 0 delay_bias
xline ref_out vbn vbp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 pd_ref pd_fb vpwr 0 delay_line
xdetector pd_ref pd_fb rst_n up down gear locked vpwr 0 phase_detector
xpump up down gear rst_n ipump vctrl vpwr 0 charge_pump

* latch inputs on the taps
* Each tap drives eight hit-latch data inputs, one 1 um nfet gate each. Their input devices
* stand in for the array here because its 1,500 clocked devices would triple the run, with
* their drains high and tails off as between hits; with source and drain grounded the taps
* came about 60 ps later than in the whole circuit at ss. The eight are one device with m=8,
* since only their capacitance matters.
.subckt latch_inputs tap vdd vss
xinput vdd tap tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends latch_inputs
xload1 tap1 vpwr 0 latch_inputs
xload2 tap2 vpwr 0 latch_inputs
xload3 tap3 vpwr 0 latch_inputs
xload4 tap4 vpwr 0 latch_inputs
xload5 tap5 vpwr 0 latch_inputs
xload6 tap6 vpwr 0 latch_inputs
xload7 tap7 vpwr 0 latch_inputs
xload8 tap8 vpwr 0 latch_inputs

* wires as in the core, taps across to the array and through it
cw_ref ref_out 0 45f
cw_tap1 tap1 0 32f
cw_tap2 tap2 0 32f
cw_tap3 tap3 0 32f
cw_tap4 tap4 0 32f
cw_tap5 tap5 0 32f
cw_tap6 tap6 0 32f
cw_tap7 tap7 0 32f
cw_tap8 tap8 0 32f
cw_vctrl vctrl 0 5f
cosc iosc 0 20f

.options klu
.tran 20p {lock_stop}

.control
set filetype=binary
save v(ref_in) v(ref_out) v(vctrl) v(vbn) v(vbp) v(xline.c4) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(xdetector.xsteer.a_1283_21#) v(xdetector.xsteer.a_1108_47#) v(xdetector.xsteer.a_543_47#) v(xdetector.xsteer.a_761_289#) v(xdetector.xmiddle.a_1283_21#) v(xdetector.xmiddle.a_1108_47#) v(xdetector.xmiddle.a_543_47#) v(xdetector.xmiddle.a_761_289#) v(xdetector.xtrack.a_1283_21#) v(xdetector.xtrack.a_1108_47#) v(xdetector.xtrack.a_543_47#) v(xdetector.xtrack.a_761_289#) v(xdetector.xlock1.a_1283_21#) v(xdetector.xlock1.a_1108_47#) v(xdetector.xlock1.a_543_47#) v(xdetector.xlock1.a_761_289#) v(xdetector.xlock2.a_1283_21#) v(xdetector.xlock2.a_1108_47#) v(xdetector.xlock2.a_543_47#) v(xdetector.xlock2.a_761_289#) v(xdetector.steer) v(xdetector.middle) v(xdetector.track) v(xdetector.lock1) v(locked)
* the half-cells' starved source nodes, which a core run takes as its start
save v(xline.xdummy.xfirst.np) v(xline.xdummy.xfirst.nn) v(xline.xdummy.xsecond.np) v(xline.xdummy.xsecond.nn) v(xline.xcell1.xfirst.np) v(xline.xcell1.xfirst.nn) v(xline.xcell1.xsecond.np) v(xline.xcell1.xsecond.nn) v(xline.xcell2.xfirst.np) v(xline.xcell2.xfirst.nn) v(xline.xcell2.xsecond.np) v(xline.xcell2.xsecond.nn) v(xline.xcell3.xfirst.np) v(xline.xcell3.xfirst.nn) v(xline.xcell3.xsecond.np) v(xline.xcell3.xsecond.nn) v(xline.xcell4.xfirst.np) v(xline.xcell4.xfirst.nn) v(xline.xcell4.xsecond.np) v(xline.xcell4.xsecond.nn) v(xline.xcell5.xfirst.np) v(xline.xcell5.xfirst.nn) v(xline.xcell5.xsecond.np) v(xline.xcell5.xsecond.nn) v(xline.xcell6.xfirst.np) v(xline.xcell6.xfirst.nn) v(xline.xcell6.xsecond.np) v(xline.xcell6.xsecond.nn) v(xline.xcell7.xfirst.np) v(xline.xcell7.xfirst.nn) v(xline.xcell7.xsecond.np) v(xline.xcell7.xsecond.nn) v(xline.xcell8.xfirst.np) v(xline.xcell8.xfirst.nn) v(xline.xcell8.xsecond.np) v(xline.xcell8.xsecond.nn) v(xline.xload.np) v(xline.xload.nn)
run
write lock.raw
.endc
.end
