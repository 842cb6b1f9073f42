# ============================================================================
# korlith/branch_run.py    lone branch lobes, output response and rail fits
# ============================================================================

import re

import numpy as np

from . import environment, model, spice

OUTPUT_STAGE = spice.ROOT / "circuits" / "output_stage.sp"
BRANCH_TYPES = {1: "low", 2: "mid", 3: "high", 4: "high", 5: "mid", 6: "low"}
RAIL_OF_TYPE = environment.rail_values()

# The three rail values fire one after another, each through its own branch
# (1, 2 and 3) in a full bridge of its own, so one run gives h_out and A(vm).
# A(vm) is taken here and not from the windows run, because there each lobe
# overlaps its neighbours and has passed through h_out, so its peak is not
# its amplitude.
# The stop edges follow the start edges by 92 ps, because the short stage's
# chain and seventh NOR are faster than a start chain and its pulse gate, and
# that leaves a window of about 70 ps at typical. A 68 ps spacing gave 45 ps
# windows, and h_out fitted to those put the model 3.3 % above the
# transistors at the trimmed code.
SEGMENTS = (3, 2, 1)
SEGMENT_NS = 3.0
OPEN_NS = 1.0
WINDOW_PS = 92.0
EDGE_PS = 100.0
BACK_NS = 1.6
STEP_PS = 1.0
RECORD_PS = (-300.0, 1300.0)
SHIFT_LIMIT_PS = 25.0
POLES = 2
ZEROS = 4


def stage_sizes():
    """Instance parameters of every driver chain and pulse gate of the output stage."""
    text = OUTPUT_STAGE.read_text()
    sizes = {}
    for name, cell, parameters in re.findall(r"(?m)^(x(?:start|stop)_e?b?\d|xgate\d)\s.*?\s(edge_driver|pulse_gate)\s+([^$\n]*)",
                                             text):
        sizes[name] = f"{cell} {parameters.strip()}"
    needed = [f"x{kind}_{edge}{k}" for kind in ("start", "stop") for edge in ("e", "eb") for k in range(7)]
    needed += [f"xgate{n}" for n in range(1, 8)]
    missing = [name for name in needed if name not in sizes]
    if missing:
        raise spice.SimulationError(f"output stage lacks {', '.join(missing)}")
    return sizes


