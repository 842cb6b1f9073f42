# ============================================================================
# korlith/branch_run.py    lone and neighbouring-pair branch runs, model fits
# ============================================================================

import re

import numpy as np

from . import environment, model, spice

OUTPUT_STAGE = spice.ROOT / "circuits" / "output_stage.sp"
BRANCH_TYPES = {1: "low", 2: "mid", 3: "high", 4: "high", 5: "mid", 6: "low"}
RAIL_OF_TYPE = environment.rail_values()

# The top-rail branch fires alone to give h_out. Every other segment fires a
# neighbouring pair of opposite sign with its edges spaced as the whole
# circuit spaces them at the corner, because at the slow corners the two
# windows stay on together for about 45 ps and fight through the bridge.
# Each branch takes its start from the pair with its predecessor and its end
# from the pair with its successor.
#
# The kit buffers' edges are sharper than the baluns', so the pairs overlap
# by less than the whole circuit does (16 to 41 ps against 41 to 50 ps at
# slow_hot). Pairs timed to the whole circuit's starts and stops, each chain
# on its own buffer, put the summed model about 6 % under the transistors at
# slow_hot, so the fight of a branch with both neighbours is not the sum of
# its two pair fits, and the buffer timing is kept.
LONE = (3,)
PAIRS = ((1, 2), (2, 3), (3, 4), (4, 5), (5, 6))
SEGMENTS = (LONE, *PAIRS)

# The last branch of a segment is stopped 100 ps after its start edges,
# because the short stage's chain and seventh NOR are faster than a start
# chain and its pulse gate. Spaced by tau, the short stage cut the second
# branch of a pair after 16 to 34 ps at slow_hot.
SEGMENT_NS = 2.0
OPEN_NS = 0.4
LAST_WINDOW_PS = 100.0
EDGE_PS = 100.0
BACK_NS = 1.4
STEP_PS = 1.0
RECORD_PS = (-300.0, 1300.0)
SHIFT_LIMIT_PS = 60.0
SHIFT_STEP_PS = 0.5
COARSE_STEP_PS = 5.0
FIT_ROUNDS = 2
RIDGE_PCT_PER_PS2 = 2e-4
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


def edge_times(index, fired, spacing_ps):
    """Times of E(first - 1) to E(last), ns; the short stage's E6 edge comes with the last."""
    times = [index * SEGMENT_NS + OPEN_NS]
    for branch in fired[:-1]:
        times.append(times[-1] + spacing_ps[branch - 1] * 1e-3)
    times.append(times[-1] + LAST_WINDOW_PS * 1e-3)
    return times, times[-1]


