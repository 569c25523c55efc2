* delay_bias: vctrl to starving current, on top of the floor from ifloor
.subckt delay_bias vctrl ifloor vbn vbp vdd vss

* floor reference, 10 uA from the bias mirror
* long device for matching to xpref; 4 um2
xpfloor ifloor ifloor vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference, 5 uA
* half of xpfloor; the nmos side is a long 2 um2 diode that the legs below scale from
xpref nref ifloor vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor leg into the summing diode, 5.5 uA, so about 11 uA a starving device
* Sets the long edge: 4.4 ns or more where it is shortest, at 1.62 V and 105 C.
xnfloor vbp nref vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* control leg, held to 50 uA at the short-delay end by xnlimit
* Below the limit xnlimit sits in triode and degenerates xnctrl. W/L 12 lets the leg
* reach its limit at ss, 1.62 V, -40 C with vctrl 0.5 V under the rail.
xnctrl vbp vctrl nctrl vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* ten times xnref
xnlimit nctrl nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* summing diode, half the cells' pfet, so each starving pfet carries twice its current
* The 21 starving pfets hang about 0.8 pF on vbp; at the 14 uA of lock at tt the
* diode settles it in about 9 ns, two loop cycles.
xpsum vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nmos bias at half the cell current
* xpmirror copies xpsum; xndiode is half the cells' starving nfet, so the nfet and
* pfet starving currents are equal and the rising and falling edges match
xpmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimates, reference and control gates across the bias area
cwnref nref vss 10f
cwnctrl nctrl vss 5f
cwvctrl vctrl vss 10f
.ends delay_bias
