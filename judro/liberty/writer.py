# ----------------------------------------------------------------------------
# writer.py   Liberty reading, cell characterisation and writing
# ----------------------------------------------------------------------------

import math
import re
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from judro.core import config as config_module
from judro.core import kit
from judro.core.deck import Point
from judro.core.files import run_folder
from judro.liberty import arcs as arcs_module


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\s*\n)|([A-Za-z0-9_.+\-!]+)|([(){}:;,]))',
                   re.DOTALL)


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.arguments}: {len(found)} {kind} groups named {name}")
        return found[0]


def _tokens(text):
    position, found = 0, []
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if rest:
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"line {line}: cannot read '{rest[:40]}'")
            return found
        comment, quoted, continued, word, mark = match.groups()
        if quoted is not None:
            found.append(("value", quoted[1:-1]))
        elif word is not None:
            found.append(("value", word))
        elif mark is not None:
            found.append(("mark", mark))
        position = match.end()


def parse(text):
    """The groups of a Liberty text, with simple attributes as strings."""
    tokens = _tokens(text)
    index = 0

    def expect(mark):
        nonlocal index
        if index >= len(tokens) or tokens[index] != ("mark", mark):
            got = tokens[index][1] if index < len(tokens) else "the end"
            raise LibertyError(f"expected '{mark}', found '{got}'")
        index += 1

    def body(group):
        nonlocal index
        while index < len(tokens) and tokens[index] != ("mark", "}"):
            kind, name = tokens[index]
            if kind != "value":
                raise LibertyError(f"expected a name in {group.kind}, found '{name}'")
            index += 1
            if index < len(tokens) and tokens[index] == ("mark", ":"):
                index += 1
                if index >= len(tokens) or tokens[index][0] != "value":
                    raise LibertyError(f"attribute {name} has no value")
                group.attributes[name] = tokens[index][1]
                index += 1
                expect(";")
                continue
            expect("(")
            arguments = []
            while index < len(tokens) and tokens[index] != ("mark", ")"):
                if tokens[index] != ("mark", ","):
                    arguments.append(tokens[index][1])
                index += 1
            expect(")")
            if index < len(tokens) and tokens[index] == ("mark", "{"):
                index += 1
                child = Group(name, arguments)
                body(child)
                expect("}")
                group.groups.append(child)
            else:
                if index < len(tokens) and tokens[index] == ("mark", ";"):
                    index += 1
                group.complex.append((name, arguments))

    top = Group("file", [])
    body(top)
    if index != len(tokens):
        raise LibertyError("unbalanced '}'")
    return top


def numbers(text):
    try:
        values = [float(item) for item in str(text).replace("\\", " ").split(",")]
    except ValueError:
        raise LibertyError(f"not a list of numbers: '{text}'") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"not finite: '{text}'")
    return values


@dataclass(frozen=True)
class Table:
    """A two-axis table, read or written in Liberty's units."""
    index_1: tuple
    index_2: tuple
    values: tuple

    @classmethod
    def from_group(cls, group):
        index_1 = numbers(_complex_one(group, "index_1"))
        index_2 = numbers(_complex_one(group, "index_2"))
        rows = [numbers(row) for row in _complex(group, "values")]
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise LibertyError(f"{group.kind}: values are not {len(index_1)} by {len(index_2)}")
        return cls(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in rows))

    def at(self, x, y):
        """Bilinear interpolation inside the table's ranges."""
        return interpolate(self.index_1, self.index_2, self.values, x, y)


def interpolate(index_1, index_2, values, x, y):
    index_1, index_2 = np.asarray(index_1, float), np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)) or len(index_1) < 2 or len(index_2) < 2:
        raise LibertyError("table shape does not match its indices")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise LibertyError("table indices must rise")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise LibertyError(f"({x:g}, {y:g}) lies outside the table")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def _complex(group, name):
    return [item for key, arguments in group.complex if key == name for item in arguments]


def _complex_one(group, name):
    found = [arguments for key, arguments in group.complex if key == name]
    if len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"{group.kind}: expected one {name}")
    return found[0][0]


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

UNIT = re.compile(r"^\s*([0-9.]+)\s*([fpnumk]?)(s|V|A|W|ohm)\s*$")
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

HEADER_TEXT = ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
               "pulling_resistance_unit", "driver_model")
