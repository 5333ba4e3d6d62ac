# ----------------------------------------------------------------------------
# libreport.py  Liberty report of every corner
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

from judro.core import extract
from judro.core.deck import OUTPUT_PIN
from judro.core.text import read_text
from judro.liberty import histograms
from judro.liberty.tables import Tables, TablesError
from judro.ring import report, rings

# The slew of a ring stage is found where the library's own output
# transition feeds back as the next stage's input slew.
FIXED_POINT_STEPS = 50
FIXED_POINT_SHARE = 1e-6


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Ring stage from the tables
# ----------------------------------------------------------------------------

def ring_stage(tables, cell, pin, sense, start_slew):
    """Delay of one ring stage from the library: the stage drives the same
    pin of a like stage, and its input slew is the transition that the
    stage itself makes. Returns the mean of the rise and fall delays with
    the slews and loads used."""
    load = {edge: tables.capacitance(cell, pin, edge) for edge in ("rise", "fall")}
    timing = tables.timing(cell, pin, sense)

    def look(kind, slew, capacitance):
        return tables.lookup(timing, kind, slew, capacitance)

    # A falling input makes the rising output of an inverting stage
    slew = {"rise": start_slew, "fall": start_slew}
    for _ in range(FIXED_POINT_STEPS):
        rise = look("rise_transition", slew["fall"], load["rise"])
        fall = look("fall_transition", rise, load["fall"])
        moved = max(abs(rise - slew["rise"]) / rise, abs(fall - slew["fall"]) / fall)
        slew = {"rise": rise, "fall": fall}
        if moved <= FIXED_POINT_SHARE:
            break
    else:
        raise ReportError(f"{cell} {pin}: the ring slew did not settle in {FIXED_POINT_STEPS} steps")
    delay_rise = look("cell_rise", slew["fall"], load["rise"])
    delay_fall = look("cell_fall", slew["rise"], load["fall"])
    return {"delay": (delay_rise + delay_fall) / 2, "rise": delay_rise, "fall": delay_fall,
            "slew": slew, "load": load}


def ring_ties(config, results, libraries):
    """Each ring's d_stage beside the library's ring stage, at the ring
    corners; a cell left out of a corner's library is read from the full
    library and marked so."""
    rows = []
    for result in results:
        corner = next(corner for corner in config.ring_corners()
                      if (corner.section, corner.vdd, corner.temp) == (result["section"], result["vdd"], result["temp"]))
        cell = config.cell(result["cell"])
        name = config.liberty.library_name(config.library_of(cell).name, corner.name)
        written = libraries / f"{name}.lib"
        source = "written"
        if not (written.is_file() and re.search(rf'cell\s*\(\s*"{cell.name}"', written.read_text())):
            written, source = libraries / "full" / f"{name}.lib", "full, left out"
        row = {"corner": corner.name, "cell": cell.name, "library": source}
        if "failed" in result:
            row["failed"] = result["failed"]
            rows.append(row)
            continue
        text = extract.netlist_path(config, cell.name).read_text()
        switching, high, low = rings.stage_pins(cell, text)
        try:
            tables = Tables(written)
            sense = _ring_sense(tables, cell.name, switching, high, low)
            stage = ring_stage(tables, cell.name, switching, sense, config.liberty.pin_slew_s)
            states = side_states(tables, cell.name, switching, sense)
        except (TablesError, ReportError, OSError) as error:
            row["failed"] = str(error)
            rows.append(row)
            continue
        row.update(pin=switching, d_stage=result["d_stage"], library_delay=stage["delay"], stage=stage, states=states,
                   difference=(stage["delay"] - result["d_stage"]) / result["d_stage"])
        rows.append(row)
    return rows


