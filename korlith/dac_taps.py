# ============================================================================
# korlith/dac_taps.py    rppd segment table of the trim DAC string
# ============================================================================

import argparse
import csv
import math
import re
from pathlib import Path

CODES = 32
WIDTH_UM = 0.5
MAX_LENGTH_UM = 40.0
MIN_LENGTH_UM = 1.0
MIN_BCS_COLD_OHM = 405e3

# rppd as the kit models it: weff = w + 2 x 6 nm, 35 ohm um per contact end,
# tc1 170 ppm/K on the body and -950 ppm/K on the ends
SHEET_OHM = {"typical": 260.0, "bcs": 234.0}
WIDTH_BIAS_UM = 0.012
END_OHM_UM = 35.0
COLD_BODY = 1 - 170e-6 * 47 + 0.4e-6 * 47 ** 2
COLD_END = 1 + 950e-6 * 47

TITLE = "* ==== String, vss end first"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
LINE_BENCHES = {BENCHES / "line.sp": (0, 16, 31), BENCHES / "idle_time.sp": (16,)}

# Code 0 must stay under the slow corners' limit of about 58 ps and code 31
# above the fast corners' 76 ps, each with 0.5 ps for the table's
# interpolation.
SLOW_CORNERS = ("slow_cold", "slow_hot")
FAST_CORNERS = ("fast_cold", "fast_hot")
TAU_CODE0_MAX_PS = 57.5
TAU_CODE31_MIN_PS = 76.5
RANGE_GRID = 0.005

# Below about 0.33 vdd the switches are off and tau lies on a floor. Codes
# there give no step, and at the fast corners the drawn line's windows at the
# lowest tap came out as short as one gate ramp, so code 0 starts no lower
# than the end of the slow corners' floor, where their range limit binds.
FLOOR_RISE = 0.006


def linear_taps(low=0.34, span=0.50):
    """vw as a fraction of vdd for every code, evenly spaced."""
    return [low + span * code / (CODES - 1) for code in range(CODES)]


def read_sweep(sweep_csv):
    """vw fractions and log tau of one tau-vw table."""
    with open(sweep_csv) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))][1:]
    fractions = [float(row[0]) for row in rows]
    log_tau = [math.log(float(row[2])) for row in rows]
    if any(b <= a for a, b in zip(log_tau, log_tau[1:])):
        raise ValueError(f"{sweep_csv}: tau does not rise with vw")
    return fractions, log_tau


def corner_sweeps(sweep_csv):
    """The given table and the tables of the other corners beside it."""
    paths = sorted(Path(sweep_csv).parent.glob("tau_vw_*.csv"))
    sweeps = {path.stem[len("tau_vw_"):]: read_sweep(path) for path in paths}
    grids = {tuple(fractions) for fractions, _ in sweeps.values()}
    if len(grids) != 1:
        raise ValueError("the corner sweeps do not share one vw grid")
    return sweeps


def interpolate(xs, ys, x):
    for x_a, x_b, y_a, y_b in zip(xs, xs[1:], ys, ys[1:]):
        if x_a <= x <= x_b:
            return y_a + (y_b - y_a) * (x - x_a) / (x_b - x_a)
    raise ValueError(f"{x} outside the sweep")


def worst_rise(sweeps, low, high):
    """Largest rise of log tau over the corners from vw fraction low to high."""
    return max(interpolate(fractions, logs, high) - interpolate(fractions, logs, low)
               for fractions, logs in sweeps.values())


def next_tap(sweeps, low, step, top):
    """Highest vw fraction up to top whose worst corner rises by step at most."""
    if worst_rise(sweeps, low, top) <= step:
        return top
    below, above = low, top
    for _ in range(50):
        middle = (below + above) / 2
        if worst_rise(sweeps, low, middle) <= step:
            below = middle
        else:
            above = middle
    return below


def minimax_taps(sweeps, low, high):
    """vw fractions from low to high where every step is the largest that the
    worst corner at that code allows, so no corner carries a larger step than
    it must."""
    smallest, largest = 0.0, worst_rise(sweeps, low, high)
    for _ in range(60):
        step = (smallest + largest) / 2
        tap = low
        for _ in range(CODES - 1):
            tap = next_tap(sweeps, tap, step, high)
        if tap >= high:
            largest = step
        else:
            smallest = step
    taps = [low]
    for _ in range(CODES - 2):
        taps.append(next_tap(sweeps, taps[-1], largest, high))
    taps.append(high)
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise ValueError("taps do not rise with the code")
    return taps


def corner_taus(sweeps, vw_fractions):
    """log tau at every tap, per corner, from the tables."""
    return {name: [interpolate(fractions, log_tau, x) for x in vw_fractions]
            for name, (fractions, log_tau) in sweeps.items()}


def largest_step(logs):
    return max(b - a for a, b in zip(logs, logs[1:]))


