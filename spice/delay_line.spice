* delay_line: dummy cell, cells 1 to 8, dummy load, tap and detector buffers

* starved inverter
* Starving devices: nfet 1.35 x 1.04 = 1.4 um2, pfet 4.5 x 0.96 = 4.3 um2.
* Long and narrow, so that at the 14 uA lock current they sit at gm/I near 7/V;
* the kit's mismatch gave 3.1 % cell sigma at gm/I of 10/V with the same areas.
.subckt starved_inverter in out vbn vbp vdd vss
xpstarve np vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.96 ad=1.305 as=1.305 pd=9.58 ps=9.58
xpswitch out in np vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnswitch out in nn vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xnstarve nn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.04 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
.ends starved_inverter

* delay cell, two starved inverters
.subckt delay_cell in out vbn vbp vdd vss
xfirst in mid vbn vbp vdd vss starved_inverter
xsecond mid out vbn vbp vdd vss starved_inverter
cwire mid vss 1f
.ends delay_cell

* tap buffer, unstarved, drives eight latch inputs and the tap wire
* The input stage is small so that the cell output sees little load.
.subckt tap_buffer in out vdd vss
xpin mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnin mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpout out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnout out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends tap_buffer

* detector buffer, one of the matched pair for pd_ref and pd_fb
* Same input stage as the tap buffer, so every cell output carries the same load.
.subckt pd_buffer in out vdd vss
xpin mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnin mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpout out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnout out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends pd_buffer

.subckt delay_line in vbn vbp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 pd_ref pd_fb vdd vss

* dummy cell, gives cell 1 a real input edge
xdummy in c0 vbn vbp vdd vss delay_cell
xtap0 c0 tap0 vdd vss tap_buffer
xpdref c0 pd_ref vdd vss pd_buffer

* cells 1 to 8
xcell1 c0 c1 vbn vbp vdd vss delay_cell
xcell2 c1 c2 vbn vbp vdd vss delay_cell
xcell3 c2 c3 vbn vbp vdd vss delay_cell
xcell4 c3 c4 vbn vbp vdd vss delay_cell
xcell5 c4 c5 vbn vbp vdd vss delay_cell
xcell6 c5 c6 vbn vbp vdd vss delay_cell
xcell7 c6 c7 vbn vbp vdd vss delay_cell
xcell8 c7 c8 vbn vbp vdd vss delay_cell

* tap buffers
xtap1 c1 tap1 vdd vss tap_buffer
xtap2 c2 tap2 vdd vss tap_buffer
xtap3 c3 tap3 vdd vss tap_buffer
xtap4 c4 tap4 vdd vss tap_buffer
xtap5 c5 tap5 vdd vss tap_buffer
xtap6 c6 tap6 vdd vss tap_buffer
xtap7 c7 tap7 vdd vss tap_buffer
xtap8 c8 tap8 vdd vss tap_buffer

* detector buffer on cell 8, and unloaded copies on cells 1 to 7 to even the load
xpdfb c8 pd_fb vdd vss pd_buffer
xpdload1 c1 pdload1 vdd vss pd_buffer
xpdload2 c2 pdload2 vdd vss pd_buffer
xpdload3 c3 pdload3 vdd vss pd_buffer
xpdload4 c4 pdload4 vdd vss pd_buffer
xpdload5 c5 pdload5 vdd vss pd_buffer
xpdload6 c6 pdload6 vdd vss pd_buffer
xpdload7 c7 pdload7 vdd vss pd_buffer

* dummy load after cell 8
xload c8 c9 vbn vbp vdd vss delay_cell

* wire estimate on each cell output
cw0 c0 vss 2f
cw1 c1 vss 2f
cw2 c2 vss 2f
cw3 c3 vss 2f
cw4 c4 vss 2f
cw5 c5 vss 2f
cw6 c6 vss 2f
cw7 c7 vss 2f
cw8 c8 vss 2f
cw9 c9 vss 2f
.ends delay_line
