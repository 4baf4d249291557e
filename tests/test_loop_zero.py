# ============================================================================
# test_loop_zero.py    detector zero and lean for the loop bench
# ============================================================================

import numpy as np
import pytest

from benches import pump, spice
from benches.measure import MeasureError

# charge against phase error of a held sweep: 0.44 mA slope, zero at 61.3 ps
SLOPE = 0.44e-3
ZERO = 61.3e-12


def leading(points=pump.LOOP_SWEEP_POINTS, zero=ZERO, slope=SLOPE):
    """The first points of the fine sweep, late to early, as phases and charges."""
    half = (pump.SWEEP_POINTS - 1) // 2
    phase = pump.SWEEP_STEP * np.arange(half, -half - 1, -1)[:points]
    return phase, slope * (phase - zero)


# ----------------------------------------------------------------------------
# Zero from the sweep's leading points
# ----------------------------------------------------------------------------

def test_prefix_zero_of_a_line():
    assert pump.prefix_zero(*leading()) == pytest.approx(ZERO, abs=1e-16)


def test_prefix_zero_matches_the_whole_sweep():
    phase, charge = leading()
    whole = leading(pump.SWEEP_POINTS)
    assert pump.prefix_zero(phase, charge) == pytest.approx(pump.zero_crossing(*whole), abs=1e-18)


def test_prefix_zero_does_not_scale_with_the_slope():
    phase, charge = leading()
    assert pump.prefix_zero(phase, 2 * charge) == pytest.approx(ZERO, abs=1e-16)
    assert pump.prefix_zero(2 * phase, charge) != pytest.approx(ZERO, abs=1e-12)


def test_prefix_zero_reads_a_bent_curve_between_its_neighbours():
    phase, _ = leading()
    charge = SLOPE * (phase - ZERO) + 2e-4 * (phase - ZERO) ** 2 / 1e-12
    zero = pump.prefix_zero(phase, charge)
    assert 55e-12 < zero < 65e-12
    assert zero == pytest.approx(pump.zero_crossing(phase, charge), abs=1e-18)


def test_prefix_zero_in_any_order():
    phase, charge = leading()
    order = np.random.default_rng(7).permutation(phase.size)
    assert pump.prefix_zero(phase[order], charge[order]) == pytest.approx(ZERO, abs=1e-16)


def test_prefix_zero_needs_points_past_the_zero():
    """The leading points end at -20 ps, so a zero at 0 ps has four points
    early of it and one at 5 ps has five."""
    assert pump.prefix_zero(*leading(zero=-2e-12)) is None
    assert pump.prefix_zero(*leading(zero=3e-12)) == pytest.approx(3e-12, abs=1e-16)


def test_prefix_zero_outside_the_points_is_none():
    assert pump.prefix_zero(*leading(zero=150e-12)) is None
    assert pump.prefix_zero(*leading(zero=-150e-12)) is None


def test_prefix_zero_of_a_swapped_sign_is_none():
    phase, charge = leading()
    assert pump.prefix_zero(phase, -charge) is None


def test_prefix_zero_crossed_twice_fails():
    phase, charge = leading()
    charge[(phase > 15e-12) & (phase < 35e-12)] = 1e-15
    with pytest.raises(MeasureError):
        pump.prefix_zero(phase, charge)


@pytest.mark.parametrize("phase, charge", [
    ([1e-12, np.nan, 3e-12], [-1.0, 0.0, 1.0]),
    ([1e-12, 2e-12, 3e-12], [-1.0, np.inf, 1.0]),
    ([1e-12, 2e-12, 3e-12], [-1.0, 1.0]),
    ([1e-12], [-1.0]),
    ([], []),
])
def test_prefix_zero_garbled_input_fails(phase, charge):
    with pytest.raises(MeasureError):
        pump.prefix_zero(phase, charge)


# ----------------------------------------------------------------------------
# Leading offsets of the fractional case
# ----------------------------------------------------------------------------

def test_leading_fractional_offsets_are_the_loops_range():
    kept = pump.FRAC_OFFSETS[:pump.LOOP_FRAC_OFFSETS]
    assert sorted(kept) == pytest.approx([-pump.FRAC_RANGE, 0.0, pump.FRAC_RANGE])
    rest = pump.FRAC_OFFSETS[pump.LOOP_FRAC_OFFSETS:]
    assert all(abs(offset) > pump.FRAC_RANGE for offset in rest)


