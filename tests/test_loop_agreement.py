# ============================================================================
# test_loop_agreement.py    settling run's record and the comparison's plant
# ============================================================================

import json

import numpy as np
import pytest

from benches import loop, model as model_bench, spice
from model import params
from model.loop import Loop, LoopError, response_error_pct
from parameter_sets import TYPICAL, typical

TYP = typical()
CODE = 22
ENTRY = {"name": "typ", "vdd": 2.5, "temp": 27.0}
ELEMENTS = {name: getattr(TYP, name) for name in ("r1", "c1", "c2", "r3", "c3")}


def record(**changes):
    vtune, frequency = TYP.bands[CODE]
    table = {
        "corner": "typ", "code": CODE, "vtune": list(vtune), "frequency": list(frequency),
        "lag_share": TYP.lag_share, "lag_tau": TYP.lag_tau, "preset": 1.0354, "zero": 10.89e-12,
        "pump_error": list(TYP.pump_error), "pump_charge": list(TYP.pump_charge),
        "pump_on_time": TYP.pump_on_time, "divider_delay": TYP.divider_delay,
        "net": [-49.659e-12, -49.538e-12, -46.181e-12],
    }
    table.update(changes)
    return table


def written(tmp_path, table):
    path = tmp_path / "settle.json"
    path.write_text(json.dumps(table))
    return path


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def test_record_reads_back_in_full_precision(tmp_path):
    found = loop.settle_record(written(tmp_path, record(preset=1.0354123456789)))
    assert found["preset"] == 1.0354123456789
    assert found["code"] == CODE
    assert found["net"] == pytest.approx(np.array([-49.659, -49.538, -46.181]) * 1e-12, abs=1e-18)


@pytest.mark.parametrize("key", ["preset", "net", "pump_charge", "lag_tau", "code"])
def test_record_without_a_key_fails(tmp_path, key):
    table = record()
    del table[key]
    with pytest.raises(spice.SimulationError):
        loop.settle_record(written(tmp_path, table))


@pytest.mark.parametrize("change", [
    {"preset": "1.03"}, {"net": [1e-12, None]}, {"net": [1e-12, float("nan")]},
    {"code": 13.0}, {"net": [5e-12]}, {"pump_error": 3e-12}, {"zero": [1e-12]},
])
def test_record_with_a_garbled_value_fails(tmp_path, change):
    with pytest.raises(spice.SimulationError):
        loop.settle_record(written(tmp_path, record(**change)))


def test_record_that_is_not_json_fails(tmp_path):
    path = tmp_path / "settle.json"
    path.write_text('{"preset": 1.03,')
    with pytest.raises(spice.SimulationError):
        loop.settle_record(path)
    with pytest.raises(spice.SimulationError):
        loop.settle_record(tmp_path / "missing.json")


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

def plant(tmp_path, **changes):
    found = loop.settle_record(written(tmp_path, record(**changes)))
    return loop.plant_params(ENTRY, found, ELEMENTS, tmp_path), found


def test_plant_holds_the_record_and_the_filter(tmp_path):
    kept, found = plant(tmp_path)
    assert kept.pump_level == found["preset"]
    assert kept.c2 == TYP.c2 and kept.r1 == TYP.r1
    assert list(kept.bands) == [CODE]
    assert kept.divider_delay == TYP.divider_delay
    for field in params.PLANT_OMITS:
        assert getattr(kept, field) is None


def test_plant_file_is_not_a_full_parameter_file(tmp_path):
    plant(tmp_path)
    with pytest.raises(params.ParamError) as caught:
        params.load(tmp_path / "plant_typ.toml")
    assert "missing" in str(caught.value)


def test_full_file_is_not_a_plant_file():
    with pytest.raises(params.ParamError) as caught:
        params.load(TYPICAL, plant=True)
    assert "not part of a plant file" in str(caught.value)


def test_plant_with_a_filter_out_of_range_fails(tmp_path):
    found = loop.settle_record(written(tmp_path, record()))
    with pytest.raises(spice.SimulationError):
        loop.plant_params(ENTRY, found, dict(ELEMENTS, c2=1e-9), tmp_path)


def test_plant_refuses_boost_and_standby(tmp_path):
    kept, found = plant(tmp_path)
    loop_model = Loop(kept, CODE, 19.6)
    loop_model.preset(found["preset"], 20e-12)
    with pytest.raises(ValueError):
        loop_model.step(19, boost=True)
    loop_model.preset(found["preset"], 20e-12)
    with pytest.raises(LoopError):
        loop_model.step(19, standby=True)


def test_plant_response_is_the_full_model_with_its_zero_held(tmp_path):
    import dataclasses

    kept, found = plant(tmp_path, preset=float(TYP.pump_level))
    held = dataclasses.replace(TYP, zero_slope=0.0, bands={CODE: TYP.bands[CODE]})
    args = (CODE, found["preset"], -50e-12, 120)
    ours = model_bench.response(kept, *args, levels=True)
    theirs = model_bench.response(held, *args)
    assert response_error_pct(ours["net"], theirs) < 1e-9
    assert ours["level"].size == 120
    assert np.ptp(ours["level"]) > 0


def test_agreement_of_the_settling_run_with_its_own_plant(tmp_path, monkeypatch):
    # a settling run that is the model's own response agrees exactly, and
    # one whose later cycles are twice the model's does not
    kept, found = plant(tmp_path)
    net = model_bench.response(kept, CODE, found["preset"], -50e-12, 80)
    monkeypatch.setattr(model_bench, "measure_filter", lambda entry, level, costs: ELEMENTS)
    monkeypatch.setattr(spice, "workdir", lambda name: tmp_path)
    figures = loop.model_agreement(ENTRY, written(tmp_path, record(net=list(net))))
    assert figures["model_error_pct"] < 1e-6
    assert 0 < figures["model_zero_hold_pct"] < 20
    doubled = np.concatenate([net[:1], 2 * net[1:]])
    expected = 100 * np.max(np.abs(net[1:])) / np.max(np.abs(doubled))
    figures = loop.model_agreement(ENTRY, written(tmp_path, record(net=list(doubled))))
    assert figures["model_error_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["model_error_pct"] > 20