def side_states(tables, cell, pin, sense):
    """Count of the side states that a timing group's table is the slowest
    of, from the cell's function."""
    from judro.liberty import arcs as arcs_module

    output = tables.cell(cell).one("pin", OUTPUT_PIN)
    function = output.attributes.get("function")
    inputs = [group.arguments[0] for group in tables.cell(cell).find("pin")
              if group.attributes.get("direction") == "input"]
    if not function:
        raise ReportError(f"{cell}: no function on {OUTPUT_PIN}")
    found = [arc for arc in arcs_module.cell_arcs(arcs_module.parse_function(function), inputs)
             if arc.pin == pin and (sense is None or arc.sense == sense)]
    if len(found) != 1:
        raise ReportError(f"{cell} {pin}: {len(found)} arcs, not one")
    return len(found[0].states)


def _ring_sense(tables, cell, pin, high, low):
    """The sense of a non-unate input under the ring's side levels; None for
    a unate one."""
    groups = tables.groups(cell, pin)
    if len(groups) == 1:
        return None
    levels = {name: 1 for name in high} | {name: 0 for name in low}
    for group in groups:
        when = group.attributes.get("when")
        if when and _holds(when, levels):
            return group.attributes.get("timing_sense")
    raise ReportError(f"{cell} {pin}: no timing group's when holds for the ring's side levels")


def _holds(when, levels):
    from judro.liberty import arcs as arcs_module
    return bool(arcs_module.evaluate(arcs_module.parse_function(when), levels))


# ----------------------------------------------------------------------------
# Signoff and bench results
# ----------------------------------------------------------------------------

def worst_arcs(report_path):
    """The worst delay and slew item of each corner, at grid points and
    off them (between points and at bends), from signoff's arcs check."""
    try:
        items = histograms.read_arcs(report_path)
    except histograms.HistogramError as error:
        raise ReportError(str(error)) from None
    worst = {}
    for item in items:
        key = (item["corner"], "between" if item["between"] else "grid")
        if key not in worst or abs(item["error_pct"]) > abs(worst[key]["error_pct"]):
            worst[key] = item
    return worst


def kit_medians(report_path):
    """Median kit error of each corner from signoff's reference check, in
    percent; a corner that the kit does not ship has none."""
    report = json.loads(Path(report_path).read_text())
    try:
        figures = report["checks"]["reference"]["figures"]
    except (KeyError, TypeError):
        raise ReportError(f"{report_path}: no reference check") from None
    if not isinstance(figures, dict):
        raise ReportError(f"{report_path}: the reference figures are not a table")
    found = {}
    for name, figure in figures.items():
        match = re.match(r"kit_median_error_(.+)_(?:extracted|plain)_pct$", name)
        if not match:
            continue
        value = figure.get("value") if isinstance(figure, dict) else None
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ReportError(f"{report_path}: {name} has no numeric value")
        found[match.group(1)] = float(value)
    return found


def read_run(report_path, library):
    """One library's signoff run from its report.json: version, verdict,
    the checks that did not pass, the worst arcs and the kit medians. A
    missing or garbled file fails, and so does an arcs item of a cell of
    another library."""
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no checks")
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise ReportError(f"{path}: no verdict")

    worst = worst_arcs(path)
    foreign = sorted({item["cell"] for item in worst.values() if histograms.library_of(item["cell"]) != library})
    if foreign:
        raise ReportError(f"{path}: {', '.join(foreign)} is not a cell of {library}")
    missed = [f"{name} ({check.get('status')})" for name, check in report["checks"].items()
              if not isinstance(check, dict) or check.get("status") not in ("pass", "n/a")]
    return {"version": str(report.get("version") or "of unknown version"), "verdict": verdict,
            "missed": missed, "worst": worst, "medians": kit_medians(path)}


def path_rows(files):
    rows = []
    for path in files:
        try:
            found = json.loads(Path(path).read_text())
        except FileNotFoundError:
            raise ReportError(f"{path} does not exist") from None
        except (OSError, ValueError) as error:
            raise ReportError(f"{path}: {error}") from None
        if not isinstance(found, dict) or not isinstance(found.get("rows"), list):
            raise ReportError(f"{path}: no list of rows")
        if found.get("failed"):
            raise ReportError(f"{path}: {len(found['failed'])} paths failed")
        rows += found["rows"]
        rows += [dict(item, untimed=True) for item in found.get("untimed", [])]
    if not rows:
        raise ReportError("no timed path was found")
    return rows


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def _written(path):
    text = read_text(path, "library", ReportError) if path.is_file() else ""
    cells = re.findall(r'^\s*cell\s*\(\s*"([^"]+)"', text, re.MULTILINE)
    groups = len(re.findall(r"^\s*timing\s*\(\s*\)", text, re.MULTILINE))
    return cells, groups