def segment(index, fired, sizes, spacing_ps):
    """One full bridge on its own pads with the branches in fired conducting."""
    tag = f"s{index}"
    times, closed = edge_times(index, fired, spacing_ps)
    back = times[0] + BACK_NS
    first = fired[0] - 1
    lines = [f"* ==== Branches {', '.join(map(str, fired))}, segment {index} ===="]

    # edges E(k) and EB(k) of every window boundary
    for offset, moment in enumerate(times):
        k = first + offset
        lines += edge(f"e{k}_{tag}", moment, back) + edge(f"eb{k}_{tag}", moment, back, rising=False)

    # start chains feed the next branch's gate, stop chains the previous one's
    for offset in range(len(times)):
        k = first + offset
        if offset < len(fired):
            lines += [f"xstart_e{k}_{tag} e{k}_{tag} ebs{k}_{tag} vdd_drv 0 {sizes[f'xstart_e{k}']}",
                      f"xstart_eb{k}_{tag} eb{k}_{tag} es{k}_{tag} vdd_drv 0 {sizes[f'xstart_eb{k}']}"]
        if offset > 0:
            lines += [f"xstop_eb{k}_{tag} eb{k}_{tag} ed{k}_{tag} vdd_drv 0 {sizes[f'xstop_eb{k}']}",
                      f"xstop_e{k}_{tag} e{k}_{tag} ebd{k}_{tag} vdd_drv 0 {sizes[f'xstop_e{k}']}"]
    for branch in fired:
        lines.append(f"xgate{branch}_{tag} es{branch - 1}_{tag} ebs{branch - 1}_{tag} ed{branch}_{tag} "
                     f"ebd{branch}_{tag} ep{branch}_{tag} epn{branch}_{tag} vdd_drv 0 {sizes[f'xgate{branch}']}")

    # short stage: the E0 chain of branch 1 where it fires, else its own E0
    # edge well before the pulse; closed through the E6 chain and seventh NOR
    if first == 0:
        short_open = f"ebs0_{tag}"
    else:
        lines += edge(f"ez_{tag}", times[0] - 0.3, back)
        lines.append(f"xdz_{tag} ez_{tag} ebz_{tag} vdd_drv 0 {sizes['xstart_e0']}")
        lines.append(f"cw_ebz_{tag} ebz_{tag} 0 20f")
        short_open = f"ebz_{tag}"
    lines += edge(f"ex_{tag}", closed, back)
    lines += [f"xdq_{tag} ex_{tag} ebq_{tag} vdd_drv 0 {sizes['xstart_e6']}",
              f"xgq_{tag} 0 ebq_{tag} 0 vdd_drv esq_{tag} open_{tag} vdd_drv 0 {sizes['xgate7']}",
              f"xshort_{tag} {short_open} esq_{tag} outp_{tag} outn_{tag} 0 bridge_short"]

    # the bridge, idle branches with their gates off
    for n in range(1, 7):
        kind = BRANCH_TYPES[n]
        outa, outb = (f"outp_{tag}", f"outn_{tag}") if n % 2 else (f"outn_{tag}", f"outp_{tag}")
        lines.append(f"xrail{n}_{tag} vm{n} rail{n}_{tag} 0 rail_filter")
        if n in fired:
            lines.append(f"xbranch{n}_{tag} ep{n}_{tag} epn{n}_{tag} rail{n}_{tag} {outa} {outb} 0 bridge_branch_{kind}")
        else:
            lines.append(f"xbranch{n}_{tag} 0 vdd_drv rail{n}_{tag} {outa} {outb} 0 bridge_branch_{kind}")

    # estimated wiring as in the output stage
    nets = [f"esq_{tag}", f"outp_{tag}", f"outn_{tag}"]
    for offset in range(len(times)):
        k = first + offset
        if offset < len(fired):
            nets += [f"ebs{k}_{tag}", f"es{k}_{tag}"]
        if offset > 0:
            nets += [f"ed{k}_{tag}", f"ebd{k}_{tag}"]
    for net in nets:
        lines.append(f"cw_{net} {net} 0 20f")
    for branch in fired:
        lines += [f"cw_ep{branch}_{tag} ep{branch}_{tag} 0 10f", f"cw_epn{branch}_{tag} epn{branch}_{tag} 0 10f"]

    # pads, bond wires and antenna as in the test environment
    lines += [f"cpadp_{tag} outp_{tag} 0 100f", f"cpadn_{tag} outn_{tag} 0 100f",
              f"rbondp_{tag} outp_{tag} bondp_{tag} 0.15", f"rbondn_{tag} outn_{tag} bondn_{tag} 0.15",
              f"lbondp_{tag} bondp_{tag} antp_{tag} 0.6n", f"lbondn_{tag} bondn_{tag} antn_{tag} 0.6n",
              f"cboardp_{tag} antp_{tag} 0 100f", f"cboardn_{tag} antn_{tag} 0 100f",
              f"rantenna_{tag} antp_{tag} antn_{tag} 50"]
    return lines


def simulate(folder, preamble, spacing_ps):
    """Antenna, EP of every fired branch and the short stage's gate of each segment, on a uniform grid.

    spacing_ps holds the six window spacings that the pairs' edges follow."""
    sizes = stage_sizes()
    lines = [preamble, f".include {spice.ROOT}/benches/supplies.sp"]
    lines += [f"xdecap{k} vdd_drv 0 supply_decap" for k in range(1, 6)]
    for index, fired in enumerate(SEGMENTS):
        lines += segment(index, fired, sizes, spacing_ps)
    stop = len(SEGMENTS) * SEGMENT_NS
    vectors, names, saved = [], [], ["vdd_drv"]
    for index, fired in enumerate(SEGMENTS):
        tag = f"s{index}"
        vectors.append(f"vant_{tag}")
        names.append(f"vant_{tag}")
        saved += [f"antp_{tag}", f"antn_{tag}", f"esq_{tag}"]
        for branch in fired:
            vectors.append(f"v(ep{branch}_{tag})")
            names.append(f"ep{branch}_{tag}")
            saved.append(f"ep{branch}_{tag}")
        vectors.append(f"v(esq_{tag})")
        names.append(f"es_{tag}")
    lines += [f".tran 1p {stop:.3f}n 0 2p",
              ".control", "set num_threads=1",
              "save " + " ".join(saved),
              "run",
              *[f"let vant_s{k} = v(antp_s{k}) - v(antn_s{k})" for k in range(len(SEGMENTS))],
              "let supply = v(vdd_drv)",
              "linearize " + " ".join(vectors) + " supply",
              "wrdata branches.txt " + " ".join(vectors) + " supply",
              ".endc", ".end"]
    spice.run("\n".join(lines), folder / "branch")
    return read_records(folder / "branch" / "branches.txt")


