# ----------------------------------------------------------------------------
# libcheck.py  Second simulations of max_capacitance, leakage and energy
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from judro.core import config as config_module
from judro.core import kit
from judro.core.deck import GROUND_PINS, OUTPUT_PIN, RAIL_MARGIN, SUPPLY_PINS, number, option_command
from judro.core.session import INIT
from judro.liberty import arcs as arcs_module
from judro.liberty import writer as liberty

NGSPICE = "ngspice"

# Bounds on the error against the written figure, in percent
MAXCAP_BOUND_PCT  = 2.0
LEAKAGE_BOUND_PCT = 2.0
ENERGY_BOUND_PCT  = 5.0

# The first of these that a library holds is checked.
CELLS = ("sky130_fd_sc_hd__o21ai_2", "sky130_fd_sc_hd__xnor2_1",
         "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_4")


class LibcheckError(Exception):
    def __init__(self, message, log=None):
        super().__init__(message if log is None else f"{message} (log: {log})")
        self.log = log


# ----------------------------------------------------------------------------
# Batch runs
# ----------------------------------------------------------------------------

FAILURE = re.compile(r"error|failed", re.IGNORECASE)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
RESULT = re.compile(r"^\s*(\S+?)\s*=\s*(\S+)((?:\s+(?:targ|trig|from|to)=\s*\S+)*)\s*$", re.IGNORECASE)


