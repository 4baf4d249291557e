# ============================================================================
# test_divider.py    divider bench measures on known waveforms
# ============================================================================

import math

import numpy as np
import pytest

from benches import divider, measure

F1, F2 = divider.SEGMENTS[0][0], divider.SEGMENTS[1][0]

# Rate change of the quadrature pairs, 12 periods of 2.4 GHz after 0.2 ns
SKIP = (0.2e-9 + 11 / 2.4e9, 0.2e-9 + 13 / 2.4e9)


# ----------------------------------------------------------------------------
# Waveform builders
# ----------------------------------------------------------------------------

def square(time_axis, rising, falling):
    """+1 after each rising edge and -1 after each falling edge."""
    events = sorted([(t, 1.0) for t in rising] + [(t, -1.0) for t in falling])
    wave = np.full(time_axis.shape, -1.0)
    for at, level in events:
        wave[time_axis >= at] = level
    return wave


def quadrature_pair(rise_offset, fall_offset, periods=(1 / 2.4e9, 1 / 2.52e9), count=12):
    """I and Q squares whose Q edges lag a quarter period plus the offsets (s)."""
    edges, at = [], 0.2e-9
    for period in periods:
        for _ in range(count):
            edges.append((at, period))
            at += period
    i_rise = [t for t, _ in edges]
    i_fall = [t + p / 2 for t, p in edges]
    q_rise = [t + p / 4 + rise_offset for t, p in edges]
    q_fall = [t + 3 * p / 4 + fall_offset for t, p in edges]
    time_axis = np.arange(0, at + 1e-9, 0.05e-12)
    return time_axis, square(time_axis, i_rise, i_fall), square(time_axis, q_rise, q_fall)


# ----------------------------------------------------------------------------
# Quadrature error
# ----------------------------------------------------------------------------

def test_quadrature_known_offset_across_rates():
    period = 1 / 2.4e9
    time_axis, i_wave, q_wave = quadrature_pair(3 / 360 * period, 3 / 360 * period, periods=(period, period))
    assert divider.quadrature_error(time_axis, i_wave, q_wave, 0.1e-9, SKIP) == pytest.approx(3.0, abs=0.1)


def test_quadrature_uses_each_period():
    # A fixed 10 ps lag is 8.64 degrees at 2.4 GHz and 9.07 at 2.52 GHz
    time_axis, i_wave, q_wave = quadrature_pair(10e-12, 10e-12)
    assert divider.quadrature_error(time_axis, i_wave, q_wave, 0.1e-9, SKIP) == pytest.approx(9.07, abs=0.1)
    slow_only = quadrature_pair(10e-12, 10e-12, periods=(1 / 2.4e9,), count=24)
    assert divider.quadrature_error(*slow_only, 0.1e-9) == pytest.approx(8.64, abs=0.1)


@pytest.mark.parametrize("rise, fall, worst", [(2e-12, 6e-12, 6 * 2.52e9 * 360e-12),
                                               (6e-12, 2e-12, 6 * 2.52e9 * 360e-12)])
def test_quadrature_worst_edge_either_order(rise, fall, worst):
    time_axis, i_wave, q_wave = quadrature_pair(rise, fall)
    assert divider.quadrature_error(time_axis, i_wave, q_wave, 0.1e-9, SKIP) == pytest.approx(worst, abs=0.1)


def test_quadrature_lead_counts_as_error():
    time_axis, i_wave, q_wave = quadrature_pair(-8e-12, -8e-12)
    assert divider.quadrature_error(time_axis, i_wave, q_wave, 0.1e-9, SKIP) == pytest.approx(8 * 2.52e9 * 360e-12, abs=0.1)


def test_quadrature_too_few_edges_fails():
    time_axis, i_wave, q_wave = quadrature_pair(0, 0, count=1)
    with pytest.raises(measure.MeasureError):
        divider.quadrature_error(time_axis, i_wave, q_wave, 0.1e-9, SKIP)


# ----------------------------------------------------------------------------
# Modulus file and schedule
# ----------------------------------------------------------------------------

def test_sequence_file():
    assert divider.read_moduli(divider.MODULI) == [16, 23, 24, 17]


@pytest.mark.parametrize("text", ["10\nzz\n", "10\n0f\n", "// only a comment\n", "10\n21\n"])
def test_garbled_moduli_fail(tmp_path, text):
    path = tmp_path / "moduli.hex"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        divider.read_moduli(path)


def test_missing_moduli_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        divider.read_moduli(tmp_path / "none.hex")


def test_schedule_places_switch_and_stop():
    switch, stop, step = divider.schedule([16, 23, 24, 17])
    first = divider.RELEASE + divider.EDGE + divider.RELEASE_CYCLES / F1
    assert switch == pytest.approx(first + (2 * 39 + divider.SWITCH_INTO) / F1)
    assert stop == pytest.approx(switch + (2 * 41 - divider.SWITCH_INTO + divider.TAIL_CYCLES) / F2)
    assert step == pytest.approx(1 / (divider.STEPS * F2))


