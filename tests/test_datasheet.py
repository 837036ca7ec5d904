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


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN"])
@pytest.mark.parametrize("line", [2, 3])
def test_value_that_is_not_finite_names_its_line(tmp_path, word, line):
    rows = ["phase_margin,tt,64.0,deg,layout\n", "phase_margin,ss_hot,58.0,deg,layout\n"]
    rows[line - 2] = f"phase_margin,ff_cold,{word},deg,layout\n"
    path = _values(tmp_path, "".join(rows))
    with pytest.raises(datasheet.DatasheetError, match=rf"values.csv:{line}: value '{word}' is not finite"):
        datasheet.read_values(path)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
@pytest.mark.parametrize("first", [True, False])
def test_worst_refuses_a_value_that_is_not_finite(value, first):
    rows = [("tt", 64.0, "deg", "layout"), ("ss_hot", value, "deg", "layout")]
    if first:
        rows.reverse()
    with pytest.raises(datasheet.DatasheetError, match="no finite values"):
        datasheet.worst(rows, "min")


@pytest.mark.parametrize("bound", ["min", "max"])
def test_worst_of_three_in_every_order(bound):
    values = [70.1, 70.5, 70.3]
    expected = min(values) if bound == "min" else max(values)
    for shift in range(3):
        rows = [("corner", value, "dB", "layout") for value in values[shift:] + values[:shift]]
        assert datasheet.worst(rows, bound)[1] == expected
        assert datasheet.worst(rows[::-1], bound)[1] == expected


@pytest.mark.parametrize("order", [(64.0, 54.9), (54.9, 64.0)])
def test_missed_phase_margin_in_both_orders(tmp_path, order):
    limits = CASES / "limits_supply_below_reference.toml"
    lines = "".join(f"{name},tt,{value},{unit},layout\n" for name, value, unit in [
        ("supply_current", 0.04, "uA"), ("dc_gain", 80.0, "dB"), ("unity_gain_bandwidth", 250.0, "kHz"),
        ("input_noise", 300.0, "nV/rtHz"), ("offset_sigma", 1.0, "mV")])
    lines += "".join(f"phase_margin,{where},{value},deg,layout\n" for where, value in zip(("tt", "ss_hot"), order))
    table = {row["name"]: row for row in datasheet.spec_rows(limits, datasheet.read_values(_values(tmp_path, lines)))}
    print(f"phase margin {order[0]:g} then {order[1]:g} deg: worst {table['phase_margin']['value']:g} deg "
          f"at {table['phase_margin']['where']}")
    assert (table["phase_margin"]["value"], table["phase_margin"]["met"]) == (54.9, False)


@pytest.mark.parametrize("line", ["dc_gain,tt,80\n", "dc_gain,tt,80,dB,layout,extra\n"])
def test_row_with_the_wrong_field_count_fails(tmp_path, line):
    with pytest.raises(datasheet.DatasheetError, match=":2: fields do not match"):
        datasheet.read_values(_values(tmp_path, line))
