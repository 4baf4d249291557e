# ============================================================================
# test_loop_shared.py    shared preset and zero, and the fit at the preset
# ============================================================================

import json
from pathlib import Path
import tomllib

import numpy as np
import pytest

from benches import loop, measure, settle, spice

ENTRY = {"name": "typ", "vdd": 2.5, "vddl": 1.2, "temp": 27.0}

# band 13 at typical in the clean-clone sign-off run of 6926654, to the
# five places that its log gives
POINTS = {"code": 13, "volts": np.array([0.8, 1.25, 1.7]),
          "freqs": np.array([4.88518e9, 4.91579e9, 4.94505e9])}
CURVE = (np.array([0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]),
         np.array([4.86482, 4.88195, 4.89927, 4.91578, 4.93292, 4.94812, 4.96315]) * 1e9)
SWEPT = {"zero": 1.0362718281828459e-11, "shift": -3.2571234567891234e-10}


def fit_row():
    config = tomllib.loads((loop.ROOT / "signoff" / "echolock.toml").read_text())
    (row,) = [row for row in config["spec"] if row["name"] == "loop_fit_frequency"]
    assert row["figure"] == "loop.fit_freq_error_ppm" and row["min"] == -row["max"]
    return row["max"]


def preset():
    vtune, gain = loop.preset_from_points(POINTS["volts"], POINTS["freqs"])
    return dict(POINTS, vtune=vtune, kvco=gain)


def oscillator(vtune, freqs=CURVE[1]):
    fit = {"code": 13, "volts": CURVE[0], "freqs": freqs, "share": 0.1296, "tau": 95.4e-9,
           "preset": 1.0111, "kvco": 66.06e6, "fp": settle.F_TARGET, "vdd": 2.5}
    return settle.run_oscillator(fit, vtune)


def written(tmp_path, fit, **changes):
    record = {"corner": "typ", "code": int(fit["code"]), "vtune": list(map(float, fit["volts"])),
              "frequency": list(map(float, fit["freqs"])), "lag_share": fit["share"], "lag_tau": fit["tau"],
              "preset": float(fit["preset"]), "zero": SWEPT["zero"], "net": [-5e-11, -4.9e-11]}
    record.update(changes)
    path = tmp_path / "settle.json"
    path.write_text(json.dumps(record))
    return path


# ----------------------------------------------------------------------------
# Hand-over of the preset and the zero
# ----------------------------------------------------------------------------

def test_both_children_get_the_preset_and_zero_in_full_precision(tmp_path):
    shared = preset()
    transistor, settling = loop.shared_commands(ENTRY, 10, shared, SWEPT, tmp_path / "settle.json")
    assert transistor[1:3] == ["-m", "benches.loop"] and settling[1:3] == ["-m", "benches.settle"]

    args = loop.argument_parser().parse_args(transistor[3:])
    handed, zero = loop.handed_preset(args)
    assert args.no_settle
    assert handed == {"code": 13, "vtune": shared["vtune"], "kvco": shared["kvco"]}
    assert zero == (SWEPT["zero"], SWEPT["shift"])

    args = settle.argument_parser().parse_args(settling[3:])
    assert args.code == 13
    assert args.preset == shared["vtune"]
    assert args.zero == SWEPT["zero"]


def test_a_zero_without_its_preset_is_refused():
    for given in (["--zero=1e-11", "--shift=-3e-10"], ["--preset", "13", "1.1", "6.7e7", "--zero=1e-11"]):
        args = loop.argument_parser().parse_args(["--no-settle"] + given)
        with pytest.raises(spice.SimulationError):
            loop.handed_preset(args)