def read_records(path):
    """Records of every segment from the branch run's wrdata file."""
    names = []
    for index, fired in enumerate(SEGMENTS):
        names += [f"vant_s{index}", *[f"ep{branch}_s{index}" for branch in fired], f"es_s{index}"]
    columns = spice.read_columns(path, names + ["supply"])
    supply = columns["supply"][0]
    records = []
    for index, fired in enumerate(SEGMENTS):
        tag = f"s{index}"
        opened = (index * SEGMENT_NS + OPEN_NS) * 1e-9
        grid = opened + np.arange(RECORD_PS[0], RECORD_PS[1], STEP_PS) * 1e-12
        record = {"fired": fired, "time": grid,
                  "vant": np.interp(grid, columns["x"], columns[f"vant_{tag}"])}
        # rise of each fired EP, then of the short stage's gate
        gates = [f"ep{branch}_{tag}" for branch in fired] + [f"es_{tag}"]
        record["rises"] = [crossing_ramp(columns["x"], columns[name], supply) for name in gates]
        records.append(record)
    return records


def crossing_ramp(time, voltage, supply, span=5e-12):
    """First rising half-swing crossing and the full width of the linear ramp
    with the slope found there. A window shorter than its ramps leaves a
    triangle that never reaches 90 %, so no 10-90 % time is taken."""
    half = supply / 2
    above = np.nonzero((voltage[:-1] < half) & (voltage[1:] >= half))[0]
    if above.size == 0:
        raise spice.SimulationError("a gate of the branch run never rose")
    k = above[0]
    middle = time[k] + (half - voltage[k]) / (voltage[k + 1] - voltage[k]) * (time[k + 1] - time[k])
    before, after = np.interp([middle - span, middle + span], time, voltage)
    slope = (after - before) / (2 * span)
    if not slope > 0:
        raise spice.SimulationError(f"the gate crossing half swing at {middle * 1e9:.3f} ns does not rise")
    return middle, supply / slope


# ==== Fits ======================================================================
def sources(record, shifts):
    """g(t) of every fired branch; shifts holds (start_ps, end_ps) per fired branch."""
    rises = record["rises"]
    windows = []
    for position, (start_ps, end_ps) in enumerate(shifts):
        (start, rise), (stop, fall) = rises[position], rises[position + 1]
        windows.append(model.window(record["time"], start + start_ps * 1e-12, stop + end_ps * 1e-12, rise, fall))
    return windows


def response_of(record):
    """h_out from the lone branch with unshifted windows, scaled to unit DC gain."""
    branch = record["fired"][0]
    target = model.SIGNS[branch - 1] * record["vant"]
    raw = model.fit_response(sources(record, [(0.0, 0.0)])[0], target, POLES, ZEROS)
    gain = raw.gain()
    if not np.isfinite(gain) or gain <= 0:
        raise model.ModelError(f"fitted output response has DC gain {gain}")
    return model.Response(raw.feedback, tuple(value / gain for value in raw.feedforward))


def through(impulse, source):
    """source filtered by h_out, by FFT; the record is zero-padded, so no wrap-around."""
    size = 2 * source.size
    return np.fft.irfft(np.fft.rfft(source, size) * np.fft.rfft(impulse, size), size)[:source.size]


