# ISF extractor and phase-noise estimate

## 1. Design

The impulse sensitivity function (ISF) of the oscillator is extracted from its own large-signal waveform. The extractor (model/isf.py) takes a record with charge kicks at known times, finds the rising zero crossings by linear interpolation, and fits the settled crossings before and after each kick with one line in cycle count and a step. The step is the persistent crossing shift Δt, wrapped to ±T/2, and Γ = −ω0·Δt·qmax/Δq. With a kick-free reference run the crossings are first taken as offsets from the reference, which removes whatever both runs share. The Fourier coefficients follow A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998), with Γ(x) = c0/2 + Σ cn·cos(nx + θn), and are taken by a periodic trapezoid over the kick phases, which need not be uniform.

The extractor raises on any input that it cannot judge: NaN or infinite values, mismatched lengths, time that does not increase, fewer than three settled crossings in a window, a kick outside the record or before it has settled, and a fit residual above 5% of the rms shift of all kicks (no steady state). It refuses a Fourier series for fewer than 8 phases or a phase gap above 45°.

The phase-noise estimate (model/phase_noise.py) uses eq. (21) of the same paper for the 1/f² region, L = Γrms²·(i²/Δf)/(2·qmax²·Δω²) with i²/Δf single-sided, and c0²·(i²/Δf)·(ω1/f/Δω)/(8·qmax²·Δω²) for the 1/f³ region. Cyclostationary noise enters as Γeff = Γ·α, where α² is the noise density over its peak at each point of the cycle.

Low-frequency noise that moves the frequency through the common mode is invisible to the differential kick, because the tank is symmetric and c0 is close to zero. Tail flicker is the main case: it changes the core current, hence the swing, the common-mode levels and the varactor and junction capacitances. It is added as a common-mode path, L = (df/dI)²·K/(2·f³), where K is the coefficient of the common-mode current density K/f and df/dI is the frequency change per unit of core current, both measured on the oscillator. The 1/f³ corner is where the sum of the two flicker terms meets the white term, f = (Σ c0²·i²/4 + (2π·qmax)²·(df/dI)²·K)/Σ Γrms²·i², which reduces to eq. (24) without the common-mode path. Every phase-noise figure is an estimate.

## 2. Van der Pol proof

The extractor is proven on the van der Pol oscillator x'' − μ(1 − x²)x' + x = 0 (model/vdp.py), integrated by RK4 at 400 steps a period from (2, 0), with Δq = 0.02 on the velocity state at 36 phases, a settle time of max(60, 10T) after each kick and a kick-free reference. This follows "Lab 15: ISF of a nonlinear oscillator (van der Pol), from a simulation laboratory on oscillator phase noise" (section 6, parameters). qmax is the peak of the velocity state. The table gives the shape measures and bounds that tests/test_isf.py applies.

| Measure | Bound | μ = 0.1 | μ = 1.0 | μ = 3.0 |
|---------|-------|---------|---------|---------|
| Correlation of the peak-normalised ISF with −sin θ | at least 0.99 at μ = 0.1 | 0.9992 | 0.950 | 0.924 |
| rms difference from −sin θ | at most 0.05 at μ = 0.1 | 0.028 | 0.231 | 0.293 |
| Share of Γrms² outside the fundamental | at least 0.03 at μ = 3.0, and μ = 0.1 below it | 0.0002 | 0.014 | 0.071 |
| Lobe skew (peak offset from lobe centre over half-width) | at least 0.3 at μ = 3.0, and μ = 0.1 below it | 0.031 | 0.258 | 0.522 |
| Γrms | | 0.712 | 1.020 | 1.852 |
| c0 | | −0.001 | −0.008 | 0.023 |

Note that the ratio of positive to negative peaks cannot serve as the asymmetry measure, because the van der Pol oscillator is odd-symmetric and Γ(θ + π) = −Γ(θ) at every μ. The small-μ ISF leads −sin θ by about μ/2 rad (0.037 rad at μ = 0.1, 0.005 rad at μ = 0.02, unchanged when Δq is cut to 0.005), and that lead is most of the 2.8% rms difference.

The shape measures cannot see an error of scale that grows with μ (qmax taken from the peak of |x| instead of |y| leaves every one of them within its bound). The scale is therefore checked against an independent solution of the same oscillator in tests/test_vdp_adjoint.py. The limit cycle is integrated by scipy (DOP853, relative tolerance 10⁻⁹), and its adjoint, the perturbation projection vector v, by integrating v' = −Jᵀv backwards one period at a time, normalised so that v·f = 1, until v repeats within 10⁻⁸. A kick Δq on y moves the orbit by Δq·v_y in time, so the adjoint's ISF is Γ = ω0·qmax·v_y with qmax the peak of |y| on the limit cycle. The comparison at the 36 kick phases is given below, with the test's bounds.

