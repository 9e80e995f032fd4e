from pathlib import Path

import numpy as np
import pytest

from model import running

CASES = Path(__file__).parent / "cases"


def test_internal_nodes_of_the_vco_and_bias_instances():
    cells = running.netlist_cells([CASES / "slow_nodes.sp"])
    assert running.internal_nodes(cells, "vco", "xvco", ("vco",)) == {"xvco.tail", "xvco.vb"}
    assert running.internal_nodes(cells, "dcc", "xdcc", ("dcc_det",)) == {"xdcc.xdet.mid"}
    assert running.internal_nodes(cells, "div4", "xdiv", ("vco",)) == set()


def test_nodes_beside_a_port_are_the_bank_nodes():
    cells = running.netlist_cells([CASES / "bank_nodes.sp"])
    assert running.nodes_beside(cells, "vco", ["B0", "B1"]) == {"p0", "n0", "d0", "p1", "n1"}
    assert running.nodes_beside(cells, "vco", ["EN"]) == {"vg"}


def test_netlist_cells_refuse_a_missing_netlist():
    with pytest.raises(FileNotFoundError):
        running.netlist_cells([CASES / "no_such_netlist.sp"])


def test_running_means_take_the_window_of_every_node():
    time = np.linspace(0, 10e-9, 1001)
    wave = {"time": time,
            "v(a)": np.where(time < 5e-9, 0.2, 0.5 + 0.01 * np.sin(2 * np.pi * time / 1e-9)),
            "v(b)": 0.6 + 0.3 * np.sin(2 * np.pi * time / 1e-9),
            "v(c)": 0.3 + 4 * time}
    means = running.running_means(wave, ["a", "b", "c"], 6e-9, 10e-9)
    assert means["a"] == pytest.approx(0.5, abs=1e-4)
    assert means["b"] == pytest.approx(0.6, abs=1e-4)
    assert means["c"] == pytest.approx(0.3 + 4 * 8e-9)
    with pytest.raises(KeyError):
        running.running_means(wave, ["d"], 6e-9, 10e-9)


def test_tank_is_kicked_about_its_running_common_mode_with_its_running_current():
    assert running.tank_start({"outp": 0.43, "outn": 0.39, "amplitude": 0.8}, 1.2) == "v(outp)=0.4500 v(outn)=0.3700"
    assert running.tank_start({"outp": 0.43, "outn": 0.39, "amplitude": 0.4}, 1.2) == "v(outp)=0.4300 v(outn)=0.3900"
    assert running.tank_start({}, 1.2) == "v(outp)=0.8000 v(outn)=0.4000"


def test_running_state_reads_the_tank_amplitude_over_the_last_cycle():
    time = np.linspace(0, 20e-9, 20001)
    swing = np.where(time < 10e-9, 0.1, 0.4) * np.sin(2 * np.pi * time * 3.2e9)
    wave = {"time": time, "v(outp)": 0.41 + swing, "v(outn)": 0.41 - swing}
    state = running.running_state(wave, ["outp", "outn"])
    assert state["amplitude"] == pytest.approx(0.8, rel=1e-3)
    assert state["outp"] == pytest.approx(0.41, abs=2e-3)


def test_ic_lines_name_every_hierarchical_node_once():
    text = running.ic_lines({f"xtop.n{index}": index / 10 for index in range(6)})
    assert text.startswith(".ic v(xtop.n0)=0.000000")
    assert text.count("\n+ ") == 1
    assert "v(xtop.n5)=0.500000" in text
    assert running.ic_lines({}) == ""
    assert "outp" not in running.ic_lines({"outp": 0.41, "outn": 0.41, "amplitude": 0.8, "xvco.vb": 0.94})
    assert "v(xvco.vb)=0.940000" in running.ic_lines({"xvco.vb": 0.94})


def test_a_written_state_reads_back_and_starts_its_nodes_and_tank(tmp_path):
    values = {"xvco.vb": 0.8593, "xvco.vg": 0.8046, "outp": 0.43, "outn": 0.39, "amplitude": 0.77}
    path = tmp_path / running.STATE_FILE
    running.write_state(path, values)
    back = running.read_state(path)
    assert back == pytest.approx(values)
    lines = running.start_lines(back)
    assert "v(xvco.vb)=0.859300" in lines and "v(xvco.vg)=0.804600" in lines
    # the tank starts at its zero crossing about its common mode, 0.41 V, with amplitude / Q / 2
    assert "v(outp)=0.4485 v(outn)=0.3715" in lines


def test_a_state_without_its_tank_is_refused(tmp_path):
    with pytest.raises(ValueError):
        running.write_state(tmp_path / "state.txt", {"xvco.vb": 0.86, "outp": 0.4, "outn": 0.4})


def test_a_missing_or_garbled_state_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        running.read_state(tmp_path / "no_state.txt")
    path = tmp_path / "state.txt"
    path.write_text("xvco.vb 0.86\n")
    with pytest.raises(ValueError):
        running.read_state(path)
    path.write_text(f"{running.STATE_HEADER}\nxvco.vb 0.86 0.87\noutp 0.4\noutn 0.4\namplitude 0.7\n")
    with pytest.raises(ValueError):
        running.read_state(path)
    path.write_text(f"{running.STATE_HEADER}\nxvco.vb nan\noutp 0.4\noutn 0.4\namplitude 0.7\n")
    with pytest.raises(ValueError):
        running.read_state(path)
    path.write_text(f"{running.STATE_HEADER}\nxvco.vb 0.86\noutp 0.4\namplitude 0.7\n")
    with pytest.raises(ValueError):
        running.read_state(path)
