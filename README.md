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

All figures are from schematic simulations (nothing is drawn or extracted yet) in one
`signoff run signoff/sectick.toml` at commit 6ab9f3d, except where a note says otherwise. The
commits since then change the core bench's measurement and the documents, not the circuits. Rows
missed or not built yet stand in `signoff/pending`.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| dll_lock (cycles) | at most 100 | 56 | 63 | 44 | met |
| dll_phase_error (ps) | at most 20 | 7.3 | 12.3 | 0.4 | met |
| dll_wander (ps peak to peak) | at most 31.25 | 14.5 | 18.7 | 26.2 | met |
| cell_mismatch (ps, sigma of 30) | at most 15 | 14.4 | | | met, tt only |
| span_min (ps) | at most 306 | 166.9 | 248.2 | 114.5 | met |
| span_max (ps) | at least 569 | 1160.2 | 2010.3 | 688.3 | met |
| ring_low (MHz) | at most 20 | 12.1 | 11.9 | 12.5 | met |
| ring_high (MHz) | at least 60 | 76.8 | 75.3 | 78.5 | met |
| ring_start (ns) | at most 100 | 43.9 | 45.5 | 40.8 | met |
| function_typ (LSB) | at most 1 | 0 | | | met (note 1) |
| function (LSB) | at most 1 | 0 | 1 | 1 | met (note 1) |
| power (mW) | at most 1.5 | 0.89 | | | met (note 2) |
| copy_states (copies) | 0 | 0 | 0 | 0 | met (note 1) |
| dead_time_pair (errors) | 0 | 0 | 0 | 0 | met (note 1) |
| hit_cycle (hits) | 0 | 0 | 0 | 0 | met (note 1) |
| detector_offset (ps, three sigma of 30) | at most 8 | 43.0 | | | missed, pending |
| phase error plus detector offset (ps, goal) | at most 20 | 55.4 (worst) | | | missed, pending |
| tap_inl, rms_error, model_agreement, dnl, tap_inl_drift | | | | | not built, pending |
| logic_bench, logic_reset, flow rows | | | | | not built, pending |

Notes:
1. The whole-circuit figures come from that run's own core simulations. Its measurement stopped
   on a misnamed supply current before printing, so the same raw and event files were read again
   by the corrected measurement in `sectick/core_bench.py`. At tt every one of the 18 reported
   codes equals the code of its bin centre. The corrected core bench was then run once at tt in
   a fresh clone of commit ba7bff3 (`signoff sim signoff/sectick.toml core --corner tt`). It
   printed code_error_lsb 0, power_mw 0.886, and 0 for copy_state_errors, pair_errors and
   cycle_errors.
2. Power is the core bench's own figure from that tt run, averaged from 21 ns to 32 ns (locked,
   no hits, oscillator stopped). The synthesised logic is on its own supply and is not included.
3. That tt core bench took 16.0 minutes: about 1 minute of trim runs, 5 for the lock run and 10
   for the three whole-circuit runs, side by side (32.4 CPU minutes in all).

## Using it

The sign-off is `signoff`, a tool this project needs on the machine (with ngspice, Icarus
Verilog and the sky130A PDK under `$PDK_ROOT`). Its last line is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in
`signoff/pending` with its reason.

Two commands do everything:

| command | what it does |
|---|---|
| `make sweep` | the whole circuit at tt: trims the line, locks the DLL and converts a sweep of hits, then prints each hit's code |
| `make test` | the Python tests, the Icarus logic benches and `signoff run signoff/sectick.toml` (what `.ci/run` calls) |

`make bench BENCH=dll CORNER=ss` runs one bench at one corner while designing.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits; `sectick_core.spice` connects them |
| `benches/` | ngspice decks for the sign-off benches |
| `sectick/` | Python: code arithmetic, waveform readers and the whole-circuit command bench |
| `rtl/` | encoder, readout and the top that ngspice runs through d_cosim, with Icarus benches |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | Python tests, their cases and the planted faults |
| `doc/` | the design review table and the design failures met |
