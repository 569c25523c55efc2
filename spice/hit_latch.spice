* hit_latch: sense-amplifier flip-flop sampling a DLL tap on a copy edge

* The reference side compares with vref (0.8 vdd from the array), so the data input is a
* single gate and the latch draws no current and moves no node while its clock is low.
* With d tied high the same cell is the set-only hit flag, cleared by clear_b low once its
* clock has fallen (a set holds while the clock is high). Sampling latches tie clear_b high.
.subckt hit_latch d clk clear_b q vref vdd vss

* clocked tail and input pair
* tail: twice the pair's width, so the pair sets the decision and not the tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: 1 um, about 2 fF a gate on the tap, for 2.6 ps offset sigma
xind sa d tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinr sb vref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerative pair
* nfets twice the input pair for a short decision; pfets minimum, as they only restore the high side
xna outa outb sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb outb outa sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge of the outputs and of the pair's drains
* Precharging sa and sb keeps the threshold of xna and xnb out of the start of a decision,
* which took the random offset from 3.4 to 2.6 ps. 0.5 um each resets in well under 1 ns,
* with 2 um of pfet gate in all on the copy line.
xpca outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpcb outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsa sa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsb sb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, clear on the reset side
* every device minimum, to keep load off outa and outb
xq1p q outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq1n q outa nq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2n nq qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p qb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3p qb clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1n qb outb nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2n nb1 q nb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3n nb2 clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates inside the cell, a few um of metal 1 each
cw_tail tail vss 0.3f
cw_sa sa vss 0.3f
cw_sb sb vss 0.3f
cw_outa outa vss 0.6f
cw_outb outb vss 0.6f
cw_qb qb vss 0.4f
.ends hit_latch
