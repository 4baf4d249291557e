# ============================================================================
# test_spice_fallback.py    transient op fallback in ngspice logs
# ============================================================================

import shutil

import pytest

from benches import spice
from benches.spice import SimulationError

# stderr and stdout of ngspice-45 on a deck whose operating point needs the transient op
FELL_BACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

Note: No compatibility mode selected!


Circuit: fallback probe

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""

STEPPED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Circuit: stepped probe

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""

CUT = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started

Circuit: cut probe
"""

NETLIST = """fallback probe
V1 a 0 1 ac 1
R1 a x 1k
B1 x 0 I = 1e-3*tanh(1e4*(v(x)-0.5)) + 1e-3*sin(1e3*v(x))
C1 x 0 1p
.options itl1=5 itl2=5
"""


def deck(*analysis_lines, control=()):
    lines = [NETLIST.rstrip(), *analysis_lines]
    if control:
        lines += [".control", *control, ".endc"]
    return "\n".join(lines + [".end", ""])


# ----------------------------------------------------------------------------
# Analyses of a deck
# ----------------------------------------------------------------------------

def test_analyses_from_dot_lines_and_control():
    text = deck(".options reltol=1e-4", ".ac dec 10 1k 1meg", "* .op in a comment",
                control=["tran 1n 10n", "let y = v(x)", "meas ac gain max vm(x)", "noise v(x) V1 dec 1 1k 1meg"])
    assert spice.analyses(text) == {"ac", "tran", "noise"}


def test_options_line_is_not_an_operating_point():
    assert spice.analyses(deck(".options itl1=50", ".tran 1n 10n")) == {"tran"}


# ----------------------------------------------------------------------------
# Classification
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("analysis", [
    ".op", ".dc V1 1 1.2 0.1", ".ac dec 1 1k 1meg", ".noise v(x) V1 dec 1 1k 1meg",
])
def test_static_analysis_fails_on_fallback(analysis):
    assert spice.op_fallback(deck(analysis), FELL_BACK) == "failed"


@pytest.mark.parametrize("command", ["op", "dc V1 1 1.2 0.1", "ac lin 1 1e6 1e6", "noise v(x) V1 dec 1 1k 1meg"])
def test_static_analysis_in_control_fails_on_fallback(command):
    assert spice.op_fallback(deck(control=[command, "print all"]), FELL_BACK) == "failed"


def test_transient_may_start_from_transient_op():
    assert spice.op_fallback(deck(".tran 1n 10n"), FELL_BACK) == "allowed"
    assert spice.op_fallback(deck(control=["tran 1n 10n", "wrdata out.txt v(x)"]), FELL_BACK) == "allowed"


def test_transient_beside_a_static_analysis_fails():
    text = deck(".tran 1n 10n", control=["run", "op", "print all"])
    assert spice.op_fallback(text, FELL_BACK) == "failed"


def test_deck_without_analysis_fails_on_fallback():
    assert spice.op_fallback(deck(), FELL_BACK) == "failed"


def test_converged_or_stepped_point_is_no_fallback():
    for analysis in (".op", ".ac dec 1 1k 1meg", ".tran 1n 10n"):
        assert spice.op_fallback(deck(analysis), STEPPED) is None


def test_note_names_the_failed_steps():
    note = spice.fallback_note(FELL_BACK)
    assert note == "Dynamic gmin stepping failed, True gmin stepping failed, source stepping failed"
    assert spice.fallback_note(STEPPED) == "no stepping failure printed"


@pytest.mark.parametrize("log", ["", "   \n", "\x00\x1b[2Jgarbage\nTransient op", "Transient op started"])
def test_empty_or_garbled_log_raises(log):
    with pytest.raises(SimulationError):
        spice.op_fallback(deck(".tran 1n 10n"), log)


def test_log_cut_inside_transient_op_raises():
    with pytest.raises(SimulationError):
        spice.op_fallback(deck(".tran 1n 10n"), CUT)


# ----------------------------------------------------------------------------
# Through spice.run on the probe deck
# ----------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_run_fails_static_and_logs_transient(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("ECHOLOCK_DECKS", raising=False)

    with pytest.raises(SimulationError, match="transient op"):
        spice.run(deck(".op"), "probe_op")
    assert "probe_op: operating point from ngspice's transient op" in capsys.readouterr().err

    folder, log = spice.run(deck(".tran 1n 10n", ".print tran v(x)"), "probe_tran")
    assert "Transient op started" in log
    assert "probe_tran: operating point from ngspice's transient op" in capsys.readouterr().err
