# ============================================================================
# korlith/chain_trim.py    edge-driver chain trim in the whole circuit
# ============================================================================

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
STAGE = Path("circuits/output_stage.sp")
WORK = Path("build/chain_trim")
RECORD = Path("runs/chain_trim.txt")
STEP_UM = 0.05
SMALLEST_UM = 0.5

# Each chain's idle stage-2 device loads stage 1, whose devices are the same
# in every chain, so one gain per corner and polarity serves all chains. The
# gains below, in ps per um, come from the first step of the trim, and later
# rounds fit them again from the steps taken.
GAIN_PS_PER_UM = {
    "typical":   {"n_stage2": 3.7, "p_stage2": 3.8},
    "slow_cold": {"n_stage2": 5.6, "p_stage2": 5.7},
    "slow_hot":  {"n_stage2": 5.6, "p_stage2": 5.7},
    "fast_hot":  {"n_stage2": 3.0, "p_stage2": 2.7},
    "fast_cold": {"n_stage2": 2.7, "p_stage2": 2.6},
}

# ==== Diagnostic deck =========================================================
DECK = """\
* Korlith chain trim, one pulse at code 16
.include ../../circuits/korlith.sp

.param code     = 16
.param en_level = 1
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0)
.include ../../benches/environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.control
set num_threads=1
save vdd_drv vdd
+ xkorlith.xcore.e0 xkorlith.xcore.e1 xkorlith.xcore.e2 xkorlith.xcore.e3
+ xkorlith.xcore.e4 xkorlith.xcore.e5 xkorlith.xcore.e6
+ xkorlith.xcore.eb0 xkorlith.xcore.eb1 xkorlith.xcore.eb2 xkorlith.xcore.eb3
+ xkorlith.xcore.eb4 xkorlith.xcore.eb5 xkorlith.xcore.eb6
+ xkorlith.xcore.xout.ep1 xkorlith.xcore.xout.ep2 xkorlith.xcore.xout.ep3
+ xkorlith.xcore.xout.ep4 xkorlith.xcore.xout.ep5 xkorlith.xcore.xout.ep6
+ xkorlith.xcore.xout.epn2 xkorlith.xcore.xout.epn3
+ xkorlith.xcore.xout.epn4 xkorlith.xcore.xout.epn5
+ xkorlith.xcore.xout.es6
tran 1p 7n 0 2p

let half = v(vdd_drv)[0] / 2
let low = 0.2 * v(vdd_drv)[0]
let high = 0.8 * v(vdd_drv)[0]
let line_half = v(vdd)[0] / 2
let line_low = 0.2 * v(vdd)[0]
let line_high = 0.8 * v(vdd)[0]

* ==== Balun edges ============================================================
foreach k 0 1 2 3 4 5 6
  meas tran te when v(xkorlith.xcore.e$k)=line_half rise=1
  meas tran teb when v(xkorlith.xcore.eb$k)=line_half fall=1
  meas tran rise20 when v(xkorlith.xcore.e$k)=line_low rise=1
  meas tran rise80 when v(xkorlith.xcore.e$k)=line_high rise=1
  meas tran fall80 when v(xkorlith.xcore.eb$k)=line_high fall=1
  meas tran fall20 when v(xkorlith.xcore.eb$k)=line_low fall=1
  let value = 1e12 * te
  echo "e{$k}_ps = $&value"
  let value = 1e12 * teb
  echo "eb{$k}_ps = $&value"
  let value = 1e12 * (rise80 - rise20)
  echo "e{$k}_rise_ps = $&value"
  let value = 1e12 * (fall20 - fall80)
  echo "eb{$k}_fall_ps = $&value"
end

* ==== Gate edges =============================================================
foreach n 1 2 3 4 5 6
  meas tran tup when v(xkorlith.xcore.xout.ep$n)=half rise=1
  meas tran tdown when v(xkorlith.xcore.xout.ep$n)=half fall=1
  meas tran ramp20 when v(xkorlith.xcore.xout.ep$n)=low rise=1
  meas tran ramp80 when v(xkorlith.xcore.xout.ep$n)=high rise=1
  let value = 1e12 * tup
  echo "ep{$n}_up_ps = $&value"
  let value = 1e12 * tdown
  echo "ep{$n}_down_ps = $&value"
  let value = 1e12 * (ramp80 - ramp20)
  echo "ep{$n}_ramp_ps = $&value"
end
meas tran tup when v(xkorlith.xcore.xout.es6)=half rise=1
let value = 1e12 * tup
echo "ep7_up_ps = $&value"
foreach n 2 3 4 5
  meas tran tdown when v(xkorlith.xcore.xout.epn$n)=half fall=1
  meas tran tup when v(xkorlith.xcore.xout.epn$n)=half rise=1
  let value = 1e12 * tdown
  echo "epn{$n}_down_ps = $&value"
  let value = 1e12 * tup
  echo "epn{$n}_up_ps = $&value"
end
.endc

.end
"""

