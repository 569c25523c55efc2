# Sectick

Sectick is a time interpolator for SKY130 at 1.8 V. It resolves a hit to one of 64 bins of
62.5 ps against a 250 MHz reference, for the time-of-flight front end of an industrial ultrasonic
flow meter. A delay-locked loop of eight 500 ps current-starved cells gives the coarse phase. The
hit runs down a passive RC line whose eight taps are 62.5 ps apart, and each tap's copy of the hit
samples the eight DLL taps in a hit latch. The 64 latch states encode to a 6-bit code. Switched
MIM banks at the taps set the line's spacing, so no tap multiplexer is needed, and a code-density
calibration in the logic finds their codes. `doc/datasheet.md` describes the IP as its user sees
it. The architecture follows M. Mota and J. Christiansen, "A
High-Resolution Time Interpolator Based on a Delay Locked Loop and an RC Delay Line", IEEE Journal
of Solid-State Circuits, 1999, Sections II and III.

```
 ref_in ─► clock_buffer ─► delay_line (dummy, cells 1..8, tap buffers) ─ tap1..tap8 ─────┐
              │               ▲ vbn vbp              │ pd_fb                            │
              │           delay_bias ◄─ vctrl ◄─ charge_pump ◄─ up/down/gear ─┐         │
              └─────────────────── pd_ref ─► phase_detector ◄─ pd_fb ─────────┘         │
 hit_in ─► hit_select (arm, ÷4) ─► rc_line (driver, 7 segments, banks) ─ copy0..7 ─► latch_array ─► q[63:0], flag
              ▲ osc        ▲ arm ◄──────────── readout and encoder (logic) ◄────────────────┘
 hit_oscillator (5 stages, 20-60 MHz) ◄─ iosc ─ bias_mirror ◄─ ibias (10 uA) ─► pump, delay floor
```

## Results

The table and every figure below whose paragraph names no other run come from the clean-clone
`.ci/run` of commit 360c779 (empty HOME), which runs `signoff run` on `signoff/sectick.toml` and `signoff/rcline.toml`. The RC line is drawn
(`layout/rc_line.tcl`) and every rc_line figure, in the whole circuit and the model too, is
simulated on Magic's resistance and capacitance extraction of it; every other block is its
schematic. The model rows are figures of the real-number model fitted at each corner, except
tap_inl, which is measured on the extracted line at the codes that the calibration found on the
model. The table is made from that run's `values.csv` by `sectick/datasheet.py`, and
`doc/datasheet.md` carries the same one. Rows missed stand in `signoff/pending`, and
`doc/failures.rst` records the attempts behind each miss.