def floor_end(sweeps, points):
    """Index of the last point where the slow corners' tau stays on its floor."""
    last = 0
    for index, point in enumerate(points):
        on_floor = all(interpolate(*sweeps[name], point) - sweeps[name][1][0] <= math.log(1 + FLOOR_RISE)
                       for name in SLOW_CORNERS)
        if not on_floor:
            break
        last = index
    return last


def geometric_taps(sweep_csv):
    """vw fractions that step tau evenly in log tau from code to code.

    The switch threshold bends each corner's curve at another vw, so every
    step is sized on the corner whose tau rises most there (minimax_taps)
    and the largest step is the same at every code. The ends are the pair
    that meets both range limits with the smallest largest step.
    Code 0 goes to the end of the floor when the slow corners miss their
    limit even there, and step_report shows the miss.
    """
    sweeps = corner_sweeps(sweep_csv)
    grid = next(iter(sweeps.values()))[0]
    points = [round(grid[0] + RANGE_GRID * index, 6)
              for index in range(int(round((grid[-1] - grid[0]) / RANGE_GRID)) + 1)]
    points = points[floor_end(sweeps, points):]
    best = None
    for low in points:
        slow = [math.exp(interpolate(*sweeps[name], low)) for name in SLOW_CORNERS]
        if max(slow) > TAU_CODE0_MAX_PS and low != points[0]:
            break
        for high in points:
            if high <= low:
                continue
            fast = [math.exp(interpolate(*sweeps[name], high)) for name in FAST_CORNERS]
            if min(fast) < TAU_CODE31_MIN_PS:
                continue
            taps = minimax_taps(sweeps, low, high)
            step = max(largest_step(logs) for logs in corner_taus(sweeps, taps).values())
            if best is None or step < best[0]:
                best = (step, taps)
            break
    if best is None:
        raise ValueError("no tap range meets both range limits in the tables")
    return best[1]


def step_report(sweep_csv, vw_fractions):
    """tau at codes 0 and 31 and the largest step, per corner, from the tables."""
    lines = [f"* code 0 at {vw_fractions[0]:.3f} vdd, code 31 at {vw_fractions[-1]:.3f} vdd"]
    for name, logs in corner_taus(corner_sweeps(sweep_csv), vw_fractions).items():
        lines.append(f"* {name:<10} tau {math.exp(logs[0]):6.1f} to {math.exp(logs[-1]):6.1f} ps, "
                     f"largest step {100 * (math.exp(largest_step(logs)) - 1):.2f} %")
    return lines


def string_nodes(vw_fractions):
    """Tap nodes from vss to vdd: wNN feeds vw, pNN (the mirror image) feeds vwp."""
    if any(b <= a for a, b in zip(vw_fractions, vw_fractions[1:])):
        raise ValueError("vw fractions must rise with the code")
    nodes = [(x, f"w{code:02d}") for code, x in enumerate(vw_fractions)]
    nodes += [(1 - x, f"p{code:02d}") for code, x in enumerate(vw_fractions)]
    return [("vss", 0.0)] + [(name, x) for x, name in sorted(nodes)] + [("vdd", 1.0)]


def body_ohm_per_um(sheet):
    return sheet / (WIDTH_UM + WIDTH_BIAS_UM)


def spread(vw_fractions, total_ohm):
    """Push a vw tap away from a vwp tap that falls within one shortest segment of it.

    Moving wNN moves its mirror pNN with it, so the pair on the other side of
    mid-supply is mended at the same time and the string stays symmetric.
    """
    gap_min = (MIN_LENGTH_UM * body_ohm_per_um(SHEET_OHM["typical"])
               + 2 * END_OHM_UM / WIDTH_UM) / total_ohm
    fractions = list(vw_fractions)
    for _ in range(CODES):
        moved = False
        for i in range(CODES):
            for j in range(CODES):
                gap = fractions[i] - (1 - fractions[j])
                if abs(gap) < gap_min:
                    step = (1.001 * gap_min - abs(gap)) / (2 if i == j else 1)
                    fractions[i] += step if gap >= 0 else -step
                    moved = True
        if not moved:
            return fractions
    raise ValueError("taps too crowded to spread")


def segments(vw_fractions, total_ohm):
    """(from, to, pieces, length_um) per segment for a typical end-to-end resistance."""
    nodes = string_nodes(spread(vw_fractions, total_ohm))
    end_ohm = 2 * END_OHM_UM / WIDTH_UM
    rows = []
    for (low, x_low), (high, x_high) in zip(nodes, nodes[1:]):
        target = total_ohm * (x_high - x_low)
        pieces = max(1, math.ceil(target / body_ohm_per_um(SHEET_OHM["typical"]) / MAX_LENGTH_UM))
        length = (target / pieces - end_ohm) / body_ohm_per_um(SHEET_OHM["typical"])
        if length < MIN_LENGTH_UM:
            raise ValueError(f"segment {low}-{high} is {length:.2f} um; move a tap")
        rows.append((low, high, pieces, round(length, 2)))
    for row, mirror in zip(rows, reversed(rows)):
        if row[2:] != mirror[2:]:
            raise ValueError(f"string is not symmetric at {row[0]}-{row[1]}")
    return rows


