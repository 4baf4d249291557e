# ============================================================================
# test_window.py    lock_window bench measures on known waveforms
# ============================================================================

import numpy as np
import pytest

from benches import measure, spice, window

CASES = window.ROOT / "tests" / "cases"
QUARTER = 100e-12


# ----------------------------------------------------------------------------
# Waveform builders
# ----------------------------------------------------------------------------

def grid(count=40, quarter=QUARTER, start=1e-9, stretch=None):
    """Evenly interleaved edges, one spacing optionally stretched."""
    spacing = np.full(count - 1, quarter)
    if stretch is not None:
        index, extra = stretch
        spacing[index] += extra
    return start + np.concatenate([[0.0], np.cumsum(spacing)])


def square(time_axis, rising, width, high=1.2):
    wave = np.zeros_like(time_axis)
    for at in rising:
        wave[(time_axis >= at) & (time_axis < at + width)] = high
    return wave


# ----------------------------------------------------------------------------
# Spans of the sampling grid
# ----------------------------------------------------------------------------

def test_spans_of_an_even_grid():
    edges = grid()
    assert window.spans(edges, 2, 1.5e-9, 3e-9) == pytest.approx((200e-12, 200e-12))
    assert window.spans(edges, 9, 1.5e-9, 3e-9) == pytest.approx((900e-12, 900e-12))


def test_spans_stay_inside_the_record_they_are_given():
    # a compressed spacing just past stop must not enter
    edges = grid(stretch=(25, -40e-12))
    assert window.spans(edges, 3, 1.0e-9, 3.45e-9) == pytest.approx((300e-12, 300e-12))
    assert window.spans(edges, 3, 1.0e-9, 3.6e-9)[0] == pytest.approx(260e-12)


def test_spans_find_the_short_and_the_long_spacing():
    short = grid(stretch=(12, -20e-12))
    assert window.spans(short, 2, 1.0e-9, 3e-9) == pytest.approx((180e-12, 200e-12))
    long = grid(stretch=(12, 20e-12))
    assert window.spans(long, 3, 1.0e-9, 3e-9) == pytest.approx((300e-12, 320e-12))


def test_spans_refuse_a_missing_phase():
    edges = np.delete(grid(), 15)
    with pytest.raises(measure.MeasureError):
        window.spans(edges, 3, 1.0e-9, 4e-9)


def test_spans_refuse_too_few_starting_edges():
    with pytest.raises(measure.MeasureError):
        window.spans(grid(), 3, 1.0e-9, 1.25e-9)
    with pytest.raises(measure.MeasureError):
        window.spans(grid(count=5), 9, 0, 1e-8)


def test_grid_merges_four_clocks_and_refuses_a_still_one():
    time_axis = np.arange(0, 5e-9, 1e-12)
    period = 4 * QUARTER
    clocks = [square(time_axis, np.arange(0.3e-9 + k * QUARTER, 5e-9, period), period / 2) for k in range(4)]
    edges = window.grid_edges(time_axis, clocks, 0.6)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, QUARTER), abs=2e-12)
    clocks[2] = np.zeros_like(time_axis)
    with pytest.raises(measure.MeasureError):
        window.grid_edges(time_axis, clocks, 0.6)


# ----------------------------------------------------------------------------
# Limits from spans and path skew
# ----------------------------------------------------------------------------

def test_limits_known_answer_and_sign_of_the_skew():
    found = window.limits(200e-12, 300e-12, [10e-12])
    assert found["late"] == pytest.approx((210e-12, 310e-12))
    assert found["early"] == pytest.approx((190e-12, 290e-12))


@pytest.mark.parametrize("skew", [[-5e-12, 15e-12], [15e-12, -5e-12]])
def test_limits_take_the_worst_skew_in_either_order(skew):
    found = window.limits(200e-12, 300e-12, skew)
    assert found["late"] == pytest.approx((195e-12, 315e-12))
    assert found["early"] == pytest.approx((185e-12, 305e-12))


def test_limits_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        window.limits(200e-12, 300e-12, [])
    with pytest.raises(measure.MeasureError):
        window.limits(300e-12, 200e-12, [0.0])
    with pytest.raises(measure.MeasureError):
        window.limits(200e-12, 300e-12, [np.nan])


# ----------------------------------------------------------------------------
# Row figures
# ----------------------------------------------------------------------------

