* hit_select: hit source select, divide-by-four for calibration, one-shot hit gate, overrun
.subckt hit_select hit_in osc calibrate arm hit overrun vdd vss

* oscillator divided by four, ripple counter held in reset unless calibrating
xdiv1 osc div1_b calibrate vss vss vdd vdd div1 sky130_fd_sc_hd__dfrtp_1
xdiv1i div1 vss vss vdd vdd div1_b sky130_fd_sc_hd__inv_1
xdiv2 div1_b div2_b calibrate vss vss vdd vdd div2 sky130_fd_sc_hd__dfrtp_1
xdiv2i div2 vss vss vdd vdd div2_b sky130_fd_sc_hd__inv_1

* source select, both sources through the same last gate
xcali calibrate vss vss vdd vdd calibrate_b sky130_fd_sc_hd__inv_1
xselo div2 calibrate vss vss vdd vdd pick_osc_b sky130_fd_sc_hd__nand2_1
xselh hit_in calibrate_b vss vss vdd vdd pick_hit_b sky130_fd_sc_hd__nand2_1
xsrc pick_osc_b pick_hit_b vss vss vdd vdd source sky130_fd_sc_hd__nand2_1

* hit gate: the first rising edge after arm rises sets it, and arm low resets it
xgate source vdd arm vss vss vdd vdd fired sky130_fd_sc_hd__dfrtp_1

* overrun: an edge while fired or while arm is low
xfiredi fired vss vss vdd vdd fired_b sky130_fd_sc_hd__inv_1
xdis arm fired_b vss vss vdd vdd disarmed sky130_fd_sc_hd__nand2_1
xover source disarmed over_clear_b vss vss vdd vdd overrun sky130_fd_sc_hd__dfrtp_1

* Overrun is cleared by a pulse on the falling edge of arm, not by arm low, so an edge that
* comes while arm is low still counts. Six inverters give a pulse of about 200 ps.
xarmi arm vss vss vdd vdd arm_b sky130_fd_sc_hd__inv_1
xdl1 arm vss vss vdd vdd late1 sky130_fd_sc_hd__inv_1
xdl2 late1 vss vss vdd vdd late2 sky130_fd_sc_hd__inv_1
xdl3 late2 vss vss vdd vdd late3 sky130_fd_sc_hd__inv_1
xdl4 late3 vss vss vdd vdd late4 sky130_fd_sc_hd__inv_1
xdl5 late4 vss vss vdd vdd late5 sky130_fd_sc_hd__inv_1
xdl6 late5 vss vss vdd vdd arm_late sky130_fd_sc_hd__inv_1
xclr arm_b arm_late vss vss vdd vdd over_clear_b sky130_fd_sc_hd__nand2_1

* output driver into the line
* first stage light on the gate's output; the second three times wider to drive the line driver's 1.7 um input
xbn1 hit_b fired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 hit_b fired vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 hit hit_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbp2 hit hit_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire, gate to driver and overrun to the logic
cw_fired fired vss 3f
cw_overrun overrun vss 6f
.ends hit_select