def run_deck(text, folder, name, executable=NGSPICE):
    """Run one deck in ngspice's batch mode inside folder; returns the text
    of its log and the log's path. A line that mentions an error or a
    failure fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(text)

    # ngspice reads .spiceinit from its working folder before the deck, and
    # the compatibility mode must be set before the models are parsed.
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")

    program = shutil.which(executable)
    if program is None:
        log.write_text(f"{executable} not found on PATH\n")
        raise LibcheckError(f"{executable} not found on PATH", log)
    try:
        with log.open("w") as out:
            done = subprocess.run([program, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise LibcheckError(f"{program} did not start: {error}", log) from None
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise LibcheckError(f"ngspice exited with {done.returncode} on {deck}", log)
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise LibcheckError(f"ngspice: {failures[0]}", log)
    return output, log


def read_results(text, names, log=None, temp=None):
    """Values of the named measures and printed vectors in ngspice's output.

    Every line that mentions an error or a failure fails the run, as does a
    name that is missing, printed twice or printed without a number. temp,
    when given, must be the temperature of every analysis.
    """
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        if FAILURE.search(line):
            raise LibcheckError(f"ngspice: {line.strip()}", log)
        words = line.split()
        if not words:
            continue
        first = words[0].split("=")[0].lower()
        if first not in wanted:
            continue
        name = wanted[first]
        match = RESULT.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LibcheckError(f"ngspice line not understood: '{line.strip()}'", log)
        if name in found:
            raise LibcheckError(f"{name} printed twice", log)
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise LibcheckError(f"no result for {', '.join(missing)}", log)

    if temp is not None:
        temperatures = [float(match.group(1)) for match in TEMPERATURE.finditer(text)]
        if not temperatures or any(abs(value - temp) > 1e-9 for value in temperatures):
            raise LibcheckError(f"ngspice ran at {temperatures or 'no temperature'}, {temp:g} C asked", log)
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def error_pct(measured, written, what="figure"):
    if not (isinstance(written, (int, float)) and math.isfinite(written)) or written == 0:
        raise LibcheckError(f"{what}: written value {written!r} cannot be compared")
    if not (isinstance(measured, (int, float)) and math.isfinite(measured)):
        raise LibcheckError(f"{what}: measured value {measured!r} is not a number")
    return 100.0 * (measured - written) / written


def verdict(name, cell, point, measured, written, bound_pct, unit):
    error = error_pct(measured, written, f"{name} of {cell}")
    return {"name": name, "cell": cell, "point": point, "measured": measured, "written": written,
            "unit": unit, "error_pct": error, "bound_pct": bound_pct, "passed": abs(error) <= bound_pct}


def largest(values, what):
    """Index of the largest value; the first of equal ones."""
    try:
        return liberty.worst_state(values)
    except liberty.LibertyError as error:
        raise LibcheckError(f"{what}: {error}") from None


# ----------------------------------------------------------------------------
# Library reading
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Library:
    path: Path
    header: liberty.Header
    group: liberty.Group


@dataclass(frozen=True)
class Cell:
    name: str
    group: liberty.Group
    output: liberty.Group
    inputs: tuple
    tree: tuple
    arcs: tuple


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibcheckError(f"library {path} not found")
    try:
        header = liberty.read_header(path)
        group = liberty.parse(path.read_text(errors="replace")).one("library")
    except liberty.LibertyError as error:
        raise LibcheckError(f"{path}: {error}") from None
    return Library(path, header, group)


def first_cell(library, names=CELLS):
    for name in names:
        if library.group.find("cell", name):
            return name
    raise LibcheckError(f"{library.path} holds none of {', '.join(names)}")


def read_cell(library, name):
    found = library.group.find("cell", name)
    if len(found) != 1:
        raise LibcheckError(f"{library.path}: {len(found)} cell groups named {name}")
    group = found[0]
    outputs = group.find("pin", OUTPUT_PIN)
    if len(outputs) != 1 or "function" not in outputs[0].attributes:
        raise LibcheckError(f"{name}: no output pin {OUTPUT_PIN} with a function")
    inputs = tuple(pin.arguments[0] for pin in group.find("pin") if pin.attributes.get("direction") == "input")
    try:
        tree = arcs_module.parse_function(outputs[0].attributes["function"])
        found_arcs = arcs_module.cell_arcs(tree, inputs)
    except arcs_module.LogicError as error:
        raise LibcheckError(f"{name}: {error}") from None
    return Cell(name, group, outputs[0], inputs, tree, tuple(found_arcs))


def arc_of(cell, timing):
    pin = timing.attributes.get("related_pin")
    sense = timing.attributes.get("timing_sense")
    for arc in cell.arcs:
        if arc.pin == pin and arc.sense == sense:
            return arc
    raise LibcheckError(f"{cell.name}: timing group of {pin} ({sense}) matches no arc of its function")


def table(group, kind, what):
    found = group.find(kind)
    if len(found) != 1:
        raise LibcheckError(f"{what}: {len(found)} {kind} tables")
    try:
        return liberty.Table.from_group(found[0])
    except liberty.LibertyError as error:
        raise LibcheckError(f"{what}: {error}") from None


def written(value, what):
    if not math.isfinite(value) or value == 0:
        raise LibcheckError(f"{what}: written value {value!r}")
    return value


def describe(state):
    return arcs_module.state_condition(state) or "no side input"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Every instance has its own supply source, inputs and load, so one deck
# loads the models once for all side states of a check.

# Flat time before the first input edge, as in the characterisation runs
START_S = arcs_module.START_S


@dataclass(frozen=True)
class Ramp:
    """One edge of pin from the operating point with the input at the level
    that the edge leaves, as in the characterisation runs."""
    pin: str
    edge: str
    time: float
    settle: float

    def window(self):
        return START_S, START_S + self.time + self.settle

    def source(self, vdd):
        first, last = (0.0, vdd) if self.edge == "rise" else (vdd, 0.0)
        return (f"dc {number(first)} pulse({number(first)} {number(last)} {number(START_S)} {number(self.time)} "
                f"{number(self.time)} 1 2)")


def netlist_path(root, cell):
    path = Path(root) / "netlists" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise LibcheckError(f"extracted netlist {path} not found")
    return path


def deck_text(title, models, netlist, cell, vdd, instances, control):
    """instances holds (levels, ramp, load) with levels a dict of the inputs
    held still and ramp None for a run without an edge."""
    try:
        ports = arcs_module.cell_ports(Path(netlist).read_text(), cell)
    except arcs_module.LogicError as error:
        raise LibcheckError(f"{netlist}: {error}") from None
    inputs = arcs_module.signal_inputs(ports)
    for levels, ramp, _ in instances:
        named = set(levels) | ({ramp.pin} if ramp else set())
        if named - set(inputs):
            raise LibcheckError(f"{netlist}: {cell} has no input {', '.join(sorted(named - set(inputs)))}")
    lines = [f"* Judro libcheck: {title}",
             "",
             models,
             f'.include "{Path(netlist).resolve()}"',
             ""]
    for k, (levels, ramp, load) in enumerate(instances):
        nodes = {pin: "0" for pin in GROUND_PINS}
        nodes.update({pin: f"vpwr_{k}" for pin in SUPPLY_PINS}, **{OUTPUT_PIN: f"y_{k}"})
        lines.append(f"* Instance {k}")
        lines.append(f"vsupply_{k}  vpwr_{k}  0  dc {number(vdd)}")
        for pin in inputs:
            node = nodes[pin] = f"{pin.lower()}_{k}"
            if ramp is not None and pin == ramp.pin:
                wave = ramp.source(vdd)
            elif pin in levels:
                wave = f"dc {number(vdd if levels[pin] else 0.0)}"
            else:
                raise LibcheckError(f"{cell}: input {pin} has no level in instance {k}")
            lines.append(f"v{pin.lower()}_{k}  {node}  0  {wave}")
        lines.append(f"x{k}  " + " ".join(nodes[port] for port in ports) + f"  {cell}")
        lines.append(f"cload_{k}  y_{k}  0  {number(load)}")
        lines.append("")
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_measures(k, pin, ramp, thresholds, vdd, arc, output_edge):
    """Delay, transition and settled level of instance k's output on the edge
    of its input that gives output_edge."""
    edge = arc.input_edge(output_edge)
    if edge != ramp.edge:
        raise LibcheckError(f"{pin}: the {output_edge} output comes from a {edge} input, and the ramp {ramp.edge}s")
    start, end = ramp.window()
    level_in = thresholds.input_rise if edge == "rise" else thresholds.input_fall
    level_out = thresholds.output_rise if output_edge == "rise" else thresholds.output_fall
    if output_edge == "rise":
        first, second = thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        first, second = thresholds.slew_upper_fall, thresholds.slew_lower_fall
    edge_word, out_word = edge.upper(), output_edge.upper()
    after = f"TD={number(start)}"
    return [f"meas tran delay_{k} TRIG v({pin.lower()}_{k}) VAL={number(level_in * vdd)} {edge_word}=1 {after} "
            f"TARG v(y_{k}) VAL={number(level_out * vdd)} {out_word}=1 {after}",
            f"meas tran transition_{k} TRIG v(y_{k}) VAL={number(first * vdd)} {out_word}=1 {after} "
            f"TARG v(y_{k}) VAL={number(second * vdd)} {out_word}=1 {after}",
            f"meas tran final_{k} FIND v(y_{k}) AT={number(end)}"]


def transient_control(config, corner, step, stop, measures):
    # The run goes two steps past the last window, so that its end is no
    # boundary of the measures.
    return [option_command(config, corner.temp),
            f"tran {number(step)} {number(stop + 2 * step)} 0 {number(step)}"] + measures


def settled(values, k, output_edge, vdd, share, what, log):
    rail = vdd if output_edge == "rise" else 0.0
    final = values[f"final_{k}"]
    if abs(final - rail) > share * vdd:
        raise LibcheckError(f"{what}: output at {final:.4g} V at the window's end, not within "
                            f"{100 * share:g}% of {rail:g} V", log)


# ----------------------------------------------------------------------------
# Largest load
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class MaxcapTarget:
    arc: arcs_module.Arc
    output_edge: str
    slew: float
    load: float
    transition: float


def maxcap_target(cell, header):
    """The timing group and output edge with the largest written transition
    at the largest slew of the cell's tables and at max_capacitance."""
    if "max_capacitance" not in cell.output.attributes:
        raise LibcheckError(f"{cell.name}: no max_capacitance")
    try:
        load = float(cell.output.attributes["max_capacitance"])
    except ValueError:
        raise LibcheckError(f"{cell.name}: max_capacitance is "
                            f"'{cell.output.attributes['max_capacitance']}'") from None
    written(load, f"{cell.name} max_capacitance")
    timings = cell.output.find("timing")
    if not timings:
        raise LibcheckError(f"{cell.name}: no timing groups")

    tables = []
    for timing in timings:
        arc = arc_of(cell, timing)
        for edge in ("rise", "fall"):
            what = f"{cell.name} {arc.pin} {arc.sense}"
            tables.append((arc, edge, table(timing, f"{edge}_transition", what)))
    slew = max(found.index_1[-1] for _, _, found in tables)

    values = []
    for arc, edge, found in tables:
        try:
            values.append(found.at(slew, load))
        except liberty.LibertyError as error:
            raise LibcheckError(f"{cell.name} {arc.pin} {edge}_transition: {error}") from None
    k = largest(values, f"{cell.name} transitions at max_capacitance")
    arc, edge, _ = tables[k]
    return MaxcapTarget(arc, edge, slew * header.time_unit, load * header.capacitance_unit,
                        written(values[k], f"{cell.name} {arc.pin} {edge}_transition") * header.time_unit)