def test_transistor_run_takes_the_shared_zero_and_sweeps_none(monkeypatch):
    calls = []
    monkeypatch.setattr(loop.pump, "loop_zero_and_lean_ps", lambda *a: calls.append("sweep"))
    monkeypatch.setattr(loop.pump, "loop_line_zero",
                        lambda entry, shift, zero, vmid, tag: calls.append((shift, zero, vmid)) or zero + 2e-12)
    monkeypatch.setattr(loop, "transistor_plan", lambda entry, folder, preset: {"vtune": preset["vtune"], "latency": 1})
    monkeypatch.setattr(loop, "power_up", lambda *a: None)
    monkeypatch.setattr(loop.spice, "workdir", lambda name: None)

    class Stop(Exception):
        pass

    def stop(*args):
        raise Stop

    monkeypatch.setattr(loop.measure, "closing_edge", stop)
    shared = preset()
    with pytest.raises(Stop):
        loop.held_in_lock(ENTRY, 10, preset=shared, zero=(SWEPT["zero"], SWEPT["shift"]))
    assert calls == [(SWEPT["shift"], SWEPT["zero"], shared["vtune"])]


def test_settling_run_at_the_shared_preset_runs_no_sweep(monkeypatch):
    seen = {}
    monkeypatch.setattr(settle, "fit_corner", lambda entry, code: {
        "code": code, "volts": CURVE[0], "freqs": CURVE[1], "share": 0.13, "tau": 95e-9,
        "preset": 1.0111, "kvco": 66e6, "fp": 4.9e9, "vdd": 2.5})
    monkeypatch.setattr(settle.pump, "loop_zero_sweep", lambda *a: seen.setdefault("sweep", True))

    class Stop(Exception):
        pass

    def stop(entry, fit):
        seen["fit"] = fit
        raise Stop

    monkeypatch.setattr(settle, "place_paths", stop)
    with pytest.raises(Stop):
        settle.settle(ENTRY, 13, SWEPT["zero"], vtune=preset()["vtune"])
    assert "sweep" not in seen
    assert seen["fit"]["preset"] == preset()["vtune"]


def test_record_of_a_run_given_its_zero_holds_no_pump_of_its_own(tmp_path):
    fit = oscillator(preset()["vtune"])
    record = settle.plant_record({"name": "typ"}, {"plant": None, "fit": fit, "zero": SWEPT["zero"],
                                                   "net": np.array([-5e-11, -4.9e-11])})
    assert "pump_charge" not in record and "divider_delay" not in record
    assert record["preset"] == preset()["vtune"] and record["zero"] == SWEPT["zero"]


def test_comparison_takes_the_pump_from_the_shared_sweep(tmp_path):
    pump_part = {"pump_error": np.array([-1e-10, 1e-10]), "pump_charge": np.array([-4e-14, 4e-14]),
                 "pump_on_time": 8.4e-10, "divider_delay": 2.6e-10}
    path = written(tmp_path, oscillator(preset()["vtune"]))
    found = loop.settle_record(path, pump_part)
    assert found["divider_delay"] == 2.6e-10
    assert list(found["pump_charge"]) == [-4e-14, 4e-14]
    with pytest.raises(spice.SimulationError):
        loop.settle_record(path)
    carrying = written(tmp_path, oscillator(preset()["vtune"]), divider_delay=2.5e-10)
    with pytest.raises(spice.SimulationError):
        loop.settle_record(carrying, pump_part)


# ----------------------------------------------------------------------------
# The settling run's oscillator at the shared preset
# ----------------------------------------------------------------------------

def test_oscillator_shows_the_target_where_the_transistor_run_does():
    # the table as trap shows it at the run's step crosses the target at the
    # level that the transistor run's own preset aims for
    fit = oscillator(None)
    tank_crossing, _ = settle.preset(CURVE[0], CURVE[1])
    assert fit["preset"] - tank_crossing == pytest.approx(0.1, abs=0.01)
    assert fit["fp"] == pytest.approx(settle.F_TARGET, rel=1e-12)
    assert fit["fp"] == pytest.approx(measure.trap_warp(settle.table_frequency(fit["preset"], *CURVE),
                                                        settle.RUN_STEP), rel=1e-7)
    assert settle.RUN_STEP == loop.RUN_STEP


