# Every comparator row measured

import json

import pytest

from kimta import measured

from conftest import ROOT

LIMITS = ROOT / "signoff" / "comparator.limits.toml"
REPORT = ROOT / "tests" / "fixtures" / "comparator_report.json"
# signoff's report of the run on the extracted netlist at commit 178f18f, whose
# figures carry no netlist suffix
LAYOUT_REPORT = ROOT / "tests" / "fixtures" / "comparator_report_layout.json"


def _report(tmp_path, change):
    report = json.loads(REPORT.read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_a_whole_report_passes():
    found = measured.check(REPORT, LIMITS)
    for row, figure, value in found:
        print(f"{row}: {figure} = {value:g}")
    assert [row for row, _, _ in found] == measured.rows(LIMITS)


@pytest.mark.parametrize("row", ["offset_sigma", "kickback", "wrong_decisions"])
def test_a_row_without_a_figure_fails(tmp_path, row):
    path = _report(tmp_path, lambda report: report["figures"].pop(f"spec.{row}.schematic"))
    with pytest.raises(measured.MeasuredError, match=f"row {row} has no figure"):
        measured.check(path, LIMITS)


@pytest.mark.parametrize("value", ["4.0", None, float("nan"), True])
def test_a_figure_that_is_no_number_fails(tmp_path, value):
    path = _report(tmp_path, lambda report: report["figures"].update({"spec.energy.schematic": value}))
    with pytest.raises((measured.MeasuredError, ValueError)):
        measured.check(path, LIMITS)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(measured.MeasuredError, match="report not found"):
        measured.check(tmp_path / "absent.json", LIMITS)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"figures": {"spec.energy')
    with pytest.raises(measured.MeasuredError, match="not valid JSON"):
        measured.check(garbled, LIMITS)
    without = _report(tmp_path, lambda report: report.pop("figures"))
    with pytest.raises(measured.MeasuredError, match="no figures section"):
        measured.check(without, LIMITS)
    with pytest.raises(measured.MeasuredError, match="limits file not found"):
        measured.check(REPORT, tmp_path / "absent.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(measured.MeasuredError, match="no named"):
        measured.check(REPORT, empty)


def test_a_report_of_the_extracted_netlist_passes():
    found = measured.check(LAYOUT_REPORT, LIMITS)
    for row, figure, value in found:
        print(f"{row}: {figure} = {value:g}")
    assert [row for row, _, _ in found] == measured.rows(LIMITS)
    assert ("offset_sigma", "spec.offset_sigma", pytest.approx(3.6546, rel=1e-4)) in found


@pytest.mark.parametrize("row", ["offset_sigma", "energy"])
def test_a_row_missing_from_the_extracted_report_fails(tmp_path, row):
    report = json.loads(LAYOUT_REPORT.read_text())
    report["figures"].pop(f"spec.{row}")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(measured.MeasuredError, match=f"row {row} has no figure"):
        measured.check(path, LIMITS)


def test_a_longer_row_name_is_not_taken_for_a_row(tmp_path):
    report = json.loads(LAYOUT_REPORT.read_text())
    report["figures"]["spec.energy_total"] = report["figures"].pop("spec.energy")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(measured.MeasuredError, match="row energy has no figure"):
        measured.check(path, LIMITS)
