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
     - Rows dll_lock and dll_phase_error; the dll bench prints the delay ends and the pump
       currents at the lock point.
   * - DR4
     - serious
     - ss, 1.62 V. The long edge runs on the fixed floor current, so 4.4 ns at ff becomes about
       3.6 ns at ss, below T, and the loop never locks.
     - Long edge at least 4.4 ns and short edge at most 3.6 ns at every corner and crossing.
     - Row dll_lock at every corner and the delay ends printed by the dll bench. The crossings
       are run later, before the corners close.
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
     - The bias mirror's oscillator leg now. The checks on each pass come with the calibration
       engine, later.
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
     - Later, with the calibration engine and its logic bench.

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
     - Later, with the calibration engine, which stands in the pending list with this rule.
   * - DR14
     - serious
     - Static phase error is simulated without mismatch, its main cause. A detector offset sigma
       of 10 ps would leave the dll row passing while about 5 % of chips exceed 20 ps.
     - A fixed-seed mismatch bench of the detector with its two matched buffers at each corner.
       Its three-sigma offset is added to the dll bench's phase error and the sum is held to 20 ps.
     - Row detector_offset (pd_offset bench, 30 samples) and the goal
       phase_error_with_offset_ps.
