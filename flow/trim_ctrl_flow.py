# ============================================================================
# flow/trim_ctrl_flow.py    stock OpenROAD flow of trim_ctrl, figures
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
WORK_FOLDERS = ("logs", "objects", "reports", "results")
CORES = 2
DERATES = (r"set_timing_derate -early 0\.95", r"set_timing_derate -late 1\.05")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def metric(path, name):
    try:
        value = json.loads(path.read_text())[name]
    except (OSError, ValueError, KeyError):
        raise FlowError(f"{name} not found in {path}") from None
    if not isinstance(value, (int, float)):
        raise FlowError(f"{name} in {path} is not a number: {value}")
    return value


def main():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in WORK_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Flow to the routed and filled design
    log = folder / "flow.log"
    command = ["make", "-C", home, f"DESIGN_CONFIG={HERE / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={CORES}", "finish"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"ORFS exited with {result.returncode}, see {log}")

    logs = folder / "logs" / "ihp-sg13g2" / "trim_ctrl" / "base"
    results = folder / "results" / "ihp-sg13g2" / "trim_ctrl" / "base"

    # Final timing read both corners and the derate
    report = (logs / "6_report.log").read_text()
    for corner in CORNERS:
        if not re.search(rf"read_liberty -corner {corner} ", report):
            raise FlowError(f"final timing did not read the {corner} corner")
    constraints = (results / "6_final.sdc").read_text()
    for derate in DERATES:
        if not re.search(derate, constraints):
            raise FlowError(f"final constraints lack '{derate}'")

    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

    print(f"setup_slack_ns = {setup:.4g}")
    print(f"hold_slack_ns = {hold:.4g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
