Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and
the plan and who worked concrete cases through it. Each finding below names its failing case, the
fix taken into the plan and what covers it in this project now. "Later" means the part that would
cover it is not built yet and the item stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - serious
     - RC line at ff, -40 C, cap low, longest code. The MIM edge term and the poly width term
       were missed, so an 805 ps typical span shrinks to 500-535 ps, under 569 ps.
     - Corner factors taken from the kit's width terms. At tt the shortest span is at most
       230 ps and the longest at least 920 ps (870 ps with 9 fF units).
     - Rows span_min and span_max at every corner (rcline bench), schematic now, extracted later.
   * - DR2
     - serious
     - DLL start-up at ff with a 1.2 ns shortest delay. A synchroniser in the loop keeps
       acquisition on past T and recovery at the tracking current takes 90-165 cycles.
     - Forced longer delay until the first "early", detector-steered acquisition, set-only gear
       flags clocked on pd_ref, pump driven by the detector flip-flop with no synchroniser.
     - Rows dll_lock and dll_wander at every corner (dll bench).
   * - DR3
     - serious
     - ss, 1.62 V, 105 C with the delay range taken at the rails. Lock sits within 110 mV of a
       rail where the pump's cascode is in triode.
     - Delay range judged at the pump's compliance edges, vctrl at least 0.5 V inside each rail.
     - Rows dll_lock and dll_phase_error and own row long_edge_swing; the dll bench prints
       vctrl at lock, and the dll_range bench the delay ends and the pump currents at both
       compliance edges.
   * - DR4
     - serious
     - ss, 1.62 V. The long edge runs on the fixed floor current, so 4.4 ns at ff becomes about
       3.6 ns at ss, below T, and the loop never locks.
     - Long edge at least 4.4 ns and short edge at most 3.6 ns at every corner and crossing.
     - Row dll_lock at every corner, own rows dll_short_edge_cold and long_edge_swing_hot,
       the delay ends printed by the dll_range bench, and the crossings table.
   * - DR5
     - serious
     - Hits at 0 ns and 5 ns. A toggling flag lets hit 1 be reported with hit 2's phase, and two
       hits 2 ns apart cancel.
     - Set-only flag cleared by the logic, an armed edge-sensitive gate and a set-only overrun
       latch in the hit selector.
     - The core bench's hit pair inside the dead time, and the readout's Icarus bench.
   * - DR6
     - serious
     - The oscillator pulled onto 250/m MHz through a shared bias gate line, so every hit lands
       in one folded bin and calibration runs away unflagged.
     - The oscillator's own mirror leg with a decoupled gate, calibration only while locked,
       every pass checked, retries on another setting.
     - The bias mirror's oscillator leg, and the logic bench's not-locked, lock-lost, one
       setting beating and every setting beating cases (rtl bench).
   * - DR7
     - serious
     - The core bench at ff with the typical bank codes reads 2 LSB off.
     - The core bench trims the common code on the line alone at its own corner and places its
       hits relative to the measured copy-0 delay.
     - Rows function_typ and function (core bench).
   * - DR8
     - serious
     - About 1,750 devices over 1 us give 17-80 minutes a core run.
     - The core bench starts from the DLL's locked state by ``.ic``. Circuit faults aim at short
       benches. One core run at tt is timed and recorded.
     - The core run time recorded in the README.
   * - DR9
     - minor
     - An 8 ps tracking step adds a 4 ps rest band, giving 21 ps against 20 ps.
     - Tracking step at most 4 ps.
     - Row dll_phase_error (dll bench).
   * - DR10
     - minor
     - Bank k moves spacing k by 1/(8-k) of the common step, 0.39 ps on tap 1, below one
       pass's noise.
     - Calibration moves bank k by up to (8-k) codes a pass.
     - The logic bench's converge cases at tt, ss and ff, and row tap_inl (model bench, every
       corner).

Second round
------------

