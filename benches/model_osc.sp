Sectick model: hit oscillator frequency at each of its four settings

* models and cells
.include model_osc.inc

vdd vdd 0 {vdd}

* 10 uA reference with 10 Mohm output resistance
iref vdd ibias 10u
rref vdd ibias 10meg
xbias ibias ipump ifloor iosc vdd 0 bias_mirror
vpump vdd ipump 0
vfloor vdd ifloor 0

* enable at 100 ns; the setting counts up every 300 ns, each bit through a kit inverter
venable enable_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rsource_enable enable_source enable_in 50
xenable enable_in 0 0 vdd vdd enable sky130_fd_sc_hd__inv_1
vselect0 select0_source 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 700n 0 700.1n {vdd} 1000n {vdd} 1000.1n 0)
rsource_select0 select0_source select0_in 50
xselect0 select0_in 0 0 vdd vdd select0 sky130_fd_sc_hd__inv_1
vselect1 select1_source 0 pwl(0 {vdd} 700n {vdd} 700.1n 0)
rsource_select1 select1_source select1_in 50
xselect1 select1_in 0 0 vdd vdd select1 sky130_fd_sc_hd__inv_1

* oscillator loaded by the divider's input inverter
xdut enable select0 select1 iosc out vdd 0 hit_oscillator
xload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(out)
tran 0.1n 1200n
let half = 0.5*v(vdd)[0]
meas tran period0 trig v(out) val=$&half td=150n rise=1 targ v(out) val=$&half td=150n rise=3
meas tran period1 trig v(out) val=$&half td=450n rise=1 targ v(out) val=$&half td=450n rise=3
meas tran period2 trig v(out) val=$&half td=750n rise=1 targ v(out) val=$&half td=750n rise=3
meas tran period3 trig v(out) val=$&half td=1050n rise=1 targ v(out) val=$&half td=1050n rise=5
let osc0_mhz = 2/period0/1e6
let osc1_mhz = 2/period1/1e6
let osc2_mhz = 2/period2/1e6
let osc3_mhz = 4/period3/1e6
print osc0_mhz osc1_mhz osc2_mhz osc3_mhz
.endc
.end