HEADER_NUMBERS = ("default_max_transition", "slew_derate_from_library",
                  "input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


def unit_scale(text, unit):
    match = UNIT.match(str(text))
    if not match or match.group(3) != unit:
        raise LibertyError(f"unit '{text}' is not a unit of {unit}")
    return float(match.group(1)) * PREFIX[match.group(2)]


@dataclass(frozen=True)
class Header:
    text: dict
    values: dict
    capacitance_unit: float
    voltage_names: tuple
    library: str = ""

    @property
    def time_unit(self):
        return unit_scale(self.text["time_unit"], "s")

    @property
    def voltage_unit(self):
        return unit_scale(self.text["voltage_unit"], "V")

    @property
    def leakage_unit(self):
        return unit_scale(self.text["leakage_power_unit"], "W")

    @property
    def energy_unit(self):
        return self.voltage_unit * self.capacitance_unit

    @property
    def max_transition(self):
        return self.values["default_max_transition"] * self.time_unit

    def thresholds(self):
        share = {key: self.values[key] / 100 for key in HEADER_NUMBERS if "pct" in key}
        return arcs_module.Thresholds(
            input_rise=share["input_threshold_pct_rise"], input_fall=share["input_threshold_pct_fall"],
            output_rise=share["output_threshold_pct_rise"], output_fall=share["output_threshold_pct_fall"],
            slew_lower_rise=share["slew_lower_threshold_pct_rise"],
            slew_upper_rise=share["slew_upper_threshold_pct_rise"],
            slew_lower_fall=share["slew_lower_threshold_pct_fall"],
            slew_upper_fall=share["slew_upper_threshold_pct_fall"],
            derate=self.values["slew_derate_from_library"])


CELL_START = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


def read_header(path):
    """Header attributes of a Liberty file; no cell group is read."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"header library {path} not found")
    text = _liberty_text(path)
    start = CELL_START.search(text)
    head = text[:start.start()] + "\n}\n" if start else text
    try:
        library = parse(head).one("library")
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
    for key in HEADER_TEXT + HEADER_NUMBERS:
        if key not in library.attributes:
            raise LibertyError(f"{path}: header attribute {key} is missing")
    values = {}
    for key in HEADER_NUMBERS:
        try:
            values[key] = float(library.attributes[key])
        except ValueError:
            raise LibertyError(f"{path}: {key} is '{library.attributes[key]}', not a number") from None
        if not math.isfinite(values[key]) or values[key] < 0 or (key.endswith("library") and values[key] == 0):
            raise LibertyError(f"{path}: {key} is {values[key]}")
    found = {key: library.attributes[key] for key in HEADER_TEXT}
    units = [arguments for name, arguments in library.complex if name == "capacitive_load_unit"]
    if len(units) != 1 or len(units[0]) != 2:
        raise LibertyError(f"{path}: capacitive_load_unit is missing or garbled")
    try:
        capacitance = float(units[0][0]) * {"ff": 1e-15, "pf": 1e-12}[units[0][1].lower()]
    except (ValueError, KeyError):
        raise LibertyError(f"{path}: capacitive_load_unit {units[0]} is garbled") from None
    header = Header(found, values, capacitance,
                    tuple(arguments[0] for name, arguments in library.complex if name == "voltage_map"),
                    library.arguments[0] if library.arguments else "")
    for key, unit in (("time_unit", "s"), ("voltage_unit", "V"), ("leakage_power_unit", "W"),
                      ("current_unit", "A")):
        try:
            unit_scale(found[key], unit)
        except LibertyError as error:
            raise LibertyError(f"{path}: {error}") from None
    return header


def kit_library(config, cell):
    """The kit's Liberty file whose header the written library of a cell
    takes: its library's header corner."""
    return config.library_of(cell).header.path


def _liberty_text(path):
    """A kit Liberty file's text, gzipped where its name ends in .gz."""
    try:
        with kit.open_liberty(path) as handle:
            return handle.read()
    except (EOFError, OSError) as error:
        raise LibertyError(f"{path}: {error}") from None


def kit_function(path, cell, output="Y"):
    """The function of a cell's output in a Liberty file; nothing else of the
    cell is read."""
    text = _liberty_text(Path(path))
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.MULTILINE)
    if not start:
        raise LibertyError(f"{path}: no cell {cell}")
    following = CELL_START.search(text, start.end())
    body = text[start.end():following.start() if following else len(text)]
    pin = re.search(rf'pin\s*\(\s*"?{re.escape(output)}"?\s*\)\s*\{{', body)
    function = re.search(r'function\s*:\s*"([^"]*)"', body[pin.end():]) if pin else None
    if not function:
        raise LibertyError(f"{path}: {cell} has no function on {output}")
    return function.group(1)


# ----------------------------------------------------------------------------
# Layout area
# ----------------------------------------------------------------------------

# sky130A's Magic technology draws in 10 nm lambda, and magscale divides it.
LAMBDA_UM = 0.01


# A LEF MACRO's SIZE line, width BY height in um
LEF_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


