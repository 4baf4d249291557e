# ============================================================================
# test_converge.py    deck tightening and the convergence table
# ============================================================================

import subprocess

import pytest

from benches import converge, spice


def deck(*body):
    return "\n".join(["* title line", *body, ".end", ""])


def lines_of(text):
    return [line.strip() for line in text.splitlines()]


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("word, value", [
    ("2p", 2e-12), ("100meg", 1e8), ("1.5k", 1500.0), ("10ns", 1e-8), ("1e6", 1e6),
    ("0.025", 0.025), ("3m", 3e-3), ("-0.3", -0.3), (".5u", 0.5e-6),
])
def test_spice_numbers(word, value):
    assert spice.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["{tstep}", "abc", "1..2", ""])
def test_unreadable_numbers(word):
    with pytest.raises(spice.SimulationError):
        spice.spice_number(word)


# ----------------------------------------------------------------------------
# reltol
# ----------------------------------------------------------------------------

def test_reltol_in_header_and_own_options():
    text, changes = spice.tighten(deck(
        ".option seed=1 reltol=1e-4",
        ".option method=trap reltol=0.0001 bypass=1",
        ".options RELTOL = 1e-3",
        ".control", "op", ".endc"))
    found = lines_of(text)
    assert ".option seed=1 reltol=3.33333e-05" in found
    assert ".option method=trap reltol=3.33333e-05 bypass=1" in found
    assert ".options RELTOL = 0.000333333" in found
    assert len(changes) == 3


def test_reltol_in_a_control_option():
    text, _ = spice.tighten(deck(".control", "option reltol=1e-4", "op", ".endc"))
    assert "option reltol=3.33333e-05" in lines_of(text)


def test_reltol_on_a_continuation_line():
    text, _ = spice.tighten(deck(".option method=trap", "+ reltol=1e-4", ".op"))
    assert ".option method=trap reltol=3.33333e-05" in lines_of(text)


def test_deck_without_reltol_gets_a_third_of_the_default():
    text, _ = spice.tighten(deck("R1 a 0 1k", ".op"))
    found = lines_of(text)
    assert found[0] == "* title line"
    assert found[1] == ".option reltol=0.000333333"


def test_reltol_outside_an_option_fails():
    with pytest.raises(spice.SimulationError):
        spice.tighten(deck(".control", "set reltol=1e-4", "op", ".endc"))


def test_reltol_from_a_parameter_fails():
    with pytest.raises(spice.SimulationError):
        spice.tighten(deck(".option reltol={rt}", ".op"))


# ----------------------------------------------------------------------------
# Transient steps
# ----------------------------------------------------------------------------

def test_tran_step_and_longest_step():
    text, _ = spice.tighten(deck(".control", "tran 2p 1.6e-08 0 2e-11", ".endc"))
    assert "tran 1e-12 1.6e-08 0 1e-11" in lines_of(text)


def test_tran_dot_line_with_start_and_uic():
    text, _ = spice.tighten(deck(".tran 6.8e-12 3.8e-09 1e-09 6.8e-12 uic"))
    assert ".tran 3.4e-12 3.8e-09 1e-09 3.4e-12 uic" in lines_of(text)


def test_tran_without_longest_step_halves_the_default():
    # ngspice takes the smaller of tstep and a fiftieth of the span
    text, _ = spice.tighten(deck(".tran 1n 10n"))
    assert ".tran 5e-10 1e-08 0 1e-10" in lines_of(text)
    text, _ = spice.tighten(deck(".tran 1n 1u 0"))
    assert ".tran 5e-10 1e-06 0 5e-10" in lines_of(text)


def test_tran_that_cannot_be_read_fails():
    with pytest.raises(spice.SimulationError):
        spice.tighten(deck(".control", "tran {step} 10n", ".endc"))
    with pytest.raises(spice.SimulationError):
        spice.tighten(deck(".tran 1n"))