def _short(name):
    return name.split("__", 1)[-1]


def _own_cells(config, library):
    name = getattr(library, "name", library)
    return [cell for cell in config.stage_cells("liberty") if config.library_of(cell).name == name]


def compass_table(config, library, cell_medians, folder=None):
    """One cell library's corners by its cells: each entry written or left
    out, with the cell's kit median where the kit ships the corner.
    cell_medians maps (full name, corner) to the median of
    reports/kit_error.md. With the folder of the written libraries, a cell
    that judro.toml writes but that its corner's library lacks is marked
    not written."""
    setting = config.liberty
    name = getattr(library, "name", library)
    cells = _own_cells(config, name)
    lines = ["| corner | " + " | ".join(cell.short for cell in cells) + " |", "|---|" + "---|" * len(cells)]
    for corner_name in setting.corners_of(name):
        corner = config.corner(corner_name)
        present = None
        if folder is not None:
            present = set(_written(Path(folder) / f"{setting.library_name(name, corner_name)}.lib")[0])
        entries = []
        for cell in cells:
            state = "left out" if setting.left_out_reason(cell.name, corner_name) else "written"
            if state == "written" and present is not None and cell.name not in present:
                state = "not written"
            if not corner.shipped:
                entries.append(state)
                continue
            if (cell.name, corner_name) not in cell_medians:
                raise ReportError(f"the kit-error report gives no median of {cell.name} at {corner_name}")
            entries.append(f"{state}, {cell_medians[cell.name, corner_name]:.2f}%")
        lines.append(f"| {report.corner_label(corner, config.flag, name)} | " + " | ".join(entries) + " |")
    return "\n".join(lines)


def library_table(config, library, folder, run):
    """One cell library's written libraries at each of its corners, with
    the worst arcs and the kit medians of that library's signoff run."""
    setting = config.liberty
    name = getattr(library, "name", library)
    lines = ["| corner | cells written | timing groups | left out | worst at a grid point | "
             "worst off the grid | kit median |",
             "|---|---|---:|---|---:|---:|---:|"]
    for corner_name in setting.corners_of(name):
        label = report.corner_label(config.corner(corner_name), config.flag, name)
        path = Path(folder) / f"{setting.library_name(name, corner_name)}.lib"
        cells, groups = _written(path)
        whole = setting.corner_left_out(name, corner_name)
        left = whole or ", ".join(f"{cell.short} ({setting.left_out[f'{cell.name}/{corner_name}']})"
                                  for cell in _own_cells(config, name)
                                  if f"{cell.name}/{corner_name}" in setting.left_out) or "none"
        written = ", ".join(_short(cell) for cell in cells) or "none"
        if not whole and not path.is_file():
            written = "no library"

        def cell_of(kind):
            item = run["worst"].get((corner_name, kind))
            return f"{item['error_pct']:+.2f}% ({_short(item['cell'])})" if item else "none"

        median = f"{run['medians'][corner_name]:.2f}%" if corner_name in run["medians"] else "not shipped"
        lines.append(f"| {label} | {written} | {groups} | {left} | {cell_of('grid')} | {cell_of('between')} | "
                     f"{median} |")
    return "\n".join(lines)


def _tie_order(config, ties):
    """Ring ties by corner, then short name, with each twin below the cell
    of the first library."""
    corners = [corner.name for corner in config.ring_corners()]
    libraries = list(config.liberty.libraries)
    shorts = list(dict.fromkeys(cell.short for cell in config.stage_cells("liberty")))
    return sorted(ties, key=lambda row: (corners.index(row["corner"]), shorts.index(_short(row["cell"])),
                                         libraries.index(histograms.library_of(row["cell"]))))


