# ============================================================================
# korlith/trimbench.py    trim testbench: block runs, model search, pulse
# ============================================================================

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import core_fit, environment, model, spectrum, spice, switch_windows, trim, waveform

ROOT = spice.ROOT
WEIGHTS = (0.22, -0.69, 1.0, -1.0, 0.69, -0.22)
WINDOW_CODES = (0, 2, 4, 7, 10, 13, 16, 19, 22, 25, 28, 31)
PERIOD_NS = 5.0
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_nor2_1")
FIRST_TRIGGER_NS = 2.0
TRIGGER_HALF_NS = 0.05
DAC = ROOT / "circuits" / "trim_dac.sp"
AROUND = 3

# The window run holds vw and vwp on the DAC's own 3 pF and feeds them
# through 100 ohm, so each step settles (0.3 ns) long before the next
# trigger. Through 1 kohm with no decoupling the windows came out 3 to 6 %
# short at the long codes, because the line's kick cancellers were sized
# behind that decoupling.
BIAS_OHM = 100.0

# The whole circuit starts from its operating point and is triggered after
# 1 ns; from 2 ns the figures at typical code 14 came out the same to five
# digits. At slow_hot code 4 the antenna stays under 0.2 % of its peak from
# 2 ns after the trigger on, so 3.5 ns after it leaves the last 5 % of a
# capture quiet.
WHOLE_TRIGGER_NS = 1.0
WHOLE_NS = 4.5

# Each window opens where EP(n) rises at the switch gates; the sixth closes
# where the gate of the short stage rises.
WINDOW_NODES = [f"xcore.xout.ep{branch}" for branch in range(1, 7)] + ["xcore.xout.es6"]


def kit_cells(folder):
    """The kit cells that the environment needs and the netlist does not define yet."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist))
    library = spice.stdcells().read_text()
    text = []
    for name in KIT_CELLS:
        if name in defined:
            continue
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", library)
        if not match:
            raise spice.SimulationError(f"kit cell {name} not found")
        text.append(match[0])
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def preamble(folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f".include {header}\n.include {netlist}\n.include {kit_cells(folder)}\n"
            f".include {ROOT}/circuits/korlith.sp\n")


def reset_state(core):
    """.nodeset lines for the line's reset state inside the core instance.

    The keepers make every cell bistable; at slow_cold the window run's
    operating point found no state by itself (gmin and source stepping
    failed at vdd_bond) until it was given this one."""
    lines = [f".nodeset v({core}.ina)=0 v({core}.inb)={{vdd}} v({core}.rst)={{vdd}}",
             ".nodeset " + " ".join(f"v({core}.xline.r{cell}a)={{vdd}}" for cell in range(8)),
             ".nodeset " + " ".join(f"v({core}.xline.r{cell}b)=0" for cell in range(8)),
             ".nodeset " + " ".join(f"v({core}.e{edge})=0" for edge in range(7)),
             ".nodeset " + " ".join(f"v({core}.eb{edge})={{vdd}}" for edge in range(7))]
    return "\n".join(lines)


def dac_table(folder):
    """vw and vwp at every code, from DC operating points of the DAC."""
    lines = [preamble(folder),
             "vsup vdd 0 {vdd}",
             *[f"vcode{bit} code{bit}_source 0 0\nrcode{bit} code{bit}_source code{bit} 1k" for bit in range(5)],
             "xdac code0 code1 code2 code3 code4 vw vwp vdd 0 trim_dac",
             ".control", "set num_threads=1"]
    supply = float(os.environ["SIGNOFF_VDD"])
    for code in range(trim.CODES):
        for bit in range(5):
            level = supply if (code >> bit) & 1 else 0
            lines.append(f"alter vcode{bit} dc = {level}")
        lines += ["op", "let vw_now = v(vw)", "let vwp_now = v(vwp)", f"echo \"DAC {code} $&vw_now $&vwp_now\""]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder / "dac")
    table = {}
    for code, vw, vwp in re.findall(r"^DAC (\d+) (\S+) (\S+)$", log, re.M):
        table[int(code)] = (float(vw), float(vwp))
    if sorted(table) != list(range(trim.CODES)):
        raise spice.SimulationError("DAC table is incomplete")
    return table


def dac_decoupling():
    """The DAC's own decoupling of vw and vwp, read from its netlist, as bench lines."""
    text = DAC.read_text()
    parameters = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    found = re.findall(r"(?m)^(x\S+)\s+(vw|vwp)\s+(vss|vdd)\s+(cap_cmim)\s+(.*)$", text)
    if sorted(node for _, node, *_ in found) != ["vw", "vwp"]:
        raise spice.SimulationError(f"{DAC} does not decouple vw and vwp once each")
    lines = []
    for name, node, other, device, rest in found:
        rest = re.sub(r"\{(\w+)\}", lambda match: parameters[match[1]], rest.split("$")[0]).strip()
        lines.append(f"{name}_bias {node} {'0' if other == 'vss' else 'vdd'} {device} {rest}")
    return lines