def test_element_lines_are_left_alone():
    body = ("Vtune_step vtune_drive vtune_base PWL(0 0 1e-09 0 1.05e-09 0.5)",
            "Vdd vdd 0 dc 2.5", ".control", "alter vu dc = 0", "tran 1p 1n 0 1p", ".endc")
    text, _ = spice.tighten(deck(*body))
    found = lines_of(text)
    for line in body[:4]:
        assert line in found


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def test_ac_points_a_decade_and_linear_spacing():
    text, _ = spice.tighten(deck(".control", "ac dec 40 10000.0 100000000.0", "ac lin 11 1e6 2e6",
                                 "ac lin 1 1e6 1e6", "ac oct 3 1k 8k", ".endc"))
    found = lines_of(text)
    assert "ac dec 80 10000.0 100000000.0" in found
    assert "ac lin 21 1e6 2e6" in found
    assert "ac lin 1 1e6 1e6" in found
    assert "ac oct 6 1k 8k" in found


def test_noise_points_a_decade():
    text, _ = spice.tighten(deck(".control", "noise v(sense) Vforce dec 5 1e5 1e9",
                                 "noise v(a,b) Vhold_p dec 10 1000 1e+10 5", ".endc"))
    found = lines_of(text)
    assert "noise v(sense) Vforce dec 10 1e5 1e9" in found
    assert "noise v(a,b) Vhold_p dec 20 1000 1e+10 5" in found


def test_dc_steps():
    text, _ = spice.tighten(deck(".dc Vforce 0.3 2.2 0.025", ".control",
                                 "dc itest 0 2e-05 1e-05 Vdd 2 3 0.5", ".endc"))
    found = lines_of(text)
    assert ".dc Vforce 0.3 2.2 0.0125" in found
    assert "dc itest 0 2e-05 5e-06 Vdd 2 3 0.25" in found


@pytest.mark.parametrize("line", ["ac dec 10 1k", "noise v(out) Vin 10 1k 1g", "dc Vin 0 1",
                                  "disto dec 10 1k 1g", "ac dec x 1k 1g"])
def test_sweeps_that_cannot_be_read_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.tighten(deck(".control", line, ".endc"))


