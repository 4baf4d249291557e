# ============================================================================
# test_model_params.py    loop model parameter files: read, write, refuse
# ============================================================================

import dataclasses

import numpy as np
import pytest

from model import params
from model.params import ParamError
from parameter_sets import TYPICAL, typical


@pytest.fixture(scope="module")
def typ():
    return typical()


def edited(tmp_path, old, new):
    text = TYPICAL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def refused(path, key):
    with pytest.raises(ParamError) as caught:
        params.load(path)
    assert str(caught.value).startswith(key), str(caught.value)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Typical corner
# ----------------------------------------------------------------------------

def test_typical_corner_reads_its_values(typ):
    assert typ.corner == "typ"
    assert typ.vdd == 2.5
    assert typ.f_ref == 125e6
    assert (typ.r1, typ.c1, typ.c2, typ.r3, typ.c3) == (14e3, 70e-12, 2.2e-12, 10e3, 0.7e-12)
    assert typ.icp == 0.447e-3 and typ.icp_boost == 1.63e-3
    assert typ.divider_delay == 182e-12
    assert typ.pump_error.size == typ.pump_charge.size == 25
    assert typ.pump_error[0] == -100e-12 and typ.pump_error[-1] == 100e-12
    vtune, frequency = typ.bands[22]
    assert vtune[0] == 0.5 and frequency[0] == 4.86465e9
    assert typ.bands[21][1][0] == pytest.approx(4.83965e9)
    assert typ.bands[23][1][-1] == pytest.approx(4.99443e9)


def test_round_trip_is_exact(typ, tmp_path):
    first = tmp_path / "first.toml"
    second = tmp_path / "second.toml"
    params.write(typ, first)
    again = params.load(first)
    for field in dataclasses.fields(params.Params):
        old, new = getattr(typ, field.name), getattr(again, field.name)
        if field.name == "bands":
            assert sorted(old) == sorted(new)
            for code in old:
                assert np.array_equal(old[code][0], new[code][0])
                assert np.array_equal(old[code][1], new[code][1])
        elif isinstance(old, np.ndarray):
            assert np.array_equal(old, new), field.name
        else:
            assert old == new and type(old) is type(new), field.name
    params.write(again, second)
    assert first.read_text() == second.read_text()


def test_writer_keeps_the_header_as_comments(typ, tmp_path):
    path = tmp_path / "header.toml"
    params.write(typ, path, header=["written by a test", ""])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# written by a test", "#"]
    assert params.load(path).corner == "typ"


# ----------------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------------

def test_missing_key_is_named(tmp_path):
    refused(edited(tmp_path, "c2 = 2.2e-12\n", ""), "filter.c2: missing")


def test_garbled_value_is_named(tmp_path):
    message = refused(edited(tmp_path, "c2 = 2.2e-12", 'c2 = "2p"'), "filter.c2")
    assert "'2p'" in message


def test_unparsable_line_is_named(tmp_path):
    refused(edited(tmp_path, "c2 = 2.2e-12", "c2 = 2.2p"), "filter.c2")


def test_value_out_of_range_is_named_with_its_range(tmp_path):
    message = refused(edited(tmp_path, "c2 = 2.2e-12", "c2 = 2e-09"), "filter.c2")
    assert message == "filter.c2: 2e-09 F outside 2e-13 to 2e-11"


def test_value_below_range_is_refused(tmp_path):
    refused(edited(tmp_path, "r3 = 10000.0", "r3 = 10.0"), "filter.r3")


def test_non_finite_value_is_refused(tmp_path):
    refused(edited(tmp_path, "c1 = 7e-11", "c1 = nan"), "filter.c1")


def test_pump_level_is_held_inside_the_supply(tmp_path):
    message = refused(edited(tmp_path, "level         = 1.15", "level         = 2.3"), "pump.level")
    assert "0.3 to 2.2" in message


def test_short_curve_is_refused(typ, tmp_path):
    path = tmp_path / "short.toml"
    params.write(dataclasses.replace(typ, pump_error=typ.pump_error[:4], pump_charge=typ.pump_charge[:4]), path)
    refused(path, "pump.error")


def test_curve_arrays_of_unequal_length_are_refused(typ, tmp_path):
    path = tmp_path / "unequal.toml"
    params.write(dataclasses.replace(typ, pump_charge=typ.pump_charge[:-1]), path)
    refused(path, "pump.charge")


def test_curve_that_does_not_rise_is_refused(typ, tmp_path):
    path = tmp_path / "falling.toml"
    params.write(dataclasses.replace(typ, pump_charge=-typ.pump_charge), path)
    refused(path, "pump.charge")


def test_curve_that_does_not_cross_zero_is_refused(typ, tmp_path):
    path = tmp_path / "offset.toml"
    params.write(dataclasses.replace(typ, pump_charge=typ.pump_charge + 1e-13), path)
    refused(path, "pump.charge")


def test_band_table_out_of_order_is_named(typ, tmp_path):
    vtune, frequency = typ.bands[23]
    bands = dict(typ.bands)
    bands[23] = (vtune[::-1].copy(), frequency)
    path = tmp_path / "band.toml"
    params.write(dataclasses.replace(typ, bands=bands), path)
    refused(path, "band[3].vtune")


def test_band_frequency_out_of_range_is_named(typ, tmp_path):
    vtune, frequency = typ.bands[21]
    bands = dict(typ.bands)
    bands[21] = (vtune, frequency / 10)
    path = tmp_path / "band.toml"
    params.write(dataclasses.replace(typ, bands=bands), path)
    refused(path, "band[1].frequency[0]")


def test_repeated_band_code_is_refused(tmp_path):
    refused(edited(tmp_path, "code      = 23", "code      = 22"), "band[3].code")


def test_unknown_key_is_refused(tmp_path):
    refused(edited(tmp_path, "r1 = 14000.0", "r1 = 14000.0\nr2 = 1000.0"), "filter.r2")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ParamError):
        params.load(tmp_path / "absent.toml")
