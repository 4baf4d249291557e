# ============================================================================
# test_vmid.py    preset source bench: deck and measurements
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import spice, vmid

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    tau = 50e-9
    t = np.linspace(0, 1e-6, 200001)
    since = 20e-9
    wave = np.where(t < since, 0.0, 1.25 * (1 - np.exp(-(t - since) / tau)))
    found = vmid.settle_time(t, wave, since, 1e-6)
    # the final level sits 1.25 exp(-19.6) below 1.25, far under the band
    assert found == pytest.approx(tau * np.log(1.25 / vmid.BAND), rel=1e-4)


def test_settle_time_counts_a_late_excursion():
    t = np.linspace(0, 1e-6, 1001)
    wave = np.full_like(t, 1.2)
    wave[(t > 600e-9) & (t < 650e-9)] = 1.3
    assert vmid.settle_time(t, wave, 0.0, 1e-6) == pytest.approx(650e-9, abs=2e-9)


def test_settle_time_of_a_flat_wave_is_zero():
    t = np.linspace(0, 1e-6, 11)
    assert vmid.settle_time(t, np.full_like(t, 1.25), 0.0, 1e-6) == 0.0


@pytest.mark.parametrize("time_axis, wave, since, until", [
    (np.linspace(0, 1e-6, 10), np.zeros(9), 0.0, 1e-6),
    (np.linspace(0, 1e-6, 10), np.full(10, np.nan), 0.0, 1e-6),
    (np.linspace(0, 1e-6, 10), np.zeros(10), 0.0, 2e-6),
    (np.linspace(0, 1e-6, 10), np.zeros(10), 5e-7, 5e-7),
])
def test_settle_time_refuses_a_garbled_wave_or_window(time_axis, wave, since, until):
    with pytest.raises(spice.SimulationError):
        vmid.settle_time(time_axis, wave, since, until)


# ----------------------------------------------------------------------------
# Worst of a table
# ----------------------------------------------------------------------------

def test_worst_picks_the_largest_in_either_order():
    assert vmid.worst({"zero": 390e-9, "high": 410e-9}) == ("high", pytest.approx(410e-9))
    assert vmid.worst({"high": 410e-9, "zero": 390e-9}) == ("high", pytest.approx(410e-9))


@pytest.mark.parametrize("table", [{}, {"zero": float("nan")}, {"zero": 1.0, "low": float("inf")}])
def test_worst_refuses_an_empty_or_unfinished_table(table):
    with pytest.raises(spice.SimulationError):
        vmid.worst(table)


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

def test_pair_stress_takes_the_largest_pair_over_time():
    terminals = {"xa": ["d", "g", "s", "b"], "xb": ["d", "g2", "s", "b"]}
    voltages = {"d": np.array([0.0, 2.5]), "g": np.array([2.5, 0.0]), "s": np.zeros(2),
                "b": np.zeros(2), "g2": np.array([1.0, 3.0])}
    assert vmid.pair_stress(terminals, voltages) == ("xb", pytest.approx(3.0))


def test_pair_stress_refuses_a_missing_node():
    with pytest.raises(spice.SimulationError, match="g"):
        vmid.pair_stress({"xa": ["d", "g", "s", "b"]}, {"d": np.zeros(2), "s": np.zeros(2), "b": np.zeros(2)})


def test_stressed_devices_follow_the_bench_nets():
    terminals = vmid.stressed_devices()
    assert terminals["xvmid.xsw_p"] == ["xvmid.top", "xvmid.en_b", "vdd_vmid", "vdd_vmid"]
    assert terminals["xlf.xpc1_n"] == ["xlf.r1_top", "preset", "vmid", "0"]
    assert all(len(nodes) == 4 for nodes in terminals.values())


def test_mos_terminals_refuse_a_garbled_cell():
    text = (CASES / "vmid_source_garbled.sp").read_text()
    with pytest.raises(spice.SimulationError):
        vmid.mos_terminals(text, "vmid_source", ("xvmid", {}))
    with pytest.raises(spice.SimulationError):
        vmid.mos_terminals(text, "no_such_cell", ("xvmid", {}))


# ----------------------------------------------------------------------------
# Deck and bench
# ----------------------------------------------------------------------------

def test_deck_places_the_filter_and_asserts_preset_and_enable_together():
    entry = spice.corner("typ")
    deck = vmid.deck(entry, 0.5, ["xvmid.top"])
    held = re.search(r"^\.ic (.*)$", deck, re.M).group(1).split()
    assert held == [f"v({node})=0.5" for node in vmid.FILTER_NODES]
    assert re.search(r"^Xvmid +vmid_en vmid vdd_vmid 0 vmid_source$", deck, re.M)
    assert re.search(r"^Ren +ctl vmid_en 1k$", deck, re.M)
    assert re.search(r"^Rpre +ctl preset 1k$", deck, re.M)
    assert "v(xvmid.top)" in deck


def test_starts_cover_power_up_and_both_ends_of_the_range():
    assert vmid.starts(spice.corner("slow")) == {"zero": 0.0, "low": 0.5, "high": pytest.approx(1.875)}


def test_a_netlist_without_the_cell_stops_the_deck(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loop_filter in vtune vmid preset boost vdd vss\n.ends loop_filter\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SimulationError, match="vmid_source"):
        vmid.deck(spice.corner("typ"), 0.0, [])


def test_garbled_waves_give_no_figure(tmp_path):
    (tmp_path / "waves.txt").write_text((CASES / "vmid_waves_garbled.txt").read_text())
    with pytest.raises(spice.SimulationError):
        vmid.analyse(spice.corner("typ"), tmp_path, ["xvmid.top"])


def test_an_unknown_corner_stops_the_bench_without_a_figure():
    done = subprocess.run([sys.executable, "-m", "benches.vmid", "--corner", "nowhere"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "unknown corner" in done.stderr
    assert " = " not in done.stdout