def test_included_options_fail(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a b\nR1 a b 1k\n.ends\n.option reltol=1e-3\n")
    with pytest.raises(spice.SimulationError, match="included"):
        spice.tighten(deck(f".include {netlist}", ".op"))
    netlist.write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
    spice.tighten(deck(f".include {netlist}", ".op"))


def test_bench_decks_are_read():
    from benches import filter as filter_bench
    from benches import model, pump, vco
    entry = spice.corner("typ")
    for text in (vco.band_deck(entry, 13, [0.5, 1.0])[0], vco.restart_deck(entry, 13, 1.0)[0],
                 vco.base_path_deck(entry, 13, 1.0)[0], pump.phase_deck(entry, [0.0, 0.0], 1.25),
                 filter_bench.impedance_deck(entry, [0.5, 1.0]), pump.static_deck(entry, "up"),
                 model.pump_noise_deck(entry, 1.0)):
        tightened, changes = spice.tighten(text)
        assert tightened != text
        assert any("reltol" in change for change in changes)


# ----------------------------------------------------------------------------
# run() under the check
# ----------------------------------------------------------------------------

class Finished:
    returncode = 0
    stdout = "Circuit: * title line\n"
    stderr = ""


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv(spice.TIGHTEN_OWN, raising=False)
    monkeypatch.delenv(spice.TIGHTEN_TWICE, raising=False)
    started = []
    monkeypatch.setattr(spice.subprocess, "run", lambda *a, **k: started.append(a) or Finished())
    return tmp_path, started


def test_run_tightens_when_asked(runs, monkeypatch):
    folder, started = runs
    monkeypatch.setenv(spice.TIGHTEN, "1")
    spice.run(deck(".option reltol=1e-4", ".tran 1p 1n 0 1p"), "check")
    written = (folder / "check" / "deck.sp").read_text()
    assert ".option reltol=3.33333e-05" in written and ".tran 5e-13 1e-09 0 5e-13" in written
    assert "reltol" in (folder / "check" / "tightened.txt").read_text()
    assert started


def test_run_leaves_decks_alone_otherwise(runs, monkeypatch):
    folder, _ = runs
    monkeypatch.delenv(spice.TIGHTEN, raising=False)
    text = deck(".option reltol=1e-4", ".tran 1p 1n 0 1p")
    spice.run(text, "plain")
    assert (folder / "plain" / "deck.sp").read_text() == text


def test_run_fails_on_a_deck_it_cannot_read(runs, monkeypatch):
    _, started = runs
    monkeypatch.setenv(spice.TIGHTEN, "1")
    with pytest.raises(spice.SimulationError, match="untightened"):
        spice.run(deck(".tran {step} 1n"), "unread")
    assert not started


def test_run_tightens_a_named_deck_twice(runs, monkeypatch):
    folder, _ = runs
    monkeypatch.setenv(spice.TIGHTEN, "1")
    monkeypatch.setenv(spice.TIGHTEN_TWICE, "pump_fast_sweep_settle")
    spice.run(deck(".option reltol=9e-4", ".tran 4p 1n 0 20p"), "pump_fast_sweep_settle")
    written = (folder / "pump_fast_sweep_settle" / "deck.sp").read_text()
    assert ".option reltol=0.0001" in written and ".tran 1e-12 1e-09 0 5e-12" in written
    spice.run(deck(".option reltol=9e-4", ".tran 4p 1n 0 20p"), "other")
    assert ".option reltol=0.0003" in (folder / "other" / "deck.sp").read_text()


def test_run_keeps_a_deck_its_bench_tightened(runs, monkeypatch):
    folder, _ = runs
    monkeypatch.setenv(spice.TIGHTEN, "1")
    monkeypatch.setenv(spice.TIGHTEN_OWN, "settle_typ_run,settle_typ_paths")
    text = deck(".option reltol=3.33e-5", ".tran 2p 1n 0 25p")
    spice.run(text, "settle_typ_run")
    assert (folder / "settle_typ_run" / "deck.sp").read_text() == text


# ----------------------------------------------------------------------------
# The table
# ----------------------------------------------------------------------------

def test_printed_figures():
    found = converge.printed("band 13: 4.9 GHz\nfmin_ghz = 4.428\nkicks = 36\nnote = text\n")
    assert found == {"fmin_ghz": 4.428, "kicks": 36.0}


def test_allowed_moves():
    assert converge.allowed_move("vco.fmax_ghz", {"min": 5.141}, 5.169) == ("level", pytest.approx(0.0028))
    assert converge.allowed_move("model.pump_zero_offset_ps", {"min": -25, "max": 25}, 14.35) == \
        ("zero-ideal error", 2.5)
    assert converge.allowed_move("model.pump_skew_off_ps", {"min": -30, "max": 30}, -12.29) == \
        ("zero-ideal error", 3.0)
    assert converge.allowed_move("model.pump_flat_steps", {"max": 0}, 0.0) == ("count", 0.0)


def test_compare_judges_rows_at_the_corner():
    lines, failed = converge.compare("vco", "slow", {"fmax_ghz": 5.169, "fmin_ghz": 4.217},
                                     {"fmax_ghz": 5.166, "fmin_ghz": 4.217})
    assert any("tuning_high_margin" in line and "| no |" in line for line in lines)
    assert any("tuning_high |" in line and "| yes |" in line for line in lines)
    assert failed == ["fmax_ghz under tuning_high_margin: moved -0.003 against 0.0028"]


def test_compare_fails_a_judged_figure_missing_from_a_run():
    _, failed = converge.compare("model", "typ", {"pump_flat_steps": 0.0}, {})
    assert failed and "not measured" in failed[0]


def test_make_target_is_listed():
    text = (spice.ROOT / "Makefile").read_text()
    assert "converge" in text.split(".PHONY:")[1].splitlines()[0]
    done = subprocess.run(["make", "-n", "converge", "BENCH=vco", "CORNER=slow", "CI_RUN=/tmp/ci"],
                          cwd=spice.ROOT, capture_output=True, text=True)
    assert "-m benches.converge vco --corner slow --ci /tmp/ci" in done.stdout