def lef_area(path, cell):
    """The area of a cell from its MACRO's SIZE in a LEF file."""
    text = Path(path).read_text(errors="replace")
    start = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.MULTILINE)
    if not start:
        raise LibertyError(f"{path}: no MACRO {cell}")
    end = re.search(rf"^\s*END\s+{re.escape(cell)}\s*$", text[start.end():], re.MULTILINE)
    size = LEF_SIZE.search(text[start.end():start.end() + end.start()] if end else "")
    if not size:
        raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    if width <= 0 or height <= 0:
        raise LibertyError(f"{path}: MACRO {cell} has an empty SIZE")
    return width * height


def cell_area(library, cell):
    """A cell's area from its Magic layout, or from the LEF where the
    library has no mag folder."""
    if library.mag is not None:
        return layout_area(library.layout(cell))
    if library.lef is not None:
        return lef_area(library.lef, cell)
    raise LibertyError(f"{library.name} has neither a mag folder nor a LEF, so {cell} has no area")


def layout_area(path):
    text = Path(path).read_text()
    box = re.search(r"^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", text, re.MULTILINE)
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.MULTILINE)
    if not box:
        raise LibertyError(f"{path}: no FIXED_BBOX")
    unit = LAMBDA_UM * (int(scale.group(1)) / int(scale.group(2)) if scale else 1.0)
    x0, y0, x1, y1 = (int(value) for value in box.groups())
    if x1 <= x0 or y1 <= y0:
        raise LibertyError(f"{path}: empty FIXED_BBOX")
    return (x1 - x0) * unit * (y1 - y0) * unit


# ----------------------------------------------------------------------------
# Characterisation of one cell at one corner
# ----------------------------------------------------------------------------

def axis(low, high, count):
    return [float(value) for value in np.geomspace(low, high, count)]


def nearest(values, target):
    return min(range(len(values)), key=lambda k: (abs(math.log(values[k] / target)), k))


def characterise(bench, corner, header, setting, progress=None):
    """Every run of one cell at one corner on an ArcBench."""
    point = Point(corner.vdd, corner.temp)
    started = clock.monotonic()
    slews = axis(setting.slew_min_s, setting.slew_max_s, setting.points)

    def worst_transition(load):
        worst = 0.0
        for arc in bench.arcs:
            for state in arc.states:
                found = bench.edges(point, arc.pin, state, setting.slew_max_s, load, 3 * header.max_transition)
                worst = max(worst, found["rise"]["transition"], found["fall"]["transition"])
        return worst

    low, high = setting.maxcap_start_f
    max_cap, max_cap_transition, _ = arcs_module.max_capacitance(
        worst_transition, header.max_transition, low, high, setting.maxcap_tolerance, setting.maxcap_iterations,
        floor=setting.load_min_f)
    loads = axis(setting.load_min_f, max_cap, setting.points)

    # The settle time and step of each run follow from the run at the next
    # smaller load, so the rows are walked from the smallest load up.
    measured = {}
    states = [(arc, state) for arc in bench.arcs for state in arc.states]
    passes = 0
    while True:
        for arc, state in states:
            for slew in slews:
                settle, hint = setting.settle_min_s, None
                for load in loads:
                    key = (arc.pin, state, slew, load)
                    if key not in measured:
                        measured[key] = bench.edges(point, arc.pin, state, slew, load, settle, hint)
                    found = measured[key]
                    reach = max(found[edge]["delay"] + 3 * found[edge]["transition"] for edge in ("rise", "fall"))
                    settle = max(setting.settle_min_s, 2 * reach)
                    hint = min(found[edge]["transition"] for edge in ("rise", "fall"))
        runs = [{"pin": arc.pin, "sense": arc.sense, "state": [list(item) for item in state],
                 "grid": [[{edge: measured[(arc.pin, state, slew, load)][edge] for edge in ("rise", "fall")}
                           for load in loads] for slew in slews]}
                for arc, state in states]
        cut = {"inputs": bench.inputs, "function": bench.function, "slews": slews, "loads": loads, "runs": runs}

        # The cubics first, and once they are met, runs between points
        coarse = coarse_points(cut, setting)
        checks = None
        if not (coarse["slews"] or coarse["loads"]):
            checks = between_points(bench, point, cut, setting)
            coarse = missed_points(cut, checks, setting)
            if not (coarse["slews"] or coarse["loads"]):
                break
        if passes == setting.refine_passes:
            if checks is None:
                checks = between_points(bench, point, cut, setting)
            if progress:
                progress(f"{bench.cell} {corner.name}: after the last pass, {_ps(coarse['slews'])} "
                         f"and {_ff(coarse['loads'])} would still be added")
            break
        passes += 1
        slews = sorted(slews + coarse["slews"])
        loads = sorted(loads + coarse["loads"])
        if progress:
            progress(f"{bench.cell} {corner.name}: pass {passes} adds {_ps(coarse['slews'])} "
                     f"and {_ff(coarse['loads'])}" + (" where runs between points missed" if checks else ""))
    misses = [check for check in checks if check["ratio"] > 1]
    if misses and progress:
        worst = max(misses, key=lambda check: check["ratio"])
        progress(f"NOTE {bench.cell} {corner.name}: {len(misses)} runs between points miss 5% or 2 ps, the worst "
                 f"{worst['pin']} {worst['edge']} {worst['kind']} at slew {1e12 * worst['slew']:.4g} ps, load "
                 f"{1e15 * worst['load']:.4g} fF: table {1e12 * worst['table']:.2f} ps, run "
                 f"{1e12 * worst['run']:.2f} ps")

    leakage = []
    for state in arcs_module.input_states(bench.inputs):
        expected = arcs_module.evaluate(bench.tree, dict(state))
        found = bench.leakage(point, state, expected)
        leakage.append({"state": [list(item) for item in state], "power": found["power"],
                        "solver": found["solver"]})
        if found["solver"] != "dc" and progress:
            progress(f"NOTE {bench.cell} {corner.name}: leakage at {arcs_module.state_condition(state)} "
                     f"({found['power'] * 1e12:.4g} pW) is the last point of ngspice's transient op, "
                     "not a DC solution")

    return {"cell": bench.cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "inputs": bench.inputs, "slews": slews, "loads": loads, "max_capacitance": max_cap,
            "max_cap_transition": max_cap_transition, "runs": runs, "leakage": leakage,
            "refine_passes": passes, "coarse_left": coarse, "between": checks,
            "transients": bench.transients, "seconds": clock.monotonic() - started}


