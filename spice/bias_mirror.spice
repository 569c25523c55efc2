* bias_mirror: 10 uA reference split into pump, floor and oscillator legs
.subckt bias_mirror ibias ipump ifloor iosc vdd vss

* reference diode, long L for output resistance and matching
* 8 um2, 4/2, gate overdrive about 0.2 V at 10 uA
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump and floor legs, 1:1 sinks sharing the diode gate
* each a copy of the diode, so the 10 uA is mirrored without a ratio error
xmpump ipump ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfloor ifloor ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* oscillator leg
* Its gate is taken through a 20 kohm poly resistor and a 2 pF MIM so that the
* ring's kickback (20-60 MHz) stays off the line the pump and floor share.
xrosc ibias gosc sky130_fd_pr__res_generic_po w=0.5 l=200
xcosc gosc vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* same size as the diode for 1:1
xmosc iosc gosc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate, gate line across the bias area
cwire ibias vss 20f
.ends bias_mirror