def window_table(folder, table):
    """Start and stop of every window at the switch gates with their ramps,
    and the antenna, one trigger per vw step."""
    times = [FIRST_TRIGGER_NS + PERIOD_NS * index for index in range(len(WINDOW_CODES))]
    vw_points, vwp_points = [], []
    for index, code in enumerate(WINDOW_CODES):
        start = times[index] - PERIOD_NS / 2 if index else 0.0
        vw, vwp = table[code]
        if index:
            vw_points.append(f"{start - 0.1:.3f}n {table[WINDOW_CODES[index - 1]][0]}")
            vwp_points.append(f"{start - 0.1:.3f}n {table[WINDOW_CODES[index - 1]][1]}")
        vw_points.append(f"{start:.3f}n {vw}")
        vwp_points.append(f"{start:.3f}n {vwp}")
    trig_points = ["0 0"]
    for moment in times:
        trig_points += [f"{moment:.3f}n 0", f"{moment + 0.1:.3f}n {{vdd}}",
                        f"{moment + 1.1:.3f}n {{vdd}}", f"{moment + 1.2:.3f}n 0"]
    stop = times[-1] + PERIOD_NS
    lines = [preamble(folder),
             ".param code = 16", ".param en_level = 1",
             f"vtrig trig_source 0 pwl({' '.join(trig_points)})",
             f".include {ROOT}/benches/environment.sp",
             f"vwsource vw_source 0 pwl({' '.join(vw_points)})",
             f"vwpsource vwp_source 0 pwl({' '.join(vwp_points)})",
             f"rvw vw_source vw {BIAS_OHM:g}", f"rvwp vwp_source vwp {BIAS_OHM:g}",
             *dac_decoupling(),
             "xcore trig en vw vwp vm1 vm2 vm3 vm4 vm5 vm6 outp outn vdd vdd_drv 0 korlith_core",
             reset_state("xcore"),
             f".tran 2p {stop:.3f}n 0 50p",
             ".control", "set num_threads=1",
             "save " + " ".join(WINDOW_NODES) + " vdd_drv antp antn",
             "run", "let half = v(vdd_drv)[0] / 2",
             "wrdata gates.txt " + " ".join(f"v({node})" for node in WINDOW_NODES) + " v(vdd_drv)"]
    for index in range(len(WINDOW_CODES)):
        for edge in range(7):
            lines.append(f"meas tran edge_{index}_{edge} when v({WINDOW_NODES[edge]})=half rise={index + 1}")
            lines.append(f"echo \"EDGE {index} {edge} $&edge_{index}_{edge}\"")
        for edge in range(6):
            lines.append(f"meas tran stop_{index}_{edge} when v({WINDOW_NODES[edge]})=half fall={index + 1}")
            lines.append(f"echo \"STOP {index} {edge} $&stop_{index}_{edge}\"")
    lines += ["let vant = v(antp) - v(antn)", "linearize vant", "wrdata antenna.txt vant", ".endc", ".end"]
    log = spice.run("\n".join(lines), folder / "windows")
    edges = np.full((len(WINDOW_CODES), 7), np.nan)
    for index, edge, value in re.findall(r"^EDGE (\d+) (\d+) (\S+)$", log, re.M):
        edges[int(index), int(edge)] = float(value)
    stops = np.full((len(WINDOW_CODES), 6), np.nan)
    for index, edge, value in re.findall(r"^STOP (\d+) (\d+) (\S+)$", log, re.M):
        stops[int(index), int(edge)] = float(value)
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(stops))):
        raise spice.SimulationError("an edge of the window run was not found")
    for index, moment in enumerate(times):
        if not (moment * 1e-9 < edges[index, 0] < (moment + PERIOD_NS / 2) * 1e-9):
            raise spice.SimulationError(f"edges of trigger {index} fall outside its period")
    gates = spice.read_columns(folder / "windows" / "gates.txt", [f"gate{edge}" for edge in range(7)] + ["supply"])
    ramps = np.zeros_like(edges)
    for index in range(len(WINDOW_CODES)):
        for edge in range(7):
            ramps[index, edge] = ramp_width(gates["x"], gates[f"gate{edge}"], edges[index, edge], gates["supply"][0])
    falls = np.zeros_like(stops)
    for index in range(len(WINDOW_CODES)):
        for edge in range(6):
            falls[index, edge] = ramp_width(gates["x"], gates[f"gate{edge}"], stops[index, edge], gates["supply"][0],
                                            rising=False)
    delays = edges[:, 0] - (np.array(times) + TRIGGER_HALF_NS) * 1e-9
    return edges, ramps, delays, stops, falls


