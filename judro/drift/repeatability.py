# ----------------------------------------------------------------------------
# repeatability.py  Option-matrix study and the drift limits
# ----------------------------------------------------------------------------

import math
import statistics
import time
import tomllib
from pathlib import Path

from judro.core.text import read_text
from judro.drift import signature as signature_module
from judro.drift.signature import KINDS, Setting, SignatureError, kind
from judro.liberty.histograms import markdown_table


class StudyError(Exception):
    """A run of the study failed, is missing or gave a figure that can't be used."""


# ----------------------------------------------------------------------------
# Spread and limits
# ----------------------------------------------------------------------------

def spread(values):
    """(max - min) / median of one figure over the settings, with the
    settings of the largest and smallest value.

    values maps a setting to its figure; every value must be a positive number.
    """
    if len(values) < 2:
        raise StudyError(f"a spread needs two or more settings, not {len(values)}")
    for setting, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise StudyError(f"figure {value!r} under {setting} is not a positive number")
    order = sorted(values, key=lambda setting: (values[setting], str(setting)))
    middle = statistics.median(values.values())
    return {"spread": (values[order[-1]] - values[order[0]]) / middle, "high": order[-1], "low": order[0],
            "median": middle}


def compared_rows(rows_by_setting, reference):
    """The rows as drift compares them: the reference cell's figures as
    measured, and every other cell's over the reference cell's of the same
    corner and setting (ratio as measured, no d_stage)."""
    from judro.drift import drift

    found = {}
    for (corner, setting), rows in rows_by_setting.items():
        base = next((row for row in rows if row["cell"] == reference), None)
        if base is None:
            raise StudyError(f"{corner} under {setting.label()}: no row of the reference cell {reference}")
        found[(corner, setting)] = [row if row["cell"] == reference else drift.normalised(row, base)
                                    for row in rows]
    return found


def figure_spreads(rows_by_setting, settings):
    """The spread of every figure of every cell and corner.

    rows_by_setting maps (corner, setting) to that run's signature rows. A
    setting without rows, a failed row or a figure that one setting lacks
    fails the study.
    """
    corners = list(dict.fromkeys(corner for corner, _ in rows_by_setting))
    found = []
    for corner in corners:
        tables = {}
        for setting in settings:
            if (corner, setting) not in rows_by_setting:
                raise StudyError(f"{corner}: no run under {setting.label()}")
            rows = rows_by_setting[(corner, setting)]
            for row in rows:
                if row["failed"]:
                    raise StudyError(f"{row['cell']} at {corner} under {setting.label()}: "
                                     + "; ".join(row["failed"]))
            tables[setting] = {row["cell"]: row["figures"] for row in rows}
        cells = list(dict.fromkeys(cell for table in tables.values() for cell in table))
        for cell in cells:
            names = list(dict.fromkeys(name for table in tables.values() for name in table.get(cell, {})))
            for name in names:
                values = {}
                for setting in settings:
                    figures = tables[setting].get(cell)
                    if figures is None or name not in figures:
                        raise StudyError(f"{cell} at {corner}: {name} is missing under {setting.label()}")
                    values[setting] = figures[name]
                try:
                    found.append(dict(spread(values), cell=cell, corner=corner, figure=name, kind=kind(name)))
                except StudyError as error:
                    raise StudyError(f"{cell} at {corner}, {name}: {error}") from None
    return found


def library_of(cell):
    return cell.split("__", 1)[0]


def _worst(items):
    return max(items, key=lambda item: (item["spread"], item["cell"], item["corner"], item["figure"]))


def limits(spreads, factor, library=None):
    """Each kind's limit in percent, factor times its worst spread over the
    cells of library (of every library when None), with the spread that set
    it."""
    found = {}
    for name in KINDS:
        mine = [item for item in spreads if item["kind"] == name
                and (library is None or library_of(item["cell"]) == library)]
        if not mine:
            raise StudyError(f"no figure of kind {name}" + (f" in {library}" if library else ""))
        worst = _worst(mine)
        found[name] = {"limit_pct": 100 * factor * worst["spread"], "worst": worst}
    return found


