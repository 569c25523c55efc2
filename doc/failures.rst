Design failures
===============

Each entry is a circuit or bench that did not work when first simulated, what caused it and how
it was fixed. Runs are schematic simulations at tt unless an entry names another corner.

Delay-locked loop
-----------------

Tracking current too large at ff
   The first tracking current passed tt and ss, but at ff the loop took 141 cycles to lock and
   wandered 32.8 ps peak to peak, against 100 cycles and 31.25 ps. The tracking current was cut
   by about 30 %, after which every corner holds (dll bench at tt, ss and ff).

Bias nodes lagging vctrl
   With the delay_bias diodes carrying much less than the cell current, vbn and vbp followed
   vctrl 4 to 5 cycles late, and the line overshot by about 500 ps after the hand-off to
   tracking. The diodes now carry 1 to 2 times the cell current.

Two gears were not enough
   Dropping straight from the acquisition current to the tracking current left an overshoot
   that the tracking current could not remove within the lock budget. A middle gear passes the
   acquisition current one flag cycle in four until the next "early".

Cell mismatch at the limit
   dll_mismatch gives 14.4 ps against 15 ps over 30 samples at tt, about 2.7 % rather than the
   planned 2 %. Starving devices 1.5 times longer did not help in a 16-sample run, so the
   threshold mismatch of the small switching devices on slow starved edges is the likely cause.
   It has not been confirmed by a run.

Detector offset of 39 ps at three sigma
   The pd_offset bench gave a sigma of 13.1 ps over 30 samples at tt. Runs with mismatch left on
   in one group of devices at a time (the others given a huge mult, which only the mismatch term
   reads) showed the 0.42 um input nfet of the pd buffers as the source, with a threshold sigma
   near 55 mV against the slow cell edge. A 1 um input device driving a light second stage,
   with a wider detector flip-flop, brought the three-sigma offset to 19.7 ps in a pd_offset
   run at tt, still over the 8 ps budget, and the dll rows held at every corner. That rework
   raised the whole circuit's power at tt from 0.89 to 1.12 mW in a short core run and has not
   been through the whole-circuit bench, so this cut keeps the first detector.

Cell mismatch at the tap buffers (first attempt at the limit)
   Timed between the tap buffer outputs that the latches sample, cell 4 of the present line
   spreads far more than between its internal outputs, because each small tap buffer turns
   threshold mismatch on the starved node's slow edge into delay (sigma 24 to 26 ps a buffer).
   A redesign was drawn on a branch of its own: each cell of two inverting half-cells, each a
   starved inverter (nfet 3/1 and pfet 6/0.75 starving devices, 1 um and 2 um switches), a
   sharpening inverter (2/0.15 and 1/0.15) and a driving inverter, with the tap and detector
   buffers on the sharp node. In a 30-sample dll_mismatch run at tt it gave sigma 9.64 ps at the
   taps (cell alone 9.0 ps, tap buffer alone 2.0 ps, cell output edge 86 ps 10-90 %). Its loop
   did not settle: the dll bench at tt gave lock in 148 cycles and 50.5 ps of wander, and at
   the slow-cold crossing 144 cycles and 71.3 ps, although the short edge there came to
   3.37 ns. A faster bias and a smaller detector output stage did not change the wander, so
   the cause is not found. The redesign was not merged, and the present line stays.

Customary half-cell lost pulses
   A half-cell of one starved and one static inverter starves every rising edge by the nfets
   alone. Rise and fall then differ by 15 to 33 % over the corners, the duty cycle drifts along
   the line and cell 7 stopped at the long edge at tt. Inverting half-cells, each edge starved
   once by each polarity, kept the duty within 1 %.

Sharpening inverter too long
   At L = 0.3 um the sharpening inverter lagged its slow input by about 100 ps and tripped near
   0.45 V, where the starving nfet enters triode. L = 0.15 um fixed it.

dll bench step size
   With 30 ps steps the line delay moves in 15 to 30 ps jumps as vctrl sweeps smoothly on the
   sharper half-cells. ``.options trtol=1`` removes it, but a tt dll run then takes more than
   30 minutes, so it is not used.

Wider flip-flop, late sampling
   Widening the detector flip-flop loaded its clock phases and moved the systematic offset to
   +27 ps. A 7/5 um first clock inverter with the master gate back at 1/2 um gave -0.2 ps.

Offset window too narrow
   The pd_offset bench bisected over plus or minus 32 ps, so a sample outside the window read
   as its edge and the spread was understated. It now searches plus or minus 250 ps at 0.49 ps,
   checks that both ends decide opposite ways, and prints no figure for a sample that ends
   within 1.5 steps of an edge.

Detector flip-flop for matching (first attempt at the offset row)
   A flip-flop with equal 2/2 um data and clock first stages, a 1 um master gate and a weak
   keeper switched by a late clock phase gave, with the first line's buffers and 100 ps input
   edges, a three-sigma offset of 24.8 ps over 30 samples at tt, and its own share alone was
   about 10 ps. Its systematic offset was within 3.2 ps at every corner and crossing, against
   4 to 12 ps for the first flip-flop, but it draws 88.8 uA against 44.7 uA. On the way, its
   master gate first raced its own data stage (data had to lead by 32 ps) until two clock
   stages were added, and a keeper switched by the closing phase moved the offset by 4 to
   12 ps between corners. Near the flip point the master node is left near its trip point,
   so the offset is very non-linear in the clock-stage thresholds. It was drawn for the sharp
   edges of the redesigned line, which was not merged, so it was not merged either.

A larger pd buffer input broke lock
   A 2/2 um buffer input met the offset budget on its own, but the extra 4 fF on every cell
   output pushed the short edge to 3.91 ns at tt and 4.45 ns at ss, so reset left the line only
   100 ps short of a period and the loop ran to the long end. It was not kept.