| Measure | Bound | μ = 1.0 | μ = 3.0 |
|---------|-------|---------|---------|
| rms of (Γ kick − Γ adjoint) over rms of Γ adjoint | at most 0.015 | 0.0064 | 0.0096 |
| Γrms, kick and adjoint | within 0.5% | 1.0197, 1.0210 | 1.8525, 1.8544 |
| Γ at the positive peak of x (62.6° and 29.2° from the rising crossing), kick and adjoint | both negative, within 5% | −1.254, −1.257 | −1.757, −1.775 |

Most of the remaining difference at μ = 3 is the RK4 step of the kicked runs, because halving Δq makes it larger (1.3%) rather than smaller. The adjoint is also checked on its own at μ = 0.2, where it must give Γ = −sin θ within 0.15 at four phases.

A deliberate test bug, tests/patches/vdp_qmax_from_x.patch, takes qmax from |x|. The test applies it to a copy of model/ and requires the comparison at μ = 3 to fail by more than ten times its bound. The seven tests take about 13 s.

## 3. Oscillator bench

### 3.1 Circuit

benches/isf.py runs the oscillator as the loop sees it: coil, core, bank, varactor and amplitude detector from `vco.tank_lines(code, trim, loads="blocks")`, with div2_quad and out_buffer on the taps and the architecture's port loads (200 fF on each output clock, 100 fF on each divider output), and every bias current from bias_beta and bias_track through `vco.bias_lines("track", loads="blocks")`. The band code is the one that `vco.code_for` finds nearest 4.92 GHz, and vtune is held at vdd/2 through 10 kΩ and 0.2 pF. That vtune source is the only stand-in, and the loop filter's own noise belongs to the loop budget. The trim code is the default of the oscillator bench (3).

### 3.2 Runs

Every transient uses trap integration at 50 steps a cycle (reltol 10⁻⁴, device bypass on) and starts at amplitude from the tank bench's .ic lines. The runs of one corner are listed below.

| Run | Length | Use |
|-----|--------|-----|
| state | 48 cycles, every node saved from cycle 32 | period, kick charge, kick placement, noise points, stress |
| tail | as state, with 5 µA more into ib_vco | df/dI of the core current |
| kicked | to about cycle 300, 36 kicks | ISF |
| reference | as kicked, with the same pulses at zero charge | crossing reference |
| noise | one deck a point, 16 points, two .noise runs each | differential and common-mode densities |

The kicks are trapezoidal current pulses from tank_n into tank_p (1 ps edges, 2 ps flat, so 4 ps in all), each of charge Δq = 0.02·qmax. The first falls just after the third-last rising crossing of the state window, which the kicked run shares because both decks are identical up to that point, and kick k follows it by 7k + (k + 0.5)/36 cycles. Each kick is judged on the crossings from 4 cycles after it to the next kick. qmax = C·V, where V is the mean differential peak over the settled stretches before the kicks and C = 1/(ω0²·L) with the differential coil inductance L measured by an AC run at 100 MHz.

The reference carries the same pulse corners as the kicked run at zero charge. ngspice cuts its time step at every pulse corner, and the finer steps change the trapezoidal rule's phase error there. At 50 steps a cycle a kicked record judged on its own shows this as a shift of −8 to −16 fs at every kick (measured on a zero-charge record), against about 650 fs for the largest real shift. That raised c0 by 0.034 and would have set the differential 1/f³ corner. Against the zero-charge reference the artefact and the slow drift of the start-up cancel.

The printed kick_settle_cycles is the number of crossings after a kick until its offset from the line through the crossings before it stays within 2% of the final step.

### 3.3 Noise points

For each noise point the tank nodes are held by voltage sources at their values at that phase of the last full cycle of the state run, and every other node of the deck, including the internal nodes of all eight blocks, is fed at its value through a 1 kH inductor. The operating point then has every device at its terminal voltages of that instant, while the inductors leave the small-signal network open. Nodes already set by a voltage source (the coil centre tap and the tune source) are never fed, because an inductor between two voltage sources gives a singular operating point that ngspice does not report.

