import math
from pathlib import Path

import numpy as np
import pytest

from model import spur
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
T_REF = 7.5e-9


def uneven_time(periods, seed=1):
    # ngspice steps finely at the edges and coarsely between them
    steps = np.random.default_rng(seed).uniform(2e-12, 40e-12, int(periods * T_REF / 10e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods * T_REF]


def bench_figures(**changes):
    figures = {"icp_ua": 100.0, "r1_kohm": 9.4, "c1_pf": 67.0, "c2_pf": 6.1,
               "dz_qp10_fc": 1.1, "dz_qm10_fc": -0.9,
               "q0_fc_low": 2.0, "q0_fc_mid": 0.1, "q0_fc_high": -2.0,
               "icp_up_ua_0v3": 104.0, "icp_dn_ua_0v3": 96.0,
               "icp_up_ua_0v6": 100.0, "icp_dn_ua_0v6": 100.0,
               "icp_up_ua_top": 96.0, "icp_dn_ua_top": 84.0}
    figures.update(changes)
    return figures


# fundamental

def test_fundamental_of_a_sinusoid_on_uneven_steps():
    time = uneven_time(2.3)
    value = 0.6 + 150e-6 * np.sin(2 * math.pi * time / T_REF + 0.7) + 80e-6 * np.sin(4 * math.pi * time / T_REF)
    assert spur.fundamental(time, value, T_REF) == pytest.approx(150e-6, rel=0.01)


def test_fundamental_ignores_a_drift_across_the_period():
    time = uneven_time(2)
    value = 0.6 + 100e-6 * np.cos(2 * math.pi * time / T_REF) + 200e-6 * time / T_REF
    assert spur.fundamental(time, value, T_REF) == pytest.approx(100e-6, rel=0.01)


def test_fundamental_of_a_pulse_train():
    # pulses of 1 mV for a tenth of the period: 2/pi * 1 mV * sin(pi/10)
    time = np.linspace(0, 2 * T_REF, 20001)
    value = np.where((time % T_REF) < 0.1 * T_REF, 1e-3, 0.0)
    expected = 2 / math.pi * 1e-3 * math.sin(math.pi / 10)
    assert spur.fundamental(time, value, T_REF) == pytest.approx(expected, rel=0.01)


def test_fundamental_refuses_short_or_garbled_input():
    time = np.linspace(0, 0.8 * T_REF, 100)
    with pytest.raises(spur.SpurError):
        spur.fundamental(time, np.zeros_like(time), T_REF)
    time = np.linspace(0, 2 * T_REF, 100)
    value = np.zeros_like(time)
    value[40] = np.nan
    with pytest.raises(spur.SpurError):
        spur.fundamental(time, value, T_REF)
    with pytest.raises(spur.SpurError):
        spur.fundamental(time[::-1], np.zeros_like(time), T_REF)
    with pytest.raises(spur.SpurError):
        spur.fundamental(time, np.zeros(99), T_REF)


# dBc

def test_spur_of_a_known_sideband():
    # 250 MHz/V and 200 uV: beta = 3.75e-4, sideband 1.875e-4
    assert spur.spur_dbc(250e6, 200e-6, 133.33e6) == pytest.approx(-74.54, abs=0.01)


def test_twice_the_gain_raises_the_spur_by_six_db():
    assert spur.spur_dbc(500e6, 100e-6) - spur.spur_dbc(250e6, 100e-6) == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(250e6, 200e-6) - spur.spur_dbc(250e6, 100e-6) == pytest.approx(6.02, abs=0.01)


def test_spur_refuses_no_ripple():
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(250e6, 0.0)
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(0.0, 100e-6)


def test_worst_of_three_in_both_orders():
    spurs = {"low": -70.0, "mid": -80.0, "high": -90.0}
    assert spur.worst(spurs) == ("low", -70.0)
    assert spur.worst(dict(reversed(list(spurs.items())))) == ("low", -70.0)
    assert spur.worst({"low": -90.0, "mid": -80.0, "high": -70.0}) == ("high", -70.0)
    with pytest.raises(spur.SpurError):
        spur.worst({})


# nulling

def test_net_up_charge_needs_an_earlier_div_edge():
    assert spur.null_offset(2e-15, 100e-6) == pytest.approx(-20e-12, abs=1e-15)
    assert spur.null_offset(-1e-15, 100e-6) == pytest.approx(10e-12, abs=1e-15)


def test_null_offset_refuses_a_slope_of_the_wrong_sign():
    with pytest.raises(spur.SpurError):
        spur.null_offset(1e-15, -100e-6)
    with pytest.raises(spur.SpurError):
        spur.null_offset(1e-15, 0.0)


def test_charge_slopes_follow_the_dead_zone_runs_and_the_static_current():
    slopes = spur.charge_slopes(bench_figures())
    # (1.1 + 0.9) fC over 20 ps at 100 uA, then scaled by 100, 100 and 90 uA
    assert slopes["mid"] == pytest.approx(100e-6)
    assert slopes["low"] == pytest.approx(100e-6)
    assert slopes["high"] == pytest.approx(90e-6)


def test_charge_slopes_refuse_a_missing_or_reversed_bench():
    figures = bench_figures()
    del figures["q0_fc_high"]
    with pytest.raises(spur.SpurError):
        spur.charge_slopes(figures)
    with pytest.raises(spur.SpurError):
        spur.charge_slopes(bench_figures(dz_qp10_fc=-0.9, dz_qm10_fc=1.1))


# waveforms

def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        spur.vtune_wave(tmp_path, "mid")


def test_a_garbled_waveform_fails(tmp_path):
    for case in ("spur_vt_garbled.txt", "spur_vt_no_column.txt"):
        (tmp_path / "spur_vt_low.txt").write_text((CASES / case).read_text())
        with pytest.raises(MeasureError):
            spur.vtune_wave(tmp_path, "low")


def test_a_waveform_shorter_than_a_period_fails(tmp_path):
    (tmp_path / "spur_vt_high.txt").write_text((CASES / "spur_vt_short.txt").read_text())
    with pytest.raises(spur.SpurError):
        spur.fundamental(*spur.vtune_wave(tmp_path, "high"), T_REF)


def test_nulled_deck_runs_each_point_at_its_own_offset(tmp_path):
    setup = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.14}
    deck = spur.nulled_deck(setup, {"low": -20e-12, "mid": 1e-12, "high": 30e-12})
    assert deck.count(".control") == 1
    runs = deck.split("alterparam vtic = ")[1:]
    assert [run.split()[0] for run in runs] == ["0.3", "0.57", "0.84"]
    assert [run.split("alterparam off = ")[1].split()[0] for run in runs] == ["-2.000000e-11", "1.000000e-12", "3.000000e-11"]
    assert all(f"wrdata spur_vt_{point}.txt v(vt)" in run for point, run in zip(spur.POINTS, runs))