def test_oscillator_at_the_shared_preset_keeps_it_and_its_own_rate():
    shared = preset()["vtune"]
    fit = oscillator(shared)
    assert fit["preset"] == shared
    assert fit["fp"] == pytest.approx(settle.table_frequency(shared, fit["volts"], fit["freqs"]), rel=1e-15)
    assert abs(fit["fp"] / settle.F_TARGET - 1) < 40e-6
    assert fit["kvco"] == pytest.approx((fit["freqs"][3] - fit["freqs"][2]) / 0.25)
    assert list(fit["tank"]) == list(CURVE[1])


def test_oscillator_far_off_the_target_at_the_preset_is_refused():
    with pytest.raises(measure.MeasureError):
        oscillator(1.0111)
    with pytest.raises(measure.MeasureError):
        oscillator(2.4)


def test_placement_off_the_target_locks_the_closing_edge():
    fit = oscillator(preset()["vtune"])
    fit["fp"] *= 1 + 200e-6
    edges = settle.edge_plan(fit, 100e-9)
    paths = {"div": 260e-12, "ref": 0.15e-12}
    where = settle.placement(ENTRY, fit, edges, paths, SWEPT["zero"], 4)
    index = np.arange(1, 5)
    at_pin = edges["cycles"][index] / fit["fp"] + paths["div"]
    q = measure.quantisation(edges["twin"], settle.N_MEAN, settle.T_REF / settle.N_MEAN,
                             settle.LATENCY, index, where["centre"])
    ref_pin = (where["ref_start"] + settle.REF_EDGE / 2 + paths["ref"]
               + (index - where["first"]) * settle.T_REF)
    net = at_pin - ref_pin - q - SWEPT["zero"]
    assert net[-1] == pytest.approx(-settle.STEP, abs=1e-16)
    # the earlier edges drift by the rate's departure, a period each
    assert np.diff(net) == pytest.approx(-200e-6 * settle.T_REF, rel=0.05)


# ----------------------------------------------------------------------------
# Fit against the preset points
# ----------------------------------------------------------------------------

def test_preset_points_show_the_target_at_the_preset():
    rate, slope = loop.points_reading(preset())
    assert rate == pytest.approx(loop.F_TARGET, rel=1e-13)
    assert slope == pytest.approx(preset()["kvco"] * (1 - (np.pi * loop.TANK_TARGET * loop.RUN_STEP) ** 2),
                                  rel=1e-4)


def test_fit_of_the_sign_off_run_reads_within_the_row(tmp_path):
    shared = preset()
    figures = loop.fit_figures(shared, loop.fit_record(written(tmp_path, oscillator(shared["vtune"]))))
    assert figures["fit_freq_error_ppm"] == pytest.approx(24.8, abs=0.5)
    assert figures["fit_kvco_error_pct"] == pytest.approx(-2.09, abs=0.05)
    assert figures["points_freq_ghz"] == pytest.approx(loop.F_TARGET / 1e9, rel=1e-13)
    assert abs(figures["fit_freq_error_ppm"]) < fit_row()


@pytest.mark.parametrize("wrong", ["tank", "long_step", "stand_in"])
def test_a_wrong_fit_fails_the_row(tmp_path, wrong):
    shared = preset()
    fit = oscillator(shared["vtune"])
    if wrong == "tank":
        # the fit's tank frequencies, not as the run's step shows them
        fit = dict(fit, freqs=fit["tank"])
    elif wrong == "long_step":
        # points unwarped for 30 steps a cycle while the step control took 37
        shown = [measure.trap_warp(f, 1 / (37 * f)) for f in fit["tank"]]
        fit = dict(fit, freqs=np.array([measure.trap_warp(measure.trap_unwarp(f, 1 / (30 * f)), loop.RUN_STEP)
                                        for f in shown]))
    else:
        # loads that move the tank by a tenth of one band step of 4600 ppm
        fit = dict(fit, freqs=fit["freqs"] * (1 + 460e-6))
    figures = loop.fit_figures(shared, loop.fit_record(written(tmp_path, fit)))
    assert abs(figures["fit_freq_error_ppm"]) > fit_row()