def check_max_capacitance(config, corner, library, cell_name, models, folder):
    """Largest transition over the side states of the worst group at
    max_capacitance, against default_max_transition."""
    header = library.header
    cell = read_cell(library, cell_name)
    target = maxcap_target(cell, header)
    thresholds = header.thresholds()
    arc = target.arc
    edge = arc.input_edge(target.output_edge)
    ramp = Ramp(arc.pin, edge, thresholds.ramp(target.slew, edge), 3 * header.max_transition)
    step = arcs_module.step_for(ramp.time, config.liberty)

    measures = []
    for k, _ in enumerate(arc.states):
        measures += edge_measures(k, arc.pin, ramp, thresholds, corner.vdd, arc, target.output_edge)
    instances = [(dict(state), ramp, target.load) for state in arc.states]
    netlist = netlist_path(config.root, cell.name)
    text = deck_text(f"max_capacitance of {cell.name}", models, netlist, cell.name, corner.vdd, instances,
                     transient_control(config, corner, step, ramp.window()[1], measures))
    output, log = run_deck(text, folder, f"maxcap-{cell.name}")
    names = [f"{kind}_{k}" for k in range(len(arc.states)) for kind in ("transition", "final")]
    values = read_results(output, names, log, corner.temp)

    transitions = []
    for k, state in enumerate(arc.states):
        settled(values, k, target.output_edge, corner.vdd, config.liberty.settled_pct / 100,
                f"{cell.name} {arc.pin} at {describe(state)}", log)
        transitions.append(values[f"transition_{k}"] / thresholds.derate)
    k = largest(transitions, f"{cell.name} simulated transitions")
    point = (f"{arc.pin} {arc.sense}, output {target.output_edge}, {describe(arc.states[k])}, "
             f"slew {target.slew * 1e9:.4g} ns, load {target.load * 1e12:.4g} pF")
    return verdict("max_capacitance", cell.name, point, transitions[k], header.max_transition,
                   MAXCAP_BOUND_PCT, "s")


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def leakage_groups(cell, header):
    """(when, power in W) of every leakage_power group of the cell."""
    found = []
    for group in cell.group.find("leakage_power"):
        when, value = group.attributes.get("when"), group.attributes.get("value")
        if when is None or value is None:
            raise LibcheckError(f"{cell.name}: leakage_power group without when or value")
        try:
            power = float(value) * header.leakage_unit
        except ValueError:
            raise LibcheckError(f"{cell.name} leakage when {when}: value '{value}'") from None
        found.append((when, power))
    if not found:
        raise LibcheckError(f"{cell.name}: no leakage_power groups")
    return found


