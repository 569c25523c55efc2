core latch: where one hit latch decides between a recorded tap edge and a recorded copy edge

* models, cells, and the two edges of this corner's lock and trim runs as sources with a skew
.include core_latch.inc

vpwr vpwr 0 {vdd}
rtap tap_src tap 50
rcopy copy_src copy 50

* reference and its hold capacitor, as in the array
xrtop vpwr vref sky130_fd_pr__res_generic_po w=0.5 l=205
xrbot vref 0 sky130_fd_pr__res_generic_po w=0.5 l=820
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

xlatch tap copy vpwr q vref vpwr 0 hit_latch
cq q 0 6f

* the hit flag: the same cell with its data high, on the same copy, into its wire, cleared
* before the copy comes as the readout clears it
vclear clear_b 0 pwl(0 0 0.3n 0 0.35n {vdd})
xflag vpwr copy clear_b flag vref vpwr 0 hit_latch
cflag flag 0 6f

* The recorded tap edge crosses mid-rail at 1 ns; the decision is read at 2.4 ns.
.tran 2p 2.5n

.control
* The copy's mid-rail crossing sits skew after the tap's. We bisect on skew for the point
* where the latch starts to read the tap high. Vectors do not outlive a run, so the search
* keeps its bounds in variables.
alterparam skew = -150p
reset
run
let half = v(vpwr)[0] / 2
set half = "$&half"
meas tran flag_at trig v(copy) val=$half rise=1 targ v(flag) val=$half rise=1
let flag_delay_ps = flag_at * 1e12
echo "flag_delay_ps = $&flag_delay_ps"
meas tran q_low find v(q) at=2.4n
set read_low = "$&q_low"
alterparam skew = 150p
reset
run
meas tran q_high find v(q) at=2.4n
set read_high = "$&q_high"
echo "end_low_v = $read_low"
echo "end_high_v = $read_high"
set low = -150e-12
set high = 150e-12
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam skew = $middle
  reset
  run
  meas tran q_now find v(q) at=2.4n
  if q_now > $half
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let offset_ps = ($low + $high) / 2 * 1e12
echo "decision_offset_ps = $&offset_ps"

* aperture: the skews at which q is still at a tenth and already at nine tenths of the
* supply when it is read, found by the same search about the decision point
let tenth = $half / 5
let ninth = $half * 9 / 5
set tenth = "$&tenth"
set ninth = "$&ninth"
let start_low = $low - 5e-12
let start_high = $high + 5e-12
set start_low = "$&start_low"
set start_high = "$&start_high"
set low = "$start_low"
set high = "$start_high"
repeat 20
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam skew = $middle
  reset
  run
  meas tran q_now find v(q) at=2.4n
  if q_now > $tenth
    set high = "$middle"
  else
    set low = "$middle"
  end
end
set skew_tenth = "$high"
set low = "$start_low"
set high = "$start_high"
repeat 20
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam skew = $middle
  reset
  run
  meas tran q_now find v(q) at=2.4n
  if q_now > $ninth
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let aperture_ps = ($high - $skew_tenth) * 1e12
echo "aperture_ps = $&aperture_ps"
.endc
.end
