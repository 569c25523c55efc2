Sectick rc_line: first-to-last tap span at the shortest and the longest bank code

vdd vdd 0 {vdd}

* hit, 100 ps edges from 50 ohm into the hit selector's output inverter
vhit source 0 pulse({vdd} 0 0.5n 100p 100p 10n 20n)
rhit source hit_in 50
xhit_short hit_in 0 0 vdd vdd hit_short sky130_fd_sc_hd__inv_1
xhit_long hit_in 0 0 vdd vdd hit_long sky130_fd_sc_hd__inv_1

* every bank off, every bank on
xshort hit_short
+ 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0
+ 0 0 0 0 0
+ copy0_short copy1_short copy2_short copy3_short copy4_short copy5_short copy6_short copy7_short
+ vdd 0 rc_line
xlong hit_long
+ vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd
+ copy0_long copy1_long copy2_long copy3_long copy4_long copy5_long copy6_long copy7_long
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

xload0_short copy0_short vdd 0 clock_loads
xload1_short copy1_short vdd 0 clock_loads
xload2_short copy2_short vdd 0 clock_loads
xload3_short copy3_short vdd 0 clock_loads
xload4_short copy4_short vdd 0 clock_loads
xload5_short copy5_short vdd 0 clock_loads
xload6_short copy6_short vdd 0 clock_loads
xload7_short copy7_short vdd 0 clock_loads
xload0_long copy0_long vdd 0 clock_loads
xload1_long copy1_long vdd 0 clock_loads
xload2_long copy2_long vdd 0 clock_loads
xload3_long copy3_long vdd 0 clock_loads
xload4_long copy4_long vdd 0 clock_loads
xload5_long copy5_long vdd 0 clock_loads
xload6_long copy6_long vdd 0 clock_loads
xload7_long copy7_long vdd 0 clock_loads

.control
save v(vdd) v(copy0_short) v(copy1_short) v(copy2_short) v(copy3_short) v(copy4_short) v(copy5_short) v(copy6_short) v(copy7_short) v(copy0_long) v(copy1_long) v(copy2_long) v(copy3_long) v(copy4_long) v(copy5_long) v(copy6_long) v(copy7_long)
tran 10p 4n
let half = 0.5*v(vdd)[0]
meas tran span_short trig v(copy0_short) val=$&half rise=1 targ v(copy7_short) val=$&half rise=1
meas tran span_long trig v(copy0_long) val=$&half rise=1 targ v(copy7_long) val=$&half rise=1
let span_min_ps = span_short*1e12
let span_max_ps = span_long*1e12
print span_min_ps span_max_ps
.endc
.end
