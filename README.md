# Sectick

Sectick is a time interpolator for SKY130 at 1.8 V. It resolves a hit to one of 64 bins of
62.5 ps against a 250 MHz reference, for the time-of-flight front end of an industrial ultrasonic
flow meter. A delay-locked loop of eight 500 ps current-starved cells gives the coarse phase. The
hit runs down a passive RC line whose eight taps are 62.5 ps apart, and each tap's copy of the hit
samples the eight DLL taps in a hit latch. The 64 latch states encode to a 6-bit code. Switched
MIM banks at the taps set the line's spacing, so no tap multiplexer is needed, and a code-density
calibration will find their codes. The architecture follows M. Mota and J. Christiansen, "A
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
commit's circuits, one bench and corner at a time. The RC line is drawn (`layout/rc_line.tcl`)
and every rc_line figure, in the whole circuit too, is simulated on Magic's resistance and
capacitance extraction of it; every other block is its schematic. Rows missed or not built yet
stand in `signoff/pending`, and `doc/failures.rst` records the attempts behind each miss.

| row | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|
| dll_lock (cycles) | at most 100 | 56 | 63 | 44 | schematic | met |
| dll_phase_error (ps) | at most 20 | 7.3 | 12.3 | 0.4 | schematic | met |
| dll_wander (ps peak to peak) | at most 31.25 | 14.5 | 18.7 | 26.2 | schematic | met |
| dll_lock_cold (cycles, ss at -40 C) | at most 80 | | 93 | | schematic | missed, pending |
| dll_short_edge_cold (ns, ss at -40 C) | at most 3.6 | | 3.78 | | schematic | missed, pending |
| long_edge_swing (V) | at least 1.45 | 1.82 | 1.65 | 2.01 | schematic | met |
| long_edge_swing_hot (V, ff at 105 C) | at least 1.45 | | | 0.00 | schematic | missed, pending |
| tap_duty_low, tap_duty_high | 0.25 to 0.75 | 0.52-0.60 | 0.51-0.55 | 0.52-0.62 | schematic | met |
| cell_mismatch (ps, sigma of 30, at the taps) | at most 15 | 39.8 | | | schematic | missed, pending |
| detector_offset (ps, three sigma of 30) | at most 8 | 43.4 | | | schematic | missed, pending |
| span_min (ps) | at most 306 | 187.6 | 243.4 | 146.9 | extracted | met |
| span_max (ps) | at least 569 | 941.8 | 1455.8 | 619.3 | extracted | met |
| ring_low (MHz) | at most 20 | 12.1 | 11.9 | 12.5 | schematic | met (ss, ff: first circuit's run, oscillator unchanged) |
| ring_high (MHz) | at least 60 | 76.8 | 75.3 | 78.5 | schematic | met |
| ring_start (ns) | at most 100 | 43.9 | 45.5 | 40.8 | schematic | met |
| function_typ (LSB) | at most 1 | 1 | | | extracted line | met |
| function (LSB) | at most 1 | 1 | 1 | 1 | extracted line | met |
| power (mW) | at most 1.5 | 0.89 | | | extracted line | met |
| copy_states (copies) | 0 | 0 | 0 | 0 | extracted line | met |
| dead_time_pair, hit_cycle (errors) | 0 | 0, 0 | 0, 0 | 0, 0 | extracted line | met |
| flag_margin (LSB) | at least 4 | 18.2 | 20.5 | 16.4 | extracted line | met |
| tap_inl, rms_error, model_agreement, dnl, tap_inl_drift | | | | | | not built, pending |
| logic_bench, logic_reset, flow rows | | | | | | not built, pending |

The whole-circuit figures come from `signoff sim signoff/sectick.toml core --corner C` at tt, ss
and ff with the short hit set that CI runs (codes 0, 31, 61 and 63, a pair inside the dead time
and one hit after it). The bench took 33, 30 and 41 minutes, of which the whole-circuit run was
22, 19 and 28 CPU minutes. Every hit is reported in its own cycle, and each code that is one
LSB off (codes 20 and 43 at every corner) has a copy within 12 ps of a tap's decision point, from the uneven fine bins of a common
bank code (span 430, 415 and 425 ps against 437.5 ps). At tt the latch decides 26.8 ps after a
tap's mid-rail crossing, tap 1 decides 1239 ps after the logic clock and copy 7 reaches the flag
195 ps later, so the flag arrives 30.7 LSB plus the code after the reference edge, against
FLAG_DELAY = 31 (ss 1302 and 290 ps, ff 1195 and 135 ps).

The full sweep at ss (`make sweep CORNER=ss`: codes 0, 9, 18, 29 to 31, 35, 44, 53 and 61 to 63,
the pair and one more hit, in two whole-circuit runs) reported every hit in its own cycle, the
pair as one report and an overrun, and a smallest flag margin of 18.5 LSB. Nine of its fourteen
converted hits read one LSB low, each with a copy within 15 ps of a tap's decision point, and the
other five exactly.

cell_mismatch and detector_offset at tt come from the 30-sample runs of the clean-clone
`.ci/run` of this landing, which ended SIGNOFF OPEN for sectick (every failed row pending) and
SIGNOFF PASS for rcline, and took 292 CPU minutes in 65 minutes. That is over the 200 CPU
minutes CI may take. In this session's separate runs the whole-circuit bench took 33, 30 and
41 minutes at tt, ss and ff, a pd_offset sample of the first detector about 3.5 minutes (30 s
with the second detector's bench, which is not merged) and a dll run of the first line 12 to 17
minutes, so these three benches take most of it.

Other figures of the same runs: the DLL draws 0.76 mW at tt in the dll bench (clock buffer and
tap loads included), its tracking step is 1.5 ps at tt, and the detector alone draws 44.6 uA at
250 MHz with a systematic offset of 4.2 ps at tt (pd_offset, no mismatch). The line's copy
spacings at each corner's trim code lie within 57.7 to 63.4 ps (rcline, extracted). The drawn
line is 10,211 um2 and is clean in both DRC decks and matches its schematic in LVS
(`signoff run signoff/rcline.toml`).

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

The whole-circuit bench (`sectick/core_bench.py`) runs the plain decks `benches/core_*.sp`,
each with an include that it writes for the run. It trims the common bank code on the line
alone, locks the DLL alone, runs the whole circuit idle from that locked state to time the
taps at the latches and the supply power, finds where a hit latch decides by replaying that
run's tap edge and the trim run's copy edge into one latch, and then converts the hits. A
whole-circuit run costs about 9 CPU seconds a nanosecond on the extracted line, so CI converts a
short set at each corner and `make sweep` the full one. `hits.txt` in its run folder names the
copy and tap behind every code that is off.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits; `sectick_core.spice` connects them |
| `benches/` | ngspice decks of the sign-off benches and of the whole-circuit bench, and the crossings configuration |
| `layout/` | the Magic script that draws rc_line and the script that renders its picture |
| `sectick/` | Python: code arithmetic, waveform readers, the whole-circuit bench and the crossings table |
| `rtl/` | encoder, readout and the top that ngspice runs through d_cosim, with Icarus benches |
| `signoff/` | the configurations, the locked rows and the pending list |
| `tests/` | Python tests, their cases and the planted faults |
| `doc/` | the design review table, the design failures met, the crossings and the layout picture |
