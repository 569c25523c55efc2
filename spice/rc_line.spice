* rc_line: hit driver, launch resistor, seven poly segments, switched MIM banks and tap buffers
.subckt rc_line hit
+ c1_0 c1_1 c1_2 c1_3 c1_4
+ c2_0 c2_1 c2_2 c2_3 c2_4
+ c3_0 c3_1 c3_2 c3_3 c3_4
+ c4_0 c4_1 c4_2 c4_3 c4_4
+ c5_0 c5_1 c5_2 c5_3 c5_4
+ c6_0 c6_1 c6_2 c6_3 c6_4
+ c7_0 c7_1 c7_2 c7_3 c7_4
+ copy0 copy1 copy2 copy3 copy4 copy5 copy6 copy7
+ vdd vss

* The line is one poly bar. Between two segment bodies lies 0.4 um of plain poly, the tap, whose
* contacts sit on a side stub and carry only that tap's own charge, so no contact is in series
* with a segment. The tap poly is in each segment's r, at the kit's poly sheet and narrowing.
.param tap_poly_narrow = {0.4*sw_rp1/(1.25 - 1e6*(4*sw_polycd - poly_dw))}
.param tap_poly_wide = {0.4*sw_rp1/(2.5 - 1e6*(4*sw_polycd - poly_dw))}

* hit driver, fanout about 3 a stage
* hit selector's inverter drives it
xmdn1 drive1 hit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nfet, for equal edges
xmdp1 drive1 hit vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* fanout 3
xmdn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* twice the nfet, for equal edges
xmdp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* fanout 3
xmdn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* twice the nfet, for equal edges
xmdp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* about 100 ohm, well under the launch resistor
xmdn4 launch drive3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* twice the nfet, for equal edges
xmdp4 launch drive3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* launch resistor
* It gives tap 0 an edge already shaped by poly, so every tap buffer sees much the same slew
* and the buffers add no corner-dependent tilt; without it the first spacing ran 30 % long at
* ss and 20 % short at ff. It is kept short all the same, because it slows every tap's edge
* and the tap buffers' offsets then cost more time. Its driver end is the line's only contact
* head: 10 licons.
* about 0.25 kohm, 0.87 times segment 7, cut with the segments below
xr0 launch tap0 sky130_fd_pr__res_generic_po w=1 l=5.24 r={rcp1/10}

* segments
* Lengths were fitted on the extracted line for the least tilt of spacing at each corner's own
* trim code over tt, ss and ff together; bank k moves only the spacings up to k, so the far
* segments carry the most resistance.
* Every segment has 0.6 of the resistance it had with 4 fF units. The 8 fF units raise the
* banks' on/off ratio, and the lower resistance spends it on range about the trim code: span_min
* drops well below its limit at ss while span_max stays well above its own at ff.
* Segments 1 to 5 are 2.5 um wide and 6 and 7 are 1.25 um wide. Poly mismatch goes with the
* square root of the area, so the segments were widened by a quarter as they were cut and
* keep 0.8 to 0.93 of the area they had at 2 um and 1 um.
xr1 tap0 tap1 sky130_fd_pr__res_generic_po w=2.5 l=2.54 r={tap_poly_wide}
xr2 tap1 tap2 sky130_fd_pr__res_generic_po w=2.5 l=3.55 r={tap_poly_wide}
xr3 tap2 tap3 sky130_fd_pr__res_generic_po w=2.5 l=4.07 r={tap_poly_wide}
xr4 tap3 tap4 sky130_fd_pr__res_generic_po w=2.5 l=5.44 r={tap_poly_wide}
xr5 tap4 tap5 sky130_fd_pr__res_generic_po w=2.5 l=7.01 r={tap_poly_wide}
xr6 tap5 tap6 sky130_fd_pr__res_generic_po w=1.25 l=5.52 r={tap_poly_narrow}
xr7 tap6 tap7 sky130_fd_pr__res_generic_po w=1.25 l=7.55 r={tap_poly_narrow}

