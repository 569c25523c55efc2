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

The figures below come from `signoff sim signoff/sectick.toml BENCH --corner C` runs of this
commit's circuits, one bench and corner at a time. The RC line is drawn (`layout/rc_line.tcl`) and
every rc_line figure, in the whole circuit too, is simulated on Magic's resistance and capacitance
extraction of it; every other block is its schematic. Rows missed or not built yet stand in
`signoff/pending`, and `doc/failures.rst` records the attempts behind each miss. The ring figures
at every corner were taken again by this landing's CI run and read the same.

| row | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|
| dll_lock (cycles) | at most 100 | 88 | 77 | 59 | schematic | met |
| dll_phase_error (ps) | at most 20 | 3.8 | 1.6 | 0.5 | schematic | met |
| dll_wander (ps peak to peak) | at most 31.25 | 17.6 | 13.4 | 15.1 | schematic | met |
| dll_lock_cold (cycles, ss at -40 C) | at most 80 | | 52 | | schematic | met |
| dll_short_edge_cold (ns, ss at -40 C) | at most 3.6 | | 3.43 | | schematic | met |
| long_edge_swing (V) | at least 1.45 | 1.87 | 1.70 | 2.03 | schematic | met |
| long_edge_swing_hot (V, ff at 105 C) | at least 1.45 | | | 2.03 | schematic | met |
| tap_duty_low, tap_duty_high | 0.25 to 0.75 | 0.50-0.50 | 0.50-0.50 | 0.50-0.51 | schematic | met |
| cell_mismatch (ps, sigma of 30, at the taps) | at most 15 | 9.62 | | | schematic | met |
| detector_offset (ps, three sigma of 30) | at most 8 | 6.26 | | | schematic | met |
| span_min (ps) | at most 306 | 187.6 | 243.3 | 146.9 | extracted | met |
| span_max (ps) | at least 569 | 941.8 | 1455.8 | 619.3 | extracted | met |
| ring_low (MHz) | at most 20 | 12.1 | 11.9 | 12.5 | schematic | met |
| ring_high (MHz) | at least 60 | 76.8 | 75.3 | 78.5 | schematic | met |
| ring_start (ns) | at most 100 | 43.9 | 45.5 | 40.8 | schematic | met |
| function_typ (LSB) | at most 1 | 1 | | | extracted line | met |
| function (LSB) | at most 1 | 1 | 1 | 1 | extracted line | met |
| power (mW) | at most 1.5 | 1.23 | | | extracted line | met |
| copy_states (copies) | 0 | 0 | 0 | 0 | extracted line | met |
| dead_time_pair, hit_cycle (errors) | 0 | 0, 0 | 0, 0 | 0, 0 | extracted line | met |
| flag_margin (LSB) | at least 4 | 16.5 | 18.6 | 14.9 | extracted line | met |
| tap_inl, rms_error, model_agreement, dnl, tap_inl_drift | | | | | | not built, pending |
| logic_bench, logic_reset, flow rows | | | | | | not built, pending |

The goal phase_error_with_offset_ps (at most 20 ps) is the worst phase error plus the detector's
offset, 3.8 + 6.3 = 10.1 ps.

The DLL is a line of half-cells: a starved inverter, a static inverter that sharpens its slow
node, and a driver, so that the tap buffers and the detector see edges of about 80 ps (76 ps from
10 to 90 % at cell 4 in the dll_mismatch run at tt). The dll bench locks it from reset, runs until
the lock flag and then 40 more cycles, and reads lock and wander from vctrl and the measured delay
gain. The dll_range bench holds vctrl at each compliance edge, 0.5 V inside each rail, and prints
the line delay, the smallest tap swing and the pump's tracking currents there. Each dll figure
above is one `signoff sim` run at the corner's own temperature (`--at temp=27`, `105` or `-40`),
and the slow-cold and fast-hot rows runs at ss, -40 C and ff, 105 C. At lock the delay gain is
18.1, 11.7 and 25.1 ps/mV at tt, ss and ff, and the tracking current, a replica of the control
leg, steps the line by 2.2, 1.7 and 3.1 ps a cycle. The DLL draws 1.10 mW at tt in the dll bench,
clock buffer and tap loads included (0.94 mW at ss, 1.37 mW at ff). cell_mismatch and
detector_offset are 30-sample runs at tt (`--samples 30 -j 2`). The detector alone draws 49.5 uA
at 250 MHz and its systematic offset at tt is within the bisection's 0.24 ps step (pd_offset, no
mismatch).

The whole-circuit figures come from `signoff sim signoff/sectick.toml core --corner C` at tt, ss
and ff with the short hit set that CI runs (codes 31 and 63, a pair inside the dead time and one
hit after it). The bench took 40, 33 and 59 minutes with other runs beside it, of which the whole-
circuit run was 23, 18 and 30 CPU minutes and the bench in all 39, 32 and 57 CPU minutes. Every
hit is reported in its own cycle. Each code that is one LSB off (20 and 43 at every corner) has a
copy 1 to 19 ps from a tap's decision point, from the uneven fine bins of a common bank code (span
430.1, 415.3 and 425.0 ps against 437.5 ps); the per-tap trim of the calibration removes that. At
tt the latch decides 25.9 ps after a tap's mid-rail crossing, tap 1 decides 1140 ps after the
logic clock and copy 7 reaches the flag 194 ps later, and the smallest flag margin against
FLAG_DELAY = 31 is 16.5 LSB. Power is 1.23 mW at tt (1.05 mW at ss and 1.53 mW at ff, where the
power row does not apply).

