import math
from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"
T_REF = 7.5e-9


def sine(frequency, stop, points_per_cycle=100, phase=0.0):
    time = np.arange(0, stop, 1 / (frequency * points_per_cycle))
    return time, 0.6 + 0.6 * np.sin(2 * math.pi * frequency * time + phase)


# edges

def test_rising_crossings_of_a_sine_fall_on_whole_periods():
    time, value = sine(3.2e9, 5e-9)
    edges = measure.crossings(time, value, 0.6)
    period = 1 / 3.2e9
    assert len(edges) == 15
    assert np.allclose(np.diff(edges), period, atol=0.05e-12)
    assert abs(edges[0] - period) < 0.05e-12


def test_falling_crossings_lie_half_a_period_from_rising():
    time, value = sine(1e9, 4e-9)
    rise = measure.crossings(time, value, 0.6, "rise")
    fall = measure.crossings(time, value, 0.6, "fall")
    assert abs(fall[0] - 0.5e-9) < 1e-13
    assert abs(rise[0] - 1.0e-9) < 1e-13


def test_crossings_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_pulse_widths_measure_high_time_and_skip_a_cut_pulse():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(((time > 1e-9) & (time < 1.25e-9)) | ((time > 5e-9) & (time < 5.3e-9)) | (time > 9e-9), 1.2, 0.0)
    starts, widths = measure.pulse_widths(time, value, 0.6)
    assert np.allclose(starts, [1.0005e-9, 5.0005e-9], atol=1e-12)
    assert np.allclose(widths, [0.25e-9, 0.3e-9], atol=2e-12)
    starts, widths = measure.pulse_widths(time, 1.2 - value, 0.6)
    assert np.allclose(widths, [3.75e-9, 3.7e-9], atol=2e-12)


def test_pulse_widths_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths([0, 1e-9], [0, float("nan")], 0.6)


# counts

def test_counts_per_period_find_24_and_a_slip():
    vco = (np.arange(0, 1000) + 0.5) / 3.2e9
    fdiv = np.arange(0, 5) * T_REF
    assert list(measure.counts_per_period(fdiv, vco)) == [24, 24, 24, 24]
    halved = np.arange(0, 9) * T_REF / 2
    assert set(measure.counts_per_period(halved, vco)) == {12}
    slipped = np.array([0, T_REF, 2 * T_REF + 1 / 3.2e9, 3 * T_REF])
    assert list(measure.counts_per_period(slipped, vco)) == [24, 25, 23]


def test_counts_refuse_too_few_edges():
    with pytest.raises(measure.MeasureError):
        measure.counts_per_period([1e-9], [0.5e-9, 1.5e-9])


# phase errors

def test_phase_errors_keep_their_sign():
    reference = np.arange(10) * T_REF
    late_divider = reference + 30e-12
    errors = measure.phase_errors(reference, late_divider, 0, 10)
    assert np.allclose(errors, 30e-12, rtol=0, atol=1e-15)
    early_divider = reference - 30e-12
    assert np.allclose(measure.phase_errors(reference, early_divider, 0, 10), -30e-12, rtol=0, atol=1e-15)


def test_phase_errors_refuse_a_slipped_loop():
    reference = np.arange(10) * T_REF
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(reference, reference[::2], 0, 10)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(reference, reference, 0, 20)


def test_drift_is_the_slope_per_cycle():
    errors = 3e-12 + 0.7e-12 * np.arange(5)
    assert abs(measure.drift_per_cycle(errors) - 0.7e-12) < 1e-16
    assert abs(measure.drift_per_cycle(errors[::-1]) + 0.7e-12) < 1e-16


# waveform files

def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 0 1.2\n1e-9 0.6 0.6\n2e-9 1.2 0\n")
    wave = measure.read_wrdata(path, ["v(b)", "v(a)"])
    assert list(wave["v(a)"]) == [0, 0.6, 1.2]
    assert list(wave["v(b)"]) == [1.2, 0.6, 0]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_time_back.txt",
                                  "wrdata_short_row.txt", "wrdata_no_header.txt", "missing.txt"])
def test_wrdata_refuses_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["v(a)"])


def test_wrdata_refuses_a_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(b)"])


# window means

def test_window_mean_of_a_ramp_is_its_middle():
    time = np.linspace(0, 10e-9, 101)
    value = 0.2 + 0.05e9 * time
    assert abs(measure.window_mean(time, value, 2e-9, 6e-9) - 0.4) < 1e-9
    assert abs(measure.window_mean(time, -value, 2e-9, 6e-9) + 0.4) < 1e-9


