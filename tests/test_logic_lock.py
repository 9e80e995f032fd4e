import os
import shutil
import subprocess
import sys

import pytest

from model.bands import FIXTURE, read_fixture
from model.lock import ROOT, lock_time, run_cases
from model.loop import Loop
from model.plant import F_REF, Bands, Plant, expected_bands
from model.thresholds import read_fixture as read_thresholds

LOOP = Loop(icp=100e-6, r1=9.5e3, c1=67e-12, c2=6.1e-12, kvco=2.2e8, n=24, tref=1 / F_REF)
SETTINGS = {"icp": LOOP.icp, "r1": LOOP.r1, "c1": LOOP.c1, "c2": LOOP.c2}


@pytest.fixture(scope="module")
def corners():
    return read_fixture(FIXTURE)


def fitted(entry, scale=1.0):
    return {"points": [(b, t, v, f * scale) for b, t, v, f in entry["points"]], "temp": entry["temp"]}


def test_lock_time_on_the_fixture(tmp_path, corners):
    entry = corners["tt"]
    figures = lock_time({"vdd": entry["vdd"], "folder": tmp_path, "name": "tt"}, fitted(entry), LOOP, start_ns=30.0)
    plant = Plant(Bands(entry["points"], entry["temp"]), LOOP, entry["vdd"], wide_ns=read_thresholds()["tt"])
    assert figures["lock_locked"] == 1
    # 2 us start, about 9 us of search, then acquisition and a 1.9 us lock gate
    assert 11.0 < figures["lock_us"] < 40.0
    assert 10.5 < figures["lock_search_us"] < 12.0
    assert figures["lock_band"] in expected_bands(plant)


def test_lock_time_without_a_band(tmp_path, corners):
    entry = corners["tt"]
    figures = lock_time({"vdd": entry["vdd"], "folder": tmp_path, "name": "tt"}, fitted(entry, 1.10), LOOP, start_ns=30.0)
    assert figures["lock_locked"] == 0 and figures["lock_us"] > 40.0


def test_lock_time_needs_every_band(tmp_path, corners):
    entry = corners["tt"]
    partial = {"points": [point for point in entry["points"] if point[0] < 12], "temp": entry["temp"]}
    with pytest.raises(RuntimeError):
        lock_time({"vdd": entry["vdd"], "folder": tmp_path, "name": "tt"}, partial, LOOP, start_ns=30.0)


def reset_case(folder, corners, rtl):
    records = run_cases(folder, {"tt": {**corners["tt"], "start_ns": 30.0, "wide_ns": read_thresholds()["tt"]}}, SETTINGS,
                        cases=["reset_from_unknown"], rtl=rtl)
    return [check for check in records[0]["checks"] if not check["passed"]]


def test_reset_test_passes_the_rtl(tmp_path, corners):
    assert reset_case(tmp_path, corners, ROOT / "rtl") == []


# a flop left out of the reset must show as an unknown output
def patched_rtl(folder, old, new):
    """A copy of the RTL with one line of the sequencer replaced."""
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "snapspread_ctrl.sv"
    text = top.read_text()
    assert text.count(old) == 1
    top.write_text(text.replace(old, new))
    return rtl


def test_reset_test_catches_an_unreset_flop(tmp_path, corners):
    rtl = patched_rtl(tmp_path, "            cal_fail <= 1'b0;\n", "")
    failed = reset_case(tmp_path / "run", corners, rtl)
    assert any("cal_fail" in check["check"] or "cal_fail" in check["detail"] for check in failed)


def restart_case(folder, corners, rtl):
    records = run_cases(folder, {"tt": {**corners["tt"], "start_ns": 30.0, "wide_ns": read_thresholds()["tt"]}}, SETTINGS,
                        cases=["restart_in_start"], rtl=rtl)
    return {check["check"] for check in records[0]["checks"] if not check["passed"]}


def test_restart_in_start_passes_the_rtl(tmp_path, corners):
    assert restart_case(tmp_path, corners, ROOT / "rtl") == set()


# a restart that cuts START short searches on a dead divider and must fail the case
def test_restart_case_catches_an_early_search(tmp_path, corners):
    rtl = patched_rtl(tmp_path, "if (restart && state != START) begin", "if (restart) begin")
    failed = restart_case(tmp_path / "run", corners, rtl)
    assert {"search after the start count", "no calibration failure"} <= failed


def test_missing_rtl_fails(tmp_path, corners):
    with pytest.raises(RuntimeError):
        run_cases(tmp_path, {"tt": {**corners["tt"], "start_ns": 30.0, "wide_ns": read_thresholds()["tt"]}}, SETTINGS,
                  cases=["reset_from_unknown"], rtl=tmp_path / "empty")


def test_bench_without_its_fixture_fails(tmp_path):
    for folder in ("benches", "model", "rtl", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# closing the loop
def close_case(folder, corners, rtl=ROOT / "rtl"):
    records = run_cases(folder, {"tt": {**corners["tt"], "start_ns": 30.0, "wide_ns": read_thresholds()["tt"]}}, SETTINGS,
                        cases=["close_order"], rtl=rtl)
    return {check["check"] for check in records[0]["checks"] if not check["passed"]}


def test_close_order_passes_the_rtl(tmp_path, corners):
    assert close_case(tmp_path, corners) == set()


def test_close_order_catches_a_release_on_the_rising_edge(tmp_path, corners):
    rtl = patched_rtl(tmp_path, "always_ff @(negedge clk_ref or negedge ref_rst_n) begin\n        if (!ref_rst_n)\n            pfd_clr",
                      "always_ff @(posedge clk_ref or negedge ref_rst_n) begin\n        if (!ref_rst_n)\n            pfd_clr")
    failed = close_case(tmp_path / "run", corners, rtl)
    assert "first close: clear released on a falling clk_ref edge" in failed


def test_close_order_catches_a_release_ahead_of_the_pump(tmp_path, corners):
    rtl = patched_rtl(tmp_path, "pfd_clr <= !closing || !cp_en || preset;", "pfd_clr <= !closing;")
    failed = close_case(tmp_path / "run", corners, rtl)
    assert "first close: clear released half a period after the pump is enabled" in failed


def test_close_order_catches_a_close_without_alignment(tmp_path, corners):
    rtl = patched_rtl(tmp_path, "assign closing      = align_req && aligned;", "assign closing      = align_req;")
    failed = close_case(tmp_path / "run", corners, rtl)
    assert any(check.endswith("FDIV aligned to REF") for check in failed)


def test_plant_detector_ignores_every_edge_while_clear():
    from model.loop import Loop
    from model.plant import F_REF, Bands, Plant
    points = [(band, 27.0, v, 3.2e9 + (8 - band) * 36e6 + (v - 0.6) * 2e8) for band in range(16) for v in (0.3, 0.9)]
    loop = Loop(icp=100e-6, r1=9.5e3, c1=67e-12, c2=6.1e-12, kvco=2e8, n=24, tref=1 / F_REF)
    plant = Plant(Bands(points, 27.0), loop, 1.2, start_ns=0.0, wide_ns=2.0)
    plant.set_clear(True)
    plant.reference_edge(1e-9)
    plant.divider_edge(2e-9)
    assert plant.errors == [] and not plant.up and not plant.down
    plant.divider_edge(3e-9)
    plant.set_clear(False)
    plant.reference_edge(4e-9)
    plant.divider_edge(5.5e-9)
    assert plant.errors == [(5.5e-9, pytest.approx(1.5e-9))]
    # DN set first, then the clear drops it
    plant.divider_edge(6e-9)
    plant.set_clear(True)
    assert not plant.down and not plant.wide
