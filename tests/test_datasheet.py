# Datasheet figures

import json
import re
import tomllib

import pytest

from kimta import cli, comparator, preamp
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


COMPARATOR_LIMITS = ROOT / "signoff" / "comparator.limits.toml"
COMPARATOR_ROWS = [row["name"] for row in tomllib.loads(COMPARATOR_LIMITS.read_text())["spec"]]


def _comparator_lines():
    return (CASES / "comparator_values.csv").read_text().splitlines(keepends=True)


def _comparator_sheet(tmp_path, values=None, sizing=None):
    return datasheet.write(values or CASES / "comparator_values.csv", COMPARATOR_LIMITS,
                           sizing or CASES / "comparator_sizing.json", tmp_path / "comparator.md",
                           date="2026-12-23", commit="0000000", block="comparator").read_text()


def _table(text, heading):
    """Cells of the first table under a heading, header rows left out."""
    lines = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0].splitlines()
    rows = [line for line in lines if line.startswith("|")][2:]
    return [[cell.strip() for cell in row.strip("|").split(" | ")] for row in rows]


OPAMP_LIMITS = ROOT / "signoff" / "opamp.limits.toml"
RANGES = CASES / "opamp_ranges_values.csv"


def _opamp_sheet(tmp_path, ranges=RANGES, limits=OPAMP_LIMITS):
    return datasheet.write(CASES / "opamp_values.csv", limits, CASES / "opamp_sizing.json", tmp_path / "opamp.md",
                           date="2026-12-23", commit="0000000", ranges=ranges)


def test_opamp_sheet_is_unchanged(tmp_path):
    # The sheet is the stored one with the Ranges section added before Devices
    text = _opamp_sheet(tmp_path).read_text()
    print(f"op-amp sheet: {len(text.splitlines())} lines")
    before, rest = text.split("\n## Ranges\n", 1)
    after = rest[rest.index("\n## Devices\n"):]
    assert before + after == (CASES / "opamp_datasheet.md").read_text()


def test_opamp_sheet_ranges_table(tmp_path):
    text = _opamp_sheet(tmp_path).read_text()
    section = text.split("## Ranges\n", 1)[1].split("\n## ", 1)[0]
    print(section)
    assert "at or above 70 dB, the limit of the DC gain row" in section
    assert "`signoff sim signoff/opamp_ranges.toml ranges` (`make ranges`)" in section
    assert ("These edges hold the DC gain row alone. Toward the upper input edge the tail device leaves saturation "
            "and the unity-gain frequency falls far below the 200 kHz of the unity-gain bandwidth row (below it "
            "from 0.74 V at ss_cold, row 102 of the design review), so the other rows hold only near the 0.5 V "
            "common mode.") in section
    rows = _table(text, "Ranges")
    assert [row[0] for row in rows] == list(datasheet.RANGE_CORNERS)
    assert rows[0] == ["tt", "0.000", "1.131", "0.106", "1.716"]
    assert rows[3] == ["ss_cold", "0.000", "0.963", "0.092", "1.726"]


def test_ranges_threshold_follows_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(OPAMP_LIMITS.read_text().replace("min = 70.0\nunit = \"dB\"", "min = 75.0\nunit = \"dB\"", 1))
    section = _opamp_sheet(tmp_path, limits=limits).read_text().split("## Ranges\n", 1)[1]
    assert "at or above 75 dB, the limit of the DC gain row" in section


def test_ranges_bandwidth_follows_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(OPAMP_LIMITS.read_text().replace("min = 200.0\nunit = \"kHz\"", "min = 250.0\nunit = \"kHz\"", 1))
    section = _opamp_sheet(tmp_path, limits=limits).read_text().split("## Ranges\n", 1)[1]
    assert "far below the 250 kHz of the unity-gain bandwidth row (below it from 0.74 V" in section


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r'\[\[spec\]\]\nname = "unity_gain_bandwidth"\n[^\[]*', "", text, count=1),
    lambda text: text.replace("min = 200.0\nunit = \"kHz\"", "max = 200.0\nunit = \"kHz\"", 1),
])
def test_ranges_without_the_bandwidth_row_s_min_fail(tmp_path, change):
    limits = tmp_path / "limits.toml"
    text = OPAMP_LIMITS.read_text()
    assert change(text) != text
    limits.write_text(change(text))
    with pytest.raises(datasheet.DatasheetError, match="the ranges need the unity_gain_bandwidth row's min"):
        _opamp_sheet(tmp_path, limits=limits)


