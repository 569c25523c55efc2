* delay_bias: vctrl to starving current, on top of the floor from ifloor
.subckt delay_bias vctrl ifloor vbn vbp vdd vss

* floor reference, 10 uA from the bias mirror
xpfloor ifloor ifloor vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference, 5 uA
xpref nref ifloor vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor leg into the summing diode, 22 uA
xnfloor vbp nref vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=1 ad=2.552 as=2.552 pd=19.18 ps=19.18

* control leg, held to 27 uA at the short-delay end by xnlimit
* Below the limit xnlimit sits in triode and degenerates xnctrl.
xnctrl vbp vctrl nctrl vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnlimit nctrl nref vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* summing diode, twice the cells' pfet
* The 20 starving pfets hang about 0.6 pF on vbp; at twice the cell current
* the diode settles it in about 2.5 ns, well inside a loop cycle.
xpsum vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.96 ad=2.61 as=2.61 pd=18.58 ps=18.58

* nmos bias at the cell current
xpmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.96 ad=1.305 as=1.305 pd=9.58 ps=9.58
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.04 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
.ends delay_bias
