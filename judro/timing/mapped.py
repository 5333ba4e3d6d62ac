# ----------------------------------------------------------------------------
# mapped.py  Mapped netlists, their logic, OpenSTA's path reports and the
#            sensitisation rule of a timed path
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from judro.core.deck import OUTPUT_PIN
from judro.liberty import arcs as arcs_module

class PathError(Exception):
    pass


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------
# Yosys's write_verilog -noattr: one module, port and wire declarations with
# optional ranges, cell instances with named single-bit connections and
# assign statements between bits or concatenations of bits.

WORD = re.compile(r"\s*(?:(/\*.*?\*/|//[^\n]*)|(\\\S+)|(\d+'[bhd][0-9a-fA-F]+)|([A-Za-z_][\w$]*)|(\d+)|([()\[\]{},;:.=]))",
                  re.DOTALL)

CONSTANTS = {"0": "1'b0", "1": "1'b1"}


@dataclass
class Instance:
    kind: str
    name: str
    pins: dict


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list
    alias: dict = field(default_factory=dict)

    def net(self, bit):
        """The net that a bit belongs to after the assigns."""
        seen = set()
        while bit in self.alias:
            if bit in seen:
                raise PathError(f"assigns of {bit} form a loop")
            seen.add(bit)
            bit = self.alias[bit]
        return bit


def _words(text):
    words, position = [], 0
    while True:
        match = WORD.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if rest:
                line = text.count("\n", 0, position) + 1
                raise PathError(f"netlist line {line}: cannot read '{rest[:40]}'")
            return words
        comment, escaped, constant, name, digits, mark = match.groups()
        if escaped:
            words.append(("name", escaped))
        elif constant:
            words.append(("const", constant))
        elif name:
            words.append(("name", name))
        elif digits:
            words.append(("int", digits))
        elif mark:
            words.append(("mark", mark))
        position = match.end()


def _constant(text):
    base, digits = text.split("'")[1][0], text.split("'")[1][1:]
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(text.split("'")[0])
    if width != 1 or value > 1:
        raise PathError(f"constant {text} is not one bit")
    return CONSTANTS[str(value)]


