# ============================================================================
# korlith/trimbench.py    trim testbench: DAC table, windows, search, pulse
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import spectrum, spice, trim, waveform

ROOT = spice.ROOT
WEIGHTS = (0.22, -0.69, 1.0, -1.0, 0.69, -0.22)
WINDOW_CODES = (0, 2, 4, 7, 10, 13, 16, 19, 22, 25, 28, 31)
PERIOD_NS = 5.0
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_nor2_1")
FIRST_TRIGGER_NS = 2.0
BRIDGE_TO_ANTENNA_S = 10e-12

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


def window_table(folder, table):
    """Start of every window at the switch gates, one trigger per vw step."""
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
             "rvw vw_source vw 1k", "rvwp vwp_source vwp 1k",
             "xcore trig en vw vwp vm1 vm2 vm3 vm4 vm5 vm6 outp outn vdd vdd_drv 0 korlith_core",
             reset_state("xcore"),
             f".tran 2p {stop:.3f}n 0 50p",
             ".control", "set num_threads=1",
             "save " + " ".join(WINDOW_NODES) + " vdd_drv antp antn",
             "run", "let half = v(vdd_drv)[0] / 2", "let vant = v(antp) - v(antn)", "wrdata antenna.txt vant"]
    for index in range(len(WINDOW_CODES)):
        for edge in range(7):
            lines.append(f"meas tran edge_{index}_{edge} when v({WINDOW_NODES[edge]})=half rise={index + 1}")
            lines.append(f"echo \"EDGE {index} {edge} $&edge_{index}_{edge}\"")
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder / "windows")
    edges = np.full((len(WINDOW_CODES), 7), np.nan)
    for index, edge, value in re.findall(r"^EDGE (\d+) (\d+) (\S+)$", log, re.M):
        edges[int(index), int(edge)] = float(value)
    if not np.all(np.isfinite(edges)):
        raise spice.SimulationError("an edge of the window run was not found")
    for index, moment in enumerate(times):
        if not (moment * 1e-9 < edges[index, 0] < (moment + PERIOD_NS / 2) * 1e-9):
            raise spice.SimulationError(f"edges of trigger {index} fall outside its period")
    return edges


def amplitudes(folder, edges, code=16):
    """Peak antenna voltage inside each window at one code, with the sign of its branch."""
    time, voltage = spectrum.read_capture(folder / "windows" / "antenna.txt")
    index = WINDOW_CODES.index(code)
    peaks = []
    for window, weight in enumerate(WEIGHTS):
        start, stop = edges[index, window] + BRIDGE_TO_ANTENNA_S, edges[index, window + 1] + BRIDGE_TO_ANTENNA_S
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise spice.SimulationError(f"no antenna samples inside window {window + 1}")
        peaks.append(float(np.max(np.sign(weight) * voltage[inside])))
    return peaks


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


def predicted_f0(widths, weights):
    """f0 of the rectangle sum with the measured widths and lobe amplitudes."""
    step = 0.25e-12
    f0 = []
    for row in widths:
        time = np.arange(0.0, 1e-9 + row.sum() + 3e-9, step)
        voltage = np.zeros_like(time)
        start = 1e-9
        for weight, width in zip(weights, row):
            voltage[(time >= start) & (time < start + width)] = weight
            start += width
        f0.append(spectrum.measure(time, voltage).f0_ghz)
    return f0


def whole_circuit(folder, code):
    lines = [preamble(folder),
             f".param code = {code}", ".param en_level = 1",
             "vtrig trig_source 0 pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0)",
             f".include {ROOT}/benches/environment.sp",
             "xkorlith trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6 outp outn vdd vdd_drv 0 korlith",
             reset_state("xkorlith.xcore"),
             ".tran 1p 7n 0 2p",
             ".control", "set num_threads=1", "save v(antp) v(antn)", "run",
             "let vant = v(antp) - v(antn)", "linearize vant", "wrdata antenna.txt vant", ".endc", ".end"]
    spice.run("\n".join(lines), folder / "pulse")
    time, voltage = spectrum.read_capture(folder / "pulse" / "antenna.txt")
    return spectrum.measure(time, voltage), waveform.lobes(voltage)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    table = dac_table(folder)
    edges = window_table(folder, table)
    widths = widths_by_code(np.diff(edges, axis=1))
    peaks = amplitudes(folder, edges)
    weights = [np.sign(weight) * peak for weight, peak in zip(WEIGHTS, peaks)]
    f0_table = predicted_f0(widths, weights)
    with open(folder / "trim_table.txt", "w") as handle:
        handle.write("# code vw_v vwp_v tau1..tau6_ps predicted_f0_ghz\n")
        for code in range(trim.CODES):
            taus = " ".join(f"{value * 1e12:.2f}" for value in widths[code])
            handle.write(f"{code} {table[code][0]:.4f} {table[code][1]:.4f} {taus} {f0_table[code]:.4f}\n")
    # A part whose range misses the target fails its trim. The testbench
    # still simulates the end code nearest the target, so the pulse figures
    # of that corner are known, and says plainly that the target was missed.
    try:
        result = trim.search_table(f0_table)
        code = result.code
    except trim.OutOfRange as error:
        print(f"trim search: {error}", file=sys.stderr)
        result, code = None, error.nearest
    predicted = f0_table[code]
    figures, signs = whole_circuit(folder, code)
    print(f"code = {code}")
    print(f"target_in_range = {int(result is not None)}")
    if result:
        print(f"step_pct = {result.step_pct:.4g}")
    print(f"step_largest_pct = {largest_step(np.diff(edges, axis=1)):.4g}")
    print(f"predicted_f0_ghz = {predicted:.5g}")
    print(f"tau_code0_ps = {widths[0].mean() * 1e12:.4g}")
    print(f"tau_code31_ps = {widths[-1].mean() * 1e12:.4g}")
    print(f"f0_ghz = {figures.f0_ghz:.5g}")
    print(f"vpp_v = {figures.vpp_v:.4g}")
    print(f"bw10_ghz = {figures.bw10_ghz:.4g}")
    print(f"lobes = {len(signs)}")
    for window, peak in enumerate(peaks, 1):
        print(f"amplitude_branch{window}_v = {peak:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spectrum.CaptureError, trim.TrimError) as error:
        print(f"trim testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