Half-cell loop slewing, not wandering (second attempt at the matching line)
   The 50 ps of wander that kept the half-cell line off main was mostly the loop still moving.
   In a 400 ns run at tt the delay kept rising for six edges after the first "late", to
   +1.22 ns, the middle gear walked it back over 28 cycles and undershot to -250 ps, and the
   tracking current was still removing about 3 ps a cycle at the end, so the last 40 edges sat
   on a ramp. The lag came from delay_bias: its vbp diode carried half the cell current and vbn
   followed as a second pole, so the line reached only 23, 55, 72 and 81 % of a vctrl step
   after one to four edges. The diodes now carry the cell current and 90 % of a step arrives
   within three cycles. The acquisition current comes from a quarter-size copy of the control
   leg, because near lock the line's delay gain is over ten times its gain near the short
   edge, and the reset diode's switch sits at its source, where it has gate drive at the
   slow-cold crossing (reset settled at 1.19 V before, 0.88 V now).

Simulator steps in the dll bench
   With vctrl ramped slowly, the half-cell line's edge-to-edge delay spread by 5.3 ps (sd) at a
   20 ps step, 1.9 ps at reltol 1e-4 and 1.2 ps at a 10 ps step: the simulated delay stalls and
   then jumps 15 to 20 ps, and the loop chases the jumps. On that branch the dll bench runs the
   locked part at reltol 1e-4 and reads lock and wander from vctrl and the measured delay gain.

Tracking step at ff (second attempt)
   With those changes the half-cell line met cell_mismatch (9.65 ps sigma over 30 samples at
   tt, tap buffer 1.53 ps), locked in 76, 66 and 86 cycles at tt, ss and ff with 7.1, 10.0 and
   2.0 ps of phase error, met the short edge at the slow-cold crossing (3.43 ns) and kept a
   2.02 V swing at the fast-hot crossing. But its wander at ff read 48.7 ps against 31.25 ps,
   because the delay gain at lock runs from 11.4 ps/mV at ss to 25.8 ps/mV at ff, so one fixed
   tracking current steps the line by 1.5 to 6.2 ps a cycle. At the slow-cold crossing the loop
   was still moving 40 cycles after the lock flag (phase error 27.4 ps, wander 35.1 ps). A
   tracking current taken from the replica raised the ff current too (0.69 against 0.58 uA)
   and no mix of fixed and replica current met both ff and the slow-cold crossing. The next
   step is a flatter control curve near lock, such as a degenerated control device. The first
   line meets the wander row at ff (26.2 ps), so this line was not merged. Each dll run of it
   took 14 to 19 CPU minutes, about three times the line alone, from the detector.

Idle line in the offset bench
   The pd_offset bench holds the whole line still beside the two pd buffers, and that idle line
   takes about 60 % of each run. The second detector attempt (a rising-edge arbiter with a
   decision latch, on branch pd2) came with a bench that takes pd_buffer from the line's file
   and leaves the line out, runs the bisection alone and reads each decision 1.9 ns after the
   edges, about 30 s a sample against 152 s. The entries below are from that attempt.

Latch straight on the arbiter
   With a NAND latch directly on the arbiter outputs, the flip point moved with the latch's own
   state (-0.75 against -2.5 ps at tt), because a gate's input load changes with its state.
   Inverters now sit between the arbiter and the latch.

Unequal detector input loads
   The inverter on ref drove the six flag flip-flops and the one on fb drove none, which gave
   about -1.6 ps of systematic offset. Both inputs now drive equal two-inverter chains.

Slow kit latch at slow-cold
   At ss, 1.62 V and -40 C the kit NOR latch took about 400 ps to set, through two
   high-threshold pfets in series, and an early read gave -2.2 ps. The decision latch is now
   built of standard-threshold gates and read 1.9 ns after the edges.

Wider arbiter pfets
   Wider reset and cross pfets (1.5 and 2 um) almost halved the arbiter's reset time, but the
   offset sigma rose from 3.11 to 3.56 ps over 30 samples at tt, so they were put back.

Detector offset from the pd buffers (second attempt at the offset row)
   The rising-edge arbiter with its decision latch alone spread by 0.99 ps sigma over 30
   samples at tt, but with the pd buffers the three-sigma figure read 8.84 ps against 8 ps,
   because the buffers' 1/0.5 um output pair gave the pair 2.80 ps of skew sigma. With the tap
   buffer's 3/1.5 um output pair the same 30 samples read 6.26 ps (skew sigma 2.16 ps,
   detector share 0.53 ps).
   The arbiter and these buffers were drawn for the half-cell line's sharp edges, and they
   were merged with that line after its third attempt below.

Tracking step at ff with the arbiter (third attempt at the matching line)
   With the arbiter detector the half-cell line still wandered 40.2 ps at ff (1.98 V, -40 C),
   against 31.25 ps. The fixed tracking current stepped the line by 5.7 ps a cycle on a delay
   gain of 25 ps/mV, and the loop's limit cycle spans about seven steps. The tracking current
   now comes from a one-sixteenth replica of the delay_bias control leg, so it falls where the
   line's gain rises: 0.33 uA at ff against 0.68 uA at the slow-cold crossing, a step of
   3.5 ps at ff. The slow-cold crossing had already settled with the arbiter (lock in 38
   cycles, 11.3 ps of wander, before this change).

Lower tracking alone broke lock at ff
   With the smaller tracking current alone, the middle gear's last step left up to one
   acquisition step behind (130 ps at ff), and at 4 ps a cycle the loop was still removing it
   40 cycles after the flag (phase error 16.9 ps on a ramp). About 2.5 uA is now taken off the
   acquisition replica once reset is released, which halves the acquisition current near lock
   at ff and tt.

Narrow tracking mirrors
   A 0.5 um wide tracking up source gave twice the down current at ff (0.43 against 0.20 uA),
   from the narrow-width threshold shift against its reference. Both tracking sources are now
   1.2/4 um.

Replica limits that did not scale
   A narrow copy of the replica's limit device held the tracking current within 0.82 to 1.0 of
   its ff value at every corner, and a 0.42/1.5 um floor copy gave more current at ff (1.5 uA)
   than at ss (1.0 uA). Both were replaced by the limit at the control leg's own ratio and a
   0.42/8 um floor of about 0.3 uA.

