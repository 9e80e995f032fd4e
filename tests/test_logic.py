import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.bands import FIXTURE, read_fixture, write_fixture
from model.loop import Loop, step_response
from model.plant import (F_REF, Bands, Duty, Plant, duty_reference, expected_bands,
                         spread_depth)
from model.thresholds import read_fixture as read_thresholds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOOP = Loop(icp=100e-6, r1=9.5e3, c1=67e-12, c2=6.1e-12, kvco=2e8, n=24, tref=1 / F_REF)
WIDE_NS = read_thresholds()


# 16 bands 36 MHz apart, 120 MHz over 0.3 to 0.9 V, band 8 at 3.200 GHz in mid-window
def even_points(shift=0.0):
    points = []
    for band in range(16):
        centre = 3.2e9 + (8 - band) * 36e6 + shift
        points += [(band, 27.0, 0.3, centre - 60e6), (band, 27.0, 0.9, centre + 60e6)]
    return points


def open_plant(band=8, shift=0.0):
    plant = Plant(Bands(even_points(shift), 27.0), LOOP, 1.2, start_ns=0.0, wide_ns=WIDE_NS["tt"])
    plant.set_controls(True, False, True, band)
    return plant


def closed_run(plant, cycles):
    reference = plant.time + plant.ref_period
    while len(plant.errors) < cycles:
        edge = plant.advance(reference)
        if edge is None:
            plant.reference_edge(reference)
            reference += plant.ref_period
        else:
            plant.divider_edge(edge)
    return np.array([error for _, error in plant.errors[:cycles]])


def test_bands_interpolate():
    bands = Bands(even_points(), 27.0)
    assert bands.frequency(8, 0.6) == pytest.approx(3.2e9)
    assert bands.frequency(7, 0.45) == pytest.approx(3.236e9 - 30e6)
    assert bands.frequency(8, 1.0) == pytest.approx(3.28e9)
    assert bands.gain(8, 0.6) == pytest.approx(2e8)


def test_bands_pick_the_corner_temperature():
    points = even_points() + [(8, 125.0, 0.3, 3.0e9), (8, 125.0, 0.9, 3.1e9)]
    assert Bands(points, 27.0).frequency(8, 0.6) == pytest.approx(3.2e9)
    assert Bands(points, 125.0).frequency(8, 0.6) == pytest.approx(3.05e9)


def test_bands_need_every_band():
    with pytest.raises(ValueError):
        Bands([point for point in even_points() if point[0] != 3], 27.0)
    with pytest.raises(ValueError):
        Bands([point for point in even_points() if point[2] != 0.9], 27.0)


def test_open_loop_divides_by_24():
    plant = open_plant(band=7)
    edges = [plant.advance(1.0) for _ in range(4)]
    assert np.diff(edges) == pytest.approx(24 / 3.236e9, rel=1e-9)
    plant.set_modulus(3)
    assert plant.advance(1.0) - edges[-1] == pytest.approx(28 / 3.236e9, rel=1e-9)


def test_stopped_and_forced_divider():
    plant = open_plant()
    plant.set_controls(False, False, True, 8)
    assert plant.advance(1e-6) is None
    plant.fdiv_override = 2.0
    first = plant.advance(1.0)
    assert plant.advance(1.0) - first == pytest.approx(1 / (2 * F_REF))


def test_vco_waits_for_its_start():
    plant = Plant(Bands(even_points(), 27.0), LOOP, 1.2, start_ns=100.0, wide_ns=WIDE_NS["tt"])
    plant.set_controls(True, False, True, 8)
    assert plant.advance(100e-9) is None
    assert plant.advance(1.0) == pytest.approx(100e-9 + 24 / 3.2e9)


# the plant's settle after a frequency step agrees with the loop model's own
def test_closed_loop_matches_loop_model():
    shift = -3.2e6
    plant = open_plant(shift=shift)
    plant.set_controls(True, True, False, 8)
    errors = closed_run(plant, 300)
    model = step_response(LOOP, "frequency", 3.2e9 / (3.2e9 + shift) - 1, 300, steps_per_cycle=200)
    assert errors[5] > 0
    assert np.max(np.abs(errors - model)) < 0.05 * np.max(np.abs(model))
    assert abs(errors[-1]) < 0.05 * np.max(np.abs(errors))


def test_phase_error_sign_and_width_flag():
    plant = open_plant()
    plant.reference_edge(1e-9)
    plant.divider_edge(4e-9)
    assert plant.errors[-1][1] == pytest.approx(3e-9) and plant.wide
    plant.divider_edge(10e-9)
    plant.reference_edge(11e-9)
    assert plant.errors[-1][1] == pytest.approx(-1e-9) and not plant.wide
    plant.reference_edge(20e-9)
    plant.watch(23e-9)
    assert plant.wide