def own_limits(spreads, factor, found_limits, home):
    """The own limits of every library besides home: a kind whose worst
    spread over that library's cells passes the worst spread that set home's
    limit takes factor times its own worst spread, as {library: {kind:
    limit}}. Elsewhere home's limit holds for that library too."""
    found = {}
    for library in dict.fromkeys(library_of(item["cell"]) for item in spreads):
        if library == home:
            continue
        for name in KINDS:
            mine = [item for item in spreads if item["kind"] == name and library_of(item["cell"]) == library]
            if not mine:
                continue
            worst = _worst(mine)
            if worst["spread"] > found_limits[name]["worst"]["spread"]:
                found.setdefault(library, {})[name] = {"limit_pct": 100 * factor * worst["spread"], "worst": worst}
    return found


def target_miss(found_limits, target_pct, own=None):
    """How far the largest ratio limit, a library's own one included, passes
    the target, or None within it."""
    limit = max([found_limits["ratio"]["limit_pct"]]
                + [kinds["ratio"]["limit_pct"] for kinds in (own or {}).values() if "ratio" in kinds])
    return limit - target_pct if limit > target_pct else None


def column_moves(rows_by_setting, column, base, found_limits, own=None):
    """The worst move of each kind from the base setting's figures to one
    other column of the matrix, against the limit of its cell."""
    moves = {}
    for (corner, setting), rows in rows_by_setting.items():
        if setting != column:
            continue
        base_rows = {row["cell"]: row for row in rows_by_setting[(corner, base)]}
        for row in rows:
            for name, value in row["figures"].items():
                move = signature_module.move_pct(base_rows[row["cell"]]["figures"][name], value)
                current = moves.get(kind(name))
                if current is None or abs(move) > abs(current["move_pct"]):
                    moves[kind(name)] = {"move_pct": move, "cell": row["cell"], "corner": corner, "figure": name}
    for name, item in moves.items():
        item["limit_pct"] = (own or {}).get(library_of(item["cell"]), {}).get(name, found_limits[name])["limit_pct"]
        item["passed"] = abs(item["move_pct"]) <= item["limit_pct"]
    return moves


# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------

GENERATOR = "# Generated by judro repeatability"


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return repr(value)
    return str(value)


def limits_text(found_limits, settings, bench, run, own=None):
    """baselines/limits.toml: the run, the bench it was measured on, one
    limit per figure kind in percent and the own limits of other libraries."""
    lines = [f"{GENERATOR} (judro/drift/repeatability.py) at commit {run['commit']}; do not edit.",
             "# Each limit is the spread factor times the worst spread of its kind over every cell of",
             "# the reference library, corner and figure, in percent. A table of another library holds",
             "# the kinds in which its cells spread wider, each limit the factor times their own worst",
             "# spread; elsewhere the first limit holds for that library too.", "",
             "[run]",
             f'command  = "{run["command"]}"',
             f'commit   = "{run["commit"]}"',
             f'report   = "{run["report"]}"',
             "corners  = [" + ", ".join(f'"{name}"' for name in run["corners"]) + "]",
             f"settings = {len(settings)}",
             f"factor   = {_value(run['factor'])}", "",
             "[bench]"]
    width = max(len(key) for key in bench)
    lines += [f"{key:{width}} = {_value(value)}" for key, value in bench.items()]
    own = own or {}
    for table, value in (("limits", lambda item: item["limit_pct"]),
                         ("spread", lambda item: 100 * item["worst"]["spread"])):
        lines += ["", f"[{table}]"]
        lines += [f"{name:11} = {value(found_limits[name]):.4g}" for name in KINDS]
        for library, kinds in own.items():
            lines += ["", f"[{table}.{library}]"]
            lines += [f"{name:11} = {value(kinds[name]):.4g}" for name in KINDS if name in kinds]
    return "\n".join(lines) + "\n"