def test_fit_of_another_preset_is_refused(tmp_path):
    shared = preset()
    fit = oscillator(shared["vtune"] + 1e-12)
    with pytest.raises(spice.SimulationError):
        loop.fit_figures(shared, loop.fit_record(written(tmp_path, fit)))
    with pytest.raises(spice.SimulationError):
        loop.fit_figures(dict(shared, code=14), loop.fit_record(written(tmp_path, oscillator(shared["vtune"]))))


def test_fit_record_without_its_table_fails(tmp_path):
    path = written(tmp_path, oscillator(preset()["vtune"]))
    record = json.loads(path.read_text())
    del record["frequency"]
    path.write_text(json.dumps(record))
    with pytest.raises(spice.SimulationError):
        loop.fit_record(path)


# ----------------------------------------------------------------------------
# The bench around its two children
# ----------------------------------------------------------------------------

def test_bench_finds_the_preset_and_zero_once_and_prints_the_fit(tmp_path, monkeypatch):
    from benches import model as model_bench
    from model import params

    typ = params.load(loop.ROOT / "tests" / "cases" / "model_typ.toml")
    shared = preset()
    sweeps, commands = [], {}
    monkeypatch.setattr(loop, "tuning_preset", lambda entry: shared)
    monkeypatch.setattr(loop.pump, "loop_zero_sweep", lambda entry, vmid, tag: sweeps.append(vmid) or SWEPT)
    monkeypatch.setattr(loop, "pump_plant", lambda entry, swept, level: {
        "pump_error": typ.pump_error, "pump_charge": typ.pump_charge,
        "pump_on_time": typ.pump_on_time, "divider_delay": typ.divider_delay})
    monkeypatch.setattr(model_bench, "measure_filter", lambda entry, level, costs: {
        name: getattr(typ, name) for name in ("r1", "c1", "c2", "r3", "c3")})
    monkeypatch.setattr(spice, "workdir", lambda name: tmp_path)

    def child(name, command, on_line=None):
        commands[name] = command
        if name == "settling run":
            args = settle.argument_parser().parse_args(command[3:])
            fit = oscillator(args.preset)
            Path(args.record).write_text(json.dumps(settle.plant_record(ENTRY, {
                "plant": None, "fit": fit, "zero": args.zero,
                "net": np.array([-50e-12, -40e-12, -30e-12, -20e-12])})))
            return 0, "settle_phase_error_ps = 1.2\nwall_time_s = 9\n", 100.0, 90.0
        return 0, "moduli_mismatches = 0\nbalance_ps = -1.0\n", 80.0, 70.0

    monkeypatch.setattr(loop, "child_run", child)
    figures, failed = loop.side_by_side(ENTRY, 10, False)
    assert failed == 0
    assert sweeps == [shared["vtune"]]
    assert set(commands) == {"settling run", "transistor run"}
    assert figures["fit_freq_error_ppm"] == pytest.approx(24.8, abs=0.5)
    assert figures["settle_phase_error_ps"] == 1.2 and figures["balance_ps"] == -1.0
    assert "model_error_pct" in figures and figures["model_core_s"] >= 0
    assert figures["transistor_core_s"] == 70 and figures["settle_core_s"] == 90
    assert "wall_time_s" not in figures and "shared_core_s" in figures


def test_a_child_ending_inside_the_comparison_is_not_counted_to_it():
    import sys
    import threading
    import time

    burn = [sys.executable, "-c",
            "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass"]
    result = {}
    with loop.REAPING:
        before = loop.thread_core_seconds()
        worker = threading.Thread(target=lambda: result.update(run=loop.child_run("burn", burn)))
        worker.start()
        time.sleep(1.5)
        inside = loop.thread_core_seconds() - before
    worker.join()
    code, _, wall, core = result["run"]
    assert code == 0 and core >= 0.35
    assert inside < 0.1
    assert wall < 1.4
