import shutil

import pytest

from model.bands import FIXTURE, read_fixture
from model.lock import ROOT, run_cases
from model.thresholds import read_fixture as read_thresholds

SETTINGS = {"icp": 100e-6, "r1": 9.5e3, "c1": 67e-12, "c2": 6.1e-12}


@pytest.fixture(scope="module")
def corners():
    return read_fixture(FIXTURE)


def close_case(folder, corners, rtl=ROOT / "rtl"):
    records = run_cases(folder, {"tt": {**corners["tt"], "start_ns": 30.0, "wide_ns": read_thresholds()["tt"]}}, SETTINGS, cases=["close_order"], rtl=rtl)
    return {check["check"] for check in records[0]["checks"] if not check["passed"]}


def patched_rtl(folder, old, new):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "snapspread_ctrl.sv"
    text = top.read_text()
    assert text.count(old) == 1
    top.write_text(text.replace(old, new))
    return rtl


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
