dll: lock from reset, static phase error, wander, delay range and pump currents

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* reference clock, 50 ohm source, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rref ref_src ref_in 50

* reset, released at 18 ns through 1 kohm
vrst rst_src 0 pwl(0 0 18n 0 18.2n {vdd})
rrst rst_src rst_n 1k

* the loop
xclk ref_in ref_out vdd 0 clock_buffer
xbias ibias ipump ifloor iosc vdd 0 bias_mirror
xdb vctrl ifloor vbn vbp vdd 0 delay_bias
xline ref_out vbn vbp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 pd_ref pd_fb vdd 0 delay_line
xpd pd_ref pd_fb rst_n up down gear locked vdd 0 phase_detector
xcp up down gear rst_n ipump vctrl vdd 0 charge_pump

* loads: logic clock, lock flag, stopped oscillator leg
clogic ref_out 0 30f
clocked locked 0 5f
cosc iosc 0 100f

* tap loads, eight latch inputs and 10 fF of wire each, until the latch array exists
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

* range runs hold vctrl through rhold; in the loop run rhold is open
vhold vhold 0 0.9
rhold vctrl vhold 1e12

* pump current check: a second pump and mirror on their own supply, vctrl held by vpump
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

.control
save v(vdd) v(xline.c0) v(xline.c8) v(vctrl) v(gear) v(locked) i(vpump) i(vdd)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)

* The 30 ps step limit matters: at 100 ps the line delay reads some 20 ps long
* and scatters by +-10 ps from edge to edge.
tran 30p 620n
let vhalf = v(vdd)[0]/2
set vh = "$&vhalf"
let period = 4n
let release = 18.1n

* line delay of each edge, cell 1 input (dummy output) to cell 8 output
let nedge = 152
let tin = vector(nedge)
let err = vector(nedge)
let k = 0
while k < nedge
  let kk = k + 1
  meas tran tc0 when v(xline.c0)=$&vhalf rise=$&kk
  meas tran tc8 when v(xline.c8)=$&vhalf rise=$&kk
  let tin[k] = tc0
  let err[k] = tc8 - tc0 - period
  let k = k + 1
end

* final band: the mean of the last 40 edges +-15 ps (half the wander limit);
* lock_cycles counts reference cycles from reset release to the first edge
* after which every edge stays inside that band
let nlast = 40
let first = nedge - nlast
let final = mean(err[first,nedge-1])
let wander = maximum(err[first,nedge-1]) - minimum(err[first,nedge-1])
let kin = nedge - 1
while kin > 0
  if abs(err[kin-1] - final) > 15p
    break
  end
  let kin = kin - 1
end
let lockc = (tin[kin] - release)/period
let lockc = floor(lockc + 0.999)
let phase_err = abs(final)*1e12
let wander_ps = wander*1e12
echo "lock_cycles = $&lockc"
echo "phase_error_ps = $&phase_err"
echo "wander_pp_ps = $&wander_ps"
meas tran vctrl_lock avg v(vctrl) from=460n to=620n
set vlock = "$&vctrl_lock"
let vfull = v(vdd)[0]
set vfull = "$&vfull"
let vtop = v(vdd)[0] - 0.5
set vtop = "$&vtop"

* supply current of the DLL at lock, clock buffer and tap loads included
meas tran idll avg i(vdd) from=580n to=620n
let pdll = -idll*v(vdd)[0]*1e3
echo "dll_power_mw = $&pdll"