def test_tap_source_rate_and_amplitude():
    switch = 10e-9
    line = divider.tap_lines(1.55, divider.SEGMENTS, switch).splitlines()[0]
    expression = line.split("v = ", 1)[1]

    def tap(at):
        return eval(expression, {"min": min, "max": max, "sin": math.sin, "pi": math.pi, "time": at})

    before = np.array([tap(t) for t in np.linspace(2e-9, 9e-9, 20001)])
    after = np.array([tap(t) for t in np.linspace(11e-9, 18e-9, 20001)])
    assert before.max() - 1.55 == pytest.approx(divider.SEGMENTS[0][1], abs=1e-3)
    assert after.max() - 1.55 == pytest.approx(divider.SEGMENTS[1][1], abs=1e-3)
    crossings = np.nonzero(np.diff(np.sign(after - 1.55)) > 0)[0]
    assert (crossings.size - 1) / (np.ptp(crossings) * 7e-9 / 20000) == pytest.approx(F2, rel=2e-3)


# ----------------------------------------------------------------------------
# Moduli read back and periods judged
# ----------------------------------------------------------------------------

def edges_for(moduli, miscount=None, delays=None, first=2e-9):
    """Oscillator and divider edges for the moduli, period miscount one cycle
    long, and divider edge k delays[k] cycles after its oscillator edge."""
    delays = delays if delays is not None else [0.3] * (len(moduli) + 1)
    osc, launch, at = [first], [0], first
    for k, modulus in enumerate(moduli):
        frequency = F1 if k < 2 else F2
        for _ in range(2 * modulus + (1 if k == miscount else 0)):
            at += 1 / frequency
            osc.append(at)
        launch.append(len(osc) - 1)
    for _ in range(4):
        at += 1 / F2
        osc.append(at)
    osc = np.array(osc)
    div = np.array([osc[k] + delay * (osc[k + 1] - osc[k]) for k, delay in zip(launch, delays)])
    return osc, div


MODULI = [16, 23, 24, 17]


def judge(osc, div, sent=MODULI):
    return divider.judge_periods(osc, div, np.array(sent), MODULI, div[2] + 1e-9)[:3]


def test_periods_right():
    osc, div = edges_for(MODULI)
    assert judge(osc, div, MODULI + [20]) == (0, 4, F2)
    lengths = divider.judge_periods(osc, div, np.array(MODULI), MODULI, div[2] + 1e-9)[3]
    assert lengths == pytest.approx([32, 46, 48, 34], abs=1e-9)


def test_edges_beside_crossings_count_once():
    # Edges alternately just before and just after an oscillator crossing,
    # which a count of the crossings between them gets wrong
    osc, div = edges_for(MODULI, delays=[0.995, 1.004, 0.996, 1.003, 0.997])
    assert judge(osc, div) == (0, 4, F2)
    counts = [np.count_nonzero((osc > a) & (osc <= b)) for a, b in zip(div[:-1], div[1:])]
    assert counts != [2 * modulus for modulus in MODULI]


def test_delay_step_at_rate_change_is_no_error():
    osc, div = edges_for(MODULI, delays=[0.3, 0.3, 0.3, 0.45, 0.45])
    assert judge(osc, div) == (0, 4, F2)


@pytest.mark.parametrize("miscount, fmax", [(0, F2), (3, F1)])
def test_miscount_blames_its_segment(miscount, fmax):
    osc, div = edges_for(MODULI, miscount)
    assert judge(osc, div) == (1, 4, fmax)


def test_half_cycle_departure_is_an_error():
    osc, div = edges_for(MODULI, delays=[0.3, 0.3, 0.3, 0.3, 0.75])
    assert judge(osc, div) == (1, 4, F1)


def test_unfinished_period_is_an_error():
    osc, div = edges_for(MODULI)
    assert judge(osc[:-10], div) == (1, 3, F1)


def test_wrong_sequence_fails():
    osc, div = edges_for(MODULI)
    with pytest.raises(measure.MeasureError):
        judge(osc, div, [16, 23, 25, 17])


def test_edge_before_oscillator_record_fails():
    osc, div = edges_for(MODULI)
    with pytest.raises(measure.MeasureError):
        judge(osc[5:], div)


def test_garbled_edges_fail():
    osc, div = edges_for(MODULI)
    osc[40] = np.nan
    with pytest.raises(measure.MeasureError):
        judge(osc, div)
    with pytest.raises(measure.MeasureError):
        judge(np.sort(osc)[::-1], div)


def test_reset_word_read_before_first_edge():
    time_axis = np.linspace(0, 20e-9, 20001)
    edges = np.array([5e-9, 10e-9, 15e-9])
    words = [0b0000, 0b0111, 0b1000, 0b0001]
    bits = np.zeros((time_axis.size, 4))
    for k, word in enumerate(words):
        begin = 0 if k == 0 else edges[k - 1] + 1.4e-9
        row = [(word >> shift) & 1 for shift in (3, 2, 1, 0)]
        bits[time_axis >= begin] = np.array(row) * 1.2
    sent = divider.sent_with_reset(time_axis, bits, edges, 1.2)
    assert list(sent) == [16, 23, 24, 17]


def test_edge_before_record_fails():
    time_axis = np.linspace(1e-9, 2e-9, 11)
    with pytest.raises(measure.MeasureError):
        divider.sent_with_reset(time_axis, np.zeros((11, 4)), np.array([0.5e-9]), 1.2)
