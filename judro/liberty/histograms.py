# ----------------------------------------------------------------------------
# histograms.py  Kit-error summaries and histograms of the written tables
# ----------------------------------------------------------------------------

import csv
import io
import json
import math
import re
from pathlib import Path
from statistics import median

from judro.core.files import save_figure
from judro.core.text import read_text

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
KIND_OF = {"cell_rise": "delay", "cell_fall": "delay",
           "rise_transition": "slew", "fall_transition": "slew"}
EDGE_OF = {"cell_rise": "rise", "rise_transition": "rise",
           "cell_fall": "fall", "fall_transition": "fall"}
KINDS   = ("delay", "slew")
EDGES   = ("rise", "fall")
RUNS    = ("extracted", "schematic")
WIDTH   = 2.5
LINEAR  = 50
TICKS   = (-100000, -10000, -1000, -50, -25, 0, 25, 50, 1000, 10000, 100000)

# A cell whose kit median passes this is left out of that corner's library
LEFT_OUT_PCT = 10.0


class HistogramError(Exception):
    """A sign-off file is missing, incomplete or garbled."""


def error_pct(own, reference):
    return (own / reference - 1.0) * 100.0


def short_name(cell):
    return cell.split("__", 1)[-1]


def library_of(cell):
    return cell.split("__", 1)[0]


def cell_label(cell, full):
    return cell if full else short_name(cell)


def _ordered(entries, key):
    return list(dict.fromkeys(entry[key] for entry in entries))


def libraries_of(entries):
    """Cell libraries of the entries in the order they first appear."""
    return list(dict.fromkeys(library_of(entry["cell"]) for entry in entries))


