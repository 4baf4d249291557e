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
       Row phase_margin from the ``model`` bench's own decks at every corner:
       54.29, 55.96 and 57.03 degrees at slow, typ and fast in its runs by
       hand (Loop model design notes, section 4), with
       tests/test_model_margin.py.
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
     - tests/test_model_loop.py, test_frequency_windows_in_fractional_lock:
       50,000 noiseless cycles at N 19.2, 20.16 and 19.618 with every
       128-cycle window within 10 ppm (worst 9.35 ppm at 19.2) while the
       16-cycle statistic exceeds it in 43 to 51% of windows.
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
     - Row jitter from the ``model`` bench at slow: 1.140 ps rms estimate at
       fraction 0.16 (0.998 ps at 0.2), with each source's share printed
       (Loop model design notes, section 4), and tests/test_model_noise.py
       and tests/test_model_jitter.py. The pump's match is the pump bench's
       row pump_match at every corner.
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
     - The loop bench's ten cycles started in lock print
       loop.start_phase_error_ps and loop.start_freq_error_ppm at every
       corner (1.73, 2.28 and 1.35 ps, -61.7, -120.7 and -16.5 ppm in
       the Loop runs record, section 7), and its settling run prints
       loop.settle_start_phase_error_ps from the 50 ps step (-50.14,
       -50.62 and -49.85 ps, section 9). The model is held against the
       settling run's response to that step at every corner (row
       model_agreement); it has not been run against the 40-cycle
       transistor figures.

2. Cases from the second review
===============================

A second reading of the plan worked six more cases by hand. Each case is kept
below with the rule that its part must follow and the run or test that covers
it, or its row in ``signoff/pending`` while the part or its figure is open.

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
     - phase_select (eight phases, finding W-0 of section 9) and
       phase_sampler in the IP netlist, and row wake_alignment from the
       wake bench at every corner. The row is missed and pending with its
       best figure: at typical every release at 5.04 GHz came within
       27.9 ps, and every first divider edge at 4.8 GHz one input cycle
       late (452.7 ps, finding W-1), Wake realignment design notes,
       section 5. Relock is pending with the logic.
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
     - lock_window in the IP netlist, counting quarter periods of the
       divider input on four clocks from I and Q, and the window bench at
       every corner. Rows lock_window_integer_inner and _outer and
       lock_window_fractional_inner and _outer met at typ, slow and fast
       (integer limits 172.7 to 340.2 ps, fractional limits 71.9 to
       233.0 ps outside 2 T_in, Lock window design notes, section 4).
   * - 2.4
     - A code accepted at -40 C with vtune just inside vdd - 0.8 V leaves
       0.3 V, about 0.56 of a band step, for drift to 125 C.
     - Medium
     - Frequency drift at a fixed code from -40 to 125 C is benched, and the
       varactor span and acceptance window leave more tuning than the drift
       in both directions.
     - The drift bench at every corner. The tank falls by 6,624 to
       7,113 ppm from -40 to 125 C at a fixed code, so rows
       tuning_span_drift and monitor_window_drift are unmet (-4478 to
       -6244 ppm and -5906 to -6096 ppm) after three recorded changes of
       the varactor's stagger bias, and pending with their best figures
       (Temperature drift design notes, sections 3 to 5).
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
     - Row pump_boost_rule from the model bench at every corner (0.30, 0.50
       and 0.03 V of vtune at typ, slow and fast in the sign-off run of
       d748981). boost_match in ``signoff/pending`` bars the logic from
       asserting boost until the boosted sources are resized, and relock is
       pending with the logic.

3. Findings from the review of the first loop
=============================================

