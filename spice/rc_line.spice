* rc_line: hit driver, seven poly segments, switched MIM banks and tap buffers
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

* hit driver, fanout about 3 a stage
* The last stage drives about 1 pF of line at the longest code, so its
* output resistance is kept well under the first segment's 300 ohm.
xmdn1 drive1 hit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdp1 drive1 hit vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmdn2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdp2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdp3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmdn4 tap0 drive3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdp4 tap0 drive3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* segments
* Lengths were fitted in simulation for equal 62.5 ps copy spacings at common
* code 8 at tt. Elmore sizing (R_k in proportion to 1/(8-k)) leaves the first
* spacings short, because the copies are timed at half supply after a buffer.
xr1 tap0 tap1 sky130_fd_pr__res_generic_po w=1 l=5.96
xr2 tap1 tap2 sky130_fd_pr__res_generic_po w=1 l=4.69
xr3 tap2 tap3 sky130_fd_pr__res_generic_po w=1 l=4.8
xr4 tap3 tap4 sky130_fd_pr__res_generic_po w=1 l=5.6
xr5 tap4 tap5 sky130_fd_pr__res_generic_po w=1 l=7.37
xr6 tap5 tap6 sky130_fd_pr__res_generic_po w=1 l=11.37
xr7 tap6 tap7 sky130_fd_pr__res_generic_po w=1 l=24.57

* banks, tap 0 a dummy held off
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

* wire, 3 fF of routing plus half of each adjacent segment's poly to substrate
cw_tap0 tap0 vss 3.5f
cw_tap1 tap1 vss 4f
cw_tap2 tap2 vss 4f
cw_tap3 tap3 vss 4f
cw_tap4 tap4 vss 4.5f
cw_tap5 tap5 vss 5f
cw_tap6 tap6 vss 7f
cw_tap7 tap7 vss 5.5f
.ends rc_line

* bank: bit i is 2^i separate 4 fF units and one switch 2^i x 0.42 um wide
* Switch widths scale with the capacitance, so every bit has the same on-state
* time constant (about 10 ps at tt) and the weights stay binary at every corner.
.subckt rc_line_bank tap b0 b1 b2 b3 b4 vss

* bit 0
xc0_0 tap bottom0 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xm0 bottom0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xc1_0 tap bottom1 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc1_1 tap bottom1 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xm1 bottom1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2
xc2_0 tap bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc2_1 tap bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc2_2 tap bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc2_3 tap bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xm2 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 3
xc3_0 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc3_1 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc3_2 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc3_3 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc3_4 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc3_5 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc3_6 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc3_7 tap bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xm3 bottom3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* bit 4
xc4_0 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_1 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_2 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_3 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_4 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_5 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_6 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_7 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_8 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_9 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_10 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_11 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_12 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_13 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_14 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc4_15 tap bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xm4 bottom4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
.ends rc_line_bank

* tap buffer, four stages tapering up by about 3
* The first stage is minimum width because its gate adds to the fixed tap
* capacitance that sets the shortest span.
.subckt rc_line_buffer tap copy vdd vss
xmn1 stage1 tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 stage1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 copy stage3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp4 copy stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends rc_line_buffer
