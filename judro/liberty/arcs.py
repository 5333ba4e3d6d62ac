# ----------------------------------------------------------------------------
# arcs.py  Cell functions, timing arcs and single-stage runs
# ----------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from judro.core import waveform
from judro.core.bench import DeckBench
from judro.core.deck import GROUND_PINS, OUTPUT_PIN, RAIL_MARGIN, SUPPLY_PINS, number, option_command
from judro.core.files import fill_template
from judro.core.session import Session, SimulationError
from judro.ring.charge import gate_charge

TEMPLATE = "decks/arc.spice"

# Flat time before the first input edge
START_S = 20e-12

# Leakage currents of 1e-14 A lie far below abstol=1e-12, so the operating
# point of a leakage run would stop wherever Newton lands within it; these
# options are set for that run alone and put back after it. At ngspice's
# 100 Newton iterations a stack with every device off often gives up and
# falls back to the transient op, whose last point is not a DC solution
# (nand4_1 at tt_n40C_1v20, A&B&C&!D: 6.472 pW that way, 7.79 fW converged),
# so the leakage op may take up to 10000; the restore line puts ngspice's
# defaults back for every other run.
TIMESTEP_TOO_SMALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")

LEAKAGE_OPTIONS = "abstol=1e-16 vntol=1e-9 reltol=1e-6 itl1=10000 itl2=10000"
DEFAULT_ITERATIONS = "itl1=100 itl2=50"

# An op that also fails source stepping ends in ngspice's transient op, which
# sees the output load, so the load is set here instead of being left at the
# last transient's value.
LEAKAGE_LOAD_F = 1e-15


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Liberty function strings
# ----------------------------------------------------------------------------
# Precedence follows Liberty: inversion, then XOR, then AND, then OR. A space
# between two operands is an AND.

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def _tokens(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"function '{text}': cannot read '{text[position:].strip()}'")
        name, constant, operator = match.groups()
        tokens.append(("name", name) if name else ("const", int(constant)) if constant else ("op", operator))
        position = match.end()
    if not tokens:
        raise LogicError("function is empty")
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def fail(self, what):
        raise LogicError(f"function '{self.text}': {what}")

    def parse(self):
        tree = self.or_term()
        if self.index != len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return tree

    def or_term(self):
        tree = self.and_term()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.and_term())
        return tree

    def and_term(self):
        tree = self.xor_term()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or value in ("!", "(")):
                return tree
            tree = ("and", tree, self.xor_term())

    def xor_term(self):
        tree = self.unary()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            tree = self.or_term()
            if self.take() != ("op", ")"):
                self.fail("missing ')'")
            return tree
        self.fail("expression ends early" if kind is None else f"unexpected '{value}'")