def test_window_mean_refuses_an_empty_or_garbled_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 6e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 20e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time[:-1], 2e-9, 6e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, np.where(time > 3e-9, np.nan, 0.0), 2e-9, 6e-9)


# pump charge and its null

def test_window_charge_of_a_pulse_inside_a_ripple_of_whole_periods():
    time = np.linspace(0, 10e-9, 100001)
    ripple = 1e-3 * np.sin(2 * math.pi * 3.2e9 * time)
    pulse = np.where((time >= 2e-9) & (time < 2.05e-9), 100e-6, 0.0)
    period = 1 / 3.2e9
    charge = measure.window_charge(time, ripple + pulse, 1e-9, 1e-9 + 24 * period)
    assert charge == pytest.approx(5e-15, rel=0.01, abs=0)
    assert measure.window_charge(time, -pulse, 1e-9, 1e-9 + 24 * period) == pytest.approx(-5e-15, rel=0.01, abs=0)


def test_window_charge_interpolates_the_window_ends():
    time = np.array([0.0, 1e-9, 2e-9])
    assert measure.window_charge(time, np.array([1.0, 1.0, 1.0]), 0.25e-9, 1.5e-9) == pytest.approx(1.25e-9)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (-1e-9, 1e-9), (1e-9, 3e-9)])
def test_window_charge_refuses_a_window_outside_the_record(start, stop):
    time = np.linspace(0, 2e-9, 21)
    with pytest.raises(measure.MeasureError):
        measure.window_charge(time, np.zeros(21), start, stop)


def test_window_charge_refuses_a_garbled_current():
    time = np.linspace(0, 2e-9, 21)
    current = np.zeros(21)
    current[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.window_charge(time, current, 0.1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_charge(time, np.zeros(20), 0.1e-9, 1e-9)


# a pump of 122 uA a ps with its null 17 ps late
@pytest.mark.parametrize("offsets", [[-23e-12, 57e-12], [57e-12, -23e-12], [-23e-12, 10e-12, 57e-12]])
def test_charge_null_of_a_known_line_in_either_order(offsets):
    charges = [122e-6 * (offset - 17e-12) for offset in offsets]
    null, slope = measure.charge_null(offsets, charges)
    assert null == pytest.approx(17e-12, abs=0.01e-12)
    assert slope == pytest.approx(122e-6)


def test_charge_null_keeps_the_sign_of_the_slope():
    null, slope = measure.charge_null([-20e-12, 20e-12], [4e-15, -4e-15])
    assert null == pytest.approx(0.0, abs=1e-15) and slope == pytest.approx(-200e-6)


@pytest.mark.parametrize("offsets, charges", [
    ([10e-12], [1e-15]),
    ([10e-12, 10e-12], [1e-15, 2e-15]),
    ([0.0, 10e-12], [1e-15, 1e-15]),
    ([0.0, 10e-12], [1e-15, math.nan]),
    ([0.0, 10e-12, 20e-12], [1e-15, 2e-15]),
])
def test_charge_null_refuses_garbled_input(offsets, charges):
    with pytest.raises(measure.MeasureError):
        measure.charge_null(offsets, charges)


# spans and sampling

def test_high_spans_close_an_open_span_at_either_end():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time < 2e-9) | ((time > 4e-9) & (time < 6e-9)) | (time > 8e-9), 1.2, 0.0)
    starts, ends = measure.high_spans(time, value, 0.6)
    assert starts[0] == 0.0 and ends[-1] == 10e-9
    assert np.allclose(starts[1:], [4.005e-9, 8.005e-9], atol=0.01e-9)
    assert np.allclose(ends[:-1], [2.005e-9, 6.005e-9], atol=0.01e-9)


def test_sampled_edges_need_setup_and_hold_inside_one_span():
    spans = (np.array([3e-9]), np.array([9e-9]))
    edges = np.array([3.1e-9, 5e-9, 8.95e-9, 12e-9])
    assert list(measure.sampled_edges(spans, edges, 0.2e-9, 0.1e-9)) == [5e-9]
    assert len(measure.sampled_edges(spans, edges[[0, 3]], 0.2e-9, 0.1e-9)) == 0
    assert list(measure.sampled_edges(spans, edges[::-1], 0.2e-9, 0.1e-9)) == [5e-9]