def ramp_width(time, voltage, middle, supply, span=5e-12, rising=True):
    """Full swing over the slope at the half crossing: the width of the linear
    ramp that EP follows there. A window shorter than its ramps leaves a
    triangle that never reaches 90 %, so no 10-90 % time is taken."""
    before, after = np.interp([middle - span, middle + span], time, voltage)
    slope = (after - before) / (2 * span) * (1 if rising else -1)
    if not slope > 0:
        raise spice.SimulationError(f"the gate crossing half swing at {middle * 1e9:.3f} ns does not "
                                    + ("rise" if rising else "fall"))
    return supply / slope


def by_code(values):
    """Linear in the code between the window codes, for ramps and delays."""
    values = np.asarray(values, dtype=float)
    codes = np.arange(trim.CODES)
    if values.ndim == 1:
        return np.interp(codes, WINDOW_CODES, values)
    return np.column_stack([np.interp(codes, WINDOW_CODES, values[:, column]) for column in range(values.shape[1])])


def widths_by_code(windows):
    """tau(n, code) between the window codes. The taps step tau by one ratio,
    so log tau is close to linear in the code."""
    widths = np.zeros((trim.CODES, 6))
    for window in range(6):
        widths[:, window] = np.exp(np.interp(np.arange(trim.CODES), WINDOW_CODES, np.log(windows[:, window])))
    return widths


def largest_step(windows):
    """Largest step of mean tau from one code to the next over the window codes,
    with the taps equal in log tau between them."""
    mean = np.log(windows.mean(axis=1))
    per_code = np.diff(mean) / np.diff(WINDOW_CODES)
    return 100 * (np.exp(np.max(np.abs(per_code))) - 1)


def whole_circuit(folder, code, name="pulse"):
    """Pulse figures, lobe signs and the windows at the switch gates of one whole-circuit run."""
    gates = [f"xkorlith.{node}" for node in WINDOW_NODES]
    lines = [preamble(folder),
             f".param code = {code}", ".param en_level = 1",
             f"vtrig trig_source 0 pwl(0 0 {WHOLE_TRIGGER_NS:g}n 0 {WHOLE_TRIGGER_NS + 0.1:g}n {{vdd}} "
             f"{WHOLE_TRIGGER_NS + 2.1:g}n {{vdd}} {WHOLE_TRIGGER_NS + 2.2:g}n 0)",
             f".include {ROOT}/benches/environment.sp",
             "xkorlith trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6 outp outn vdd vdd_drv 0 korlith",
             reset_state("xkorlith.xcore"),
             f".tran 1p {WHOLE_NS:g}n 0 2p",
             ".control", "set num_threads=1", "save v(antp) v(antn) vdd_drv " + " ".join(gates), "run",
             "wrdata gates.txt " + " ".join(f"v({node})" for node in gates) + " v(vdd_drv)",
             "let vant = v(antp) - v(antn)", "linearize vant", "wrdata antenna.txt vant", ".endc", ".end"]
    spice.run("\n".join(lines), folder / name)
    time, voltage = spectrum.read_capture(folder / name / "antenna.txt")
    columns = spice.read_columns(folder / name / "gates.txt", [f"gate{edge}" for edge in range(7)] + ["supply"])
    starts, stops = switch_windows.gate_windows(columns["x"], [columns[f"gate{edge}"] for edge in range(7)],
                                                columns["supply"][0] / 2, after=WHOLE_TRIGGER_NS * 1e-9)
    return spectrum.measure(time, voltage), waveform.lobes(voltage), (starts, stops)


