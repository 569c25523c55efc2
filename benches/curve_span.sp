curve_span: first-to-last tap span of the rc_line at every common bank code

vdd vdd 0 {vdd}

* hit, 100 ps edges from 50 ohm into the hit selector's output inverter
vhit source 0 pulse({vdd} 0 0.5n 100p 100p 10n 20n)
rhit source hit_in 50
xhit hit_in 0 0 vdd vdd hit sky130_fd_sc_hd__inv_1

* common code, one source a bank bit shared by every tap
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

xline hit
+ b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4
+ b0 b1 b2 b3 b4
+ copy0 copy1 copy2 copy3 copy4 copy5 copy6 copy7
+ vdd 0 rc_line

* copy loads: nine latch clock inputs and the copy wire
.subckt clock_loads copy vdd vss
xmn0 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa0 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb0 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa1 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb1 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa2 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb2 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa3 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb3 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa4 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb4 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa5 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb5 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa6 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb6 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa7 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb7 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa8 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb8 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire, copy line along its latch row
cw_copy copy vss 25f
.ends clock_loads

xload0 copy0 vdd 0 clock_loads
xload1 copy1 vdd 0 clock_loads
xload2 copy2 vdd 0 clock_loads
xload3 copy3 vdd 0 clock_loads
xload4 copy4 vdd 0 clock_loads
xload5 copy5 vdd 0 clock_loads
xload6 copy6 vdd 0 clock_loads
xload7 copy7 vdd 0 clock_loads

* KLU: the extracted line carries thousands of wire resistors
.options klu

.control
save v(hit_in) v(copy0) v(copy7)
let half = 0.5*@vdd[dc]
let high = 0.8*@vdd[dc]
let codes = 32
let span = vector(codes)
let base = vector(codes)

* Each run stops once copy 7 has risen. Measures land in each transient's own plot, so
* the results are kept in the const plot.
let code = 0
while code < codes
  let level = 2*half*(floor(code/2^0) - 2*floor(code/2^1))
  alter vb0 dc = $&level
  let level = 2*half*(floor(code/2^1) - 2*floor(code/2^2))
  alter vb1 dc = $&level
  let level = 2*half*(floor(code/2^2) - 2*floor(code/2^3))
  alter vb2 dc = $&level
  let level = 2*half*(floor(code/2^3) - 2*floor(code/2^4))
  alter vb3 dc = $&level
  let level = 2*half*(floor(code/2^4) - 2*floor(code/2^5))
  alter vb4 dc = $&level
  stop when v(copy7) > $&high
  tran 10p 5.5n
  delete all
  meas tran width trig v(copy0) val=$&half rise=1 targ v(copy7) val=$&half rise=1
  meas tran launch trig v(hit_in) val=$&half fall=1 targ v(copy0) val=$&half rise=1
  set found = "$&width"
  set first = "$&launch"
  setplot const
  destroy all
  let span[code] = $found*1e12
  let base[code] = $first*1e12
  let code = code + 1
end

* one line a code, and the two ends as figures
setplot new
let common_code = vector(codes)
let span_ps = span
let copy0_ps = base
setscale common_code
set wr_singlescale
set wr_vecnames
wrdata curve_span.txt span_ps copy0_ps
let span_code0_ps = span[0]
let span_code31_ps = span[codes - 1]
print span_code0_ps span_code31_ps
.endc
.end