def read_limits(path, config):
    """The limit of every figure kind in percent; a missing or garbled file,
    or one measured with other deck templates or bench settings, fails."""
    path = Path(path)
    if not path.is_file():
        raise SignatureError(f"{path} not found; judro repeatability writes it")
    text = read_text(path, "limits file", SignatureError)
    if not text.startswith(GENERATOR):
        raise SignatureError(f"{path}: the first line does not say that judro repeatability generated it")
    try:
        found = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SignatureError(f"{path}: {error}") from None
    run = found.get("run", {})
    if not run.get("command") or not run.get("commit"):
        raise SignatureError(f"{path}: [run] does not name its command and commit")
    bench = found.get("bench", {})
    expected = signature_module.bench_settings(config)
    differing = [f"{key} {bench.get(key, 'unset')} -> {value}" for key, value in expected.items()
                 if bench.get(key) != value]
    differing += [f"{key} {value} -> unset" for key, value in bench.items() if key not in expected]
    if differing:
        raise SignatureError(f"{path} was measured with other deck templates or bench settings: "
                             + ", ".join(differing))
    table = found.get("limits", {})
    out = {}
    for name in KINDS:
        if name not in table:
            raise SignatureError(f"{path}: [limits] has no key {name}")
        out[name] = _limit(path, "[limits]", name, table[name])
    home = config.library_of(config.pair.cell).name
    others = [library for library in config.drift.libraries if library != home]
    own = {}
    for key, value in table.items():
        if key in KINDS:
            continue
        if not isinstance(value, dict):
            raise SignatureError(f"{path}: [limits] holds unknown kinds {[key]}")
        where = f"[limits.{key}]"
        if key not in others:
            raise SignatureError(f"{path}: {where} is not a [drift] library besides {home} "
                                 f"({', '.join(others) or 'none'})")
        unknown = sorted(set(value) - set(KINDS))
        if unknown or not value:
            raise SignatureError(f"{path}: {where} holds " + (f"unknown kinds {unknown}" if unknown else "no kind"))
        own[key] = {}
        for name, limit in value.items():
            limit = _limit(path, where, name, limit)
            if not limit > out[name]:
                raise SignatureError(f"{path}: {where} {name} is {limit:g}, within the {home} limit of "
                                     f"{out[name]:g}; a library's own limit is written only where its cells "
                                     "spread wider")
            own[key][name] = limit
    return signature_module.Limits(out, own)


