* phase_detector: rising-edge arbiter, decision latch, start-up and gear flags, lock flag

* One half of the arbiter. Its output falls when its own input rises while the other
* half's output is still high, and it stays low until both inputs are low again, so a
* falling input never hands the decision over to the other side.
.subckt pd_arbiter_half own other out opposite first vdd vss

* decision path
* sets the flip point: 4 um for about 7 mV of threshold sigma on the buffer's edge
xndecide out own x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pull-down, fully on until the other side wins; as wide as xndecide so that it does not limit it
xncross x opposite vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pull-up, 1 um to restore out once the other side has won
* Near the flip point both outputs sag to about 0.7 V, near the nfet threshold at ss,
* 1.62 V and -40 C, so the arbiter settles there with a time constant near 380 ps.
* A wider pfet lifts that level a little but loads the inputs and adds offset.
xpcross out opposite vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold while the other input is still high
* minimum, off during a decision and then only holds a low node
xnhold out other y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, in series with xnhold
xnheld y held x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset once both inputs are low
* 1 um, weak against xndecide so that it hardly moves the flip point; with xpother it
* resets out in 0.7 ns at tt and 1.1 ns at ss, 1.62 V and -40 C, inside the half period
xpreset z own vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, keeps the reset off while the other input is high
xpother out other z vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, bypasses xpother while out is high
xpheld out held z vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* held is high while out is low
* minimum, drives two minimum gates and nothing timed
xpinv held out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, as xpinv
xninv held out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, first is high once this side has won
* The latch gate behind it loads it by an amount that depends on the latch state, so
* out itself never sees the latch.
* 1 um pfet, a rising edge of about 60 ps into the latch at ss, 1.62 V and -40 C
xpfirst first out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, pulls first low while the inputs are low
xnfirst first out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates, a half about 6 um across
cwx x vss 0.3f
cwy y vss 0.2f
cwz z vss 0.2f
cwheld held vss 0.3f
.ends pd_arbiter_half

* One gate of the decision latch, a NOR of standard-threshold devices. The kit's
* gates pull up through high-threshold pfets, and at ss, 1.62 V and -40 C a kit NOR
* took about 400 ps to set the latch.
.subckt pd_latch_gate clear other out vdd vss
* 2 um each, the two in series set the latch in about 140 ps at ss, 1.62 V and -40 C
xpclear n clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpother out other n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um, pulls out low against the other gate's pfet stack
xnclear out clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xnclear
xnother out other vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwn n vss 0.2f
.ends pd_latch_gate

.subckt phase_detector ref fb rst_n up down gear locked vdd vss

* arbiter, ref_first_b falls when ref rises first and fb_first_b when fb does
xarbref ref fb ref_first_b fb_first_b ref_first vdd vss pd_arbiter_half
xarbfb fb ref fb_first_b ref_first_b fb_first vdd vss pd_arbiter_half

* decision latch, early when fb rose first
xearly ref_first late early vdd vss pd_latch_gate
xlate fb_first early late vdd vss pd_latch_gate

* flag clock on the falling edge of ref, half a cycle after each decision
* ref and fb each drive one inverter into one inverter, so the flag clock's heavy load
* stays off the inputs and both inputs see the same load.
xrefload ref vss vss vdd vdd ref_load sky130_fd_sc_hd__inv_1
xrefbuffer ref_load vss vss vdd vdd ref_buffered sky130_fd_sc_hd__inv_1
xflagclk ref_buffered vss vss vdd vdd flag_clk sky130_fd_sc_hd__inv_1
xfbload fb vss vss vdd vdd fb_load sky130_fd_sc_hd__inv_1
xfbbuffer fb_load vss vss vdd vdd fb_buffered sky130_fd_sc_hd__inv_1
xfbdummy fb_buffered vss vss vdd vdd fb_dummy sky130_fd_sc_hd__inv_1

* steer flag, set by the first early
xsteerb steer vss vss vdd vdd steer_b sky130_fd_sc_hd__inv_1
xsteerd steer_b late vss vss vdd vdd steer_d sky130_fd_sc_hd__nand2_1
xsteer flag_clk steer_d rst_n vss vss vdd vdd steer sky130_fd_sc_hd__dfrtp_1

* pump direction follows the decision latch directly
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
cwreffirst ref_first_b vss 1f
cwfbfirst fb_first_b vss 1f
cwrefload ref_load vss 0.5f
cwfbload fb_load vss 0.5f
cwrefbuffered ref_buffered vss 0.5f
cwfbbuffered fb_buffered vss 0.5f
cwreffirstn ref_first vss 0.5f
cwfbfirstn fb_first vss 0.5f
cwearly early vss 1.5f
cwlate late vss 1.5f
cwflagclk flag_clk vss 3f
cwsteer steer vss 1f
cwsteerb steer_b vss 0.5f
cwsteerd steer_d vss 0.5f
cwmiddle middle vss 1f
cwmiddleb middle_b vss 0.5f
cwmiddled middle_d vss 0.5f
cwtrack track vss 1f
cwtrackb track_b vss 1f
cwtracke track_e vss 0.5f
cwtrackd track_d vss 0.5f
cwringa ring_a vss 1f
cwringb ring_b vss 0.5f
cwringbn ring_b_n vss 1f
cwslot slot_b vss 1f
cwholdb hold_b vss 0.5f
cwlock1 lock1 vss 0.5f
cwup up vss 2f
cwdown down vss 2f
cwgear gear vss 2f
.ends phase_detector