def test_line_zero_from_leading_cycles(monkeypatch, tmp_path):
    """The deck's divider edges are the whole case's first cycles, pattern
    included, and the line zero is read from the cycles past the skip."""
    entry = {"name": "typ", "vdd": 2.5, "vddl": 1.2}
    shift, zero = 10e-12, 60e-12
    seen = {}

    def deck(entry, shifts, vmid, **keywords):
        seen["shifts"] = np.asarray(shifts)
        return "deck"

    def run(text, name):
        seen["name"] = name
        return tmp_path, ""

    def charges(wave, entry):
        # measured error is the source offset less the shift, charge 0.44 mA
        # about a line zero 4 ps late of the detector zero
        error = seen["shifts"] - shift
        return error, SLOPE * (error - zero - 4e-12)

    monkeypatch.setattr(pump, "phase_deck", deck)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "wrdata", lambda path, columns: None)
    monkeypatch.setattr(pump, "cycle_charges", charges)
    line = pump.loop_line_zero(entry, shift, zero, 1.1, "_loop")

    whole = pump.FRAC_SKIP + pump.FRAC_RUN * len(pump.FRAC_OFFSETS)
    count = pump.FRAC_SKIP + pump.FRAC_RUN * pump.LOOP_FRAC_OFFSETS
    offsets = np.concatenate([np.zeros(pump.FRAC_SKIP)]
                             + [np.full(pump.FRAC_RUN, offset) for offset in pump.FRAC_OFFSETS])
    expected = shift + zero + offsets + pump.mash_pattern(whole)
    assert seen["shifts"] == pytest.approx(expected[:count], abs=1e-18)
    assert seen["name"] == "pump_typ_frac_loop"
    assert line == pytest.approx(zero + 4e-12, abs=1e-16)


def test_line_zero_with_a_cycle_missing_fails(monkeypatch, tmp_path):
    entry = {"name": "typ", "vdd": 2.5, "vddl": 1.2}
    monkeypatch.setattr(pump, "phase_deck", lambda *args, **keywords: "deck")
    monkeypatch.setattr(spice, "run", lambda text, name: (tmp_path, ""))
    monkeypatch.setattr(spice, "wrdata", lambda path, columns: None)
    monkeypatch.setattr(pump, "cycle_charges", lambda wave, entry: (np.arange(5) * 1e-12, np.arange(5) * 1e-15))
    with pytest.raises(spice.SimulationError):
        pump.loop_line_zero(entry, 0.0, 60e-12, 1.1)


# ----------------------------------------------------------------------------
# Held zero: leading points, or the whole sweep
# ----------------------------------------------------------------------------

def held_pump(monkeypatch, zero, slope=SLOPE):
    """The pump's decks as a line of charge against phase about zero, with
    the calls recorded."""
    calls = []
    monkeypatch.setattr(pump, "operating_point", lambda entry, vmid, tag="": "guess")
    monkeypatch.setattr(pump, "calibrate", lambda entry, vmid, guess="", tag="", reltol=None, max_step=None: 7e-12)

    def sweep(entry, offsets, vmid, tag, guess="", reltol=None, max_step=None):
        calls.append(("sweep", len(offsets), tag))
        phase = np.asarray(offsets) - 7e-12
        return phase, slope * (phase - zero), None

    def phase_sweep(entry, vmid, shift, guess="", tag=""):
        calls.append(("whole", shift, tag))
        half = (pump.SWEEP_POINTS - 1) // 2
        fine = pump.SWEEP_STEP * np.arange(half, -half - 1, -1)
        phase = np.concatenate([fine, [-pump.WIDE_PHASE, pump.WIDE_PHASE]])
        return phase, slope * (phase - zero), None

    monkeypatch.setattr(pump, "sweep", sweep)
    monkeypatch.setattr(pump, "phase_sweep", phase_sweep)
    return calls


def test_held_zero_from_leading_points(monkeypatch):
    calls = held_pump(monkeypatch, ZERO)
    zero, shift = pump.loop_held_zero({"name": "typ"}, 1.1, "_loop")
    assert zero == pytest.approx(ZERO, abs=1e-16)
    assert shift == 7e-12
    assert calls == [("sweep", pump.LOOP_SWEEP_POINTS, "sweep_loop")]


def test_held_zero_early_of_the_leading_points_runs_the_whole_sweep(monkeypatch):
    calls = held_pump(monkeypatch, -41.3e-12)
    zero, _ = pump.loop_held_zero({"name": "typ"}, 1.1, "_settle")
    assert zero == pytest.approx(-41.3e-12, abs=1e-16)
    assert calls == [("sweep", pump.LOOP_SWEEP_POINTS, "sweep_settle"), ("whole", 7e-12, "_settle")]


def test_held_zero_with_a_swapped_sign_fails(monkeypatch):
    held_pump(monkeypatch, ZERO, slope=-SLOPE)
    with pytest.raises(spice.SimulationError):
        pump.loop_held_zero({"name": "typ"}, 1.1)


def test_zero_and_lean_in_ps(monkeypatch):
    monkeypatch.setattr(pump, "loop_held_zero", lambda entry, vmid, tag="": (61.3e-12, 7e-12))
    monkeypatch.setattr(pump, "loop_line_zero", lambda entry, shift, zero, vmid, tag="": zero + 3.7e-12)
    zero, lean = pump.loop_zero_and_lean_ps({"name": "typ", "vdd": 2.5}, 1.1, "_loop")
    assert zero == pytest.approx(61.3, abs=1e-9)
    assert lean == pytest.approx(3.7, abs=1e-9)
    assert pump.loop_zero_ps({"name": "typ", "vdd": 2.5}, 1.1) == pytest.approx(61.3, abs=1e-9)
