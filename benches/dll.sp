dll: lock from reset, static phase error, wander and tap duty

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ribias vdd ibias 10meg

* reference clock, 50 ohm source, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rref ref_src ref_in 50

* reset, released at 6 ns through 1 kohm
vrst rst_src 0 pwl(0 0 6n 0 6.2n {vdd})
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

* the gain runs hold vctrl through rhold; in the loop run rhold is open
vhold vhold 0 0.9
rhold vctrl vhold 1e12

* KLU solver, as in the core decks
.options klu
.tran 20p 486.1n

.control
save v(vdd) v(xline.c0) v(xline.c8) v(vctrl) v(locked) i(vdd)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
let period = 4n
let release = 6.1n

* loop run: the deck's .tran until the lock flag rises, then 40 cycles more, at
* most 120 cycles from release. After the flag the tracking gear still removes
* up to 70 ps left by the last acquisition steps, at 2 ps a cycle at the
* slow-cold crossing.
* The locked part runs at reltol 1e-4. At the default the simulated line delay
* stalls and then jumps by 15 to 20 ps as vctrl moves smoothly (30 ps and 20 ps
* steps alike), and the loop chases the jumps; a 10 ps step or reltol 1e-4 at
* 20 ps bring the edge-to-edge scatter on a slow vctrl ramp from 5.3 ps to about
* 1.2 and 1.9 ps. Options changed while a run started by run is paused apply
* when it resumes; a tran command would not take them.
let tmax = release + 120*period
stop when v(locked) > 0.8
run
set loopplot = $curplot
let tflag = time[length(time)-1]
if tflag < tmax - period
  let tend = tflag + 40*period
  delete all
  stop when time > $&tend
  option reltol=1e-4
  resume
end
delete all
option reltol=1e-3
let tend = time[length(time)-1]
let vhalf = v(vdd)[0]/2
set vh = "$&vhalf"
let flagc = floor((tflag - release)/period + 0.999)
echo "lock_flag_cycles = $&flagc"

* each edge: line delay from cell 1 input (dummy output) to cell 8 output, and
* vctrl 1 ns after the edge enters; the last edge counted leaves cell 8 a
* cycle before the run ends
let nedge = floor((tend - 3n)/period) - 2
let tin = vector(nedge)
let err = vector(nedge)
let vsample = vector(nedge)
let k = 0
while k < nedge
  let kk = k + 1
  meas tran tc0 when v(xline.c0)=$&vhalf rise=$&kk
  meas tran tc8 when v(xline.c8)=$&vhalf rise=$&kk
  let ta = tc0 + 1n
  meas tran va find v(vctrl) at=$&ta
  let tin[k] = tc0
  let err[k] = tc8 - tc0 - period
  let vsample[k] = va
  let k = k + 1
end

* lock transient for the datasheet, one line an edge
set edgeplot = $curplot
setplot new
let edge_s = {$edgeplot}.tin
let phase_error_s = {$edgeplot}.err
let vctrl_v = {$edgeplot}.vsample
setscale edge_s
set wr_singlescale
set wr_vecnames
wrdata dll_lock.txt phase_error_s vctrl_v
unset wr_singlescale
unset wr_vecnames
setplot $edgeplot

* static phase error over the last 16 edges, and their edge-timed spread,
* which holds the simulator's own edge jitter as well as the loop's
let nlast = 16
let first = nedge - nlast
let final = mean(err[first,nedge-1])
let phase_err = abs(final)*1e12
let edge_pp = (maximum(err[first,nedge-1]) - minimum(err[first,nedge-1]))*1e12
echo "phase_error_ps = $&phase_err"
echo "edge_pp_ps = $&edge_pp"
let vctrl_lock = mean(vsample[first,nedge-1])
let vctrl_pp = maximum(vsample[first,nedge-1]) - minimum(vsample[first,nedge-1])
let vstep = vector(nlast - 1)
let k = 0
while k < nlast - 1
  let vstep[k] = abs(vsample[first+k+1] - vsample[first+k])
  let k = k + 1