def found_limits(int_low=(0.2e-9, 0.3e-9), int_high=(0.21e-9, 0.31e-9), frac_extra=(0.1e-9, 0.2e-9)):
    found = {}
    for segment, (frequency, _) in enumerate(window.SEGMENTS):
        t_in = 2 / frequency
        found[(segment, "int")] = {"late": int_low if segment == 0 else int_high, "early": int_high}
        found[(segment, "frac")] = {"late": (2 * t_in + frac_extra[0], 2 * t_in + frac_extra[1]),
                                    "early": (2 * t_in + frac_extra[0] + 5e-12, 2 * t_in + frac_extra[1] - 5e-12)}
    return found


def test_figures_take_the_least_and_largest():
    rows, each = window.figures(found_limits())
    assert rows["int_inner_ps"] == pytest.approx(200.0)
    assert rows["int_outer_ps"] == pytest.approx(310.0)
    assert rows["frac_inner_margin_ps"] == pytest.approx(100.0)
    assert rows["frac_outer_margin_ps"] == pytest.approx(200.0)
    assert each["int_late_inner_4p80_ps"] == pytest.approx(200.0)
    assert each["int_early_outer_5p04_ps"] == pytest.approx(310.0)


def test_figures_margin_uses_each_rate_own_t_in():
    found = found_limits()
    # the same limit is 16.5 ps nearer 2 T_in at the lower rate
    limit = 0.95e-9
    for segment in (0, 1):
        found[(segment, "frac")] = {"late": (limit, limit), "early": (limit, limit)}
    rows, _ = window.figures(found)
    assert rows["frac_inner_margin_ps"] == pytest.approx(1e12 * (limit - 2 * 2 / 4.8e9), abs=0.01)
    assert rows["frac_outer_margin_ps"] == pytest.approx(1e12 * (limit - 2 * 2 / 5.04e9), abs=0.01)


def test_figures_need_both_modes():
    found = {key: value for key, value in found_limits().items() if key[1] == "int"}
    with pytest.raises(measure.MeasureError):
        window.figures(found)


# ----------------------------------------------------------------------------
# Flags, counts and path skew from waveforms
# ----------------------------------------------------------------------------

def test_flag_read_and_undecided_or_missing_fail():
    time_axis = np.linspace(0, 10e-9, 1001)
    flag = square(time_axis, [2e-9], 4e-9)
    assert list(window.flag_at(time_axis, flag, np.array([1e-9, 3e-9, 7e-9]), 1.2)) == [False, True, False]
    with pytest.raises(measure.MeasureError):
        window.flag_at(time_axis, 0.6 + 0 * flag, np.array([3e-9]), 1.2)
    with pytest.raises(measure.MeasureError):
        window.flag_at(time_axis, flag, np.array([12e-9]), 1.2)


def skew_waves(ref_delay, div_delay, offset):
    time_axis = np.arange(0, 20e-9, 1e-12)
    starts = np.array([4e-9, 12e-9])
    rows = [(0, "int", offset, True), (0, "int", -offset, False)]
    div_at = starts + np.array([offset, -offset])
    waves = {
        "ref": square(time_axis, starts, 3e-9),
        "div": square(time_axis, div_at, 2e-9),
        "ref_seen": square(time_axis, starts + ref_delay, 3e-9),
        "div_seen": square(time_axis, div_at + div_delay, 3e-9),
    }
    return time_axis, waves, starts, rows


def test_skew_known_answer_and_sign():
    found = window.skews(*skew_waves(330e-12, 300e-12, 250e-12), 1.2)
    assert found == pytest.approx([30e-12, 30e-12], abs=2e-12)
    found = window.skews(*skew_waves(300e-12, 330e-12, 250e-12), 1.2)
    assert found == pytest.approx([-30e-12, -30e-12], abs=2e-12)


def test_skew_missing_seen_edge_fails():
    time_axis, waves, starts, rows = skew_waves(330e-12, 300e-12, 250e-12)
    waves["div_seen"] = np.zeros_like(time_axis)
    with pytest.raises(measure.MeasureError):
        window.skews(time_axis, waves, starts, rows, 1.2)