A second reading of the plan and the specification, again without simulation, gave four more
cases. Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR11
     - serious
     - Copy 3's eight latches wired one tap over. The code then reads one high for f = 0 to 4 and
       right for 5 to 7, a 1 LSB error that the function rows allow, and no other row reads the
       latch outputs. On silicon codes 4 and 5 merge and calibration fails on every chip.
     - The core bench decodes each copy's latched state and compares it with the state that the
       tap crossings and copy arrivals of the same run predict, away from the aperture. Its hits
       cover every value of f twice.
     - Row copy_states (core bench, every corner).
   * - DR12
     - serious
     - A flag that rises at the synchroniser's sampling edge is reported one cycle early or late,
       so two hits of equal code can differ by a whole period (64 LSB) with every row passing.
     - The readout samples the flag on both clock edges, the code picks the sample taken far from
       the flag's rise, and each report carries the hit's own reference cycle.
     - The readout's Icarus bench over all 64 codes, and row hit_cycle (core bench).
   * - DR13
     - serious
     - Calibration starts at the shortest code, where folded bin 0 is the cell minus the span
       (at least 270 ps at tt), so it holds about 4,400 of 8,192 hits and every pass fails the
       0.5 to 2 bin check with a perfectly uniform oscillator.
     - The bin limits apply only after the coarse step. During the coarse step the hit source
       is checked by comparing histograms from two oscillator settings at the same code.
     - rtl/calibration.sv applies the bin limits only after the coarse step; the logic bench's
       beating cases.
   * - DR14
     - serious
     - Static phase error is simulated without mismatch, its main cause. A detector offset sigma
       of 10 ps would leave the dll row passing while about 5 % of chips exceed 20 ps.
     - A fixed-seed mismatch bench of the detector with its two matched buffers at each corner.
       Its three-sigma offset is added to the dll bench's phase error and the sum is held to 20 ps.
     - Row detector_offset (pd_offset bench, 30 samples) and the goal
       phase_error_with_offset_ps.

Review of the first circuit
---------------------------

