dll_powerup: lock after power-up from 0 V, rst_n held low while the loop capacitor charges

* supply and bias ramped from 0 V in 1 ns; the run starts with no operating point
vdd vdd 0 pwl(0 0 1n {vdd})
ibias vdd ibias pwl(0 0 1n 10u)
ribias vdd ibias 10meg

* rst_n held low for the datasheet's minimum after the supply is up, then released
.param hold = 5u
.param release = {1n + hold}
.csparam trelease = {release}

* reference clock, 50 ohm source, 100 ps edges, started ten cycles before release
* The reset path does not use the reference, so it is held low through the hold to keep
* the run short; the line and detector have run for ten cycles when rst_n rises.
.param refstart = {release - 40n}
.csparam tref = {refstart}
vref ref_src 0 pulse(0 {vdd} {refstart} 100p 100p 1.9n 4n)
rref ref_src ref_in 50
vrst rst_src 0 pwl(0 0 {release} 0 {release + 0.2n} {vdd})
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

* The hold is microseconds with nothing switching, so the step may grow to 2 ns there; once
* the reference runs, its edges and the line's keep the step short.
.options klu
.tran 20p 5.6u 0 2n uic

.control
save v(vdd) v(xline.c0) v(xline.c8) v(vctrl) v(locked)
let period = 4n

* hold: vctrl from 0 V onto the reset diode
stop when time > $&trelease
run
let vreset = v(vctrl)[length(time)-1]
let vhalfway = 0.9*vreset
meas tran t90 when v(vctrl)=$&vhalfway rise=1
let charge_us = (t90 - 1n)*1e6
echo "vctrl_reset = $&vreset"
echo "reset_charge_us = $&charge_us"

* still charging at release: the rise over the last 200 ns of the hold
let tlate = trelease - 200n
meas tran vlate find v(vctrl) at=$&tlate
let creep = (vreset - vlate)*1e3
echo "reset_creep_mv = $&creep"

* loop run: until the lock flag rises, then 40 cycles more at reltol 1e-4, at most 120
* cycles from release (the locked part's tolerance as in the dll bench)
* The run goes on to 101 cycles at least, so that a loop that is not locked by its end,
* whatever the flag says, is over the 100-cycle limit.
let tmax = trelease + 120*period
delete all
stop when v(locked) > 0.8
resume
let tflag = time[length(time)-1]
if tflag < tmax - period
  let tend = tflag + 40*period
  let tleast = trelease + 101*period
  if tend < tleast
    let tend = tleast
  end
  delete all
  stop when time > $&tend
  option reltol=1e-4
  resume
end
let tend = time[length(time)-1]
let flagc = floor((tflag - trelease)/period + 0.999)
echo "lock_flag_cycles = $&flagc"

* each edge after the reference starts: line delay from cell 1 input to cell 8
* output, less one period; the last edge leaves cell 8 a cycle before the run ends
let vhalf = v(vdd)[length(time)-1]/2
let nedge = floor((tend - tref - 3n)/period) - 2
let tin = vector(nedge)
let err = vector(nedge)
let k = 0
while k < nedge
  let kk = k + 1
  meas tran tc0 when v(xline.c0)=$&vhalf rise=$&kk td=$&tref
  meas tran tc8 when v(xline.c8)=$&vhalf rise=$&kk td=$&tref
  let tin[k] = tc0
  let err[k] = tc8 - tc0 - period
  let k = k + 1
end

* lock: the first edge after release from which every later edge stays within
* 15 ps of the mean of the last 16, as in the dll bench's band
* A loop held off lock also settles to a steady error, so a last mean farther than the
* static phase error limit (20 ps) from one period counts as no lock within the run.
let final = mean(err[nedge-16,nedge-1])
let kin = nedge - 1
while kin > 0
  if abs(err[kin-1] - final) > 15p
    break
  end
  let kin = kin - 1
end
let lockc = floor((tin[kin] - trelease)/period + 0.999)
if abs(final) > 20p
  let lockc = floor((tend - trelease)/period) + 1
end
let final_ps = final*1e12
echo "final_error_ps = $&final_ps"
echo "lock_cycles = $&lockc"
.endc
.end