# a high duty sets D, CHOP inverts it, and inside the offset's window both states read alike
@pytest.mark.parametrize("duty_in, expected", [(50.5, (1, 0)), (49.5, (0, 1)), (50.2, (1, 1))])
def test_comparator_offset_and_chop(duty_in, expected):
    duty = Duty(duty_in=duty_in, offset=0.3)
    duty.follow(0.0, 64)
    assert (duty.decide(0), duty.decide(1)) == expected


def test_detector_settles_with_its_time_constant():
    duty = Duty(duty_in=45.0, tau=10e-9)
    duty.follow(0.0, 64)
    duty.follow(10e-9, 114)
    assert duty.seen == pytest.approx(50 - 5 * np.exp(-1))


# With CHOP inverted after each decision the offset changes sign between decisions, so the code
# ends within the offset of the balance at 113.5 instead of on it.
@pytest.mark.parametrize("offset, code", [(0.0, 113), (0.3, 110), (-0.3, 116)])
def test_duty_search_known_codes(offset, code):
    assert duty_reference(Duty(duty_in=45.05, offset=offset)) == code


@pytest.mark.parametrize("duty_in", [45.0, 47.33, 50.0, 52.71, 55.0])
@pytest.mark.parametrize("offset", [0.17, -0.34, 0.51])
def test_duty_search_ends_within_the_offset(duty_in, offset):
    duty = Duty(duty_in=duty_in, offset=offset)
    assert abs(duty.duty(duty_reference(duty)) - 50) <= abs(offset) + duty.step + 1e-9


def test_duty_search_ends_at_the_code_limit():
    assert duty_reference(Duty(duty_in=40.0)) == 127
    assert duty_reference(Duty(duty_in=60.0)) == 0


def test_expected_bands():
    plant = open_plant()
    assert expected_bands(plant) == {8}
    plant = open_plant(shift=-6e6)
    assert expected_bands(plant) == {8}
    assert expected_bands(open_plant(shift=-26e6)) == {7, 8}
    assert 6 in expected_bands(open_plant(), ratio=1.02)


def triangle_periods(depth, cycles=8320):
    periods, time = [], 0.0
    for cycle in range(cycles):
        position = (cycle % 4160) / 2080
        fall = position if position <= 1 else 2 - position
        frequency = 3.2e9 * (1 - depth / 100 * fall)
        time += 24 / frequency
        periods.append((time, 24.0))
    return periods


def test_spread_depth_known_triangle():
    assert spread_depth(triangle_periods(0.5)) == pytest.approx(0.5, abs=0.03)
    assert spread_depth(triangle_periods(1.0)) == pytest.approx(1.0, abs=0.06)
    assert spread_depth(triangle_periods(0.0)) == pytest.approx(0.0)
    assert spread_depth(triangle_periods(0.5)[:300]) is None


def test_fixture_reads_three_corners():
    corners = read_fixture(FIXTURE)
    assert sorted(corners) == ["ff", "ss", "tt"]
    assert corners["ss"]["vdd"] == pytest.approx(1.14) and corners["ff"]["temp"] == pytest.approx(-40)
    for entry in corners.values():
        bands = Bands(entry["points"], entry["temp"])
        assert 2.5e9 < bands.frequency(8, entry["vdd"] / 2) < 4e9


def test_fixture_round_trip(tmp_path):
    sources = {}
    for corner in ("tt", "ss", "ff"):
        sources[corner] = tmp_path / f"{corner}.txt"
        lines = ["# band temp vtune f_ghz"] + [f"{b} {t} {v} {f / 1e9}" for b, t, v, f in even_points()]
        sources[corner].write_text("\n".join(lines) + "\n")
    written = tmp_path / "bands.csv"
    assert write_fixture(sources, written) == 96
    corners = read_fixture(written)
    assert corners["tt"]["points"][1] == (0, 27.0, 0.9, pytest.approx(3.548e9))
    assert corners["ff"]["vdd"] == pytest.approx(1.26)


@pytest.mark.parametrize("name", ["vco_bands_garbled.csv", "vco_bands_no_first_line.csv",
                                  "vco_bands_tt_only.csv", "absent.csv"])
def test_bad_fixture_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_fixture(CASES / name)


def test_missing_points_fail(tmp_path):
    sources = {corner: tmp_path / f"{corner}.txt" for corner in ("tt", "ss", "ff")}
    with pytest.raises(FileNotFoundError):
        write_fixture(sources, tmp_path / "bands.csv")
    for path in sources.values():
        path.write_text("0 27 0.3 3.4\n0 27 0.9 garbled\n")
    with pytest.raises(ValueError):
        write_fixture(sources, tmp_path / "bands.csv")


def test_fault_patch_applies(tmp_path):
    if shutil.which("patch") is None:
        raise RuntimeError("patch is needed to check the planted faults")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = (ROOT / "tests" / "faults" / "search_sign.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1"], input=patch, cwd=tmp_path, check=True, capture_output=True, text=True)
    assert "faster = error < 0" in (tmp_path / "rtl" / "band_search.sv").read_text()