The landed first circuit was reviewed by reading its netlists and decks and by running its
benches outside CI, with probes added where the latches and the detector look. Each finding names
the run that showed it. Figures in the last column are from the runs named in the README's
results table.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - Cell 4 timed between internal cell outputs read sigma 14.4 ps, but between the tap buffer
       outputs that the latches sample it read 40.9 ps, because each small tap buffer turned
       threshold mismatch on a starved edge into 24-26 ps of delay spread.
     - Row cell_mismatch is now timed between tap buffer outputs. The line is now made of
       inverting half-cells, each sharpened by a static inverter sized for matching, with the
       taps and the detector on the static nodes. Its first two attempts met the row but their
       loop did not settle everywhere. The third takes its tracking current from a replica of
       the control leg, so the step stays small where the line's gain is high (ff).
     - Row cell_mismatch (dll_mismatch, 30 samples at tt) and rows dll_lock, dll_phase_error
       and dll_wander at every corner.
   * - R2
     - serious
     - Detector offset with its buffers 43.0 ps at three sigma, from the same small input
       devices on slow edges.
     - A flip-flop sized for matching reached 24.8 ps with sharp edges. The detector is now a
       rising-edge arbiter with a decision latch, fed by pd buffers equal to the tap buffers
       on the half-cell line's sharp edges.
     - Row detector_offset (pd_offset, 30 samples at tt) and the goal
       phase_error_with_offset_ps.
   * - R3
     - serious
     - Slow-cold crossing (ss, 1.62 V, -40 C): short edge 3.78 ns and lock in 93 cycles, with
       any added node load pushing the short edge past the period.
     - Own rows at the crossing. The half-cell line's stronger control leg gives a 3.43 ns
       short edge there, and with the arbiter detector its loop locks in about 50 cycles.
     - Own rows dll_short_edge_cold (dll_range bench at ss, -40 C) and dll_lock_cold (dll
       bench at ss, -40 C).
   * - R4
     - minor
     - Fast-hot at high supply with vctrl at its long edge: cell 8 never rises, so the line
       swallows the reference. Tap duty cycle was printed nowhere.
     - The dll bench prints tap duty at lock. The dll_range bench holds vctrl at each
       compliance edge and prints the line delay, the smallest tap swing and the pump
       currents there.
     - Own rows tap_duty (dll bench), long_edge_swing (dll_range, every corner) and
       long_edge_swing_hot (dll_range at ff, 105 C), and the crossings table.
   * - R5
     - serious
     - The pd_offset bisection window of plus or minus 32 ps clipped any sample beyond it, so
       sigma was understated.
     - Window of plus or minus 250 ps, and a sample that ends at the window's edge fails the run.
     - Row detector_offset.
   * - R6
     - serious
     - The 1.26 um bank unit is under the 2 um minimum of Magic's MIM generator, so the bank
       could not be drawn as simulated.
     - The units are painted within the kit's capm rules, in compact common-centroid tiles
       with a ring of dummies. The unit is now 1.8 um, still under the generator's minimum
       and painted the same way.
     - Rows span_min and span_max on the extracted line (``rcline.toml`` and the models
       configuration).
   * - R7
     - minor
     - The function row read 1 LSB at ss and ff against a limit of 1 LSB.
     - The core bench names the copy and the tap of every off code. The cause was the bench's
       own hit placement: it timed the taps in a lock run whose gate loads made them about
       40 ps later than in the whole circuit. The taps are now timed in an idle run of the
       whole circuit from the same locked state. The one-LSB codes left (20 and 43 of the
       short set at every corner) each have a copy within 12 ps of a tap's decision point,
       because one common bank code leaves the fine bins uneven (spans of 415 to 430 ps
       against 437.5 ps). The core bench now trims every tap by the calibration on the model
       fitted at its own corner, and places its hits from the lock run's taps.
     - Rows function_typ and function, and the hit report of the core bench.
   * - R8
     - minor
     - Core decks inside Python strings, size reasons in group comments, some blocks with no
       wire estimates.
     - Decks are plain files under benches/ with a generated include. Reasons beside the devices,
       wire estimates in every schematic block, the DLL's pump, bias and detector included.
     - The netlists under spice/.
   * - R9
     - serious
     - FLAG_DELAY of 18 LSB against a flag that arrives 31 LSB plus the code after the reference
       edge at tt and 33 at ss, so codes near 31 and 63 were reported a cycle late at ss.
     - FLAG_DELAY set from the flag timing measured at every corner. The readout bench takes
       the measured tap phase and copy-to-flag delay at tt, ss and ff, and the core bench has
       codes 29 to 31 and 61 to 63.
     - Own row flag_margin and row hit_cycle (core bench, every corner, against the true cycle),
       and the readout's Icarus bench.
   * - R10
     - serious
     - Segments fitted at tt alone tilted the spacings in opposite directions at ss and ff, so
       the planned calibration could not reach the tap INL row.
     - Segments refitted for the least tilt over three corners, and the rcline bench prints
       every spacing at each corner's trim code. The calibration's coarse step stops on the
       widest fine bin reaching one LSB and its fine steps go both ways.
     - rcline figures at every corner; rows tap_inl and rms_error (model bench) and the logic
       bench's converge cases with the ss and ff tilts.
   * - R11
     - serious
     - The res_generic_po heads' contact resistance, in neither the model nor a device
       extraction, took span_min at ss to 322.9 ps.
     - The line is one poly bar with each tap contacted on a side stub, so only the launch
       resistor's ten-licon head is in the line's path. The line is simulated from Magic's
       resistance and capacitance extraction, which carries the licons and the tap poly.
     - Row span_min at ss, extracted with resistance.
   * - R12
     - minor
     - ``locked`` is set-only, so a later loss of lock stops neither readout nor calibration.
     - The logic treats ``locked`` as a level: its fall stops the calibration with an error and
       returns the readout to its unlocked state.
     - The logic bench's lock-lost case (rtl bench).
   * - R13
     - minor
     - The core bench timed taps at 0.7 VDD, a level fitted at tt, at every corner.
     - The core bench measures where one hit latch decides, at its own corner, by replaying the
       run's own tap and copy edges into it.
     - Rows copy_states and function at every corner.
   * - R14
     - minor
     - The latch decides 10-13 ps away from the tap crossing that the bench took as the bin
       edge, beyond the 8 ps allowed between model and transistors.
     - The latch's own decision point, measured with its real input edges at each corner, is
       part of every bin edge the core bench uses, and the model bench measures it at its own
       corner with its own tap and copy edges.
     - Row model_agreement (model bench, every corner).