def read_netlist(path):
    """The cells, ports and assigns of a mapped netlist."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"mapped netlist {path} not found")
    words = _words(path.read_text())
    index = 0

    def peek():
        return words[index] if index < len(words) else (None, None)

    def take(kind=None, value=None):
        nonlocal index
        word = peek()
        if word == (None, None) or (kind and word[0] != kind) or (value and word[1] != value):
            raise PathError(f"{path.name}: expected {value or kind}, found {word[1] or 'the end'}")
        index += 1
        return word[1]

    ranges = {}

    def bits_of(name):
        if name not in ranges:
            raise PathError(f"{path.name}: {name} is not declared")
        first, last = ranges[name]
        if first is None:
            return [name]
        step = -1 if first > last else 1
        return [f"{name}[{k}]" for k in range(first, last + step, step)]

    def reference():
        """The bits of one expression, most significant first."""
        kind, value = peek()
        if kind == "const":
            take()
            return [_constant(value)]
        if (kind, value) == ("mark", "{"):
            take()
            found = reference()
            while peek() == ("mark", ","):
                take()
                found += reference()
            take("mark", "}")
            return found
        name = take("name")
        if peek() == ("mark", "["):
            take()
            bit = int(take("int"))
            take("mark", "]")
            first, last = ranges.get(name, (None, None))
            if first is None or not min(first, last) <= bit <= max(first, last):
                raise PathError(f"{path.name}: {name}[{bit}] lies outside its declaration")
            return [f"{name}[{bit}]"]
        return bits_of(name)

    take("name", "module")
    top = take("name")
    take("mark", "(")
    while peek() != ("mark", ")"):
        take()
    take("mark", ")")
    take("mark", ";")

    inputs, outputs, instances, alias = [], [], [], {}
    while peek() != ("name", "endmodule"):
        keyword = take("name")
        if keyword in ("input", "output", "wire"):
            first = last = None
            if peek() == ("mark", "["):
                take()
                first = int(take("int"))
                take("mark", ":")
                last = int(take("int"))
                take("mark", "]")
            name = take("name")
            take("mark", ";")
            if name in ranges and ranges[name] != (first, last):
                raise PathError(f"{path.name}: {name} is declared twice with other ranges")
            ranges[name] = (first, last)
            if keyword == "input":
                inputs += bits_of(name)
            elif keyword == "output":
                outputs += bits_of(name)
        elif keyword == "assign":
            left = reference()
            take("mark", "=")
            right = reference()
            take("mark", ";")
            if len(left) != len(right):
                raise PathError(f"{path.name}: assign of {len(right)} bits to {len(left)}")
            for target, source in zip(left, right):
                if target in alias or target in CONSTANTS.values():
                    raise PathError(f"{path.name}: {target} is assigned twice")
                alias[target] = source
        else:
            name = take("name")
            take("mark", "(")
            pins = {}
            while peek() != ("mark", ")"):
                take("mark", ".")
                pin = take("name")
                take("mark", "(")
                bits = reference()
                take("mark", ")")
                if len(bits) != 1:
                    raise PathError(f"{path.name}: {name}.{pin} connects {len(bits)} bits")
                pins[pin] = bits[0]
                if peek() == ("mark", ","):
                    take()
            take("mark", ")")
            take("mark", ";")
            instances.append(Instance(keyword, name, pins))
    take("name", "endmodule")
    if index != len(words):
        raise PathError(f"{path.name}: text after endmodule")
    if not instances:
        raise PathError(f"{path.name}: no cell instance")
    netlist = Netlist(top, inputs, outputs, instances, alias)
    for instance in instances:
        instance.pins = {pin: netlist.net(bit) for pin, bit in instance.pins.items()}
    return netlist


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

class Logic:
    """Levels of every net of a mapped netlist from the cells' functions."""

    def __init__(self, netlist, functions):
        self.netlist = netlist
        self.trees = {}
        self.driver = {}
        for instance in netlist.instances:
            if instance.kind not in functions:
                raise PathError(f"{instance.name}: cell {instance.kind} has no function")
            if instance.kind not in self.trees:
                self.trees[instance.kind] = arcs_module.parse_function(functions[instance.kind])
            if OUTPUT_PIN not in instance.pins:
                raise PathError(f"{instance.name}: output {OUTPUT_PIN} is not connected")
            net = instance.pins[OUTPUT_PIN]
            if net in self.driver or net in self.inputs or net in CONSTANTS.values():
                raise PathError(f"net {net} has more than one driver")
            self.driver[net] = instance

    @property
    def inputs(self):
        return {self.netlist.net(bit) for bit in self.netlist.inputs}

    def levels(self, vector):
        """Level of every driven net for one level per input bit."""
        values = {CONSTANTS["0"]: 0, CONSTANTS["1"]: 1}
        for bit in self.netlist.inputs:
            values[self.netlist.net(bit)] = int(vector[bit])

        def level(net, stack=()):
            if net in values:
                return values[net]
            if net in stack:
                raise PathError(f"net {net} lies on a combinational loop")
            instance = self.driver.get(net)
            if instance is None:
                raise PathError(f"net {net} has no driver")
            pins = {pin: level(other, stack + (net,)) for pin, other in instance.pins.items()
                    if pin != OUTPUT_PIN}
            try:
                values[net] = arcs_module.evaluate(self.trees[instance.kind], pins)
            except arcs_module.LogicError as error:
                raise PathError(f"{instance.name}: {error}") from None
            return values[net]

        for instance in self.netlist.instances:
            level(instance.pins[OUTPUT_PIN])
        for bit in self.netlist.outputs:
            level(self.netlist.net(bit))
        return values


# ----------------------------------------------------------------------------
# OpenSTA path report
# ----------------------------------------------------------------------------

PIN_LINE = re.compile(r"^\s*(?:(-?\d+\.\d+)\s+)?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+"
                      r"(\S+)\s+\(([\w$]+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
OTHER = re.compile(r"^\s*(?:-?\d+\.\d+\s+)*[\^v]?\s*(clock \S+ \((?:rise|fall) edge\)|clock network delay \(ideal\)"
                   r"|input external delay)\s*$")
EDGE = {"^": "rise", "v": "fall"}


@dataclass(frozen=True)
class Step:
    instance: str
    cell: str
    input_pin: str
    input_edge: str
    output_pin: str
    output_edge: str
    delay: float
    slew: float
    load: float


@dataclass(frozen=True)
class TimedPath:
    start: str
    start_edge: str
    end: str
    end_edge: str
    steps: tuple
    arrival: float


def read_path(text):
    """The worst path of a report_checks -format full_clock_expanded report
    with -fields {slew cap input_pins}, in ns and fF."""
    if not text or not text.strip():
        raise PathError("the path report is empty")
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.split()[:4] == ["Cap", "Slew", "Delay", "Time"]]
    if not header:
        raise PathError("the path report has no path table")
    rows, arrival = [], None
    for line in lines[header[0] + 2:]:
        if not line.strip():
            continue
        found = ARRIVAL.match(line)
        if found:
            arrival = float(found.group(1))
            break
        found = PIN_LINE.match(line)
        if found:
            cap, slew, delay, time, edge, pin, kind = found.groups()
            rows.append({"cap": float(cap) if cap else None, "slew": float(slew), "delay": float(delay),
                         "time": float(time), "edge": EDGE[edge], "pin": pin, "kind": kind})
        elif not OTHER.match(line):
            raise PathError(f"path report line not understood: '{line.strip()}'")
    if arrival is None:
        raise PathError("the path report has no data arrival time")
    if len(rows) < 4 or rows[0]["kind"] != "in" or rows[-1]["kind"] != "out":
        raise PathError("the path does not run from an input port through a cell to an output port")
    cells = rows[1:-1]
    if len(cells) % 2:
        raise PathError("the path's cell pins do not pair up")
    steps = []
    for into, out in zip(cells[::2], cells[1::2]):
        instance, _, input_pin = into["pin"].rpartition("/")
        other, _, output_pin = out["pin"].rpartition("/")
        if not instance or instance != other or into["kind"] != out["kind"]:
            raise PathError(f"path pins {into['pin']} and {out['pin']} are not one cell's")
        steps.append(Step(instance, into["kind"], input_pin, into["edge"], output_pin, out["edge"],
                          out["delay"], into["slew"], out["cap"]))
    if abs(rows[-1]["time"] - arrival) > 1e-3:
        raise PathError(f"the end pin's time {rows[-1]['time']} is not the arrival {arrival}")
    return TimedPath(rows[0]["pin"], rows[0]["edge"], rows[-1]["pin"], rows[-1]["edge"], tuple(steps), arrival)