No figures from the first dll_range runs
   The first runs of the new dll_range bench printed no delay and no pump current. The deck read
   v(vdd) before any analysis had made it, and its save list left out the pump meter, so the
   operating points had no current to print. The half-supply level is now taken after the first
   transient, the meter is saved, and levels that later analyses need are kept in shell
   variables, since each analysis starts a plot of its own.

CI time of the half-cell line
   With the half-cell line the simulator takes about twice as many Newton iterations a
   time point at ff as at ss (49,000 against 22,700 over the first 100 ns of the core's lock
   run, with the same 5,300 to 6,000 time points), and the first line took 22,300 at ff. Main's
   pump and bias or main's detector in its place did not change that, and neither did larger
   node capacitances in the half cell, gear integration, rshunt, gmin, abstol or vntol. A
   whole-circuit run costs about 16 CPU seconds a nanosecond at ff against 8 to 9 at tt and
   ss. To bring CI toward its budget the line's range runs moved into a bench of their own
   (dll_range), so the fast-hot crossing needs no loop run, the core's short set lost codes 0
   and 61 (the full sweep keeps them), the rcline trim starts from the code that the two ends
   predict, and dll_mismatch times the second reference cycle from the typical control point.

Reset too short after power-up
   The dll bench starts from an operating point with rst_n low, in which vctrl already sits
   on the reset diode, so the charge of the loop capacitor from 0 V was never simulated. In
   reset the acquisition up source carries twice the replica's current, and at vctrl = 0 V
   the replica is off and only its minimum leg conducts, so the 9.8 pF capacitor charges
   slowly. After release the offset taken off the replica is larger than that leg, and the
   acquisition current at low vctrl is zero. With the supply ramped from 0 V and rst_n
   released 40 ns later (the dll_powerup deck with its hold cut to 40 ns, tt, outside CI),
   vctrl stayed at 2.5 to 3.3 mV for 100 cycles, the line sat at 6.21 ns, and ``locked`` rose
   after 49 cycles all the same. The circuit is unchanged. vctrl takes 2.1 to 3.4 us to
   reach 90 % of its reset level over the corners and the slow-cold crossing, so the
   datasheet asks for rst_n to be held low at least 5 us after power-up or a supply drop,
   and the dll_powerup bench holds it exactly that long from a 0 V start with no operating
   point and requires lock within 100 cycles of release (rows powerup_lock and
   powerup_lock_cold). The bench first counted a loop stuck at a steady wrong delay as
   locked (89 cycles for the 40 ns hold), since it only looked for the edges to settle, and
   now also requires the settled error within the 20 ps static phase error of one period and
   runs at least 101 cycles, so that the same case reads 102 (its run is also void, since
   cell 8 passed fewer edges than cell 0 and the last edge measures found nothing). Its first cut also kept the
   dll bench's 20 ps largest step through the 5 us hold, at about 10 ms a step for the
   3,263 equations, and had not left the hold after 13 CPU minutes; the step may now grow
   to 2 ns, and a run takes 7 to 16 CPU minutes.

RC line
-------

Uneven spacings from Elmore-sized segments
   The first segment lengths came from an Elmore estimate and gave copy spacings of 52 to 75 ps
   at code 8. The copies are timed at half supply after a tap buffer, which the estimate does not
   see. The seven lengths were fitted in simulation instead.

Slow copy edges
   A two-stage tap buffer gave copy edges of 118 to 165 ps, slower on the far taps where the line
   edge is slow. A four-stage tapered buffer gives 80 ps on every copy.

Spacings tilted by the tap buffers
   Fitted at tt alone, the spacings tilted in opposite directions at ss and ff (spacing 1 about
   30 % long at ss and 20 % short at ff). A tap buffer's delay follows its input slew, and tap 0
   had the driver's sharp edge while the far taps had poly-shaped ones. A 1.6 kohm launch
   resistor between the driver and tap 0 now gives every tap a poly-shaped edge, and the
   segments were refitted over tt, ss and ff together.

Contact heads in the line's path
   With three licons a head between segments, spacing 1 ran long at ss and short at ff, because
   the contact resistance swings more over the corners than the poly body. The line is now one
   poly bar, with each tap contacted on a side stub, so only the launch resistor's head (ten
   licons) is in the line's path.

Trim search stuck on one code
   In the rcline bench an inline ``define`` function returned 0 in ngspice, so every code of
   the search simulated the same line. The bit levels are now written with ``floor()`` terms.

Empty switch fingers in the first layout
   Tcl's ``expr`` divided integers (5/6 gave 0), so some switches were drawn with no fingers.
   The script now divides in floating point.

Extracted span_min over the limit (first attempt)
   The first drawn line was DRC and LVS clean but its extracted span_min was 310.4 ps at tt and
   403.8 ps at ss, against 306 ps, where the schematic gave 99.9 and 138.2 ps. Each bank was one
   row about 100 um long, and its metal-2 bit buses carried 4 to 6 fF to ground and 12 to 15 fF
   to the neighbouring bus. With the switches off that sits in series with each bit's MIM and
   adds about 20 fF of fixed load on every tap.

Odd copies late in the resistance extraction
   In the first compact layout the odd copies arrived about 20 ps late in the "rc"
   extraction. The mirrored tiles on the bar's left drew their supply through 0.48 um metal-1
   lines shared with the driver, and the buffer sources hung on local-interconnect columns; a
   rerun with ideal supplies confirmed it. Wide supply crossings above and below the tiles and
   metal-1 source straps took it to about 1.5 ps, which the segment fit absorbs.

A capacitance-only extraction drops the tap poly
   A "c" extraction writes each resistor with w and l alone, so the 0.4 um of tap poly between
   segment bodies, which the schematic carries as an added r, is lost, and spacing 1 reads up
   to 7 ps short. The line is therefore simulated from the "rc" extraction, and the segments
   were refitted on it.

Extracted span_min, second attempt
   Each bank became a compact 4 x 8 common-centroid tile with a ring of dummies, short bit
   tracks and the switches under them. Coupling between bit buses fell from 12 to 15 fF to
   under 2.8 fF, and the ratio of longest to shortest span from 4.33 to 5.02. The off-bank
   load at tap 1 hardly moved (23.1 fF), because it is mostly the switch drain junctions. With
   the segments refitted on the "rc" extraction, span_min is 187.6, 243.4 and 146.9 ps at tt,
   ss and ff, and span_max 941.8, 1455.8 and 619.3 ps.