| row | limit | tt | ss | ff | other | unit | least margin | simulated | run |
|---|---|---|---|---|---|---|---|---|---|
| dll_lock | at most 100 | 88 | 77 | 64 |  | cycles | 12 | schematic | dll bench, clean-clone CI run of 360c779 |
| dll_phase_error | at most 20 | 3.45 | 2.019 | 1.331 |  | ps | 16.55 | schematic | dll bench, clean-clone CI run of 360c779 |
| dll_wander | at most 31.25 | 17.6 | 11.93 | 18.63 |  | ps | 12.62 | schematic | dll bench, clean-clone CI run of 360c779 |
| cell_mismatch | at most 15 |  |  |  | 6.961 (tt, sigma of 30 samples) | ps | 8.039 | schematic | dll_mismatch bench, clean-clone CI run of 360c779 |
| span_min | at most 306 | 187.6 | 243.2 | 146.9 |  | ps | 62.76 | extracted line | rcline bench, clean-clone CI run of 360c779 |
| span_max | at least 569 | 941.8 | 1456 | 619.3 |  | ps | 50.28 | extracted line | rcline bench, clean-clone CI run of 360c779 |
| ring_low | at most 20 | 12.1 | 11.94 | 12.52 |  | MHz | 7.483 | schematic | ring bench, clean-clone CI run of 360c779 |
| ring_high | at least 60 | 76.83 | 75.28 | 78.51 |  | MHz | 15.28 | schematic | ring bench, clean-clone CI run of 360c779 |
| ring_start | at most 100 | 43.91 | 45.47 | 40.84 |  | ns | 54.53 | schematic | ring bench, clean-clone CI run of 360c779 |
| function_typ | at most 1 | 0 |  |  |  | LSB | 1 | extracted line, schematic blocks | core bench, clean-clone CI run of 360c779 |
| function | at most 1 | 0 | 0 | 0 |  | LSB | 1 | extracted line, schematic blocks | core bench, clean-clone CI run of 360c779 |
| power | at most 1.5 | 1.269 |  |  |  | mW | 0.2314 | extracted line, schematic blocks | core bench, clean-clone CI run of 360c779 |
| tap_inl | at most 0.5 | 0.0593 | 0.0424 | 0.0088 |  | LSB | 0.4407 | extracted line at the codes found on the model | model bench, clean-clone CI run of 360c779 |
| rms_error | at most 0.6 |  |  |  |  | LSB | not measured | model (schematic DLL, extracted line) | model bench, clean-clone CI run of 360c779 |
| model_agreement | at most 8 | 0.77 | 2.552 | 2.31 |  | ps | 5.448 | model (schematic DLL, extracted line) | model bench, clean-clone CI run of 360c779 |
| dnl (stretch) | at most 0.5 | 0.248 | 0.2 | 0.216 |  | LSB | 0.252 | model (schematic DLL, extracted line) | model bench, clean-clone CI run of 360c779 |
| tap_inl_drift (stretch) | at most 0.5 | 0.1032 |  |  |  | LSB | 0.3968 | extracted line | drift bench, clean-clone CI run of 360c779 |
| logic_bench | at most 0 | 0 |  |  |  | failures | 0 | logic simulation | rtl bench, clean-clone CI run of 360c779 |
| logic_reset | at most 0 | 0 |  |  |  | outputs | 0 | logic simulation | rtl bench, clean-clone CI run of 360c779 |
| flow_routed | at most 0 | 0 |  |  |  | violations | 0 | routed logic | flow bench, clean-clone CI run of 360c779 |
| flow_setup | at least 0 | -9.749 |  |  |  | ns | -9.749 | routed logic | flow bench, clean-clone CI run of 360c779 |
| flow_hold | at least 0 | -0.5255 |  |  |  | ns | -0.5255 | routed logic | flow bench, clean-clone CI run of 360c779 |
| copy_states | at most 0 | 0 | 0 | 0 |  | copies | 0 | extracted line, schematic blocks | core bench, clean-clone CI run of 360c779 |
| dead_time_pair | at most 0 | 0 | 0 | 0 |  | errors | 0 | extracted line, schematic blocks | core bench, clean-clone CI run of 360c779 |
| hit_cycle | at most 0 | 0 | 0 | 0 |  | hits | 0 | extracted line, schematic blocks | core bench, clean-clone CI run of 360c779 |
| dll_lock_cold | at most 80 |  |  |  | 52 (ss temp=-40) | cycles | 28 | schematic | dll bench, clean-clone CI run of 360c779 |
| dll_short_edge_cold | at most 3.6 |  |  |  | 3.432 (ss temp=-40) | ns | 0.1681 | schematic | dll_range bench, clean-clone CI run of 360c779 |
| long_edge_swing | at least 1.45 | 1.867 | 1.7 | 2.029 |  | V | 0.2501 | schematic | dll_range bench, clean-clone CI run of 360c779 |
| long_edge_swing_hot | at least 1.45 |  |  |  | 2.026 (ff temp=105) | V | 0.5762 | schematic | dll_range bench, clean-clone CI run of 360c779 |
| tap_duty_low | at least 0.25 | 0.5026 | 0.4961 | 0.5035 |  |  | 0.2461 | schematic | dll bench, clean-clone CI run of 360c779 |
| tap_duty_high | at most 0.75 | 0.5038 | 0.5 | 0.5051 |  |  | 0.2449 | schematic | dll bench, clean-clone CI run of 360c779 |
| flag_margin | at least 4 | 23.77 | 21.02 | 25.4 |  | LSB | 17.02 | extracted line, schematic blocks | core bench, clean-clone CI run of 360c779 |
| detector_offset | at most 8 |  |  |  | -7.721, 6.256 (tt, 3sigma of 30 samples) | ps | 1.744 | schematic | pd_offset bench, clean-clone CI run of 360c779 |

In that run sectick's sign-off was SIGNOFF OPEN: 28 of its 31 rows were met, and the three open
rows stand in `signoff/pending` (rms_error, with no figure from any mismatch sample, and
flow_setup and flow_hold of the whole logic). The goal phase_error_with_offset_ps was 9.71 ps
(at most 20), and the three planted faults (two in the hit oscillator, one in the calibration
logic) were each caught by their row. rcline's sign-off was SIGNOFF PASS. The stretch rows dnl (0.20 to 0.25 LSB) and
tap_inl_drift (0.10 LSB) were met.

