# ----------------------------------------------------------------------------
# sweep.py  Supply and temperature sweep, playback and tracking
# ----------------------------------------------------------------------------

import math
import sys
import time
from pathlib import Path

from judro.ring import fit as fit_module
from judro.ring import inversion, rings
from judro.ring.charge import charge_task
from judro.ring.rings import ring_task


def ring_name(config, cell_name, loaded=False):
    """The cell's short name, with its library's last word for a cell outside
    the reference library, such as inv_4_hdll."""
    library, _, name = cell_name.partition("__")
    if library != config.library_of(config.pair.cell).name:
        name = f"{name}_{library.rsplit('_', 1)[-1]}"
    return name + ("_loaded" if loaded else "")


def ring_list(config, cells):
    """(cell, loaded) of every ring of the sweep, slowest first, so the
    longest session starts at once."""
    found = [(cell.name, False) for cell in reversed(cells)]
    if has_pair(config, cells):
        found.append((config.pair.cell, True))
    return found


def has_pair(config, cells):
    return config.pair.cell in {cell.name for cell in cells}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def tasks(config, grid, cells, cache=None, runs=None, models=None, netlists=None, parts=1):
    """One task, so one session, per ring and model section, or parts tasks
    per ring, each with a share of the points. models and netlists replace
    the section's model line and committed netlists. Each task's run folder
    is named in runs when it is given, else made new under build/runs by the
    task itself."""
    root = str(config.root)
    section = config.sweep.section
    points = [(vdd, temp) for vdd, temp, _ in grid.points()]
    parts = max(1, min(parts, len(points)))

    def place(name, part=""):
        if runs:
            return {"folder": str(Path(runs) / f"{name}-{section}{part}")}
        return {"name": name + part}

    found = []
    for cell, loaded in ring_list(config, cells):
        for part in range(parts):
            keywords = dict(place(f"sweep-{ring_name(config, cell, loaded)}", f"-{part + 1}" if parts > 1 else ""),
                            added=False, cache=cache, models=models)
            found.append((ring_task, (root, cell, section, points[part::parts], netlists, loaded), keywords))
    if has_pair(config, cells):
        found.append((charge_task, (root, section, points), dict(place("sweep-charge"), cache=cache, models=models)))
    return found


class Progress:
    """Prints one line for every point as it finishes."""

    def __init__(self, config, total, stream=None):
        self.config = config
        self.total = total
        self.stream = stream or sys.stderr
        self.done = self.failed = self.cached = 0
        self.started = time.monotonic()

    def __call__(self, item):
        self.done += 1
        self.failed += bool(item.get("failed"))
        self.cached += bool(item.get("cached"))
        if item.get("charge"):
            name = "charge"
        else:
            name = ring_name(self.config, item["cell"], item.get("loaded"))
        status = "failed: " + item["failed"].splitlines()[0] if item.get("failed") else (
            "cached" if item.get("cached") else "run")
        flag = self.config.flag(item["temp"], item["vdd"], rings.result_library(self.config, item))
        line = (f"sweep [{self.done:4d}/{self.total}] {name} {item['section']} {item['vdd']:.3f} V "
                f"{item['temp']:g} C{' (' + flag + ')' if flag else ''} {status}; "
                f"done {self.done}, failed {self.failed}, cached {self.cached}, "
                f"{time.monotonic() - self.started:.0f} s")
        print(line, file=self.stream, flush=True)


def run(config, grid, cells, jobs=None, cache=None, runs=None, stream=None, models=None, netlists=None, parts=1):
    """Run the sweep; returns its results by ring and point, and counts."""
    from judro.core.runner import run_tasks

    task_list = tasks(config, grid, cells, cache, runs, models, netlists, parts)
    total = sum(len(arguments[3] if function is ring_task else arguments[2]) for function, arguments, _ in task_list)
    progress = Progress(config, total, stream)
    began = time.monotonic()
    task_results = run_tasks(task_list, jobs, on_point=progress)
    elapsed = time.monotonic() - began
    found = collect(config, grid, task_results)
    fresh = [result for results in task_results for result in results if not result.get("cached")]
    counts = {
        "points": progress.total,
        "failed": sum("failed" in result for results in task_results for result in results),
        "cached": sum(bool(result.get("cached")) for results in task_results for result in results),
        "loads": sum(any(not result.get("cached") for result in results) for results in task_results),
        "ring_runs": sum(result.get("ring_runs", 0) for result in fresh),
        "chain_runs": sum(result.get("chain_runs", 0) for result in fresh),
        "charge_runs": sum(1 for result in fresh if result.get("charge") and "failed" not in result),
        "elapsed": elapsed,
    }
    return found, counts


