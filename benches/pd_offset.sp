pd_offset: fb-to-ref timing at which the early/late decision flips

* supply, the detector on its own source for its current
vdd vdd 0 {vdd}
vpd vdd_pd 0 {vdd}

* The matched buffers come from the line's own file. The line itself is left out,
* since it held still here and took most of the run time.
.include ../spice/delay_line.spice

* cell-like edges into the matched buffers
* The delay cell ends in a static inverter, so its output is stood in for by a
* 100 ps ramp (0 to 100 %) through 1 kohm. The 8 fF is the rest of the cell output
* node: next cell input, tap buffer input and wire.
.param ramp = 100p
.param period = 4n
.param edge = 0.5n
vrefs ref_src 0 pulse(0 {vdd} {edge} {ramp} {ramp} {period/2 - ramp} {period})
rrefs ref_src ref_cell 1k
cref ref_cell 0 8f
vfbs fb_src 0 pulse(0 {vdd} {edge} {ramp} {ramp} {period/2 - ramp} {period})
rfbs fb_src fb_cell 1k
cfb fb_cell 0 8f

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
save v(vdd) v(pd_ref) v(pd_fb) v(xpd.early) i(vpd)

* Decision after one rising edge of each input. The decision latch reads early high
* when fb leads. A run stops 1.9 ns after the edges, just before they fall, because
* 0.3 ps from the flip point the decision takes 1.4 ns at ss, 1.62 V and -40 C. A
* probe closer than that may read unsettled, which moves a result by under 0.05 ps.
let wmin = -250p
let wmax = 250p
let steps = 10
let res = (wmax - wmin)/2^steps
let lo = wmin
let hi = wmax
let mid = 0
let n = 0
let offset = 0
let offset_ps = 0
let ve = 0
let fb_pulse = @vfbs[pulse]
let fb_delay = fb_pulse[2]

* bisection on the fb delay
* A 10 ps step limit moved a sample's flip point by under 0.04 ps against 2 ps.
while n < steps
  let mid = (lo + hi)/2
  let fb_pulse[2] = fb_delay + mid
  alter @vfbs[pulse] = fb_pulse
  tran 5p 2.4n 0 10p
  let ve = v(xpd.early)
  if ve[length(ve) - 1] > v(vdd)[0]/2
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let offset = (lo + hi)/2

* A search that ends within 1.5 steps of the window's edge found no flip inside it,
* so it gives no figure.
if offset - wmin < 1.5*res
  echo "pd_offset: fb leading by 250 ps does not read early, no figure"
  quit 1
end
if wmax - offset < 1.5*res
  echo "pd_offset: fb lagging by 250 ps does not read late, no figure"
  quit 1
end
let offset_ps = offset*1e12
echo "pd_offset_ps = $&offset_ps"

* The last run splits the offset into the buffers' skew and the detector's own part,
* both taken at mid-rail on pd_ref and pd_fb.
let half = v(vdd)[0]/2
meas tran ref_cross when v(pd_ref)=$&half rise=1
meas tran fb_cross when v(pd_fb)=$&half rise=1
let buffer_skew_ps = (fb_cross - ref_cross - mid)*1e12
let detector_offset_ps = offset_ps + buffer_skew_ps
echo "pd_buffer_skew_ps = $&buffer_skew_ps"
echo "pd_detector_offset_ps = $&detector_offset_ps"

* detector supply current at 250 MHz, flags out of reset, over the four cycles of
* the gear ring; fb lags the flip point by 10 ps so that no decision hangs
let fb_pulse[2] = fb_delay + offset + 10p
alter @vfbs[pulse] = fb_pulse
tran 5p 20.6n 0 20p
meas tran pd_supply_avg avg i(vpd) from=4.5n to=20.5n
let pd_supply_ua = -pd_supply_avg*1e6
echo "pd_supply_ua = $&pd_supply_ua"
.endc
.end
