# ----------------------------------------------------------------------------
# sta.py  Yosys mapping and OpenSTA path reports
# ----------------------------------------------------------------------------

import itertools
import os
import re
import subprocess
from collections import Counter
from pathlib import Path
from typing import NamedTuple

from judro.liberty import arcs as arcs_module
from judro.liberty import writer as liberty_module

ROOT    = Path(__file__).resolve().parents[2]
MAP     = ROOT / "sta" / "map.tcl"
EQUIV   = ROOT / "sta" / "equiv.tcl"
PATHS   = ROOT / "sta" / "paths.tcl"
SDF     = ROOT / "sta" / "sdf.tcl"

# abc's read_lib refuses a library of fewer function classes, and its mapper
# fails without a cell of two inputs that is an AND, NAND, OR or NOR. Without
# an inverter cell it maps, but drops the inversions, so such a library
# takes the gate path too.
ABC_CLASSES  = 3
ABC_PAIRS    = {0b1000, 0b0111, 0b1110, 0b0001}
ABC_INVERTER = 0b01

PROBLEM  = re.compile(r"warning|error", re.IGNORECASE)
CELL     = re.compile(r"""^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)""", re.MULTILINE)
INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(\s*$", re.MULTILINE)
ARRIVAL  = re.compile(r"^\s*(-?\d+(?:\.\d*)?)\s+data arrival time\s*$", re.MULTILINE)
ANNOTATED = re.compile(r"^\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.MULTILINE)
PROVEN   = re.compile(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.\s*$", re.MULTILINE)
IDENTIFIER = re.compile(r"[A-Za-z_][\w$]*")


class StaError(Exception):
    def __init__(self, message, log=None):
        super().__init__(message if log is None else f"{message} (log: {log})")
        self.log = log


class Mapped(NamedTuple):
    netlist: Path
    cells: Counter
    method: str = "liberty"     # or "gates" for abc -g and a techmap
    warnings: tuple = ()        # accepted warning lines of Yosys's log, each once


class Report(NamedTuple):
    text: str
    arrival: float


# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------
# Every function below that takes a library takes one Liberty path or a list
# of them. A cell is named in full, so it must lie in exactly one library.

def library_list(liberty):
    """One Liberty path or a list of them, as a tuple of paths."""
    if isinstance(liberty, (str, os.PathLike)):
        return (Path(liberty),)
    found = tuple(Path(path) for path in liberty)
    if not found:
        raise StaError("no Liberty file given")
    return found


def library_names(liberty):
    return ", ".join(path.name for path in library_list(liberty))


def cell_owners(liberty):
    """The Liberty file of every cell of the libraries; a cell in two of
    them, or a missing file, fails."""
    owners = {}
    for path in library_list(liberty):
        if not path.is_file():
            raise StaError(f"Liberty file {path} not found")
        for cell in CELL.findall(path.read_text(errors="replace")):
            if cell in owners and owners[cell] != path:
                raise StaError(f"cell {cell} is in both {owners[cell].name} and {path.name}")
            owners[cell] = path
    return owners


def owners(kinds, liberty):
    """The Liberty file of each cell kind; a kind in none of the libraries
    fails."""
    found = cell_owners(liberty)
    missing = sorted(set(kinds) - set(found))
    if missing:
        raise StaError(f"cell {', '.join(missing)} not found in {library_names(liberty)}")
    return {kind: found[kind] for kind in kinds}


def library_cells(liberty):
    return set(cell_owners(liberty))


def _joined(liberty):
    """The libraries as one environment value, a path on each line."""
    return "\n".join(str(path.resolve()) for path in library_list(liberty))


def instances(netlist_path):
    """Instance count of every cell type in a netlist written by Yosys."""
    found = INSTANCE.findall(Path(netlist_path).read_text())
    return Counter(kind for kind, _ in found if kind != "module")


def run_tool(command, folder, log, variables):
    environment = dict(os.environ, TMPDIR="/tmp", **variables)
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise StaError(f"{command[0]} not found on PATH", log) from error
    output = result.stdout + result.stderr

    # Yosys keeps its own log through -l
    if not log.is_file():
        log.write_text(output)
    problems = [line.strip() for line in output.splitlines() if PROBLEM.search(line)]
    if problems:
        raise StaError(f"{command[0]} reported: {problems[0]}", log)
    if result.returncode != 0:
        raise StaError(f"{command[0]} exited {result.returncode}", log)
    return result.stdout


# ----------------------------------------------------------------------------
# Yosys's log
# ----------------------------------------------------------------------------
# With -q Yosys's console carries its own warnings, but abc's output reaches
# only the log. Every warning line of the log is read. Two are accepted, and
# doc/method.rst gives their reasons: abc's note that the network it maps
# has no latch, and, on a library without a buffer cell, its genlib reader's
# note that it found no buffer. Any other fails the run.

LOG_WARNING = re.compile(r"warning", re.IGNORECASE)
COMBINATIONAL = re.compile(r"^ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.$")
NO_BUFFER = re.compile(r"^ABC: Warnings: genlib library reader cannot detect the buffer gate\.$")


def has_buffer(liberty):
    """Whether the libraries hold a cell of one input whose output follows it."""
    return any(len(cell.inputs) == 1 and cell.table == 0b10
               for path in library_list(liberty) for cell in read_cells(path))


def log_warnings(log, buffer=True):
    """The accepted warning lines of a Yosys log, each once in order; any
    other warning line, or a missing log, fails. buffer says whether the
    library mapped onto holds a buffer."""
    log = Path(log)
    if not log.is_file():
        raise StaError(f"yosys log {log} not found")
    accepted, refused = [], []
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        if not LOG_WARNING.search(line):
            continue
        if COMBINATIONAL.match(line) or (not buffer and NO_BUFFER.match(line)):
            if line not in accepted:
                accepted.append(line)
        else:
            refused.append(line)
    if refused:
        raise StaError(f"yosys logged {len(refused)} warnings that are not accepted, the first: {refused[0]}", log)
    return tuple(accepted)


# ----------------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------------

class Cell(NamedTuple):
    """One combinational cell; bit r of table is the output for the row in
    which input i is at level (r >> i) & 1."""
    name: str
    inputs: tuple
    output: str
    table: int
    area: float


def truth_table(function, inputs):
    return sum(function(*((row >> bit) & 1 for bit in range(len(inputs)))) << row
               for row in range(1 << len(inputs)))


def read_cells(liberty_path):
    """Cells of a Liberty file with one output and its function; any other
    cell is left out, as abc leaves it out."""
    path = Path(liberty_path)
    if not path.is_file():
        raise StaError(f"Liberty file {path} not found")
    try:
        top = liberty_module.parse(path.read_text(errors="replace"))
        libraries = top.find("library")
        if len(libraries) != 1:
            raise liberty_module.LibertyError(f"{len(libraries)} library groups")
        cells = []
        for group in libraries[0].find("cell"):
            pins = group.find("pin")
            inputs = tuple(pin.arguments[0] for pin in pins if pin.attributes.get("direction") == "input")
            outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
            if len(outputs) != 1 or "function" not in outputs[0].attributes:
                continue
            tree = arcs_module.parse_function(outputs[0].attributes["function"])
            table = truth_table(lambda *levels: arcs_module.evaluate(tree, dict(zip(inputs, levels))), inputs)
            cells.append(Cell(group.arguments[0], inputs, outputs[0].arguments[0], table,
                              float(group.attributes.get("area", 0.0))))
    except (liberty_module.LibertyError, arcs_module.LogicError, ValueError) as error:
        raise StaError(f"cannot read {path}: {error}") from None
    if not cells:
        raise StaError(f"{path} holds no cell with a function")
    return cells


# ----------------------------------------------------------------------------
# Yosys gate types
# ----------------------------------------------------------------------------
# The fine-grained cells that abc -g maps onto, with their Yosys pin order.

GATES = {
    "NOT":    (("A",),                lambda a: 1 - a),
    "AND":    (("A", "B"),            lambda a, b: a & b),
    "NAND":   (("A", "B"),            lambda a, b: 1 - (a & b)),
    "OR":     (("A", "B"),            lambda a, b: a | b),
    "NOR":    (("A", "B"),            lambda a, b: 1 - (a | b)),
    "XOR":    (("A", "B"),            lambda a, b: a ^ b),
    "XNOR":   (("A", "B"),            lambda a, b: 1 - (a ^ b)),
    "ANDNOT": (("A", "B"),            lambda a, b: a & (1 - b)),
    "ORNOT":  (("A", "B"),            lambda a, b: a | (1 - b)),
    "MUX":    (("A", "B", "S"),       lambda a, b, s: b if s else a),
    "NMUX":   (("A", "B", "S"),       lambda a, b, s: 1 - (b if s else a)),
    "AOI3":   (("A", "B", "C"),       lambda a, b, c: 1 - ((a & b) | c)),
    "OAI3":   (("A", "B", "C"),       lambda a, b, c: 1 - ((a | b) & c)),
    "AOI4":   (("A", "B", "C", "D"),  lambda a, b, c, d: 1 - ((a & b) | (c & d))),
    "OAI4":   (("A", "B", "C", "D"),  lambda a, b, c, d: 1 - ((a | b) & (c | d))),
}


class Serving(NamedTuple):
    """A cell wired as a gate type; ties[i] is the gate pin on cell input i."""
    cell: Cell
    ties: tuple


def serves(cell, gate):
    pins, function = GATES[gate]
    rows = range(1 << len(pins))
    wanted = [function(*((row >> bit) & 1 for bit in range(len(pins)))) for row in rows]
    for ties in itertools.product(range(len(pins)), repeat=len(cell.inputs)):
        if len(set(ties)) != len(pins):
            continue
        found = [(cell.table >> sum(((row >> tie) & 1) << bit for bit, tie in enumerate(ties))) & 1
                 for row in rows]
        if found == wanted:
            return Serving(cell, tuple(pins[tie] for tie in ties))
    return None


def servings(cells):
    """The cell for every gate type that one cell can make with its inputs
    tied together; the fewest ties win, then the least area."""
    chosen = {}
    for gate in GATES:
        found = [serving for serving in (serves(cell, gate) for cell in cells) if serving]
        if found:
            chosen[gate] = min(found, key=lambda serving: (len(serving.cell.inputs), serving.cell.area,
                                                           serving.cell.name))
    return chosen


# ----------------------------------------------------------------------------
# Completeness
# ----------------------------------------------------------------------------
# Post's criterion: gates without constants build every function exactly
# when, for each of the five classes below, some gate lies outside it.

def _rows(cell):
    return [(cell.table >> row) & 1 for row in range(1 << len(cell.inputs))]


def _keeps_zero(cell):
    return _rows(cell)[0] == 0


def _keeps_one(cell):
    return _rows(cell)[-1] == 1


def _monotone(cell):
    rows = _rows(cell)
    return all(rows[row] <= rows[row | (1 << bit)] for row in range(len(rows)) for bit in range(len(cell.inputs)))


def _self_dual(cell):
    rows = _rows(cell)
    return all(rows[row] != rows[len(rows) - 1 - row] for row in range(len(rows)))


def _affine(cell):
    rows = _rows(cell)
    return all(rows[row] == rows[0] ^ sum(rows[1 << bit] ^ rows[0] for bit in range(len(cell.inputs))
                                          if (row >> bit) & 1) % 2
               for row in range(len(rows)))


CLASSES = {
    "keep 0 at 0":       _keeps_zero,
    "keep 1 at 1":       _keeps_one,
    "are monotone":      _monotone,
    "are self-dual":     _self_dual,
    "are affine (XOR)":  _affine,
}


def incomplete(cells):
    """The Post classes that hold every cell; empty for a complete set."""
    return [name for name, member in CLASSES.items() if all(member(cell) for cell in cells)]


# ----------------------------------------------------------------------------
# Mapping plan
# ----------------------------------------------------------------------------

class Plan(NamedTuple):
    method: str
    gates: dict


def plan(liberty, top):
    """Plain abc for libraries that abc maps onto; otherwise abc -g onto the
    gate types that the cells serve, then a techmap onto the cells."""
    cell_owners(liberty)
    cells = [cell for path in library_list(liberty) for cell in read_cells(path)]
    names = ", ".join(cell.name for cell in cells)
    shown = " and ".join(str(path) for path in library_list(liberty))
    missing = incomplete(cells)
    if missing:
        raise StaError(f"{shown} refused for {top}: cells {names} cannot build every design, "
                       f"because all of them {' and '.join(missing)}")

    classes = {(len(cell.inputs), cell.table) for cell in cells}
    pairs = {cell.table for cell in cells if len(cell.inputs) == 2}
    singles = {cell.table for cell in cells if len(cell.inputs) == 1}
    if len(classes) >= ABC_CLASSES and pairs & ABC_PAIRS and ABC_INVERTER in singles:
        return Plan("liberty", {})

    gates = servings(cells)
    if "NOT" not in gates:
        raise StaError(f"{shown} refused for {top}: no cell of {names} serves as an inverter, "
                       f"which abc -g needs")
    if len(gates) < 2:
        raise StaError(f"{shown} refused for {top}: cells {names} serve no gate type of two or "
                       f"more inputs")
    return Plan("gates", gates)


def _name(text):
    return text if IDENTIFIER.fullmatch(text) else f"\\{text} "


def write_techmap(gates, path):
    """Techmap file from Yosys gate types onto the cells that serve them."""
    lines = [f"// {Path(path).name}: generated by judro/timing/sta.py from the cells' functions", ""]
    for gate, serving in gates.items():
        pins = GATES[gate][0]
        cell = serving.cell
        connections = [f".{_name(pin)}({tie})" for pin, tie in zip(cell.inputs, serving.ties)]
        connections.append(f".{_name(cell.output)}(Y)")
        lines += [f"module \\$_{gate}_ ({', '.join(pins)}, Y);",
                  f"    input {', '.join(pins)};",
                  "    output Y;",
                  f"    {_name(cell.name)} _TECHMAP_REPLACE_ ({', '.join(connections)});",
                  "endmodule", ""]
    Path(path).write_text("\n".join(lines))
    return path


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

def map_design(design_path, top, liberty, folder):
    """Map one design onto one or more Liberty files with Yosys and abc, and
    prove the netlist equal to the design."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    log = folder / f"{top}_yosys.log"
    techmap = folder / f"{top}_techmap.v"
    for stale in (netlist, log, techmap):
        stale.unlink(missing_ok=True)
    if not Path(design_path).is_file():
        raise StaError(f"design {design_path} not found")
    chosen = plan(liberty, top)

    # Yosys writes its full log itself. Its console, quiet with -q, then
    # carries only warnings and errors.
    variables = {"JUDRO_DESIGN": str(Path(design_path).resolve()), "JUDRO_TOP": top,
                 "JUDRO_LIBERTY": _joined(liberty), "JUDRO_NETLIST": str(netlist)}
    if chosen.method == "gates":
        variables["JUDRO_GATES"] = ",".join(gate for gate in chosen.gates if gate != "NOT")
        variables["JUDRO_TECHMAP"] = str(write_techmap(chosen.gates, techmap))
    run_tool(["yosys", "-q", "-l", str(log), "-c", str(MAP)], folder, log, variables)

    if not netlist.is_file():
        raise StaError(f"yosys wrote no netlist for {top}", log)
    cells = instances(netlist)
    if not cells:
        raise StaError(f"mapped netlist {netlist} holds no cell", log)
    unknown = set(cells) - library_cells(liberty)
    if unknown:
        raise StaError(f"mapped netlist {netlist} uses cells not found in {library_names(liberty)}: "
                       f"{', '.join(sorted(unknown))}", log)
    warnings = log_warnings(log, buffer=has_buffer(liberty))
    check_equivalence(design_path, top, netlist, liberty, folder)
    return Mapped(netlist, cells, chosen.method, warnings)


def check_equivalence(design_path, top, netlist_path, liberty, folder):
    """Prove a mapped netlist equal to its design, with the cells read with
    their Liberty functions; the count of proven output bits."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{top}_equiv.log"
    log.unlink(missing_ok=True)
    for path in (design_path, netlist_path, *library_list(liberty)):
        if not Path(path).is_file():
            raise StaError(f"{path} not found")

    variables = {"JUDRO_DESIGN": str(Path(design_path).resolve()), "JUDRO_TOP": top,
                 "JUDRO_LIBERTY": _joined(liberty), "JUDRO_NETLIST": str(Path(netlist_path).resolve())}
    try:
        run_tool(["yosys", "-q", "-l", str(log), "-c", str(EQUIV)], folder, log, variables)
    except StaError as error:
        reason = str(error).removesuffix(f" (log: {error.log})")
        raise StaError(f"{netlist_path} not proven equal to {top}: {reason}", error.log) from None
    log_warnings(log)
    return verdict(log.read_text(), netlist_path, log)


def verdict(text, netlist_path, log=None):
    """Proven bits in the log of equiv_status; no line, no proven bit or any
    unproven one fails."""
    found = PROVEN.findall(text)
    if len(found) != 1:
        raise StaError(f"yosys printed {len(found)} equivalence verdicts for {netlist_path}", log)
    proven, unproven = (int(value) for value in found[0])
    if proven == 0 or unproven:
        raise StaError(f"{netlist_path}: {proven} bits proven and {unproven} unproven", log)
    return proven


# ----------------------------------------------------------------------------
# Path report
# ----------------------------------------------------------------------------

def _design(netlist_path, top, liberty):
    """Variables of a netlist and its libraries. Every cell instance that
    Yosys's layout shows must lie in one of the libraries, so an unknown
    cell fails by name before OpenSTA runs."""
    netlist_path = Path(netlist_path)
    for path in library_list(liberty):
        if not path.is_file():
            raise StaError(f"Liberty file {path} not found")
    if netlist_path.is_file():
        kinds = set(instances(netlist_path))
        missing = sorted(kinds - library_cells(liberty))
        if missing:
            raise StaError(f"{netlist_path.name}: cell {', '.join(missing)} not found in {library_names(liberty)}")
    return {"JUDRO_NETLIST": str(netlist_path.resolve()), "JUDRO_TOP": top, "JUDRO_LIBERTY": _joined(liberty)}


def report_paths(netlist_path, top, liberty, folder, input_transition, output_load, sdf=None,
                 script=None, name="sta", count=1):
    """Worst max-delay paths of a mapped netlist, count of them in order of
    slack, with the worst arrival in ns; input_transition is in s and
    output_load in F. sdf, when given, is the SDF file that OpenSTA writes
    for the design, and script a path script that reports one named path in
    place of the worst."""
    if not (isinstance(count, int) and count >= 1):
        raise StaError(f"path count {count} is not a whole number of 1 or more")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{top}_{name}.log"
    log.unlink(missing_ok=True)

    variables = dict(_design(netlist_path, top, liberty),
                     JUDRO_INPUT_TRANSITION=f"{input_transition * 1e9:.6g}",
                     JUDRO_OUTPUT_LOAD=f"{output_load * 1e15:.6g}", JUDRO_PATH_COUNT=str(count))
    if sdf is not None:
        Path(sdf).unlink(missing_ok=True)
        variables["JUDRO_SDF"] = str(Path(sdf).resolve())
    if script is not None:
        variables["JUDRO_PATH"] = str(Path(script).resolve())
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(PATHS)], folder, log, variables)

    found = ARRIVAL.search(text)
    if found is None:
        raise StaError(f"OpenSTA printed no path for {top}", log)
    if sdf is not None and not Path(sdf).is_file():
        raise StaError(f"OpenSTA wrote no SDF for {top}", log)
    return Report(text, float(found.group(1)))


# ----------------------------------------------------------------------------
# SDF read-back
# ----------------------------------------------------------------------------

def read_back_sdf(netlist_path, top, liberty, sdf, folder):
    """Read an SDF file onto its netlist in a fresh OpenSTA; the count of
    cell arcs, every one of which must carry a delay from the file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{top}_sdf.log"
    log.unlink(missing_ok=True)
    if not Path(sdf).is_file():
        raise StaError(f"SDF file {sdf} not found")
    variables = dict(_design(netlist_path, top, liberty), JUDRO_SDF=str(Path(sdf).resolve()))
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SDF)], folder, log, variables)

    found = ANNOTATED.search(text)
    if found is None:
        raise StaError(f"OpenSTA printed no annotation count for {sdf}", log)
    total, annotated, missing = (int(value) for value in found.groups())
    if total == 0 or missing or annotated != total:
        raise StaError(f"{sdf}: {annotated} of {total} cell arcs annotated", log)
    return total
