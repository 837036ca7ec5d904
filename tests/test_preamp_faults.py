# Planted preamplifier sizing faults

import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"

# Run in the copy, python -c imports the copy's kimta ahead of the editable install.
# The dump names the module file, so that an unpatched import cannot pass.
DUMP = """
import json, sys
from kimta import preamp
sizing = json.load(open(sys.argv[1]))
sized = preamp.sized_design(sizing, "designs/preamp.toml")
devices = {name: {"w": mos.w, "l": mos.l, "fingers": mos.fingers, "series": mos.series}
           for name, mos in sized.devices.items()}
capacitors = {name: {"w": cap.w, "l": cap.l, "units": sized.units[name]} for name, cap in sized.capacitors.items()}
print(json.dumps({"module": preamp.__file__, "devices": devices, "capacitors": capacitors,
                  "side": sizing["capacitors"]["unit_side_um"]}))
"""


def _copy(tmp_path, name):
    copy = tmp_path / name
    copy.mkdir()
    for folder in ("kimta", "designs"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "data").symlink_to(ROOT / "data")
    return copy


def _plant(copy, patch):
    path = FAULTS / patch
    dry = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=copy, capture_output=True, text=True)
    print(f"{patch} dry run: {dry.stdout.strip()}", flush=True)
    assert dry.returncode == 0, dry.stdout + dry.stderr
    result = subprocess.run(["patch", "-p1", "-i", str(path)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def _sized(copy, sizing_path):
    result = subprocess.run([sys.executable, "-c", DUMP, str(sizing_path)], cwd=copy, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    dump = json.loads(result.stdout)
    assert dump["module"].startswith(str(copy)), f"kimta imported from {dump['module']}, not from {copy}"
    elements = dump["devices"] | dump["capacitors"]
    for name, cap in dump["capacitors"].items():
        assert cap["w"] == cap["l"] == dump["side"], f"{name} is not drawn as the unit side {dump['side']} um"
    return elements


@pytest.fixture(scope="module")
def sizing_path(preamp_sized, tmp_path_factory):
    path = tmp_path_factory.mktemp("preamp_sizing") / "sizing.json"
    path.write_text(json.dumps(preamp_sized[0]))
    return path


@pytest.fixture(scope="module")
def clean(sizing_path, tmp_path_factory):
    elements = _sized(_copy(tmp_path_factory.mktemp("clean"), "project"), sizing_path)
    print(f"unpatched: CF {elements['CF']}, MF {elements['MF']}, MF2 {elements['MF2']}", flush=True)
    return elements


@pytest.mark.parametrize("patch, fails", [("feedback_two_units.patch", "spec:gain_30p"),
                                          ("replica_current_tenfold.patch", "spec:low_cutoff")])
def test_patch_says_what_signoff_must_fail(patch, fails):
    text = (FAULTS / patch).read_text()
    header = " ".join(text[:text.index("diff --git")].split())
    print(f"{patch}: {header}", flush=True)
    assert text.startswith("Deliberate test bug")
    assert f"signoff must fail {fails}." in header


def test_feedback_two_units_changes_cf_alone(clean, sizing_path, tmp_path):
    copy = _copy(tmp_path, "project")
    _plant(copy, "feedback_two_units.patch")
    patched = _sized(copy, sizing_path)
    changed = sorted(name for name in clean if clean[name] != patched[name])
    print(f"feedback_two_units.patch: changed {changed}; CF from {clean['CF']} to {patched['CF']}", flush=True)
    assert changed == ["CF"]
    assert clean["CF"]["units"] == 1
    assert patched["CF"] == clean["CF"] | {"units": 2}


def test_replica_current_tenfold_shortens_both_feeds(clean, sizing_path, tmp_path):
    copy = _copy(tmp_path, "project")
    _plant(copy, "replica_current_tenfold.patch")
    patched = _sized(copy, sizing_path)
    changed = sorted(name for name in clean if clean[name] != patched[name])
    print(f"replica_current_tenfold.patch: changed {changed}; MF from {clean['MF']} to {patched['MF']}, MF2 from "
          f"{clean['MF2']} to {patched['MF2']}", flush=True)
    assert changed == ["MF", "MF2"]

    # the header's factor was measured from 25 fingers in series
    for name in ("MF", "MF2"):
        assert clean[name]["series"] == 25
        assert patched[name] == clean[name] | {"series": 2}