The DLL is a line of half-cells: a starved inverter, a static inverter that sharpens its slow
node, and a driver, so that the tap buffers and the detector see edges of about 80 ps. Tap 0,
the dummy cell's, now carries a load like the latch array's, so that cell 1 drives the same
Miller load as the others. Before that the interval from tap 8 to the next tap 1 was 523 ps in
the whole circuit at tt; with it the intervals are 494 to 504 ps (the core bench's tt run in
CI, taps timed while the hits come). The dll bench locks the DLL from reset, runs until the lock flag and then 40 more
cycles, and reads lock and wander from vctrl and the measured delay gain. The dll_range bench
holds vctrl at each compliance edge, 0.5 V inside each rail. cell_mismatch and detector_offset
are 30-sample runs at tt.

The model bench fits the model at each corner and runs the calibration logic on it in Icarus.
In CI it found its codes in 15, 12 and 20 passes at tt, ss and ff, and at those codes the
extracted line's tap INL is 0.059, 0.042 and 0.009 LSB, while the model's 64 bin edges lie
within 0.77, 2.55 and 2.31 ps rms of the transistors' (the open line's tap crossings, the
latch's decision offset, and the copy arrivals of the extracted line at the codes found). Over a
1 ps sweep of one period the calibrated model reads an rms error of 0.31, 0.30 and 0.32 LSB,
quantisation included, and a DNL of 0.25, 0.20 and 0.22 LSB (stretch row met). The drift
bench's codes found at 27 C keep the tap INL at 0.10 LSB at 57 C (stretch row met). No
fixed-seed mismatch sample gives an rms error: the extracted line's copies come out of order by
up to 90 ps there, and the calibration ends in error (see `signoff/pending` and
doc/failures.rst). The model's jitter is a 1 ps placeholder and its wander the dll bench's
figure, not yet a `.noise` estimate. One model run costs about 6 CPU minutes at tt, mostly the
line alone at 17 settings and the DLL's control point search.