def leakage_target(cell, header, when):
    """Input vector and written power of the leakage_power group of when."""
    matches = [power for condition, power in leakage_groups(cell, header)
               if condition.replace(" ", "") == when.replace(" ", "")]
    if len(matches) != 1:
        raise LibcheckError(f"{cell.name}: {len(matches)} leakage_power groups when {when}")
    try:
        tree = arcs_module.parse_function(when)
        states = [state for state in arcs_module.input_states(list(cell.inputs))
                  if arcs_module.evaluate(tree, dict(state))]
    except arcs_module.LogicError as error:
        raise LibcheckError(f"{cell.name} leakage when {when}: {error}") from None
    if len(states) != 1:
        raise LibcheckError(f"{cell.name}: when {when} holds {len(states)} input vectors, not one")
    return states[0], written(matches[0], f"{cell.name} leakage when {when}")


def largest_leakage(cell, header):
    """The when of the largest written leakage; the first of equal ones."""
    groups = leakage_groups(cell, header)
    return groups[largest([power for _, power in groups], f"{cell.name} written leakage")][0]


def check_leakage(config, corner, library, cell_name, when, models, folder):
    """Supply power at the operating point of one input vector."""
    cell = read_cell(library, cell_name)
    state, power = leakage_target(cell, library.header, when)
    control = [option_command(config, corner.temp), f"option {arcs_module.LEAKAGE_OPTIONS}", "op",
               "print i(vsupply_0) v(y_0)"]
    netlist = netlist_path(config.root, cell.name)
    text = deck_text(f"leakage of {cell.name} at {when}", models, netlist, cell.name, corner.vdd,
                     [(dict(state), None, 1e-15)], control)
    output, log = run_deck(text, folder, f"leakage-{cell.name}")
    values = read_results(output, ["i(vsupply_0)", "v(y_0)"], log, corner.temp)

    rail = corner.vdd if arcs_module.evaluate(cell.tree, dict(state)) else 0.0
    if abs(values["v(y_0)"] - rail) > RAIL_MARGIN * corner.vdd:
        raise LibcheckError(f"{cell.name} at {when}: output at {values['v(y_0)']:.4g} V, not at {rail:g} V", log)

    # A source's branch current flows into its + terminal.
    current = -values["i(vsupply_0)"]
    if current < 0:
        raise LibcheckError(f"{cell.name} at {when}: supply current {current:.4g} A flows back", log)
    return verdict("leakage", cell.name, f"when {when}", current * corner.vdd, power, LEAKAGE_BOUND_PCT, "W")


