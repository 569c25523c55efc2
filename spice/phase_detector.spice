* phase_detector: balanced flip-flop pair, start-up and gear flags, lock flag

* early/late flip-flop, samples d on the rising edge of clk
* The data and the clock each pass one equal inverter, so a rising d and a
* rising clk reach the master through matched stages. The master gate closes
* two clock stages later, which is about the time the master node takes to
* pass the trip point, so the decision flips near equal arrival.
.subckt pd_flop d clk q qb vdd vss

* data and clock first stages, equal
* pulls dn back up on falling d, off the decision; as wide as the nfet for a mid-rail threshold
xpd1 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* falls dn on rising d: 2 um for 11 mV threshold sigma
xnd1 dn d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xpd1, equal input load on pd_ref and pd_fb
xpck1 c1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xnd1
xnck1 c1 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock phases, two stages of delay to the master gate
* rises c2, sets the delay to ckb
xpck2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* falling c2 is off the decision
xnck2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rising ckb is off the decision
xpck3 ckb c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* falls ckb fast through the master gate threshold
xnck3 ckb c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rises ck, closes the master pfet and opens the feedback
xpck4 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* falling ck is off the decision
xnck4 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* late phase for the master feedback pfet
* light, only the feedback and nothing timed
xpck5 ckd ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* light
xnck5 ckd ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* master, open while clk is low
* passes falling dn, decision device: 1 um keeps the load on dn low
xnmg dn ckb m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restores m high while open
xpmg dn ck m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trip point of the master: 2 um x 0.3 um for 11 mV sigma
xpmi mb m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trip point of the master: 2 um x 0.3 um for 6 mV sigma
xnmi mb m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak keeper, long so that it cannot fight the data as the gate closes
xpmk mk mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak keeper, long
xnmk mk mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback switch, minimum
xnmf mk ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback switch, minimum, on the late phase so that the keeper joins after the
* master gate is shut; with ckb here the keeper shifted the offset by several ps
xpmf mk ckd m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
* minimum for a latch off the decision
xnsg mb ck s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum for a latch off the decision
xpsg mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the slave keeper and q
xpsi sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the slave keeper and q
xnsi sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* keeper, minimum
xpsk sk sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper, minimum
xnsk sk sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback switch, minimum
xnsf sk ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback switch, minimum
xpsf sk ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, s holds the sampled data
* drives the pump and flag gates
xpq q sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the pump and flag gates
xnq q sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as q, equal load on s and sb
xpqb qb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as q
xnqb qb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates, a compact cell about 12 um across
cwdn dn vss 0.5f
cwc1 c1 vss 0.3f
cwc2 c2 vss 0.3f
cwckb ckb vss 1f
cwck ck vss 1f
cwckd ckd vss 0.5f
cwm m vss 0.5f
cwmb mb vss 0.5f
cwmk mk vss 0.3f
cws s vss 0.5f
cwsb sb vss 0.5f
cwsk sk vss 0.3f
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

* wire estimates
* The routes from the two buffers are drawn alike, so ref and fb carry equal wire.
cwref ref vss 2f
cwfb fb vss 2f
cwearly early vss 1.5f
cwlate late vss 1.5f
cwflagclk flag_clk vss 3f
cwsteer steer vss 1f
cwmiddle middle vss 1f
cwtrack track vss 1f
cwslot slot_b vss 1f
cwup up vss 2f
cwdown down vss 2f
cwgear gear vss 2f
.ends phase_detector