Two short-circuit currents are read through current-controlled sources. The differential current (i_p − i_n)/2 gives the white density at the oscillation frequency and, from its excess at 1 kHz over 10 MHz times 1 kHz, the differential flicker coefficient. The common-mode current i_p + i_n is the low-frequency current that the core draws from the tank, so its excess at 1 kHz over 10 MHz times 1 kHz gives K of the common-mode path, averaged over the 16 points.

### 3.4 Frequency against core current

df/dI is taken from the state and tail runs over the same window, as the change of frequency over whole cycles divided by the change of the mean centre-tap current. The 5 µA into ib_vco raises the core current by about 0.45 mA. The base bias settles with a time constant of about 36 cycles, so the window was checked on a pair of 200-cycle runs at typical (code 13, trim 3, 40 steps a cycle). df/dI stayed within ±1% of 6.94 MHz/mA in every window from cycles 32 to 48 through cycles 160 to 198, so the short window does not bias it. The step count does (section 6).

### 3.5 Run time

A corner takes 306 to 420 core seconds (section 4), of which the band search of `vco.code_for` takes 36 to 47 s and the kicked and reference runs together 197 s at slow and 313 s at fast. All other runs take under a minute. The fast corner is over five core-minutes on a machine shared with other simulations (load near 5 on 8 cores).

## 4. Results

The figures below were printed by `SIGNOFF_NETLIST=<leaf netlists of commit 065c75f> ECHOLOCK_JOBS=1 python3 -m benches.isf --corner NAME`, one corner at a time, whose run folders were not kept, at the default trim code 3 and vtune at vdd/2 (typical with a Python that has matplotlib and `--plot`, which drew doc/plots/isf_typ.png). Every phase-noise figure is an estimate, and the specification's limit on pn_1mhz_est_dbc is −106 dBc/Hz at every corner, so it is met with 6.3 dB to spare at slow.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| code | 13 | 5 | 24 |
| f_ghz | 4.927 | 4.912 | 4.925 |
| amplitude_v (differential peak) | 0.521 | 0.420 | 0.627 |
| qmax_fc | 906 | 735 | 1091 |
| kick_settle_cycles | 1 | 2 | 3 |
| gamma_rms | 0.7020 | 0.7120 | 0.6937 |
| c0 | −0.0067 | +0.0004 | −0.0066 |
| c1 | 0.991 | 1.005 | 0.979 |
| noise_white_pa2_hz (mean over the cycle) | 315 | 387 | 266 |
| tail_dfdi_mhz_ma | 6.10 | 8.42 | 3.97 |
| cm_flicker_pa2 (K of the common-mode path) | 4.63·10¹⁰ | 3.70·10¹⁰ | 5.32·10¹⁰ |
| corner_1f3_differential_khz, estimate | 0.6 | 1.3 | 0.3 |
| corner_1f3_khz, estimate | 374 | 286 | 328 |
| pn_1mhz_est_dbc | −115.0 | −112.3 | −117.7 |
| vbc_fwd_max_v, vcb_max_v | 0.08, 1.00 | 0.02, 0.93 | 0.14, 1.12 |
| wall_time_s, core_time_s | 308, 308 | 306, 307 | 420, 416 |

The ISF is close to cos θ from the rising crossing of the differential tank voltage, which is −sin θ referred to the voltage peak. c0 is small because the tank is symmetric, so the differential path alone would put the 1/f³ corner near 1 kHz. The common-mode path moves it to about 300 kHz at every corner. From the printed df/dI and K, the common-mode path alone gives −120.6, −118.8 and −123.8 dBc/Hz at 1 MHz (typ, slow, fast), and the estimate without it would be −116.4, −113.4 and −118.9 dBc/Hz. The path therefore costs 1.1 to 1.4 dB at 1 MHz.

## 5. Tail trim

The tail trim sweep below was printed by `SIGNOFF_NETLIST=<leaf netlists of commit a44e2b8> python3 -m benches.isf --corner typ --trims all` whose run folder was not kept, at band code 13 (4.917 to 4.931 GHz over the trims), after the core's base bias and mirror were changed. It took 1953 s wall and 1952 core seconds for the eight trims. The bench reports best_trim as the code with the lowest Γrms among those with |c0| within 0.05.

