Sectick hit_oscillator: lowest and highest setting, start-up and stopped supply current

vdd vdd 0 {vdd}

* 10 uA reference with 10 Mohm output resistance
iref vdd ibias 10u
rref vdd ibias 10meg
xbias ibias ipump ifloor iosc vdd 0 bias_mirror
vpump vdd ipump 0
vfloor vdd ifloor 0

* enable at 100 ns with setting 00, setting 11 from 800 ns
venable enable_source 0 pulse({vdd} 0 100n 100p 100p 10u 20u)
rsource_enable enable_source enable_in 50
xenable enable_in 0 0 vdd vdd enable sky130_fd_sc_hd__inv_1
vselect select_source 0 pulse({vdd} 0 800n 100p 100p 10u 20u)
rsource_select select_source select_in 50
xselect0 select_in 0 0 vdd vdd select0 sky130_fd_sc_hd__inv_1
xselect1 select_in 0 0 vdd vdd select1 sky130_fd_sc_hd__inv_1

* oscillator on its own metered supply, loaded by the divider's input inverter
vmeter vdd vdd_osc 0
xdut enable select0 select1 iosc out vdd_osc 0 hit_oscillator
xload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(enable) v(out) i(vmeter)
tran 0.1n 1000n
let half = 0.5*v(vdd)[0]
let top = 0.9*v(vdd)[0]
meas tran off_current avg i(vmeter) from=50n to=95n
meas tran start_time trig v(enable) val=$&half rise=1 targ v(out) val=$&top rise=1
meas tran period_low trig v(out) val=$&half rise=3 targ v(out) val=$&half rise=6
meas tran period_high trig v(out) val=$&half td=880n rise=2 targ v(out) val=$&half td=880n rise=7
let f_low_mhz = 3/period_low/1e6
let f_high_mhz = 5/period_high/1e6
let start_ns = start_time*1e9
let off_current_na = off_current*1e9
print f_low_mhz f_high_mhz start_ns off_current_na
.endc
.end