def fit_records(impulse, records, outer=None):
    """Conduction shifts of every fired branch in every record, with one
    amplitude per branch shared by all the records it fires in.

    The end of one branch and the start of the next trade against each other
    where they overlap, and a search over one shift at a time stopped in a
    false minimum with the two windows crossed. Each such pair of shifts is
    therefore searched together, on a coarse grid and then finer ones.

    Where a pair's output fixes only the sum of the two boundary shifts, the
    misfit runs along a flat valley with false minima up to 60 ps out, so
    every shift carries a small cost (RIDGE_PCT_PER_PS2, 0.45 % of misfit at
    30 ps) and the fit takes the smallest shifts that the record supports.

    outer holds, per record, whether the start of its first branch and the
    end of its last are fitted or held at zero. A pair's first branch starts
    and its last ends with no neighbour conducting, unlike the whole
    circuit, and left free these two shifts ran to the limit of the search
    with the amplitudes trading against them."""
    outer = outer or [(True, True)] * len(records)
    shifts = [[[0.0, 0.0] for _ in record["fired"]] for record in records]
    peaks = [np.max(np.abs(record["vant"])) for record in records]
    if not all(np.isfinite(peak) and peak > 0 for peak in peaks):
        raise model.ModelError("a branch run record is empty or not finite")
    columns = sorted({branch for record in records for branch in record["fired"]})

    def shapes_of(index, trial):
        record = records[index]
        return [model.SIGNS[branch - 1] * through(impulse, window) / peaks[index]
                for branch, window in zip(record["fired"], sources(record, trial))]

    shapes = [shapes_of(index, shifts[index]) for index in range(len(records))]

    def solve(candidate):
        matrix = np.zeros((sum(record["time"].size for record in records), len(columns)))
        target = np.concatenate([record["vant"] / peak for record, peak in zip(records, peaks)])
        row = 0
        for record, record_shapes in zip(records, candidate):
            for branch, shape in zip(record["fired"], record_shapes):
                matrix[row:row + shape.size, columns.index(branch)] = shape
            row += record["time"].size
        amplitudes, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        misfit = matrix @ amplitudes - target
        return float(np.sqrt(np.mean(misfit ** 2))), amplitudes, misfit

    def search(index, cells, grids):
        best = (np.inf, None)
        for values in np.array(np.meshgrid(*grids)).reshape(len(cells), -1).T:
            trial = [list(pair) for pair in shifts[index]]
            for (position, side), value in zip(cells, values):
                trial[position][side] = value
            candidate = list(shapes)
            candidate[index] = shapes_of(index, trial)
            error = 100 * solve(candidate)[0] + RIDGE_PCT_PER_PS2 * sum(value ** 2 for pair in trial for value in pair)
            if error < best[0]:
                best = (error, trial)
        shifts[index] = best[1]
        shapes[index] = shapes_of(index, shifts[index])

    grids = [np.arange(-SHIFT_LIMIT_PS, SHIFT_LIMIT_PS + 0.01, COARSE_STEP_PS),
             np.arange(-COARSE_STEP_PS, COARSE_STEP_PS + 0.01, 1.0),
             np.arange(-1.0, 1.01, SHIFT_STEP_PS)]
    for _ in range(FIT_ROUNDS):
        for index, record in enumerate(records):
            count = len(record["fired"])
            fit_start, fit_end = outer[index]
            groups = [[(k, 1), (k + 1, 0)] for k in range(count - 1)]
            groups = ([[(0, 0)]] if fit_start else []) + groups + ([[(count - 1, 1)]] if fit_end else [])
            for cells in groups:
                search(index, cells, [grids[0]] * len(cells))
                for grid in grids[1:]:
                    search(index, cells, [shifts[index][position][side] + grid for position, side in cells])

    _, amplitudes, misfit = solve(shapes)
    errors, row = [], 0
    for record in records:
        part = misfit[row:row + record["time"].size]
        errors.append(100 * float(np.sqrt(np.mean(part ** 2))))
        row += record["time"].size
    for record, record_shifts in zip(records, shifts):
        if any(abs(value) >= SHIFT_LIMIT_PS for pair in record_shifts for value in pair):
            raise model.ModelError(f"a conduction shift of branches {record['fired']} runs to the fit's limit")
    if not np.all(amplitudes > 0):
        raise model.ModelError("a branch fits a lobe of the wrong sign")
    return ([[tuple(pair) for pair in record_shifts] for record_shifts in shifts],
            dict(zip(columns, (float(value) for value in amplitudes))), errors)


def fit(records, rails=None):
    """h_out from the lone branch, then every branch's start from the pair with
    its predecessor, its end from the pair with its successor and its
    amplitude from both.

    Each pair is fitted on its own. One amplitude per branch shared by its two
    pairs raised the misfit of every pair to 1.5 to 4.9 % and sent the 0.238 V
    gains to 1.4 and 2.6 per rail volt at slow_hot, because the amplitude
    that a branch shows depends on the neighbour it fights.

    Returns the response, the six model.Branch entries and the fit error of
    each pair in %."""
    rails = rails or model.RAILS
    by_fired = {record["fired"]: record for record in records}
    missing = [fired for fired in SEGMENTS if fired not in by_fired]
    if missing:
        raise model.ModelError(f"branch run lacks segments {missing}")
    response = response_of(by_fired[LONE])
    impulse = response.apply(np.eye(1, by_fired[LONE]["time"].size)[0])

    starts, ends, amplitudes, errors = {}, {}, {n: [] for n in range(1, 7)}, {}
    for first, second in PAIRS:
        shifts, values, error = fit_records(impulse, [by_fired[(first, second)]], [(first == 1, second == 6)])
        ends[first] = shifts[0][0][1]
        starts[second] = shifts[0][1][0]
        if first == 1:
            starts[first] = shifts[0][0][0]
        if second == 6:
            ends[second] = shifts[0][1][1]
        amplitudes[first].append(values[first])
        amplitudes[second].append(values[second])
        errors[(first, second)] = error[0]
    branches = tuple(model.Branch(gain=float(np.mean(amplitudes[n])) / rails[n - 1],
                                  start_ps=float(starts[n]), end_ps=float(ends[n])) for n in range(1, 7))
    return response, branches, errors
