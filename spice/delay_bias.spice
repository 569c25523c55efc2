* delay_bias: vctrl to starving current, on top of the floor from ifloor
.subckt delay_bias vctrl ifloor vbn vbp vdd vss

* floor reference, 10 uA from the bias mirror
* long device for matching to xpref; 4 um2
xpfloor ifloor ifloor vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference, 5 uA
* half of xpfloor, long for matching
xpref nref ifloor vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um2 diode that the floor and limit legs scale from
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor leg, 11 uA into the summing diode and so 11 uA a starving device
* Sets the long edge: 4.4 ns or more where it is shortest, at 1.62 V and 105 C.
xnfloor vbp nref vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38

* control leg, held to 100 uA at the short-delay end by xnlimit
* Below the limit xnlimit sits in triode and degenerates xnctrl. W/L 24 still gives
* the leg about 56 uA at ss, 1.62 V, -40 C with vctrl 0.5 V under the rail.
xnctrl vbp vctrl nctrl vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
* twenty times xnref
xnlimit nctrl nref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* summing diode, the size of a cell's starving pfet, so every starving device
* carries the diode's current
* The 21 starving pfets hang about 0.8 pF on vbp. At half this size the diode
* settled vbp in about two loop cycles and the loop overshot by 1.2 ns after
* acquisition; at full size it settles within a cycle.
xpsum vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58

* nmos bias at the cell current
* copy of xpsum
xpmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the size of a cell's starving nfet, so the rising and falling edges are starved alike
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates, reference and control gates across the bias area, bias
* lines up to the row
cwifloor ifloor vss 5f
cwnref nref vss 10f
cwnctrl nctrl vss 5f
cwvctrl vctrl vss 10f
cwvbp vbp vss 5f
cwvbn vbn vss 5f
.ends delay_bias
