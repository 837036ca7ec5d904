# Parallel runs of the sizers

import concurrent.futures
import os

import pytest

from kimta import characterise, opamp, sizer, spice


class Recorder(concurrent.futures.ThreadPoolExecutor):
    """A thread pool that notes the worker count it was asked for."""
    asked = []

    def __init__(self, max_workers=None, **options):
        Recorder.asked.append(max_workers)
        super().__init__(max_workers=max_workers, **options)


@pytest.fixture
def two_cores(monkeypatch):
    Recorder.asked = []
    monkeypatch.setattr(spice, "cores", lambda: 2)
    return Recorder.asked


def test_run_decks_never_exceed_the_cores(two_cores, monkeypatch):
    monkeypatch.setattr(sizer, "ThreadPoolExecutor", Recorder)
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout=300: {"deck": deck})
    jobs = {corner: (f"* {corner}", f"/nonexistent/{corner}") for corner in characterise.CORNERS}
    found = sizer.run_decks({"devices": {}}, jobs, "test")
    print(f"{len(jobs)} decks on {two_cores} workers")
    assert two_cores == [2]
    assert found == {corner: {"deck": f"* {corner}"} for corner in characterise.CORNERS}


def test_noise_runs_never_exceed_the_cores(two_cores, monkeypatch):
    monkeypatch.setattr(opamp, "ThreadPoolExecutor", Recorder)
    monkeypatch.setattr(opamp, "device_noise", lambda mos, point, corner, folder: 1e-7)

    class Device:
        fingers = 1

    sizing = {"devices": {"M1": {"fingers": 4}, "M3": {"fingers": 2}},
              "points": {corner: {"M1": {}, "M3": {}} for corner in sizer.LIMIT_CORNERS},
              "predicted": {corner: {"gm3_over_gm1": 0.5} for corner in sizer.LIMIT_CORNERS}}
    loaded = type("Loaded", (), {"devices": {"M1": Device(), "M3": Device()}})()
    opamp.predict_noise(sizing, loaded, "/nonexistent")
    print(f"noise runs on {two_cores} workers")
    assert two_cores == [2]
    assert all(sizing["predicted"][corner]["noise_1k_nv"] > 0 for corner in sizer.LIMIT_CORNERS)


def test_one_core_gives_one_worker(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "cores", lambda: 1)
    plan = []
    monkeypatch.setattr(characterise, "ProcessPoolExecutor", lambda max_workers: plan.append(max_workers)
                        or concurrent.futures.ThreadPoolExecutor(max_workers=max_workers))
    monkeypatch.setattr(characterise, "_one", lambda item, out, work: f"{out}/{item[0]}.{item[1].name}")
    characterise.characterise(tmp_path / "gmid", tmp_path / "work", devices=("nfet_01v8",), corners=("tt", "ss_hot"))
    assert plan == [1]


def test_cores_reads_the_affinity():
    assert spice.cores() == len(os.sched_getaffinity(0))