# ----------------------------------------------------------------------------
# Internal energy
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class EnergyTarget:
    arc: arcs_module.Arc
    timing: liberty.Group
    slew_index: int
    load_index: int
    slew: float
    load: float
    energy: float


def energy_target(cell, header, pin, output_edge, slew_index=None, load_index=None, sense=None):
    """The written internal energy of pin's first timing group (or that of
    sense) for output_edge at one grid point, the middle one by default."""
    if output_edge not in ("rise", "fall"):
        raise LibcheckError(f"output edge {output_edge!r} is neither rise nor fall")
    timings = [group for group in cell.output.find("timing")
               if group.attributes.get("related_pin") == pin
               and (sense is None or group.attributes.get("timing_sense") == sense)]
    if not timings:
        raise LibcheckError(f"{cell.name}: no timing group of {pin}" + (f" ({sense})" if sense else ""))
    timing = timings[0]
    arc = arc_of(cell, timing)
    when = timing.attributes.get("when")
    powers = [group for group in cell.output.find("internal_power")
              if group.attributes.get("related_pin") == pin and group.attributes.get("when") == when]
    if len(powers) != 1:
        raise LibcheckError(f"{cell.name}: {len(powers)} internal_power groups of {pin}"
                            + (f" when {when}" if when else ""))
    what = f"{cell.name} {pin} {output_edge}_power"
    energies = table(powers[0], f"{output_edge}_power", what)

    i = len(energies.index_1) // 2 if slew_index is None else slew_index
    j = len(energies.index_2) // 2 if load_index is None else load_index
    if not (0 <= i < len(energies.index_1) and 0 <= j < len(energies.index_2)):
        raise LibcheckError(f"{what}: point ({i}, {j}) lies outside the "
                            f"{len(energies.index_1)} by {len(energies.index_2)} table")
    energy = written(energies.values[i][j], what) * header.energy_unit
    return EnergyTarget(arc, timing, i, j, energies.index_1[i] * header.time_unit,
                        energies.index_2[j] * header.capacitance_unit, energy)


