# Sectick time interpolator, SKY130, 1.8 V

Sectick measures when a hit arrives within a period of a 250 MHz reference, to one of 64 bins of
62.5 ps. A delay-locked loop (DLL) of eight 500 ps cells splits the period into eight coarse
phases. The hit runs down a passive RC line of eight taps 62.5 ps apart, and each tap's copy of
the hit samples the eight DLL taps in a latch, so 64 latches give a 6-bit code. Switched MIM
banks at the line's taps set its spacing, and a code-density calibration on the chip finds their
codes. It is made for the time-of-flight front end of an industrial ultrasonic flow meter, where
two such measurements against the same reference give the upstream and downstream transit times.

The analog core is `sectick_core` (`spice/sectick_core.spice`) and the logic is
`sectick_digital` (`rtl/sectick_digital.sv`).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| reference clock ref_in | | 250 | | MHz |
| bias current into ibias | | 10 | | uA |
| hit rate, one hit per | 4 | | | reference cycles |

## Pins

### Analog core

| pin | direction | level | function |
|---|---|---|---|
| ref_in | in | CMOS, 100 ps edges | 250 MHz reference |
| ref_out | out | CMOS | buffered reference, the logic's clock |
| hit_in | in | CMOS rising edge | hit to be timed |
| rst_n | in | CMOS, low active | DLL reset to its shortest delay; release starts lock. Hold low at least 5 us after power-up or a supply drop, while the loop capacitor charges |
| ibias | in | 10 uA sink into the pin | bias for the pump, the delay floor and the oscillator |
| calibrate | in | CMOS | takes hits from the oscillator divided by four |
| osc_enable, osc_select0, osc_select1 | in | CMOS | hit oscillator on, and its rate |
| ck_b (k = 1 to 7, b = 0 to 4) | in | CMOS | bit b of the bank on tap k |
| arm | in | CMOS, low pulse | re-arms the one-shot hit gate |
| clear | in | CMOS, high pulse | clears the 64 latches and the flag |
| qjk (j, k = 0 to 7) | out | CMOS | copy j's sample of tap k + 1 |
| flag | out | CMOS, set only | a hit has been latched |
| overrun | out | CMOS | a hit came while the gate was closed |
| locked | out | CMOS | DLL lock flag |
| vdd, vss | supply | | 1.8 V |

### Logic

