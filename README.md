# echolock

echolock is a fractional-N clock synthesiser IP on IHP SG13G2 for the transmitter of a half-rate serial lane at 9.6 to 10.08 Gb/s. An npn13G2 LC oscillator runs at 4.8 to 5.04 GHz and drives a CML output buffer. A CML divide-by-2 gives 2.4 to 2.52 GHz in quadrature, and its I phase feeds a multi-modulus divider of four 2/3 cells (16 to 31) dithered by a MASH 1-1-1 modulator. A tri-state PFD of kit flip-flops, a replica-biased charge pump and a third-order passive filter of rppd and cap_cmim close a 1.5 MHz loop. A beta multiplier starts the IP and a tracking bias sets the CML tails and the pump as a fraction of vdd across rppd.

The oscillator's impulse sensitivity function (ISF) is extracted from its own large-signal waveform in ngspice (36 charge kicks in one transient), never assumed, and combined with device noise from .noise at 16 points of the cycle to give the phase-noise estimate.

## 1. Block diagram

The signal path is shown below. Logic blocks are in brackets; only the modulator exists in this release.

```
 ref_clk 125 MHz ──┬──────────────► pfd ──up/dn──► level_up ─► charge_pump ─► loop_filter ─┐ vtune
                   │                 ▲                                    vtune_monitor ◄─┤
                   │                 │ div_clk (1.2 V)                  cap_bank b[4:0] ──┤
                   │             cml2cmos                                varactor ────────┤
                   │                 ▲                  coil_pi (Q 10, outside the IP) ──┤ tank
                   │       mmd: 4 x div23_cell ◄── i ── div2_quad ◄── vco_core ──────────┘
                   │             ▲  p[3:0] (CML)          │ q            │  amp_detect
                   │       4 x retime_flop                ▼              ▼
                   │             ▲ modulus (1.2 V)   clk_i, clk_q     out_buffer ─► clk_p/n
                   └─► [mash111] ◄── div_clk
```

## 2. Results

Every figure below was printed by one sign-off run of this release (`signoff run signoff/echolock.toml`, made by `make check` in a clean clone), on the schematic netlists with estimated wire loads, at the corners of the locked limits: typ (tt, 2.5 V, 27 C), slow (ss, 2.375 V, 125 C, wcs) and fast (ff, 2.625 V, -40 C, bcs). The pump rows come from the sign-off run of the same kind made after the pump's replica servo was made faster (doc/notes/pump.md, section 11); the PFD reset pulse at the pump (916, 1228 and 693 ps) and the standby leakage did not change. No block is drawn yet. Every phase-noise figure is an estimate from the extracted ISF and .noise sources.

| Figure | Limit | typ | slow | fast | Bench |
|--------|-------|-----|------|------|-------|
| Lowest output frequency (GHz) | at most 4.8 | 4.502 | 4.293 | 4.734 | vco |
| Highest output frequency (GHz) | at least 5.04 | 5.328 | 5.104 | 5.569 | vco |
| Least band overlap (%) | at least 30 | 74.6 | 66.8 | 80.4 | vco |
| K_vco over the operating bands (MHz/V) | | 57.5 to 74.7 | 56.4 to 74.3 | 59.1 to 73.7 | vco |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most -106 at slow | -116.5 | -114.9 | -117.7 | isf |
| Gamma_rms, c0 of the extracted ISF | | 0.716, -0.007 | 0.717, -0.004 | 0.718, -0.011 | isf |
| 1/f^3 corner, estimate (kHz) | | 1.0 | 0.2 | 2.3 | isf |
| Phase margin from the measured filter (deg) | at least 50 | 55.6 | 51.6 | 59.2 | filter |
| Loop bandwidth (MHz) | | 1.49 | 1.59 | 1.36 | filter |
| Output buffer swing into 200 fF (mV pp differential) | at least 600 | 889 | 805 | 968 | bias |
| Tracking bias output (uA) and I R product (V) | | 50.2, 6.20 | 42.5, 5.89 | 59.1, 6.51 | bias |
| vtune_lo threshold (V) | 0.7 to 0.9 | 0.777 | 0.729 | 0.823 | monitor |
| Divider count errors, moduli changing every period | 0 | 0 | 0 | 0 | divider |
| Highest oscillator rate with no count error (GHz) | | 5.35 | 5.35 | 5.35 | divider |
| Divider forward V_BC (V) | at most 0.4 | 0.403 | 0.391 | 0.424 | divider, unmet |
| PFD reset pulse at the pump (ps) | | 916 | 1228 | 693 | pump |
| Reset pulse margin over shifter, turn-on and 100 ps (ps) | at least 0 | -506 | -573 | -504 | pump, unmet |
| Flat 5 ps steps of pump charge over +-100 ps | 0 | 0 | 0 | 0 | pump |
| Detector gain through zero against +-500 ps (%) | at most 5 | 29.5 | 36.2 | 20.9 | pump, unmet |
| Detector zero (ps) | | 45.4 | 50.6 | 39.6 | pump |
| Pump up and down current (uA) | | 445.3, 446.0 | 439.4, 442.4 | 451.8, 450.0 | pump |
| Pump up and down mismatch over 0.5 V to vdd - 0.5 V (%) | at most 2 | 0.27 | 1.21 | 0.79 | pump |
| Standby leakage on vtune (nA) | at most 1 | 0.05 | 0.80 | 0.05 | pump |