Copy spacings out of order under mismatch
   On the extracted line the tap edges took 818 to 870 ps from 10 to 90 % at tt, code 0, where
   the schematic gave 273 ps: each off bank bit still loads its tap through its bottom-plate
   node. The tap buffers' minimum first stage (0.42/0.15 and 0.84/0.15 um) turned that edge
   into 20 to 31 ps of delay sigma a buffer, and copy spacings had sigmas of 31 to 76 ps, so the
   copies came out of order in the mismatch samples. The first stage is now a 3.6/0.3 um nfet
   and a 0.84/0.3 um pfet, each in two fingers, tripping low on the tap edge where it is
   steepest; the launch resistor is halved for sharper tap edges; and the segments were scaled
   down to win back the span that the larger gate costs. Over 30 samples at tt, code 9, the
   seven spacings now have sigmas of 4.1 to 6.4 ps, and over 10 samples the buffers 2.8 to 5.2
   ps (buffer 6 above the 5 ps budget).

The first stage alone (first attempt at the spacing rows)
   With only the first stage enlarged, to 3.0/0.3 um, three of the seven spacing sigmas missed
   (5.3 to 9.2 ps over 30 samples), where a bench with an exponential edge predicted 2.9 ps. At
   the trim code the tap edges were 1.6 to 1.9 ns, twice the code-0 edges, mostly from the
   launch resistor. Halving it gave edges of 1.1 to 1.4 ns and about 30 % less buffer sigma.

The poly segments' own mismatch
   The kit's res_generic_po carries a mismatch of 12 % over the square root of its area in um2,
   so the 1 um wide short segments alone spread the spacings by 2 to 6 ps. This was found by
   removing the mismatch of chosen device groups in copies of the netlist. Segments 1 to 5 are
   now 2 um wide at the same resistance; span_min hardly moved.

The larger gate and span_min
   The enlarged first stage is fixed load on every tap, and before the segments were scaled down
   it raised span_min by 27 %, to 308 ps at ss against 306 ps. Scaled segments bring it to 290
   ps at ss, but span_max at ff is then only 11 ps over its 569 ps limit. A low-threshold nfet
   in the first stage was tried in a netlist edit over 10 samples and gave no gain.

