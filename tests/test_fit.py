from pathlib import Path

import numpy as np
import pytest

from model import fit, spice

CASES = Path(__file__).parent / "cases"


def band_line(band, vtune):
    """A made-up bank: 36 MHz a band, 200 MHz/V, band 0 the highest."""
    return 3.5e9 - 36e6 * band + 200e6 * (vtune - 0.6)


def points(temp=27.0):
    return [(band, temp, v, band_line(band, v)) for band in range(16) for v in (0.3, 0.6, 0.9)]


def test_choose_band_takes_the_nearest_centre():
    assert fit.choose_band(points(), 3.192e9, 27, 0.6) == 9
    assert fit.choose_band(points(), 3.5e9, 27, 0.6) == 0
    assert fit.choose_band(points(), 2.0e9, 27, 0.6) == 15


def test_band_points_take_the_nearest_temperature():
    rows = points(27.0) + [(b, -40.0, v, f + 20e6) for b, _, v, f in points()]
    vtune, frequency = fit.band_points(rows, 3, -30)
    assert np.allclose(frequency, [band_line(3, v) + 20e6 for v in (0.3, 0.6, 0.9)])


def test_fit_tuning_recovers_a_cubic_and_its_slope():
    vtune = np.linspace(0.3, 0.9, 6)
    frequency = 3.2e9 + 250e6 * (vtune - 0.6) - 80e6 * (vtune - 0.6) ** 2 + 30e6 * (vtune - 0.6) ** 3
    curve = fit.fit_tuning(vtune, frequency, 0.6)
    assert abs(curve["k1"] - 250e6) < 1
    assert abs(curve["k2"] + 80e6) < 1
    assert curve["fit_err_hz"] < 1
    assert abs(fit.kvco(curve, 0.8) - (250e6 - 2 * 80e6 * 0.2 + 3 * 30e6 * 0.04)) < 10
    assert abs(fit.tuning(curve, 0.45) - (3.2e9 - 37.5e6 - 1.8e6 - 0.10125e6)) < 10


def test_lock_vtune_solves_for_the_target_and_refuses_one_out_of_reach():
    curve = fit.fit_tuning(np.array([0.3, 0.6, 0.9]), np.array([3.14e9, 3.2e9, 3.26e9]), 0.6)
    assert abs(fit.lock_vtune(curve, 3.17e9, 0.1, 1.1) - 0.45) < 1e-9
    falling = fit.fit_tuning(np.array([0.3, 0.6, 0.9]), np.array([3.26e9, 3.2e9, 3.14e9]), 0.6)
    assert abs(fit.lock_vtune(falling, 3.17e9, 0.1, 1.1) - 0.75) < 1e-9
    with pytest.raises(ValueError):
        fit.lock_vtune(curve, 3.5e9, 0.1, 1.1)


def test_read_points_reads_the_bench_file(tmp_path):
    path = tmp_path / "vco_points.txt"
    path.write_text("# band temp vtune f_ghz\n3 27 0.3 3.1\n3 27 0.9 3.3\n")
    assert fit.read_points(path) == [(3, 27.0, 0.3, 3.1e9), (3, 27.0, 0.9, 3.3e9)]


@pytest.mark.parametrize("name", ["points_garbled.txt", "points_short_row.txt", "points_in_hz.txt", "missing.txt"])
def test_read_points_refuses_bad_files(name):
    with pytest.raises((ValueError, OSError)):
        fit.read_points(CASES / name)


def test_read_figures_takes_name_equals_number_lines():
    text = "noise\nfmin_ghz = 3.05\n  overlap_mhz = -12.5\nnot = a number\n"
    assert spice.read_figures(text) == {"fmin_ghz": 3.05, "overlap_mhz": -12.5}


def test_divider_delay_adds_both_benches_in_seconds():
    benches = {"div4": {"q_delay_ps": 35.0}, "div47": {"fdiv_delay_ps": 410.0, "count_errors": 0}}
    assert abs(fit.divider_delay(benches) - 445e-12) < 1e-18


@pytest.mark.parametrize("benches", [{"div4": {"q_delay_ps": 35.0}},
                                     {"div4": {"skew_ps": 5.0}, "div47": {"fdiv_delay_ps": 410.0}}])
def test_divider_delay_refuses_a_missing_figure(benches):
    with pytest.raises(RuntimeError):
        fit.divider_delay(benches)


def test_sweep_deck_uses_the_vco_bench_step_and_load():
    deck = fit.sweep_deck("h.spice", "n.spice", 7, [0.3, 0.6, 0.9], 1.2)
    assert "tran 6.25e-12 12n 0 6.25e-12" in deck
    assert "cskew clk 0 12f" in deck
    assert "ikick outn outp pulse(0 5m 0 10p 10p 40p 1)" in deck
    assert ".ic" not in deck


def test_lock_inside_the_window_of_a_curve_that_bends_back_beyond_it():
    # band 13 at ff: flat at the top of the window, so the cubic falls again beyond 0.96 V
    vtune = [0.30, 0.465, 0.63, 0.795, 0.96]
    frequency = [3.0954338e9, 3.1469265e9, 3.1927716e9, 3.2170620e9, 3.2199223e9]
    tuning = fit.fit_tuning(vtune, frequency, 0.63)
    with pytest.raises(ValueError):
        fit.lock_vtune(tuning, 3.2e9, 0.1, 1.16)
    v = fit.window_lock(tuning, 3.2e9, 1.26)
    assert 0.63 < v < 0.795
    assert fit.tuning(tuning, v) == pytest.approx(3.2e9, abs=1e3)


def test_lock_beyond_the_window_when_the_window_does_not_hold_it():
    tuning = fit.fit_tuning([0.3, 0.6, 0.9], [3.10e9, 3.16e9, 3.22e9], 0.6)
    v = fit.window_lock(tuning, 3.23e9, 1.2)
    assert 0.9 < v < 1.1
    with pytest.raises(ValueError):
        fit.window_lock(tuning, 3.40e9, 1.2)