* tap duty at lock, high time over the period at vdd/2, one cycle a tap
let duty = vector(8)
meas tran r1 when v(tap1)=$vh rise=1 td=600n
meas tran f1 when v(tap1)=$vh fall=1 td=$&r1
let duty[0] = (f1 - r1)/period
meas tran r2 when v(tap2)=$vh rise=1 td=600n
meas tran f2 when v(tap2)=$vh fall=1 td=$&r2
let duty[1] = (f2 - r2)/period
meas tran r3 when v(tap3)=$vh rise=1 td=600n
meas tran f3 when v(tap3)=$vh fall=1 td=$&r3
let duty[2] = (f3 - r3)/period
meas tran r4 when v(tap4)=$vh rise=1 td=600n
meas tran f4 when v(tap4)=$vh fall=1 td=$&r4
let duty[3] = (f4 - r4)/period
meas tran r5 when v(tap5)=$vh rise=1 td=600n
meas tran f5 when v(tap5)=$vh fall=1 td=$&r5
let duty[4] = (f5 - r5)/period
meas tran r6 when v(tap6)=$vh rise=1 td=600n
meas tran f6 when v(tap6)=$vh fall=1 td=$&r6
let duty[5] = (f6 - r6)/period
meas tran r7 when v(tap7)=$vh rise=1 td=600n
meas tran f7 when v(tap7)=$vh fall=1 td=$&r7
let duty[6] = (f7 - r7)/period
meas tran r8 when v(tap8)=$vh rise=1 td=600n
meas tran f8 when v(tap8)=$vh fall=1 td=$&r8
let duty[7] = (f8 - r8)/period
let dmin = minimum(duty)
let dmax = maximum(duty)
echo "tap_duty_min = $&dmin"
echo "tap_duty_max = $&dmax"

* tracking step: the mean vctrl move a cycle over the last 40 edges, sampled
* 1 ns after each reference edge, times the delay slope found below
let vstep = vector(nlast)
let k = 0
while k < nlast
  let ta = tin[first + k] + 1n
  let tb = ta + period
  meas tran va find v(vctrl) at=$&ta
  meas tran vb find v(vctrl) at=$&tb
  let vstep[k] = abs(vb - va)
  let k = k + 1
end
let dv_track = mean(vstep)
set dvtrack = "$&dv_track"
let vless = vctrl_lock - 10m
set vless = "$&vless"
let vmore = vctrl_lock + 10m
set vmore = "$&vmore"

* delay range, vctrl held at each compliance edge; every tap must still swing
* at the long edge
alter rhold = 10
alter vhold dc = 0.5
tran 30p 40n
meas tran tlo0 when v(xline.c0)=$vh rise=6
meas tran tlo8 when v(xline.c8)=$vh rise=6
let dlong = (tlo8 - tlo0)*1e9
echo "delay_long_ns = $&dlong"
let swing = vector(8)
meas tran s1 pp v(tap1) from=24n to=40n
meas tran s2 pp v(tap2) from=24n to=40n
meas tran s3 pp v(tap3) from=24n to=40n
meas tran s4 pp v(tap4) from=24n to=40n
meas tran s5 pp v(tap5) from=24n to=40n
meas tran s6 pp v(tap6) from=24n to=40n
meas tran s7 pp v(tap7) from=24n to=40n
meas tran s8 pp v(tap8) from=24n to=40n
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
alter vhold dc = $vtop
tran 30p 40n
meas tran thi0 when v(xline.c0)=$vh rise=6
meas tran thi8 when v(xline.c8)=$vh rise=6
let dshort = (thi8 - thi0)*1e9
echo "delay_short_ns = $&dshort"

* delay slope at the lock point, 10 mV either side
alter vhold dc = $vless
tran 30p 30n
meas tran tm0 when v(xline.c0)=$vh rise=5
meas tran tm8 when v(xline.c8)=$vh rise=5
let dless = tm8 - tm0
set dless = "$&dless"
alter vhold dc = $vmore
tran 30p 30n
meas tran tp0 when v(xline.c0)=$vh rise=5
meas tran tp8 when v(xline.c8)=$vh rise=5
let slope = abs($dless - (tp8 - tp0))/20e-3
let step_ps = slope*$dvtrack*1e12
echo "track_step_ps = $&step_ps"

* pump currents, tracking gear, vctrl at its locked value
alter vpump dc = $vlock
alter vup2 dc = $vfull
op
let iup = i(vpump)*1e6
echo "pump_up_ua = $&iup"
alter vup2 dc = 0
alter vdown2 dc = $vfull
op
let idown = -i(vpump)*1e6
echo "pump_down_ua = $&idown"
echo "vctrl_lock = $vlock"
.endc
.end
