* delay_line: dummy cell, cells 1 to 8, dummy load, tap and detector buffers

* half cell: starved inverter, sharpening inverter, driving inverter
* A cell is two half cells, so a rising edge is starved once by the nfet and once
* by the pfet and the duty cycle holds along the line. No gate of small area sees
* the starved node: only the sharpening inverter, sized for matching, does.
.subckt half_cell in out vbn vbp vdd vss

* starved inverter, switches on the output side
* 4.5 um2, 25 uA at lock at tt; long for matching, W/L 8 for the 70 uA of the short edge at ss, 1.62 V, -40 C
xpstarve np vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.3 um2, switch in triode; wide for matching against the 100 ps input edge and a small drop at ss
xpswitch slow in np vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.15 um2, switch in triode; 1 um wide, since at 0.42 um its threshold sigma was 44 mV
xnswitch slow in nn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3 um2, 25 uA at lock at tt; 2.5 mV threshold sigma, about 2 ps of cell delay
xnstarve nn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sharpening inverter on the starved node
* Short L for gain, so that the output leaves the trip point quickly. At L = 0.3 um
* it tripped near 0.45 V, where the starving nfet is in triode.
* 0.3 um2, with xnsharp a trip point sigma of about 10 mV, 2 ps against the starved ramp
xpsharp sharp slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.15 um2, half of xpsharp for a mid-rail trip point
xnsharp sharp slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driving inverter, sees a sharp edge
* for the cell output, next switches plus tap and detector buffer inputs, about 14 fF
xpdrive out sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of xpdrive, equal rise and fall
xndrive out sharp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimates, a half cell about 8 um long
cwnp np vss 0.3f
cwnn nn vss 0.3f
cslow slow vss 1f
csharp sharp vss 0.5f
.ends half_cell

* delay cell, two half cells
.subckt delay_cell in out vbn vbp vdd vss
xfirst in mid vbn vbp vdd vss half_cell
xsecond mid out vbn vbp vdd vss half_cell
* wire estimate between the half cells
cwire mid vss 1f
.ends delay_cell

* tap buffer, drives eight latch inputs and the tap wire
.subckt tap_buffer in out vdd vss
* input pair sees the cell's 80 ps edge
* 0.3 um2, twice xnin for a mid-rail threshold
xpin mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um keeps the buffer's delay sigma near 2 ps
xnin mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output pair for about 25 fF of latch gates and wire
* fanout of about 3 from the input pair
xpout out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of xpout, equal rise and fall
xnout out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wire estimate between the stages
cwmid mid vss 0.5f
.ends tap_buffer

* detector buffer, one of the matched pair for pd_ref and pd_fb
.subckt pd_buffer in out vdd vss
* input pair equal to the tap buffer's, so every cell output carries the same load
xpin mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnin mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output pair as the tap buffer's, though the detector loads it with only about 14 fF
* Its delay spread falls with the load it sees against its drive, and the 1/0.5 um pair of the
* first cut gave the pair of buffers 2.8 ps of skew sigma, most of the detector's offset.
xpout out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnout out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends pd_buffer

.subckt delay_line in vbn vbp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 pd_ref pd_fb vdd vss

* dummy cell, gives cell 1 a real input edge
xdummy in c0 vbn vbp vdd vss delay_cell
xtap0 c0 tap0 vdd vss tap_buffer
* dummy load on tap 0 like that of taps 1 to 8, eight latch inputs with their drains high and
* tails off and about 32 fF of wire
* Without it cell 1 drives a buffer with no Miller load while cells 2 to 8 drive loaded ones,
* and the interval from tap 8 to the next tap 1 came out 54 ps long at tt.
xtap0_load vdd tap0 tap0_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail of the dummy inputs, held off
xtap0_tail tap0_tail vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um square MIM, close to the 32 fF of tap wire on taps 1 to 8
xtap0_wire tap0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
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

* dummy load after cell 8, one half cell
xload c8 c9 vbn vbp vdd vss half_cell

* wire estimates, each cell output and the bias lines along the row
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
cwbn vbn vss 20f
cwbp vbp vss 20f
.ends delay_line
