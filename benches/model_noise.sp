Sectick model: input noise of the copy and tap buffers at their switching points, and a tap's own noise

* The buffers are the schematic's devices, taken alone so that each can sit at its own
* switching point; the line's tap noise is the schematic line's.
.include model_noise.inc

vpwr vpwr 0 {vdd}

* copy path: one tap buffer of the RC line into nine latch clocks and the copy wire
vcopy_in copy_in 0 dc 0.9 ac 1
xcopy copy_in copy_out vpwr 0 rc_line_buffer
xcopy_load copy_out vpwr 0 clock_loads

* tap path: one DLL tap buffer into eight latch inputs and the tap wire
vtap_in tap_in 0 dc 0.9 ac 1
xtap tap_in tap_out vpwr 0 tap_buffer
xtap_load tap_out vpwr 0 latch_inputs

* DLL path: one delay cell biased as at lock, into the next cell and its tap buffer
ibias vpwr ibias 10u
xbias ibias ipump ifloor iosc vpwr 0 bias_mirror
cpump ipump 0 100f
cosc iosc 0 100f
vctrl vctrl 0 {vctrl}
xdelay_bias vctrl ifloor vbn vbp vpwr 0 delay_bias
vcell_in cell_in 0 dc 0.9 ac 1
xcell cell_in cell_out vbn vbp vpwr 0 delay_cell
xnext cell_out next_out vbn vbp vpwr 0 delay_cell
xnext_tap cell_out next_tap vpwr 0 tap_buffer
xnext_load next_tap vpwr 0 latch_inputs

* a tap of the line at rest, every bank at code 0 and the hit low
vhit hit 0 dc 0 ac 1
xline hit
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ line_copy0 line_copy1 line_copy2 line_copy3 line_copy4 line_copy5 line_copy6 line_copy7
+ vpwr 0 rc_line

.subckt clock_loads copy vdd vss
xn0 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa0 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb3 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa4 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb4 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa5 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb5 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa6 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb6 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa7 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb7 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa8 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb8 vdd copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_copy copy vss 25f
.ends clock_loads

.subckt latch_inputs tap vdd vss
xinput vdd tap tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire tap vss 32f
.ends latch_inputs

.control
let half = 0.5*@vpwr[dc]

* switching point of each stage, by bisection of its input level
let low = 0
let high = 2*half
alter vcopy_in dc = 0
op
let start = v(copy_out)
set start = "$&start"
setplot const
destroy all
repeat 30
  let middle = (low + high)/2
  alter vcopy_in dc = $&middle
  op
  let now = v(copy_out)
  set now = "$&now"
  setplot const
  destroy all
  if ($now > half) = ($start > half)
    let low = middle
  else
    let high = middle
  end
end
let copy_trip = (low + high)/2
alter vcopy_in dc = $&copy_trip
echo "copy_trip_v = $&copy_trip"

let low = 0
let high = 2*half
alter vtap_in dc = 0
op
let start = v(tap_out)
set start = "$&start"
setplot const
destroy all
repeat 30
  let middle = (low + high)/2
  alter vtap_in dc = $&middle
  op
  let now = v(tap_out)
  set now = "$&now"
  setplot const
  destroy all
  if ($now > half) = ($start > half)
    let low = middle
  else
    let high = middle
  end
end
let tap_trip = (low + high)/2
alter vtap_in dc = $&tap_trip
echo "tap_trip_v = $&tap_trip"

let low = 0
let high = 2*half
alter vcell_in dc = 0
op
let start = v(cell_out)
set start = "$&start"
setplot const
destroy all
repeat 30
  let middle = (low + high)/2
  alter vcell_in dc = $&middle
  op
  let now = v(cell_out)
  set now = "$&now"
  setplot const
  destroy all
  if ($now > half) = ($start > half)
    let low = middle
  else
    let high = middle
  end
end
let cell_trip = (low + high)/2
alter vcell_in dc = $&cell_trip
echo "cell_trip_v = $&cell_trip"

* input-referred noise of each stage, and the output noise of a tap at rest
noise v(copy_out) vcopy_in dec 20 1e6 1e11
setplot noise1
wrdata copy_noise.txt inoise_spectrum
setplot const
destroy all
noise v(tap_out) vtap_in dec 20 1e6 1e11
setplot noise1
wrdata tap_noise.txt inoise_spectrum
setplot const
destroy all
noise v(cell_out) vcell_in dec 20 1e6 1e11
setplot noise1
wrdata cell_noise.txt inoise_spectrum
setplot const
destroy all
noise v(xline.tap3) vhit dec 20 1e6 1e11
setplot noise1
wrdata line_noise.txt onoise_spectrum
.endc
.end
