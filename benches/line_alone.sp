Sectick line alone: hit selector, RC line and latch clock loads, copy arrivals at bank settings

* models, cells, and the bank settings with their runs
.include line_alone.inc

vpwr vpwr 0 {vdd}

* hit from 50 ohm, 100 ps edge; the gate is armed first
vhit hit_src 0 pwl(0 0 0.4n 0 0.5n {vdd})
rhit hit_src hit_in 50
varm arm_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
rarm arm_src arm 1k

xselect hit_in 0 0 arm hit overrun vpwr 0 hit_select
cw_hit hit 0 5f
xrc hit
+ b1_0 b1_1 b1_2 b1_3 b1_4
+ b2_0 b2_1 b2_2 b2_3 b2_4
+ b3_0 b3_1 b3_2 b3_3 b3_4
+ b4_0 b4_1 b4_2 b4_3 b4_4
+ b5_0 b5_1 b5_2 b5_3 b5_4
+ b6_0 b6_1 b6_2 b6_3 b6_4
+ b7_0 b7_1 b7_2 b7_3 b7_4
+ copy0 copy1 copy2 copy3 copy4 copy5 copy6 copy7 vpwr 0 rc_line

* latch clock loads
* Nine latch clock inputs a copy as gate loads, because the array's 1,500 devices would set
* the pace of a run that only times the copies.
.subckt clock_loads copy vdd vss
xn0 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa0 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb3 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa4 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb4 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa5 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb5 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa6 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb6 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa7 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb7 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa8 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb8 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_loads
xload0 copy0 vpwr 0 clock_loads
xload1 copy1 vpwr 0 clock_loads
xload2 copy2 vpwr 0 clock_loads
xload3 copy3 vpwr 0 clock_loads
xload4 copy4 vpwr 0 clock_loads
xload5 copy5 vpwr 0 clock_loads
xload6 copy6 vpwr 0 clock_loads
xload7 copy7 vpwr 0 clock_loads

* copy wires across the array
cw_copy0 copy0 0 12f
cw_copy1 copy1 0 12f
cw_copy2 copy2 0 12f
cw_copy3 copy3 0 12f
cw_copy4 copy4 0 12f
cw_copy5 copy5 0 12f
cw_copy6 copy6 0 12f
cw_copy7 copy7 0 12f

.options klu

.end
