# ============================================================================
# korlith/logicbench.py    Icarus benches of trim_ctrl: reset and model
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import environment

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def figures(text, names):
    """The named figures printed by a bench, each printed once as a count."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"figure {match[1]} printed twice")
        if not re.fullmatch(r"[0-9]+", match[2]):
            raise BenchError(f"figure {match[1]} is not a count: {match[2]}")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figure {', '.join(missing)} not printed")
    return found


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, sources, folder, plusargs=()):
    """Compiles the sources with Icarus, runs them, and returns what vvp printed."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} not found")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], folder / f"{name}.compile.log")
    return run(["vvp", "-n", str(image), *plusargs], folder / f"{name}.log")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, default=Path("model/korlith.sv"))
    parser.add_argument("--params", type=Path, help="parameter file passed as +model_params")
    options = parser.parse_args()
    model = ROOT / options.model

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Reset test
    text = simulate("reset", [BENCHES / "trim_ctrl_reset.sv", RTL], folder)
    reset = figures(text, ["unknown_outputs"])

    # Bench around the model
    plusargs = [f"+vm{branch}={volts}" for branch, volts in enumerate(environment.branch_rails(), 1)]
    if options.params:
        params = ROOT / options.params
        if not params.is_file():
            raise BenchError(f"{params} not found")
        plusargs.append(f"+model_params={params}")
    text = simulate("model", [BENCHES / "trim_ctrl_bench.sv", RTL, model], folder, plusargs)
    bench = figures(text, ["failures"])
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)

    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"failures = {bench['failures']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, environment.RailError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