def test_ranges_file_missing_fails_naming_it(tmp_path, monkeypatch):
    with pytest.raises(datasheet.DatasheetError, match="absent.csv not found; run make ranges first"):
        _opamp_sheet(tmp_path, ranges=tmp_path / "absent.csv")
    assert not (tmp_path / "opamp.md").exists()

    # by default the sheet reads the values.csv of make ranges from the working folder
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError,
                       match="build/signoff/opamp_ranges/spec/values.csv not found; run make ranges first"):
        _opamp_sheet(tmp_path, ranges=None)
    assert not (tmp_path / "opamp.md").exists()


def _ranges_file(tmp_path, lines):
    path = tmp_path / "ranges.csv"
    path.write_text("".join(lines))
    return path


def _ranges_lines():
    return RANGES.read_text().splitlines(keepends=True)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + ["icmr_low,ss_cold,low,V,layout\n"] + lines[4:],
     r"ranges.csv:4: unreadable value 'low'"),
    (lambda lines: lines[:3] + ["icmr_low,ss_cold,0.0\n"] + lines[4:], r"ranges.csv:4: fields do not match"),
    (lambda lines: lines[:3] + ["icmr_low,ss_cold,nan,V,layout\n"] + lines[4:],
     r"ranges.csv:4: value 'nan' is not finite"),
    (lambda lines: ["row,corner,value,unit,netlist\n"] + lines[1:], r"ranges.csv: columns .* are not signoff's"),
    (lambda lines: lines[:1], r"ranges.csv: no values"),
    (lambda lines: [line for line in lines if ",ff_hot," not in line],
     r"ranges.csv: no icmr_low, icmr_high, swing_low, swing_high at corner ff_hot"),
    (lambda lines: [line for line in lines if not line.startswith("swing_high,ss_cold,")],
     r"ranges.csv: no swing_high at corner ss_cold"),
    (lambda lines: [line for line in lines if not line.startswith("icmr_high,")],
     r"ranges.csv: no icmr_high at corner tt"),
    (lambda lines: lines + ["swing_low,tt,0.2,V,layout\n"], r"ranges.csv: row swing_low has two values at tt"),
    (lambda lines: lines + ["swing_low,ff_hot_low_supply,0.2,V,layout\n"],
     r"ranges.csv: row swing_low at 'ff_hot_low_supply', which is none of the corners"),
    (lambda lines: [line.replace(",layout", ",schematic") if line.startswith("icmr_high,tt,") else line
                    for line in lines],
     r"ranges.csv: row icmr_high at tt was not measured on the netlist extracted from the layout"),
    (lambda lines: [line.replace(",V,", ",mV,") if line.startswith("swing_low,tt,") else line for line in lines],
     r"ranges.csv: row swing_low at tt is in 'mV', not V"),
    (lambda lines: [line.replace("0.1064", "1.8") if line.startswith("swing_low,tt,") else line for line in lines],
     r"ranges.csv: a range at tt ends below its start"),
])
def test_garbled_or_short_ranges_fail_naming_the_file(tmp_path, change, message):
    path = _ranges_file(tmp_path, change(_ranges_lines()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        _opamp_sheet(tmp_path, ranges=path)
    assert not (tmp_path / "opamp.md").exists()


def test_ranges_corners_are_the_make_target_s():
    recipe = re.search(r"^ranges: cells\n\t.*--corner (\S+)", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert tuple(recipe.group(1).split(",")) == datasheet.RANGE_CORNERS
    config = tomllib.loads((ROOT / "signoff" / "opamp_ranges.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert tuple(rows) == datasheet.RANGE_ROWS
    assert all(row["unit"] == "V" and row["figure"].startswith("ranges.") for row in rows.values())


def test_comparator_sheet_has_no_ranges(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="the comparator sheet has no ranges table"):
        datasheet.write(CASES / "comparator_values.csv", COMPARATOR_LIMITS, CASES / "comparator_sizing.json",
                        tmp_path / "comparator.md", commit="0000000", block="comparator", ranges=RANGES)


def test_comparator_sheet(tmp_path):
    text = _comparator_sheet(tmp_path)
    print(text)
    assert text.startswith("# Dynamic latched comparator\n")
    about = text.split("\n\n")[2]
    for words in ("tail capacitor", "PMOS input pair", "0.5 V", "NOR SR latch", "256 kHz", "high `clk` resets",
                  "falling edge"):
        assert words in about
    assert ("`signoff run signoff/comparator.toml` at commit 0000000 on 2026-12-23, on the netlist extracted "
            "from the layout") in text
    assert "Every row is a stretch row" not in text
    binding = [row for row in _table(text, "Performance") if row[0].startswith("binding: every trial decision")]
    assert len(binding) == 1 and binding[0][-1] == "met"

    pins = [name.strip("`") for row in _table(text, "Pins") for name in row[0].split(", ")]
    assert pins == comparator.PORTS

    performance = _table(text, "Performance")
    assert len(performance) == len(COMPARATOR_ROWS)
    assert performance[0] == binding[0]
    assert all(row[4].endswith(", stretch row") for row in performance[1:])
    assert performance[1][2:] == ["4.2 mV", "tt, sigma of 40 samples", "met, stretch row"]
    assert performance[4][2:] == ["7.25 mV", "ff_cold", "missed, stretch row"]
    assert "Figures without a row" not in text

    devices = {row[0]: row[1:] for row in _table(text, "Devices")}
    sizing = json.loads((CASES / "comparator_sizing.json").read_text())["devices"]
    assert list(devices) == list(comparator.DEVICES)
    for name, (fingers, size) in devices.items():
        assert (fingers, size) == (str(sizing[name]["fingers"]), f"{sizing[name]['w']:g}/{sizing[name]['l']:g}")
    assert devices["MCT1"] == devices["MCT2"] == ["2", "1/1"]


@pytest.mark.parametrize("name", COMPARATOR_ROWS)
def test_comparator_row_missing_from_values_fails(tmp_path, name):
    lines = [line for line in _comparator_lines() if not line.startswith(f"{name},")]
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    with pytest.raises(datasheet.DatasheetError, match=f"row {name} has no value"):
        _comparator_sheet(tmp_path, values=path)
    assert not (tmp_path / "comparator.md").exists()


@pytest.mark.parametrize("name", COMPARATOR_ROWS)
def test_comparator_nan_fails(tmp_path, name):
    lines = _comparator_lines()
    line = next(index for index, text in enumerate(lines) if text.startswith(f"{name},"))
    fields = lines[line].rsplit(",", 3)
    lines[line] = ",".join([fields[0], "nan", *fields[2:]])
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    with pytest.raises(datasheet.DatasheetError, match=rf"values.csv:{line + 1}: value 'nan' is not finite"):
        _comparator_sheet(tmp_path, values=path)


def _comparator_values(tmp_path, chosen):
    """Every comparator row at tt, with the rows in chosen given as (where, value) lists."""
    units = {row["name"]: row["unit"] for row in tomllib.loads(COMPARATOR_LIMITS.read_text())["spec"]}
    lines = []
    for name in COMPARATOR_ROWS:
        for where, value in chosen.get(name, [("tt, sigma of 40 samples" if name == "offset_sigma" else "tt", 0)]):
            lines.append(f'{name},"{where}",{value},{units[name]},layout\n')
    return _values(tmp_path, "".join(lines))


def _sample_where(name, corner):
    return f"{corner}, sigma of 40 samples" if name == "offset_sigma" else corner


@pytest.mark.parametrize("name", COMPARATOR_ROWS)
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_comparator_worst_in_both_orders(tmp_path, name, order):
    values = [(_sample_where(name, "tt"), 2.0), (_sample_where(name, "ss_hot"), 3.0)]
    values = [values[index] for index in order]
    path = _comparator_values(tmp_path, {name: values})
    row = next(row for row in datasheet.spec_rows(COMPARATOR_LIMITS, datasheet.read_values(path)) if row["name"] == name)
    print(f"{name}: {values} gives {row['value']:g} at {row['where']}")
    assert (row["value"], row["where"], row["bound"]) == (3.0, _sample_where(name, "ss_hot"), "max")


@pytest.mark.parametrize("name", COMPARATOR_ROWS)
def test_comparator_row_just_past_its_limit(tmp_path, name):
    limit = next(row["max"] for row in tomllib.loads(COMPARATOR_LIMITS.read_text())["spec"] if row["name"] == name)
    # a count limit of 0 is passed by one decision
    past = limit + 1 if limit == 0 else limit * 1.001
    met = {}
    for value in (limit, past):
        path = _comparator_values(tmp_path, {name: [(_sample_where(name, "tt"), value)]})
        rows = datasheet.spec_rows(COMPARATOR_LIMITS, datasheet.read_values(path))
        met[value] = next(row["met"] for row in rows if row["name"] == name)
    print(f"{name}: {limit:g} met {met[limit]}, {past:g} met {met[past]}")
    assert met == {limit: True, past: False}


def test_comparator_figures_without_a_row(tmp_path):
    lines = _comparator_lines() + ["kick_small,tt,2.27,mV,layout\n", "kick_small,ss_hot,2.55,mV,layout\n"]
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    extra = _table(_comparator_sheet(tmp_path, values=path), "Figures without a row")
    print(extra)
    assert extra == [["kick_small", "2.27 mV", "tt"], ["kick_small", "2.55 mV", "ss_hot"]]


def test_schematic_figures_fail(tmp_path):
    lines = _comparator_lines()
    energy = next(index for index, line in enumerate(lines) if line.startswith("energy,"))
    lines[energy] = lines[energy].replace(",layout", ",schematic")
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    with pytest.raises(datasheet.DatasheetError, match=r"rows \['energy'\] were not measured on the netlist extracted"):
        _comparator_sheet(tmp_path, values=path)


def test_sigma_row_without_its_samples_fails(tmp_path):
    path = _comparator_values(tmp_path, {"offset_sigma": [("tt", 4.2)]})
    with pytest.raises(datasheet.DatasheetError, match="row offset_sigma is a sigma over samples, but values.csv "
                                                       "gives it at 'tt'"):
        datasheet.spec_rows(COMPARATOR_LIMITS, datasheet.read_values(path))


def test_comparator_sizing_missing_or_garbled_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not found; run make comparator first"):
        _comparator_sheet(tmp_path, sizing=tmp_path / "absent.json")
    with pytest.raises(datasheet.DatasheetError, match="written by 'kimta.opamp', not kimta.comparator"):
        _comparator_sheet(tmp_path, sizing=CASES / "opamp_sizing.json")
    sizing = json.loads((CASES / "comparator_sizing.json").read_text())
    del sizing["devices"]["MCT2"]["fingers"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(datasheet.DatasheetError, match="device MCT2 has no whole finger count"):
        _comparator_sheet(tmp_path, sizing=path)
    del sizing["devices"]["MCT2"]
    path.write_text(json.dumps(sizing))
    with pytest.raises(datasheet.DatasheetError, match=r"the sizing has no devices \['MCT2'\]"):
        _comparator_sheet(tmp_path, sizing=path)
    sizing["devices"]["MCT2"] = sizing["devices"]["MX1"] = sizing["devices"]["MCT1"]
    path.write_text(json.dumps(sizing))
    with pytest.raises(datasheet.DatasheetError, match=r"the sizing has devices \['MX1'\] that the comparator"):
        _comparator_sheet(tmp_path, sizing=path)
    with pytest.raises(datasheet.DatasheetError, match="no datasheet for block 'nokit'"):
        datasheet.write(CASES / "comparator_values.csv", COMPARATOR_LIMITS, CASES / "comparator_sizing.json",
                        tmp_path / "nokit.md", commit="0000000", block="nokit")


def test_cli_paths_follow_the_block(tmp_path, capsys):
    assert datasheet.default_paths("opamp") == {
        "values": "build/signoff/opamp/spec/values.csv", "limits": "signoff/opamp.limits.toml",
        "sizing": "build/opamp/sizing.json", "out": "doc/datasheets/opamp.md", "project": "signoff/opamp.toml"}
    assert datasheet.default_paths("comparator") == {
        "values": "build/signoff/comparator/spec/values.csv", "limits": "signoff/comparator.limits.toml",
        "sizing": "build/comparator/sizing.json", "out": "doc/datasheets/comparator.md",
        "project": "signoff/comparator.toml"}
    out = tmp_path / "comparator.md"
    assert cli.main(["datasheet", "--block", "comparator", "--values", str(CASES / "comparator_values.csv"),
                     "--limits", str(COMPARATOR_LIMITS), "--sizing", str(CASES / "comparator_sizing.json"),
                     "--out", str(out), "--commit", "0000000"]) == 0
    assert out.read_text().startswith("# Dynamic latched comparator\n")
    assert cli.main(["datasheet", "--block", "comparator", "--values", str(CASES / "opamp_values.csv"),
                     "--limits", str(COMPARATOR_LIMITS), "--sizing", str(CASES / "comparator_sizing.json"),
                     "--out", str(tmp_path / "other.md"), "--commit", "0000000"]) == 1
    assert "row quantiser_function has no value" in capsys.readouterr().err
    assert not (tmp_path / "other.md").exists()


def test_opamp_devices_in_number_order_and_the_replica_named():
    sizing = json.loads((CASES / "opamp_sizing.json").read_text())
    device = {"fingers": 1, "series": 1, "w": 1.0, "l": 1.0}
    sizing["devices"] |= {"M10": device, "M11": device, "M12": device}
    _, about, _, devices = datasheet.BLOCKS["opamp"](sizing)
    names = [line.split(" | ")[0].lstrip("| ") for line in devices[2:]]
    print(about)
    print(names)
    assert "a nulling device whose gate sits on a replica of M6 and M9" in about
    assert names[-5:] == ["M9", "M10", "M11", "M12", "Cc"] and names[0] == "M1"


def test_project_rows_join_the_table(tmp_path):
    project = tmp_path / "opamp.toml"
    project.write_text('[[spec]]\nname = "settling"\nfigure = "settle.settle_us"\nmax = 5.5\nunit = "us"\n'
                       'about = "settling time"\n')
    values = tmp_path / "values.csv"
    values.write_text((CASES / "opamp_values.csv").read_text() + "settling,tt,3.0,us,layout\nsettling,ss_hot,4.7,us,layout\n")
    text = datasheet.write(values, ROOT / "signoff" / "opamp.limits.toml", CASES / "opamp_sizing.json",
                           tmp_path / "opamp.md", commit="0000000", ranges=RANGES, project=project).read_text()
    row = next(row for row in _table(text, "Performance") if row[0] == "settling time")
    print(row)
    assert row[2:] == ["4.7 us", "ss_hot", "met, the project's own row"]
    assert "Figures without a row" not in text
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.write(values, ROOT / "signoff" / "opamp.limits.toml", CASES / "opamp_sizing.json",
                        tmp_path / "other.md", commit="0000000", ranges=RANGES, project=tmp_path / "absent.toml")


PREAMP_LIMITS = ROOT / "signoff" / "preamp.limits.toml"
PREAMP_SPEC = {row["name"]: row for row in tomllib.loads(PREAMP_LIMITS.read_text())["spec"]}
PREAMP_ROWS = list(PREAMP_SPEC)
PREAMP_SIZING = CASES / "preamp_sizing.json"


def _preamp_lines():
    return (CASES / "preamp_values.csv").read_text().splitlines(keepends=True)


def _preamp_sheet(tmp_path, values=None, sizing=None):
    return datasheet.write(values or CASES / "preamp_values.csv", PREAMP_LIMITS, sizing or PREAMP_SIZING,
                           tmp_path / "preamp.md", date="2026-12-23", commit="0000000", block="preamp",
                           project=ROOT / "signoff" / "preamp.toml").read_text()


def _preamp_wheres(name):
    """Two places for a row's values: mismatch samples run at tt alone."""
    return ("tt sample 5", "tt sample 9") if "samples" in PREAMP_SPEC[name] else ("tt", "ss_hot")


def _preamp_values(tmp_path, name, chosen):
    """The case's values with one row's lines replaced by chosen (where, value) pairs."""
    lines = [line for line in _preamp_lines() if not line.startswith(f"{name},")]
    lines += [f'{name},"{where}",{value},{PREAMP_SPEC[name]["unit"]},layout\n' for where, value in chosen]
    return _values(tmp_path, "".join(lines[1:]))


def test_preamp_sheet_holds_every_row(tmp_path):
    text = _preamp_sheet(tmp_path)
    print(text)
    assert text.startswith("# Capacitive-feedback preamplifier\n")
    about = text.split("\n\n")[2]
    for words in ("capacitive-feedback", "`s3`, `s10` or `s30`", "9.54, 20.00 or 29.54 dB", "MP1 and MP2",
                  "MR with its sources at `vcm`", "MR2 with its sources at `out`", "MF and MF2",
                  "own two-stage op-amp (`preamp_opamp`)", "100 nA"):
        assert words in about, words
    assert ("`signoff run signoff/preamp.toml` at commit 0000000 on 2026-12-23, on the netlist extracted "
            "from the layout") in text
    assert "least and greatest value" in text

    # check the pins in the cell's port order, each with a direction
    pins = _table(text, "Pins")
    assert [name.strip("`") for row in pins for name in row[0].split(", ")] == preamp.PORTS
    assert [row[1] for row in pins] == ["input"] * 4 + ["output", "input", "supply"]

    # check one line for every row of the limits, in their order
    performance = _table(text, "Performance")
    print(f"{len(performance)} rows of {len(PREAMP_ROWS)} in the limits")
    assert [row[0] for row in performance] == [PREAMP_SPEC[name]["about"] for name in PREAMP_ROWS]
    rows = dict(zip(PREAMP_ROWS, performance))
    assert rows["gain_30p"][1:] == ["29.24 to 29.84 dB", "29.508 to 29.537 dB", "ss_hot to ff_cold", "met"]
    assert rows["output_level"][1:] == ["0.4 to 0.6 V", "0.5002 to 0.5161 V", "ff_cold to ss_hot", "met"]
    assert rows["high_cutoff"][1:] == ["at least 8 kHz", "8.96 kHz", "ss_hot", "met"]
    assert rows["distortion_100"][3:] == ["ss_hot", "missed, stretch row"]
    assert rows["low_cutoff_mismatch"][2:] == ["25.9 Hz", "tt sample 2", "met, stretch row"]
    assert rows["area"][2:] == ["48,216 um2", "the bounding box of preamp", "met, stretch row"]
    assert "Figures without a row" not in text
    assert text == (CASES / "preamp_datasheet.md").read_text()


def test_preamp_arrays_and_devices_follow_the_sizing(tmp_path):
    text = _preamp_sheet(tmp_path)
    sizing = json.loads(PREAMP_SIZING.read_text())
    devices = text.split("## Devices\n", 1)[1]
    assert "square MIM units of 22.22 x 22.22 um, 1.001 pF nominal" in devices

    # read the arrays and devices tables
    tables = [[[cell.strip() for cell in line.strip("|").split(" | ")] for line in block.splitlines()[2:]]
              for block in devices.split("\n\n") if block.startswith("|")]
    arrays, listed = tables
    print(arrays)
    assert [(row[0], int(row[2])) for row in arrays] == [("CF", 1), ("C3", 3), ("C10", 10), ("C30", 30)]
    assert [(row[0], row[2]) for row in arrays] == [(name, str(count)) for name, count in
                                                    sorted(sizing["capacitors"]["units"].items(),
                                                           key=lambda item: (item[0] != "CF", item[1]))]

    table = {cells[0]: cells[1:] for cells in listed}
    print(f"{len(table)} devices: {', '.join(table)}")
    assert sorted(table) == sorted(sizing["devices"])
    assert list(table)[:6] == ["MP1", "MP2", "MR", "MR2", "MF", "MF2"]
    for name, (role, fingers, size) in table.items():
        device = sizing["devices"][name]
        count = f"{device['series']} in series" if device["series"] > 1 else str(device["fingers"])
        assert (fingers, size) == (count, f"{device['w']:g}/{device['l']:g}"), name
    assert table["MR"] == ["replica diode, `vg` to `vcm`", "188", "0.42/10"]
    assert table["MF2"] == ["feed, `vdd` to `vg2`", "25 in series", "2/4"]
    assert table["MS30"][0] == "select switch, `p30` to `sum`"
    assert "`preamp_opamp`" in devices.rsplit("\n\n", 1)[1]


@pytest.mark.parametrize("name", PREAMP_ROWS)
def test_preamp_row_missing_from_values_fails(tmp_path, name):
    lines = [line for line in _preamp_lines() if not line.startswith(f"{name},")]
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    print(f"values without {name}: {len(lines) - 1} lines")
    with pytest.raises(datasheet.DatasheetError, match=f"row {name} has no value in signoff's values.csv"):
        _preamp_sheet(tmp_path, values=path)
    assert not (tmp_path / "preamp.md").exists()


@pytest.mark.parametrize("other, generator", [("opamp_sizing.json", "kimta.opamp"),
                                              ("comparator_sizing.json", "kimta.comparator")])
def test_preamp_sheet_refuses_another_generator_s_sizing(tmp_path, other, generator):
    print(f"preamp sheet from {other}")
    with pytest.raises(datasheet.DatasheetError, match=f"written by '{generator}', not kimta.preamp"):
        _preamp_sheet(tmp_path, sizing=CASES / other)
    assert not (tmp_path / "preamp.md").exists()

    # relabel the preamplifier's own sizing
    sizing = json.loads(PREAMP_SIZING.read_text()) | {"generator": generator}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(datasheet.DatasheetError, match=f"written by '{generator}', not kimta.preamp"):
        _preamp_sheet(tmp_path, sizing=path)


@pytest.mark.parametrize("change, message", [
    (lambda sizing: sizing["devices"].pop("MR2"), r"the sizing has no devices \['MR2'\]"),
    (lambda sizing: sizing["devices"].update(MX1=sizing["devices"]["MP1"]),
     r"the sizing has devices \['MX1'\] that the preamplifier does not have"),
    (lambda sizing: sizing["devices"]["MR"].pop("fingers"), "device MR has no whole finger count"),
    (lambda sizing: sizing["capacitors"]["units"].pop("C10"), r"the sizing's arrays \['C3', 'C30', 'CF'\] are not"),
    (lambda sizing: sizing["capacitors"]["units"].update(C30=2.5), "array C30 has no whole count of units"),
    (lambda sizing: sizing["capacitors"].update(unit_side_um=0), "no positive unit side"),
])
def test_preamp_sizing_garbled_fails(tmp_path, change, message):
    sizing = json.loads(PREAMP_SIZING.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    print(f"garbled sizing: expecting {message!r}")
    with pytest.raises(datasheet.DatasheetError, match=message):
        _preamp_sheet(tmp_path, sizing=path)
    assert not (tmp_path / "preamp.md").exists()


def _preamp_pair(name):
    """Two unequal values inside the row's limits, the worse one last."""
    row = PREAMP_SPEC[name]
    if "min" in row and "max" in row:
        low, high = row["min"], row["max"]
        return low + 0.4 * (high - low), low + 0.6 * (high - low)
    if "min" in row:
        return row["min"] * 3, row["min"] * 2
    return row["max"] * 0.5, row["max"] * 0.8


@pytest.mark.parametrize("name", PREAMP_ROWS)
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_preamp_worst_or_range_in_both_orders(tmp_path, name, order):
    first, second = _preamp_pair(name)
    pairs = list(zip(_preamp_wheres(name), (first, second)))
    chosen = [pairs[index] for index in order]
    path = _preamp_values(tmp_path, name, chosen)
    row = next(row for row in datasheet.spec_rows(PREAMP_LIMITS, datasheet.read_values(path)) if row["name"] == name)
    print(f"{name}: {chosen} gives {row['value']} at {row['where']}")
    if row["bound"] == "range":
        assert row["value"] == (first, second)
        assert row["where"] == (pairs[0][0], pairs[1][0])
    else:
        assert (row["value"], row["where"]) == (second, pairs[1][0])
    assert row["met"]


@pytest.mark.parametrize("name", [name for name, row in PREAMP_SPEC.items() if "min" in row and "max" in row])
@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_preamp_range_row_past_either_limit_is_missed(tmp_path, name, side, order):
    row = PREAMP_SPEC[name]
    inside = (row["min"] + row["max"]) / 2
    past = row["min"] - 0.01 if side == "min" else row["max"] + 0.01
    pairs = [("tt", inside), ("ff_cold", past)]
    chosen = [pairs[index] for index in order]
    path = _preamp_values(tmp_path, name, chosen)
    text = _preamp_sheet(tmp_path, values=path)
    line = dict(zip(PREAMP_ROWS, _table(text, "Performance")))[name]
    print(f"{name}: {chosen} gives {line[2]} at {line[3]}, {line[4]}")
    expected = ("ff_cold to tt" if side == "min" else "tt to ff_cold")
    assert (line[3], line[4]) == (expected, "missed")


def test_preamp_range_row_of_one_value(tmp_path):
    path = _preamp_values(tmp_path, "gain_10p", [("tt", 20.01)])
    line = dict(zip(PREAMP_ROWS, _table(_preamp_sheet(tmp_path, values=path), "Performance")))["gain_10p"]
    print(line)
    assert line[1:] == ["19.7 to 20.3 dB", "20.01 dB", "tt", "met"]


def test_preamp_schematic_figures_fail(tmp_path):
    lines = [line.replace(",layout", ",schematic") if line.startswith("gain_30p,ss_hot,") else line
             for line in _preamp_lines()]
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    print("gain_30p at ss_hot on the schematic")
    with pytest.raises(datasheet.DatasheetError, match=r"rows \['gain_30p'\] were not measured on the netlist"):
        _preamp_sheet(tmp_path, values=path)


def test_preamp_sheet_has_no_ranges(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="the preamp sheet has no ranges table"):
        datasheet.write(CASES / "preamp_values.csv", PREAMP_LIMITS, PREAMP_SIZING, tmp_path / "preamp.md",
                        commit="0000000", block="preamp", ranges=RANGES)


def test_preamp_cli_paths(tmp_path):
    assert datasheet.default_paths("preamp") == {
        "values": "build/signoff/preamp/spec/values.csv", "limits": "signoff/preamp.limits.toml",
        "sizing": "build/preamp/sizing.json", "out": "doc/datasheets/preamp.md", "project": "signoff/preamp.toml"}
    recipe = re.search(r"^datasheet: .*\n((?:\t.*\n)+)", (ROOT / "Makefile").read_text(), re.MULTILINE).group(1)
    print(recipe)
    assert "kimta.cli datasheet --block preamp" in recipe


def test_preamp_sheet_from_the_cli(tmp_path):
    out = tmp_path / "preamp.md"

    # argparse leaves by SystemExit on a choice it does not offer
    try:
        status = cli.main(["datasheet", "--block", "preamp", "--values", str(CASES / "preamp_values.csv"),
                           "--limits", str(PREAMP_LIMITS), "--sizing", str(PREAMP_SIZING), "--out", str(out),
                           "--commit", "0000000", "--project", str(ROOT / "signoff" / "preamp.toml")])
    except SystemExit as error:
        status = error.code
    print(f"kimta datasheet --block preamp: exit {status}")
    assert status == 0
    assert out.read_text().startswith("# Capacitive-feedback preamplifier\n")
