"""The RTL controller in Icarus, run by cocotb against the plant of model/plant.py."""

import json
import shutil
import sys
from pathlib import Path

from . import thresholds
from .fit import corner_temperature

ROOT = Path(__file__).resolve().parent.parent
TOP = "snapspread_ctrl"
TEST_MODULE = "logic_cases"
LOCK_WINDOW_US = 100.0


def sources(rtl):
    found = sorted(Path(rtl).glob("*.sv"))
    if not found:
        raise RuntimeError(f"no RTL in {rtl}")
    return found


def loop_settings(loop):
    return {"icp": loop.icp, "r1": loop.r1, "c1": loop.c1, "c2": loop.c2}


def run_cases(folder, corners, loop, cases=None, extra=None, rtl=ROOT / "rtl"):
    """Builds the RTL in folder, runs the named cases (all when None) and returns their records."""
    # a missing simulator fails the run, never skips it
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    settings = folder / "logic_settings.json"
    settings.write_text(json.dumps({"corners": corners, "loop": loop, "results": str(results),
                                    **(extra or {})}))

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "logic_build.log")
    # The runner hands this process's sys.path to the simulator as its PYTHONPATH.
    for path in (str(ROOT), str(ROOT / "benches")):
        if path not in sys.path:
            sys.path.append(path)
    # Under pytest the runner exits on a failed case. The records below decide, and a case that
    # did not run fails there.
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    testcase=cases, seed=1, extra_env={"LOGIC_SETTINGS": str(settings)},
                    results_xml=str(folder / "logic_results.xml"), log_file=folder / "logic_run.log")
    except SystemExit:
        pass

    if not results.is_file():
        raise RuntimeError(f"the cases wrote no results, see {folder / 'logic_run.log'}")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    ran = {record["case"] for record in records}
    missing = [case for case in (cases or []) if case not in ran]
    if missing or not records:
        raise RuntimeError(f"cases {missing or 'all'} did not run, see {folder / 'logic_run.log'}")
    return records


def lock_time(setup, fitted, loop, start_ns):
    """Lock from reset, band search included, of the RTL against this corner's fitted bands.

    fitted["points"] holds (band, temp, vtune, f_hz) from the vco bench, and start_ns is the measured
    bias and VCO start. When the logic does not lock, lock_us is the run's length (100 us) and
    locked is 0, so the row fails.
    """
    corner = {"vdd": setup["vdd"], "temp": fitted.get("temp", corner_temperature()),
              "points": [list(point) for point in fitted["points"]], "start_ns": start_ns,
              "wide_ns": thresholds.read_fixture()[setup["name"]]}
    records = run_cases(Path(setup["folder"]) / "lock", {"model": corner}, loop_settings(loop),
                        cases=["lock_time"], extra={"lock_window_us": LOCK_WINDOW_US})
    figures = records[0].get("figures", {})
    if "lock_us" not in figures:
        failed = [check["detail"] or check["check"] for check in records[0]["checks"] if not check["passed"]]
        raise RuntimeError(f"the lock run gave no lock time: {failed}")
    return {name if name == "lock_us" else f"lock_{name}": value for name, value in figures.items()}