The rows of the whole transistor loop (power, lock_typical_frequency, lock_typical_phase, lock_count and lock_correction) are not judged by the sign-off run. The loop bench runs every block as transistors with the modulator in d_cosim, in two ngspice sessions: a 3 us power-up from zero supplies that lets the bias and the pump's replica servo settle, then the oscillating part from its end state at a fixed step of 1/(50 f). Its 40-cycle typical run takes about an hour on one core, longer than the 30 minutes CI allows one bench, so it is the make target `loop40` (and `loop10` for 10 cycles at slow and fast), recorded in doc/loop_runs.md. The latest typical run (attempt 9 there, 3829 s beside a sign-off run) corrected with the right sign from the first cycle apart from one cycle, counted no divider error, drew 56.11 mW and held 7.0 ppm against 200 ppm, but 55.54 ps against 50 ps, because the run's pump charge balances about 24 ps late of the pump bench's zero and the loop overshot towards it (doc/loop_runs.md, doc/notes/pump.md, section 11). The model, the logic, the flow and the bank layout are not built yet. Every open row is listed in signoff/pending with its reason.

The plots in doc/plots are the typical tuning curves of every band (`python3 -m benches.vco --corner typ --plot`), the extracted ISF with the van der Pol shapes (`python3 -m benches.isf --corner typ --plot`), and the lock transient of the behavioural loop (`python3 -m benches.loop --behavioural bias,tank,divider,pump --plot`). The oscillator's default trim is code 3: trim codes 1 to 3 tie on Γrms within the extraction's resolution (0.7158, 0.7149 and 0.7153 at typical, from `python3 -m benches.isf --corner typ --trims all`), and code 3 keeps the most swing at the slow corner.


## 3. Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines (`signoff help` describes it). It is a tool that this project needs, not part of the IP, and the project writes no check of its own for what it judges. `signoff run signoff/echolock.toml` runs every bench at the typical, slow and fast corners and holds each figure to the locked limits in signoff/echolock.limits.toml and to the project's own rows in signoff/echolock.toml. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every item still failing is listed, with its reason, in signoff/pending, which CI prints on every run.

## 4. Using the repository

| Command | What it does |
|---------|--------------|
| `make check` | the tests (pytest) and `signoff run` on every configuration in signoff/; CI runs this |
| `make run` | every bench at typical through `signoff sim`, the loop, and the plots |
| `make bench BENCH=vco CORNER=slow` | one bench at one corner |
| `python3 -m benches.loop --behavioural bias,tank,divider,pump` | the loop on behavioural blocks, for bring-up |
| `make loop40`, `make loop10` | the transistor loop, 40 cycles at typical and 10 cycles at slow and fast, about an hour and half an hour a corner |
| `make pump-startup CORNER=typ` | the pump's start-up from the supply ramp with PFD pulses from the first cycle |
| `make pump-fractional CORNER=typ` | the pump's balance under the modulator's pattern at N 19.6 against the same cycles in integer mode |
| `python3 -m benches.pump --hold -40` | 40 cycles at one phase error with the servo's nodes probed |

CI (`.ci/run`) installs Debian's make, rsync and python3-venv, makes a virtual environment with numpy, scipy, matplotlib and pytest, and calls `make check`. It needs ngspice with d_cosim, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT, which the design machines provide.

## 5. Layout of the tree

| Folder | Contents |
|--------|----------|
| circuits/ | one hand-written SPICE subcircuit a leaf block, mmd.sp above them, coil_pi.sp, and behavioural/ models kept for bring-up and the settling run |
| rtl/ | mash111.sv and its d_cosim wrapper |
| model/ | the modulator's bit-exact twin, the ISF extractor, van der Pol and the phase-noise estimate |
| benches/ | one Python bench a block group, writing plain ngspice decks, and the loop bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suites, with own inputs in tests/cases/ |
| doc/ | the design review table, design notes and plots |
