from pathlib import Path

import numpy as np
import pytest

from model import measure, ssc
from model.loop import Loop, step_response

TOP = 2**24 - 1
BOTTOM = 16273900
STEP = 242
PERIOD = 4160
T_REF = 7.5e-9
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return ssc.build_profile(tmp_path_factory.mktemp("profile"))


@pytest.fixture(scope="module")
def running(program):
    return ssc.run_profile(program, 3 * PERIOD, request=4)


def default_loop():
    return Loop(icp=100e-6, r1=9.42e3, c1=67.1e-12, c2=7.1e-12, kvco=250e6, n=24, tref=T_REF)


def triangle(depth, rate, phase=0.1, top=3.2e9, length=100e-6, ripple=2e6):
    times = np.arange(0, length, T_REF)
    shape = 2 * np.abs((times * rate + phase) % 1 - 0.5)
    noise = np.random.default_rng(5).standard_normal(len(times))
    return times, top * (1 - depth / 100 * (1 - shape)) + ripple * (np.sin(2 * np.pi * 40e6 * times) + 0.5 * noise)


# profile in Icarus

def test_reset_holds_spread_off_at_the_top(running):
    assert running["reset"] == (0, TOP, 2)


def test_profile_spans_the_depth(running):
    frac = running["frac"][running["spread"] == 1]
    assert frac.min() == BOTTOM and frac.max() == TOP
    assert abs(BOTTOM / 2**24 - 0.97) < 1e-7
    # every step is 242 LSB but the last one into each turn, which is 197
    steps = np.abs(np.diff(running["frac"][3:].astype(int)))
    assert set(steps) == {STEP, 197}


def test_profile_period_is_32_khz(running):
    tops = np.nonzero((running["frac"] == TOP) & (running["spread"] == 1))[0]
    assert set(np.diff(tops)) == {PERIOD}
    bottoms = np.nonzero(running["frac"] == BOTTOM)[0]
    assert set(np.diff(bottoms)) == {PERIOD}
    assert 31.7e3 < 1 / (PERIOD * T_REF) < 32.3e3


def test_mash_follows_the_profile(running):
    p = 4 + running["p"]
    one_period = slice(10, 10 + PERIOD)
    assert abs(p[one_period].mean() - 5.985) < 1e-3
    assert set(p[running["spread"] == 0]) == {6}


def test_spread_switches_only_at_the_top(program):
    # the request drops on the way up and rises again well after the triangle has ended
    run = ssc.run_profile(program, 3 * PERIOD, request=4, release=3000)
    switches = np.nonzero(np.diff(run["spread"]))[0] + 1
    assert len(switches) == 2
    assert all(run["frac"][index - 1] == TOP for index in switches)
    off = run["spread"][switches[1]:] == 0
    assert np.all(off) and np.all(run["frac"][switches[1]:] == TOP)
    assert list(switches) == [4, 4 + PERIOD]


def test_request_waits_while_off(program):
    run = ssc.run_profile(program, 600, request=500)
    assert np.all(run["spread"][:500] == 0) and np.all(run["frac"][:500] == TOP)
    assert run["spread"][500] == 1 and run["frac"][500] == TOP - STEP


# depth and rate

@pytest.mark.parametrize("depth, rate", [(0.5, 32e3), (0.45, 31e3), (0.55, 33e3)])
def test_depth_and_rate_read_back_a_known_triangle(depth, rate):
    found_depth, found_rate = ssc.depth_and_rate(*triangle(depth, rate))
    assert abs(found_depth / depth - 1) < 0.01
    assert abs(found_rate / rate - 1) < 0.01


def test_depth_and_rate_catch_a_factor_of_two():
    depth, rate = ssc.depth_and_rate(*triangle(1.0, 64e3))
    assert abs(depth / 1.0 - 1) < 0.01 and abs(rate / 64e3 - 1) < 0.01
    depth, rate = ssc.depth_and_rate(*triangle(0.25, 16e3, length=200e-6))
    assert abs(depth / 0.25 - 1) < 0.01 and abs(rate / 16e3 - 1) < 0.01


def test_up_spread_reads_the_same_depth():
    times, frequency = triangle(0.5, 32e3)
    mirrored = 2 * frequency.max() - frequency
    depth, rate = ssc.depth_and_rate(times, mirrored)
    assert abs(depth / 0.5 - 1) < 0.01 and abs(rate / 32e3 - 1) < 0.01


@pytest.mark.parametrize("length", [40e-6, 1e-6])
def test_depth_and_rate_refuse_a_short_record(length):
    with pytest.raises(measure.MeasureError):
        ssc.depth_and_rate(*triangle(0.5, 32e3, length=length))


def test_depth_and_rate_refuse_garbled_input():
    times, frequency = triangle(0.5, 32e3)
    broken = frequency.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        ssc.depth_and_rate(times, broken)
    with pytest.raises(measure.MeasureError):
        ssc.depth_and_rate(times[::-1], frequency)
    with pytest.raises(measure.MeasureError):
        ssc.depth_and_rate(times, np.full(len(times), 3.2e9))


@pytest.mark.parametrize("name", ["profile_unknown_bits.txt", "profile_short.txt", "profile_no_reset.txt",
                                  "profile_wrong_width.txt"])
def test_garbled_profile_output_fails(name):
    with pytest.raises(measure.MeasureError):
        ssc.parse_profile((CASES / name).read_text(), 4)


def test_missing_source_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ssc.build_profile(tmp_path, [tmp_path / "absent.sv"])


# loop model with a varying divide

def test_track_holds_lock_and_follows_a_phase_step():
    loop = default_loop()
    divider, reference, _ = ssc.track(loop, np.full(60, 24))
    assert np.max(np.abs(divider[:50] - reference[:50])) < 1e-15
    step = 200e-12
    divider, reference, _ = ssc.track(loop, np.full(60, 24), reference_start=T_REF + step)
    found = divider[:40] - reference[:40]
    assert np.max(np.abs(found - step_response(loop, "phase", step, 40))) < 0.005 * step
    assert abs(found[-1]) < 0.9 * abs(found[0])


def test_track_settles_at_the_mean_divide():
    loop = default_loop()
    _, _, vtune = ssc.track(loop, np.full(1200, 23.88))
    frequency = loop.n / loop.tref + loop.kvco * vtune
    assert abs(frequency[-100:].mean() / (23.88 / T_REF) - 1) < 1e-5


def test_spread_on_the_model_meets_its_rows(tmp_path):
    figures = ssc.spread({"folder": tmp_path}, {"vtune": 0.6}, default_loop(), {"count_errors": 0})
    assert 0.495 < figures["ssc_depth_pct"] < 0.505
    assert 31.9 < figures["ssc_rate_khz"] < 32.2
    assert figures["ssc_vtune_low_v"] < 0.6 < figures["ssc_vtune_high_v"]
    assert (tmp_path / "ssc" / "ssc_frequency.txt").is_file()


def test_divider_count_errors_fail_the_depth(tmp_path):
    figures = ssc.spread({"folder": tmp_path}, {"vtune": 0.6}, default_loop(), {"count_errors": 2})
    assert figures["ssc_depth_pct"] == 0 and figures["ssc_divider_errors"] == 2
    with pytest.raises(measure.MeasureError):
        ssc.spread({"folder": tmp_path}, {"vtune": 0.6}, default_loop(), {})