Review of the model, the logic and the flow
-------------------------------------------

The model bench, the calibration logic and the stock flow were read against the circuits and run
outside CI at tt, ss and ff before the landing's clean-clone run. Each finding names the run that
showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - M1
     - serious
     - Bank steps taken from code 0 and added missed the extracted line by 33 to 47 ps at the
       codes found at tt, because the line slows faster than its bank load grows.
     - The base is the line at code 0 and the steps are scaled so that the common code lands
       where it is measured.
     - Row model_agreement (model bench, every corner).
   * - M2
     - serious
     - Tap 0 drove no load, so cell 1 saw less Miller load than cells 2 to 8 and the interval
       from tap 8 to the next tap 1 was 523 ps in the whole circuit at tt. The model's DNL was
       0.9 to 1.3 LSB in that bin.
     - Tap 0 carries a load like the latch array's (delay_line).
     - Rows dll_lock, dll_phase_error, function and the stretch row dnl.
   * - M3
     - serious
     - The coarse step took 64 counts a code and jumped from code 0 to 6 at ss, past one LSB,
       leaving bin 0 under half an LSB, so every later pass failed and calibration ended in error.
     - The coarse step takes 128 counts a code.
     - Row tap_inl at ss (model bench) and the logic bench's converge cases.
   * - M4
     - serious
     - In the fixed-seed mismatch samples at tt the extracted line's copies arrive out of order
       by up to 91 ps, so no calibration pass holds every fine bin.
     - Not found yet; the line's first buffer stage and its MIM units are the suspects.
     - Row rms_error, in the pending list.
   * - M5
     - serious
     - The calibration's fine step and the encoder are each one cycle of 10 to 15 ns at the
       slow corner, against the 4 ns period of the logic's clock.
     - The readout alone now closes; the fine step and the encoder are to be pipelined.
     - Rows flow_setup and flow_hold, in the pending list.
   * - M6
     - minor
     - The core bench places its hits from the lock run's taps, which come 33 ps (tt) and 55 ps
       (ss) later than in the whole circuit, so at ss every code of the short set reads one
       high and only the function row's fitted common offset makes it exact.
     - Open. The lock run's tap loads are now latch input devices with their drains high and
       tails off, which did not close the gap; the taps are timed in the whole circuit while the
       hits come, and tap1_placement_ps prints the gap. Timing them in a short idle run of the
       whole circuit before the hits, as the bench did before, is the fix, at 4 to 7 CPU minutes
       a corner.
     - tap1_placement_ps and hits.txt of the core bench at every corner.

Review of the model and logic landing
-------------------------------------