def _limit(path, where, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SignatureError(f"{path}: {where} {name} is {value!r}, not a positive number")
    return float(value)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def step_settings(config):
    """Ring settings of the step study at the bench's own reltol and method
    that the matrix does not hold already."""
    own = signature_module.own_setting(config)
    matrix = signature_module.matrix(config)
    extra = [Setting(own.reltol, own.method, steps) for steps in config.drift.step_study]
    return [setting for setting in extra if setting not in matrix]


def run(config, corners, cells, functions, jobs=None, cache=None, runs=None, on_line=None):
    """Every task of the study; returns the rows by (corner, setting), the
    step-study ring runs and the counts."""
    from judro.core.runner import run_tasks

    settings = signature_module.matrix(config)
    ring_settings = settings + step_settings(config)
    task_list = []
    for corner in corners:
        folder = Path(runs) / corner.name if runs else None
        task_list += signature_module.tasks(config, corner, cells, settings, functions, ring_settings=ring_settings,
                                            cache=cache, runs=folder)
    started = time.monotonic()
    results = run_tasks(task_list, jobs, on_point=on_line, label="judro repeatability")
    elapsed = time.monotonic() - started

    rows_by_setting = {}
    for corner in corners:
        mine = [result for result in results if result["corner"] == corner.name]
        for setting in settings:
            rows_by_setting[(corner.name, setting)] = signature_module.rows(config, corner, cells, mine, setting)
    steps = {}
    for result in results:
        if "netlists" not in result:
            continue
        for found in result["runs"]:
            setting = Setting(*found["setting"])
            if setting.reltol == config.spice["reltol"] and setting.method == config.spice["method"]:
                steps[(result["corner"], result["cell"], setting.steps)] = found
    counts = {"seconds": elapsed, "tasks": len(task_list),
              "ring_runs": sum(found.get("ring_runs", 0) for result in results for found in result["runs"]
                               if "netlists" in result and not found.get("cached", True)),
              "transients": sum(found.get("transients", 0) for result in results for found in result["runs"]),
              "failed": [f"{result['cell']} at {result['corner']} under {Setting(*found['setting']).label()}: "
                         f"{found['failed']}" for result in results for found in result["runs"] if "failed" in found]}
    return rows_by_setting, steps, counts


def step_rows(config, steps, corners, cells):
    """d_stage against the direct chain and the cost of the ring run at each
    step of the step study."""
    found = []
    for corner in corners:
        for cell in cells:
            row = {"cell": cell, "corner": corner.name, "steps": {}}
            for count in config.drift.step_study:
                result = steps.get((corner.name, cell, count))
                if result is None or "failed" in result:
                    reason = result["failed"] if result else "no run"
                    raise StudyError(f"{cell} at {corner.name}, step 1/{count}: {reason}")
                row["steps"][count] = {"error_pct": result["error_pct"], "points": result["ring_points"],
                                       "seconds": result["ring_seconds"], "d_stage": result["d_stage"],
                                       "d_direct": result["d_direct"]}
            found.append(row)
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report_text(config, spreads, found_limits, moves, step_table, run_line, counts, loosened, base, own=None):
    """reports/repeatability.md."""
    own = own or {}
    target = config.drift.ratio_target_pct
    factor = config.drift.spread_factor
    corners = list(dict.fromkeys(item["corner"] for item in spreads))
    cells = list(dict.fromkeys(item["cell"] for item in spreads))
    settings = len(signature_module.matrix(config))
    reference = config.cell(config.pair.cell).name
    home = library_of(reference)
    others = [library for library in dict.fromkeys(library_of(cell) for cell in cells) if library != home]
    ratio = found_limits["ratio"]["limit_pct"]
    ratio_name = "The ratio limit"
    for library, kinds in own.items():
        if "ratio" in kinds and kinds["ratio"]["limit_pct"] > ratio:
            ratio = kinds["ratio"]["limit_pct"]
            ratio_name = f"The largest ratio limit, the own one of the {library.rsplit('_', 1)[-1]} cells,"

    def _short(cell):
        return signature_module.cell_label(cell, reference)

    text = ["<!-- Generated by judro repeatability (judro/drift/repeatability.py); do not edit. -->",
            "# Repeatability of the signature and the drift limits", "",
            f"Made by {run_line}. Every signature figure of the {len(cells)} cells was measured at "
            f"{', '.join(corners)} under {settings} simulator settings: reltol "
            f"{', '.join(f'{value:g}' for value in config.drift.matrix_reltol)}, method "
            f"{' and '.join(config.drift.matrix_method)}, and a maximum ring step of "
            f"{' and '.join(f'1/{value}' for value in config.drift.matrix_steps)} of the estimated stage delay "
            "(the arc deck's step scales with it). The figures are those that judro drift compares: the "
            f"reference cell {_short(config.cell(config.pair.cell).name)}'s as measured, and every other "
            "cell's over the reference cell's of the same corner and setting (ratio as measured, d_stage "
            "not compared). The spread of a figure is (max - min) / median over the "
            f"settings, and the drift limit of each figure kind is {factor:g} times the worst spread of that "
            f"kind over every cell of {home}, corner and figure."
            + (f" Where the worst spread of a kind over the cells of {', '.join(others)} passes that of {home}, "
               f"those cells take their own limit of the kind, {factor:g} times their own worst spread, and "
               f"elsewhere the {home} limit holds for them too." if others else "")
            + f" The study took {counts['seconds']:.0f} s for "
            f"{counts['tasks']} sessions, {counts['ring_runs']} ring runs and {counts['transients']} arc "
            "transients.", "",
            "## 1. Limits", "",
            f"The table gives each figure kind's worst spread over the cells of {home}, where it lies, the "
            "settings that gave the largest and the smallest value there, and the resulting limit."]
    lines = []
    for name in KINDS:
        worst = found_limits[name]["worst"]
        lines.append([name, f"{100 * worst['spread']:.3f}", _short(worst["cell"]), worst["corner"], worst["figure"],
                      worst["high"].label(), worst["low"].label(), f"{found_limits[name]['limit_pct']:.3f}"])
    text += ["", markdown_table(["kind", "worst spread (%)", "cell", "corner", "figure", "largest at", "smallest at",
                         "limit (%)"], lines), ""]
    for library in others:
        word = library.rsplit("_", 1)[-1]
        text.append(f"The next table sets the worst spread of each kind over the cells of {library} beside that "
                    f"of {home}, and gives the limit that holds for the {word} cells.")
        lines = []
        for name in KINDS:
            mine = [item for item in spreads if item["kind"] == name and library_of(item["cell"]) == library]
            if not mine:
                lines.append([name, f"{100 * found_limits[name]['worst']['spread']:.3f}", "-", "-", "-", "-",
                              f"{found_limits[name]['limit_pct']:.3f} ({home.rsplit('_', 1)[-1]}, no {word} "
                              "figure)"])
                continue
            worst = _worst(mine)
            limit = own.get(library, {}).get(name)
            lines.append([name, f"{100 * found_limits[name]['worst']['spread']:.3f}",
                          f"{100 * worst['spread']:.3f}", _short(worst["cell"]), worst["corner"], worst["figure"],
                          f"{limit['limit_pct']:.3f} (own)" if limit else
                          f"{found_limits[name]['limit_pct']:.3f} ({home.rsplit('_', 1)[-1]})"])
        text += ["", markdown_table(["kind", f"{home.rsplit('_', 1)[-1]} worst spread (%)",
                                     f"{word} worst spread (%)", "cell", "corner", "figure",
                                     f"limit of the {word} cells (%)"], lines), ""]
    if ratio <= target:
        text.append(f"{ratio_name} of {ratio:.2f}% lies within the target of {target:g}%, the tracking "
                    "resolution of the paper.")
    else:
        text.append(f"{ratio_name} of {ratio:.2f}% misses the target of {target:g}% by "
                    f"{ratio - target:.2f} points.")
    text += ["",
             "## 2. Spread by cell and corner", "",
             "The table gives the worst spread in percent of each figure kind over a cell's figures at one "
             "corner."]
    lines = []
    for cell in cells:
        for corner in corners:
            line = [_short(cell), corner]
            for name in KINDS:
                mine = [item["spread"] for item in spreads
                        if item["cell"] == cell and item["corner"] == corner and item["kind"] == name]
                line.append(f"{100 * max(mine):.3f}" if mine else "-")
            lines.append(line)
    text += ["", markdown_table(["cell", "corner"] + list(KINDS), lines), ""]

    text += ["## 3. Extremes by kind and corner", "",
             "The table gives, for each figure kind and corner, the figure of widest spread and the "
             "settings that gave its largest and smallest value."]
    lines = []
    for name in KINDS:
        for corner in corners:
            mine = [item for item in spreads if item["kind"] == name and item["corner"] == corner]
            worst = max(mine, key=lambda item: (item["spread"], item["cell"], item["figure"]))
            lines.append([name, corner, _short(worst["cell"]), worst["figure"], f"{100 * worst['spread']:.3f}",
                          worst["high"].label(), worst["low"].label()])
    header = ["kind", "corner", "cell", "figure", "spread (%)", "largest at", "smallest at"]
    text += ["", markdown_table(header, lines), ""]

    text += ["## 4. Loosened reltol", "",
             f"The column {loosened.label()} is one setting of the matrix, so its figures lie within the "
             f"limits by construction. The table gives its worst move of each kind from {base.label()}, the "
             "signature's own setting, against the limit."]
    lines = [[name, f"{moves[name]['move_pct']:+.3f}", _short(moves[name]["cell"]), moves[name]["corner"],
              moves[name]["figure"], f"{moves[name]['limit_pct']:.3f}",
              f"{abs(moves[name]['move_pct']) / moves[name]['limit_pct']:.2f}"] for name in KINDS]
    text += ["", markdown_table(["kind", "worst move (%)", "cell", "corner", "figure", "limit (%)", "share of limit"],
                        lines), ""]

    study = config.drift.step_study
    text += ["## 5. Ring step against the direct chain", "",
             f"The maximum step alone moves the ring's d_stage. The table gives d_stage against the direct "
             f"chain in percent at {', '.join(f'1/{count}' for count in study)} of the estimated stage delay, "
             f"at reltol {base.reltol:g} and {base.method}."]
    lines = [[_short(row["cell"]), row["corner"]] + [f"{row['steps'][count]['error_pct']:+.3f}" for count in study]
             for row in step_table]
    text += ["", markdown_table(["cell", "corner"] + [f"1/{count} (%)" for count in study], lines), ""]
    text.append("The next table gives the cost of each step as the mean time points and seconds of one ring "
                "transient over every cell and corner, and their share of the cost at "
                f"1/{study[0]}.")
    lines = []
    first = None
    for count in study:
        points = statistics.mean(row["steps"][count]["points"] for row in step_table)
        seconds = statistics.mean(row["steps"][count]["seconds"] for row in step_table)
        first = first or (points, seconds)
        lines.append([f"1/{count}", f"{points:.0f}", f"{seconds:.2f}", f"{points / first[0]:.2f}",
                      f"{seconds / first[1]:.2f}"])
    text += ["", markdown_table(["step", "time points", "seconds", "points share", "seconds share"], lines), ""]
    return "\n".join(text)