# ----------------------------------------------------------------------------
# Runs between grid points
# ----------------------------------------------------------------------------

def cell_scores(slews, loads, table, setting):
    """Each cell (i, j) of one table, scored by how far the cubics of its
    two slew rows leave the chord of load interval j, plus how far those of
    its two load columns leave the chord of slew interval i, each as a share
    of the refinement's allowance."""
    by_row = [arcs_module.interval_ratios(loads, row, setting.refine_share, setting.refine_floor_s)
              for row in table]
    by_column = [arcs_module.interval_ratios(slews, [row[j] for row in table], setting.refine_share,
                                             setting.refine_floor_s) for j in range(len(loads))]
    return {(i, j): max(by_row[i][j], by_row[i + 1][j]) + max(by_column[j][i], by_column[j + 1][i])
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)}


def worst_cells(found, group, setting):
    """The between_checks cells of one timing group with the highest score
    over its delay and transition tables of both edges; the first of equal
    ones."""
    scores = {}
    for edge in ("rise", "fall"):
        for kind in ("delay", "transition"):
            table = group["tables"][edge][kind]
            for cell, score in cell_scores(found["slews"], found["loads"], table, setting).items():
                scores[cell] = max(score, scores.get(cell, 0.0))
    return sorted(scores, key=lambda cell: (-scores[cell], cell))[:setting.between_checks]


def between_error(table, run, setting):
    """|table - run| over the bound of bound_share of the run or
    bound_floor_s, whichever is larger."""
    for value in (table, run):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LibertyError(f"value {value!r} is not a number")
    return abs(table - run) / max(setting.bound_share * abs(run), setting.bound_floor_s)


def between_points(bench, point, found, setting):
    """Runs of every side state at the centre of the worst cells of each
    timing group, the log midpoint of both intervals as between-point
    checks take it, each held against the table's bilinear value there.
    The group's figures follow the tables' rules: the slowest state's delay
    and the largest transition."""
    slews, loads = found["slews"], found["loads"]
    checks = []
    for group in groups_of(found):
        arc, tables = group["arc"], group["tables"]
        for i, j in worst_cells(found, group, setting):
            slew, load = math.sqrt(slews[i] * slews[i + 1]), math.sqrt(loads[j] * loads[j + 1])
            around = [(a, b) for a in (i, i + 1) for b in (j, j + 1)]
            reach = max(tables[edge]["delay"][a][b] + 3 * tables[edge]["transition"][a][b]
                        for edge in ("rise", "fall") for a, b in around)
            hint = min(tables[edge]["transition"][a][b] for edge in ("rise", "fall") for a, b in around)
            runs = [bench.edges(point, arc.pin, state, slew, load, max(setting.settle_min_s, 2 * reach), hint)
                    for state in arc.states]
            for output_edge in ("rise", "fall"):
                edges = [run[arc.input_edge(output_edge)] for run in runs]
                k = worst_state([edge["delay"] for edge in edges])
                m = largest_transition(edges)
                for kind, value in (("delay", edges[k]["delay"]), ("transition", edges[m]["transition"])):
                    table = interpolate(slews, loads, tables[output_edge][kind], slew, load)
                    checks.append({"pin": arc.pin, "sense": arc.sense, "edge": output_edge, "kind": kind,
                                   "cell": [i, j], "slew": slew, "load": load, "table": table, "run": value,
                                   "ratio": between_error(table, value, setting)})
    return checks