| Trim | Amplitude (V) | Γrms | c0 | df/dI (MHz/mA) | 1/f³ corner, estimate (kHz) | L(1 MHz) estimate (dBc/Hz) |
|------|---------------|------|----|----------------|-----------------------------|----------------------------|
| 0 | 0.365 | 0.7144 | +0.0004 | 8.46 | 210 | −112.5 |
| 1 | 0.417 | 0.7085 | −0.0031 | 7.62 | 274 | −113.5 |
| 2 | 0.468 | 0.7061 | −0.0036 | 6.77 | 321 | −114.3 |
| 3 | 0.521 | 0.7022 | −0.0065 | 6.11 | 374 | −115.0 |
| 4 | 0.565 | 0.7018 | −0.0080 | 5.22 | 362 | −115.6 |
| 5 | 0.619 | 0.6997 | −0.0101 | 4.98 | 440 | −116.0 |
| 6 | 0.671 | 0.6971 | −0.0127 | 4.58 | 479 | −116.4 |
| 7 | 0.725 | 0.6944 | −0.0152 | 4.33 | 541 | −116.8 |

The optimum moved. The earlier sweep (old core with its base bias at 0.70 vdd, stand-in tap loads, a bench bias current, 200 steps a cycle, band code 14) had a shallow minimum of Γrms at trim 2 (0.7149), with codes 1 to 3 within 0.1%. Γrms now falls steadily with the trim code, by 0.2 to 0.8% a code from 0.7144 to 0.6944, which is more than the 0.15% that separates 50 from 80 steps a cycle, so best_trim is now 7. At the default trim 3, Γrms went from 0.7153 to 0.7022 and c0 from −0.0072 to −0.0065, at nearly the same swing (0.526 V before, 0.521 V now). The estimate still gains 0.4 to 1.0 dB a code with the swing, while df/dI falls and the common-mode corner rises. The default trim is set by the oscillator bench, which also weighs the V_CE of the core at the fast corner, and stays 3 in the runs of section 4.

## 6. Limits of the estimate

The corner includes the differential ISF path and the common-mode current path. Every low-frequency common-mode current is weighted with the df/dI of the core current, which holds for the tail and its mirror and is an approximation for the small currents that the detector and the bank draw from the tank. Noise that moves the frequency without moving the core current, such as noise on the base bias node or on vtune, is not included, so the corner is a lower bound for those paths. The thermal node of each npn13G2 is not held in the noise runs, so every point sees the self-heating of its own instantaneous power rather than the cycle mean. The noise modulation is interpolated linearly between the 16 points, which is within 2% for a density with a second harmonic at 36 points and about 5% at 16 points. The noise of the tank blocks is referred to the tank through the frozen network at the oscillation frequency only, so noise folded from higher harmonics is weighted by the density at the fundamental.

The step count was chosen from three runs of the same deck at typical (code 13, trim 3), listed below. At 40 steps a cycle the third harmonic of the swing gets only about 13 steps, and df/dI came out 14% high and c0 moved by 0.007. At 50 steps Γrms is within 0.15%, c0 within 0.001, df/dI within 1% and the estimate within 0.1 dB of the run at 80 steps, at 60% of its time. The trapezoidal rule at 50 steps still runs 0.08% slow against 80 steps, so f_ghz is low by about that much.

| Steps a cycle | f_ghz | Γrms | c0 | df/dI (MHz/mA) | 1/f³ corner, estimate (kHz) | L(1 MHz) estimate (dBc/Hz) | Seconds |
|---------------|-------|------|----|----------------|-----------------------------|----------------------------|---------|
| 40 | 4.9236 | 0.6993 | +0.0004 | 7.01 | 498 | −114.65 | 219 |
| 50 | 4.9271 | 0.7022 | −0.0065 | 6.11 | 374 | −114.98 | about 237 |
| 80 | 4.9311 | 0.7012 | −0.0066 | 6.16 | 379 | −114.96 | 407 |

The runs at 40 and 80 steps were made with `python3 -m benches.isf --corner typ --code 13` and the step count set in the module, on the leaf netlists of commit f2d19e8 (run folders not kept), so their seconds leave out the band search. The row at 50 steps is trim 3 of the sweep in section 5, whose netlists differ from those only in comment lines, and its time is that sweep's time less the band search, over eight.

## 7. Failures met

A first deck of the tank started with .ic at ±0.5 V across the coil. The operating point then drove 0.54 A through the coil and the transient stopped with a time step too small at 7.6 ps. That exploratory deck is not kept. The bench now uses the tank bench's initial conditions, which start at a zero crossing with the coil current set through its series resistance.

The first extractor judged steady state against an absolute residual of 10⁻⁴ T. A synthetic record whose phase steps settled with a time constant of 2 cycles passed that check with a 9-cycle settle time and gave Γ wrong by about 1%. The residual is now judged against 5% of the rms shift of all kicks, and the test with a lagging phase step checks both the refusal and the recovery with a longer settle time.