def read_paths(text):
    """Every path of a report_checks report of many paths, in the report's
    order, each read as read_path reads one."""
    if not text or not text.strip():
        raise PathError("the path report is empty")
    starts = [match.start() for match in re.finditer(r"^Startpoint: ", text, re.MULTILINE)]
    if not starts:
        raise PathError("the path report names no startpoint")
    found = []
    for k, (start, end) in enumerate(zip(starts, starts[1:] + [len(text)])):
        try:
            found.append(read_path(text[start:end]))
        except PathError as error:
            raise PathError(f"path {k + 1} of the report: {error}") from None
    return found


# ----------------------------------------------------------------------------
# Sensitisation
# ----------------------------------------------------------------------------

def path_nets(netlist, path):
    """Nets along the path: the start's, then each cell's output."""
    by_name = {instance.name: instance for instance in netlist.instances}
    nets = [netlist.net(path.start)]
    for step in path.steps:
        instance = by_name.get(step.instance)
        if instance is None or instance.kind != step.cell:
            raise PathError(f"path cell {step.instance} ({step.cell}) is not in the netlist")
        if instance.pins.get(step.input_pin) != nets[-1]:
            raise PathError(f"{step.instance}/{step.input_pin} is not on the path's previous net")
        nets.append(instance.pins[step.output_pin])
    if nets[-1] != netlist.net(path.end):
        raise PathError(f"the path ends on {nets[-1]}, not on the output {path.end}")
    return nets


def side_pins(instance, step):
    """The side inputs of a path cell, pin to net, in pin order."""
    return {pin: net for pin, net in sorted(instance.pins.items()) if pin not in (step.input_pin, step.output_pin)}


def edge_levels(logic, path, vector):
    """Levels of every net before and after the start's edge, the other
    inputs at the vector."""
    return (logic.levels(dict(vector, **{path.start: int(path.start_edge == "fall")})),
            logic.levels(dict(vector, **{path.start: int(path.start_edge == "rise")})))


def blocked(logic, path, vector, still=False):
    """None when the vector, with the start toggled as the path says, ends
    every path net at the edge that the report gives and every side input of
    a path cell at a level under which the cell's output follows its path
    input; with still, every side input also holds one level. Else the
    reason. A side input on its cell's path input net is refused, since it
    cannot settle before that input switches."""
    netlist = logic.netlist
    before, after = edge_levels(logic, path, vector)
    by_name = {instance.name: instance for instance in netlist.instances}
    nets = path_nets(netlist, path)
    for step, into, net in zip(path.steps, nets, nets[1:]):
        instance = by_name[step.instance]
        sides = side_pins(instance, step)
        for pin, side in sides.items():
            if side == into:
                return f"side input {step.instance}/{pin} shares the net of {step.input_pin}"
            if still and before[side] != after[side]:
                return f"side input {step.instance}/{pin} moves with the start"
        want = (0, 1) if step.output_edge == "rise" else (1, 0)
        if (before[net], after[net]) != want:
            return (f"{step.instance}/{step.output_pin} goes {before[net]} -> {after[net]}, "
                    f"not {want[0]} -> {want[1]}")
        tree = logic.trees[instance.kind]
        levels = {pin: after[side] for pin, side in sides.items()}
        try:
            follows = (arcs_module.evaluate(tree, dict(levels, **{step.input_pin: 0})) !=
                       arcs_module.evaluate(tree, dict(levels, **{step.input_pin: 1})))
        except arcs_module.LogicError as error:
            raise PathError(f"{step.instance}: {error}") from None
        if not follows:
            return (f"side inputs of {step.instance} end at levels under which {step.output_pin} "
                    f"does not follow {step.input_pin}")
    return None
