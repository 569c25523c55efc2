* charge_pump: cascoded up and down sources, two gears, loop capacitor, reset
.subckt charge_pump up down gear rst_n ipump vctrl vdd vss

* pmos reference, 10 uA from the bias mirror
* long diode for matching, 4 um2
xpref ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference, 2.5 uA
* a quarter of xpref
xpnref nref ipump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um2 diode that the replica limit and tracking sinks scale from
xnnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate biases, long diodes at 2.5 uA
* copy of xnnref
xpcasb pcas nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long diode at 2.5 uA, sets the up cascode gate
xpcasd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xpnref
xncasb ncas ipump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long diode at 2.5 uA, sets the down cascode gate
xncasd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* acquisition current from a replica of the delay_bias control leg
* The line's delay gain near lock is over ten times its gain near the short
* edge, so a fixed acquisition current either crawls from reset or overshoots
* lock by a nanosecond. Half the control leg's current keeps the step between
* about 40 and 100 ps a cycle from 2.4 ns to lock at tt, and the replica
* follows the control leg over the corners.
* a quarter of xnctrl
xnrep prep vctrl nreps vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* a quarter of xnlimit, the same current density from the pump's own nref
xnreplim nreps nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 1 uA, so that acquisition does not stop where the control leg is off
xnrepmin prep nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* offset taken off the replica after reset, about 2.5 uA
* Near lock a whole acquisition cycle moved the line by 80 to 130 ps at ff, and
* the middle gear leaves up to one such step for the tracking current to remove.
* The offset halves the acquisition current at lock at ff and tt and barely
* changes it near the short edge. It is off during reset so that vctrl still
* rises from zero at power-up.
xpoff poffsw ipump vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* switch, open while rst_b is high
xpoffsw prep rst_b poffsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode that the up source mirrors at two to one
xprep prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of xprep into the down side
xpnrep nrepd prep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode that the down source mirrors at two to one
xnrepd nrepd nrepd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch control
* Reset forces the acquisition up source on and the down sources off, so that
* vctrl is pulled quickly onto the reset diode below.
xrstb rst_n vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
xupon up rst_b vss vss vdd vdd up_off sky130_fd_sc_hd__nor2_1
xupon2 up_off vss vss vdd vdd up_on sky130_fd_sc_hd__inv_1
xdownb down vss vss vdd vdd down_b sky130_fd_sc_hd__inv_1
xdnon down_b rst_b vss vss vdd vdd down_on sky130_fd_sc_hd__nor2_1
xacq gear rst_n vss vss vdd vdd acq sky130_fd_sc_hd__nand2_1
xupacq up_on acq vss vss vdd vdd up_acq_off sky130_fd_sc_hd__nand2_1
xdnacq1 down_on acq vss vss vdd vdd down_acq_off sky130_fd_sc_hd__nand2_1
xdnacq2 down_acq_off vss vss vdd vdd down_acq_on sky130_fd_sc_hd__inv_1

* tracking current from a sixteenth-size replica of the delay_bias control leg
* The line's delay gain at lock is 25 ps/mV at ff against 11 to 15 ps/mV at ss, so
* a fixed tracking current steps ff twice as far. The control leg carries more
* current at the slow corners, and its replica gives them a larger share.
* a sixteenth of xnctrl
xntrep trep vctrl ntreps vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* a sixteenth of xnlimit, at its current density from the pump's own nref
xntreplim ntreps nref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* about 0.3 uA, so that tracking never stops where the replica is off
xntfloor trep nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode that the tracking sources mirror, about 1 uA at lock at tt
xptrep trep trep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of xptrep into the down side
xpntrep ntrepd trep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode that the tracking down source mirrors
xntrepd ntrepd ntrepd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tracking up source, about 0.34 uA at lock at ff, a step near 3.5 ps
* The switch sits on the source side so that the cascode shields vctrl from it.
* 1.2/4 against the 2/2 diode; at 0.5 um wide its narrow-width threshold made it twice the down source
xputs putsw trep vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
* minimum switch, its charge stays off vctrl
xputw putc up_off putsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum cascode, long enough for output resistance
xputc vctrl pcas putc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* acquisition up source, twice the replica current, about 10 uA at lock and 34 uA at reset at tt
* twice xprep
xpuas puasw prep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide so that 45 uA at ff drops under 50 mV
xpuaw puac up_acq_off puasw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide for its current at a short L
xpuac vctrl pcas puac vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tracking down source
* 1.2/4 against xntrepd, as xputs
xndts ndtsw ntrepd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
* minimum switch
xndtw ndtc down_on ndtsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum cascode
xndtc vctrl ncas ndtc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* acquisition down source, twice the replica current
* twice xnrepd
xndas ndasw nrepd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch, half the width of the pmos one for the same drop
xndaw ndac down_acq_on ndasw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode
xndac vctrl ncas ndac vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset level, a diode that sinks the saturated acquisition up current just
* above the knee of the V-to-I curve, so reset sits at the short-delay end
* The switch is on the diode's source, near ground. A transmission gate on vctrl
* had no gate drive at mid-rail at ss, 1.62 V, -40 C, and reset sat at 1.19 V.
* a quarter of xnctrl's width at L = 2, so it tracks the knee over the corners
xrdiode vctrl vctrl vrsw vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wide, a few mV at 45 uA
xrsw vrsw rst_b vrs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4.3 kohm, places reset 20 to 100 mV above the knee at ss, tt and ff
xrres vrs vss sky130_fd_pr__res_generic_po w=1 l=90

* loop capacitor, about 9.8 pF
xcloop vctrl vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire estimates, cascode and reference gates across the pump, reset path,
* replica gates and the loop capacitor's strap
cwpcas pcas vss 5f
cwncas ncas vss 5f
cwnref nref vss 5f
cwipump ipump vss 10f
cwprep prep vss 5f
cwpoffsw poffsw vss 1f
cwnrepd nrepd vss 5f
cwnreps nreps vss 2f
cwtrep trep vss 5f
cwntrepd ntrepd vss 5f
cwntreps ntreps vss 2f
cwvrsw vrsw vss 3f
cwvrs vrs vss 2f
cwvctrl vctrl vss 10f
.ends charge_pump
