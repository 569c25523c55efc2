* hit_oscillator: five current-starved stages, four rates, stopped at zero current
.subckt hit_oscillator enable select0 select1 iosc out vdd vss

* enable
* minimum inverter, it only drives switch gates
xmen_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmen_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode for the 10 uA iosc sink
* Wide and short because a w=3 l=2 pfet needs 1.45 V of gate drive at
* 10 uA, which leaves the sink no headroom at 1.62 V.
xmref bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* reference switch, 1 um so its drop at 10 uA stays under 20 mV
xmref_on bias_p enable iosc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the diode gate high when stopped, minimum
xmref_off bias_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit current, 2 uA (1.6/8 of the reference)
* 1.6/8 of the reference width, for 2 uA
xmunit_p bias_unit bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmunit_n bias_unit bias_unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the unit diode off when stopped, minimum
xmunit_off bias_unit enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* setting legs, 1 + 2 select0 + 4 select1 units
* The switches sit at the sources so that they see the full gate drive. At the
* drain their source would ride at the bias level and starve the leg at 1.62 V.
* legs of 1, 2 and 4 units at l = 0.5 like the unit diode, so the ratios hold over corners
xmleg1 bias_p2 bias_unit leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source switches, half the leg width, always in deep triode
xmleg1_on leg1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmleg2 bias_p2 bias_unit leg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmleg2_on leg2 select0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmleg4 bias_p2 bias_unit leg4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmleg4_on leg4 select1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage bias, both sides 1:1 with the legs' sum
* stage bias: 4 um pfet and 2 um nfet diodes, the ring's starving sizes, so each stage carries the leg sum
xmdiode_p bias_p2 bias_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmirror_p bias_n bias_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdiode_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias off when stopped
* off devices, minimum, they only hold the gates at the rails
xmbias_p2_off bias_p2 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbias_n_off bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring
* Starving and switching devices alike are 4 um pfet and 2 um nfet, pfet twice the nfet for
* equal rise and fall.
* The inverters are l=0.5 so that their gates, not the wiring, set most of the
* node capacitance. With the current fixed by the 10 uA reference, the rate then
* stays within 4 % over tt, ss and ff.
xmsp1 rail_p1 bias_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmip1 ring1 ring5 rail_p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin1 ring1 ring5 rail_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn1 rail_n1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmsp2 rail_p2 bias_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmip2 ring2 ring1 rail_p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin2 ring2 ring1 rail_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn2 rail_n2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmsp3 rail_p3 bias_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmip3 ring3 ring2 rail_p3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin3 ring3 ring2 rail_n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn3 rail_n3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmsp4 rail_p4 bias_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmip4 ring4 ring3 rail_p4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin4 ring4 ring3 rail_n4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn4 rail_n4 bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmsp5 rail_p5 bias_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmip5 ring5 ring4 rail_p5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin5 ring5 ring4 rail_n5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn5 rail_n5 bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stopped state
* Nodes are held at alternate levels with ring5 high against its input, so
* stage 5 fires first on enable and out starts low with a rising edge.
* hold devices, minimum, since the stages are off while they hold
xmhold1 ring1 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhold2 ring2 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhold3 ring3 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhold4 ring4 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhold5 ring5 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, long first stage to limit crowbar on slow ring edges
xmon1 buffer1 ring5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop1 buffer1 ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second and third stages taper by two into the divider's input
xmon2 buffer2 buffer1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmop2 buffer2 buffer1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon3 out buffer2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop3 out buffer2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire
cw_ring1 ring1 vss 2f
cw_ring2 ring2 vss 2f
cw_ring3 ring3 vss 2f
cw_ring4 ring4 vss 2f
cw_ring5 ring5 vss 2f
cw_bias_p2 bias_p2 vss 5f
cw_bias_n bias_n vss 5f
cw_out out vss 10f
.ends hit_oscillator