def string_ohm(rows, sheet, body=1.0, end=1.0):
    end_ohm = 2 * END_OHM_UM / WIDTH_UM * end
    return sum(pieces * (length * body_ohm_per_um(sheet) * body + end_ohm)
               for _, _, pieces, length in rows)


def size(vw_fractions):
    """Smallest typical total that keeps the string above its floor at bcs and -20 C."""
    total = MIN_BCS_COLD_OHM * SHEET_OHM["typical"] / SHEET_OHM["bcs"]
    for _ in range(20):
        rows = segments(vw_fractions, total)
        cold = string_ohm(rows, SHEET_OHM["bcs"], COLD_BODY, COLD_END)
        if cold >= MIN_BCS_COLD_OHM:
            return rows, total
        total *= MIN_BCS_COLD_OHM / cold * 1.0005
    raise RuntimeError("string sizing did not converge")


def table(rows):
    title = f"{TITLE}, from korlith/dac_taps.py "
    lines = [title + "=" * (78 - len(title)),
             "* The string is symmetric, so tap pNN sits at the mirror image of wNN and",
             "* vwp = vdd - vw holds at every code. Move taps by editing the vw fractions",
             "* given to korlith/dac_taps.py (make taps) and rewriting this table, never by hand.",
             f"*{'name':<8} {'plus':<6} {'minus':<6} {'bulk':<5} {'model':<5} {'w':<7} l"]
    for index, (low, high, pieces, length) in enumerate(rows):
        for piece in range(pieces):
            plus = low if piece == 0 else f"s{index:02d}{piece}"
            minus = high if piece == pieces - 1 else f"s{index:02d}{piece + 1}"
            name = f"xr{index:02d}{chr(ord('a') + piece)}"
            lines.append(f"{name:<9} {plus:<6} {minus:<6} {'vss':<5} {'rppd':<5} "
                         f"{'w=' + format(WIDTH_UM, 'g') + 'u':<7} l={length:.2f}u")
    return lines


def tap_levels(rows):
    """Fraction of vdd at every node of the string as drawn, from the typical sheet."""
    end_ohm = 2 * END_OHM_UM / WIDTH_UM
    pieces_ohm = [pieces * (length * body_ohm_per_um(SHEET_OHM["typical"]) + end_ohm)
                  for _, _, pieces, length in rows]
    total = sum(pieces_ohm)
    levels, running = {}, 0.0
    for (_, high, _, _), ohm in zip(rows, pieces_ohm):
        running += ohm
        levels[high] = running / total
    return levels


def write_levels(path, codes, levels):
    """Set the levels of the given codes in a line testbench."""
    text = Path(path).read_text()
    for code in codes:
        text, count = re.subn(rf"^(\.param level_code{code}\s+= )\S+$",
                              rf"\g<1>{levels[f'w{code:02d}']:.4f}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{path}: no level line for code {code}")
    Path(path).write_text(text)


def write(path, lines):
    """Replace the string section of the block file in place."""
    text = Path(path).read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.startswith(TITLE))
    end = next(i for i in range(start + 1, len(text)) if re.match(r"\* ====", text[i]))
    while end > start and not text[end - 1].strip():
        end -= 1
    Path(path).write_text("\n".join(text[:start] + lines + text[end:]) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write the rppd segment table of the trim DAC string.")
    parser.add_argument("--fractions", help="file of 32 vw fractions of vdd, one a line")
    parser.add_argument("--sweep", help="tau against vw table; taps step tau by one ratio")
    parser.add_argument("--write", help="block file whose string section is replaced")
    args = parser.parse_args()
    if args.fractions:
        fractions = [float(line) for line in Path(args.fractions).read_text().split()]
        if len(fractions) != CODES:
            raise SystemExit(f"{args.fractions}: {len(fractions)} fractions, expected {CODES}")
    elif args.sweep:
        fractions = geometric_taps(args.sweep)
    else:
        fractions = linear_taps()
    rows, total = size(fractions)
    lines = table(rows)
    if args.write:
        write(args.write, lines)
        for bench, codes in LINE_BENCHES.items():
            write_levels(bench, codes, tap_levels(rows))
    else:
        print("\n".join(lines))
    if args.sweep:
        print("\n".join(step_report(args.sweep, fractions)))
    for code, (asked, placed) in enumerate(zip(fractions, spread(fractions, total))):
        if abs(placed - asked) > 1e-9:
            print(f"* w{code:02d} moved by {(placed - asked) * 1.2e3:+.2f} mV at 1.2 V to keep a segment")
    typical = string_ohm(rows, SHEET_OHM["typical"])
    cold = string_ohm(rows, SHEET_OHM["bcs"], COLD_BODY, COLD_END)
    instances = sum(row[2] for row in rows)
    print(f"* {instances} instances, {typical / 1e3:.1f} kohm typical, "
          f"{cold / 1e3:.1f} kohm at bcs and -20 C")


if __name__ == "__main__":
    main()