The whole-circuit bench trims every tap by the calibration on the model fitted at its own corner
(hits.txt in each run's folder lists the codes), locks the
DLL alone from reset beside it, and converts codes 31 and 63, a pair inside the dead time and
one hit after it, from that locked state. In CI every hit was reported in its own cycle with no
copy-state, pair or cycle error, at a smallest flag margin of 23.8, 21.0 and 25.4 LSB at
tt, ss and ff. The codes read exactly at tt and ff; at ss all three read one
high because the hits were placed from the lock run's taps, which come 55 ps later than the
whole circuit's (34 ps at tt, 25 ps at ff), and the function row's fitted common offset absorbs that (see
the design review, M6). Power is 1.27 mW at tt (1.08 mW at ss and 1.57 mW at ff, where the
row does not apply). The bench took 29, 25 and 38 minutes beside the other runs, of
which the whole-circuit run was 17.9, 14.2 and 24.0 CPU minutes.

The logic bench (`rtl`) runs every case without a failure and the reset test of
`sectick_digital` leaves no output unknown. The stock flow routes `sectick_digital` with no
violation, but misses setup by 9.7 ns at the slow corner and hold by 0.53 ns: the calibration's
fine step and the encoder are each one long cycle (see `signoff/pending`). The readout alone,
pipelined so that each report comes two cycles later than before, closed at +0.21 ns setup and
+0.11 ns hold in its own flow run. The picture is the routed
`sectick_digital` of that CI run, drawn by `layout/render.py` from its final GDS.

![routed logic](doc/flow_layout.png)

The full sweep at ss (`make sweep CORNER=ss`) was last run at the previous landing, on a common
bank code and before tap 0's load: every hit came in its own cycle, the pair gave one report and
an overrun, codes 29 to 31 and 61 to 63 read exactly and five of fourteen read one LSB low. The
crossings (`make crossings`, doc/crossings.rst) were also run at the previous landing, where
every dll, ring, latch, span and detector row was met at all five crossings; neither has been
rerun with tap 0's load or the two-cycle-later report.

CI's time. The clean-clone run took 284.3 CPU minutes in 49.3 minutes on this machine's 8
cores, over the 200 CPU minutes and 35 minutes it may take. Summed over each bench's runs, by
the times of their files, the core bench took 92 minutes (its whole-circuit runs 18, 14 and 24
CPU minutes), the model bench's nine runs 59, the dll bench's four lock runs 44, the
dll_mismatch and pd_offset samples 16 and 15, the flow 15 (32 CPU minutes on four cores), and
the other benches under 8 each. The model bench's sample runs (about 6 CPU minutes each, giving
no figure while the line's mismatch is open), the flow's routing and the dll bench's lock tail
are the next savings.

The line's copy spacings at each corner's trim code lie within 57.7 to 63.4 ps (rcline,
extracted). The drawn line is 10,211 um2 and is clean in both DRC decks and matches its
schematic in LVS (`signoff run signoff/rcline.toml`).

![rc_line layout](doc/rc_line_layout.png)

## Using it

The sign-off is `signoff`, a tool this project needs on the machine (with ngspice, Icarus
Verilog, Verilator, Magic and the sky130A PDK under `$PDK_ROOT`). Its last line is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in
`signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make test` | the Python tests, the Icarus logic benches, the layout, then `signoff run` on `signoff/sectick.toml` and `signoff/rcline.toml` (what `.ci/run` calls; it prints the CPU time spent) |
| `make layout` | draws rc_line with Magic into `build/layout/rc_line.gds` and renders `doc/rc_line_layout.png` |
| `make sweep CORNER=tt` | the whole circuit with the full hit sweep (12 codes, the pair and one more hit) at one corner, then each hit's report |
| `make bench BENCH=dll CORNER=ss` | one bench at one corner while designing |
| `make crossings` | each block's short bench at the corner crossings, outside CI, into `doc/crossings.rst` |
| `make flow` | the logic through the PDK's stock OpenROAD flow on sky130hd, and the picture of its layout |
| `make curves`, `make collect HITS=FILE RUN_NAME=...`, `make plots` | the datasheet's curve decks outside CI (`benches/curves.toml`), their data and a model run's hits kept in `doc/data`, then the PNGs drawn from there |

The model bench (`sectick/model_bench.py`) fits the real-number model (`model/sectick_model.sv`)
at its corner and mismatch sample from that sample's own runs. A lock run of the DLL from reset
with latch inputs on its taps (`benches/core_lock.sp`) gives the taps' mean rises and falls over
the locked cycles, the lock time and the wander trace, cycle by cycle. The extracted line's
copies come from runs at code 0, at the top code, at the common code that the two end spans
predict and with each bank two codes above it (`benches/line_alone.sp`, copies loaded by the
latch array). A latch run finds where a latch decides between the lock run's tap edge and the
line's copy edge, and how long the hit flag takes (`benches/core_latch.sp`). A `.noise` run
(`benches/model_noise.sp`) gives the estimated jitter of one decision, and `benches/model_osc.sp`
times the hit oscillator. The bench writes these into `model_params.txt`, runs the calibration
logic on the model in Verilator (`model/model_run.sv`), applies the codes found to the extracted
line, and prints the tap INL there. The model's rms error, DNL and INL come from 32,768 hits at
random phases and times after calibration. At each corner without mismatch it also runs the
whole circuit from the lock run's state at the codes found, and prints the rms difference of the
64 bin edges between the model and that run. The drift bench finds the codes the same way at
27 C and times the line at 57 C.

The whole-circuit bench (`sectick/core_bench.py`) runs the plain decks `benches/core_*.sp`,
each with an include that it writes for the run. It trims every tap by the calibration on the
model fitted at its own corner, as the model bench does, and takes the DLL's state from that
fit's lock run. An idle run of the whole circuit from that state times its taps at the latches
before the first hit, and the hits are placed at bin centres from those taps. The hit run then
converts them, and the supply power is taken over its settled idle cycles before the first hit.
A whole-circuit run costs about 9 CPU seconds a nanosecond on the extracted line, so CI converts
a short set at each corner and `make sweep` the full one. `hits.txt` in its run folder names the
copy and tap behind every code that is off.

The logic bench (`sectick/rtl_bench.py`) runs the calibration logic around the model: the
converge case over 20 seeds at each model table in `tests/cases` (tt, ss, ff and the fitted
tables of the mismatch samples) in Verilator, with the model's tap INL judged against 0.5 LSB,
and its not-locked, lock-lost, beating, close-hit and overrun cases. The reset test of
`sectick_digital` runs in Icarus. The flow bench (`sectick/flow_bench.py`) takes
`sectick_digital` through the stock flow with the slow and fast corners and a 5 % derate.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits; `sectick_core.spice` connects them |
| `benches/` | ngspice decks of the sign-off benches, of the model and whole-circuit benches, and the crossings and curves configurations |
| `layout/` | the Magic script that draws rc_line and the script that renders its picture |
| `sectick/` | Python: code arithmetic, linearity measurements, waveform readers, the model, drift, whole-circuit, logic and flow benches, the crossings table and the plots |
| `rtl/` | encoder, readout, histogram, calibration, the placed top `sectick_digital` and the top that ngspice runs through d_cosim, with Icarus benches |
| `model/` | the real-number model of the analog core and the model bench's top, built with Verilator |
| `flow/` | the stock flow's configuration and constraints |
| `signoff/` | the configurations, the locked rows and the pending list |
| `tests/` | Python tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review table, the design failures met, the crossings, and the plots and layout pictures |
