* charge_pump: cascoded up and down sources, two gears, loop capacitor, reset
.subckt charge_pump up down gear rst_n ipump vctrl vdd vss

* pmos reference, 10 uA from the bias mirror
xpref ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference, 2.5 uA
xpnref nref ipump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate biases, long diodes at 2.5 uA
xpcasb pcas nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcasd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncasb ncas ipump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncasd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* tracking up source, about 0.45 uA, a step of 1 to 2 ps of line delay a cycle
* The switch sits on the source side so that the cascode shields vctrl from it.
xputs putsw ipump vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xputw putc up_off putsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xputc vctrl pcas putc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* acquisition up source, about 30 uA, some 65 times tracking
xpuas puasw ipump vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpuaw puac up_acq_off puasw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuac vctrl pcas puac vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tracking down source
xndts ndtsw nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndtw ndtc down_on ndtsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndtc vctrl ncas ndtc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* acquisition down source
xndas ndasw nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xndaw ndac down_acq_on ndasw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndac vctrl ncas ndac vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset level, a scaled copy of the delay_bias control device at its limit
* current, so reset sits at the short-delay end of the V-to-I range
* transmission gate, wide so that 30 uA drops a few mV
xrsw vctrl rst_b vreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrswp vctrl rst_n vreset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xnctrl at 30/50 of its width, so 30 uA gives the current density of the 50 uA limit
xrdiode vreset vreset vrs vss sky130_fd_pr__nfet_01v8 w=14.4 l=2 ad=4.176 as=4.176 pd=29.38 ps=29.38
* 3.6 kohm, about the 0.1 V that xnlimit needs at its limit
xrres vrs vss sky130_fd_pr__res_generic_po w=1 l=75

* loop capacitor, about 9.8 pF
xcloop vctrl vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire estimates, cascode and reference gates across the pump, reset node
cwpcas pcas vss 5f
cwncas ncas vss 5f
cwnref nref vss 5f
cwipump ipump vss 10f
cwvreset vreset vss 3f
.ends charge_pump