end
let dv_track = mean(vstep)
set vlock = "$&vctrl_lock"
set dvtrack = "$&dv_track"
set vpp = "$&vctrl_pp"
let vless = vctrl_lock - 10m
set vless = "$&vless"
let vmore = vctrl_lock + 10m
set vmore = "$&vmore"

* supply current of the DLL at lock, clock buffer and tap loads included
let tpa = tend - 10*period
meas tran idll avg i(vdd) from=$&tpa to=$&tend
let pdll = -idll*v(vdd)[0]*1e3
echo "dll_power_mw = $&pdll"

* tap duty at lock, high time over the period at vdd/2, one cycle a tap
let tda = tend - 3*period
let duty = vector(8)
meas tran r1 when v(tap1)=$vh rise=1 td=$&tda
meas tran f1 when v(tap1)=$vh fall=1 td=$&r1
let duty[0] = (f1 - r1)/period
meas tran r2 when v(tap2)=$vh rise=1 td=$&tda
meas tran f2 when v(tap2)=$vh fall=1 td=$&r2
let duty[1] = (f2 - r2)/period
meas tran r3 when v(tap3)=$vh rise=1 td=$&tda
meas tran f3 when v(tap3)=$vh fall=1 td=$&r3
let duty[2] = (f3 - r3)/period
meas tran r4 when v(tap4)=$vh rise=1 td=$&tda
meas tran f4 when v(tap4)=$vh fall=1 td=$&r4
let duty[3] = (f4 - r4)/period
meas tran r5 when v(tap5)=$vh rise=1 td=$&tda
meas tran f5 when v(tap5)=$vh fall=1 td=$&r5
let duty[4] = (f5 - r5)/period
meas tran r6 when v(tap6)=$vh rise=1 td=$&tda
meas tran f6 when v(tap6)=$vh fall=1 td=$&r6
let duty[5] = (f6 - r6)/period
meas tran r7 when v(tap7)=$vh rise=1 td=$&tda
meas tran f7 when v(tap7)=$vh fall=1 td=$&r7
let duty[6] = (f7 - r7)/period
meas tran r8 when v(tap8)=$vh rise=1 td=$&tda
meas tran f8 when v(tap8)=$vh fall=1 td=$&r8
let duty[7] = (f8 - r8)/period
let dmin = minimum(duty)
let dmax = maximum(duty)
echo "tap_duty_min = $&dmin"
echo "tap_duty_max = $&dmax"

* delay gain at the lock point, 10 mV either side, vctrl held through rhold
alter rhold = 10
alter vhold dc = $vless
tran 20p 22n
meas tran tm0 when v(xline.c0)=$vh rise=4
meas tran tm8 when v(xline.c8)=$vh rise=4
let dless = tm8 - tm0
set dless = "$&dless"
alter vhold dc = $vmore
tran 20p 22n
meas tran tp0 when v(xline.c0)=$vh rise=4
meas tran tp8 when v(xline.c8)=$vh rise=4
let slope = abs($dless - (tp8 - tp0))/20e-3
let gain = slope*1e9
echo "delay_gain_ps_per_mv = $&gain"
let step_ps = slope*$dvtrack*1e12
echo "track_step_ps = $&step_ps"

* Wander is read from vctrl, which is smooth in the simulation and which the
* line can only follow: its peak to peak over the last 16 edges times the
* delay gain. The edge-timed spread above holds the simulator's edge jitter too.
let wander_ps = slope*$vpp*1e12
echo "wander_pp_ps = $&wander_ps"

* Lock is read from vctrl the same way: the first edge after which vctrl stays
* within 15 ps of line delay of its final mean, plus three cycles, in which
* the bias lines bring the line to 90 % of a vctrl step at tt.
let band = 15p/slope
set band = "$&band"
setplot $loopplot
let kin = nedge - 1
while kin > 0
  if abs(vsample[kin-1] - vctrl_lock) > $band
    break
  end
  let kin = kin - 1
end
let lockc = floor((tin[kin] - release)/period + 0.999) + 3
echo "lock_cycles = $&lockc"

echo "vctrl_lock = $vlock"
.endc
.end