def test_counts_add_every_flag():
    time_axis = np.linspace(0, 1e-9, 11)
    waves = {name: np.zeros_like(time_axis) for name in window.FLAGS}
    for name in ("t0a", "t1a", "t2a", "t0b"):
        waves[name][5:] = 1.2
    assert list(window.counts(time_axis, waves, np.array([0.2e-9, 0.8e-9]), 1.2)) == [0, 4]


# ----------------------------------------------------------------------------
# Plan and netlist
# ----------------------------------------------------------------------------

def test_plan_offsets_in_quarter_periods_and_expected_flags():
    edges, rows, switch, stop = window.plan()
    assert len(rows) == 4
    assert np.diff(edges) == pytest.approx(np.full(len(rows) - 1, window.REF_PERIOD))
    assert rows[0][2] == pytest.approx(-1.6 * 0.5 / 4.8e9)
    assert rows[2][2] == pytest.approx(3.5 * 0.5 / 5.04e9)
    assert [row[3] for row in rows] == [False, True, True, False]
    assert [row[0] for row in rows] == [0, 0, 1, 1]
    # the rate step falls between the two segments' trials, after a reset
    assert edges[1] + window.REF_PERIOD / 2 + 1.5e-9 < switch < edges[2] - 1.2e-9
    assert stop > edges[-1] + window.REF_PERIOD - window.READ_BEFORE


def test_plan_needs_trials_for_every_segment():
    with pytest.raises(measure.MeasureError):
        window.plan(trials=[[("int", 3.5)]])
    with pytest.raises(measure.MeasureError):
        window.plan(trials=[[("int", 3.5)], []])


def test_sources_rise_in_time_order():
    edges, rows, _, _ = window.plan()
    for line in window.source_lines(1.2, edges, rows).splitlines():
        if "pwl(" in line:
            values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
            assert np.all(np.diff(values[0::2]) > 0), line


def test_npn_terminals_of_the_block():
    nets = ["ref", "div", "i_p", "i_n", "q_p", "q_n", "frac", "en", "outside", "it_win", "vdd_win", "vddl_win", "0"]
    found = window.npn_terminals(window.ROOT / "circuits" / "lock_window.sp", "xwin", nets)
    assert len(found) == 4
    bases = sorted(device[2] for device in found)
    assert bases == ["i_n", "i_p", "q_n", "q_p"]
    assert all(device[1].startswith("xwin.c") for device in found)


def test_npn_terminals_refuse_a_garbled_netlist():
    with pytest.raises(spice.SimulationError):
        window.npn_terminals(CASES / "window_garbled.sp", "xwin", ["a"] * 13)
    with pytest.raises(spice.SimulationError):
        window.npn_terminals(window.ROOT / "circuits" / "lock_window.sp", "xwin", ["a"] * 12)


def test_unknown_corner_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.corner("nominal")


# ----------------------------------------------------------------------------
# Count against the grid
# ----------------------------------------------------------------------------

def test_count_range_known_answer_in_either_order():
    edges = grid()
    # edges at 1.0, 1.1, ... ns; flags at 1.23 and 1.57 ns hold 1.3, 1.4 and 1.5
    assert window.count_range(edges, 1.23e-9, 1.57e-9, 10e-12) == (3, 3)
    assert window.count_range(edges, 1.57e-9, 1.23e-9, 10e-12) == (3, 3)


def test_count_range_widens_near_an_edge():
    edges = grid()
    assert window.count_range(edges, 1.205e-9, 1.57e-9, 10e-12) == (3, 4)
    assert window.count_range(edges, 1.23e-9, 1.595e-9, 10e-12) == (3, 4)


def test_count_range_refuses_a_missing_grid():
    with pytest.raises(measure.MeasureError):
        window.count_range([1e-9], 1e-9, 2e-9, 10e-12)


def test_clock_start_after_the_last_gap():
    edges = np.concatenate([[0.5e-9], grid(start=3e-9)])
    assert window.clock_start(edges, 6e-9) == pytest.approx(3e-9)
    assert window.clock_start(grid(start=1e-9), 3e-9) == pytest.approx(1e-9)
    with pytest.raises(measure.MeasureError):
        window.clock_start(edges[:3], 6e-9)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "waves.txt").write_text((CASES / "window_waves_garbled.txt").read_text())
    edges, rows, switch, _ = window.plan()
    entry = spice.corner("typ")
    with pytest.raises((spice.SimulationError, ValueError)):
        window.analyse("window_typ", tmp_path, "", entry, rows, edges, switch, [])