def ties_table(config, ties):
    full = len({histograms.library_of(row["cell"]) for row in ties}) > 1
    lines = ["| corner | cell | library | side states | ring d_stage ps | library ps | difference | "
             "slew rise/fall ps | load fF |",
             "|---|---|---|---:|---:|---:|---:|---:|---:|"]
    for row in _tie_order(config, ties):
        cell = histograms.cell_label(row["cell"], full)
        if "failed" in row:
            lines.append(f"| {row['corner']} | {cell} | {row['library']} | | failed: {row['failed']} | | | | |")
            continue
        stage = row["stage"]
        lines.append(f"| {row['corner']} | {cell} | {row['library']} | {row['states']} | "
                     f"{row['d_stage'] * 1e12:.2f} | "
                     f"{row['library_delay'] * 1e12:.2f} | {100 * row['difference']:+.2f}% | "
                     f"{stage['slew']['rise'] * 1e12:.1f}/{stage['slew']['fall'] * 1e12:.1f} | "
                     f"{stage['load']['rise'] * 1e15:.2f} |")
    return "\n".join(lines)


def run_words(run):
    """The signoff command of a run with its version and verdict."""
    missed = f"; not passing: {', '.join(run['missed'])}" if run["missed"] else ""
    return f"`signoff run signoff/{run['name']}.toml` (signoff {run['version']}, SIGNOFF {run['verdict']}{missed})"


