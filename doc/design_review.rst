.. ==========================================================================
.. design_review.rst    plan review findings and their coverage
.. ==========================================================================

=====================
echolock plan review
=====================

1. Findings
===========

The plan was reviewed before any design work by reviewers who read only the
specification, the plan and the locked limits. The table below keeps each
finding with its failing case, its severity, the fix taken into the plan, and
the test or run of this project that covers it. A finding whose test is not
built yet has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - C3 sits in parallel with C2 below 10 MHz, so the filter poles fall far
       below their intent and the exact impedance with the 4 ns hold delay
       gives 41 to 47 degrees of phase margin.
     - High
     - Loop computed from the exact impedance, the hold delay and the vtune
       capacitance in C3. R1 14 kohm, C1 60 pF, C2 2.0 pF, R3 10 kohm,
       C3 0.2 pF plus about 0.3 pF, I_cp 0.44 mA.
     - ``filter`` bench: AC of loop_filter with the varactor attached against
       the exact impedance, and the phase margin from it with the hold delay.
       The model row is pending.
   * - DR-2
     - A beta multiplier alone moves every current by x0.55 to x1.9 at the
       corner crossings, so I_cp R1 and the buffer swing fall out of range.
     - High
     - bias_track sets tails and the pump as a fraction of vdd across rppd.
     - ``bias`` bench at every corner, with the crossings run outside CI.
   * - DR-3
     - A varactor span of 1.4 band steps gives under 30% overlap, and the
       256-cycle count cannot place the band within one step.
     - High
     - Varactor span of at least 2.4 band steps at slow, and the search
       finished in closed loop with vtune windows.
     - ``vco`` bench rows tuning_low, tuning_high and band_overlap. The logic
       bench sweep is pending with the logic.
   * - DR-4
     - A 16-cycle frequency window cannot hold 10 ppm in fractional mode.
     - High
     - Frequency judged over 128 reference cycles, phase over 16 cycles net of
       the modulator's quantisation.
     - Pending: the model test that holds ideal lock for 50,000 cycles.
   * - DR-5
     - Realignment on wake ignores the frozen modulator's accumulated
       quantisation.
     - High
     - Release offset by the frozen quantisation, placed with the four
       div2_quad phases, and a boost gear.
     - Pending: standby, wake and the model's relock figure.
   * - DR-6
     - A lock window inside the modulator's swing sets the sticky fault.
     - High
     - Window of +-(2 T_in + 150 ps) in fractional mode.
     - Pending with the logic.
   * - DR-7
     - A lost reference, a band out of reach or standby during calibration
       leaves lock and fault wrong.
     - High
     - Watchdog on the divider clock, lock timeout and repeated search.
     - Pending with the logic.
   * - DR-8
     - The kit flop's reset alone is 379 ps at slow, so a 250 ps maximum
       pulse cannot be built and a short pulse opens a dead zone.
     - Medium
     - The pulse is a minimum, and pump charge is linear through zero.
     - ``pump`` bench: reset pulse width, and charge against phase error over
       +-100 ps in 5 ps steps with no flat step.
   * - DR-9
     - The jitter budget understated the modulator and folding terms.
     - Medium
     - Budget re-split to 1.4 ps, 2% pump match, no offset current.
     - Pending: the model's jitter estimate.
   * - DR-10
     - The suite's CPU time was understated.
     - Medium
     - One ISF transient with about 36 kicks, oscillator points started at
       amplitude, carrier-free settling run.
     - Every bench prints its wall time, and CI prints them after sign-off.
   * - DR-11
     - The 40-cycle hold rows pass only from a known start.
     - Medium
     - Tank at amplitude from .ic, vtune preset from the tuning curve with
       the real loads, a 50 ps step from a delayed reference.
     - ``loop`` bench prints its starting phase and frequency errors.

2. Cases from the second review
===============================

