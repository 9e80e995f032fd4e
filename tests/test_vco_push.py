import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import measure

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "vco_push.py"
spec = importlib.util.spec_from_file_location("vco_push_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

F_START = 3.2e9
SAMPLE = 4e-12


def record(slope, seen, stop=None):
    """A record of the bench's two traces: the frequency follows the supply at the cell by slope,
    with a start-up offset and a kick at the step that both die out before the window."""
    stop = bench.STOP if stop is None else stop
    time = np.arange(0.0, stop + SAMPLE / 2, SAMPLE)
    rise = np.clip((time - bench.STEP_AT) / bench.EDGE, 0.0, 1.0)
    supply = 1.2 + seen * rise
    kick = 30e6 * (seen / 0.02) * np.exp(-np.clip(time - bench.STEP_AT, 0.0, None) / 5e-9) * (time > bench.STEP_AT)
    frequency = F_START + slope * (supply - 1.2) + 4e6 * np.exp(-time / 5e-9) + kick
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * SAMPLE)))
    return {"time": time, "vd": 0.8 * np.sin(phase), "v(vdd)": supply}


BASE = bench.step_reading(record(0.0, 0.0))


# averaging and division

@pytest.mark.parametrize("slope", [-94e6, 40e6])
@pytest.mark.parametrize("step", [0.02, -0.02])
def test_slope_keeps_its_sign_for_a_rise_or_a_fall(slope, step):
    stepped = bench.step_reading(record(slope, step))
    assert stepped[1] - BASE[1] == pytest.approx(step, rel=1e-3)
    assert bench.fast_slope(BASE, stepped, step) == pytest.approx(slope, rel=0.01)


def test_slope_divides_by_the_supply_that_the_cell_saw():
    # a 20 mV step of which the cell sees 15 mV
    stepped = bench.step_reading(record(-94e6, 0.015))
    assert bench.fast_slope(BASE, stepped, 0.02) == pytest.approx(-94e6, rel=0.01)


def test_window_leaves_out_the_kick_at_the_step():
    stepped = record(-94e6, 0.02)
    early = bench.window_reading(stepped, bench.STEP_AT, bench.STEP_AT + 150e-9)
    base = bench.window_reading(record(0.0, 0.0), bench.STEP_AT, bench.STEP_AT + 150e-9)
    assert abs(bench.fast_slope(base, early, 0.02) + 94e6) > 30e6
    assert bench.fast_slope(BASE, bench.step_reading(stepped), 0.02) == pytest.approx(-94e6, rel=0.01)


@pytest.mark.parametrize("seen, step", [(0.02, -0.02), (-0.02, 0.02), (0.0, 0.02), (0.004, 0.02)])
def test_slope_refuses_a_supply_that_did_not_move_with_the_step(seen, step):
    with pytest.raises(ValueError):
        bench.fast_slope(BASE, bench.step_reading(record(-94e6, seen)), step)


@pytest.mark.parametrize("stepped", [(math.nan, 1.22), (3.2e9, math.inf)])
def test_slope_refuses_a_reading_that_is_not_a_number(stepped):
    with pytest.raises(ValueError):
        bench.fast_slope(BASE, stepped, 0.02)


# largest magnitude

@pytest.mark.parametrize("slopes, figure", [({"lock_up": -94e6, "low_down": 40e6}, -94e6),
                                            ({"low_down": 40e6, "lock_up": -94e6}, -94e6),
                                            ({"lock_up": 25e6, "lock_down": -12e6}, 25e6),
                                            ({"lock_down": -12e6, "lock_up": 25e6}, 25e6)])
def test_figure_is_the_largest_magnitude_with_its_sign_in_either_order(slopes, figure):
    assert bench.fast_figure(slopes) == figure


@pytest.mark.parametrize("slopes", [{}, {"lock_up": -94e6, "lock_down": math.nan}])
def test_figure_refuses_no_or_bad_slopes(slopes):
    with pytest.raises(ValueError):
        bench.fast_figure(slopes)


# reading the record

def write_record(path, wave, names=("time", "vd", "v(vdd)")):
    rows = np.column_stack([wave[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows))
    return path


def test_record_from_a_file_reads_as_in_memory(tmp_path):
    wave = record(-94e6, 0.02)
    assert bench.read_step(write_record(tmp_path / "step.txt", wave)) == pytest.approx(bench.step_reading(wave), rel=1e-9)


def test_record_missing_garbled_or_short_fails(tmp_path):
    wave = record(-94e6, 0.02)
    with pytest.raises(measure.MeasureError):
        bench.read_step(tmp_path / "none.txt")
    with pytest.raises(measure.MeasureError):
        bench.read_step(write_record(tmp_path / "no_supply.txt", wave, ("time", "vd")))
    garbled = write_record(tmp_path / "garbled.txt", wave)
    lines = garbled.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    garbled.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        bench.read_step(garbled)
    with pytest.raises(measure.MeasureError):
        bench.step_reading(record(-94e6, 0.02, stop=bench.STEP_AT + 150e-9))
    flat = dict(wave, vd=np.full_like(wave["vd"], 0.1))
    with pytest.raises(measure.MeasureError):
        bench.step_reading(flat)


# steps and tuning points

@pytest.mark.parametrize("vdd, steps", [(1.14, [0.02]), (1.20, [0.02, -0.02]), (1.26, [-0.02])])
def test_each_corner_takes_the_steps_inside_the_supply_range(vdd, steps):
    assert bench.step_directions(vdd) == pytest.approx(steps)


def test_no_step_fits_a_range_narrower_than_the_step():
    with pytest.raises(ValueError):
        bench.step_directions(1.2, limits=(1.19, 1.21))


def test_supply_line_steps_at_the_cell_after_its_start():
    assert bench.supply_line(1.2, -0.02) == "vdd vdd 0 pwl(0 1.2 1.0000e-08 1.2 1.1000e-08 1.1800)"


@pytest.mark.parametrize("order", [1, -1])
def test_vtune_for_a_frequency_is_read_between_neighbours(order):
    curve = [(0.3, 3.150e9), (0.45, 3.170e9), (0.6, 3.180e9), (0.75, 3.200e9), (0.9, 3.210e9)][::order]
    assert bench.vtune_at(curve, 3.184e9) == pytest.approx(0.63)
    falling = [(vtune, 6.36e9 - frequency) for vtune, frequency in curve]
    assert bench.vtune_at(falling, 6.36e9 - 3.184e9) == pytest.approx(0.63)
    with pytest.raises(ValueError):
        bench.vtune_at(curve, 3.22e9)
    with pytest.raises(ValueError):
        bench.vtune_at(curve[:1], 3.184e9)


def test_step_moves_the_supply_and_every_level_tied_to_it():
    lines = bench.vco.fixture(1.2, 11, 0.6, hold=False, supply=bench.supply_line(1.2, 0.02)).splitlines()
    assert "vdd vdd 0 pwl(0 1.2 1.0000e-08 1.2 1.1000e-08 1.2200)" in lines
    assert {"ven en vdd 0", "vb3 b3 vdd 0", "vb1 b1 vdd 0", "vb0 b0 vdd 0", "vb2 b2 0 0.0"} <= set(lines)
    assert "vtune vtune 0 0.600000" in lines
    assert "rhold" not in "\n".join(lines)
    held = bench.vco.fixture(1.2, 11, 0.6, hold=False).splitlines()
    assert {"vdd vdd 0 1.2", "ven en 0 1.2", "vb3 b3 0 1.2", "vb2 b2 0 0.0"} <= set(held)
    assert not any(line.split()[2:3] == ["vdd"] for line in held if line.startswith("v"))