def check_energy(config, corner, library, cell_name, pin, output_edge, models, folder, slew_index=None,
                 load_index=None, sense=None):
    """Internal energy of the side state with the largest delay, from the
    supply's charge over the run of the input edge."""
    header = library.header
    cell = read_cell(library, cell_name)
    target = energy_target(cell, header, pin, output_edge, slew_index, load_index, sense)
    thresholds = header.thresholds()
    arc = target.arc

    # Settle time and step follow the written tables at this point, as the
    # characterisation took them from its neighbouring run.
    x, y = target.slew / header.time_unit, target.load / header.capacitance_unit
    what = f"{cell.name} {pin} {arc.sense}"
    reach, hint = 0.0, math.inf
    for edge in ("rise", "fall"):
        try:
            delay = table(target.timing, f"cell_{edge}", what).at(x, y) * header.time_unit
            transition = table(target.timing, f"{edge}_transition", what).at(x, y) * header.time_unit
        except liberty.LibertyError as error:
            raise LibcheckError(f"{what}: {error}") from None
        reach = max(reach, delay + 3 * transition)
        hint = min(hint, transition)
    edge = arc.input_edge(output_edge)
    ramp = Ramp(arc.pin, edge, thresholds.ramp(target.slew, edge), max(config.liberty.settle_min_s, 2 * reach))
    step = arcs_module.step_for(hint, config.liberty)

    start, end = ramp.window()
    measures = []
    for k, _ in enumerate(arc.states):
        measures += edge_measures(k, arc.pin, ramp, thresholds, corner.vdd, arc, output_edge)
        measures += [f"meas tran charge_{k} INTEG i(vsupply_{k}) FROM={number(start)} TO={number(end)}",
                     f"meas tran rest_{k} FIND i(vsupply_{k}) AT={number(end)}"]
    instances = [(dict(state), ramp, target.load) for state in arc.states]
    netlist = netlist_path(config.root, cell.name)
    text = deck_text(f"internal energy of {cell.name} {pin} {output_edge}", models, netlist, cell.name,
                     corner.vdd, instances,
                     transient_control(config, corner, step, end, measures))
    output, log = run_deck(text, folder, f"energy-{cell.name}")
    names = [f"{kind}_{k}" for k in range(len(arc.states))
             for kind in ("delay", "transition", "final", "charge", "rest")]
    values = read_results(output, names, log, corner.temp)

    for k, state in enumerate(arc.states):
        settled(values, k, output_edge, corner.vdd, config.liberty.settled_pct / 100,
                f"{cell.name} {pin} at {describe(state)}", log)
    k = largest([values[f"delay_{k}"] for k in range(len(arc.states))], f"{cell.name} {pin} simulated delays")

    # The branch current is the negative of the current into the cell; the
    # resting current is leakage, and the load's CV^2 is the net's energy.
    supplied = corner.vdd * (values[f"rest_{k}"] * (end - start) - values[f"charge_{k}"])
    energy = supplied - (target.load * corner.vdd ** 2 if output_edge == "rise" else 0.0)
    point = (f"{pin} {arc.sense}, output {output_edge}, {describe(arc.states[k])}, "
             f"slew {target.slew * 1e9:.4g} ns, load {target.load * 1e12:.4g} pF")
    return verdict("internal_energy", cell.name, point, energy, target.energy, ENERGY_BOUND_PCT, "J")


# ----------------------------------------------------------------------------
# One of each
# ----------------------------------------------------------------------------

def run_checks(root, corner, library_path, folder):
    """One max_capacitance, leakage and energy check on the library of one
    corner; raises LibcheckError when a check cannot run."""
    try:
        config = config_module.load(root)
        corner = config.corner(corner)
        models = kit.models_line(config, corner.section)
    except (config_module.ConfigError, kit.KitError) as error:
        raise LibcheckError(str(error)) from None
    library = read_library(library_path)
    for key, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        found = library.group.attributes.get(key)
        try:
            matched = found is not None and abs(float(found) - value) <= 1e-9 * max(1.0, abs(value))
        except ValueError:
            matched = False
        if not matched:
            raise LibcheckError(f"{library.path}: {key} is {found}, corner {corner.name} has {value:g}")
    folder = Path(folder)

    results = []
    cell = first_cell(library)
    results.append(check_max_capacitance(config, corner, library, cell, models, folder))

    when = largest_leakage(read_cell(library, cell), library.header)
    results.append(check_leakage(config, corner, library, cell, when, models, folder))

    timings = read_cell(library, cell).output.find("timing")
    if not timings:
        raise LibcheckError(f"{cell}: no timing groups")
    pin = timings[0].attributes.get("related_pin")
    results.append(check_energy(config, corner, library, cell, pin, "rise", models, folder))
    return results