def collect(config, grid, task_results):
    """Results by ring name and (vdd, temp), and the charge runs by point."""
    roles = {(vdd, temp): role for vdd, temp, role in grid.points()}
    found = {"rings": {}, "charge": {}}
    for results in task_results:
        for result in results:
            key = (result["vdd"], result["temp"])
            result["role"] = roles.get(key, "outside the grid")
            if result.get("charge"):
                found["charge"][key] = result
            else:
                found["rings"].setdefault(ring_name(config, result["cell"], result.get("loaded")), {})[key] = result
    return found


# ----------------------------------------------------------------------------
# Held-out playback
# ----------------------------------------------------------------------------

def _reason(result, vdd, temp):
    if result is None:
        return f"no run at {vdd:g} V, {temp:g} C"
    if "failed" in result:
        return f"{vdd:g} V, {temp:g} C: " + result["failed"].splitlines()[0]
    for key in ("d_stage", "d_direct"):
        if not (isinstance(result.get(key), float) and math.isfinite(result[key]) and result[key] > 0):
            return f"{vdd:g} V, {temp:g} C: {key} is {result.get(key)!r}"
    return None


def delay_table(results, supplies, temperatures):
    """d_stage by supply and temperature, and the reasons of the points that
    have none."""
    table, failed = [], []
    for vdd in supplies:
        row = []
        for temp in temperatures:
            result = results.get((vdd, temp))
            reason = _reason(result, vdd, temp)
            if reason:
                failed.append(reason)
            else:
                row.append(result["d_stage"])
        table.append(row)
    return table, failed


def playback(config, grid, results):
    """Fit one ring's log(d_stage) on the fit points, and hold the ring's own
    d_stage and the fit's prediction to the direct chain at every held-out
    point. Shares are the error over the bound, so 1 is the limit."""
    ring = config.ring
    table, failed = delay_table(results, grid.fit_supplies, grid.fit_temperatures)
    if failed:
        return {"failed": "fit point failed, so no fit: " + "; ".join(failed), "points": []}
    fit = fit_module.LogDelayFit(grid.fit_supplies, grid.fit_temperatures, table)

    points = []
    for vdd, temp, role in grid.points():
        if role != "held_out":
            continue
        result = results.get((vdd, temp))
        reason = _reason(result, vdd, temp)
        if reason:
            points.append({"vdd": vdd, "temp": temp, "failed": reason})
            continue
        direct = result["d_direct"]
        predicted = fit.delay(vdd, temp)
        points.append({
            "vdd": vdd, "temp": temp, "d_stage": result["d_stage"], "d_direct": direct, "d_fit": predicted,
            "ring_share": rings.stage_error(result["d_stage"], direct, ring.error_pct, ring.error_ps),
            "fit_share": rings.stage_error(predicted, direct, ring.error_pct, ring.error_ps),
            "ring_pct": 100 * (result["d_stage"] - direct) / direct,
            "fit_pct": 100 * (predicted - direct) / direct,
        })
    found = {"fit": fit, "points": points}
    bad = [point["failed"] for point in points if "failed" in point]
    measured = [point for point in points if "failed" not in point]
    if bad:
        found["failed"] = "held-out point failed: " + "; ".join(bad)
    elif not measured:
        found["failed"] = "no held-out point in the grid"
    else:
        found["worst_ring"] = worst(measured, "ring_share")
        found["worst_fit"] = worst(measured, "fit_share")
    return found


def worst(points, key):
    """The point with the largest value of key; the first one on a tie."""
    if not points:
        raise ValueError("no points to choose from")
    if any(not math.isfinite(point[key]) for point in points):
        raise ValueError(f"{key} is not finite at every point")
    best = points[0]
    for point in points[1:]:
        if point[key] > best[key]:
            best = point
    return best


# ----------------------------------------------------------------------------
# Tracking, inversion and the pair over the grid
# ----------------------------------------------------------------------------

def ratios(config, grid, found):
    """d_stage of every ring over the reference ring's at each point; a
    failed run on either side gives None."""
    reference = found["rings"].get(ring_name(config, config.pair.cell), {})
    return {name: quotients(grid, results, reference) for name, results in found["rings"].items()}


def quotients(grid, results, base):
    """d_stage of one ring over another's at each point of the grid; a
    failed or missing run on either side gives None."""
    row = {}
    for vdd, temp, _ in grid.points():
        own, other = results.get((vdd, temp)), base.get((vdd, temp))
        usable = own and other and "failed" not in own and "failed" not in other
        row[(vdd, temp)] = own["d_stage"] / other["d_stage"] if usable else None
    return row


def twin_ratios(config, grid, found):
    """d_stage of every twin's ring over its reference-library cell's ring
    at each point, by twin ring name; a failed run on either side gives
    None."""
    table = {}
    for cell in config.stage_cells("sweep"):
        home = config.twin_of(cell)
        name = ring_name(config, cell.name)
        if home is None or name not in found["rings"]:
            continue
        base = found["rings"].get(ring_name(config, home.name), {})
        table[name] = {"home": ring_name(config, home.name), "ratios": quotients(grid, found["rings"][name], base)}
    return table


