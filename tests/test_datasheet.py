# Datasheet figures

import pytest

from kimta.views import datasheet

from conftest import CASES, ROOT

VALUES = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("values, bound, expected", [
    ([("tt", 70.5), ("ss_hot", 70.1)], "min", 70.1),
    ([("tt", 70.1), ("ss_hot", 70.5)], "min", 70.1),
    ([("tt", 1.9), ("ss_hot", 2.1)], "max", 2.1),
    ([("tt", 2.1), ("ss_hot", 1.9)], "max", 2.1),
])
def test_worst_in_both_orders(values, bound, expected):
    rows = [(where, value, "x", "layout") for where, value in values]
    assert datasheet.worst(rows, bound)[1] == expected


def _values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + text)
    return path


def test_row_just_past_its_limit_is_missed(tmp_path):
    limits = CASES / "limits_supply_below_reference.toml"
    lines = "".join(f"{name},tt,{value},{unit},layout\n" for name, value, unit in [
        ("supply_current", 0.0501, "uA"), ("dc_gain", 70.0, "dB"), ("unity_gain_bandwidth", 199.9, "kHz"),
        ("phase_margin", 55.0, "deg"), ("input_noise", 400.0, "nV/rtHz"), ("offset_sigma", 2.0, "mV")])
    table = {row["name"]: row["met"] for row in datasheet.spec_rows(limits, datasheet.read_values(_values(tmp_path, lines)))}
    assert table == {"supply_current": False, "dc_gain": True, "unity_gain_bandwidth": False,
                     "phase_margin": True, "input_noise": True, "offset_sigma": True}


def test_missing_garbled_or_short_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.read_values(tmp_path / "absent.csv")
    with pytest.raises(datasheet.DatasheetError, match=":2: unreadable value"):
        datasheet.read_values(_values(tmp_path, "dc_gain,tt,eighty,dB,layout\n"))
    with pytest.raises(datasheet.DatasheetError, match="has no value"):
        datasheet.spec_rows(ROOT / "signoff" / "opamp.limits.toml",
                            datasheet.read_values(_values(tmp_path, "dc_gain,tt,80,dB,layout\n")))
