Sectick rc_line: span at the shortest and longest codes, common trim code and copy spacings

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
save v(copy0) v(copy1) v(copy2) v(copy3) v(copy4) v(copy5) v(copy6) v(copy7)
let half = 0.5*@vdd[dc]
let ideal = 437.5e-12

* Measures land in each transient's own plot, so carry them over in shell variables
* and keep the search's vectors in the const plot.

* shortest code
let code = 0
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
tran 10p 5.5n
meas tran span trig v(copy0) val=$&half rise=1 targ v(copy7) val=$&half rise=1
unset found
set found = "$&span"
setplot const
destroy all
let span_min_ps = $found*1e12

* longest code
let code = 31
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
tran 10p 5.5n
meas tran span trig v(copy0) val=$&half rise=1 targ v(copy7) val=$&half rise=1
unset found
set found = "$&span"
setplot const
destroy all
let span_max_ps = $found*1e12
print span_min_ps span_max_ps

* trim: the largest common code whose span stays at or below the ideal 437.5 ps
* The span is close to linear in the code, so the walk starts at the code that the
* two ends predict and steps one code at a time; two or three runs find the edge.
let code = floor(31*(ideal*1e12 - span_min_ps)/(span_max_ps - span_min_ps))
if code < 0
  let code = 0
end
if code > 31
  let code = 31
end
let trim_code = -1
let direction = 0
let steps = 0
while steps < 32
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
  tran 10p 5.5n
  meas tran span trig v(copy0) val=$&half rise=1 targ v(copy7) val=$&half rise=1
  meas tran spacing1 trig v(copy0) val=$&half rise=1 targ v(copy1) val=$&half rise=1
  meas tran spacing2 trig v(copy1) val=$&half rise=1 targ v(copy2) val=$&half rise=1
  meas tran spacing3 trig v(copy2) val=$&half rise=1 targ v(copy3) val=$&half rise=1
  meas tran spacing4 trig v(copy3) val=$&half rise=1 targ v(copy4) val=$&half rise=1
  meas tran spacing5 trig v(copy4) val=$&half rise=1 targ v(copy5) val=$&half rise=1
  meas tran spacing6 trig v(copy5) val=$&half rise=1 targ v(copy6) val=$&half rise=1
  meas tran spacing7 trig v(copy6) val=$&half rise=1 targ v(copy7) val=$&half rise=1
  unset found
  set found = "$&span"
  set kept1 = "$&spacing1"
  set kept2 = "$&spacing2"
  set kept3 = "$&spacing3"
  set kept4 = "$&spacing4"
  set kept5 = "$&spacing5"
  set kept6 = "$&spacing6"
  set kept7 = "$&spacing7"
  setplot const
  destroy all
  let steps = steps + 1
  if $found le ideal
    let trim_code = code
    let spacing1_ps = $kept1*1e12
    let spacing2_ps = $kept2*1e12
    let spacing3_ps = $kept3*1e12
    let spacing4_ps = $kept4*1e12
    let spacing5_ps = $kept5*1e12
    let spacing6_ps = $kept6*1e12
    let spacing7_ps = $kept7*1e12
    if code = 31
      break
    end
    if direction < 0
      break
    end
    let direction = 1
    let code = code + 1
  else
    if direction > 0
      break
    end
    if code = 0
      break
    end
    let direction = -1
    let code = code - 1
  end
end
if trim_code < 0
  echo "no common code brings the span to the ideal"
end
print trim_code spacing1_ps spacing2_ps spacing3_ps spacing4_ps spacing5_ps spacing6_ps spacing7_ps
.endc
.end