def missed_points(found, checks, setting):
    """Midpoints of both intervals of every cell whose run between points
    misses the bound, worst first, as many as max_points leaves room for."""
    worst = {}
    for check in checks:
        if check["ratio"] > 1:
            cell = tuple(check["cell"])
            worst[cell] = max(check["ratio"], worst.get(cell, 0.0))
    chosen = {}
    for name, values, axis_of in (("slews", found["slews"], 0), ("loads", found["loads"], 1)):
        marked = {}
        for cell, ratio in worst.items():
            marked[cell[axis_of]] = max(ratio, marked.get(cell[axis_of], 0.0))
        room = max(setting.max_points - len(values), 0)
        kept = sorted(marked, key=lambda i: (-marked[i], i))[:room]
        chosen[name] = [(values[i] + values[i + 1]) / 2 for i in sorted(kept)]
        chosen[name + "_left"] = len(marked) - len(kept)
    return chosen


def _ps(values):
    return f"slews {', '.join(f'{1e12 * value:.4g}' for value in values)} ps" if values else "no slews"


def _ff(values):
    return f"loads {', '.join(f'{1e15 * value:.4g}' for value in values)} fF" if values else "no loads"


def coarse_points(found, setting):
    """Midpoints of the slew and load intervals where the tables bend more
    than refine_share or refine_floor_s allow, over every group, edge and
    table; the worst first, as many as max_points leaves room for."""
    slews, loads = found["slews"], found["loads"]
    marked = {"slews": {}, "loads": {}}

    def mark(name, misses):
        for i, ratio in misses.items():
            marked[name][i] = max(ratio, marked[name].get(i, 0.0))

    for group in groups_of(found):
        for edge in ("rise", "fall"):
            for kind in ("delay", "transition"):
                table = group["tables"][edge][kind]
                for j in range(len(loads)):
                    mark("slews", arcs_module.coarse_intervals(
                        slews, [row[j] for row in table], setting.refine_share, setting.refine_floor_s))
                for i in range(len(slews)):
                    mark("loads", arcs_module.coarse_intervals(
                        loads, table[i], setting.refine_share, setting.refine_floor_s))
    chosen = {}
    for name, values in (("slews", slews), ("loads", loads)):
        room = max(setting.max_points - len(values), 0)
        worst = sorted(marked[name], key=lambda i: (-marked[name][i], i))[:room]
        chosen[name] = [(values[i] + values[i + 1]) / 2 for i in sorted(worst)]
        chosen[name + "_left"] = len(marked[name]) - len(worst)
    return chosen


def arc_bench(config, cell, corner, function, header, models=None, folder=None, cache=None, netlist=None,
              name="arcs"):
    """The cell deck of one cell and corner, as judro liberty builds it, so
    that every other user of the deck shares its cache. Without a folder the
    run goes to a new folder under build/runs headed by name."""
    from judro.core.cache import Cache

    from judro.ring.sweep import ring_name

    models = models or kit.models_line(config, corner.section)
    folder = Path(folder) if folder else run_folder(config.root, f"{name}-{ring_name(config, cell)}-{corner.name}")
    cache = Cache(Path(cache) if cache else config.root / "build" / "cache")
    netlist = Path(netlist) if netlist else config.root / "netlists" / "extracted" / f"{cell}.spice"
    tree = arcs_module.parse_function(function)
    bench = arcs_module.ArcBench(config, cell, netlist, models, folder, cache, header.thresholds(), tree,
                                 vdd=corner.vdd)
    bench.function = function
    bench.netlist = netlist
    return bench


def liberty_task(root, cell, corner, function, header_path=None, models=None, folder=None, cache=None,
                 netlist=None, progress=None, name="arcs"):
    """Characterise one cell at one corner in this process's own session."""
    config = config_module.load(root)
    corner = config.corner(corner)
    header = read_header(header_path or kit_library(config, cell))
    bench = arc_bench(config, cell, corner, function, header, models, folder, cache, netlist, name)

    def report(line):
        if progress is not None:
            progress.put({"line": line})

    try:
        found = characterise(bench, corner, header, config.liberty, report)
    except Exception as error:
        return {"cell": cell, "corner": corner.name, "failed": f"{type(error).__name__}: {error}",
                "transients": bench.transients, "model_loads": int(bench.session is not None)}
    found["model_loads"] = int(bench.session is not None)
    found["function"] = function
    found["area"] = cell_area(config.library_of(cell), cell)
    return found


