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
| rst_n | in | CMOS, low active | DLL reset to its shortest delay; release starts lock |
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

## Operation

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
is the least that holds each bin to 10 % at z = 2.576 for M = 8). The common bank code is first
stepped up from 0 until the widest of fine bins 1 to 7 reaches one LSB (1,024 hits). Each tap is
then stepped from tap 7 back to tap 1, since bank k alone sets the spacing of copies k - 1 and k
once the banks above it are fixed, by up to 8 - k codes a pass and in either direction. Every
pass is checked, and a failed pass is retried at the next oscillator setting. A calibration
takes at most 64 passes; it ends with `error` if it runs out of passes or loses lock.

At tt the model calibrates in 12 passes, about 12 x 8,192 hits at one hit in 13.5 cycles, or
5.3 ms.

## Results

Every row of the specification and of the project's own checks, at the three corners of the
sign-off (tt: 1.8 V, 27 C; ss: 1.62 V, 105 C, high resistance and capacitance; ff: 1.98 V,
-40 C, low), with its limit and the least margin over the corners and crossings. The model rows
are figures of the real-number model fitted at that corner to the schematic DLL and the
extracted line, except tap_inl, which is measured on the extracted line at the codes that the
calibration found on the model.

<!-- results table: made by `python3 -m sectick.datasheet VALUES RUN` from the sign-off run it names -->
RESULTS_TABLE
<!-- end of results table -->

## Curves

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

The line is one poly bar with its seven segments, each bank a 4 by 8 common-centroid tile with a
ring of dummies beside its tap, and the tap buffers beside the banks. It is 10,211 um2 and clean
in both DRC decks, and matches its schematic in LVS.

![rc_line layout](rc_line_layout.png)
