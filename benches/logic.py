"""Logic bench: the RTL controller in closed loop with the plant on each corner's VCO bands."""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bands import FIXTURE, read_fixture
from model.lock import run_cases
from model.thresholds import read_fixture as read_thresholds

ROOT = Path(__file__).resolve().parent.parent
CASES = ["reset_from_unknown", "lock_tt_duty45", "lock_ss_duty55", "lock_ff_duty50", "no_band_brackets",
         "fdiv_off_frequency", "fdiv_fault_after_lock", "spread_on_and_off_tt", "spread_on_and_off_ff",
         "reference_jump_relock", "close_order", "reset_in_search", "restart_in_start", "restart_at_start_end",
         "duty_out_of_range", "duty_tracking", "slip_at_the_rail"]
# bias and VCO start from EN, from the vco_start bench
START_NS = {"tt": 29.9, "ss": 63.9, "ff": 21.8}
# pump current and filter of the cp and lf cells
LOOP = {"icp": 100e-6, "r1": 9.5e3, "c1": 67e-12, "c2": 6.1e-12}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    began = time.time()
    try:
        corners = read_fixture(FIXTURE)
        thresholds = read_thresholds()
        for corner, entry in corners.items():
            entry["start_ns"] = START_NS[corner]
            entry["wide_ns"] = thresholds[corner]
        records = run_cases(folder, corners, LOOP, cases=CASES)
    except Exception as error:
        print(f"logic bench could not run: {error}")
        return 2

    failures = 0
    for record in records:
        failed = [check for check in record["checks"] if not check["passed"]]
        failures += len(failed)
        shown = ", ".join(f"{name} {value}" for name, value in record.get("figures", {}).items())
        print(f"case {record['case']}: {len(record['checks'])} checks, {len(failed)} failed" +
              (f" ({shown})" if shown else ""))
        for check in failed:
            print(f"  missed: {check['check']} ({check['detail']})")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