CONFIG = """\
include = "signoff/korlith.toml"

[[bench]]
name = "chain_trim"
deck = "build/chain_trim/chain_trim.sp"
"""

FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:[eE][+-]?\d+)?)\s*$")
INSTANCE = re.compile(r"^(x\w+)(\s.*?)$")
ROW = re.compile(r"^row (\w+), .*?: (-?[\d.]+(?:[eE][+-]?\d+)?) ")


# ==== Simulation ==============================================================
def simulate(bench, code, corner):
    """Figures that a run of one bench at one code and corner echoes, by name."""
    config = WORK / "chain_trim.toml" if bench == "chain_trim" else Path("signoff/korlith.toml")
    name = f"{bench}_code{code}_{corner}" if bench == "chain_trim" else f"{bench}_{corner}"
    out = WORK / name
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if bench == "chain_trim":
        command += ["--at", f"code={code}"]
    with open(WORK / f"{name}.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
    figures = {}
    for run_log in sorted((out / "spec" / bench).glob("*/run.log")):
        for line in run_log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    for line in (WORK / f"{name}.log").read_text().splitlines():
        match = ROW.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def simulate_all(runs, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(runs, pool.map(lambda run: simulate(*run), runs)))


def window_starts(bench, figures):
    """Starts of the seven windows at the switch gates, in ps."""
    if bench == "bridge":
        names = [f"tau{n}_ps" for n in range(1, 7)]
        if any(name not in figures for name in names):
            raise RuntimeError("bridge run gave no window widths")
        return np.concatenate([[0.0], np.cumsum([figures[name] for name in names])])
    names = [f"ep{n}_up_ps" for n in range(1, 8)]
    if any(name not in figures for name in names):
        raise RuntimeError("chain trim run gave no gate edges")
    starts = np.array([figures[name] for name in names])

    # A measure that finds no crossing leaves the previous value behind
    if np.any(np.diff(starts) <= 0):
        raise RuntimeError("chain trim run lost a window start, the run may end too early")
    return starts


# ==== Widths in the output stage ==============================================
def read_widths():
    widths = {}
    for line in STAGE.read_text().splitlines():
        match = INSTANCE.match(line)
        if match and "edge_driver" in line:
            values = dict(re.findall(r"(\w+)=([\d.]+)", line))
            widths[match.group(1)] = {key: float(value) for key, value in values.items()}
    return widths


def instance_line(name, nodes, values, note):
    """One edge-driver instance in the columns of the output stage."""
    text = f"{name:<11} {nodes[0]:<4} {nodes[1]:<13} {nodes[2]:<8} {nodes[3]:<4} edge_driver"
    for key in ("n_stage2", "p_stage2", "n_stage3", "p_stage3"):
        text += f"  {key}={values[key]:<6g}"
    return f"{text}  $ {note}"


def write_widths(changes, label):
    """Write the new idle widths and the run that set them beside each chain."""
    lines = STAGE.read_text().splitlines()
    for index, line in enumerate(lines):
        match = INSTANCE.match(line)
        if not match or match.group(1) not in changes:
            continue
        key, value = changes[match.group(1)]
        tokens = line.split("$")[0].split()
        values = {name: float(number) for name, number in re.findall(r"(\w+)=([\d.]+)", line)}
        values[key] = value
        lines[index] = instance_line(tokens[0], tokens[1:5], values, f"idle {key[0].upper()}, {label}")
    STAGE.write_text("\n".join(lines) + "\n")


# ==== Targets =================================================================
# (chain, idle device, edge it sets, edge it should meet)
START_E = [(f"xstart_e{n - 1}", "n_stage2") for n in range(1, 8)]
START_EB = [(f"xstart_eb{n - 1}", "p_stage2", f"epn{n}_down_ps", n) for n in range(2, 6)]
STOP_EB = [(f"xstop_eb{n}", "p_stage2", f"ep{n}_down_ps", n + 1) for n in range(1, 7)]
STOP_E = [(f"xstop_e{n}", "n_stage2", f"epn{n}_up_ps", f"ep{n}_down_ps") for n in range(2, 6)]


def window_line(starts):
    """Least-squares line through the window starts, the slope the mean spacing."""
    index = np.arange(1, 8)
    slope, offset = np.polyfit(index, starts, 1)
    return offset + slope * index


def spread_pct(starts):
    spacings = np.diff(starts)
    return 100 * (spacings.max() - spacings.min()) / spacings.mean()


def overlap_target(figures):
    """One gate ramp, the mean 20-80 % EP rise of the six branches."""
    return float(np.mean([figures[f"ep{n}_ramp_ps"] for n in range(1, 7)]))


def pulse_errors(figures):
    """Each chain's edge minus where it should be in the whole circuit, in ps."""
    starts = window_starts("chain_trim", figures)
    line = window_line(starts)
    found = {chain: (key, start - target) for (chain, key), start, target in zip(START_E, starts, line)}
    for chain, key, edge, window in START_EB:
        found[chain] = (key, figures[edge] - line[window - 1])
    ramp = overlap_target(figures)
    stops = {}
    for chain, key, edge, window in STOP_EB:
        stops[edge] = line[window - 1] + ramp
        found[chain] = (key, figures[edge] - stops[edge])
    for chain, key, edge, reference in STOP_E:
        found[chain] = (key, figures[edge] - stops[reference])
    return found


def bridge_errors(figures):
    """Start chains' edges against equal windows in the bridge testbench, in ps."""
    starts = window_starts("bridge", figures)
    line = window_line(starts)
    return {chain: (key, start - target) for (chain, key), start, target in zip(START_E, starts, line)}


def fit_gains(history, gains):
    """Gain per corner and idle device from the last step, kept if unclear."""
    if len(history) < 2:
        return gains
    (widths_before, errors_before), (widths_after, errors_after) = history[-2], history[-1]
    fitted = {}
    for corner in CORNERS:
        fitted[corner] = {}
        for key in ("n_stage2", "p_stage2"):
            steps, moves = [], []
            for run, found in errors_after.items():
                if run[0] != "chain_trim" or run[2] != corner:
                    continue
                for chain, (chain_key, error) in found.items():
                    step = widths_after[chain][key] - widths_before[chain][key] if chain_key == key else 0
                    if abs(step) < 0.2:
                        continue
                    steps.append(step)
                    moves.append(error - errors_before[run][chain][1])
            gain = gains[corner][key]
            if len(steps) >= 3:
                estimate = float(np.dot(steps, moves) / np.dot(steps, steps))
                if 0.5 * gain < estimate < 2 * gain:
                    gain = estimate
            fitted[corner][key] = gain
    return fitted


def steps(errors, gains, widths, damping, weight, corner_runs=(), corner_weight=1.0):
    """Least-squares width step of each chain over every run that times it."""
    changes = {}
    for chain in sorted({chain for found in errors.values() for chain in found}):
        needed, gain = [], []
        for run, found in errors.items():
            if chain not in found:
                continue
            bench, corner = run[0], run[2]
            key, error = found[chain]
            scale = weight if bench == "bridge" else 1.0
            if run in corner_runs:
                scale = corner_weight
            needed.append(-scale * error)
            gain.append(scale * gains[corner][key])
        needed, gain = np.array(needed), np.array(gain)
        step = damping * float(np.dot(gain, needed) / np.dot(gain, gain))
        width = widths[chain][key] + step
        width = max(SMALLEST_UM, round(width / STEP_UM) * STEP_UM)
        if abs(width - widths[chain][key]) >= STEP_UM / 2:
            changes[chain] = (key, round(width, 2))
    return changes


# ==== Record ==================================================================
def record(log, rounds, results):
    for (bench, code, corner), figures in results.items():
        starts = window_starts(bench, figures)
        spacings = " ".join(f"{value:5.1f}" for value in np.diff(starts))
        if bench == "bridge":
            log.write(f"round {rounds}  {corner:<9}  bridge spread {spread_pct(starts):5.2f} %  "
                      f"spacings {spacings}  vpp {figures.get('bridge_vpp', float('nan')):.3f} V\n")
            continue
        skew = max(abs(figures[f"epn{n}_down_ps"] - figures[f"ep{n}_up_ps"]) for n in range(2, 6))
        overlaps = " ".join(f"{figures[f'ep{n}_down_ps'] - starts[n]:5.1f}" for n in range(1, 7))
        stop_skew = max(abs(figures[f"epn{n}_up_ps"] - figures[f"ep{n}_down_ps"]) for n in range(2, 6))
        balun = np.mean([figures[f"e{k}_rise_ps"] for k in range(7)])
        where = corner if code == 16 else f"{corner} code {code}"
        log.write(f"round {rounds}  {where:<9}  spread {spread_pct(starts):5.2f} %  "
                  f"spacings {spacings}  ep/epn start {skew:4.1f} ps  stop {stop_skew:4.1f} ps  "
                  f"overlaps {overlaps}  ramp {overlap_target(figures):4.1f} ps  "
                  f"E rise 20-80 {balun:5.1f} ps\n")
    log.flush()


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim the idle stage-2 widths of the output stage's chains.")
    parser.add_argument("--rounds", type=int, default=4, help="simulation rounds, the last one only measures")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once")
    parser.add_argument("--damping", type=float, default=0.8)
    parser.add_argument("--codes", default="16", help="trim codes of the whole circuit, with commas between them")
    parser.add_argument("--bridge-weight", type=float, default=0.0,
                        help="weight of the bridge windows against the whole circuit's, 0 leaves bridge out")
    parser.add_argument("--corner-code", action="append", default=[], metavar="CORNER=CODE",
                        help="a further run of one corner at its own code, such as its trimmed code")
    parser.add_argument("--corner-code-weight", type=float, default=1.0,
                        help="weight of the --corner-code runs against the others")
    parser.add_argument("--label", default="chain-trim", help="run name written beside each trimmed width")
    options = parser.parse_args(arguments)

    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "chain_trim.sp").write_text(DECK)
    (WORK / "chain_trim.toml").write_text(CONFIG)
    codes = [int(code) for code in options.codes.split(",")]
    runs = [("chain_trim", code, corner) for code in codes for corner in CORNERS]
    corner_runs = set()
    for entry in options.corner_code:
        corner, _, code = entry.partition("=")
        if corner not in CORNERS or not code.isdigit() or not 0 <= int(code) <= 31:
            parser.error(f"--corner-code {entry} names no corner and code")
        runs.append(("chain_trim", int(code), corner))
        corner_runs.add(runs[-1])
    if options.bridge_weight > 0:
        runs += [("bridge", None, corner) for corner in CORNERS]

    gains = {corner: dict(GAIN_PS_PER_UM[corner]) for corner in CORNERS}
    history = []
    with open(RECORD, "a") as log:
        log.write(f"# {options.label}: {options.rounds} rounds, codes {options.codes}, "
                  f"corner codes {' '.join(options.corner_code) or 'none'} weighted {options.corner_code_weight:g}, "
                  f"damping {options.damping:g}, "
                  f"bridge weight {options.bridge_weight:g}\n")
        for rounds in range(1, options.rounds + 1):
            results = simulate_all(runs, options.jobs)
            widths = read_widths()
            errors = {}
            for run, figures in results.items():
                errors[run] = bridge_errors(figures) if run[0] == "bridge" else pulse_errors(figures)
            record(log, rounds, results)
            history.append((widths, errors))
            if rounds == options.rounds:
                break
            gains = fit_gains(history, gains)
            changes = steps(errors, gains, widths, options.damping, options.bridge_weight,
                            corner_runs, options.corner_code_weight)
            for chain, (key, width) in sorted(changes.items()):
                log.write(f"round {rounds}  {chain:<12} {key} {widths[chain][key]:g} -> {width:g}\n")
            log.write("round {}  gains {}\n".format(rounds, " ".join(
                f"{corner}:{gains[corner]['n_stage2']:.2f}/{gains[corner]['p_stage2']:.2f}" for corner in CORNERS)))
            log.flush()
            write_widths(changes, f"{options.label} round {rounds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