def _number(where, name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise HistogramError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise HistogramError(f"{where}: {name} is {text!r}")
    return value


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def _entry(where, corner, record):
    if None in record or any(record[name] is None for name in COLUMNS):
        raise HistogramError(f"{where}: expected {len(COLUMNS)} fields")
    if not record["cell"]:
        raise HistogramError(f"{where}: no cell name")
    if record["table"] not in KIND_OF:
        raise HistogramError(f"{where}: unknown table {record['table']!r}")

    index = record["index"].split()
    if len(index) != 2 or not all(part.isdigit() for part in index):
        raise HistogramError(f"{where}: index {record['index']!r} is not two integers")

    own = _number(where, "own_ps", record["own_ps"])
    kit = _number(where, "kit_ps", record["kit_ps"])
    if kit == 0:
        raise HistogramError(f"{where}: kit_ps is zero")

    return {"corner": corner, "cell": record["cell"], "arc": record["arc"],
            "table": record["table"], "kind": KIND_OF[record["table"]], "edge": EDGE_OF[record["table"]],
            "index": (int(index[0]), int(index[1])),
            "own_ps": own, "kit_ps": kit, "error_pct": error_pct(own, kit)}


def _read_corner(path):
    corner = path.name[len("reference."):-len(".csv")]
    rows = []
    seen = set()
    with io.StringIO(read_text(path, "reference table", HistogramError), newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise HistogramError(f"{path}: no column {', '.join(missing)}")
        for record in reader:
            where = f"{path}:{reader.line_num}"
            row = _entry(where, corner, record)
            key = (row["cell"], row["arc"], row["table"], row["index"])
            if key in seen:
                raise HistogramError(f"{where}: second entry for {' '.join(map(str, key))}")
            seen.add(key)
            rows.append(row)
    if not rows:
        raise HistogramError(f"{path}: no entries")
    return rows


def read_reference(folder):
    """Entries of every reference.CORNER.csv in folder, as dicts with the
    corner, cell, arc, table, kind (delay or slew), index (i, j), own_ps,
    kit_ps and error_pct.

    A zero kit value raises. Negative kit values are kept: the kit's delay
    tables go below zero at some indices, and signoff's kit median counts
    those entries too.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise HistogramError(f"{folder}: no such folder")
    paths = sorted(folder.glob("reference.*.csv"))
    if not paths:
        raise HistogramError(f"{folder}: no reference.*.csv")
    rows = []
    for path in paths:
        rows.extend(_read_corner(path))
    return rows


def _report(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise HistogramError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise HistogramError(f"{path}: {error}") from None


def signoff_version(report_path):
    """signoff's version as given in a run's report.json, or None where the
    file holds none. A missing or garbled file raises."""
    report = _report(Path(report_path))
    version = report.get("version") if isinstance(report, dict) else None
    return str(version) if version is not None else None


def _value(where, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HistogramError(f"{where}: {name} {value!r} is not a number")
    return float(value)


# Items off the grid: between grid points, and at a sharp bend of a table
OFF_GRID = re.compile(r"between|bend\d+")


def read_arcs(report_path):
    """Delay and slew items of the arcs check in signoff's report.json.

    Each item is a dict with its name, cell, corner, kind, arc, edge,
    between, status, table_ps, ngspice_ps (every value) and error_pct.
    ngspice_ps spans the side states that the arc allows, so error_pct is
    taken against the nearer end of that span, and is zero inside it.
    """
    path = Path(report_path)
    report = _report(path)
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise HistogramError(f"{path}: no arcs check with items") from None
    if not isinstance(items, list):
        raise HistogramError(f"{path}: the arcs items are not a list")

    found = []
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise HistogramError(f"{path}: arcs item without a name")
        fields = name.split("/")
        if len(fields) < 3:
            raise HistogramError(f"{path}: item name {name!r} has no kind")
        if fields[2] not in KINDS:
            continue
        if len(fields) not in (5, 6) or (len(fields) == 6 and not OFF_GRID.fullmatch(fields[5])):
            raise HistogramError(f"{path}: item name {name!r} is not CELL/CORNER/KIND/ARC/EDGE")

        where = f"{path}: {name}"
        status = item.get("status")
        if not isinstance(status, str):
            raise HistogramError(f"{where}: no status")
        table_ps = _value(where, "table_ps", item.get("table_ps"))
        ngspice = item.get("ngspice_ps")
        if not isinstance(ngspice, list) or not ngspice:
            raise HistogramError(f"{where}: ngspice_ps {ngspice!r} is not a list of numbers")
        ngspice = [_value(where, "ngspice_ps", value) for value in ngspice]
        nearer = min(max(table_ps, min(ngspice)), max(ngspice))
        if nearer == 0:
            raise HistogramError(f"{where}: ngspice_ps {ngspice} is zero next to the table")

        found.append({"name": name, "cell": fields[0], "corner": fields[1], "kind": fields[2],
                      "arc": fields[3], "edge": fields[4], "between": len(fields) == 6,
                      "status": status, "table_ps": table_ps, "ngspice_ps": ngspice,
                      "error_pct": error_pct(table_ps, nearer)})
    if not found:
        raise HistogramError(f"{path}: the arcs check holds no delay or slew items")
    return found


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def worst(entries):
    """Entry of largest absolute error, the first of equals; its error keeps its sign."""
    if not entries:
        raise HistogramError("no entries to pick the worst from")
    return max(entries, key=lambda entry: abs(entry["error_pct"]))


def median_error(entries):
    """Median of the absolute error in percent."""
    if not entries:
        raise HistogramError("no entries to take the median of")
    return median(abs(entry["error_pct"]) for entry in entries)


def corner_medians(rows):
    """Per corner: entries, entries with a negative kit value, and the
    median of |own/kit - 1| over all of them (signoff's kit median)."""
    summary = {}
    for corner in _ordered(rows, "corner"):
        entries = [row for row in rows if row["corner"] == corner]
        summary[corner] = {"count": len(entries),
                           "negative": sum(row["kit_ps"] < 0 for row in entries),
                           "median": median_error(entries)}
    return summary


def library_medians(rows):
    """corner_medians of each cell library by (library, corner), corners in
    the rows' order and the libraries of one corner side by side. Each is
    signoff's kit median of that library's run, never one pooled over two
    libraries."""
    found = {library: corner_medians([row for row in rows if library_of(row["cell"]) == library])
             for library in libraries_of(rows)}
    return {(library, corner): found[library][corner] for corner in _ordered(rows, "corner")
            for library in found if corner in found[library]}


def twin_corners(rows):
    """Corners at which more than one cell library holds entries."""
    return [corner for corner in _ordered(rows, "corner")
            if len(libraries_of([row for row in rows if row["corner"] == corner])) > 1]


def twin_cells(rows, corner):
    """Cells of every library at one corner grouped by short name: the
    cells of one name in library order, names in the order of the first
    library's cells. A name that one library alone holds stands alone."""
    entries = [row for row in rows if row["corner"] == corner]
    order = {library: place for place, library in enumerate(libraries_of(rows))}
    names = {}
    for cell in _ordered(entries, "cell"):
        names.setdefault(short_name(cell), []).append(cell)
    return [sorted(cells, key=lambda cell: order[library_of(cell)]) for cells in names.values()]


def cell_summary(rows):
    """Per (cell, corner) and kind: count, median absolute error and worst entry."""
    grouped = {}
    for row in rows:
        kinds = grouped.setdefault((row["cell"], row["corner"]), {kind: [] for kind in KINDS})
        kinds[row["kind"]].append(row)

    summary = {}
    for (cell, corner), kinds in grouped.items():
        for kind, entries in kinds.items():
            if not entries:
                raise HistogramError(f"{cell} at {corner}: no {kind} entries")
        summary[cell, corner] = {kind: {"count": len(entries), "median": median_error(entries),
                                        "worst": worst(entries)}
                                 for kind, entries in kinds.items()}
    return summary


def arc_summary(items):
    """Per (cell, corner): delay and slew item counts, items not passing and
    the item of largest absolute error against ngspice."""
    grouped = {}
    for item in items:
        grouped.setdefault((item["cell"], item["corner"]), []).append(item)
    return {key: {"delay": sum(item["kind"] == "delay" for item in group),
                  "slew": sum(item["kind"] == "slew" for item in group),
                  "failing": sum(item["status"] != "pass" for item in group),
                  "worst": worst(group)}
            for key, group in grouped.items()}


def signed_median(entries):
    """Median of the signed error in percent."""
    if not entries:
        raise HistogramError("no entries to take the median of")
    return median(entry["error_pct"] for entry in entries)


def _edge_figures(where, rows):
    edges = {edge: [row for row in rows if row["edge"] == edge] for edge in EDGES}
    for edge, entries in edges.items():
        if not entries:
            raise HistogramError(f"{where}: no {edge} entries")
    return {edge: {"count": len(entries), "median": signed_median(entries)} for edge, entries in edges.items()}


def edge_medians(rows):
    """Per (cell, corner) and output edge: count and median signed error.

    Rise takes the cell_rise and rise_transition entries, set by the
    pull-up, and fall takes cell_fall and fall_transition, set by the
    pull-down.
    """
    grouped = {}
    for row in rows:
        grouped.setdefault((row["cell"], row["corner"]), []).append(row)
    return {(cell, corner): _edge_figures(f"{cell} at {corner}", entries)
            for (cell, corner), entries in grouped.items()}


def corner_edge_medians(rows):
    """Per corner and output edge: count and median signed error over the
    entries of every cell together."""
    return {corner: _edge_figures(corner, [row for row in rows if row["corner"] == corner])
            for corner in _ordered(rows, "corner")}


def netlist_split(runs):
    """Edge medians of both runs side by side.

    Returns the cell summary by (cell, corner) and the pooled summary by
    corner, each holding the figures of every run by run name. A run that
    holds no entries of a cell or corner gives None there, never the other
    run's figures.
    """
    cells, corners = {}, {}
    for run in RUNS:
        for key, figures in edge_medians(runs[run]).items():
            cells.setdefault(key, dict.fromkeys(RUNS))[run] = figures
        for corner, figures in corner_edge_medians(runs[run]).items():
            corners.setdefault(corner, dict.fromkeys(RUNS))[run] = figures
    return cells, corners


def corner_settings(config, names):
    """Section, supply and temperature of every named corner from judro.toml."""
    from judro.core.config import ConfigError

    found = {}
    for name in names:
        try:
            found[name] = config.corner(name)
        except ConfigError as error:
            raise HistogramError(str(error)) from None
    return found


# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

def bin_index(value, width=WIDTH):
    """Bin k holds width*k <= value < width*(k + 1).

    Edges lie at multiples of width, and a value exactly on an edge is
    counted in the bin above it.
    """
    index = math.floor(value / width)

    # The quotient can round across an edge, while the edges themselves are
    # exact multiples, so the bin is settled against them.
    if value < index * width:
        index -= 1
    elif value >= (index + 1) * width:
        index += 1
    return index


def histogram(values, span=None, width=WIDTH):
    """Counts of values in bins of width percent, as (edges, counts).

    Edges lie at multiples of width, and a value exactly on an edge is
    counted in the bin above it, so bin i covers [edges[i], edges[i+1]).
    The bins run from the lowest value's bin to the highest value's, or
    over span (first and last bin index) when given, so no value is
    dropped. A value outside span raises.
    """
    indices = [bin_index(value, width) for value in values]
    if not indices:
        raise HistogramError("no values to count")
    first, last = span if span else (min(indices), max(indices))
    if min(indices) < first or max(indices) > last:
        raise HistogramError(f"values fall outside bins {first} to {last}")

    counts = [0] * (last - first + 1)
    for index in indices:
        counts[index - first] += 1
    edges = [width * index for index in range(first, last + 2)]
    return edges, counts


def corner_histograms(rows):
    """Per corner: the shared edges and every cell's counts over them. The
    cells of every library at a corner share its bins."""
    found = {}
    for corner in _ordered(rows, "corner"):
        entries = [row for row in rows if row["corner"] == corner]
        indices = [bin_index(row["error_pct"]) for row in entries]
        span = (min(indices), max(indices))
        counts = {}
        for cell in _ordered(entries, "cell"):
            edges, counts[cell] = histogram([row["error_pct"] for row in entries if row["cell"] == cell], span)
        found[corner] = (edges, counts)
    return found


# ----------------------------------------------------------------------------
# Left-out cells against the report
# ----------------------------------------------------------------------------

CELL_MEDIANS = "The next table gives the same median over each cell's delay and slew entries"
QUOTED = re.compile(r"kit median ([0-9.]+)%")


def read_cell_medians(text, where="reports/kit_error.md"):
    """Each cell's kit median by (full name, corner) from the report's table.
    A short name fails, since the twins of two libraries share it."""
    start = text.find(CELL_MEDIANS)
    if start < 0:
        raise HistogramError(f"{where}: no table of each cell's median")
    lines = [line.strip() for line in text[start:].splitlines()[1:]]
    while lines and not lines[0]:
        lines.pop(0)
    rows = []
    for line in lines:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    if len(rows) < 3 or rows[0][0] != "cell" or not set(rows[1]) <= {"---", ""}:
        raise HistogramError(f"{where}: the table of each cell's median is garbled")
    corners = rows[0][1:]
    medians = {}
    for row in rows[2:]:
        if len(row) != len(rows[0]):
            raise HistogramError(f"{where}: row {row} has {len(row)} fields, not {len(rows[0])}")
        if "__" not in row[0]:
            raise HistogramError(f"{where}: {row[0]} in the table of each cell's median is not a full cell name")
        for corner, text_value in zip(corners, row[1:]):
            if text_value != "-":
                medians[(row[0], corner)] = _number(where, f"{row[0]} at {corner}", text_value)
    return medians


def left_out_problems(config, medians, bound=LEFT_OUT_PCT):
    """Where judro.toml's [liberty.left_out] disagrees with the measured
    medians, keyed by (full name, corner): a left-out cell at or below the
    bound, a written one above it, or a reason that quotes another median.
    Corners that the report does not cover are not judged."""
    setting = config.liberty
    problems = []
    for cell in config.stage_cells("liberty"):
        library = config.library_of(cell).name
        for corner in setting.corners_of(library):
            key = (cell.name, corner)
            if key not in medians:
                continue
            value = medians[key]
            whole = setting.corner_left_out(library, corner)
            own = setting.left_out.get(f"{cell.name}/{corner}")
            if (whole or own) and value <= bound:
                problems.append(f"{cell.name} at {corner} is left out, but its kit median is {value:.2f}%, "
                                f"not above {bound:g}%")
            if not (whole or own) and value > bound:
                problems.append(f"{cell.name} at {corner} is written, but its kit median is {value:.2f}%, "
                                f"above {bound:g}%")
            quoted = QUOTED.search(own or "")
            if quoted and abs(float(quoted.group(1)) - value) > 0.005:
                problems.append(f"{cell.name} at {corner}: the reason quotes {quoted.group(1)}%, "
                                f"the report gives {value:.2f}%")
    return problems


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def _where(entry):
    return f"{entry['arc']} {entry['table']} ({entry['index'][0]}, {entry['index'][1]})"


def _kind_table(summary, cells, corners, kind, full=False):
    lines = []
    for cell in cells:
        for corner in corners:
            if (cell, corner) not in summary:
                continue
            found = summary[cell, corner][kind]
            entry = found["worst"]
            lines.append([cell_label(cell, full), corner, str(found["count"]), f"{found['median']:.2f}",
                          f"{entry['error_pct']:+.2f}", _where(entry),
                          f"{entry['own_ps']:.6g}", f"{entry['kit_ps']:.6g}"])
    return markdown_table(["cell", "corner", "entries", "median abs (%)", "worst (%)", "worst at",
                   "own (ps)", "kit (ps)"], lines)


# Entries past these errors are counted in one row on each side
TAIL_PCT = 50.0


def _histogram_table(edges, counts):
    cells = list(counts)
    below = [0] * len(cells)
    above = [0] * len(cells)
    lines = []
    for place in range(len(edges) - 1):
        row = [counts[cell][place] for cell in cells]
        if edges[place + 1] <= -TAIL_PCT:
            below = [a + b for a, b in zip(below, row)]
        elif edges[place] >= TAIL_PCT:
            above = [a + b for a, b in zip(above, row)]
        elif any(row):
            label = f"[{edges[place]:.1f}, {edges[place + 1]:.1f})"
            lines.append([label] + [str(count) for count in row] + [str(sum(row))])
    if any(below):
        lines.insert(0, [f"below {-TAIL_PCT:.1f}"] + [str(count) for count in below] + [str(sum(below))])
    if any(above):
        lines.append([f"{TAIL_PCT:.1f} and above"] + [str(count) for count in above] + [str(sum(above))])
    return markdown_table(["error (%)"] + [short_name(cell) for cell in cells] + ["all"], lines)


def _span(values):
    low, high = min(values), max(values)
    return f"{values[0]:.6g}" if low == high else f"{values[0]:.6g} ({low:.6g} to {high:.6g})"


def _arc_table(summary, cells, corners, full=False):
    lines = []
    for cell in cells:
        for corner in corners:
            if (cell, corner) not in summary:
                continue
            found = summary[cell, corner]
            item = found["worst"]
            label = "/".join(item["name"].split("/")[2:])
            lines.append([cell_label(cell, full), corner, str(found["delay"]), str(found["slew"]),
                          str(found["failing"]), f"{item['error_pct']:+.2f}", label,
                          f"{item['table_ps']:.6g}", _span(item["ngspice_ps"])])
    return markdown_table(["cell", "corner", "delay items", "slew items", "not passing", "worst (%)",
                   "worst item", "table (ps)", "ngspice (ps)"], lines)


def _cell_medians(rows, cells, corners):
    lines = []
    for cell in cells:
        line = [cell]
        for corner in corners:
            entries = [row for row in rows if row["cell"] == cell and row["corner"] == corner]
            line.append(f"{median_error(entries):.2f}" if entries else "-")
        lines.append(line)
    return markdown_table(["cell"] + corners, lines)


def _library_table(rows):
    return markdown_table(["corner", "library", "entries", "kit < 0", "median abs (%)"],
                          [[corner, library, str(found["count"]), str(found["negative"]), f"{found['median']:.2f}"]
                           for (library, corner), found in library_medians(rows).items()])


# ----------------------------------------------------------------------------
# Twins beside the first library's cells
# ----------------------------------------------------------------------------

def _twin_library_table(rows, corners):
    medians = library_medians(rows)
    lines = []
    for corner in corners:
        entries = [row for row in rows if row["corner"] == corner]
        for library in libraries_of(entries):
            own = [row for row in entries if library_of(row["cell"]) == library]
            edges = _edge_figures(f"{library} at {corner}", own)
            lines.append([corner, library, str(len(_ordered(own, "cell"))), str(len(own)),
                          f"{medians[library, corner]['median']:.2f}",
                          f"{edges['rise']['median']:+.2f}", f"{edges['fall']['median']:+.2f}"])
    return markdown_table(["corner", "library", "cells", "entries", "median abs (%)", "rise median (%)",
                           "fall median (%)"], lines)


def _twin_cell_table(rows, corners):
    summary = cell_summary(rows)
    lines = []
    for corner in corners:
        for cells in twin_cells(rows, corner):
            for cell in cells:
                found = summary[cell, corner]
                entries = [row for row in rows if row["cell"] == cell and row["corner"] == corner]
                edges = _edge_figures(f"{cell} at {corner}", entries)
                lines.append([corner, cell, str(len(entries)), f"{median_error(entries):.2f}"]
                             + [f"{edges[edge]['median']:+.2f}" for edge in EDGES]
                             + [value for kind in KINDS for value in
                                (f"{found[kind]['median']:.2f}", f"{found[kind]['worst']['error_pct']:+.2f}")])
    return markdown_table(["corner", "cell", "entries", "median abs (%)", "rise median (%)", "fall median (%)",
                           "delay median (%)", "delay worst (%)", "slew median (%)", "slew worst (%)"], lines)


def twin_text(number, rows):
    """Section setting each cell of a later library beside the cell of the
    same short name in the first, at every corner that both hold."""
    corners = twin_corners(rows)
    libraries = libraries_of(rows)
    first, others = libraries[0], libraries[1:]
    if not corners:
        return [f"## {number}. {', '.join(others)} beside {first}", "",
                "No corner holds entries of more than one library, so no cell is set beside its twin.", ""]
    return [
        f"## {number}. {', '.join(others)} beside {first}",
        "",
        f"At {_listed(corners)} the kit ships the tables of both libraries, and each cell of "
        f"{', '.join(others)} is set beside the {first} cell of the same short name, from the runs named "
        "at the top. The error is taken against each library's own kit tables.",
        "",
        "The table gives each library's entries and kit median at these corners, and the median signed "
        "error of the rising and the falling output edge over the entries of every cell together. Rise "
        "covers cell_rise and rise_transition, and fall covers cell_fall and fall_transition.",
        "",
        _twin_library_table(rows, corners),
        "",
        "The next table gives each cell's median absolute error over its delay and slew entries, the median "
        "signed error of each output edge, and the median and the signed worst error of each kind, with each "
        "twin in the row below its "
        f"{first} cell. Section 2 gives the place and the values of every worst entry.",
        "",
        _twin_cell_table(rows, corners),
        "",
    ]


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# ----------------------------------------------------------------------------
# Extracted and schematic netlists
# ----------------------------------------------------------------------------

def _signed(figures, edge):
    return f"{figures[edge]['median']:+.2f}" if figures else "-"


def _count(figures, edge):
    return str(figures[edge]["count"]) if figures else "-"


def _split_corner_table(corners, settings):
    lines = []
    for corner, runs in corners.items():
        setting = settings[corner]
        lines.append([corner, setting.section, f"{setting.vdd:.2f}", f"{setting.temp:g}"]
                     + [_signed(runs[run], edge) for edge in EDGES for run in RUNS])
    return markdown_table(["corner", "section", "supply (V)", "temperature (C)"]
                          + [f"{edge} {run} (%)" for edge in EDGES for run in RUNS], lines)


def _split_cell_table(cells_summary, cells, corners):
    lines = []
    for cell in cells:
        for corner in corners:
            runs = cells_summary.get((cell, corner))
            if runs is None:
                continue
            for edge in EDGES:
                line = [short_name(cell), corner, edge]
                for run in RUNS:
                    line += [_count(runs[run], edge), _signed(runs[run], edge)]
                lines.append(line)
    return markdown_table(["cell", "corner", "edge", "extracted entries", "extracted median (%)",
                           "schematic entries", "schematic median (%)"], lines)


def _absent(cells_summary, corners_summary, run):
    whole = [corner for corner, runs in corners_summary.items() if runs[run] is None]
    cells = [f"{short_name(cell)} at {corner}" for (cell, corner), runs in cells_summary.items()
             if runs[run] is None and corner not in whole]
    return whole, cells


def _absent_text(cells_summary, corners_summary):
    text = []
    for run in RUNS:
        whole, cells = _absent(cells_summary, corners_summary, run)
        parts = []
        if whole:
            parts.append("corner" + ("s " if len(whole) > 1 else " ") + ", ".join(whole))
        if cells:
            parts.append(", ".join(cells))
        if parts:
            text.append(f"The {run} run holds no entries of " + " and of ".join(parts) + ", which the "
                        f"other run holds, so its columns show - there.")
    if not text:
        return ["Both runs hold the same cells at the same corners."]
    text.append("A pooled median covers the cells that its own run holds at the corner, so where the "
                "runs hold different cells it is taken over different sets.")
    return [" ".join(text)]


def split_text(number, runs, settings):
    """Section comparing the extracted and the schematic run by output edge."""
    cells_summary, corners_summary = netlist_split(runs)
    missing = [corner for corner in corners_summary if corner not in settings]
    if missing:
        raise HistogramError(f"no section, supply and temperature for {', '.join(missing)}")
    cells = list(dict.fromkeys(cell for cell, _ in cells_summary))
    corners = list(corners_summary)
    schematic = runs["schematic"]
    return [
        f"## {number}. Extracted and schematic netlists by output edge",
        "",
        "The arcs were run a second time on the kit's schematic netlists, which hold no layout "
        "parasitics, and the libraries of that run were compared with the kit's tables in the same "
        "way. The error keeps its sign here, so a positive median means that the library is slower "
        "than the kit. A rising output edge is set by the pull-up (pfet) and a falling one by the "
        "pull-down (nfet). Rise covers the cell_rise and rise_transition entries, and fall covers "
        "cell_fall and fall_transition. Each run's figures are taken from its own reference files, "
        f"and those of the schematic run hold {len(schematic)} entries of "
        f"{len(_ordered(schematic, 'cell'))} cells at {len(_ordered(schematic, 'corner'))} corners.",
        "",
    ] + _absent_text(cells_summary, corners_summary) + [
        "",
        f"### {number}.1 Corners",
        "",
        "The table gives the model section, supply and temperature of every corner from judro.toml, "
        "and the median signed error over the entries of every cell together, for each output edge "
        "and netlist.",
        "",
        _split_corner_table(corners_summary, settings),
        "",
        f"### {number}.2 Cells",
        "",
        "The table gives the entries and the median signed error of every cell, corner and output "
        "edge for the extracted and the schematic netlists. A - marks a cell and corner that a run "
        "does not hold.",
        "",
        _split_cell_table(cells_summary, cells, corners),
        "",
    ]


# ----------------------------------------------------------------------------
# Kept finding
# ----------------------------------------------------------------------------

FINDING       = "Where the distance lies"
FINDING_TITLE = re.compile(r"^## (?:[0-9]+\. )?Where the distance lies[ \t]*$", re.M)
NEXT_SECTION  = re.compile(r"^## ", re.M)
NOT_WRITTEN   = "The finding is not written yet."


def kept_finding(text, where="reports/kit_error.md"):
    """Body of the section Where the distance lies, or None where the text
    holds no such section or an empty one."""
    found = list(FINDING_TITLE.finditer(text))
    if not found:
        return None
    if len(found) > 1:
        raise HistogramError(f"{where}: the section {FINDING} appears {len(found)} times")
    body = text[found[0].end():]
    following = NEXT_SECTION.search(body)
    if following:
        body = body[:following.start()]
    body = body.strip("\n").rstrip()
    return body if body.strip() else None


def read_finding(path):
    """Kept finding of an earlier report file, or None where there is none."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        text = path.read_text()
    except (OSError, ValueError) as error:
        raise HistogramError(f"{path}: {error}") from None
    return kept_finding(text, path)


def report_text(reference_rows, arc_items, run_lines, schematic_rows=None, settings=None, finding=None):
    """Markdown datasheet of the kit error, for reports/kit_error.md.

    reference_rows and arc_items may hold the runs of several cell
    libraries, the first library's first. run_lines names each run, one
    line each. Without schematic_rows the section on the schematic netlists
    is left out. settings gives every corner's section, supply and
    temperature, and finding the kept text of the last section.
    """
    if isinstance(run_lines, str):
        run_lines = [run_lines]
    cells = _ordered(reference_rows, "cell")
    corners = _ordered(reference_rows, "corner")
    libraries = libraries_of(reference_rows)
    full = len(libraries) > 1
    summary = cell_summary(reference_rows)
    negative = sum(found["negative"] for found in library_medians(reference_rows).values())

    arc_cells = _ordered(arc_items, "cell")
    arc_corners = _ordered(arc_items, "corner")
    spread = sum(min(item["ngspice_ps"]) != max(item["ngspice_ps"]) for item in arc_items)

    held = []
    for library in libraries:
        own = [row for row in reference_rows if library_of(row["cell"]) == library]
        held.append(f"{len(own)} entries of {len(_ordered(own, 'cell'))} {library} cells at "
                    f"{len(_ordered(own, 'corner'))} corners")
    if full:
        naming = ("A table that holds the cells of one library names them without the library prefix, and a "
                  "table that holds both names every cell in full.")
    else:
        naming = f"Cells are named without the {libraries[0]}__ prefix, except in the table of each cell's median."

    text = [
        "<!-- Generated by judro histograms (judro/liberty/histograms.py) except the last section, which is "
        "kept from the previous report file and is the only part to edit. -->",
        "# Kit error of the characterised cells",
        "",
        "This report was made from the runs below.",
        "",
    ] + [f"- {line}" for line in run_lines] + [
        "",
        "These libraries hold every characterised cell, also those left out of the written libraries. The "
        "error of an entry is own/kit - 1 in percent, where own is the library's value at one point of a "
        "timing table's grid and kit is the kit's shipped table of that corner and library read at the same "
        "slew and load. Delay covers the cell_rise and cell_fall tables, and slew covers rise_transition and "
        f"fall_transition. {naming} The reference files hold {_listed(held)}.",
        "",
    ]
    if negative:
        text += [f"The kit's value is negative at {negative} entries. They are counted like every "
                 "other entry, as in signoff's kit median.", ""]
    if schematic_rows is None:
        text += ["The run on the kit's schematic netlists was not read (--no-schematic), so the "
                 "section that compares it with the extracted netlists is left out.", ""]

    text += [
        "## 1. Median error per corner",
        "",
        "The table gives the entries of every corner and library, those with a negative kit value, and the "
        "median of the absolute error over all of them, which is signoff's kit median for the corner in "
        "that library's run.",
        "",
        _library_table(reference_rows),
        "",
        "The next table gives the same median over each cell's delay and slew entries at each "
        f"corner, with every cell named in full. A cell above {LEFT_OUT_PCT:g}% is left out of that corner's "
        "written library, and - marks a corner for which the kit ships no table of the cell's library.",
        "",
        _cell_medians(reference_rows, cells, corners),
        "",
        "## 2. Delay and slew per cell",
        "",
        "### 2.1 Delay",
        "",
        "The table gives the median absolute error of the cell_rise and cell_fall entries of every "
        "cell and corner, and the entry of largest absolute error with its sign, its place as arc, "
        "table and index (i, j), and both values.",
        "",
        _kind_table(summary, cells, corners, "delay", full),
        "",
        "### 2.2 Slew",
        "",
        "The table gives the same figures for the rise_transition and fall_transition entries.",
        "",
        _kind_table(summary, cells, corners, "slew", full),
        "",
        "## 3. Histograms",
        "",
        f"Bins are {WIDTH}% of signed error wide with edges at multiples of {WIDTH}%, and an error "
        "exactly on an edge is counted in the bin above it, so the bin [a, b) holds a but not b. "
        "Bins that hold no entry of a table's cells are left out, and the entries below -50% and from "
        "+50% up are counted in one row each. Every column adds up to the cell's entries at the "
        "corner. At a corner with more than one library, each library has its own table over the same bins.",
        "",
    ]
    for number, (corner, (edges, counts)) in enumerate(corner_histograms(reference_rows).items(), 1):
        present = libraries_of([{"cell": cell} for cell in counts])
        text += [f"### 3.{number} {corner}", ""]
        for library in present:
            own = {cell: found for cell, found in counts.items() if library_of(cell) == library}
            which = f"{library} cell" if len(present) > 1 else "cell"
            text += [f"The table counts the entries of every {which} at {corner} per bin.", "",
                     _histogram_table(edges, own), ""]

    text += [
        "## 4. Arcs against ngspice",
        "",
        "The table counts the delay and slew items of signoff's arcs check for every cell and "
        "corner, including the items between grid points and at sharp bends of a table (names "
        "ending in /between or /bendN). Where an "
        "item's ngspice values differ, they span the side states that its arc allows, and their "
        "range follows in parentheses. The error of an item is table_ps over the nearer end of "
        "that range, less 1, in percent, and zero inside it. The item of largest absolute error "
        "is given with its values.",
        "",
    ]
    if spread:
        text += [f"The ngspice values differ at {spread} of the {len(arc_items)} items.", ""]
    text += [_arc_table(arc_summary(arc_items), arc_cells, arc_corners, len(libraries_of(arc_items)) > 1), ""]

    number = 5
    if schematic_rows is not None:
        shared = libraries_of(schematic_rows)
        extracted = [row for row in reference_rows if library_of(row["cell"]) in shared]
        if not extracted:
            raise HistogramError(f"the schematic run holds {', '.join(shared)}, which no extracted run holds")
        runs = {"extracted": extracted, "schematic": schematic_rows}
        section = split_text(number, runs, settings or {})
        others = [library for library in libraries if library not in shared]
        if others:
            section[2:2] = [f"The kit ships schematic netlists of {_listed(shared)} alone, so this section "
                            f"leaves out {_listed(others)}.", ""]
        text += section
        number += 1

    if full:
        text += twin_text(number, reference_rows)
        number += 1

    text += [f"## {number}. {FINDING}", "", finding if finding else NOT_WRITTEN, ""]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot(reference_rows, folder):
    """One PNG per corner with a histogram of every short name. Where more
    than one library holds a cell of that name at the corner, the first
    library's is filled and each twin is drawn over it as an outline.
    Returns the files."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, (edges, counts) in corner_histograms(reference_rows).items():
        entries = [row for row in reference_rows if row["corner"] == corner]
        groups = twin_cells(entries, corner)
        columns = min(3, len(groups))
        lines = math.ceil(len(groups) / columns)
        figure, axes = pyplot.subplots(lines, columns, figsize=(4.5 * columns, 3.2 * lines),
                                       squeeze=False, sharex=True, layout="constrained")
        ticks = []
        if edges[0] < -LINEAR or edges[-1] > LINEAR:
            ticks = [tick for tick in TICKS if edges[0] <= tick <= edges[-1]]
        places = list(axes.flat)
        for number, (place, cells) in enumerate(zip(places, groups)):
            for order, cell in enumerate(cells):
                if order == 0:
                    place.stairs(counts[cell], edges, fill=True, label=library_of(cell))
                else:
                    place.stairs(counts[cell], edges, fill=False, linewidth=1.5, color=f"C{order}",
                                 label=library_of(cell))
            place.set_xlim(edges[0], edges[-1])

            # Entries with a kit value near zero reach thousands of percent.
            # A symmetric log axis, linear within 50% and as wide there as
            # four decades, keeps the 2.5% bins around zero readable.
            if ticks:
                place.set_xscale("symlog", linthresh=LINEAR, linscale=4)
                place.set_xticks(ticks, [str(tick) for tick in ticks])
            place.set_title(short_name(cells[0]))
            place.set_ylabel("entries")
            if len(cells) > 1:
                place.legend(fontsize="small")
            if number + columns >= len(groups):
                place.set_xlabel("own/kit - 1 (%)")
                place.xaxis.set_tick_params(labelbottom=True)
        for place in places[len(groups):]:
            place.set_visible(False)

        figure.suptitle(f"Error against the kit's tables, {corner}")
        path = folder / f"kit_error_{corner}.png"
        save_figure(figure, path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written
