import threading
import time

import numpy as np
import pytest

from model import shared

NETLIST = """* cells
.subckt vco VDD VSS OUT
xcore VDD VSS OUT core
r1 OUT VSS 1k
.ends
.subckt core VDD VSS OUT
m1 OUT VDD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt pfd VDD VSS UP
xff VDD VSS UP dff
.ends
.subckt dff VDD VSS Q
r2 Q VSS 1k
.ends
"""


@pytest.fixture(autouse=True)
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "STORE", tmp_path / "store")


def corner(tmp_path, bench="loop", name="tt"):
    folder = tmp_path / "run" / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    if not header.exists():
        header.write_text("* tt\n.temp 27\n")
    return {"folder": folder, "header": header, "vdd": 1.2, "temp": 27.0}


def test_cell_text_holds_the_cells_below_the_named_ones_and_no_other():
    text = shared.cell_text(NETLIST, ["vco"])
    assert ".subckt vco" in text and ".subckt core" in text
    assert "pfd" not in text and "dff" not in text
    assert shared.cell_text(NETLIST, ["pfd", "vco"]) == shared.cell_text(NETLIST, ["vco", "pfd"])


def test_cell_text_of_a_missing_cell_fails():
    with pytest.raises(KeyError):
        shared.cell_text(NETLIST, ["lf"])


def test_the_key_follows_inputs_header_corner_and_code(tmp_path, monkeypatch):
    setup = corner(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    base = shared.key(setup, ["a"], ["model/shared.py"])
    assert shared.key(setup, ["a"], ["model/shared.py"]) == base
    assert shared.key(setup, ["b"], ["model/shared.py"]) != base
    assert shared.key(setup, ["a"], ["model/spice.py"]) != base
    assert shared.key({**setup, "temp": -40.0}, ["a"], ["model/shared.py"]) != base
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert shared.key(setup, ["a"], ["model/shared.py"]) != base
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    setup["header"].write_text("* tt\n.temp 28\n")
    assert shared.key(setup, ["a"], ["model/shared.py"]) != base


def test_framing_keeps_split_inputs_apart():
    assert shared.digest(["ab", "c"]) != shared.digest(["a", "bc"])


def test_a_second_bench_of_the_run_reads_the_first_ones_value(tmp_path):
    calls = []

    def make(value):
        return lambda: calls.append(value) or {"figure": value}

    first = shared.once(corner(tmp_path, "loop"), "pump", lambda: ["x"], ["model/shared.py"], make(1.5))
    second = shared.once(corner(tmp_path, "model"), "pump", lambda: ["x"], ["model/shared.py"], make(2.5))
    other = shared.once(corner(tmp_path, "model"), "pump", lambda: ["y"], ["model/shared.py"], make(3.5))
    assert first == second == {"figure": 1.5}
    assert other == {"figure": 3.5}
    assert calls == [1.5, 3.5]


def test_outside_a_run_every_bench_makes_its_own(tmp_path):
    calls = []
    setup = {**corner(tmp_path), "folder": tmp_path / "alone"}
    for value in (1, 2):
        assert shared.once(setup, "pump", lambda: ["x"], [], lambda value=value: calls.append(value) or value) == value
    assert calls == [1, 2]


def test_a_failed_measurement_leaves_nothing_behind(tmp_path):
    def broken():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        shared.once(corner(tmp_path, "loop"), "pump", lambda: ["x"], [], broken)
    assert shared.once(corner(tmp_path, "model"), "pump", lambda: ["x"], [], lambda: 4.0) == 4.0


def test_numpy_numbers_are_written_as_numbers(tmp_path):
    shared.once(corner(tmp_path, "loop"), "fit", lambda: ["x"], [], lambda: {"band": np.int64(11), "f": np.float64(3.2e9)})
    assert shared.once(corner(tmp_path, "model"), "fit", lambda: ["x"], [], lambda: None) == {"band": 11, "f": 3.2e9}


def test_a_bench_that_arrives_during_the_measurement_waits_for_it(tmp_path):
    calls, results = [], []

    def slow():
        calls.append("made")
        time.sleep(0.3)
        return 7.0

    # The corners and their header are written before the threads start, as sign-off writes a
    # bench's header before the bench runs: a header rewritten while another thread reads it
    # for the key would give that thread a key of its own.
    setups = [corner(tmp_path, bench) for bench in ("vco", "loop", "model")]
    threads = [threading.Thread(target=lambda setup=setup: results.append(
        shared.once(setup, "vco_own", lambda: ["x"], [], slow))) for setup in setups]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert calls == ["made"]
    assert results == [7.0, 7.0, 7.0]


def test_the_circuit_text_leaves_out_the_bench_name_and_nothing_else():
    loop = "* The cells of bench loop\n" + NETLIST
    model = "* The cells of bench model\n\n" + NETLIST
    assert shared.circuit_text(loop) == shared.circuit_text(model)
    assert shared.circuit_text(loop) != shared.circuit_text(loop.replace("w=1u", "w=2u"))


def test_the_key_follows_the_model_files_that_the_header_names(tmp_path):
    setup = corner(tmp_path)
    library = tmp_path / "corner.lib"
    library.write_text(".lib mos_tt\n.endl\n")
    setup["header"].write_text(f"* tt\n.lib {library} mos_tt\n")
    base = shared.key(setup, ["a"], [])
    library.write_text(".lib mos_tt\n.param x=1\n.endl\n")
    assert shared.key(setup, ["a"], []) != base


def test_a_missing_model_file_fails_the_key(tmp_path):
    setup = corner(tmp_path)
    setup["header"].write_text(f"* tt\n.lib {tmp_path / 'gone.lib'} mos_tt\n")
    with pytest.raises(FileNotFoundError):
        shared.key(setup, ["a"], [])


def test_a_garbled_stored_measurement_fails(tmp_path):
    shared.once(corner(tmp_path, "loop"), "pump", lambda: ["x"], [], lambda: 1.0)
    for path in shared.STORE.glob("pump-*.json"):
        path.write_text('{"folder": "/run", "value": ')
    with pytest.raises(ValueError):
        shared.once(corner(tmp_path, "model"), "pump", lambda: ["x"], [], lambda: 2.0)