# ----------------------------------------------------------------------------
# Tables from the runs
# ----------------------------------------------------------------------------

def groups_of(found):
    """Timing groups of one characterised cell: each arc's tables, worst
    over its side states.

    At every grid point and output edge the delay and energy are those of
    the side state with the largest delay, and the transition is the
    largest over the side states. A run does not tell apart states whose
    delays lie within its own error, while their edges can end differently
    (o21ai_2's B1 with A1 high and A2 low, whose inner pull-up node hangs on
    Y), and a transition taken from the state called the slowest would
    follow that call.
    """
    tree = arcs_module.parse_function(found["function"])
    groups = []
    for arc in arcs_module.cell_arcs(tree, found["inputs"]):
        mine = [run for run in found["runs"]
                if run["pin"] == arc.pin and run["sense"] == arc.sense]
        if len(mine) != len(arc.states):
            raise LibertyError(f"{found['cell']} {arc.pin} {arc.sense}: {len(mine)} runs for "
                               f"{len(arc.states)} side states")
        tables = {}
        for output_edge in ("rise", "fall"):
            input_edge = arc.input_edge(output_edge)
            delay, transition, energy, chosen, edged = [], [], [], [], []
            for i in range(len(found["slews"])):
                rows = [[], [], [], [], []]
                for j in range(len(found["loads"])):
                    edges = [run["grid"][i][j][input_edge] for run in mine]
                    k = worst_state([edge["delay"] for edge in edges])
                    m = largest_transition(edges)
                    rows[0].append(edges[k]["delay"])
                    rows[1].append(edges[m]["transition"])
                    rows[2].append(edges[k]["energy"])
                    rows[3].append(k)
                    rows[4].append(m)
                for target, row in zip((delay, transition, energy, chosen, edged), rows):
                    target.append(row)
            tables[output_edge] = {"delay": delay, "transition": transition, "energy": energy,
                                   "state": chosen, "transition_state": edged}
        groups.append({"arc": arc, "tables": tables})
    return groups


def largest_transition(edges):
    """Index of the edge with the largest transition; the first of equal
    ones."""
    for edge in edges:
        for key in ("delay", "transition"):
            value = edge.get(key)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise LibertyError(f"{key} {value!r} is not a number")
    if not edges:
        raise LibertyError("no side state to choose from")
    return max(range(len(edges)), key=lambda k: (edges[k]["transition"], -k))


def worst_state(delays):
    """Index of the largest value; the first of equal ones."""
    if not delays:
        raise LibertyError("no side state to choose from")
    for value in delays:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LibertyError(f"delay {value!r} is not a number")
    return max(range(len(delays)), key=lambda k: (delays[k], -k))


def pin_capacitances(found, pin_slew):
    """Rise and fall capacitance of every input: charge over swing at the
    slew nearest pin_slew and the smallest load, largest over side states."""
    i = nearest(found["slews"], pin_slew)
    caps = {}
    for pin in found["inputs"]:
        edges = [run["grid"][i][0] for run in found["runs"] if run["pin"] == pin]
        if not edges:
            raise LibertyError(f"{found['cell']}: no run switches {pin}")
        caps[pin] = {edge: max(run[edge]["capacitance"] for run in edges) for edge in ("rise", "fall")}
    return caps


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

PG_PINS = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))


def template_names(slews, loads):
    """Delay and energy templates of one grid size; ABC's reader wants a
    table's indices as long as its template's."""
    size = f"{len(slews)}x{len(loads)}"
    return f"delay_{size}", f"energy_{size}"