The first complete transistor loop was read as a design review. The table
keeps each finding with the repair taken and the run that covers it.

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
     - ``make loop40`` and ``make loop10``, recorded in the Loop runs record.
       The 40-cycle run takes about 57 minutes on one core, longer than CI
       allows one bench, so its rows are in ``signoff/pending``.
   * - R-2
     - Sign-off benches fed their blocks from ideal 50 uA sources and loaded
       the oscillator taps with stand-ins, so the slow phase-noise estimate
       read about 1.5 dB high and the fast pump current 81 uA low.
     - High
     - The vco, isf, amp, monitor, bias, divider, filter and pump benches run
       their row cases on bias_beta and bias_track, with div2_quad and
       out_buffer on the taps and the port loads of the architecture.
     - The sign-off run. The stand-ins left in row cases (the buffer's
       drive, vtune in the tank decks, the monitor's ramp) are listed in
       ``signoff/pending`` (stand_ins_in_row_benches).
   * - R-3
     - The core npn13G2 ran at 1.58 to 1.65 V of V_CE at DC and up to 1.78 V
       at fast, over BVceo, with about 6 kohm of base DC path.
     - High
     - The base bias moved from 0.70 to 0.81 vdd, which keeps V_CE at
       1.39 to 1.52 V over the corners (Tank design notes).
     - Project row tank_vce (at most 1.6 V) from the vco bench at every
       corner. The base path (about 5 kohm) is printed, not held.
   * - R-4
     - The phase margin was taken at one vtune with an ideal pump current.
       At slow and vtune 0.5 V it falls to 49.2 degrees.
     - High
     - The filter bench takes the least margin over seven vtune points and
       both ends of 2N, each with its varactor load, K_vco and pump current
       on bias_track, with the idle pump and monitor on the filter. R1 went to
       12 kohm, C1 to 70 pF and C3 to 0.1 pF (Loop filter design notes).
     - Project row filter_phase_margin: 55.9, 54.5 and 57.2 degrees at typ,
       slow and fast in the filter bench runs. The pump's measured phase gain
       is not yet in it (pump_gain_in_margin, pending).
   * - R-5
     - Taking qmax from x instead of y in the van der Pol extractor moved
       Gamma_rms at mu 3 from 1.85 to 0.74 with every test passing.
     - Medium
     - The extractor is compared with the adjoint of the limit cycle at mu 1
       and 3 (rms difference 0.64% and 0.96%, bound 1.5%), with the sign at
       the positive peak of x.
     - tests/test_vdp_adjoint.py, with the planted patch
       tests/patches/vdp_qmax_from_x.patch that must fail it.
   * - R-6
     - The 1/f^3 corner saw only the differential path, so the tail's
       flicker through the common mode and the varactor was left out.
     - Medium
     - The isf bench reads the tail's common-mode flicker at each noise point
       and converts it with the measured df/dI of the tail. The corner moved
       from about 1 kHz to about 300 kHz and the 1 MHz estimate by 1.1 to
       1.4 dB.
     - isf bench at every corner. Noise on vtune and on the base bias node
       is not yet in the estimate (ISF extractor and phase-noise estimate).
   * - R-7
     - Three vtune points a band left K_vco an average over half the range.
     - Medium
     - Seven points a band on every band that reaches into 4.8 to 5.04 GHz.
     - vco bench and doc/plots/tuning_typ.png. Its time (21 to 31
       core-minutes a corner) and the overlap taken over the bands in range
       only are listed in ``signoff/pending``.
   * - R-8
     - The top level existed only as deck text spread over five benches.
     - High
     - circuits/echolock.sp, the IP's netlist with its ports and the logic as
       the boundary echolock_ctrl. The loop decks instantiate it.
     - tests/test_loop_netlist.py, and the loop's pre-run, which placed the
       reference within 10 fs of the earlier decks (Loop bench design notes).
   * - R-9
     - Documents disagreed with the code, ``make run`` took over an hour and
       the README's figures were copied by hand.
     - Medium
     - The README's table is written by ``make results`` from the sign-off
       run's own table, ``make decks`` writes every bench's decks without
       running them, and ``make run`` leaves out the transistor loop.
     - tests/test_results.py.
   * - R-10
     - The pump's gain through zero was 21 to 36% above its slope, the PFD
       reset pulse 0.5 to 0.6 ns short, and the divide-by-2 clock pair at
       0.404 to 0.424 V of forward V_BC.
     - High
     - An RC stage in the PFD's reset path (Detector, pump, filter and monitor design notes), which also
       brought the gain error to about 2%. The divide-by-2 clock is AC
       coupled to its own bias, and each 2/3 cell's mirror gate holds 1 pF
       (Divider chain design notes).
     - Project rows pump_reset_pulse, pump_gain_linearity and
       divider_forward_vbc, met at every corner in the bench runs.
   * - R-12
     - The divider bench ran close to its 20-minute limit and CI to its time.
     - High
     - The divider bench runs four periods of changing moduli at both rate
       ends in one transient (about 3 to 5 core-minutes a corner). Every
       bench prints its core seconds and the wall-time report sums them.
     - The CI log. The vco, filter and pump benches are still over their
       share of the budget (``signoff/pending``).
   * - R-13
     - The core's mirror gate recharged for about 100 ns on enable, so the
       tank restarted slowly.
     - High
     - The mirror gate stays biased through standby and en switches only the
       legs' common source, with a charge-return capacitor.
     - Project row vco_restart (at most 200 ns): 8.5, 13.3 and 6.5 ns at
       typ, slow and fast in the vco bench runs.
   * - R-14
     - The loop did not lock when it was closed, because the pump's bias
       and replica servo had not settled and each reset pulse dumped about
       -0.4 pC on the filter.
     - High
     - The loop closes only after the 3 us power-up, with the reference
       held low through it. The pump's start-up case times the match of up
       and down from the supply ramp.
     - the Loop runs record, attempt 6: right-sign correction from the first
       cycle. ``make pump-startup``: up and down did not match within 2% in
       4 us (Detector, pump, filter and monitor design notes, section 10), listed in ``signoff/pending``.

4. Findings from the review of the transistor loop and the CI budget
====================================================================

The transistor loop, the sign-off configuration and the benches' budget were
read again as a design review. The table keeps each finding that has been
taken up with its repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-15
     - Under the settled modulator's pattern at N 19.6 the pump's charge a
       cycle departed from one line through charge against error by 14 fC
       rms at typical, 35 to 43 ps rms of phase, because its replica servo
       and idle node followed the output over 5 to 10 cycles. Folded into
       the loop's band that alone gives an estimated 6.5 to 8.3 ps rms of
       jitter (linear loop model, white error at the reference rate) against
       the 2.0 ps row, and it gave wrong-sign cycles in the loop. The
       cascoded pump that mended it lost its operating point with en low
       under the sign-off's reltol of 1e-4.
     - High
     - Cascodes between each source and its switch pair, and a servo that
       sees the output through 1 us. Leakage is judged in standby (steering
       switches open, mirrors and servo biased), and power-down has its own
       case, with a keeper on every node that en low leaves open
       (Detector, pump, filter and monitor design notes, sections 17 to 26).
     - Project row pump_frac_departure (at most 5 ps rms over +-60 ps) at
       typ and slow: 1.89 and 2.33 ps in the pump bench runs. Every pump
       row met at every corner, and the filter margin rerun on the new gain
       (58.5 deg least, Loop filter design notes, section 6). Ten-cycle loop
       runs at every corner had no wrong-sign cycle (Loop runs record,
       attempt 13).
   * - R-16
     - An alignment bound of a quarter of T_in plus the selector, MMD and
       converter delays (130 ps) leaves relock at slow about 1.42 us
       against the 1.5 us row, and the 1.0 us stretch row fails.
     - High
     - The alignment error is brought to an eighth of T_in with the
       eight-sector word read in lock and on wake (DR-17, DR-18), and the
       wake bench's row holds it at 60 ps at every corner.
     - Row wake_alignment from the wake bench, pending with its best
       figure (findings W-0 and W-1 of section 9), and relock pending with
       the logic.
   * - R-17
     - The range had little margin before the bank is drawn. On the
       schematic the top of the range at slow was 5.108 GHz, 1.3% above
       5.04 GHz, and the bottom at fast 4.744 GHz, 1.2% below 4.8 GHz. The
       drawn bank's wiring lowers every band, and a few tens of fF on the
       tank would have moved the slow top below 5.04 GHz, with no budget
       stated for it.
     - Medium
     - Every bit of the bank 20% larger and the fixed capacitor 12%
       smaller, for 2% beyond both ends at every corner. The oscillator
       bench prints the tank capacitance on the band nearest 4.92 GHz and
       the room at the top of the range, and the drawn bank gets a budget
       of 60 fF differential on the tank, against 81 fF of room at slow
       (Tank design notes, section 9).
     - Project rows tuning_low_margin (at most 4.704 GHz) and
       tuning_high_margin (at least 5.141 GHz) at every corner: 4.663 GHz
       at fast and 5.169 GHz at slow in the oscillator bench runs of
       Tank design notes, section 2. ISF and filter benches rerun on the
       new bank (ISF extractor and phase-noise estimate, section 8, Loop filter design notes,
       section 7).
   * - R-18
     - CI had no room for the loop, the model and the corners. A clean
       clone took 32.6 minutes and 214 core-minutes on 8 cores, because
       every bench started four simulations of its own while signoff ran
       one bench and corner on every core, and the oscillator bench ran
       seven vtune points at 38 cycles on every band in range (14 to 23
       core-minutes a corner). The filter bench repeated that band search.
     - High
     - Benches run one simulation at a time. The oscillator bench puts
       seven points only on the bands of the three line rates and the two
       ends on the others, and reads 16 cycles a point, shown within
       70 ppm of a 38-cycle read at 100 steps a cycle. The filter bench
       places its own two bands from a fitted guess. Each bench's
       ``minutes`` is over three times its longest corner.
     - Clean clone of 75f480a: 9.3 minutes and about 50 core-minutes
       (48.6 of benches), with every bench inside its budget a corner
       (Sign-off run failures, section 3). ``make vco-read-check`` at
       every corner (Tank design notes, section 3).
   * - R-19
     - The transistor loop had no run that CI could hold. A 10-cycle typical
       run took about 26 core-minutes, 7.3 of them a pre-run that placed
       the reference, and the 40-cycle run about an hour, so lock over
       corners was shown only by runs outside CI.
     - High
     - The loop bench joins the sign-off run with every block in ``cell``.
       Its first run holds 10 transistor cycles started in lock, with the
       reference placed by a d_cosim placer from the first governed divider
       edges inside the run session and the detector zero measured at the
       preset. Its second is the settling run, a carrier-free oscillator
       and divider fitted at the corner around the transistor PFD, shifters,
       pump and filter, from a 50 ps step for 256 cycles.
     - Runs by hand at every corner (Loop runs record, sections 7 and 9):
       no count error, power 56.53 mW, 164.1 ppm and 10.45 ps at typical,
       1 wrong-sign cycle in 9 at every corner (lock_correction pending),
       and the settled rows met at every corner (at most 2.53 ppm and
       7.62 ps). About 11 to 13 core-minutes a corner for the transistor
       run and 8 to 10 for the settling run. ``make loop40`` recorded as
       attempt 16.
   * - R-21
     - The frequency followed a vtune step only in part. About 12% of
       K_vco arrived over tens to over 100 ns, because the varactor's wells
       are coupled to the tank and biased through 40 kohm, and a margin
       from static tuning curves did not contain it.
     - Medium
     - The oscillator bench measures the step response on the band nearest
       4.92 GHz at every corner, each reference behind the same source
       impedance. The filter bench measures the lagging share on its own
       two bands and takes its margin with the lag at the time constant,
       from 3 ns to 3 us, that gives the least margin. A stiffer well bias
       would cost tank Q, so the lag is kept and modelled.
     - vco.kvco_share_2ns 0.864 to 0.879 and vco.kvco_share_50ns 0.916 to
       0.924 (Tank design notes, section 10). Row filter_phase_margin with
       the lag: 57.0, 55.6 and 57.3 deg at typ, slow and fast, 2.8 to
       3.7 deg below the margin without it (Loop filter design notes,
       section 7).

5. Findings from the review of the pump's drive and the loop's balance
======================================================================

The pump's drive, the detector zero, the loop's balance and the spur were
read again as a design review of what had landed with the loop in CI, and
the changes to the plan that followed were reviewed before the work. The
table keeps each finding with its repair and the run or test that covers
it. Figures are from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-20
     - About 25 to 30 mV of ripple on vtune in each reference cycle, with
       the ripple pole 4 to 6 times below the reference, could put the
       reference spur within 5 dB of its row, and no bench measured it.
     - Medium
     - A spur bench runs the PFD, both shifters, the pump and the filter
       free at the loop's balance in integer and fractional mode, with the
       varactor and monitor on vtune and K_vco read on the loop's band in
       the same bench, and prints the spur at the reference and at the
       fractional offsets. The ripple pole moves down only if the margin
       on the row falls under 6 dB.
     - Row reference_spur with 8 mismatch samples (``spur`` bench).
       Estimates without mismatch on the matched drive: -88.8, -94.2 and
       -84.7 dBc at typ, slow and fast, 39.7 dB or more of margin, so the
       pole stays (Reference spur notes, section 2).
   * - R-22
     - The up switch's gate crossed half of vdd 136 to 256 ps before the
       down switch's on turn-on and 152 to 297 ps before it on turn-off,
       inside a 1.3 to 2.3 ns overlap, because y had one thick stage more
       than y_b. Each cycle left a packet of each sign whose residue moved
       the detector zero by about -100 ps/V of output level.
     - High
     - level_up has common-gate thick pull-downs driven at their sources
       from vddl inverters, and two matched stages from each latch node,
       y_b from one and y from the other. Every shifter output carries the
       same gates. The PFD's reset lost its delay cell and its RC stage
       halved.
     - Rows pump_skew_on and pump_skew_off (within +-30 ps) at every
       corner: 20.4, 18.4 and 19.6 ps on, -8.6, -4.5 and -11.5 ps off at
       typ, slow and fast (Detector, pump, filter and monitor design
       notes, section 33). Each idle switch then took the other output of its
       own shifter, so the current changes sides where the two gates cross
       and pu and pd hold their level (same notes, section 35). Rows
       pump_zero (within +-25 ps) and pump_zero_slope (within +-30 ps/V):
       9.92, 6.39 and 14.35 ps, -2.80, 11.57 and -5.66 ps/V at typ, slow
       and fast (same notes, section 37).
   * - R-23
     - The ten cycles started at the bench's detector zero while the loop
       balanced 14 to 23 ps later, so the hold figures measured a drift
       towards the balance and not a held loop.
     - Medium
     - The loop bench prints its balance (the zero of the line through
       charge against raw error) less the detector zero less the pump's
       lean, with the figure without the lean beside it, and starts the
       ten cycles at the detector zero plus the lean.
     - Row loop_balance (within +-10 ps) at every corner. Attempt 17 at
       typical: -2.99 ps (0.70 ps without the lean), no wrong-sign cycle
       (Loop runs, section 10), -0.02 ps at slow on the final
       pump (section 12). ``make loop40`` on the final pump, attempt 18:
       balance -1.83 ps, 1.29 ppm and 14.8 ps over the last cycles, no
       wrong-sign cycle in 39 (section 13).
   * - R-24
     - The pump bench drove the PFD's divider pin from a kit inverter,
       while in the loop the pin is cml2cmos's output, so the zero the loop
       is placed from was measured on another edge.
     - Medium
     - The pump bench drives the pin through cml2cmos from a source with
       the MMD output's levels, edges and load resistor, read from the
       divider bench at each corner, with the converter's guesses from
       that bench. cml2cmos joins the pump and filter benches' cells.
     - ``pump`` and ``filter`` benches at every corner (Detector, pump,
       filter and monitor design notes, section 34).
   * - R-25
     - Only the pump's static decks failed when ngspice fell back from its
       operating point to the transient operating point, and the filter's
       impedance deck logged a NaN in a temperature-limiting function.
     - Low
     - spice.run logs the fallback for every deck and fails decks with an
       op, dc, ac or noise analysis. The NaN comes from the self-heating
       network of the npn13G2 diode loads on bias_track's unused outputs
       at the all-zero start. Runs started from the converged point give
       the same impedance within 1e-10.
     - tests/test_spice_fallback.py, every bench at every corner (Loop
       filter design notes, section 8).
   * - R-26
     - The loop and settling benches imported each other.
     - Low
     - closing_edge and the balance line moved to the shared measures.
     - tests/test_measure.py.
   * - DR-22
     - A fallback check on every deck would stop the divider bench at
       fast, whose transient starts from the transient operating point.
     - High
     - A transient may start from the transient operating point and is
       logged, the other analyses fail.
     - ``divider`` bench at fast: count_errors 0 with the check in place.
   * - DR-23
     - cml2cmos in the shared phase deck would stop the filter bench under
       sign-off, because its cell list did not name the converter.
     - Medium
     - cml2cmos joins the filter bench's cells in the same change.
     - Row filter_phase_margin at every corner.
   * - DR-24
     - The settling run kept a kit buffer on the divider pin while its
       zero moved to cml2cmos.
     - Medium
     - The settling run drives the pin through the transistor cml2cmos
       from a behavioural ramp with the MMD output's levels, edges and
       load resistor, the same as the pump bench.
     - Rows lock_settled_frequency and lock_settled_phase at every corner
       (Loop bench design notes, section 18).
   * - DR-25
     - The overlap was read on a dummy gate, and an overlap under 700 ps at
       slow needs a much faster drive than the reset rule alone gives.
     - Medium
     - The overlap is read on the switch gates. A row holds it at least the
       slower side's turn-on plus 100 ps, and the 700 ps at slow is an
       aim.
     - Row pump_gate_overlap at every corner: margins of 683, 993 and
       460 ps (Detector, pump, filter and monitor design notes,
       section 37). The overlap at slow is about 1.19 ns, so the aim is
       not reached: the on-delay there is 758 ps against about 450.
   * - DR-26
     - A balance row without the pump's own lean under the pattern would
       pass a loop balanced 8 ps early of the zero.
     - Medium
     - The pump bench prints its lean at every corner, and the balance row
       subtracts it, with the uncorrected figure printed beside it.
     - Rows loop_balance and pump_frac_departure at every corner.

6. Findings from the review of the plan after the transistor loop
=================================================================

The plan's changes after the first loop and after the first transistor loop
were reviewed before the work on wake, relock and CI (DR-12 to DR-16 and
DR-17 to DR-21). The table keeps each finding with the fix taken into the
plan and the test or run that covers it, or its row in ``signoff/pending``
where the part or its figure is open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - Standby powers the MMD down, so its cells wake in arbitrary states,
       and a synchronous reset of cells 2 to 4 stops with the clock of
       cell 1, leaving the first edge anywhere in 6.7 to 10 ns.
     - High
     - The reset acts in every cell without a clock from the cell before
       it, and the release is retimed in the selected phase.
     - div23_cell's reset steers both slave latches' tails and a held-low
       output opens the next cell's masters, so every cell settles with no
       clock. The wake bench stops the MMD's clock at scattered points of
       the count (0.31 to 3.27 ns after a divider edge) before each reset,
       and phase_select's gate retimes the release in the selected phase
       (Wake realignment design notes, sections 1.3 and 3). The bench does
       not start the cells from random initial states.
   * - DR-13
     - A two-bit word leaves a quarter of T_in, 104 ps at 4.8 GHz, against
       the plan's 60 ps.
     - Medium
     - The alignment is budgeted from the measured error, and the model's
       relock starts from it.
     - Superseded by DR-17 and W-0: eight sectors and eight phases. Row
       wake_alignment, pending with its best figure, and relock pending.
   * - DR-14
     - The fractional kick on C2 (0.18 to 0.24 V) puts a part calibrated
       cold at the window's edge outside the pump's matched range when hot.
     - Medium
     - The lock window of vtune runs from 0.5 V plus the worst kick to
       vdd - 0.5 V less it, and its span must hold one band step plus
       twice the fixed-code drift, or the stagger bias gets a temperature
       term.
     - The drift bench at every corner, with the kick from the blocks'
       own I_cp and C2 (0.13 to 0.21 V). Rows tuning_span_drift and
       monitor_window_drift unmet after three recorded stagger-bias
       changes, pending with their best figures (Temperature drift design
       notes, sections 3 to 5).
   * - DR-15
     - A search started by loss of lock leaves the search-complete flag
       set, so standby during it wakes on a trial code.
     - Medium
     - The flag is cleared whenever a search starts, set only by the
       closed-loop window check, and cleared by a write that changes the
       rate or mode.
     - Pending (logic_bench).
   * - DR-16
     - A wake bench on the whole oscillator costs about 200 core-minutes.
     - Medium
     - The alignment is measured on a divider bench driven from a 4.8 and
       a 5.04 GHz source, and the oscillator's restart in the vco bench.
     - The wake bench drives div2_quad, phase_select, phase_sampler, the
       MMD and cml2cmos from those sources, with no oscillator. It took
       1772 and 2107 core-seconds at typical and slow, about eight times
       its aim (finding W-8), and vco_restart stays in the vco bench.
   * - DR-17
     - A word of I and Q alone cannot find the nearest phase, so the pick
       errs by up to about 99 ps at 4.8 GHz.
     - High
     - phase_sampler also samples I + Q and I - Q (eight sectors), and the
       wake bench steps the release by T_in/32 across two sectors.
     - phase_sampler reads four latches on the selector's sums I+I, I+Q,
       Q+Q and Q-I as a three-bit Johnson-coded word, and the wake bench
       steps the reference by T_in/32 from -4/32 to +3/32 of T_in about the
       lock position (Wake realignment design notes, sections 1.2 and 3).
       Row wake_alignment pending with its best figure.
   * - DR-18
     - The divider's delay to the PFD does not cancel against the
       reference, so the phase chosen on wake reaches the PFD late.
     - High
     - The sampler's word is read once in lock before standby and restored
       on wake.
     - The wake bench reads the word in lock and selects (wake word less
       lock word) mod 8 on each release. At typical and 5.04 GHz every
       release came within 27.9 ps. The whole cycles of the delay are not
       in the reading (finding W-1), so row wake_alignment is pending.
   * - DR-19
     - The relock budget counted only the 16-cycle phase mean, and left
       out the 128-cycle frequency window and the standby droop.
     - Medium
     - Relock budgeted at 1.1 us at slow, with the droop in both signs and
       both windows in the model's figure.
     - Pending (relock): the model carries the measured standby leakage
       (pump.leakage in the model bench's parameter file) and its stepper's
       standby is tested (tests/test_model_loop.py,
       test_standby_leaks_into_the_filter_and_nothing_else), but the relock
       case needs the logic's sequencer and the wake realignment.
   * - DR-20
     - The CI budget did not add up once the model and loop benches both
       measured the blocks.
     - Medium
     - Block measurements of the model and loop benches in short decks.
     - Pending (ci_time). The model bench takes about 21 core-minutes a
       corner, most of it the ISF extraction and the zero at two more
       levels (Loop model design notes, section 3).
   * - DR-21
     - The typical lock rows were defined on the 40-cycle run outside CI.
     - High
     - lock_typical_frequency and lock_typical_phase judged on the ten
       cycles started in lock that CI runs at typical.
     - Rows lock_typical_frequency and lock_typical_phase in the sign-off
       run, and ``make loop40`` recorded (Loop runs record, section 14).

7. Findings from the review of the model and the matched drive
===============================================================

The model, the matched drive and the sign-off run's time were read again as
a design review of what had landed. The table keeps each finding taken up so
far with its repair and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-27
     - The settling run at reltol 1e-3, a 200 ps longest step and a 40 ps
       comb settled 8 ps off the balance that a converged run finds at
       typical, most of the phase row's limit, and model_agreement read
       23.2% against it.
     - High
     - The settling run at reltol 1e-4/3, a 25 ps longest step and a 10 ps
       comb, the setting at which the settled rows and the agreement move
       by less than a tenth of their margins when all three are tightened
       again. model_agreement judged on it as its second attempt.
     - Rows lock_settled_frequency, lock_settled_phase and model_agreement
       at every corner: 5.79, 5.64 and 6.63% at typ, slow and fast by hand
       (Loop model design notes, section 7.3). The convergence record at
       typical and fast (Loop bench design notes, section 26), and
       tests/test_settle.py for the tightened setting and a breakpoint
       written twice.
   * - R-28
     - After the settling run, the loop bench ran the model bench's whole
       measurement again (620 to 760 s of wall time a corner), although the
       noiseless response reads none of the noise figures, and the model
       started from a preset logged to 0.1 mV.
     - Medium
     - The settling run writes its fit, its zero sweep's curve, overlap and
       divider delay and every cycle's error in full precision. The bench
       adds one filter AC deck and runs the model on that plant, checked as
       a plant file that leaves out what the response does not read. The
       zero stays at its value at the preset, and the bench prints the
       most that the slope row's limit could move it
       (loop.model_zero_hold_pct).
     - tests/test_loop_agreement.py (record, plant file, refusal of boost
       and standby on a plant, agreement of the model with its own
       response and a failing case). The comparison's deck takes 3 to 5
       core seconds a corner.
   * - R-29
     - signoff starts each bench's corners in the order in which its rows
       first appear, and the whole-loop rows stood after the spur samples,
       so the longest bench started 6 to 16.5 minutes into the run and
       ended last.
     - Medium
     - The locked limits list the whole-loop rows first, unchanged in
       value, with an ``about`` for every row, and the loop bench is the
       first bench of the configuration.
     - ``signoff lock`` on the copied limits, and the bench times of the
       clean-clone sign-off run (Sign-off run failures, section 11).
   * - R-30
     - The pump bench, the model bench and the filter bench ran the same
       pump decks at every corner, the model's zeros at two more levels
       took 28 sweep points each, and the model's margin module repeated
       the filter bench's arithmetic with its own error type.
     - Medium
     - The model bench runs the pump's and the filter's decks once a
       corner and prints their rows (model.pump_NAME, model.filter_NAME)
       beside the model's parameters from the same records. The outer
       zeros come from five points about the zero at vdd/2, widened only
       where they do not bracket it. The open loop, the margin, the lag
       and the least margin stand in the model's margin module alone,
       with one error type.
     - Every pump and filter row at every corner from the model bench.
       The moved figures beside those of the run of 6926654 (Detector,
       pump, filter and monitor design notes, section 42, Loop filter
       design notes, section 10, Loop model design notes, section 8), the
       five-point zero against a pump held at it for 12 cycles, and
       tests/test_filter.py and tests/test_level_prefix.py.
   * - R-31
     - The pump's output noise gives 0.88 of the 1.14 ps jitter estimate
       at slow.
     - Low
     - None asked while the jitter row is met. The pump's device
       contributions are to be read once the specification is built.
     - Row jitter at slow, with the pump's share printed
       (model.jitter_pump_est_ps).
   * - R-32
     - The fractional spur at 25 MHz is about −33 dBc, which no row
       holds.
     - Low
     - The datasheet gives the figure with its method.
     - Pending (datasheet).
   * - R-33
     - The results table showed the sampled row reference_spur as met
       with no figure.
     - Low
     - The table shows a sampled row's worst sample and the number of
       samples.
     - tests/test_results.py, and the results table in the README.

8. Findings from the review of the sign-off run's budget
========================================================

The change that made each measurement once a corner was reviewed with the
plan before it was built. The table keeps each finding with its fix and the
run or test that covers it, or its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - The budget left out the faults' reruns and the build, and a
       planted fault on a typical model row would rerun a whole long bench
       on one or two cores.
     - High
     - The run record gives every bench's core seconds a corner, the
       build and tests, the amp bench's yardstick, the cost of a fault's
       rerun and the two-core case as a risk, so that faults are aimed at
       short benches or the jitter row at slow. The loop bench's two runs
       share one preset and one zero sweep.
     - Sign-off run failures, section 11, and row ci_time in
       ``signoff/pending`` with its figure.
   * - DR-28
     - A tenth of the limit let a level move by most of its margin, and a
       count or a zero-ideal error could never pass.
     - Medium
     - A figure moves by under a tenth of its margin, a zero-ideal error
       by under a tenth of its limit and a count not at all, with reltol
       divided by three and steps or spacing halved, at typical and the
       corner of least margin.
     - ``make converge`` and its record in each bench's notes, with
       tests/test_converge.py for the deck transform.
   * - DR-29
     - The model and the settling run share the oscillator's fit, so
       agreement alone cannot catch an error in it.
     - Medium
     - The loop bench holds the fit's frequency at the shared preset
       against the transistor run's own preset points, and loop40 starts
       from a 50 ps phase step at typical with the model held to its
       response.
     - Row loop_fit_frequency at every corner (Loop bench design notes,
       section 27) and tests/test_loop_shared.py. The loop40 step is
       pending until its next recorded run.
   * - DR-30
     - The reference spur was judged at typical alone, while K_vco and the
       drive's skew are at their ends at slow and fast.
     - Medium
     - Row reference_spur_corners, the spur bench at slow and fast
       without mismatch, −45 dBc.
     - Row reference_spur_corners in the sign-off run.
   * - DR-31
     - The logic bench has no corners and benches share no results, so it
       cannot take the window limits from the window bench.
     - Medium
     - The window bench holds lock_window to the ranges stated in the
       architecture's section 6, and the logic bench counts flags against
       the same ranges.
     - Pending (lock_window_block, logic_bench).

9. Findings from the review of the wake path
============================================

The plan's four-phase selector was found short of the wake row before the
blocks were built (finding W-0 below), and the change to eight phases was
then reviewed by a reviewer who had no part in it and who read only the
specification, the plan and the divider's netlists and notes. The table
keeps each finding with its fix and the run or test that covers it, or its
row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W-0
     - The lock reading and the wake reading each place the reference edge
       in one of eight sectors of T_in/8, so the shift that restores the
       stored relation is a whole number of eighths. Four phases spaced
       T_in/4 must round an odd shift to a quarter, which leaves up to
       T_in/4 (104 ps at 4.8 GHz), and 78 ps even with the lock reading at
       the middle of its sector, against the 60 ps row.
     - High
     - phase_select is an 8:1 selector of the four div2_quad phases and
       their four interpolated midpoints, every phase through the same
       summing stage, with sel[2:0].
     - Row wake_alignment from the wake bench at every corner, pending
       with its best figure. At typical and 5.04 GHz, where every count
       was right, the worst release came within 27.9 ps against the
       49.6 ps bound (Wake realignment design notes, sections 2 and 5).
   * - W-1
     - The count from the release to the first divider edge is not in the
       stored reading. The release path's delay plus the divider's delay
       (0.3 to 0.45 ns and the selector's) straddles T_in (397 to 417 ps)
       across corners, so a fixed count can be one input cycle wrong at one
       end, and where the sum sits near a whole cycle successive wakes can
       differ by one cycle. Relock from about 400 ps is past 1.5 us.
     - High
     - The logic keeps the pump tri-stated for the first released divider
       edge, reads it against the reference net of its known quantisation
       with lock_window's count, adds or drops one input cycle in the next
       modulus where it is more than T_in/2 off, and then enables the pump
       (one more reference cycle). The wake bench prints the error
       unwrapped, so a slipped cycle shows in full.
     - The wake bench prints the error unwrapped. At typical and 4.8 GHz
       every first divider edge came one input cycle late (452.7 ps), at
       5.04 GHz none did, and three recorded attempts on the gate's flops
       did not serve both rates (Wake realignment design notes, sections
       4.3, 4.4 and 5.1). Row wake_alignment pending. The first-edge check is a rule for the logic:
       pending (relock, logic_bench).
   * - W-2
     - The plan offsets the wake selection by the frozen accumulated
       quantisation, but the lock reading already holds the quantisation
       of its own cycle, so that cycle's share is counted twice (0.4 T_in,
       167 ps, for a quantisation of -0.6). The divider edge paired with a
       reference edge can come before or after it by up to 2 T_in, so a
       state captured at the reading is one modulus step off in about half
       of the freeze points (63 to 83 ps).
     - High
     - The offset is the quantisation at the first governed edge less the
       quantisation at the edge paired with the reading, plus n times the
       fraction for the n reference cycles between them, and the state is
       paired by divider-edge index (frozen on the edge paired with the
       reading).
     - Pending (relock, logic_bench): the logic bench checks the
       arithmetic bit-exactly against the model over the 36 freeze points
       with both signs of the quantisation.
   * - W-3
     - In fractional mode the n reference cycles between the wake reading
       and the first governed edge move the reference by n F T_in against
       the phases, which is not a whole number of eighths. Rounding it adds
       up to T_in/16 (26 ps), 78 ps in all, and the integer-mode wake bench
       cannot see it.
     - Medium
     - At resume the logic adds the part that is not a whole eighth to
       mash111's first accumulator, exact to 2^-16, and the selector
       realises only the whole eighths.
     - Pending (relock, logic_bench). The wake bench runs in integer mode,
       where the remainder is zero.
   * - W-4
     - An eighth of T_in leaves 7.9 ps of the 60 ps row at 4.8 GHz for
       every other term. I and Q out of quadrature by phi add 1.5 phi, a
       sampler boundary offset adds twice itself, a selector delay
       difference adds itself, and the modulator's wander at the reading
       2 to 4 ps. With the divider notes' 4.19 degrees at slow that is about
       69 ps, 1.28 us of relock at slow.
     - Medium
     - The wake bench prints the positions of the eight phases and the
       eight boundaries against the T_in/8 grid, and the row is judged on
       the worst release.
     - The wake bench prints grid_error_max_ps, the largest departure of
       the eight phases from the T_in/8 grid: 14.3 ps at typical, more
       than the 8 to 10 ps left. Row wake_alignment pending.
   * - W-5
     - A sampler that takes raw I and Q but I + Q and I - Q from a summer
       has boundaries that lag by the summer's delay, up to 52 ps with a
       band-limiting pole near 2.4 GHz.
     - Medium
     - The sampler takes its four inputs from the selector's own summing
       stages, ahead of the multiplexer.
     - phase_sampler's inputs are phase_select's sums s0 to s3 (Wake
       realignment design notes, section 1.2).
   * - W-6
     - Two inputs in phase sum to 2A and two in quadrature to 1.41A, so the
       interpolated phases reach the first MMD cell with 29% less slope and
       a different delay.
     - Low
     - Weight the direct stages, or measure the eight delays and judge the
       worst.
     - Every phase passes the same summing cell of two 0.1 mA pairs, fed
       through a 0.24 GHz pole as near-triangles, and the grid's departure
       is printed (grid_error_max_ps, 14.3 ps at typical). Row
       wake_alignment pending.
   * - W-7
     - With the lock reading at one point of its sector, eight releases
       across two sectors reach at most half the true worst case.
     - Medium
     - Step the lock reading across its sector as well, or map the
       boundaries and delays and confirm the worst pair with releases.
     - The bench steps the reference from -4/32 to +3/32 of T_in about
       one lock position, which covers two sectors and their boundary
       wherever that position lies, with one lock reading a rate. The map
       of every boundary is not built. Row wake_alignment pending.
   * - W-8
     - Eight releases a rate from powered-down cells, with a reading in
       lock, cost 16 to 55 core-minutes a corner, against no line for the
       wake bench in the budget.
     - Medium
     - A lean bench: one transient a rate, the cells started from
       arbitrary states by initial conditions, and its core time printed.
     - The bench runs one transient a rate with eight releases, from the
       cells stopped at scattered points of the count. It took 1772 and
       2107 core-seconds at typical and slow in its runs on 3d33be8, about
       eight times its aim of 4 core-minutes, and stopped after 749
       core-seconds at fast with no operating point (Wake realignment
       design notes, section 5). Rows wake_alignment and ci_time pending.
   * - W-9
     - A reading taken before the loop has settled carries its residue
       (10 ps or more) into the next wake, and short active periods
       compound it.
     - Medium
     - The stored relation is the sector less the phase index in use,
       with its paired modulator state, and it is refreshed only after
       lock has held for about 2 us.
     - Pending (relock, logic_bench).
   * - W-10
     - Sixteen input pairs at 0.2 to 0.33 mA add 5.5 to 10.8 mW at
       typical, near the 75 mW row. Switching off the unused stages would
       change the load on I and Q with sel, outside the reading.
     - Low
     - Only the selected pair of the eight carries current, through a tree
       of switches on the mirror gates. The four summing cells always
       run, so the load on I and Q does not change with sel.
     - phase_select draws 2.77 mA at typical in the wake bench, against
       the plan's 1.0 mA. With the selector, sampler and lock window in
       the IP, loop.power_mw at typical rose from 56.9 to 67.23 mW against
       75 mW (Loop bench design notes, section 30). The selected pair's base
       charge still loads its own sum, which the grid figure includes.
   * - W-11
     - The relock budget's realignment line of 0.01 us is three to four
       reference cycles (24 to 32 ns) with the first-edge check, and its
       total of 1.1 us disagrees with 1.0 to 1.15 us elsewhere in the plan.
     - Low
     - The model's relock counts four reference cycles from the wake
       reading to the pump's enable.
     - Pending (relock).
