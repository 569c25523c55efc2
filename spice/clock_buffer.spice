* clock_buffer: squares the reference for the line and the logic
.subckt clock_buffer ref_in ref_out vdd vss

* input stage
* small, so the 50 ohm source sees under 5 fF and keeps its 100 ps edge
xpin mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xnin mid ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
* a fanout of three from the input stage, sized for the dummy cell and about 45 fF of wire and logic clock
xpout ref_out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnout ref_out mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire estimate between the stages
cwire mid vss 1f
.ends clock_buffer