def model_parameters(folder, run):
    """The window run into the parameter file of korlith_model: the EP
    trapezoids per code, then conduction and h_out fitted on its antenna."""
    edges, rises, delays, stops, falls = run
    tau = widths_by_code(np.diff(edges, axis=1))
    overlap = by_code(stops - edges[:, 1:]) * 1e12
    time, voltage = spectrum.read_capture(folder / "windows" / "antenna.txt")
    found = core_fit.records(time, voltage, edges[:, :6], rises[:, :6], stops, falls)
    result = core_fit.fit(found)
    parameters = model.Parameters(step_ps=core_fit.STEP_PS, share=result.share, conductance=result.conductance,
                                  response=result.response, d0_ps=1e12 * by_code(delays), tau_ps=1e12 * tau,
                                  width_ps=1e12 * tau + overlap, rise_ps=1e12 * by_code(rises[:, :6]),
                                  fall_ps=1e12 * by_code(falls),
                                  source=f"trim testbench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    return parameters, result


def model_search(folder, parameters):
    """The production search on captures of the model, one pulse per code."""
    program = model.compile_model(folder / "model")
    slots = model.code_captures(program, parameters, folder)
    figures = {code: spectrum.measure(*slots[code]) for code in slots}
    try:
        result = trim.search(lambda code: figures[code].f0_ghz)
        code = result.code
    except trim.OutOfRange as error:
        print(f"trim search on the model: {error}", file=sys.stderr)
        result, code = None, error.nearest
    return result, code, figures


def transistor_search(folder):
    """The same search on captures of the whole circuit, one run per code it asks for."""
    figures = {}

    def f0(code):
        figures[code] = whole_circuit(folder, code, f"search_code{code}")[0]
        return figures[code].f0_ghz
    try:
        return trim.search(f0).code, figures
    except trim.OutOfRange as error:
        return error.nearest, figures


class Clock:
    """Seconds spent in each part of the testbench, reported on stderr."""

    def __init__(self):
        self.mark = time.monotonic()
        self.parts = []

    def lap(self, name):
        now = time.monotonic()
        self.parts.append((name, now - self.mark))
        self.mark = now

    def report(self):
        for name, seconds in self.parts:
            print(f"trim testbench: {name} took {seconds:.0f} s", file=sys.stderr)
        print(f"trim testbench: {sum(seconds for _, seconds in self.parts):.0f} s in all", file=sys.stderr)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="trim testbench")
    parser.add_argument("--picked-only", action="store_true",
                        help="fire the whole circuit at the picked code alone, not three codes either side")
    parser.add_argument("--transistor-search", action="store_true",
                        help="also run the search on whole-circuit captures (outside CI)")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # block runs and the model's parameters
    clock = Clock()
    table = dac_table(folder)
    clock.lap("DAC table")
    run = window_table(folder, table)
    clock.lap("window run")
    parameters, fitted = model_parameters(folder, run)
    clock.lap("model fit")

    # search on the model, then the transistors at its code and three codes either side
    # A part whose range misses the target fails its trim. The testbench
    # still simulates the end code nearest the target, so the pulse figures
    # of that corner are known, and says plainly that the target was missed.
    result, code, model_figures = model_search(folder, parameters)
    clock.lap("model search")
    figures, signs, (starts, stops) = whole_circuit(folder, code)
    clock.lap("whole circuit at the picked code")
    around = {}
    sides = () if options.picked_only else (("minus", max(code - AROUND, 0)), ("plus", min(code + AROUND, trim.CODES - 1)))
    for side, other in sides:
        around[side] = (other, whole_circuit(folder, other, f"pulse_{side}{AROUND}")[0])
        clock.lap(f"whole circuit at code {other}")

    error_pct = 100 * (model_figures[code].f0_ghz - figures.f0_ghz) / figures.f0_ghz
    vpp_error_pct = 100 * (model_figures[code].vpp_v - figures.vpp_v) / figures.vpp_v
    neighbour = code + 1 if code < trim.CODES - 1 else code - 1
    step_pct = 100 * abs(model_figures[code].f0_ghz - model_figures[neighbour].f0_ghz) / model_figures[code].f0_ghz
    spacings = np.diff(starts)
    window_error_pct = 100 * (parameters.tau_ps[code].mean() - 1e12 * spacings.mean()) / (1e12 * spacings.mean())
    overlap_ps = 1e12 * switch_windows.overlaps(starts, stops)

    with open(folder / "trim_table.txt", "w") as handle:
        handle.write("# code vw_v vwp_v tau1..tau6_ps model_f0_ghz\n")
        for row in range(trim.CODES):
            taus = " ".join(f"{value:.2f}" for value in parameters.tau_ps[row])
            handle.write(f"{row} {table[row][0]:.4f} {table[row][1]:.4f} {taus} {model_figures[row].f0_ghz:.4f}\n")

    print(f"code = {code}")
    print(f"target_in_range = {int(result is not None)}")
    print(f"step_pct = {step_pct:.4g}")
    print(f"step_largest_pct = {largest_step(np.diff(run[0], axis=1)):.4g}")
    print(f"model_f0_ghz = {model_figures[code].f0_ghz:.5g}")
    print(f"model_vpp_v = {model_figures[code].vpp_v:.4g}")
    print(f"model_f0_code0_ghz = {model_figures[0].f0_ghz:.5g}")
    print(f"model_f0_code31_ghz = {model_figures[trim.CODES - 1].f0_ghz:.5g}")
    print(f"tau_code0_ps = {parameters.tau_ps[0].mean():.4g}")
    print(f"tau_code31_ps = {parameters.tau_ps[-1].mean():.4g}")
    print(f"f0_ghz = {figures.f0_ghz:.5g}")
    print(f"vpp_v = {figures.vpp_v:.4g}")
    print(f"bw10_ghz = {figures.bw10_ghz:.4g}")
    print(f"lobes = {len(signs)}")
    print(f"model_error_pct = {error_pct:.4g}")
    print(f"model_vpp_error_pct = {vpp_error_pct:.4g}")
    for side, (other, other_figures) in around.items():
        other_error = 100 * (model_figures[other].f0_ghz - other_figures.f0_ghz) / other_figures.f0_ghz
        print(f"code_{side}{AROUND} = {other}")
        print(f"f0_{side}{AROUND}_ghz = {other_figures.f0_ghz:.5g}")
        print(f"model_f0_{side}{AROUND}_ghz = {model_figures[other].f0_ghz:.5g}")
        print(f"model_error_{side}{AROUND}_pct = {other_error:.4g}")
    print(f"window_tau_ps = {1e12 * spacings.mean():.4g}")
    print(f"model_tau_ps = {parameters.tau_ps[code].mean():.4g}")
    print(f"window_tau_error_pct = {window_error_pct:.4g}")
    print(f"window_spread_pct = {switch_windows.spread_pct(starts):.4g}")
    print(f"window_overlap_worst_ps = {overlap_ps.max():.4g}")
    for number, value in enumerate(overlap_ps, 1):
        print(f"window_overlap_{number}{number + 1}_ps = {value:.4g}")
    print(f"model_share = {parameters.share:.4g}")
    print(f"model_fit_error_pct = {fitted.error_pct:.4g}")
    for kind, value in zip(environment.BRANCH_KINDS[:3], parameters.conductance[:3]):
        print(f"model_conductance_{kind} = {value:.4g}")
    clock.report()

    if options.transistor_search:
        transistor_code, transistor_figures = transistor_search(folder)
        print(f"transistor_search_code = {transistor_code}")
        for row in sorted(transistor_figures):
            print(f"transistor_f0_code{row}_ghz = {transistor_figures[row].f0_ghz:.5g}")
            print(f"model_f0_code{row}_ghz = {model_figures[row].f0_ghz:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spectrum.CaptureError, trim.TrimError, model.ModelError,
            switch_windows.WindowError) as error:
        print(f"trim testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