The landing that brought the model, the calibration logic, the flow and the datasheet was read
again and run outside CI: the line alone and the rcline bench under mismatch on the extracted
line, a clean-clone CI run, the core deck on hit phases it had never used, and an emulation of
the calibration on the model's tables with counting noise. Each finding below names the run or
row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R15
     - serious
     - On the extracted line the tap edges took 818 to 870 ps from 10 to 90 % at tt, because
       each off bank bit still loads its tap through its bottom-plate node. The minimum first
       stage of each tap buffer then gave 20 to 31 ps of delay sigma, copy spacings had a sigma
       of 31 to 76 ps, copies came out of order in the mismatch samples, and no calibration of
       those samples converged.
     - The first stage of each tap buffer is a 3.6/0.3 um nfet and a 0.84/0.3 um pfet, tripping
       low on the tap edge where it is steepest, and the launch resistor is halved for sharper
       tap edges. Segments 1 to 5 are wider against the poly's own mismatch. The bank unit is
       8 fF (1.8 um) in place of 4 fF, which raises each bank's on/off ratio, and the segments
       were refitted at 0.6 of their former resistance. Banks 6 and 7 cover +/-21 ps about
       every corner's trim code; banks 1 to 5 do not, since bank k moves only its own share of
       the load behind spacing k (listed in ``signoff/pending``).
     - Own rows spacing1 to spacing7 (copy_spacing bench on the extracted line, 30 samples,
       sigma at most 7 ps), rows span_min and span_max at every corner, and rms_error at its
       fixed-seed samples.
   * - R16
     - serious
     - With multinomial counts the coarse step left bin 0 over 2 LSB in about a quarter of the
       calibrations at ss and ff, and a mismatched line left a fine bin empty at code 0. The
       model's oscillator fired at an exact period and the logic bench ran one seed, so neither
       showed it.
     - The model's hits take a seeded random phase. The coarse step tolerates empty and wide
       bins, takes one code for each 128 counts that the widest bin lacks, and checks the hit
       source on two oscillator settings, a pass with 7/8 of its hits in one bin or two
       neighbours failing at once. The fine steps hold bins 1 to 7 to 0.5 to 2 LSB with bin 0
       as the remainder, and a full check pass comes before done.
     - Own row calibration_errors: the logic bench's converge case over 20 seeds at each
       corner's table and at the mismatch samples' fitted tables.
   * - R17
     - serious
     - A bank at its rail moved the engine on with no flag, and done rose with a spacing at
       1.18 LSB. The bench compared against the best codes under the same rails, so it never
       judged the 0.5 LSB limit.
     - The output ``saturated`` rises with done when a bank ends at its rail with its bin
       still off target (datasheet, calibration). The bench judges the model's tap INL against
       0.5 LSB.
     - Own row calibration_inl (logic bench, every seed and table) and row tap_inl (model
       bench, extracted line).
   * - R18
     - serious
     - model_agreement built both edge sets from the same tap rises and decision offset, so it
       would not move if either were wrong.
     - The model's edges come from its own parameters. The transistor edges come from a run of
       the whole circuit at the codes found: taps at the latch inputs over its settled idle
       cycles, copies at the latch clocks after one hit, and the latch's decision point from
       that run's own tap and copy edges.
     - Row model_agreement (model bench, every corner).
   * - R19
     - minor
     - FLAG_PS, LOCK_CYCLES and WANDER_PS were typed per corner, and every mismatch sample and
       any unknown corner reused them.
     - The model bench takes the lock time and the wander from its own lock run, the flag
       delay from its own latch run, and the jitter from a .noise estimate, at each corner and
       sample.
     - model_params.txt of each model bench run, read at the next review.
   * - R20
     - serious
     - The calibrated sweep's DNL alternated by about 0.2 LSB from code to code at tt, because
       a typed 2 us sine of wander was sampled at opposite phases by successive bin edges.
     - The wander is the lock run's trace at lock. DNL is taken by code density of 32,768
       random hits, and the rms error over the same hits, spread in time.
     - Rows rms_error and dnl (stretch).
   * - R21
     - serious
     - The whole logic missed setup by 9.7 ns at the slow corner: the calibration's fine step
       and the encoder were each one long cycle, and the flow skipped its repairs.
     - The fine step's arithmetic, the histogram's counters and the calibration's compare trees
       are spread over registered stages, the encoder has three stages ahead of the code
       register, the readout's code compare takes two edges (reports come three cycles later),
       and the flow runs with every repair on.
     - Rows flow_setup, flow_hold and flow_routed (flow bench).
   * - R22
     - minor
     - The plots were drawn from a test file, their captions named no sample, the design
       failures log differed from the code in two figures, the datasheet's layout figures named
       no run, and CI printed Magic's 39,000-line log.
     - The data behind each plot is kept in ``doc/data`` with its generator and run, and
       ``make plots`` draws from it. The log entries are corrected. Magic's log goes to
       ``build/layout/magic.log``.
     - Read at the next review.
   * - R23
     - serious
     - Released 40 ns after power-up, vctrl stayed near 0 V and the DLL did not lock.
     - rst_n is held at least 5 us after power-up or a supply drop (datasheet).
     - Rows powerup_lock and powerup_lock_cold (dll_powerup bench).