A second reading of the plan worked six more cases by hand. None of the parts
they concern is built yet, so each case is kept below with the rule that its
part must follow, and each has a row in ``signoff/pending`` until the part and
its test exist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - 2.1
     - On wake only the I phase clocks the MMD, so a plain reset release
       places the first edge on a 417 ps grid (at least +-208 ps), and no
       block selects among the four phases or measures the restarted
       oscillator against the reference. Relock then takes about 1.6 us.
     - High
     - A phase selector before the MMD and a sampler of the four div2_quad
       phases at the reference edge. The model takes the alignment error
       measured on transistors at every corner, not +-60 ps.
     - Pending (wake_realignment, relock).
   * - 2.2
     - A rate written during standby wakes on the old band code, 240 MHz
       from the target, and the loop never locks.
     - High
     - Any write of N_int, fraction or mode clears the search-complete flag,
       and a wake with the flag clear runs the search.
     - Pending (logic_bench), with this sequence as a logic bench case.
   * - 2.3
     - lock_detect at about 125 MHz cannot make +-250 ps and +-983 ps windows
       from cell delays, which move by corner, so a healthy fractional loop
       can drop lock.
     - High
     - A transistor block makes both windows, for example from the
       div2_quad phases, and gives lock_detect flags. Its limits are benched
       at every corner.
     - Pending (lock_window_block).
   * - 2.4
     - A code accepted at -40 C with vtune just inside vdd - 0.8 V leaves
       0.3 V, about 0.56 of a band step, for drift to 125 C.
     - Medium
     - Frequency drift at a fixed code from -40 to 125 C is benched, and the
       varactor span and acceptance window leave more tuning than the drift
       in both directions.
     - Pending (temperature_drift). The vco bench shows 67 to 80% band
       overlap over the corners, which bounds the span but not the drift.
   * - 2.5
     - A natural 8 ns constraint passes while a divider period at modulus 16
       and 4.8 GHz lasts 6.67 ns, and less during acquisition.
     - High
     - The divider clock is constrained to 16 MMD input cycles at the highest
       acquisition frequency (5.98 ns at 5.35 GHz), and the modulus outputs to
       the retiming flops' capture, which the MMD's timing rule puts at 9 input
       cycles after div_clk rises (3.3 ns at 5.35 GHz).
     - Pending (the flow rows, flow_divider_clock).
   * - 2.6
     - Boost at four times I_cp puts up to 1.47 pC on C2 in one cycle of the
       modulator's swing, a 0.73 V kick against the 0.15 V limit, so the pump
       leaves its matched range on one side.
     - High
     - Boost is allowed only where the kick stays inside the pump's matched
       range, and the model takes the pump's measured current against output
       voltage in both boost states.
     - Pending (boost_range, relock).

3. Findings from the review of the first loop
=============================================

The first complete transistor loop was read as a design review. Its findings
R-1 and R-14 concern the loop bench itself and are kept below. The table
gains the other findings with the repairs that they ask for.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The whole transistor loop costs 5 to 10 s a simulated ns, so the
       40-cycle typical run never reached its measured cycles.
     - High
     - A power-up session of 3 us at a long step under gear, then the
       oscillating session from its end state through .ic, under trap at a
       fixed step of 1/(50 f). The tuning preset comes from the oscillator
       bench at the same step. KLU is not used, because it refuses .ic on
       the nodes between rppd segments, and ngspice's stop and resume
       ended every transistor run at the stop, so the reference is placed
       by a short pre-run.
     - ``make loop40`` and ``make loop10``, recorded in doc/loop_runs.md.
       The 40-cycle run takes about 57 minutes on one core, longer than CI
       allows one bench, so its rows are in ``signoff/pending``.
   * - R-14
     - The loop did not lock when it was closed, because the pump's bias
       and replica servo had not settled and each reset pulse dumped about
       -0.4 pC on the filter.
     - High
     - The loop closes only after the 3 us power-up, with the reference
       held low through it. The pump's start-up case times the match of up
       and down from the supply ramp.
     - doc/loop_runs.md, attempt 6: right-sign correction from the first
       cycle. ``make pump-startup``: up and down did not match within 2% in
       4 us (doc/notes/pump.md, section 10), listed in ``signoff/pending``.