def edge(name, rise_ns, back_ns, rising=True):
    """A kit buffer fed by a PWL source with 100 ps edges, from the trigger bench's form."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    edge_ns = EDGE_PS * 1e-3
    points = (f"0 {low} {rise_ns:.4f}n {low} {rise_ns + edge_ns:.4f}n {high} "
              f"{back_ns:.4f}n {high} {back_ns + edge_ns:.4f}n {low}")
    return [f"vsrc_{name} src_{name} 0 pwl({points})",
            f"xbuf_{name} {name} src_{name} vdd 0 sg13g2_buf_4"]


def segment(index, branch, sizes):
    """One full bridge on its own pads with only branch n fired."""
    tag = f"s{index}"
    opened = index * SEGMENT_NS + OPEN_NS
    closed = opened + WINDOW_PS * 1e-3
    back = opened + BACK_NS
    lines = [f"* ==== Branch {branch} alone, segment {index} ===="]

    # edges E(n-1), E(n) and the short stage's E0 and E6
    lines += edge(f"ea_{tag}", opened, back) + edge(f"eba_{tag}", opened, back, rising=False)
    lines += edge(f"eb_{tag}", closed, back) + edge(f"ebb_{tag}", closed, back, rising=False)
    lines += edge(f"ez_{tag}", opened - 0.3, back) + edge(f"ex_{tag}", closed, back)

    # drivers and pulse gate of the fired branch, sized as in the output stage
    start, stop = branch - 1, branch
    lines += [f"xds_{tag} ea_{tag} ebs_{tag} vdd_drv 0 {sizes[f'xstart_e{start}']}",
              f"xdsb_{tag} eba_{tag} es_{tag}_n vdd_drv 0 {sizes[f'xstart_eb{start}']}",
              f"xdd_{tag} ebb_{tag} ed_{tag} vdd_drv 0 {sizes[f'xstop_eb{stop}']}",
              f"xddb_{tag} eb_{tag} ebd_{tag} vdd_drv 0 {sizes[f'xstop_e{stop}']}",
              f"xgate_{tag} es_{tag}_n ebs_{tag} ed_{tag} ebd_{tag} ep_{tag} epn_{tag} vdd_drv 0 {sizes[f'xgate{branch}']}"]

    # short stage, opened by E0 and closed through the E6 chain and seventh NOR
    lines += [f"xdz_{tag} ez_{tag} ebz_{tag} vdd_drv 0 {sizes['xstart_e0']}",
              f"xdq_{tag} ex_{tag} ebq_{tag} vdd_drv 0 {sizes['xstart_e6']}",
              f"xgq_{tag} 0 ebq_{tag} 0 vdd_drv esq_{tag} open_{tag} vdd_drv 0 {sizes['xgate7']}",
              f"xshort_{tag} ebz_{tag} esq_{tag} outp_{tag} outn_{tag} 0 bridge_short"]

    # the bridge, idle branches with their gates off
    for n in range(1, 7):
        kind = BRANCH_TYPES[n]
        outa, outb = (f"outp_{tag}", f"outn_{tag}") if n % 2 else (f"outn_{tag}", f"outp_{tag}")
        lines.append(f"xrail{n}_{tag} vm{n} rail{n}_{tag} 0 rail_filter")
        if n == branch:
            lines.append(f"xbranch{n}_{tag} ep_{tag} epn_{tag} rail{n}_{tag} {outa} {outb} 0 bridge_branch_{kind}")
        else:
            lines.append(f"xbranch{n}_{tag} 0 vdd_drv rail{n}_{tag} {outa} {outb} 0 bridge_branch_{kind}")

    # estimated wiring as in the output stage
    for net, farad in ((f"ebs_{tag}", "20f"), (f"es_{tag}_n", "20f"), (f"ed_{tag}", "20f"), (f"ebd_{tag}", "20f"),
                       (f"ebz_{tag}", "20f"), (f"esq_{tag}", "20f"), (f"ep_{tag}", "10f"), (f"epn_{tag}", "10f"),
                       (f"outp_{tag}", "20f"), (f"outn_{tag}", "20f")):
        lines.append(f"cw_{net} {net} 0 {farad}")

    # pads, bond wires and antenna as in the test environment
    lines += [f"cpadp_{tag} outp_{tag} 0 100f", f"cpadn_{tag} outn_{tag} 0 100f",
              f"rbondp_{tag} outp_{tag} bondp_{tag} 0.15", f"rbondn_{tag} outn_{tag} bondn_{tag} 0.15",
              f"lbondp_{tag} bondp_{tag} antp_{tag} 0.6n", f"lbondn_{tag} bondn_{tag} antn_{tag} 0.6n",
              f"cboardp_{tag} antp_{tag} 0 100f", f"cboardn_{tag} antn_{tag} 0 100f",
              f"rantenna_{tag} antp_{tag} antn_{tag} 50"]
    return lines


def simulate(folder, preamble):
    """Lobe, EP and short-stage gate of each lone branch, on a uniform grid."""
    sizes = stage_sizes()
    lines = [preamble, f".include {spice.ROOT}/benches/supplies.sp"]
    lines += [f"xdecap{k} vdd_drv 0 supply_decap" for k in range(1, 6)]
    for index, branch in enumerate(SEGMENTS):
        lines += segment(index, branch, sizes)
    stop = len(SEGMENTS) * SEGMENT_NS
    vectors = []
    for index in range(len(SEGMENTS)):
        vectors += [f"vant_s{index}", f"v(ep_s{index})", f"v(esq_s{index})"]
    lines += [f".tran 0.5p {stop:.3f}n 0 1p",
              ".control", "set num_threads=1",
              "save vdd_drv " + " ".join(f"antp_s{k} antn_s{k} ep_s{k} esq_s{k}" for k in range(len(SEGMENTS))),
              "run",
              *[f"let vant_s{k} = v(antp_s{k}) - v(antn_s{k})" for k in range(len(SEGMENTS))],
              "let supply = v(vdd_drv)",
              "linearize " + " ".join(vectors) + " supply",
              "wrdata branches.txt " + " ".join(vectors) + " supply",
              ".endc", ".end"]
    spice.run("\n".join(lines), folder / "branch")
    names = [name for k in range(len(SEGMENTS)) for name in (f"vant{k}", f"ep{k}", f"es{k}")] + ["supply"]
    columns = spice.read_columns(folder / "branch" / "branches.txt", names)
    records = []
    half = 0.5 * columns["supply"][0]
    for index, branch in enumerate(SEGMENTS):
        opened = (index * SEGMENT_NS + OPEN_NS) * 1e-9
        grid = opened + np.arange(RECORD_PS[0], RECORD_PS[1], STEP_PS) * 1e-12
        record = {name: np.interp(grid, columns["x"], columns[f"{name}{index}"]) for name in ("vant", "ep", "es")}
        # even branches drive outn, so their lobe is turned positive
        record["vant"] = model.SIGNS[branch - 1] * record["vant"]
        record["time"] = grid
        record["branch"] = branch
        record["rail"] = RAIL_OF_TYPE[BRANCH_TYPES[branch]]
        record["ep_rise"] = crossing_ramp(grid, record["ep"], half)
        record["es_rise"] = crossing_ramp(grid, record["es"], half)
        records.append(record)
    return records


def crossing_ramp(time, voltage, half):
    """Half-swing crossing of the first rise and the full width of a linear ramp with its 10-90 % time."""
    def first_rise(level):
        above = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
        if above.size == 0:
            raise spice.SimulationError("a gate of the branch run never rose")
        k = above[0]
        return time[k] + (level - voltage[k]) / (voltage[k + 1] - voltage[k]) * (time[k + 1] - time[k])
    t50 = first_rise(half)
    t10, t90 = first_rise(0.2 * half), first_rise(1.8 * half)
    return t50, (t90 - t10) / 0.8


def source_of(record, start_ps=0.0, end_ps=0.0):
    (start, rise), (stop, fall) = record["ep_rise"], record["es_rise"]
    return model.window(record["time"], start + start_ps * 1e-12, stop + end_ps * 1e-12, rise, fall)


def fit(records):
    """h_out from the top-rail branch, then the gain and conduction shifts of every rail value.

    h_out is scaled to unit DC gain, so each rail's gain is its lobe per rail
    volt; the top rail's gate defines the zero of both shifts."""
    by_rail = {record["rail"]: record for record in records}
    high = by_rail[RAIL_OF_TYPE["high"]]
    raw = model.fit_response(source_of(high), high["vant"], POLES, ZEROS)
    gain = raw.gain()
    if not np.isfinite(gain) or gain <= 0:
        raise model.ModelError(f"fitted output response has DC gain {gain}")
    response = model.Response(raw.feedback, tuple(value / gain for value in raw.feedforward))
    impulse = response.apply(np.eye(1, high["time"].size)[0])

    rails, errors = [], {}
    for volts in sorted(by_rail):
        record = by_rail[volts]
        target = record["vant"]
        best = (np.inf, 0.0, 0.0, 0.0)
        shifts = np.arange(-SHIFT_LIMIT_PS, SHIFT_LIMIT_PS + 0.25, 0.5)
        start_ps = end_ps = 0.0
        if volts != RAIL_OF_TYPE["high"]:
            for _ in range(3):
                for which in ("start", "end"):
                    trials = []
                    for shift in shifts:
                        trial = (shift, end_ps) if which == "start" else (start_ps, shift)
                        trials.append((residual(impulse, record, target, *trial), *trial))
                    _, start_ps, end_ps = min(trials)[:3]
        error, amplitude = residual(impulse, record, target, start_ps, end_ps, with_amplitude=True)
        if abs(start_ps) >= SHIFT_LIMIT_PS or abs(end_ps) >= SHIFT_LIMIT_PS:
            raise model.ModelError(f"conduction shift of the {volts} V branch runs to the fit's limit")
        rails.append(model.Rail(volts=volts, gain=amplitude / volts, start_ps=start_ps, end_ps=end_ps))
        errors[volts] = error
    return response, tuple(rails), errors


def residual(impulse, record, target, start_ps, end_ps, with_amplitude=False):
    """RMS misfit against the lobe's peak, in %, with the best amplitude."""
    shape = np.convolve(source_of(record, start_ps, end_ps), impulse)[:target.size]
    amplitude = float(np.dot(shape, target) / np.dot(shape, shape))
    error = 100 * np.sqrt(np.mean((amplitude * shape - target) ** 2)) / np.max(np.abs(target))
    return (error, amplitude) if with_amplitude else error