The full sweep at ss (`make sweep CORNER=ss`: codes 0, 9, 18, 29 to 31, 35, 44, 53 and 61 to 63,
the pair and one more hit, in two whole-circuit runs) reported every hit in its own cycle, the
pair as one report and an overrun, and a smallest flag margin of 16.7 LSB. Codes 29 to 31 and 61
to 63 read exactly. Five of its fourteen converted hits (9, 18, 35, 43 and 44) read one LSB low,
each with a copy 1 to 9 ps from a tap's decision point, and the other nine exactly. The bench
took 67 CPU minutes.

The crossings (`make crossings`, doc/crossings.rst) meet every dll, ring, latch, span and
detector row at all five crossings. There the line's long edge is 4.38 ns at fast-hot, low
supply, just under the 4.4 ns the architecture budgets for it and above the 4 ns period, and its
short edge is 3.43 ns at slow-cold.

CI's time. The half-cell line costs the simulator about twice the Newton iterations at ff that it
costs at ss, so a whole-circuit run costs about 16 CPU seconds a nanosecond at ff against 9 at tt
on a quiet machine. In this commit's separate runs the core bench took 39, 32 and 57 CPU minutes
at tt, ss and ff, the four dll runs 9 to 17 each, the 30 dll_mismatch samples 21 and the 30
pd_offset samples 15. The clean-clone `.ci/run` of this landing (empty HOME) ended with exit 0,
SIGNOFF OPEN for sectick with only the eight rows of the model, logic and flow parts open, all
pending, and SIGNOFF PASS for rcline. It took 210.7 CPU minutes in 65.4 minutes, over the 200
CPU minutes CI may take (a `make sweep` ran beside it for its first half hour). The core bench's
lock and idle runs, 12 to 27 CPU minutes a corner before the first hit, are the next saving.

The line's copy spacings at each corner's trim code lie within 57.7 to 63.4 ps (rcline,
extracted). The drawn line is 10,211 um2 and is clean in both DRC decks and matches its
schematic in LVS (`signoff run signoff/rcline.toml`).

![rc_line layout](doc/rc_line_layout.png)

## Using it

The sign-off is `signoff`, a tool this project needs on the machine (with ngspice, Icarus
Verilog, Magic and the sky130A PDK under `$PDK_ROOT`). Its last line is its verdict, and only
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
| `make curves`, `make plots SWEEP=FILE` | the datasheet's curve decks outside CI (`benches/curves.toml`), then its PNGs from them and a model sweep |

The model bench (`sectick/model_bench.py`) fits the real-number model (`model/sectick_model.sv`)
at its corner and mismatch sample. It times the open DLL at the control voltage where its cells
close the 4 ns period (`benches/model_dll.sp`), takes the extracted line's copy arrivals about
the common code that its two end spans predict, with each bank two codes up and down
(`benches/line_alone.sp`), finds where a latch decides between that run's tap and copy edges
(`benches/core_latch.sp`) and times the hit oscillator at its four rates (`benches/model_osc.sp`).
It writes these into `model_params.txt`, runs the calibration logic on the model in Icarus
(`model/model_run.sv`), applies the codes found to the extracted line, and prints the tap INL
there, the model's rms error, DNL and INL over a 1 ps sweep of one period, and the rms difference
of the 64 bin edges between the model and the transistors. The drift bench finds the codes the
same way at 27 C and times the line at 57 C.

The whole-circuit bench (`sectick/core_bench.py`) runs the plain decks `benches/core_*.sp`,
each with an include that it writes for the run. It trims every tap by the calibration on the
model fitted at its own corner, as the model bench does, and beside that locks the DLL alone
from reset. It then runs the whole circuit from that locked state, times the taps at the latches
and takes the supply power over the idle cycles before the first hit, and converts the hits.
A whole-circuit run costs about 9 CPU seconds a nanosecond on the extracted line, so CI converts
a short set at each corner and `make sweep` the full one. `hits.txt` in its run folder names the
copy and tap behind every code that is off.

The logic bench (`sectick/rtl_bench.py`) runs the calibration logic around the model in Icarus
on hand-written parameter files with the tilts of tt, ss and ff, and its not-locked, lock-lost,
beating, close-hit and overrun cases, then the reset test of `sectick_digital`. The flow bench
(`sectick/flow_bench.py`) takes `sectick_digital` through the stock flow with the slow and fast
corners and a 5 % derate.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits; `sectick_core.spice` connects them |
| `benches/` | ngspice decks of the sign-off benches, of the model and whole-circuit benches, and the crossings and curves configurations |
| `layout/` | the Magic script that draws rc_line and the script that renders its picture |
| `sectick/` | Python: code arithmetic, linearity measurements, waveform readers, the model, drift, whole-circuit, logic and flow benches, the crossings table and the plots |
| `rtl/` | encoder, readout, histogram, calibration, the placed top `sectick_digital` and the top that ngspice runs through d_cosim, with Icarus benches |
| `model/` | the real-number model of the analog core and the model bench's Icarus top |
| `flow/` | the stock flow's configuration and constraints |
| `signoff/` | the configurations, the locked rows and the pending list |
| `tests/` | Python tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review table, the design failures met, the crossings, and the plots and layout pictures |
