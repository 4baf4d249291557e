# ============================================================================
# test_loop_netlist.py    IP netlist and the loop decks built on it
# ============================================================================

import re
from pathlib import Path

import pytest

from benches import loop, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TOP = ROOT / "circuits" / "echolock.sp"


def bus(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


INPUTS  = ["ref_clk", "rst_n", "standby", *bus("paddr", 6), "psel", "penable", "pwrite",
           *bus("pwdata", 16)]
OUTPUTS = [*bus("prdata", 16), "pready", "lock", "fault",
           "clk_p", "clk_n", "clk_i_p", "clk_i_n", "clk_q_p", "clk_q_n"]
SUPPLIES = ["vdd", "vddl", "vss"]


def netlist_cells():
    """{cell: port count} over every circuit file."""
    cells = {}
    for path in (ROOT / "circuits").glob("*.sp"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"^\.subckt\s+(\w+)\s+([^\n]*)$", text, re.M | re.I):
            cells[match.group(1).lower()] = len([word for word in match.group(2).split()
                                                 if "=" not in word])
    return cells


def plan(code=14, trim=3):
    return {"cells": spice.LEAF_CELLS, "vtune": 1.2, "code": code, "trim": trim,
            "image": Path("/nonexistent/mash111_cosim.vvp"), "release": loop.RELEASE,
            "placer": Path("/nonexistent/ref_place.vvp"), "latency": 1, "zero": 50e-12, "lean": 7e-12}


def ties(text):
    return dict(re.findall(r"^Vtie_(\w+) \w+ (\w+) 0$", text, re.M))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_ports_are_the_ip_ports_in_order():
    assert loop.subcircuit_ports(TOP.read_text(), "echolock") == INPUTS + OUTPUTS + SUPPLIES


def test_pininfo_gives_each_port_its_direction():
    lines = TOP.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt echolock"))
    while lines[start + 1].startswith("+"):
        start += 1
    assert lines[start + 1].startswith("*.PININFO ")
    pins = dict(word.split(":") for word in lines[start + 1].split()[1:])
    expected = {**{name: "I" for name in INPUTS}, **{name: "O" for name in OUTPUTS},
                **{name: "B" for name in SUPPLIES}}
    assert pins == expected


def test_every_instance_matches_its_cell_ports():
    cells = netlist_cells()
    text = re.sub(r"\n\+", " ", TOP.read_text())
    body = text[text.index(".subckt echolock"):text.index(".ends echolock")]
    instances = re.findall(r"^(X\w+)\s+([^\n]*)$", body, re.M)
    used = {nets.split()[-1] for _, nets in instances}
    assert used >= {"bias_beta", "bias_track", "coil_pi", "vco_core", "cap_bank", "varactor",
                    "amp_detect", "out_buffer", "div2_quad", "mmd", "pfd", "level_up",
                    "charge_pump", "loop_filter", "vtune_monitor", "vmid_source", "echolock_ctrl"}
    for name, nets in instances:
        cell = nets.split()[-1]
        if cell == "echolock_ctrl":
            continue
        assert len(nets.split()) - 1 == cells[cell], f"{name} against .subckt {cell}"


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def test_ip_instance_drives_the_reference_and_idles_the_bus():
    line = loop.ip_instance(TOP.read_text()).replace("\n+", "")
    nets = line.split()[1:-1]
    ports = INPUTS + OUTPUTS + SUPPLIES
    assert len(nets) == len(ports)
    wired = dict(zip(ports, nets))
    assert wired["ref_clk"] == "ref"
    assert wired["rst_n"] == "rst_n"
    assert all(wired[name] == "vss" for name in INPUTS[2:])
    assert all(wired[name] == name for name in OUTPUTS + SUPPLIES)


@pytest.mark.parametrize("code, high", [(1, {"b0"}), (16, {"b4"}), (14, {"b3", "b2", "b1"})])
def test_standin_band_bits_in_order(code, high):
    text = loop.logic_standin(spice.corner("typ"), plan(code=code), TOP.read_text(), [])
    band = {pin: supply for pin, supply in ties(text).items() if re.fullmatch(r"b\d", pin)}
    assert set(band) == {"b4", "b3", "b2", "b1", "b0"}
    assert {pin for pin, supply in band.items() if supply == "vdd"} == high


@pytest.mark.parametrize("trim, high", [(1, {"trim0"}), (4, {"trim2"})])
def test_standin_trim_bits_in_order(trim, high):
    text = loop.logic_standin(spice.corner("typ"), plan(trim=trim), TOP.read_text(), [])
    bits = {pin: supply for pin, supply in ties(text).items() if pin.startswith("trim")}
    assert {pin for pin, supply in bits.items() if supply == "vdd"} == high
    assert len(bits) == 3


def test_standin_ports_follow_the_logic_instance():
    text = TOP.read_text()
    standin = loop.logic_standin(spice.corner("typ"), plan(), text, ["Vpfd_en pfd_en 0 0"])
    assert loop.subcircuit_ports(standin, "echolock_ctrl") == loop.instance_pins(text, "Xctrl")
    assert "Vpfd_en pfd_en 0 0" in standin
    assert ties(standin)["boost"] == "vss"


def test_standin_refuses_a_logic_instance_without_its_pins():
    garbled = (CASES / "loop_top_garbled.sp").read_text()
    with pytest.raises(spice.SimulationError, match="p3"):
        loop.logic_standin(spice.corner("typ"), plan(), garbled, [])


def test_missing_top_cell_fails():
    with pytest.raises(spice.SimulationError):
        loop.subcircuit_ports((CASES / "loop_top_garbled.sp").read_text(), "echolock_top")


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

def test_end_state_takes_the_last_point(tmp_path):
    (tmp_path / "state.raw").write_text((CASES / "loop_state.txt").read_text())
    state = loop.end_state(tmp_path)
    assert state == {"xip.vtune": pytest.approx(1.23105), "xip.tank_p": pytest.approx(2.48)}


def test_end_state_refuses_a_cut_file(tmp_path):
    (tmp_path / "state.raw").write_text((CASES / "loop_state_cut.txt").read_text())
    with pytest.raises(spice.SimulationError):
        loop.end_state(tmp_path)


POWER_STATE = {"xip.vtune": 1.25, "xip.pump_out": 1.249, "xip.cp_out": 1.249, "xip.xlf.r1_top": 1.25,
               "xip.xlf.xc1a.1": 1.25, "xip.xlf.xr1a.dt": 0.0, "xip.xlf.boost_b": 2.5,
               "xip.xlf.preset_b": 0.0, "xip.vmid": 1.25, "xip.xvmid.top": 2.49, "xip.preset": 2.5,
               "xip.xctrl.preset_source": 2.5, "xip.xctrl.vmid_en_source": 2.5,
               "xip.xcp.vbp": 1.6, "xip.xcp.out_f": 1.17, "xip.xmon.h_1": 2.5, "xip.vtune_lo": 0.0,
               "xip.xvar.s1": 1.2, "xip.tank_p": 2.5, "xip.xcore.tail": 0.4, "xip.xcoil.mp": 2.5,
               "xip.out_n": 1.6, "xip.xctrl.mmd_rst_source": 2.5, "vdd": 2.5, "ref": 0.0}


def test_run_deck_holds_every_node_but_the_tank():
    where = {"first": 1, "second": 2, "close": 5, "cycles": 10}
    deck = loop.run_deck(spice.corner("typ"), plan(), POWER_STATE, "tran 4p 1n", where)
    held = " ".join(line for line in deck.splitlines() if line.startswith(".ic"))
    assert "v(xip.xctrl.mmd_rst_source)=2.5" in held
    assert "v(ref)=0" in held
    assert "v(xip.xvar.s1)=1.2" in held
    for free in ("xip.tank_p", "xip.xcore.tail", "xip.xcoil.mp", "xip.out_n", "v(vdd)"):
        assert free not in held
    assert re.search(r"^Ikick xip\.tank_p xip\.tank_n ", deck, re.M)
    assert re.search(r"^Xip ref rst_n ", deck, re.M)


def test_run_session_places_the_filter_at_the_lock_voltage():
    held = loop.run_state(POWER_STATE, 1.2)
    for node in ("xip.vtune", "xip.pump_out", "xip.cp_out", "xip.xlf.r1_top", "xip.xlf.xc1a.1"):
        assert held[node] == 1.2
    assert held["xip.xlf.xr1a.dt"] == 0.0
    assert held["xip.xlf.boost_b"] == 2.5


def test_run_session_solves_the_pump_and_the_released_preset_again():
    held = loop.run_state(POWER_STATE, 1.2)
    for free in ("xip.xcp.vbp", "xip.xcp.out_f", "xip.xmon.h_1", "xip.vtune_lo", "xip.vmid",
                 "xip.xvmid.top", "xip.preset", "xip.xlf.preset_b", "xip.xctrl.preset_source",
                 "xip.xctrl.vmid_en_source"):
        assert free not in held


def test_run_session_refuses_a_state_without_the_filter():
    state = {node: value for node, value in POWER_STATE.items() if node != "xip.xlf.r1_top"}
    with pytest.raises(spice.SimulationError, match="r1_top"):
        loop.run_state(state, 1.2)


def test_both_sessions_drive_the_preset_source_enable():
    where = {"first": 1, "second": 2, "close": 5, "cycles": 10}
    power = loop.power_deck(spice.corner("typ"), plan())
    assert re.search(r"^Vvmid_en vmid_en_source 0 pwl\(0 0 1e-07 2\.5\)$", power, re.M)
    assert not re.search(r"^Vvmid ", power, re.M)
    run = loop.run_deck(spice.corner("typ"), plan(), POWER_STATE, "tran 4p 1n", where)
    assert re.search(r"^Vvmid_en vmid_en_source 0 0$", run, re.M)
    assert re.search(r"^Vpreset preset_source 0 0$", run, re.M)
    assert re.search(r"^Rvmid_en vmid_en_source vmid_en 1k$", run, re.M)


# ----------------------------------------------------------------------------
# Reference placement
# ----------------------------------------------------------------------------

def test_placement_names_the_first_governed_edges():
    from benches import measure
    from model.mash111 import mash111

    twin = mash111(loop.FRAC, loop.N_INT, 80)
    centre = measure.mean_excess(mash111(loop.FRAC, loop.N_INT, 1 << 12), loop.N_MEAN)
    where = loop.placement(plan(), twin, centre, close=6, cycles=10, offset=0.0)
    assert (where["first"], where["second"], where["close"]) == (1, 2, 6)
    q = measure.quantisation(twin, loop.N_MEAN, loop.T_REF / loop.N_MEAN, 1, [1, 2], centre)
    assert float(where["q_first"]) == pytest.approx(q[0] * 1e12, abs=1e-4)
    assert float(where["q_second"]) == pytest.approx(q[1] * 1e12, abs=1e-4)
    # started at the expected balance: the reference leads the divider edge
    # by the zero and the pump's lean
    assert float(where["offset"]) == pytest.approx(-57.0)
    later = loop.placement(plan(), twin, centre, close=6, cycles=10, offset=20e-12)
    assert float(later["offset"]) == pytest.approx(-37.0)
    assert float(where["after"]) == pytest.approx(loop.RELEASE * 1e12)


def test_one_cosim_image_carries_the_modulator_and_the_placer():
    where = {"first": 1, "second": 2, "close": 6, "cycles": 10}
    text = loop.cosim_lines(spice.corner("typ"), plan(), where)
    assert len(re.findall(r"^\.model \w+ d_cosim ", text, re.M)) == 1
    assert "/nonexistent/ref_place.vvp" in text and "+nint=19" in text
    assert re.search(r"^Rref ref_source ref 50$", text, re.M)
    assert re.search(r"^\.model place_dac .* t_rise=1e-10 t_fall=1e-10$", text, re.M)
    assert '"+close=6"' in text and '"+cycles=10"' in text
    assert re.search(r"^Aplace_out \[.*\] \[place_done xip\.pfd_en ref_source\]", text, re.M)
    assert re.search(r"^Acos_p .* \[xip\.xctrl\.p_raw3 xip\.xctrl\.p_raw2 xip\.xctrl\.p_raw1 "
                     r"xip\.xctrl\.p_raw0\]", text, re.M)


def test_power_up_has_the_modulator_alone():
    text = loop.cosim_lines(spice.corner("typ"), plan())
    assert "mash111_cosim.vvp" in text and "Rref" not in text and "place" not in text


def test_placed_reads_the_placement():
    text = ("ref_place: first 1 second 2 close 6 offset -50.000 ps\n"
            "ref_place: path 63.0700 ps origin 12236.1000 ps first reference 3 enable 56236.1000 ps\n")
    found = loop.placed(text)
    assert found["path"] == pytest.approx(63.07e-12)
    assert found["enable_at"] == pytest.approx(56.2361e-9)
    assert found["first_reference"] == 3


@pytest.mark.parametrize("text", [
    "ref_place: first 1 second 2 close 6 offset -50.000 ps\n",
    "ref_place: +q_first missing\n",
    "ref_place: path 63.07 ps origin 1.0 ps first reference 3 enable 2.0 ps\n"
    "ref_place: the probe never reached the reference pin\n",
])
def test_placed_refuses_a_missing_or_failed_placement(text):
    with pytest.raises(spice.SimulationError):
        loop.placed(text)


# ----------------------------------------------------------------------------
# Figures of the two runs
# ----------------------------------------------------------------------------

def test_printed_figures_reads_names_and_numbers():
    text = ("detector zero 71.53 ps\nbalance_ps = -3.25\ncount_errors = 0\n"
            "settle_time_us = 0.596\nsign_errors = 1\nwall_time_s = 647\n")
    figures = loop.printed_figures(text)
    assert figures == {"balance_ps": -3.25, "count_errors": 0, "settle_time_us": 0.596,
                       "sign_errors": 1, "wall_time_s": 647}
    assert isinstance(figures["count_errors"], int)


@pytest.mark.parametrize("text", ["", "settling run failed: no operating point\n", "balance_ps = nan-ish\n",
                                  "balance_ps = nan\n"])
def test_printed_figures_refuses_a_run_that_printed_none(text):
    with pytest.raises(spice.SimulationError):
        loop.printed_figures(text)