def twin_points(grid):
    """The four corners of the grid inside the models' range and its
    centre, the grid point at the middle index of each axis."""
    supplies, temps = grid.supplies, grid.temperatures
    return [(supplies[0], temps[0]), (supplies[0], temps[-1]), (supplies[-1], temps[0]),
            (supplies[-1], temps[-1]), (supplies[len(supplies) // 2], temps[len(temps) // 2])]


def twin_trend(grid, rows):
    """How the twins' ratios to their cells lie over the grid inside the
    models' range: the count of points where a twin is slower, the range of
    the ratios, and the mean ratio at the lowest and highest supply and
    temperature. rows holds one {(vdd, temp): ratio} for each twin."""
    values = [row[(vdd, temp)] for row in rows for vdd in grid.supplies for temp in grid.temperatures]
    if not values or any(value is None for value in values):
        raise ValueError("a twin ratio is missing inside the models' range")

    def mean(points):
        return sum(row[point] for row in rows for point in points) / (len(rows) * len(points))
    low, high = grid.supplies[0], grid.supplies[-1]
    cold, hot = grid.temperatures[0], grid.temperatures[-1]
    return {"slower": sum(value > 1 for value in values), "points": len(values),
            "least": min(values), "greatest": max(values),
            "low_supply": mean([(low, temp) for temp in grid.temperatures]),
            "high_supply": mean([(high, temp) for temp in grid.temperatures]),
            "cold": mean([(vdd, cold) for vdd in grid.supplies]),
            "hot": mean([(vdd, hot) for vdd in grid.supplies])}


def inversion_of(grid, results):
    """Temperature slopes at every supply of the grid and the inversion
    supplies that they give, from the ring's measured d_stage."""
    table, failed = delay_table(results, grid.supplies, grid.temperatures)
    if failed:
        return {"failed": "; ".join(failed)}
    slopes, errors = [], []
    for delays in table:
        slope, error = inversion.temperature_slope(grid.temperatures, delays)
        slopes.append(slope)
        errors.append(error)
    found = inversion.find(grid.supplies, slopes, errors)
    found.update(slopes=slopes, errors=errors,
                 text=inversion.describe(found, grid.supplies[0], grid.supplies[-1]))
    return found


def pair_over(config, grid, found):
    reference = found["rings"].get(ring_name(config, config.pair.cell), {})
    loaded = found["rings"].get(ring_name(config, config.pair.cell, True), {})
    rows = {}
    for vdd, temp, _ in grid.points():
        key = (vdd, temp)
        runs = {name: table[key] for name, table in
                (("reference", reference), ("loaded", loaded), ("charge", found["charge"])) if key in table}
        rows[key] = rings.pair_row(runs, config.pair.bound_ff * 1e-15)
    return rows


def analyse(config, grid, found):
    order = [ring_name(config, cell.name) for cell in config.stage_cells("sweep")]
    order.append(ring_name(config, config.pair.cell, True))
    names = [name for name in order if name in found["rings"]]
    analysis = {"rings": names, "playback": {}, "inversion": {}, "zero_slope": {},
                "ratios": ratios(config, grid, found), "twins": twin_ratios(config, grid, found), "pair": None}
    for name in names:
        results = found["rings"][name]
        try:
            analysis["playback"][name] = playback(config, grid, results)
        except (fit_module.FitError, ValueError) as error:
            analysis["playback"][name] = {"failed": str(error), "points": []}
        try:
            analysis["inversion"][name] = inversion_of(grid, results)
        except inversion.InversionError as error:
            analysis["inversion"][name] = {"failed": str(error)}
    missed = {name for name, _ in misses(analysis)}
    for name in names:
        played = analysis["playback"][name]
        if name in missed:
            continue
        rows = {}
        for temp in grid.temperatures:
            try:
                rows[temp] = played["fit"].zero_slope_supplies(temp)
            except fit_module.FitError as error:
                rows[temp] = str(error)
        analysis["zero_slope"][name] = rows
    if found["charge"]:
        analysis["pair"] = pair_over(config, grid, found)
    return analysis


def misses(analysis):
    """(ring, reason) for every ring whose playback failed or missed."""
    found = []
    for name in analysis["rings"]:
        played = analysis["playback"][name]
        if "failed" in played:
            found.append((name, played["failed"]))
            continue
        for figure, label in (("ring", "ring d_stage"), ("fit", "fit")):
            point = played[f"worst_{figure}"]
            if point[f"{figure}_share"] > 1:
                found.append((name, f"{label} {point[figure + '_pct']:+.2f}% from the direct chain "
                                    f"at {point['vdd']:g} V, {point['temp']:g} C"))
    return found
