Sectick rc_line: copy spacings at the tt trim code, every bank at it

vdd vdd 0 {vdd}

* hit, 100 ps edges from 50 ohm into the hit selector's output inverter
vhit source 0 pulse({vdd} 0 0.5n 100p 100p 10n 20n)
rhit source hit_in 50
xhit hit_in 0 0 vdd vdd hit sky130_fd_sc_hd__inv_1

* common code 10, the tt trim code of the extracted line
vb0 b0 0 0
vb1 b1 0 {vdd}
vb2 b2 0 0
vb3 b3 0 {vdd}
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
tran 10p 4.5n
let half = 0.5*@vdd[dc]
meas tran spacing1 trig v(copy0) val=$&half rise=1 targ v(copy1) val=$&half rise=1
meas tran spacing2 trig v(copy1) val=$&half rise=1 targ v(copy2) val=$&half rise=1
meas tran spacing3 trig v(copy2) val=$&half rise=1 targ v(copy3) val=$&half rise=1
meas tran spacing4 trig v(copy3) val=$&half rise=1 targ v(copy4) val=$&half rise=1
meas tran spacing5 trig v(copy4) val=$&half rise=1 targ v(copy5) val=$&half rise=1
meas tran spacing6 trig v(copy5) val=$&half rise=1 targ v(copy6) val=$&half rise=1
meas tran spacing7 trig v(copy6) val=$&half rise=1 targ v(copy7) val=$&half rise=1
let spacing1_ps = spacing1*1e12
let spacing2_ps = spacing2*1e12
let spacing3_ps = spacing3*1e12
let spacing4_ps = spacing4*1e12
let spacing5_ps = spacing5*1e12
let spacing6_ps = spacing6*1e12
let spacing7_ps = spacing7*1e12
print spacing1_ps spacing2_ps spacing3_ps spacing4_ps spacing5_ps spacing6_ps spacing7_ps
.endc
.end
