* phase_detector: balanced flip-flop pair, start-up and gear flags, lock flag

* early/late flip-flop, samples d on the rising edge of clk
* The data goes straight to the master gate, and the clock phases are sized
* so that the gate closes as the clock crosses mid-rail: the decision flips
* within a picosecond of equal arrival at tt.
.subckt pd_flop d clk q qb vdd vss

* clock phases
xpck1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnck1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpck2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnck2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* master, open while clk is low
xnmg d ckb m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpmg d ck m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmi mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmi mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpmk mk mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmk mk mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnmf mk ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmf mk ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
xnsg mb ck s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsg mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsi sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsi sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsk sk sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsk sk sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsf sk ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsf sk ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, s holds the inverse of the sampled data
xpq q s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq q s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpqb qb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqb qb sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pd_flop

.subckt phase_detector ref fb rst_n up down gear locked vdd vss

* early/late decision, q high when fb rises before ref
xearly fb ref early late vdd vss pd_flop

* mirror flip-flop, gives ref and fb the same load
xmirror ref fb mirror_q mirror_qb vdd vss pd_flop

* flag clock on the falling edge of ref, half a cycle after each decision
xflagclk ref vss vss vdd vdd flag_clk sky130_fd_sc_hd__inv_1
xfbload fb vss vss vdd vdd fb_load sky130_fd_sc_hd__inv_1

* steer flag, set by the first early
xsteerb steer vss vss vdd vdd steer_b sky130_fd_sc_hd__inv_1
xsteerd steer_b late vss vss vdd vdd steer_d sky130_fd_sc_hd__nand2_1
xsteer flag_clk steer_d rst_n vss vss vdd vdd steer sky130_fd_sc_hd__dfrtp_1

* pump direction follows the early/late flip-flop directly
* Until steer is set the pump runs toward longer delay.
xdown steer late vss vss vdd vdd down sky130_fd_sc_hd__nand2_1
xup early steer_b vss vss vdd vdd up sky130_fd_sc_hd__nor2_1

* middle flag, set by the first late after steer
xmiddleb middle vss vss vdd vdd middle_b sky130_fd_sc_hd__inv_1
xmiddled down middle_b vss vss vdd vdd middle_d sky130_fd_sc_hd__nand2_1
xmiddle flag_clk middle_d rst_n vss vss vdd vdd middle sky130_fd_sc_hd__dfrtp_1

* track flag, set by the first early after middle
xtrackb track vss vss vdd vdd track_b sky130_fd_sc_hd__inv_1
xtracke middle early vss vss vdd vdd track_e sky130_fd_sc_hd__nand2_1
xtrackd track_b track_e vss vss vdd vdd track_d sky130_fd_sc_hd__nand2_1
xtrack flag_clk track_d rst_n vss vss vdd vdd track sky130_fd_sc_hd__dfrtp_1

* one flag clock in four, a two-stage twisted ring
xringa flag_clk ring_b_n rst_n vss vss vdd vdd ring_a sky130_fd_sc_hd__dfrtp_1
xringb flag_clk ring_a rst_n vss vss vdd vdd ring_b sky130_fd_sc_hd__dfrtp_1
xringbn ring_b vss vss vdd vdd ring_b_n sky130_fd_sc_hd__inv_1
xslot ring_a ring_b_n vss vss vdd vdd slot_b sky130_fd_sc_hd__nand2_1

* gear: acquisition current until middle, then in one cycle of four, then tracking
* The middle gear takes out the overshoot that the acquisition current leaves
* behind the loop latency, at a quarter of the acquisition rate.
xhold middle slot_b vss vss vdd vdd hold_b sky130_fd_sc_hd__nand2_1
xgear track_b hold_b vss vss vdd vdd gear sky130_fd_sc_hd__nand2_1

* lock flag, two flag clocks after the pump entered tracking
xlock1 flag_clk track rst_n vss vss vdd vdd lock1 sky130_fd_sc_hd__dfrtp_1
xlock2 flag_clk lock1 rst_n vss vss vdd vdd locked sky130_fd_sc_hd__dfrtp_1
.ends phase_detector
