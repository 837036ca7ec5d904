# Planted sizing faults

import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT


def _sized_copy(tmp_path, patch=None):
    """Size the op-amp in a copy of the project, with a planted patch if given."""
    copy = tmp_path / "project"
    copy.mkdir()
    for folder in ("kimta", "designs"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "opamp.limits.toml", copy / "signoff")
    (copy / "data").symlink_to(ROOT / "data")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True,
                       capture_output=True)
    result = subprocess.run([sys.executable, "-m", "kimta.cli", "size", "opamp", "--out", "build"], cwd=copy,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads((copy / "build" / "opamp" / "sizing.json").read_text())


def _sizes(sizing):
    devices = {name: (item["w"], item["l"], item["fingers"], item["series"]) for name, item in sizing["devices"].items()}
    capacitors = {name: (item["w"], item["l"]) for name, item in sizing["capacitors"].items()}
    return {**devices, **capacitors}


@pytest.mark.parametrize("patch, device", [("tail_quarter.patch", "M5"), ("cc_quarter.patch", "Cc")])
def test_patched_sizing_differs_in_one_device(sized, tmp_path, patch, device):
    clean = _sizes(sized[0])
    patched = _sizes(_sized_copy(tmp_path, patch))
    changed = sorted(name for name in clean if clean[name] != patched[name])
    print(f"{patch}: {device} from {clean[device]} to {patched[device]}")
    assert changed == [device]
    if device == "M5":
        assert patched["M5"][2] * 4 == clean["M5"][2]
    else:
        assert patched["Cc"][0] * patched["Cc"][1] == pytest.approx(clean["Cc"][0] * clean["Cc"][1] / 4)


@pytest.mark.parametrize("patch", sorted(path.name for path in (ROOT / "tests" / "faults").glob("*.patch")))
def test_fault_patch_applies_and_says_so(patch):
    path = ROOT / "tests" / "faults" / patch
    assert path.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    print(f"{patch}: {result.stdout.strip()}")
    assert result.returncode == 0, result.stdout + result.stderr
