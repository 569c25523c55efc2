dll_range: line delay, tap swing and pump currents with vctrl at each compliance edge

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

* pump currents at the compliance edges: a pump and mirror on their own supply, tracking
* gear, its output held by vpump
vdd2 vdd2 0 {vdd}
ibias2 vdd2 ibias2 10u
ribias2 vdd2 ibias2 10meg
xbias2 ibias2 ipump2 ifloor2 iosc2 vdd2 0 bias_mirror
cfloor2 ifloor2 0 100f
cosc2 iosc2 0 100f
vup2 up2_src 0 0
vdown2 down2_src 0 0
rup2 up2_src up2 1k
rdown2 down2_src down2 1k
vgear2 gear2 0 {vdd}
vrst2 rst2 0 {vdd}
xcp2 up2 down2 gear2 rst2 ipump2 vpump vdd2 0 charge_pump
vpump vpump 0 0.9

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
save i(vpump) v(vdd) v(xline.c0) v(xline.c8) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
* long edge, vctrl 0.5 V above ground; every tap must still swing, or the line
* swallows the reference
alter vhold dc = 0.5
tran 20p 26n
let vhalf = v(vdd)[0]/2
set vh = "$&vhalf"
meas tran tlo0 when v(xline.c0)=$vh rise=3
meas tran tlo8 when v(xline.c8)=$vh rise=3
let dlong = (tlo8 - tlo0)*1e9
echo "delay_long_ns = $&dlong"
let swing = vector(8)
meas tran s1 pp v(tap1) from=14n to=26n
meas tran s2 pp v(tap2) from=14n to=26n
meas tran s3 pp v(tap3) from=14n to=26n
meas tran s4 pp v(tap4) from=14n to=26n
meas tran s5 pp v(tap5) from=14n to=26n
meas tran s6 pp v(tap6) from=14n to=26n
meas tran s7 pp v(tap7) from=14n to=26n
meas tran s8 pp v(tap8) from=14n to=26n
let swing[0] = s1
let swing[1] = s2
let swing[2] = s3
let swing[3] = s4
let swing[4] = s5
let swing[5] = s6
let swing[6] = s7
let swing[7] = s8
let smin = minimum(swing)
echo "long_swing_min_v = $&smin"

* short edge, vctrl 0.5 V under the rail
let vtop = v(vdd)[0] - 0.5
set vtop = "$&vtop"
alter vhold dc = $vtop
tran 20p 22n
meas tran thi0 when v(xline.c0)=$vh rise=4
meas tran thi8 when v(xline.c8)=$vh rise=4
let dshort = (thi8 - thi0)*1e9
echo "delay_short_ns = $&dshort"

* tracking currents with the output at each compliance edge
let vfull = v(vdd)[0]
set vfull = "$&vfull"
alter vpump dc = 0.5
alter vup2 dc = $vfull
op
let iup = i(vpump)*1e6
echo "pump_up_long_ua = $&iup"
alter vpump dc = $vtop
op
let iup = i(vpump)*1e6
echo "pump_up_short_ua = $&iup"
alter vup2 dc = 0
alter vdown2 dc = $vfull
op
let idown = -i(vpump)*1e6
echo "pump_down_short_ua = $&idown"
alter vpump dc = 0.5
op
let idown = -i(vpump)*1e6
echo "pump_down_long_ua = $&idown"
.endc
.end