* banks, tap 0 a dummy held off so that the launch resistor sees the same tap load
xbank0 tap0 vss vss vss vss vss vss rc_line_bank
xbank1 tap1 c1_0 c1_1 c1_2 c1_3 c1_4 vss rc_line_bank
xbank2 tap2 c2_0 c2_1 c2_2 c2_3 c2_4 vss rc_line_bank
xbank3 tap3 c3_0 c3_1 c3_2 c3_3 c3_4 vss rc_line_bank
xbank4 tap4 c4_0 c4_1 c4_2 c4_3 c4_4 vss rc_line_bank
xbank5 tap5 c5_0 c5_1 c5_2 c5_3 c5_4 vss rc_line_bank
xbank6 tap6 c6_0 c6_1 c6_2 c6_3 c6_4 vss rc_line_bank
xbank7 tap7 c7_0 c7_1 c7_2 c7_3 c7_4 vss rc_line_bank

* tap buffers
xbuffer0 tap0 copy0 vdd vss rc_line_buffer
xbuffer1 tap1 copy1 vdd vss rc_line_buffer
xbuffer2 tap2 copy2 vdd vss rc_line_buffer
xbuffer3 tap3 copy3 vdd vss rc_line_buffer
xbuffer4 tap4 copy4 vdd vss rc_line_buffer
xbuffer5 tap5 copy5 vdd vss rc_line_buffer
xbuffer6 tap6 copy6 vdd vss rc_line_buffer
xbuffer7 tap7 copy7 vdd vss rc_line_buffer
.ends rc_line

* bank: bit i is 2^i separate 8 fF units and one switch 2^i x 0.42 um wide
* Switch widths scale with the capacitance, so every bit has the same on-state time constant
* (about 20 ps at tt) and the weights stay binary at every corner. The switches were not widened
* with the units: their drains sit on the bottom node, which an off bit hangs on its tap in
* series with its MIM. The 1.8 um unit is painted within the kit's capm rules; Magic's
* generator stops at 2 um.
.subckt rc_line_bank tap b0 b1 b2 b3 b4 vss

* bit 0
* 8 fF. An off bit still loads its tap with about its bottom node's 3 to 20 fF, which
* hardly grows with the unit, so the larger unit raises the on/off ratio. A code then moves
* bank 7's own spacing by 3 ps at ff to 6 ps at ss.
xc0_0 tap bottom0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* minimum width
xm0 bottom0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xc1_0 tap bottom1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc1_1 tap bottom1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* 2 times bit 0
xm1 bottom1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2
xc2_0 tap bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc2_1 tap bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc2_2 tap bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc2_3 tap bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* 4 times bit 0
xm2 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 3
xc3_0 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc3_1 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc3_2 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc3_3 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc3_4 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc3_5 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc3_6 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc3_7 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* 8 times bit 0
xm3 bottom3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* bit 4
xc4_0 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_1 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_2 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_3 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_4 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_5 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_6 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_7 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_8 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_9 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_10 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_11 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_12 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_13 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_14 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xc4_15 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* 16 times bit 0
xm4 bottom4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
.ends rc_line_bank

* tap buffer, four stages tapering up by about 3
.subckt rc_line_buffer tap copy vdd vss
* A tap takes 0.19 to 0.49 ns from 10 to 50 % at the trim code, so every mV of threshold
* offset here costs 0.25 to 0.7 ps. Long channels give the area for matching, and the nfet is made
* much stronger than the pfet: the rising edge then trips near the nfet's threshold alone, low
* on the tap edge where it is steepest. Its gate is fixed load on the tap, which the banks'
* on/off ratio pays for, so it is no larger.
* two fingers of 1.8, the widest that fit under the strip's gate bar
xmn1 stage1 tap vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.3 ad=0.522 as=1.044 pd=4.18 ps=8.36
* two fingers of 0.42, only to reset the stage between hits
xmp1 stage1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* small, so that the first stage's falling edge stays sharp
xmn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* twice the nfet
xmp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* fanout 3
xmn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the nfet
xmp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fanout 3 into nine latch clock inputs and the copy wire
xmn4 copy stage3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* twice the nfet
xmp4 copy stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends rc_line_buffer
