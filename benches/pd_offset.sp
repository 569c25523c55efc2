pd_offset: fb-to-ref timing at which the early/late decision flips

* supply
vdd vdd 0 {vdd}

* cell-like edges into the matched buffers, 250 ps ramps through 2 kohm
.param skew = 0
vrefs ref_src 0 pulse(0 {vdd} 1n 250p 250p 1.75n 4n)
rrefs ref_src ref_cell 2k
cref ref_cell 0 5f
vfbs fb_src 0 pulse(0 {vdd} {1n + skew} 250p 250p 1.75n 4n)
rfbs fb_src fb_cell 2k
cfb fb_cell 0 5f

* The line is here only because the matched buffers are defined in its file;
* it is held still, starving devices fully on and input low.
xline 0 vdd 0 t1 t2 t3 t4 t5 t6 t7 t8 line_ref line_fb vdd 0 delay_line

* matched buffers and the detector
xbref ref_cell pd_ref vdd 0 pd_buffer
xbfb fb_cell pd_fb vdd 0 pd_buffer
vrst rst_n 0 {vdd}
xpd pd_ref pd_fb rst_n up down gear locked vdd 0 phase_detector
cup up 0 5f
cdown down 0 5f
cgear gear 0 5f
clocked locked 0 5f

.control
save v(vdd) v(xpd.early)

* bisection on skew (fb later than ref when positive); early reads high when fb leads
let lo = -32p
let hi = 32p
let n = 0
while n < 9
  let mid = (lo + hi)/2
  alterparam skew = $&mid
  reset
  tran 10p 3n
  let ve = v(xpd.early)
  let last = length(ve) - 1
  if ve[last] > v(vdd)[0]/2
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let offset = (lo + hi)/2*1e12
echo "pd_offset_ps = $&offset"
.endc
.end
