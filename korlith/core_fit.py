# ============================================================================
# korlith/core_fit.py    model conduction and output response from the core
# ============================================================================

from dataclasses import dataclass

import numpy as np

from . import environment, model, spectrum

# Every record starts 300 ps before EP1 rises. 2.2 ns after it the antenna
# is quiet at slow_hot code 31, the longest pulse.
RECORD_PS = (-300.0, 2200.0)
STEP_PS = 1.0
GAP_SAMPLES = 300
KINDS = environment.KINDS
BRANCH_KIND = np.array([KINDS.index(kind) for kind in environment.BRANCH_KINDS])
POLES = 2
ZEROS = 4
START = (0.6, 0.0, 0.0, 0.0)
SCALES = (0.2, 0.5, 0.5, 0.5)
SEARCH_ROUNDS = 150
SHARE_LIMITS = (0.05, 0.95)
SHARE_MARGIN = 0.005
MISFIT_LIMIT_PCT = 8.0

# Where the records fix the share only loosely (tt, 1.08 V, -20 C: 2.62 to
# 2.91 % rms from 0.5 to 0.95) the search ran to its limit, so the share
# carries a small cost away from half swing, 0.1 % of misfit at 0.8.
SHARE_CENTRE = 0.5
SHARE_COST = 0.01

# The fit runs the conductances to infinity where the antenna follows the
# weighted mean of the conducting rails alone (slow_cold); the misfit is flat
# there, so they are held at e^7, about 1100 times the load.
LOG_CONDUCTANCE = (-3.0, 7.0)


@dataclass(frozen=True)
class Fit:
    share: float
    conductance: tuple           # of branches 1 to 6
    response: model.Response
    error_pct: float             # rms misfit over the records, % of each record's peak


def records(time, voltage, starts, rises, stops, falls, step_ps=STEP_PS):
    """One record per trigger of the window run: the antenna on a uniform
    grid around it and the EP trapezoid of every branch (half-swing start,
    rise ramp, half-swing stop, fall ramp, in s)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    edges = [np.asarray(values, dtype=float) for values in (starts, rises, stops, falls)]
    if time.size < 2 or time.shape != voltage.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise model.ModelError("the window run's antenna record is empty, uneven or not finite")
    if len({values.shape for values in edges}) != 1 or edges[0].ndim != 2 or edges[0].shape[1] != model.WINDOWS:
        raise model.ModelError("the window run needs starts, rises, stops and falls of six windows per trigger")
    if not all(np.all(np.isfinite(values)) for values in edges) or np.any(edges[1] <= 0) or np.any(edges[3] <= 0):
        raise model.ModelError("an edge or ramp of the window run is missing or not positive")
    found = []
    for row in range(edges[0].shape[0]):
        grid = edges[0][row, 0] + np.arange(*RECORD_PS, step_ps) * 1e-12
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise model.ModelError(f"trigger {row} of the window run lies outside its antenna record")
        samples = np.interp(grid, time, voltage)
        try:
            spectrum.check_whole(samples)
        except spectrum.CaptureError as error:
            raise model.ModelError(f"trigger {row} of the window run: {error}") from None
        windows = [tuple(values[row, branch] for values in edges) for branch in range(model.WINDOWS)]
        found.append({"time": grid, "vant": samples, "windows": windows})
    return found


def conducting(record, share):
    """Conduction of the six branches over one record, one row a branch."""
    return np.array([model.conduction(record["time"], *window, share) for window in record["windows"]])


def expand(log_conductance):
    """Conductance of branches 1 to 6 from one value per rail kind."""
    clipped = np.clip(np.asarray(log_conductance, dtype=float), *LOG_CONDUCTANCE)
    return np.exp(clipped)[BRANCH_KIND]


def joined(parts):
    gap = np.zeros(GAP_SAMPLES)
    return np.concatenate([np.concatenate([part, gap]) for part in parts])


def misfit(found, point, rounds=4):
    """rms misfit of the records, each scaled to its peak, and the output
    response fitted for one share and one log conductance per rail kind."""
    share = point[0]
    if not SHARE_LIMITS[0] <= share <= SHARE_LIMITS[1]:
        return np.inf, None
    conductance = expand(point[1:])
    peaks = [np.max(np.abs(record["vant"])) for record in found]
    source = joined([model.drive(conducting(record, share), conductance) / peak for record, peak in zip(found, peaks)])
    target = joined([record["vant"] / peak for record, peak in zip(found, peaks)])
    if not np.any(source):
        return np.inf, None
    try:
        response = model.fit_response(source, target, POLES, ZEROS, rounds)
    except model.ModelError:
        return np.inf, None
    error = response.apply(source) - target
    return float(np.sqrt(np.mean(error ** 2))), response


def simplex(cost, start, scales, rounds):
    """Nelder-Mead search of cost from start; returns the best point."""
    points = [np.array(start, dtype=float)]
    for index, scale in enumerate(scales):
        point = np.array(start, dtype=float)
        point[index] += scale
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(rounds):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        if np.isfinite(values[-1]) and values[-1] - values[0] <= 1e-7 * abs(values[0]):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = 2 * centre - points[-1]
        value = cost(reflected)
        if value < values[0]:
            expanded = 3 * centre - 2 * points[-1]
            other = cost(expanded)
            points[-1], values[-1] = (expanded, other) if other < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = (centre + points[-1]) / 2
            other = cost(contracted)
            if other < values[-1]:
                points[-1], values[-1] = contracted, other
            else:
                for index in range(1, len(points)):
                    points[index] = (points[0] + points[index]) / 2
                    values[index] = cost(points[index])
    return points[int(np.argmin(values))]


def fit(found):
    """Conduction share, one conductance per rail kind and h_out from the
    records of the window run, all codes weighted alike."""
    if not found:
        raise model.ModelError("no record of the window run to fit")
    def cost(point):
        return misfit(found, point)[0] + SHARE_COST * (point[0] - SHARE_CENTRE) ** 2

    best = simplex(cost, START, SCALES, SEARCH_ROUNDS)
    error, response = misfit(found, best, rounds=12)
    if response is None:
        raise model.ModelError("no stable output response fits the window run")
    share = float(best[0])
    if not SHARE_LIMITS[0] + SHARE_MARGIN < share < SHARE_LIMITS[1] - SHARE_MARGIN:
        raise model.ModelError(f"the conduction share runs to the fit's limit ({share:.3f})")
    if 100 * error > MISFIT_LIMIT_PCT:
        raise model.ModelError(f"the model misses the window run by {100 * error:.2f} % rms, "
                               f"more than {MISFIT_LIMIT_PCT} %")
    return Fit(share=share, conductance=tuple(float(value) for value in expand(best[1:])),
               response=response, error_pct=100 * error)
