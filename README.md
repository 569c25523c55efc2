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

This landing adds the DLL's start-up from a discharged loop capacitor, as at power-up, the
conditions behind three of the datasheet's statements, and sign-off time-outs with room for a
full machine. The circuit is unchanged. Rows, figures and verdicts below come from a
clean-clone `.ci/run` of commit ea415ac with an empty HOME and nothing beside the clone, unless
a row names another run. It took 729.5 CPU minutes in 104.1 minutes of this machine's eight
cores. Both sign-offs ended SIGNOFF PASS: sectick passed
its 35 row items, its goal (9.71 ps) and its three planted faults, and rcline its DRC, LVS,
extraction and span and spacing rows. Every rc_line figure, in the whole circuit and the model
too, is simulated on Magic's resistance and capacitance extraction of the drawn line; every
other block is its schematic. Rows not met stand in `signoff/pending`, and `doc/failures.rst`
records the attempts behind each.

| row | tt | ss | ff | run |
|---|---|---|---|---|
| dll_lock, at most 100 cycles | 88 | 77 | 64 | dll bench, schematic, from an operating point in reset |
| powerup_lock, at most 100 cycles | 60 | 75 | 66 | dll_powerup bench, schematic, 0 V start, rst_n held 5 us; 53 at ss, -40 C |
| cell_mismatch (cell 4 alone, timed between its tap buffers), at most 15 ps | 6.96 | | | dll_mismatch bench, schematic, sigma of 30 samples |
| span_min, at most 306 ps | 149.4 | 190.6 | 119.3 | rcline bench, extracted line |
| span_max, at least 569 ps | 929.5 | 1387.1 | 634.8 | rcline bench, extracted line |
| copy spacing sigma, at most 7 ps (30 samples) | 4.57 to 6.00 | | | copy_spacing bench, extracted line |
| tap_inl, at most 0.5 LSB | 0.043 | 0.025 | 0.028 | model bench, extracted line at the codes found |
| rms_error, at most 0.6 LSB, fixed-seed samples 1 and 2 | 0.324, 0.304 | 0.309, 0.311 | 0.325, 0.328 | model bench |
| model_agreement, at most 8 ps | 1.42 | 0.84 | 5.81 | model bench against the whole circuit |
| dnl (stretch), at most 0.5 LSB | 0.139 | 0.127 | 0.152 | model bench |
| tap_inl_drift (stretch), at most 0.5 LSB | 0.097 | | | drift bench, codes found at 27 C, line at 57 C |
| power (analog core alone, DLL locked, no hits, hit oscillator stopped; the logic's supply is not included), at most 1.5 mW | 1.287 | | | core bench, extracted line, schematic blocks |
| function, at most 1 LSB | 0 | 0 | 0 | core bench, extracted line, schematic blocks |
| flow_setup / flow_hold / flow_routed | +0.028 ns / +0.143 ns / 0 | | | flow bench |

After power-up or a supply drop, rst_n must be held low for at least 5 us. From 0 V the
pump's reset current is smallest, and vctrl takes 2.6, 3.2 and 2.1 us at tt, ss and ff and
3.4 us at ss, 1.62 V, -40 C to reach 90 % of its reset level (dll_powerup bench in the same
run). The bench ramps the supply from 0 V with no operating point, holds rst_n for those 5 us
and requires lock within 100 cycles of release. With rst_n released 40 ns after the supply ramp
at tt (the same deck with its hold cut, schematic, `signoff sim` outside CI), vctrl stayed
at 2.5 to 3.3 mV and the line at 6.21 ns, and `locked` rose after 49 cycles all the same. The
bench printed 102 cycles there, and since cell 8 had passed fewer edges than cell 0, its last
edge measures found nothing and signoff voided the run, so the row fails either way.

The RC line (`signoff run signoff/rcline.toml` in the CI run of ea415ac: SIGNOFF PASS, DRC and
LVS clean, both planted layout faults caught). The tap buffers' first
stage is now a 3.6/0.3 um nfet and a 0.84/0.3 um pfet, each bank unit an 8 fF MIM, and the
segments were refitted at 0.6 of their former resistance. On the extracted line span_min is
149.4, 190.6 and 119.3 ps and span_max 929.5, 1387.1 and 634.8 ps at tt, ss and ff, with common
trim codes 10, 6 and 18. Over 30 fixed-seed samples at tt and code 10 the seven copy spacings
have sigmas of 4.57, 5.24, 5.32, 5.67, 5.06, 5.75 and 6.00 ps (own rows spacing1 to spacing7,
at most 7 ps). Banks 6 and 7 can move their spacing by 21 ps (3.5 sigma) either way about every
corner's trim code; banks 1 to 5 cannot (see `signoff/pending`).

The calibration (`sectick/rtl_bench.py` at commit 81323df, outside CI, Verilator) converges on
the model's tables of tt, ss and ff and of the nine corner and mismatch-sample fits of the line
as drawn: 180 calibrations over 20 seeds a table, none in error, none at a rail, none over 0.5
LSB of tap INL on the model (worst 0.218 LSB), in 9 to 36 passes. The rms conversion error of the
calibrated model over 32,768 random hits is 0.307, 0.293 and 0.323 LSB at tt, ss and ff and 0.304
to 0.328 LSB in the six fixed-seed mismatch samples (the model run on each fitted table at
81323df, outside CI), quantisation included. The model's jitter of one decision is estimated
from `.noise` at 0.39, 0.45 and 0.16 ps rms at tt, ss and ff, and its wander, taken cycle by cycle
from the lock run, spans 17.5 to 28 ps peak to peak.

The model against the whole circuit (row model_agreement): the whole circuit's taps are timed at
the latch inputs over eleven settled idle cycles, its copies at the latch clocks after one hit
and its decision point from its own edges. In the CI run of ea415ac the 64 bin edges agree
within 1.42, 0.84 and 5.81 ps rms at tt, ss and ff. The whole circuit started from the lock
run's state takes about five cycles to settle, and the loop's bang-bang wander moves tap 8 by
about 20 ps over about eleven cycles, so the taps are averaged over cycles 5 to 16.

The whole circuit (core bench, CI run of ea415ac): every tap is trimmed by the calibration on
the model, and the hits are placed at bin centres from an idle run's taps. Every code reads
exactly at tt, ss and ff, the pair inside the dead time gives one report and an overrun, every
hit carries its own cycle, and the smallest flag margin is 24.1, 21.7 and 25.7 LSB. The analog
core's supply draws 1.287 mW at tt with the DLL locked, no hits and the hit oscillator stopped;
the logic's supply is not included.

The logic (`sectick/flow_bench.py` at commit 81323df, outside CI, four cores): the stock flow with
its repairs on routes `sectick_digital` (6,394 cells) with no violation, setup +0.028 ns and
hold +0.143 ns over the slow and fast corners with the 5 % derate, in 9.1 minutes and 23.7 CPU
minutes. The encoder has three stages ahead of the code register and each report comes three
cycles later than before, 8.5 to 10.5 cycles after its hit. The picture is the routed
`sectick_digital` of that run, drawn by `layout/render.py` from its final GDS.

![routed logic](doc/flow_layout.png)

The crossings (`make crossings`, doc/crossings.rst) and the full hit sweep (`make sweep`) were
last run before the line was redrawn and have not been rerun on it. The curves in the
datasheet still come from earlier runs of `make curves`, whose data was not kept; `make curves`,
`make collect` and `make plots` now keep it in `doc/data`, but that has not been run yet.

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
