pd_offset: fb-to-ref timing at which the early/late decision flips

* supply, the detector on its own source for its current
vdd vdd 0 {vdd}
vpd vdd_pd 0 {vdd}

* cell-like edges into the matched buffers
* The delay cell ends in a static inverter, so its output is stood in for by a
* 100 ps ramp (0 to 100 %) through 1 kohm. The 8 fF is the rest of the cell output
* node: next cell input, tap buffer input and wire.
.param ramp = 100p
.param period = 4n
vrefs ref_src 0 pulse(0 {vdd} 1n {ramp} {ramp} {period/2 - ramp} {period})
rrefs ref_src ref_cell 1k
cref ref_cell 0 8f
vfbs fb_src 0 pulse(0 {vdd} 1n {ramp} {ramp} {period/2 - ramp} {period})
rfbs fb_src fb_cell 1k
cfb fb_cell 0 8f

* The line is here only because the matched buffers are defined in its file;
* it is held still, starving devices fully on and input low.
xline 0 vdd 0 t1 t2 t3 t4 t5 t6 t7 t8 line_ref line_fb vdd 0 delay_line

* matched buffers and the detector
xbref ref_cell pd_ref vdd 0 pd_buffer
xbfb fb_cell pd_fb vdd 0 pd_buffer
vrsts rst_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
rrsts rst_src rst_n 1k
xpd pd_ref pd_fb rst_n up down gear locked vdd_pd 0 phase_detector
cup up 0 5f
cdown down 0 5f
cgear gear 0 5f
clocked locked 0 5f

.control
save v(vdd) v(xpd.early) i(vpd)

* Decision after one reference edge. The search runs with a 4 ns period, so the only
* edges are the rising ones at 1 ns. The early flip-flop reads high when fb leads.
let wmin = -250p
let wmax = 250p
let steps = 10
let res = (wmax - wmin)/2^steps
let fails = 0
let lo = wmin
let hi = wmax
let mid = 0
let n = 0
let offset = 0
let offset_ps = 0
let ve = 0
let fb_pulse = @vfbs[pulse]
let fb_delay = fb_pulse[2]

* both ends of the window must decide opposite ways
let fb_pulse[2] = fb_delay + wmin
alter @vfbs[pulse] = fb_pulse
tran 5p 2.6n
let ve = v(xpd.early)
if ve[length(ve) - 1] < v(vdd)[0]/2
  echo "pd_offset: fb leading by 250 ps does not read early"
  let fails = fails + 1
end
let fb_pulse[2] = fb_delay + wmax
alter @vfbs[pulse] = fb_pulse
tran 5p 2.6n
let ve = v(xpd.early)
if ve[length(ve) - 1] > v(vdd)[0]/2
  echo "pd_offset: fb lagging by 250 ps does not read late"
  let fails = fails + 1
end

* bisection on the fb delay
while n < steps
  let mid = (lo + hi)/2
  let fb_pulse[2] = fb_delay + mid
  alter @vfbs[pulse] = fb_pulse
  tran 5p 2.6n
  let ve = v(xpd.early)
  if ve[length(ve) - 1] > v(vdd)[0]/2
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let offset = (lo + hi)/2

* A result within one step of the window's edge is not a figure.
if offset - wmin < 1.5*res
  let fails = fails + 1
end
if wmax - offset < 1.5*res
  let fails = fails + 1
end
if fails > 0
  echo "pd_offset: search ended at the window's edge, no figure"
  quit 1
end
let offset_ps = offset*1e12
echo "pd_offset_ps = $&offset_ps"

* detector supply current at 250 MHz, fb on ref, flags out of reset
let fb_pulse[2] = fb_delay
alter @vfbs[pulse] = fb_pulse
tran 5p 17n
meas tran pd_supply_avg avg i(vpd) from=4.6n to=16.6n
let pd_supply_ua = -pd_supply_avg*1e6
echo "pd_supply_ua = $&pd_supply_ua"
.endc
.end