def report_text(config, folder, runs, paths, ties, run_lines, cell_medians):
    """Markdown report of every [liberty] library. runs maps each library's
    name to its signoff run (read_run, with the run's name), and folder
    holds the written libraries."""
    libraries = list(config.cell_libraries(config.stage_cells("liberty")))
    first = libraries[0].name
    lines = ["<!-- Generated by judro libreport (judro/liberty/libreport.py); do not edit. -->", "",
             "# Liberty report", "",
             "This report was written from the runs below.", ""]
    lines += [f"- {line}" for line in run_lines] + [""]

    lines += ["## 1. Compass", "",
              "Each table gives one library's corners by cell. An entry is written when the cell stands in that "
              "corner's library and left out when its median error against the kit's tables passes "
              f"{histograms.LEFT_OUT_PCT:g}%. The median is that of reports/kit_error.md, and a corner that the "
              "kit does not ship has none. A corner with every cell left out writes no library. An entry marked "
              "not written is a cell that judro.toml writes but that no library of that corner holds, because a "
              "run at that corner failed and judro liberty kept the corner's last library, or had none to keep.", ""]
    for number, library in enumerate(libraries, 1):
        lines += [f"### 1.{number} {library.name}", "",
                  f"The medians of {library.name} come from its run of reports/kit_error.md.", "",
                  compass_table(config, library, cell_medians, folder), ""]

    lines += ["## 2. Libraries", "",
              "Each corner's library holds the cells listed. The worst arc error is signoff's over every "
              "delay and slew item against ngspice, at grid points and off them (between points and at sharp "
              "bends), and the kit median is signoff's reference figure over the written cells where the kit "
              "ships the corner.", ""]
    for number, library in enumerate(libraries, 1):
        run = runs[library.name]
        lines += [f"### 2.{number} {library.name}", "",
                  f"The table comes from {run_words(run)}.", "",
                  library_table(config, library, folder, run), ""]

    # One table of each library that [paths] times, in the order of [paths]
    timed = paths if isinstance(paths, dict) else {config.paths.library: paths}
    lines += ["## 3. Timed paths", "",
              "The designs were mapped onto the library of each corner that [paths] names for it, by the "
              "paths_* benches of the runs named in each section. The longest path of OpenSTA's list that "
              "a vector of the other inputs sensitises was run again in ngspice on the extracted cells, with a "
              f"{config.paths.input_transition_s * 1e12:g} ps input transition and "
              f"{config.paths.output_load_f * 1e15:g} fF on every output. The rank is that path's place in "
              "OpenSTA's list, and the longest column gives the graph-based arrival of the first path listed. "
              "The OpenSTA column times the path with the other inputs at the vector and the side arcs of its cells "
              "disabled, so every pin has the slew that this path makes. The worst-slew column is OpenSTA's "
              "graph-based arrival, which merges at every pin the slowest slew of all arcs into it. The error "
              f"is OpenSTA's arrival less ngspice's, over ngspice's, and must lie within "
              f"{config.paths.bound_pct:g}% for the first figure. The SDF lookup compares one IOPATH of the "
              "written SDF with the tables at that instance's slew and load.", ""]
    for number, library in enumerate([name for name in config.paths.libraries if name in timed], 1):
        lines += [f"### 3.{number} {library}", "",
                  f"The table comes from the paths_* benches of {run_words(runs[library])}.", "",
                  paths_table(timed[library]), ""]
    lines.pop()

    lines += ["", "## 4. Rings against the tables", "",
              "Each ring cell's d_stage, from the `judro rings` run named at the top, is set beside the "
              "library's delay of the same stage, at the ring corners that the cell's library is written at. "
              "The stage drives the switching pin of a like stage, and its input slew is the transition that "
              "the library gives for that stage, found by iteration. The library delay is the mean of cell_rise "
              "and cell_fall. A cell left out of the corner's library is read from the full library of that "
              "corner. Where the switching input's arc has more than one side state, the table holds the "
              "slowest of them at every point and the ring holds the one of its configuration, so the library "
              f"delay can lie above the ring's. Each twin stands in the row below its {first} cell.", "",
              ties_table(config, ties), ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def liberty_table(corner, results, path, flag=""):
    where = f"{corner.section}, {corner.vdd:.2f} V, {corner.temp:g} C" + (f", {flag}" if flag else "")
    lines = [f"{corner.name} ({where}): {path}",
             f"  {'cell':28} {'groups':>6} {'grid':>6} {'between':>7} {'transients':>10} {'max_cap fF':>10} "
             f"{'seconds':>8}"]
    for result in results:
        groups = len({(run['pin'], run['sense']) for run in result["runs"]})
        grid = f"{len(result['slews'])}x{len(result['loads'])}"
        worst = max((check["ratio"] for check in result["between"]), default=None)
        between = "-" if worst is None else f"{worst:.2f}"
        lines.append(f"  {result['cell']:28} {groups:6d} {grid:>6} {between:>7} {result['transients']:10d} "
                     f"{1e15 * result['max_capacitance']:10.2f} {result['seconds']:8.1f}")
    lines.append("  between: the worst error of a run between grid points, as a share of 5% or 2 ps, at the "
                 "centres that each group's cubics rank first")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Timed paths
# ----------------------------------------------------------------------------

def paths_table(rows):
    """One row for each design and corner: the rank of the path timed in
    OpenSTA's list, its arrivals against ngspice's and the longest listed
    path's graph-based arrival."""
    lines = ["| design | corner | rank | start | end | cells | ngspice ps | OpenSTA ps | error | "
             "worst-slew ps | error | longest ps | solver calls | SDF lookup |",
             "|---|---|---:|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    untimed = [row for row in rows if row.get("untimed")]
    for row in rows:
        if row.get("untimed"):
            continue
        corner = row["corner"] + (f" ({row['flag']})" if row["flag"] else "")
        lines.append(f"| {row['design']} | {corner} | {row['rank']} | {row['start']} | {row['end']} | {row['cells']} | "
                     f"{row['spice_ps']:.1f} | {row['sta_ps']:.1f} | {row['error_pct']:+.2f}% | "
                     f"{row['graph_ps']:.1f} | {row['graph_error_pct']:+.2f}% | {row['longest_ps']:.1f} | "
                     f"{row['solver_calls']} | {row['sdf_error_pct']:.3f}% |")
    if untimed:
        lines += ["", "No path was timed at the pairs below, which judro.toml lists as untimed:", ""]
        lines += [f"- {row['design']} at {row['corner']}: {row['reason'].removeprefix('PathError: ')}"
                  for row in untimed]
    return "\n".join(lines)
