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

RESULTS_TABLE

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