Near banks without range
   After the redesign above, each bank's range about its corner's trim code (trim codes 9, 3 and
   18 at tt, ss and ff) was 4.7 to 17.4 ps down at ss and 7.1 to 25.1 ps up at ff, against the
   +/-21 ps (3.5 sigma of a 6 ps spacing) that calibration under mismatch needs. A larger bank
   unit, 1.8 um (about 8 fF) in place of 1.26 um, raises every bank's on/off ratio, because an off
   bit loads its tap with about its bottom node's capacitance, which hardly grows with the unit.
   Alone it broke span_min at ss (326 ps against 306), since the larger plates and tiles add
   fixed load (bit 4's bottom node from 19 to 24 fF). The segments were cut to 0.6 of their
   resistance and refitted, which moved the trim codes to 10, 6 and 18. Banks 6 and 7 now cover
   +/-21 ps at every corner; banks 1 to 5 do not (down at ss 11.7 to 16.5 ps, up at ff 12.0 to
   15.9 ps, down at tt 14.4 to 17.8 ps for banks 1 to 4), because bank k changes only its own
   share of the load behind spacing k.

Hit oscillator
--------------

PMOS bias diodes at l = 2
   The reference diode needed 1.45 V of gate drive at 10 uA, which left the bias node at 0.35 V
   with no headroom, and the four settings shrank to 18 to 34 MHz. Wider devices at l = 0.5 fixed it.

Select switches on the PMOS drain side
   Their source rode at about 0.75 V and lost gate drive at ss, which held setting 11 to 52 MHz.
   The legs are now NMOS, switched at their sources.

First edge of the ring
   The ring was held with its output high, so the first rising edge after enable was the second
   edge and start-up read 73 ns at setting 00. The hold pattern now leaves the output low, and
   start-up is about 44 ns.

Hit latch and logic
-------------------

Equaliser across the input pair
   An always-on equaliser between the drains of the input pair removed the difference signal,
   so every decision came out the same. It was removed.

Slow decision with vref at half supply
   With vref at 0.9 V the flip point sat about 130 ps after the clock and a decision was spread
   over about 150 ps. vref is now 0.8 vdd, with a wider regenerative nfet and a minimum-size
   output latch, which gives a 12.9 ps window.

Aperture offset over 3 ps
   The random offset was 3.4 ps in a 30-sample run, because the drains of the input pair started
   a threshold below vdd. Precharging them brought it to 2.6 ps.

Garbled latch bits through d_cosim
   ngspice's Icarus shim packs each port into a 32-bit word, so a 69-bit input vector came out
   garbled. The logic top now takes three ports, and Icarus keeps their order.

A flag subcircuit the netlist never got
   The set-only flag was first a separate subcircuit in the latch file, and signoff copies only
   listed cells out of a file, so it was never found. The flag is now the hit latch itself with
   its data tied high and a clear input on its output latch.

Core bench
----------

Hits placed from a lock run with heavier taps
   The tt run on hit phases at bin centres read codes 29, 61, 62 and 63 one high. The copy
   states matched the run's own tap crossings, so the latches were right and the bench's
   placement was off: it timed the taps in the lock run, whose gate loads held each tap about
   40 ps later than the latch array does in the whole circuit. The taps are now timed in an
   idle run of the whole circuit from the same locked state, and the latch's decision point
   (31 ps after a tap's mid-rail crossing at tt in that run) is measured by replaying that
   run's tap edge and the trim run's copy edge into one hit latch.

Flag delay of 18 LSB
   With the readout's FLAG_DELAY at 18 LSB the flag of a code-31 hit arrived 1.8 LSB from the
   rising chain's sampling edge at tt. The flag arrives 30.7 LSB plus the code after the
   reference edge there (tap 1 decides 1262 ps after the logic clock, copy 7 to flag 187 ps),
   so FLAG_DELAY is now 31, and the bench prints the smallest margin as its own row.

Lock flag lost at the start of a core run
   With a line whose detector path was shorter, the core runs started with the flag clock high,
   where the flags' kit flip-flops pass their master to the output. Only the slave nodes were
   set by ``.ic``, so the master's arbitrary state came through and cleared ``locked`` 8 ns
   into the run, and no hit was reported until much later. The master nodes are now set too,
   and the reference is placed so that a run starts between flag clock edges.

Flag left set at ss
   In the whole circuit at ss on the extracted line, the first hit's flag was set at 39.5 ns
   and reported at 54.1 ns, but stayed set until 74.8 ns, so the next hit read as an overrun
   and the reports after it came a cycle off. The readout held clear high and arm low from the
   decision edge to the next falling edge, 2 ns. Arm low resets the hit gate, and the flag's
   clock (copy 7) falls only after the gate, the line driver and the line, which the saved
   waveforms of the same runs put 1.93, 2.30 and 1.67 ns after the decision edge at tt, ss and
   ff. The flag latch resets some 0.2 ns after its clock falls, so clear ended too early at ss
   and only just in time at tt (flag low 2.14 ns after the edge). Clear and arm now last a whole
   cycle, and tb_readout models copy 7 falling at the measured time of each corner; with the
   half-cycle pulse it fails.

Whole-circuit runs out of memory
   On the extracted line each whole-circuit run holds about 2 GB. With three corners of four
   runs side by side and other benches, the machine's 24 GB ran out and one ss run was killed.
   The bench now runs two at a time.

Run time of the lock step
   The first lock run loaded the DLL taps with the whole latch array and a 10 ps step limit, and
   took 9 minutes for 120 cycles. Gate loads for the latch inputs and a 20 ps limit bring it to
   under 5 minutes. A 50 ps limit was tried and moved tap edges by up to 6 ps against a 10 ps run,
   so it was not kept. The KLU solver is used in every core deck.

A core with no supply
   In the first whole-circuit run the core drew only the 10 uA bias. ngspice had read the supply
   node vdd in the long sectick_core instance line as the corner's vdd parameter, so the core's
   supply pin sat on a floating node named ``{vdd}``. The command bench's decks now name their
   supply node vpwr.

Core run over the time limit
   Once powered, the whole circuit with all 19 hits in one transient ran past the bench's 30
   minutes and was stopped. The sweep now runs as three copies of the circuit from the same
   locked state, each with a third of the hits, side by side, and the bench may take 60 minutes.
   On the extracted line that cost about 85 CPU minutes a corner, so CI now converts a short
   set of hits in one run at each corner and ``make sweep`` runs the full set.

A core started at the open line's control point
   To save the lock run, a core run was started with vctrl at the open line's 500 ps point
   and every gear flag set by ``.ic``. At tt the cells then measured 503 to 511 ps in the whole
   circuit and the interval from tap 8 to tap 1 was 446 ps, so the DLL was about 60 ps off lock
   while the hits came, and codes 31 and 43 read one low. The closed loop locks at 0.6083 V,
   4.7 mV above the open line's point, with the same tap loads. The core bench runs the lock
   from reset again, beside the calibration, and places its hits from the lock run's taps.

Logic never loaded in a clone
   In a clone whose path had capital letters the core runs reported no hit at all. ngspice
   lower-cases the file name of the d_cosim model, so Icarus could not open the logic and the
   run went on with its outputs held low, with only a line in the log. Each core run now gets
   its own copy of the logic under a lower-case name, and the bench fails on that log line.

Wrong predicted codes in the hit report
   The report's line of codes predicted from the measured bin edges placed copy 0 from time zero
   instead of from tap 1's edge, so it printed codes shifted by 20 LSB. Only the report line was
   wrong. It now starts from tap 1, and at tt it predicts every sweep code exactly (tap phases
   and copy offsets of the tt core run in a fresh clone).

Model bench
-----------

Superposition from code zero
   The first model took each bank's step from code 0, one run a bank at its top code, and
   added the steps. At the codes the calibration found at tt the extracted line's copies came
   33 to 47 ps later than the model said, so the 64 bin edges disagreed by 42 ps rms. The line
   is slower than its bank load alone predicts, because heavier taps give slower edges and the
   tap buffers take longer to switch. The steps are now taken about the common code that the
   two end spans predict, two codes up or down on one bank at a time.

Latch decision with light tap loads
   The first open-line deck loaded each tap with eight latch inputs and 10 fF, as the dll
   decks do. Its tap edges were 96 ps from 10 to 90 %, against 163 ps in the whole circuit,
   where each tap also carries 20 fF of route to the array and 12 fF across it, and the latch
   decided 2.2 ps after the tap's mid-rail crossing instead of about 26 ps. The model's deck now
   carries the 32 fF. The dll, dll_range and dll_mismatch decks still carry 10 fF.

Control point search that never settled
   Searched to 0.2 ps a cell at the default tolerance, the open line's delay jumped by about
   a picosecond from one control voltage to the next and the search ended 1 ps a cell off
   after seven runs. It then stopped at 1 ps a cell, timed the taps once at reltol 1e-4, and
   scaled the cells so that they closed the period as the loop makes them. The open-line search
   has since gone: the model takes its taps from a closed-loop lock run (see "Model taps from
   the open line" below).

The wrapping interval 23 ps long
   The interval from tap 8 to the next tap 1 was 523 ps in the whole circuit at tt, against
   481 to 503 ps for the others, and 554 ps in the first model, whose fit scaled the cells from
   the dummy's tap 0 to tap 8. Tap 0's buffer drove nothing, so it was fast and its input, cell
   1's, carried less Miller load than the other cells' inputs. The model's DNL was 0.9 to 1.3 LSB
   and its rms error 0.55 LSB at ss. Tap 0 now carries a load like the latch array's, and the
   fit scales the cells from cell 1's input to cell 8's output. At tt the interval is 494 ps in
   the whole circuit and 490 ps in the model, and DNL falls to 0.28 LSB (tt) and 0.33 LSB (ss).

Records that end too soon
   The line alone first stopped 2.2 ns after its start, and copy 7 at bank 7's top code had
   not risen. The decision run then found no copy edge followed by 1.2 ns of record. The line
   now runs 2.7 ns near the trim codes and 5 ns at the end codes, and an edge at the rail may
   be replayed with a shorter tail.

Model taps from the open line
   With the model's taps taken from the open line at its 500 ps control point, its 64 bin edges
   and those of a whole-circuit run at the codes found differed by 15.8 ps rms at tt. The whole
   circuit's taps 1 to 6 came 10 to 14 ps later than the open line's, and its interval from tap
   8 to tap 1 was 503 ps against 491 ps. The model now takes its taps from its own closed-loop
   lock run of the DLL with latch inputs on the taps, whose mean over the locked cycles lies
   within 3 ps of the whole circuit at taps 1 to 6. The open-line search is gone.

Copies late on gate loads and the default tolerance
   The line alone loaded each copy with nine gate loads and 12 fF, and ran at the default
   tolerance. At tt its copies came 6 to 8 ps after the whole circuit's at the same codes,
   which alone held the 64-edge rms at 8.0 ps. The real latch array as the load took 1.6 ps of
   that, and reltol 1e-4 another 2.4 to 2.9 ps (the copies of a tolerance-limited run come
   late). The line alone now drives the latch array at reltol 1e-4, for about 18 % more time.

Whole circuit timed before it settled
   The first whole-circuit edges were timed over cycles 2 to 6 of a run started from the lock
   run's state, and differed from the model by 22 ps rms. From that state the taps moved by up
   to 100 ps over the first five cycles (tap 8 from 516 to 627 ps after the clock at tt) at a
   steady vctrl, and the DLL alone from the same state did the same. Setting the starving biases
   from the lock run did not change it; setting the half-cells' starved source nodes (np and nn)
   did, and the taps then settle within two cycles. Every core run now starts with those nodes
   from the lock run. The core bench's earlier hits at cycles 5 to 15 came while the taps still
   moved, which is part of why the lock run's taps seemed 25 to 55 ps off the whole circuit's.

Model taps from the first locked cycles
   At ss the model's tap 1 came 11 ps after the whole circuit's, and the 64 edges agreed within
   7.4 ps rms. The mean over every cycle after the lock flag took in about 30 cycles in which the
   tracking gear still moved tap 8 by 45 ps, and the core deck's ref_out carried 15 fF where the
   lock run's carried 45 fF with the logic's clock pin. The model now takes the last 24 cycles of
   a 130-cycle lock run, at least 30 after the flag, and the core deck loads ref_out with the
   logic's clock pin as the lock run and the dll decks do.

Whole-circuit taps over too few cycles
   Starting the whole circuit with the half-cells' starved nodes from the lock run settled the
   DLL alone in two cycles, but not the whole circuit, which still took about five. Timed over
   cycles 2 to 7, the clean-clone run of ef16e26 read model_agreement at 16.95 ps at tt and 8.11
   ps at ss; over cycles 5 to 7 the same records gave 7.7 and 3.9 ps, with the taps 4 to 12 ps
   early, since the loop's bang-bang wander moves tap 8 by about 20 ps over about eleven cycles
   and the model takes the lock run's mean. The taps are now timed over cycles 5 to 16, which
   gave 1.42 ps at tt and 0.84 ps at ss, and the core bench's hits start at cycle 9 again.

Switching points by a sweep in the noise deck
   The noise deck finds each stage's switching point by bisecting its input over separate
   operating points, which at ff needs gmin stepping at most of them (about a minute a run). A
   DC sweep of the input, to carry the solution from point to point, was tried at ff, mismatch
   sample 2, and was slower: nearly every point of the sweep fell back to gmin stepping. The
   bisection was kept.

Flag latch set by the operating point
   The first flag delay measured in the latch deck found no rise: the set-only flag latch came
   out of the operating point already set. The deck now clears it before the copy comes, as the
   readout does.

Logic and its flow
------------------

A keyword as a signal name
   Yosys's SystemVerilog reader refused the first top, whose histogram counts were called
   ``bins``, a keyword of the language. They are now ``counts``.

Parameter reader in Icarus
   Icarus has no ``getc`` on strings, no associative arrays keyed by strings and no queue
   arguments to tasks, and a ``case`` on a string fails at run time. The model reads its
   parameter file with ``$sscanf`` into numbered slots.

Slow model run
   The first model run took 2 minutes 46 seconds for 10 passes. The latch states are now
   looked up in a table of the 16 decision points filled at load, all 64 are written when copy
   7 lands, the pass checks look at one bin a cycle, and the encoder's column counts are
   written out as sums. Ten passes at tt take 50 seconds. The model run still costs Icarus
   about 5 seconds a pass.

Unknown outputs in the reset test
   The first reset test of the placed logic saw every output unknown, because ``rst_n``
   started at 0 and the flip-flops never saw a falling edge. The bench now drives it to 0 in
   its initial block.

Ripple adders at the slow corner
   The first flow run used ``-noabc`` and the kit's full-adder map, and the readout's report
   path missed setup by 9.0 ns at the slow corner. The flow's own adder map took it to 4.1 ns
   after routing. The rest is one cycle of arithmetic in the readout, from the captured count
   to the reported cycle and the dead-time compare.

Readout setup at the slow corner (second and third attempts at flow_setup)
   Registering the code an edge after the decision left -3.20 ns: the sum of code, FLAG_DELAY
   and the chain choice mapped to a ripple of majority cells. Constant lags for each chain took
   it to -2.13 ns, where the 16-bit distance to the last report was the next ripple; a
   saturating age count took it to -1.93 ns. Four paths were then left: the decrements of the
   captured count, ``clear`` through a falling-edge register against the output budget, the
   chain choice through an adder after ``q``, and the dead-time compare. A five-deep history of
   the count, one rising-edge register for ``clear``, a table over the leading tap and the
   compare split over two edges closed the readout alone at +0.21 ns setup and +0.11 ns hold,
   with each report two cycles later than before.

The whole logic through the flow (fourth attempt at flow_setup)
   With ``sectick_digital`` as the top the worst path is the calibration's fine step, from the
   selected histogram count through the error, its scaling and the bank code's clamp into the
   bank register, -10.2 ns at the slow corner, with 421 endpoints failing. The encoder between
   the readout's snapshot and its code register is about 10 ns on its own (-5.9 ns in a
   separate run). The flow's repair after the clock tree ran for over half an hour without
   gain and the first routing of 40 % utilisation did not finish in 20 minutes. Repair is now
   left to placement, the core is at 30 %, and the two paths are to be pipelined: the fine step
   over three cycles of its own state, and the encoder in two stages ahead of the code
   register.

Coarse step past one LSB at ss
   With the line fitted exactly at code 0 and at the common code, the calibration at ss jumped
   from code 0 to code 6 in one pass: its step took 64 counts a code, and at ss a code moves
   every fine bin by about 98. Every fine bin then held about 1,160 counts and bin 0 only 85, so
   each later pass failed the half-LSB check and the calibration ended in error. The coarse step
   now takes 128 counts a code; at ss it goes 0, 3, 4, 5 and converges in 13 passes.

Control point search at ff
   At the default tolerance the open line's delay at ff scattered by about 10 ps a cell between
   nearby control voltages, the secant wandered (535, 495, 506, 492, 497, 497, 488 ps) and the
   core and model benches stopped. The search now runs at reltol 1e-4 and 20 ps steps, and at
   ff it ends 0.08 ps a cell off in 76 seconds.

Linear steps about the common code
   Steps taken as central differences about the common code matched the transistors within 2
   to 5 ps where the codes found stayed near it, but 9.7 ps at tt where bank 2 went to 15. The
   base was also an extrapolation to code 0, through which the coarse step walks. The base is
   now the measured line at code 0 and the steps are scaled so that the common code lands where
   it is measured; the model then matches the transistors at its codes within 3.3, 5.0 and
   3.5 ps rms at tt, ss and ff (runs of the line alone at the codes found, outside CI).

Copies out of order in the mismatch samples
   In both fixed-seed mismatch samples at tt the extracted line's copies came out of order:
   at code 0 copy 2 arrived 55 ps before copy 1 and copy 6 26 ps before copy 5, and at the
   common code by 91 and 33 ps. No pass of the calibration can then hold every fine bin, and it
   ended in error after six and seven passes. The nominal line is ordered at every corner. The
   cause was the tap buffers' minimum first stage on the slow tap edges of the extracted line
   (see "Copy spacings out of order under mismatch" under RC line).

Hits placed from the lock run's taps
   Without the idle whole-circuit run, the core bench places its hits from the taps of its lock
   run. With grounded gate loads on the taps these came 60 ps later than in the whole circuit
   at ss; with latch input devices whose drains are high and tails off, 33 ps at tt and 55 ps at
   ss. At ss every code of the short set then reads one high, and the function row is met only
   through its fitted common offset. The hits are now placed from an idle whole-circuit run
   from the same state, after the cells have settled (see "Whole circuit timed before it
   settled" under Model bench), and the core deck loads ref_out with the logic's clock pin as
   the lock run does.

CI time of the model, logic and flow landing
   The clean-clone run of commit 360c779 took 284.3 CPU minutes in 49.3 minutes, against 200
   and 35. The core bench's runs summed 92 minutes, the model bench's nine runs 59 (six of them
   mismatch samples that give no figure while the line's mismatch is open), the dll bench's
   four lock runs 44 and the flow 15 (32 CPU minutes). The first clean-clone run of the landing,
   on commit cf3176e, was stopped after the model and core benches failed at ff and in the
   samples; its flow figures (setup -11.2 ns, hold -0.52 ns, no routing violation) are the
   first of the whole logic.

End run cut at ss
   Reading the CI run's waveforms at ss, the line's end run with every bank at its top code
   stopped at 5.0 ns with copy 7 at 1.02 V: its mid-rail crossing, at 4.984 ns, was found with
   16 ps to spare, and in both mismatch samples it was not found. The end run now lasts 5.6 ns.
   The nominal runs near the trim codes end about 1.1 ns after copy 7's crossing, with every
   copy at the rail and edges of 120 ps.

Pass checks under counting noise
   With the model's hits at a seeded random phase the folded counts spread by 30 counts a bin,
   as real uncorrelated hits do, and the former calibration ended in error in 7 of 20 seeds at
   ss and 7 of 20 at ff: after the coarse step bin 0 was still over 2 LSB, and at code 0 a bin
   could be empty. The coarse step no longer checks its passes, the source is checked on two
   oscillator settings, the fine passes hold bins 1 to 7 alone to 0.5 to 2 LSB, and a full check
   pass comes before done. All 60 seeded calibrations on the tt, ss and ff tables then ended done.

A rail with no flag
   A bank at its rail moved the engine on to the next tap and done rose with a spacing at 1.18
   LSB. The calibration now raises ``saturated`` with done when a bank ends at its rail with its
   bin more than 96 counts off target, and the logic bench judges the model's tap INL against 0.5
   LSB.

The parameter reader in Verilator
   Verilator's ``$sscanf`` returns -1 when a line has fewer fields than conversions, so the
   model refused every line of its table there, and Icarus read ``"\r"`` as the letter r. The
   model now splits its lines by hand and tests white space by byte value. A comment that began
   with the simulator's name was read by Verilator as a pragma and stopped the build; it was
   reworded.

A slow planted fault
   The first reversed fine step never reached the rail test, which looked at the direction and
   not at the code, so each calibration spent its 64 passes and the fault's rerun took 600 CPU
   seconds. A step that cannot change its code now ends the tap, and the rerun takes 154 CPU
   seconds.

A line beyond the banks' range
   A converge case with copy 7 placed on copy 6 was tried and not kept. Bank 7 would have to add
   about 35 ps, which also lengthens the lower spacings, so the span passed the shortest cell
   (478 ps at tt), the folded histogram no longer saw spacing 7, and bank 7 ran to its rail. No
   calibration rule can trim that line; it is a case of the banks' range, not of the logic.

The whole logic through the flow (fifth attempt at flow_setup)
   With the flow's repairs on and the fine step spread over registered stages, each long path
   was cut in turn. A two-stage encoder still missed by 0.76 ns, so it has three stages with one
   adder each. The readout's code compare mapped to six majority cells (0.65 ns short) and is
   split over two edges. The mapper, which sees only the typical library, built majority and
   three- and four-input OR chains that take 0.6 to 1.0 ns each at the slow corner, so those
   cells are left out. The histogram's bin select and 14-bit increment (-2.2 ns) became a
   counter for each bin counted in halves, and the calibration's 15-bit differences (-1.96 ns)
   and 14-bit compare trees (-0.99 ns) were spread over two to three stages. Port budgets from
   the clock port lost the clock tree's 1.4 ns on outputs, so they now count from the registers'
   mean clock arrival, and hold repair put a 2 ns delay gate on the reset tree, so the reset's
   removal is not timed (it is released between a rising and a falling edge). A one-hot state
   register made the bank paths worse (-1.05 ns) and was reverted. The run then routed with no
   violation and hold at +0.16 ns, but setup missed by 0.05 ns on 20 calibration endpoints
   behind the state decode.

Coarse step past one LSB on the line with 8 fF units
   With the coarse step at 64 counts a code, the ss table of the line as now drawn went from
   code 0 to code 8 in one step, since a code moves its widest bin by about 98 counts there.
   Bins 2 to 6 then held 1.14 to 1.24 LSB and bin 0 only 0.3. The first fine step lengthened
   spacing 7, the span passed the cell, the folded bins no longer measured the spacings, and
   the calibration ended in error after seven passes. The coarse step now takes 128 counts a
   code and approaches one LSB from below, as it did before the 64-count step.

A locked source across a bin edge
   On the model tables of this line, which carry the lock run's wander (about 20 ps from cycle
   to cycle), a setting locked to the reference put its hits in two neighbouring bins (3,150
   and 5,042) instead of one. The degenerate check, 7/8 of the hits in one bin, let it pass, and
   with every setting locked two of them agreed, so the source check accepted a beating source
   and the calibration failed only passes later. The logic bench's beating cases caught it. A
   pass is now degenerate with 7/8 of its hits in one bin or in two neighbours.

Fine steps sized for the 4 fF units
   With the 8 fF units a code of bank k moves its bin about 2.5 times as far as before (bank 1:
   22 counts at tt and 32 at ss). With the old divisors, 8 to 51, bank 1 of the ss mismatch
   sample 1 went from code 5 to 28 in one step at seed 6, spacing 2 fell under half an LSB,
   and four failed passes ended the calibration in error. The error is now divided by 32 for
   banks 1 to 5, 51.2 for bank 6 and 85.3 for bank 7, and all 180 seeded calibrations on the
   nine tables end done.

A summed pair of bins over the period
   The first check for a locked source split over two bins added the two neighbours' counts
   behind the bin select, and the flow missed setup by 2.74 ns there at the slow corner. Six
   bins under 1/8 LSB now mark the pass, a compare of a bin's high bits and a small count.

CI time of the line, calibration and logic landing (third attempt)
   The core bench now takes the DLL's state from its model fit's lock run, the model's bank steps
   are one-sided (ten line runs a fit instead of seventeen) and the model runs in Verilator,
   where the logic's pipelining had made Icarus take several minutes a calibration. That was
   spent again on what this landing needed: a 130-cycle lock run in every model fit, a
   whole-circuit run for the bin edges at each corner, and settled idle cycles in the core runs.
   From single-bench runs outside CI the whole run is estimated at about 300 CPU minutes,
   against 200.

Time-outs under a full machine
   The CI run of commit 46df5d3, whose changes from the passing clean-clone run of 145458d were
   documents and one deck comment, ended SIGNOFF FAIL in its spec check after 117.0 minutes and
   774.0 CPU minutes; its report was not kept, so the failing row is not known from it. In the
   run of 145458d, with every core busy, several runs had come within a few minutes of their
   time-outs: the dll bench at ff took 29.8 minutes against signoff's 30, the model bench at ff
   58.0 against 60, and the model fit's lock run at ff 34.3 against the bench's own 40. A
   time-out fails its row, and a run 5 % busier is enough. The machine slows every run under
   load: the lock deck at ff cut to 40 ns took 79 s alone and 116 to 121 s each with eight
   copies at once. The time-outs now leave room (dll and dll_powerup 60 minutes, model 150,
   core 180, a lock or whole-circuit run 90, a line run 60), and the longest chain is shorter:
   in the model fit the oscillator runs beside the lock run and the latch beside the noise
   deck, the core bench's idle run starts as soon as the lock run ends, with its banks at the
   line fit's common code, since with no hit the banks load only the line, and the logic bench
   runs four calibrations at once. Run through signoff sim at tt outside CI, the model bench
   printed the same figures as in the run of 145458d, its two mismatch samples too, and the
   core bench the same rows; its idle run's tap 1 moved by 0.6 ps and the flag margin by 0.01
   LSB. The clean-clone run of ea415ac, with these changes, ended SIGNOFF PASS for both
   sign-offs after 729.5 CPU minutes in 104.1 minutes: its spec check took 5,511 s against
   5,631 in the run of 145458d and its faults 509 s against 770; every row's figure but
   flag_margin's (24.13 and 25.71 LSB at tt and ff, from 24.14 and 25.75) read as in that run.

The calibration's state decode (sixth attempt at flow_setup)
   The 20 endpoints left at -0.05 ns all began at the calibration's state decode. The last move's
   registers and the step's two parts now load on flags registered a cycle ahead, the scaled
   step keeps only its low seven bits with a flag for any higher one, and the pass count takes
   its increment an edge after the collect state. Adding the step's halves over two edges was
   tried and missed by 0.99 ns after global routing, since the share select and the add then
   shared one cycle. The flow then closed at +0.028 ns setup and +0.143 ns hold with no routing
   violation (flow bench at commit 81323df, outside CI).