| port | direction | function |
|---|---|---|
| clk | in | ref_out |
| rst_n | in | logic reset, low active |
| q[63:0], flag, overrun, locked | in | from the core (q[8 j + k] is copy j's sample of tap k + 1) |
| clear, arm, bank[34:0], osc_enable, osc_select[1:0], calibrate | out | to the core (bank[5 (k - 1) + b] is bit b of the bank on tap k) |
| valid | out | one-cycle strobe of a report |
| code[5:0] | out | the hit's bin within its reference cycle |
| cycle[15:0] | out | the reference cycle the hit came in |
| overrun_out | out | a hit was dropped inside the dead time |
| start | in | starts a calibration |
| done, error | out | calibration finished, or failed |
| saturated | out | read with done: a bank ended at its rail with its bin still off target |

## Operation

### Start-up

While rst_n is low, the charge pump pulls the loop capacitor (vctrl) onto its reset diode, which
sets the line to its shortest delay. Releasing rst_n starts lock, and `locked` rises two cycles
after the pump has entered its tracking gear. After power-up or a supply drop, hold rst_n low
for at least 5 us while the loop capacitor charges to its reset level. The reset current follows
vctrl and is smallest at 0 V, so from a discharged capacitor vctrl takes 2.1 us (ff) to 3.4 us
(ss, 1.62 V, -40 C) to reach 90 % of that level. A shorter hold leaves vctrl near 0 V and the
line longer than one and a half periods, where the detector compares against the wrong
reference edge. The loop then does not lock, and `locked` may still rise. With the 5 us hold
the DLL locks within 75 reference cycles of release (rows powerup_lock and powerup_lock_cold,
dll_powerup bench, schematic, clean-clone CI run of ea415ac).

### A hit

The hit's rising edge passes the one-shot gate in `hit_select` and enters the RC line. Copy j
reaches the latches about 1.5 ns after the hit plus j times 62.5 ps, and each copy samples the
eight taps. Copy 7 also sets the flag. The logic samples the flag on both edges of its clock, in
two synchronising chains, and takes the snapshot from the chain whose first stage sampled far
from the flag's rise. It then clears the latches, re-arms the gate, and reports the code with the
reference cycle of the hit itself. A second hit inside the four-cycle dead time is dropped and
reported as an overrun, and no hit is ever reported with another hit's phase.

The code is 8 K0 + f, where K0 is the leading tap of copy 0 and f counts the copies whose
leading tap differs from it. For example, a hit whose copy 0 reaches the latches 1.0 ns after
tap 1's decision point reads code 16.

### Calibration

While `locked` is high, `start` begins a calibration. The oscillator, divided by four, sends
hits that are not correlated with the reference, so each of the eight fine bins (code mod 8)
collects hits in proportion to its width. A pass is 8,192 hits (N = (z/beta)^2 (M - 1) = 4,645
is the least that holds each bin to 10 % at z = 2.576 for M = 8), and one LSB is 1,024 of them.

The calibration first checks its hit source. A pass at oscillator setting 2 and one at setting 3
must agree within 256 counts in every fine bin, and no bin or pair of neighbouring bins may hold
7/8 of the hits, which is what an oscillator locked to the reference gives (two bins where the
DLL's wander carries its phase across an edge). The common bank code is then stepped up from 0,
by one code for each 128 counts that the widest of fine bins 1 to 7 lacks (at least one), until
that bin reaches one LSB; a code moves that bin by up to about 100 counts, so the steps approach
one LSB from below. Empty and wide bins are expected here and are not checked. Each tap is then
stepped from tap 7 back to tap 1, in either direction, since bank k alone sets the spacing of
copies k - 1 and k once the banks above it are fixed. A tap is done when its bin lies within 16
counts of 1,024, when its bank reaches a rail, or when a one-code step crosses the target, where
the better of the two codes is kept.

Every fine pass is checked: bins 1 to 7 between 512 and 2,048 counts, with bin 0 as the
remainder. A failed pass is retried at the next oscillator setting, and four failed passes in a
row end the calibration with `error`, as do 64 passes or a loss of lock. One full check pass runs
before `done`. If a bank then sits at code 0 or 31 with its bin still more than 96 counts (0.09
LSB) off target in the direction that rail blocks, `saturated` rises with `done`. The codes are
then the best that the banks allow, and `start` clears the flag.

On the model fitted to the line as now drawn (logic bench at commit 81323df, outside CI), the
calibration ends done in 11 to 22 passes at tt, 9 to 19 at ss and 19 to 31 at ff over 20 seeds,
and in up to 36 passes on the mismatch samples' fits. At one hit in 13.5 reference cycles, 22
passes of 8,192 hits take 9.7 ms.

The codes hold near the temperature and supply at which they were found. Codes found at 27 C
and 1.8 V keep the extracted line's tap INL at 0.097 LSB at 57 C, against 0.5 LSB (drift bench
at tt, clean-clone CI run of ea415ac). No other temperature and no other supply has been run
with fixed codes, so a larger change of temperature, or a change of supply, needs a new
calibration.

## Results

Every row of the specification and of the project's own checks, at the three corners of the
sign-off (tt: 1.8 V, 27 C; ss: 1.62 V, 105 C, high resistance and capacitance; ff: 1.98 V,
-40 C, low), with its limit and the least margin over the corners and crossings. The model rows
are figures of the real-number model fitted at that corner to the schematic DLL and the
extracted line, except tap_inl, which is measured on the extracted line at the codes that the
calibration found on the model.

The table below is from a clean-clone CI run of commit ea415ac (`.ci/run` with an empty HOME).

<!-- results table: made by `python3 -m sectick.datasheet VALUES RUN` from the sign-off run it names -->
| row | limit | tt | ss | ff | other | unit | least margin | simulated | run |
|---|---|---|---|---|---|---|---|---|---|
| dll_lock | at most 100 | 88 | 77 | 64 |  | cycles | 12 | schematic | dll bench, clean-clone CI run of ea415ac |
| dll_phase_error | at most 20 | 3.45 | 2.019 | 1.331 |  | ps | 16.55 | schematic | dll bench, clean-clone CI run of ea415ac |
| dll_wander | at most 31.25 | 17.6 | 11.93 | 18.63 |  | ps | 12.62 | schematic | dll bench, clean-clone CI run of ea415ac |
| cell_mismatch (cell 4 alone, timed between its tap buffers) | at most 15 |  |  |  | 6.961 (tt, sigma of 30 samples) | ps | 8.039 | schematic | dll_mismatch bench, clean-clone CI run of ea415ac |
| span_min | at most 306 | 149.4 | 190.6 | 119.3 |  | ps | 115.4 | extracted line | rcline bench, clean-clone CI run of ea415ac |
| span_max | at least 569 | 929.5 | 1387 | 634.8 |  | ps | 65.85 | extracted line | rcline bench, clean-clone CI run of ea415ac |
| ring_low | at most 20 | 12.1 | 11.94 | 12.52 |  | MHz | 7.483 | schematic | ring bench, clean-clone CI run of ea415ac |
| ring_high | at least 60 | 76.83 | 75.28 | 78.51 |  | MHz | 15.28 | schematic | ring bench, clean-clone CI run of ea415ac |
| ring_start | at most 100 | 43.91 | 45.47 | 40.84 |  | ns | 54.53 | schematic | ring bench, clean-clone CI run of ea415ac |
| function_typ | at most 1 | 0 |  |  |  | LSB | 1 | extracted line, schematic blocks | core bench, clean-clone CI run of ea415ac |
| function | at most 1 | 0 | 0 | 0 |  | LSB | 1 | extracted line, schematic blocks | core bench, clean-clone CI run of ea415ac |
| power (analog core alone, DLL locked, no hits, hit oscillator stopped; the logic's supply is not included) | at most 1.5 | 1.287 |  |  |  | mW | 0.213 | extracted line, schematic blocks | core bench, clean-clone CI run of ea415ac |
| tap_inl | at most 0.5 | 0.0433 | 0.0245 | 0.0275 |  | LSB | 0.4567 | extracted line at the codes found on the model | model bench, clean-clone CI run of ea415ac |
| rms_error | at most 0.6 |  |  |  | 0.3238 (tt sample 1); 0.3038 (tt sample 2); 0.3089 (ss sample 1); 0.3108 (ss sample 2); 0.3253 (ff sample 1); 0.3279 (ff sample 2) | LSB | 0.2721 | model (schematic DLL, extracted line) | model bench, clean-clone CI run of ea415ac |
| model_agreement | at most 8 | 1.42 | 0.843 | 5.812 |  | ps | 2.188 | model (schematic DLL, extracted line) | model bench, clean-clone CI run of ea415ac |
| dnl (stretch) | at most 0.5 | 0.1387 | 0.127 | 0.1523 |  | LSB | 0.3477 | model (schematic DLL, extracted line) | model bench, clean-clone CI run of ea415ac |
| tap_inl_drift (stretch) | at most 0.5 | 0.0968 |  |  |  | LSB | 0.4032 | extracted line | drift bench, clean-clone CI run of ea415ac |
| logic_bench | at most 0 | 0 |  |  |  | failures | 0 | logic simulation | rtl bench, clean-clone CI run of ea415ac |
| logic_reset | at most 0 | 0 |  |  |  | outputs | 0 | logic simulation | rtl bench, clean-clone CI run of ea415ac |
| flow_routed | at most 0 | 0 |  |  |  | violations | 0 | routed logic | flow bench, clean-clone CI run of ea415ac |
| flow_setup | at least 0 | 0.0281 |  |  |  | ns | 0.0281 | routed logic | flow bench, clean-clone CI run of ea415ac |
| flow_hold | at least 0 | 0.1428 |  |  |  | ns | 0.1428 | routed logic | flow bench, clean-clone CI run of ea415ac |
| copy_states | at most 0 | 0 | 0 | 0 |  | copies | 0 | extracted line, schematic blocks | core bench, clean-clone CI run of ea415ac |
| dead_time_pair | at most 0 | 0 | 0 | 0 |  | errors | 0 | extracted line, schematic blocks | core bench, clean-clone CI run of ea415ac |
| hit_cycle | at most 0 | 0 | 0 | 0 |  | hits | 0 | extracted line, schematic blocks | core bench, clean-clone CI run of ea415ac |
| dll_lock_cold | at most 80 |  |  |  | 52 (ss temp=-40) | cycles | 28 | schematic | dll bench, clean-clone CI run of ea415ac |
| powerup_lock | at most 100 | 60 | 75 | 66 |  | cycles | 25 | schematic | dll_powerup bench, clean-clone CI run of ea415ac |
| powerup_lock_cold | at most 100 |  |  |  | 53 (ss temp=-40) | cycles | 47 | schematic | dll_powerup bench, clean-clone CI run of ea415ac |
| dll_short_edge_cold | at most 3.6 |  |  |  | 3.432 (ss temp=-40) | ns | 0.1681 | schematic | dll_range bench, clean-clone CI run of ea415ac |
| long_edge_swing | at least 1.45 | 1.867 | 1.7 | 2.029 |  | V | 0.2501 | schematic | dll_range bench, clean-clone CI run of ea415ac |
| long_edge_swing_hot | at least 1.45 |  |  |  | 2.026 (ff temp=105) | V | 0.5762 | schematic | dll_range bench, clean-clone CI run of ea415ac |
| tap_duty_low | at least 0.25 | 0.5026 | 0.4961 | 0.5035 |  |  | 0.2461 | schematic | dll bench, clean-clone CI run of ea415ac |
| tap_duty_high | at most 0.75 | 0.5038 | 0.5 | 0.5051 |  |  | 0.2449 | schematic | dll bench, clean-clone CI run of ea415ac |
| flag_margin | at least 4 | 24.13 | 21.67 | 25.71 |  | LSB | 17.67 | extracted line, schematic blocks | core bench, clean-clone CI run of ea415ac |
| calibration_errors | at most 0 | 0 |  |  |  | runs | 0 | logic simulation | rtl bench, clean-clone CI run of ea415ac |
| calibration_inl | at most 0 | 0 |  |  |  | runs | 0 | logic simulation | rtl bench, clean-clone CI run of ea415ac |
| detector_offset | at most 8 |  |  |  | -7.721, 6.256 (tt, 3sigma of 30 samples) | ps | 1.744 | schematic | pd_offset bench, clean-clone CI run of ea415ac |
<!-- end of results table -->

## Curves

The first three curves come from runs of `make curves` (benches/curves.toml) made before tap 0
got its load in the delay line, and the DNL, INL and transfer curves from the model bench's tt
run in the clean-clone CI run of commit 360c779. All five predate the line and calibration of
this release, and their data was not kept; they are to be redrawn from data kept in `doc/data`.

Lock from reset at tt (dll bench, schematic):

![DLL lock](dll_lock.png)

Line delay against vctrl at tt, ss and ff (curve_delay, schematic, open loop):

![delay against vctrl](line_delay.png)

First-to-last tap span against common bank code at tt, ss and ff (curve_span, extracted line):

![span against bank code](tap_span.png)

DNL and INL after calibration, and code against hit time (model sweep at tt, no mismatch, model
fitted to the schematic DLL and the extracted line):

![DNL and INL](linearity.png)

![code against hit time](transfer.png)

## Layout of the RC line

The line is one poly bar with its seven segments, each bank a 4 by 8 common-centroid tile of
8 fF MIM units with a ring of dummies beside its tap, and the tap buffers beside the banks. It
measures 88.8 by 141.1 um (12,525 um2, the bounding box of the GDS that `make layout` draws).
In `signoff run signoff/rcline.toml`, in the clean-clone CI run of ea415ac, it is clean in both
DRC decks and matches its schematic in LVS.

![rc_line layout](rc_line_layout.png)