A run of the bench refused its kicked record with "no steady state, crossings stray 4.3e-2 T" at the first kick. The kicked and reference runs differed by 1.15 ps a cycle from the start, because the bank and varactor netlists had been edited between the two runs and each deck includes the circuit files when it starts. Every run of one figure must come from the same netlists, so the runs recorded here were made with the leaf netlists of one commit copied into one file and passed as $SIGNOFF_NETLIST, which the bench reads like the signoff netlist.

Kicks of opposite sign were tried as each other's reference, which would also cancel the even-order response. It failed because the phase that each kick leaves behind accumulates with opposite sign in the two runs, so the same kick time falls up to about 7° apart in phase and the difference mixes Γ at two phases (c0 of +0.09 against −0.008). The zero-charge reference has no such offset.

## 8. Widened bank

The bank was made 20% larger with a 12% smaller fixed capacitor, to give the range 2% of margin at both ends (Tank design notes, section 9). The bench was run again at every corner on that bank with `python3 -m benches.isf --corner C` and a SIGNOFF_DIR of its own at each corner (run folders not kept), one ngspice process at a time, the three corners at the same time beside other simulations. The band that `vco.code_for` picks moved with the bank at slow and fast. Table 8 gives what moved against section 4. Every phase-noise figure is an estimate.

| Figure | typ | slow | fast |
|--------|-----|------|------|
| code | 13 | 6 | 22 |
| f_ghz | 4.908 | 4.904 | 4.910 |
| amplitude_v (differential peak) | 0.514 | 0.414 | 0.622 |
| gamma_rms | 0.7022 | 0.7120 | 0.6928 |
| c0 | −0.0065 | +0.0004 | −0.0048 |
| corner_1f3_khz, estimate | 356 | 269 | 316 |
| pn_1mhz_est_dbc | −114.9 | −112.2 | −117.7 |
| vbc_fwd_max_v | 0.07 | 0.01 | 0.13 |
| core_time_s | 167 | 180 | 205 |

The swing fell by about 1%, and the ISF and the phase-noise estimate moved by under 0.1 dB. The row at −106 dBc/Hz is met with 6.2 dB to spare at slow.

## 9. Convergence record

Every deck of the bench was run once more with reltol divided by three and its steps and frequency spacing halved, by `make converge BENCH=isf CORNER=...` with CI_RUN set to the sign-off folder of the clean-clone run of commit 6926654, a folder not kept (benches/converge.py, through `signoff sim` at one core), and compared with the clean-clone sign-off run of commit 6926654. The header's reltol and the transients' own reltol of 1e-4 fell to 3.3e-5, and the state, tail, kicked and reference runs went from 50 to 100 steps a cycle at the longest. The noise decks took 20 points a decade in place of 10 for the differential sweep and 10 in place of 5 for the common-mode sweep. The band decks of `vco.code_for`, which place the band, were tightened with them. Slow is the corner of least margin, and the only corner of the phase_noise row. Table 9 gives the figure that the rows judge, with the allowed move at a tenth of its margin in the CI run. The phase-noise figures are estimates.

| Corner | Figure | Row | CI | Tightened | Move | Allowed move | Inside |
|--------|--------|-----|----|-----------|------|--------------|--------|
| typ | pn_1mhz_est_dbc | phase_noise_every_corner | −114.934 | −114.908 | +0.026 | 0.893 | yes |
| slow | pn_1mhz_est_dbc | phase_noise_every_corner | −112.204 | −112.192 | +0.012 | 0.620 | yes |
| slow | pn_1mhz_est_dbc | phase_noise | −112.204 | −112.192 | +0.012 | 0.620 | yes |

Every phase-noise figure in the table is an estimate from the extracted ISF and the .noise sources.

The figures that feed the estimate moved little. At slow Γrms went from 0.7120 to 0.7105, the mean white density of the noise points from 390.37 to 390.12 pA²/Hz and the common-mode flicker coefficient by under 0.01%, and typical moved by as much or less. The frequency read from the state run rose by about 1000 ppm (4.90401 to 4.90891 GHz at slow), the trapezoidal warp at 50 steps a cycle that this bench does not take out, and the estimate does not read it. The 36 kicks and 16 noise points a cycle sample the ISF and the noise over the cycle and are no step of a deck, so they were not changed.

The tightened runs took 192 core seconds at typical and 221 at slow (wall 192 and 222 s, beside three other simulations, on the tree of commit 0af2abc, whose files the slow run was started from before they were committed), against 123 and 162 core seconds in the CI run, whose host ran about eight simulations at once. The bench keeps its setting.