def parse_function(text):
    return _Parser(text).parse()


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise LogicError(f"function uses pin {tree[1]}, which has no level")
        return int(bool(levels[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def function_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(function_pins(branch) for branch in tree[1:]))


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


@dataclass(frozen=True)
class Arc:
    """One timing group: a related input, its sense and the side states that
    sensitise it, each a tuple of (pin, level) over the other inputs."""
    pin: str
    sense: str
    states: tuple
    conditional: bool

    def when(self):
        """The Liberty condition of a group of a non-unate input; None for a
        unate one, whose group holds every sensitising state."""
        if not self.conditional:
            return None
        terms = ["&".join(name if level else f"!{name}" for name, level in state) for state in self.states]
        return " | ".join(terms)

    def output_edge(self, input_edge):
        if self.sense == POSITIVE:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def input_edge(self, output_edge):
        # The sense maps an edge the same way in both directions
        return self.output_edge(output_edge)


def cell_arcs(tree, inputs):
    """Timing groups of every input to the output, in the order of inputs.

    An input that the function never depends on has no arc and is an error,
    because every input of the cells measured here must reach the output.
    """
    missing = function_pins(tree) - set(inputs)
    if missing:
        raise LogicError(f"function uses {sorted(missing)}, which are not inputs")
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        by_sense = {POSITIVE: [], NEGATIVE: []}
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = tuple(zip(others, levels))
            low = evaluate(tree, dict(state, **{pin: 0}))
            high = evaluate(tree, dict(state, **{pin: 1}))
            if low != high:
                by_sense[POSITIVE if high else NEGATIVE].append(state)
        senses = [sense for sense in (NEGATIVE, POSITIVE) if by_sense[sense]]
        if not senses:
            raise LogicError(f"input {pin} never reaches the output")
        for sense in senses:
            found.append(Arc(pin, sense, tuple(by_sense[sense]), conditional=len(senses) > 1))
    return found


def input_states(inputs):
    """Every input vector, as tuples of (pin, level), lowest first."""
    return [tuple(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def state_condition(state):
    return "&".join(name if level else f"!{name}" for name, level in state)


# ----------------------------------------------------------------------------
# Ramp and edge measurement
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Thresholds of the library header, as shares of the supply."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    def ramp(self, slew, edge):
        """0-100% time of the straight ramp whose threshold span is the slew
        index times the derate."""
        if edge == "rise":
            span = self.slew_upper_rise - self.slew_lower_rise
        else:
            span = self.slew_upper_fall - self.slew_lower_fall
        return slew * self.derate / span


def edge_figures(time, vin, vout, supply, pin_current, window, vdd, thresholds,
                 input_edge, output_edge, load, settled_share, name="edge"):
    """Delay, transition, internal energy and input charge of one input edge
    inside window (start, end).

    supply and pin_current are the currents into the cell from the supply and
    from the switching input. Raises ShortRun when the output has not settled
    by the window's end, and MeasureError on a glitch or a missing crossing.
    """
    time, vin = waveform.checked(time, vin, name + " input")
    _, vout = waveform.checked(time, vout, name + " output")
    start, end = window
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise waveform.MeasureError(f"{name}: fewer than 3 samples in the window")
    t, a, y = time[inside], vin[inside], vout[inside]

    final = vdd if output_edge == "rise" else 0.0
    if abs(float(y[-1]) - final) > settled_share * vdd:
        raise waveform.ShortRun(f"{name}: output at {float(y[-1]):.4g} V at the window's end, "
                                f"not within {100 * settled_share:g}% of {final:g} V")

    def one(value, level, edge, what):
        found = waveform.crossings(t, value, level * vdd, edge, name)
        back = waveform.crossings(t, value, level * vdd, "fall" if edge == "rise" else "rise", name)
        if len(found) != 1 or len(back):
            raise waveform.MeasureError(f"{name}: {what} crosses {100 * level:g}% {len(found)} times "
                                        f"on its {edge} and {len(back)} times back")
        return float(found[0])

    input_level = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
    output_level = thresholds.output_rise if output_edge == "rise" else thresholds.output_fall
    delay = one(y, output_level, output_edge, "output") - one(a, input_level, input_edge, "input")
    if output_edge == "rise":
        span = one(y, thresholds.slew_upper_rise, "rise", "output") - one(y, thresholds.slew_lower_rise, "rise", "output")
    else:
        span = one(y, thresholds.slew_lower_fall, "fall", "output") - one(y, thresholds.slew_upper_fall, "fall", "output")
    transition = span / thresholds.derate

    # The supply's own rest current is leakage, and the load's CV^2 is the
    # net's switching energy, which is not the cell's.
    current = np.asarray(supply, dtype=float)[inside]
    supplied = vdd * gate_charge(t, current - float(current[-1]), float(t[0]), float(t[-1]), name + " supply")
    energy = supplied - (load * vdd * vdd if output_edge == "rise" else 0.0)
    charge = gate_charge(t, np.asarray(pin_current, dtype=float)[inside], float(t[0]), float(t[-1]),
                         name + " input current")
    if (charge <= 0) if input_edge == "rise" else (charge >= 0):
        raise waveform.MeasureError(f"{name}: input charge {charge:.4g} C has the wrong sign")
    return {"delay": delay, "transition": transition, "energy": energy,
            "capacitance": abs(charge) / vdd}


# ----------------------------------------------------------------------------
# Largest load
# ----------------------------------------------------------------------------

def max_capacitance(transition_at, target, low, high, tolerance, iterations, floor=None):
    """Load at which transition_at(load), rising in the load, reaches target.

    Regula falsi with the Illinois step inside a bracket, which is first
    widened by doubling high, or by halving low down to floor where low
    already reaches target. Returns (load, transition, evaluations).
    """
    if not (0 < low < high and target > 0 and tolerance > 0 and iterations > 0):
        raise ValueError("max_capacitance needs 0 < low < high and positive target, tolerance and count")
    if floor is not None and not 0 < floor <= low:
        raise ValueError("max_capacitance needs 0 < floor <= low")
    calls = 0

    def at(load):
        nonlocal calls
        calls += 1
        value = transition_at(load)
        if not np.isfinite(value) or value <= 0:
            raise waveform.MeasureError(f"transition {value!r} s at {load:.4g} F is not a positive number")
        return value

    t_low, t_high = at(low), at(high)

    # A weak cell at a low supply passes target below the usual bracket
    while t_low >= target and floor is not None and low > floor:
        high, t_high = low, t_low
        low = max(low / 2, floor)
        t_low = at(low)
    if t_low >= target:
        raise waveform.MeasureError(f"transition {t_low:.4g} s at {low:.4g} F already reaches {target:.4g} s")
    for _ in range(iterations):
        if t_high >= target:
            break
        low, t_low = high, t_high
        high *= 2
        t_high = at(high)
    else:
        raise waveform.MeasureError(f"transition stays below {target:.4g} s up to {high:.4g} F")

    side = 0
    for _ in range(iterations):
        load = low + (target - t_low) * (high - low) / (t_high - t_low)
        value = at(load)
        if abs(value - target) <= tolerance * target:
            return load, value, calls
        if value < target:
            low, t_low = load, value
            if side == -1:
                t_high = target + (t_high - target) / 2
            side = -1
        else:
            high, t_high = load, value
            if side == 1:
                t_low = target - (target - t_low) / 2
            side = 1
    raise waveform.MeasureError(f"no load within {100 * tolerance:g}% of {target:.4g} s after {iterations} steps")


# ----------------------------------------------------------------------------
# Deck and commands
# ----------------------------------------------------------------------------

def source_name(pin):
    return f"v{pin.lower()}"


def cell_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LogicError(f"the netlist holds no subcircuit {cell}")
    return match.group(1).split()


def signal_inputs(ports):
    return [port for port in ports if port not in GROUND_PINS + SUPPLY_PINS + (OUTPUT_PIN,)]


def build_deck(root, cell, netlist, ports, models, vdd):
    if OUTPUT_PIN not in ports:
        raise LogicError(f"{cell} has no output {OUTPUT_PIN}")
    inputs = signal_inputs(ports)
    nodes = {pin: pin.lower() for pin in inputs}
    nodes.update({pin: "0" for pin in GROUND_PINS}, **{pin: "vpwr" for pin in SUPPLY_PINS})
    nodes[OUTPUT_PIN] = OUTPUT_PIN.lower()
    sources = "\n".join(f"{source_name(pin):6} {pin.lower():5} 0  dc 0 pulse(0 {number(vdd)} 1 1n 1n 1 2)"
                        for pin in inputs)
    instance = "xcell " + " ".join(nodes[port] for port in ports) + f" {cell}"
    return fill_template(Path(root) / TEMPLATE, cell=cell, models=models, netlist=f'.include "{netlist}"',
                         vdd=number(vdd), inputs=sources, instance=instance, output=OUTPUT_PIN.lower(), load="1f")


def level_commands(pin, level, vdd):
    value = number(vdd if level else 0.0)
    source = source_name(pin)
    return [f"alter {source} dc = {value}",
            f"alter @{source}[pulse] = [ {value} {value} 1 1e-09 1e-09 1 2 ]"]


def step_for(edge, setting):
    return min(max(edge / setting.step_per_ramp, setting.step_min_s), setting.step_max_s)


# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------

def ends_at_stop(message, stop):
    """True when ngspice gave up with "Timestep too small" at the stop time
    itself, within a millionth of it."""
    found = TIMESTEP_TOO_SMALL.search(message)
    if not found:
        return False
    try:
        time = float(found.group(1))
    except ValueError:
        return False
    return abs(time - stop) <= 1e-6 * stop


def _cubic_mid(x, y, mid):
    """Lagrange cubic through four points, at mid."""
    total = 0.0
    for k in range(4):
        term = y[k]
        for m in range(4):
            if m != k:
                term *= (mid - x[m]) / (x[k] - x[m])
        total += term
    return total


def interval_ratios(axis_values, values, share, floor):
    """How far the chord of every interval (i, i + 1) misses, at its
    midpoint, a cubic through the four nearest points, over share of the
    value or floor, whichever is larger; as a list by i."""
    x = [float(value) for value in axis_values]
    y = [float(value) for value in values]
    if len(x) != len(y) or len(x) < 4:
        raise ValueError("refinement needs four or more points of equal count")
    if any(b <= a for a, b in zip(x, x[1:])) or not all(np.isfinite(y)):
        raise ValueError("refinement needs a rising axis and finite values")
    found = []
    for i in range(len(x) - 1):
        first = min(max(i - 1, 0), len(x) - 4)
        mid = (x[i] + x[i + 1]) / 2
        curve = _cubic_mid(x[first:first + 4], y[first:first + 4], mid)
        chord = (y[i] + y[i + 1]) / 2
        found.append(abs(curve - chord) / max(share * abs(curve), floor))
    return found


def coarse_intervals(axis_values, values, share, floor):
    """Intervals (i, i + 1) whose chord misses, at its midpoint, a cubic
    through the four nearest points by more than share of the value or
    floor, whichever is larger; as {i: miss over that allowance}."""
    return {i: ratio for i, ratio in enumerate(interval_ratios(axis_values, values, share, floor)) if ratio > 1}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Fields of a whole cache entry of each run
EDGE_FIELDS    = (("rise", "fall", "settle", "transients", "step"),)
LEAKAGE_FIELDS = (("current", "power", "solver"),)


class ArcBench(DeckBench):
    """Every arc, pin capacitance and leakage run of one cell and model
    section, in one session."""

    def __init__(self, config, cell, netlist, models, folder, cache, thresholds, tree, vdd=1.8,
                 session_factory=Session, version=None):
        self.cell = cell
        self.setting = config.liberty
        self.thresholds = thresholds
        self.ports = cell_ports(Path(netlist).read_text(), cell)
        self.inputs = signal_inputs(self.ports)
        self.tree = tree
        self.arcs = cell_arcs(tree, self.inputs)
        deck = build_deck(config.root, cell, Path(netlist).resolve(), self.ports, models, vdd)
        sources = " ".join(f"{source_name(pin)}#branch" for pin in self.inputs)
        nodes = " ".join(f"v({pin.lower()})" for pin in self.inputs)
        save = f"save {nodes} v({OUTPUT_PIN.lower()}) vpwr#branch {sources}"
        self.transients = 0
        super().__init__(config, folder, cache, "arc.spice", deck, save, __file__,
                         session_factory, version)

    # ------------------------------------------------------------------------
    # Transition runs
    # ------------------------------------------------------------------------

    def _commands(self, point, pin, state, edge, slew, load, settle, hint, whole_steps=False):
        ramp = self.thresholds.ramp(slew, edge)
        first, last = (0.0, point.vdd) if edge == "rise" else (point.vdd, 0.0)
        commands = [f"alter vpwr dc = {number(point.vdd)}", f"alter cload = {number(load)}"]
        for name, level in state:
            commands += level_commands(name, level, point.vdd)
        source = source_name(pin)
        commands += [f"alter {source} dc = {number(first)}",
                     f"alter @{source}[pulse] = [ {number(first)} {number(last)} {number(START_S)} "
                     f"{number(ramp)} {number(ramp)} 1 2 ]"]
        step = step_for(hint or ramp, self.setting)
        stop_text = number(START_S + ramp + settle)
        stop = float(stop_text)
        if whole_steps:
            stop = math.ceil(stop / float(number(step)) - 1e-6) * float(number(step))
            stop_text = f"{stop:.12g}"
        commands += [option_command(self.config, point.temp), f"tran {number(step)} {stop_text} 0 {number(step)}"]
        return commands, stop, step

    def edges(self, point, pin, state, slew, load, settle, hint=None):
        """Both edges of one input at one slew and load, each in a transient
        of its own that starts at the operating point with the input at the
        level that the edge leaves. settle is the first guess of the time the
        output needs after the ramp, doubled while the output has not settled.
        hint, a transition no slower than the output's, lets the time step
        follow the output where the ramp is fast.

        A run whose output turns out faster than its step allows is run once
        more with the step taken from that output, because a step set by a
        slow ramp would otherwise time a fast output coarsely (inv_4 at tt,
        85.6 ps and 0.5 fF: fall transition 17.65 ps at a 7.1 ps step, 16.53 ps
        at half of it).
        """
        keys = [self._commands(point, pin, state, edge, slew, load, settle, hint)[0] for edge in ("rise", "fall")]

        def compute():
            found = {"settle": 0.0, "transients": 0, "step": math.inf}
            for edge in ("rise", "fall"):
                figures, used, runs, step = self._settled_edge(point, pin, state, edge, slew, load, settle, hint)
                found[edge] = figures
                found.update(settle=max(found["settle"], used), transients=found["transients"] + runs,
                             step=min(found["step"], step))
            return found

        return self._cached(keys, compute, EDGE_FIELDS)

    def _settled_edge(self, point, pin, state, edge, slew, load, settle, hint):
        """One edge from the operating point; (figures, settle time, runs,
        step)."""
        refined = whole_steps = False
        attempt = runs = 0
        while True:
            commands, stop, step = self._commands(point, pin, state, edge, slew, load, settle, hint, whole_steps)
            self.transients += 1
            runs += 1

            # A stop time a hair past a step leaves a last step far shorter
            # than the others, and ngspice can end there with "Timestep too
            # small" (mux2i_1 at ss_n40C_1v76); such a run goes once more
            # with its stop on a whole number of steps.
            try:
                self._run(commands, point)
            except SimulationError as error:
                if whole_steps or not ends_at_stop(str(error), stop):
                    raise
                whole_steps = True
                continue
            vectors = self.session.vectors(["time", f"v({pin.lower()})", f"v({OUTPUT_PIN.lower()})",
                                            "vpwr#branch", f"{source_name(pin)}#branch"])
            try:
                figures = self._edge(vectors, point, pin, state, slew, load, edge, (START_S, stop))
            except waveform.ShortRun as error:
                if attempt == self.setting.settle_doublings:
                    raise waveform.MeasureError(f"{error} after {self.setting.settle_doublings} doublings "
                                                f"(log: {self.session.log_path})") from None
                settle *= 2
                attempt += 1
                continue
            if not refined and step_for(figures["transition"], self.setting) < step:
                hint, refined = figures["transition"], True
                continue
            return figures, settle, runs, step

    def _edge(self, vectors, point, pin, state, slew, load, edge, window):
        arc = self._arc_of(pin, state)
        name = f"{self.cell} {pin} {edge} {state_condition(state) or 'alone'} at slew {slew:.4g} s, load {load:.4g} F"
        # A source's branch current flows into its + terminal, so the current
        # into the circuit is its negative.
        return edge_figures(vectors["time"], vectors[f"v({pin.lower()})"], vectors[f"v({OUTPUT_PIN.lower()})"],
                            -vectors["vpwr#branch"], -vectors[f"{source_name(pin)}#branch"], window,
                            point.vdd, self.thresholds, edge, arc.output_edge(edge), load,
                            self.setting.settled_pct / 100, name)

    def _arc_of(self, pin, state):
        for arc in self.arcs:
            if arc.pin == pin and state in arc.states:
                return arc
        raise LogicError(f"{pin} with {state} sensitises no arc of {self.cell}")

    # ------------------------------------------------------------------------
    # Leakage
    # ------------------------------------------------------------------------

    def leakage(self, point, state, expected):
        """Supply current of one input vector at the operating point; expected
        is the output level that the function gives."""
        commands = [f"alter vpwr dc = {number(point.vdd)}", f"alter cload = {number(LEAKAGE_LOAD_F)}"]
        for name, level in state:
            commands += level_commands(name, level, point.vdd)
        commands += [option_command(self.config, point.temp), f"option {LEAKAGE_OPTIONS}", "op",
                     f"option {self.config.option_line()} {DEFAULT_ITERATIONS}"]

        def compute():
            self._run(commands, point)
            vectors = self.session.vectors(["vpwr#branch", f"v({OUTPUT_PIN.lower()})"])
            output = float(vectors[f"v({OUTPUT_PIN.lower()})"][0])
            rail = point.vdd if expected else 0.0
            if not abs(output - rail) <= RAIL_MARGIN * point.vdd:
                raise waveform.MeasureError(f"{self.cell} at {state_condition(state)}: output at {output:.4g} V, "
                                            f"not at its rail of {rail:g} V")
            current = -float(vectors["vpwr#branch"][0])
            if not np.isfinite(current) or current < 0:
                raise waveform.MeasureError(f"{self.cell} at {state_condition(state)}: supply current "
                                            f"{current!r} A is not a leakage")
            # An op that fails every stepping method ends in ngspice's transient
            # op, whose last point is not a DC solution; the figure is marked.
            fallback = any("Transient op started" in line for line in self.lines)
            return {"current": current, "power": current * point.vdd,
                    "solver": "transient op" if fallback else "dc"}

        return self._cached(commands, compute, LEAKAGE_FIELDS)