def _list(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def _table(kind, template, slews, loads, values, header, scale, indent):
    pad = " " * indent
    rows = f", \\\n{pad}        ".join(f'"{_list(row, scale)}"' for row in values)
    return (f"{pad}{kind} ({template}) {{\n"
            f'{pad}    index_1 ("{_list(slews, header.time_unit)}");\n'
            f'{pad}    index_2 ("{_list(loads, header.capacitance_unit)}");\n'
            f"{pad}    values ({rows});\n"
            f"{pad}}}\n")


def _number(value):
    return f"{value:.6g}"


def library_text(cells, corner, name, header, setting, generator, extrapolation=()):
    """Liberty text of one corner from characterised cells; extrapolation
    holds a (value, reason) pair for the temperature and for the supply
    where either lies outside what the kit covers (Config.extrapolation)."""
    flag = config_module.flag_words(extrapolation)
    lines = [f"/* Generated by {generator}; do not edit. */",
             f"/* Corner {corner.name}: {corner.section} models, {corner.vdd:g} V, {corner.temp:g} C"
             + (f", {flag}" if flag else "") + ". */",
             f'library ("{name}") {{']
    if flag:
        values = " and ".join(value for value, _ in extrapolation)
        lines.append(f'    comment : "{values} {"is" if len(extrapolation) == 1 else "are"} {flag}";')
    lines += ["    define (driver_model, library, string);",
             "    technology (cmos);",
             f"    delay_model : {header.text['delay_model']};"]
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lines.append(f'    {key} : "{header.text[key]}";')
    unit = "pf" if header.capacitance_unit == 1e-12 else "ff"
    lines.append(f"    capacitive_load_unit (1, {unit});")
    for key in HEADER_NUMBERS:
        lines.append(f"    {key} : {_number(header.values[key])};")
    lines += [f'    driver_model : "{header.text["driver_model"]}";',
              "    nom_process : 1;",
              f"    nom_temperature : {_number(corner.temp)};",
              f"    nom_voltage : {_number(corner.vdd)};",
              f'    operating_conditions ("{corner.name}") {{',
              "        process : 1;",
              f"        temperature : {_number(corner.temp)};",
              f"        voltage : {_number(corner.vdd)};",
              "        tree_type : balanced_tree;",
              "    }",
              f'    default_operating_conditions : "{corner.name}";']
    for pin, kind in PG_PINS:
        if pin not in header.voltage_names:
            raise LibertyError(f"the header has no voltage_map for {pin}")
        level = corner.vdd if kind in ("primary_power", "nwell") else 0.0
        lines.append(f"    voltage_map ({pin}, {_number(level)});")
    sizes = sorted({(len(found["slews"]), len(found["loads"])) for found in cells})
    for slew_count, load_count in sizes:
        delay, energy = template_names(range(slew_count), range(load_count))
        first = ", ".join(str(k + 1) for k in range(slew_count))
        second = ", ".join(str(k + 1) for k in range(load_count))
        for kind, name, variable in (("lu_table_template", delay, "input_net_transition"),
                                     ("power_lut_template", energy, "input_transition_time")):
            lines += [f"    {kind} ({name}) {{",
                      f"        variable_1 : {variable};",
                      "        variable_2 : total_output_net_capacitance;",
                      f'        index_1 ("{first}");',
                      f'        index_2 ("{second}");',
                      "    }"]
    for found in cells:
        lines.append(cell_text(found, header, setting))
    lines.append("}")
    return "\n".join(lines) + "\n"


def written_library(name):
    """The cell library and corner of a written library's name, such as
    judro_sky130_fd_sc_hdll__tt_025C_1v80."""
    found = re.fullmatch(r"judro_([a-z0-9_]+?)__(\w+)", name)
    if not found:
        raise LibertyError(f"{name} is not a written library's name, judro_LIBRARY__CORNER")
    return found.group(1), found.group(2)


def check_library(setting, name, header, corner):
    """A written library takes the header of its own cell library and is
    written only at a corner of that library."""
    library, named = written_library(name)
    if named != corner:
        raise LibertyError(f"{name} is named for {named}, not for its corner {corner}")
    if not header.library.startswith(f"{library}__"):
        raise LibertyError(f"{name} takes the header of {header.library or 'an unnamed library'}, which is not "
                           f"a library of {library}")
    if corner not in setting.corners_of(library):
        raise LibertyError(f"{corner} is not a corner of {library} "
                           f"({', '.join(setting.corners_of(library))})")


# ----------------------------------------------------------------------------
# Merging a run of some cells
# ----------------------------------------------------------------------------
# A run of some cells of a corner leaves the others' groups in the written
# library as they were. The library text is split on the groups that
# library_text writes at four spaces: operating conditions, templates and
# cells.

GROUP = re.compile(r'^    (operating_conditions|lu_table_template|power_lut_template|cell) \(("?)([^")]+)\2\) \{$')


def library_parts(text, where="library"):
    """(preamble lines, [(kind, name, group text)], closing lines) of a
    library that library_text wrote."""
    lines = text.splitlines(keepends=True)
    preamble, groups, index = [], [], 0
    while index < len(lines) and lines[index] != "}\n":
        found = GROUP.match(lines[index].rstrip("\n"))
        if found and found.group(1) != "operating_conditions":
            break
        if found:
            end = lines.index("    }\n", index)
            preamble += lines[index:end + 1]
            index = end + 1
            continue
        preamble.append(lines[index])
        index += 1
    while index < len(lines):
        found = GROUP.match(lines[index].rstrip("\n"))
        if not found:
            break
        try:
            end = lines.index("    }\n", index)
        except ValueError:
            raise LibertyError(f"{where}: group {found.group(3)} is not closed") from None
        groups.append((found.group(1), found.group(3), "".join(lines[index:end + 1])))
        index = end + 1
    closing = lines[index:]
    if "".join(closing) != "}\n":
        raise LibertyError(f"{where}: line {index + 1} is neither a group nor the library's end")
    return preamble, groups, closing


def merge_library(old_text, new_text, ran, order):
    """The written library of a corner after a run of the cells in ran:
    their groups from new_text (or none where new_text leaves a cell out),
    every other cell's group from old_text byte for byte, cells in order,
    and the templates of both. Fails when the two headers differ."""
    old_preamble, old_groups, _ = library_parts(old_text, "the written library")
    new_preamble, new_groups, closing = library_parts(new_text, "the new library")
    if old_preamble[1:] != new_preamble[1:]:
        differing = next(k for k, (one, other) in enumerate(zip(old_preamble[1:] + [""], new_preamble[1:] + [""]))
                         if one != other)
        raise LibertyError(f"the written library's header differs from this run's at line {differing + 2}, "
                           "so it is not merged; run every cell of the corner")
    templates = {}
    for kind, name, text in old_groups + new_groups:
        if kind != "cell":
            templates.setdefault((kind, name), text)
    old_cells = {name: text for kind, name, text in old_groups if kind == "cell"}
    new_cells = {name: text for kind, name, text in new_groups if kind == "cell"}
    unknown = sorted(set(new_cells) - set(ran))
    if unknown:
        raise LibertyError(f"the new library holds cells that did not run: {', '.join(unknown)}")
    cells = []
    for name in order:
        if name in ran:
            cells += [new_cells[name]] if name in new_cells else []
        elif name in old_cells:
            cells.append(old_cells[name])
    stray = sorted(set(old_cells) - set(order))
    if stray:
        raise LibertyError(f"the written library holds cells that judro.toml does not name: {', '.join(stray)}")
    return "".join(new_preamble + list(templates.values()) + cells + closing)


def cell_text(found, header, setting):
    slews, loads = found["slews"], found["loads"]
    delay_template, energy_template = template_names(slews, loads)
    leakage = [entry["power"] for entry in found["leakage"]]
    caps = pin_capacitances(found, setting.pin_slew_s)
    out = [f'    cell ("{found["cell"]}") {{',
           f"        area : {_number(found['area'])};",
           f"        cell_leakage_power : {_number(np.mean(leakage) / header.leakage_unit)};"]
    for entry in found["leakage"]:
        state = tuple(tuple(item) for item in entry["state"])
        out += ["        leakage_power () {",
                f'            when : "{arcs_module.state_condition(state)}";',
                f"            value : {_number(entry['power'] / header.leakage_unit)};",
                "        }"]
    for pin, kind in PG_PINS:
        out += [f'        pg_pin ("{pin}") {{',
                f"            pg_type : {kind};",
                f'            voltage_name : "{pin}";',
                "        }"]
    for pin in found["inputs"]:
        rise, fall = caps[pin]["rise"], caps[pin]["fall"]
        scale = header.capacitance_unit
        out += [f'        pin ("{pin}") {{',
                "            direction : input;",
                f"            capacitance : {_number((rise + fall) / 2 / scale)};",
                f"            rise_capacitance : {_number(rise / scale)};",
                f"            fall_capacitance : {_number(fall / scale)};",
                '            related_power_pin : "VPWR";',
                '            related_ground_pin : "VGND";',
                "        }"]
    out += ['        pin ("Y") {',
            "            direction : output;",
            f'            function : "{found["function"]}";',
            f"            max_capacitance : {_number(found['max_capacitance'] / header.capacitance_unit)};",
            '            related_power_pin : "VPWR";',
            '            related_ground_pin : "VGND";']
    for group in groups_of(found):
        arc, tables = group["arc"], group["tables"]
        when = arc.when()
        condition = [f'                when : "{when}";'] if when else []
        out += ["            timing () {",
                f'                related_pin : "{arc.pin}";',
                f"                timing_sense : {arc.sense};",
                "                timing_type : combinational;"] + condition
        for edge in ("rise", "fall"):
            out.append(_table(f"cell_{edge}", delay_template, slews, loads, tables[edge]["delay"], header,
                              header.time_unit, 16).rstrip("\n"))
            out.append(_table(f"{edge}_transition", delay_template, slews, loads, tables[edge]["transition"],
                              header, header.time_unit, 16).rstrip("\n"))
        out += ["            }",
                "            internal_power () {",
                f'                related_pin : "{arc.pin}";'] + condition
        for edge in ("rise", "fall"):
            out.append(_table(f"{edge}_power", energy_template, slews, loads, tables[edge]["energy"], header,
                              header.energy_unit, 16).rstrip("\n"))
        out.append("            }")
    out += ["        }", "    }"]
    return "\n".join(out)
