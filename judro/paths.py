# ----------------------------------------------------------------------------
# paths.py  Timed paths of mapped designs against transistor-level runs
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from judro import arcs as arcs_module
from judro import kit, waveform
from judro.bench import DeckBench
from judro.files import fill_template
from judro.rings import GROUND_PINS, OUTPUT_PIN, SUPPLY_PINS, BenchError, Netlists, Point, number, option_command
from judro.session import Session

TEMPLATE = "decks/path.spice"

# Flat time before the start input's edge
START_S = 50e-12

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


# ----------------------------------------------------------------------------
# Path-based retiming
# ----------------------------------------------------------------------------
# OpenSTA merges at every pin the worst slew over all arcs into it, so a path
# through one input of a cell inherits the slower slew of its other inputs.
# The script holds the other inputs at the vector's levels, disables the
# side arcs of every cell on the path and names each pin with its edge, so
# OpenSTA times the one path with the slews that this path makes.

def _through(edge):
    return "-rise_through" if edge == "rise" else "-fall_through"


def path_script(netlist, path, vector):
    """Tcl that reports the path alone, under the vector, with its own slews."""
    by_name = {instance.name: instance for instance in netlist.instances}
    lines = [f"set_case_analysis {vector[bit]} [get_ports {{{bit}}}]" for bit in netlist.inputs if bit in vector]
    for step in path.steps:
        for pin in side_pins(by_name[step.instance], step):
            lines.append(f"set_disable_timing -from {pin} -to {step.output_pin} [get_cells {{{step.instance}}}]")
    report = [f"report_checks -path_delay max -{path.start_edge}_from [get_ports {{{path.start}}}]"]
    report += [f"    {_through(step.output_edge)} [get_pins {{{step.instance}/{step.output_pin}}}]"
               for step in path.steps]
    report += [f"    -{path.end_edge}_to [get_ports {{{path.end}}}]",
               "    -format full_clock_expanded -fields {slew cap input_pins} -digits 4"]
    return "\n".join(lines + [" \\\n".join(report)]) + "\n"


def same_path(first, second):
    """None when two reports name the same pins with the same edges; else
    the first difference."""
    if (first.start, first.start_edge, first.end, first.end_edge) != \
            (second.start, second.start_edge, second.end, second.end_edge):
        return f"{second.start} {second.start_edge} -> {second.end} {second.end_edge} is not the path's ends"
    if len(first.steps) != len(second.steps):
        return f"{len(second.steps)} cells, not {len(first.steps)}"
    for one, other in zip(first.steps, second.steps):
        keys = ("instance", "input_pin", "input_edge", "output_pin", "output_edge")
        if any(getattr(one, key) != getattr(other, key) for key in keys):
            def arc(step):
                return (f"{step.instance}/{step.input_pin} {step.input_edge} -> "
                        f"{step.instance}/{step.output_pin} {step.output_edge}")
            return f"{arc(other)} in place of {arc(one)}"
    return None


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def node_names(netlist):
    """SPICE node of every net: inputs and outputs by position, the rest by
    order of first use."""
    nodes = {CONSTANTS["0"]: "0", CONSTANTS["1"]: "vpwr"}
    for k, bit in enumerate(netlist.inputs):
        nodes.setdefault(netlist.net(bit), f"in{k}")
    for k, bit in enumerate(netlist.outputs):
        nodes.setdefault(netlist.net(bit), f"out{k}")
    for instance in netlist.instances:
        for net in instance.pins.values():
            nodes.setdefault(net, f"n{len(nodes)}")
    return nodes


def source_name(netlist, bit):
    return f"vin{netlist.inputs.index(bit)}"


def build_deck(root, netlist, ports, netlists, models, vdd, load):
    """The deck of a mapped netlist with every cell as its extracted
    subcircuit; ports maps a cell to its subcircuit's port order."""
    nodes = node_names(netlist)
    sources = [f"{source_name(netlist, bit):7} {nodes[netlist.net(bit)]:6} 0  dc 0 pulse(0 {number(vdd)} 1 1n 1n 1 2)"
               for bit in netlist.inputs]
    loads = [f"cload{k:<3} {nodes[netlist.net(bit)]:6} 0  {number(load)}" for k, bit in enumerate(netlist.outputs)]
    lines = []
    for instance in netlist.instances:
        if instance.kind not in ports:
            raise PathError(f"{instance.name}: no netlist holds {instance.kind}")
        connected = []
        for port in ports[instance.kind]:
            if port in SUPPLY_PINS:
                connected.append("vpwr")
            elif port in GROUND_PINS:
                connected.append("0")
            elif port in instance.pins:
                connected.append(nodes[instance.pins[port]])
            else:
                raise PathError(f"{instance.name}: port {port} of {instance.kind} is not connected")
        unknown = set(instance.pins) - set(ports[instance.kind])
        if unknown:
            raise PathError(f"{instance.name}: {instance.kind} has no port {sorted(unknown)}")
        lines.append(f"x{instance.name.strip(chr(92)).replace('.', '_')} {' '.join(connected)} {instance.kind}")
    return fill_template(Path(root) / TEMPLATE, top=netlist.top, models=models,
                         netlists="\n".join(f'.include "{path}"' for path in netlists),
                         vdd=number(vdd), inputs="\n".join(sources), cells="\n".join(lines),
                         loads="\n".join(loads))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

class Refused(waveform.MeasureError):
    """The run shows that the vector does not sensitise the path as one
    event: a path net glitches or a side input settles too late."""


def path_arrival(time, start_wave, net_waves, vdd, start_edge, edges, names, sides=()):
    """Arrival at the last net from the start's 50% crossing. Every path net
    must cross 50% once, the way edges gives, and never back; sides holds
    (k, wave, name) of each side input of the k-th path cell, and a side
    input that crosses must do so, every time, before that cell's path input
    (net k, the start for k = 0). Times are from the start's crossing."""
    level = 0.5 * vdd

    def both(wave, name):
        rises = waveform.crossings(time, wave, level, "rise", name)
        falls = waveform.crossings(time, wave, level, "fall", name)
        return rises, falls

    def once(wave, edge, name):
        rises, falls = both(wave, name)
        found, back = (rises, falls) if edge == "rise" else (falls, rises)
        if len(found) == 0 and len(back) == 0:
            raise waveform.ShortRun(f"{name} does not toggle")
        if len(found) == 0:
            raise waveform.MeasureError(f"{name} crosses 50% {len(back)} times the other way and never on "
                                        f"its {edge}")
        if len(found) != 1 or len(back) != 0:
            raise Refused(f"{name} crosses 50% {len(found)} times on its {edge} and {len(back)} times back")
        return float(found[0])

    began = once(start_wave, start_edge, names[0])
    times = [once(wave, edge, name) for wave, edge, name in zip(net_waves, edges, names[1:])]
    if any(later < earlier for earlier, later in zip([began] + times, times)):
        raise Refused("a path net switches before the net that drives it")
    inputs = [began] + times
    for k, wave, name in sides:
        if not 0 <= k < len(net_waves):
            raise waveform.MeasureError(f"side input {name} names path cell {k}, of {len(net_waves)}")
        rises, falls = both(wave, name)
        crossed = sorted(list(rises) + list(falls))
        if crossed and crossed[-1] >= inputs[k]:
            raise Refused(f"side input {name} crosses 50% at {(crossed[-1] - began) * 1e12:.1f} ps, not before "
                          f"its cell's path input at {(inputs[k] - began) * 1e12:.1f} ps")
    return times[-1] - began, [moment - began for moment in times]


# Fields of a whole cache entry: a timed path or a refusal
PATH_FIELDS = (("arrival", "times", "runs", "settle"), ("refused", "runs", "settle"))


class PathBench(DeckBench):
    """The deck of one mapped netlist and model section, in one session."""

    def __init__(self, config, netlist, netlists, models, folder, cache, thresholds, vdd=1.8,
                 session_factory=Session, version=None):
        # Every path net is timed at half the supply
        levels = (thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall)
        if any(abs(level - 0.5) > 1e-9 for level in levels):
            raise PathError(f"delay thresholds {levels} are not the 50% at which path nets are timed")
        self.netlist = netlist
        self.setting = config.paths
        self.thresholds = thresholds
        try:
            texts = Netlists(netlists)
        except BenchError as error:
            raise PathError(str(error)) from None
        ports = {}
        for kind in {instance.kind for instance in netlist.instances}:
            if kind not in texts:
                raise PathError(f"no netlist holds {kind}")
            ports[kind] = arcs_module.cell_ports(texts[kind], kind)
        self.nodes = node_names(netlist)
        deck = build_deck(config.root, netlist, ports, texts.paths, models, vdd, self.setting.output_load_f)
        save = "save " + " ".join(sorted(f"v({node})" for node in set(self.nodes.values()) if node != "0"))
        super().__init__(config, folder, cache, "path.spice", deck, save, "paths.py", session_factory, version)

    def _commands(self, point, path, vector, settle):
        vdd = point.vdd
        ramp = self.thresholds.ramp(self.setting.input_transition_s, path.start_edge)
        commands = [f"alter vpwr dc = {number(vdd)}"]
        for bit in self.netlist.inputs:
            source = source_name(self.netlist, bit)
            if bit == path.start:
                low, high = (0.0, vdd) if path.start_edge == "rise" else (vdd, 0.0)
                commands += [f"alter {source} dc = {number(low)}",
                             f"alter @{source}[pulse] = [ {number(low)} {number(high)} {number(START_S)} "
                             f"{number(ramp)} {number(ramp)} 1 2 ]"]
            else:
                level = number(vdd if vector[bit] else 0.0)
                commands += [f"alter {source} dc = {level}",
                             f"alter @{source}[pulse] = [ {level} {level} 1 1e-09 1e-09 1 2 ]"]
        step = self.setting.step_s
        stop = START_S + ramp + settle
        commands += [option_command(self.config, point.temp), f"tran {number(step)} {number(stop)} 0 {number(step)}"]
        return commands

    def sides(self, path):
        """(k, net, name) of every side input of the k-th path cell that is
        not tied to a supply."""
        by_name = {instance.name: instance for instance in self.netlist.instances}
        found = []
        for k, step in enumerate(path.steps):
            for pin, net in side_pins(by_name[step.instance], step).items():
                if net not in CONSTANTS.values():
                    found.append((k, net, f"{step.instance}/{pin} ({self.nodes[net]})"))
        return found

    def measure(self, point, path, vector):
        """Arrival of the path's end after the start's edge, with every path
        net's own arrival; Refused when the run shows that the vector does
        not sensitise the path as one event."""
        nets = path_nets(self.netlist, path)
        sides = self.sides(path)
        settle = self.setting.settle_per_arrival * path.arrival * 1e-9
        first = self._commands(point, path, vector, settle)

        def compute():
            nonlocal settle
            names = [self.nodes[net] for net in nets]
            edges = [step.output_edge for step in path.steps]
            saved = sorted({f"v({name})" for name in names} | {f"v({self.nodes[net]})" for _, net, _ in sides})
            for attempt in range(self.setting.settle_doublings + 1):
                self._run(self._commands(point, path, vector, settle), point)
                vectors = self.session.vectors(["time"] + saved)
                try:
                    arrival, times = path_arrival(vectors["time"], vectors[f"v({names[0]})"],
                                                  [vectors[f"v({name})"] for name in names[1:]],
                                                  point.vdd, path.start_edge, edges,
                                                  [f"{path.start} ({names[0]})"] +
                                                  [f"{step.instance}/{step.output_pin} ({name})"
                                                   for step, name in zip(path.steps, names[1:])],
                                                  [(k, vectors[f"v({self.nodes[net]})"], name)
                                                   for k, net, name in sides])
                    return {"arrival": arrival, "times": times, "runs": attempt + 1, "settle": settle}
                except Refused as error:
                    return {"refused": str(error), "runs": attempt + 1, "settle": settle}
                except waveform.ShortRun as error:
                    reason = str(error)
                settle *= 2
            raise waveform.MeasureError(f"{reason} after {self.setting.settle_doublings} doublings "
                                        f"(log: {self.session.log_path})")

        found = self._cached(first, compute, PATH_FIELDS)
        if "refused" in found:
            raise Refused(found["refused"])
        return found


# ----------------------------------------------------------------------------
# One design at the corners of [paths]
# ----------------------------------------------------------------------------

def functions_of(library, netlist):
    """Liberty function of every cell kind of the netlist."""
    from judro import liberty as liberty_module

    return {kind: liberty_module.kit_function(library, kind)
            for kind in sorted({instance.kind for instance in netlist.instances})}


def time_design(bench, netlist, point, item, setting, progress=None):
    """The longest sensitised path of one design at one corner: each
    candidate of the search is retimed in OpenSTA under its vector and run in
    ngspice, until one is not refused."""
    from judro import sta
    from judro import vectors

    folder = Path(item["folder"])
    logic = Logic(netlist, functions_of(item["library"], netlist))
    search = vectors.Search(logic, item["paths"], setting.path_count, setting.solver_calls,
                            setting.vectors_per_path, folder / "sat")
    tried = 0
    for candidate in search:
        tried += 1
        path, vector = candidate.path, candidate.vector
        script = folder / f"{netlist.top}_path{tried}.tcl"
        script.write_text(path_script(netlist, path, vector))
        retimed = sta.report_paths(item["mapped"], netlist.top, item["library"], folder, setting.input_transition_s,
                                   setting.output_load_f, script=script, name=f"path{tried}")
        own = read_path(retimed.text)
        differs = same_path(path, own)
        if differs:
            search.refuse(f"retimed under its vector, OpenSTA times another path: {differs}")
            continue
        try:
            found = bench.measure(point, path, vector)
        except Refused as error:
            search.refuse(str(error))
            if progress is not None:
                progress.put({"line": f"{netlist.top} {item['corner']}: path {candidate.rank} refused: {error}"})
            continue
        return dict(found, rank=candidate.rank, path=path, own=own, vector=vector, still=candidate.still,
                    switching=list(candidate.switching), solver_calls=search.tally.calls,
                    refusals=[{"rank": rank, "reason": reason} for rank, _, reason in search.tally.refusals],
                    longest_ps=item["paths"][0].arrival * 1e3)
    raise PathError(f"{search.reason}" + (f"; last refusal: {search.tally.refusals[-1][2]}"
                                          if search.tally.refusals else ""))


def path_task(root, netlist_path, section, thresholds, runs, models=None, folder=None, cache=None,
              netlists=None, progress=None):
    """Time the longest sensitised path of one mapped netlist at the corners
    of one model section, in this process's own session. runs holds one item
    of prepare() for each corner, and netlists maps a cell to a netlist used
    in place of the committed one."""
    from judro import config as config_module
    from judro.cache import Cache

    config = config_module.load(root)
    netlist = read_netlist(netlist_path)
    kinds = sorted({instance.kind for instance in netlist.instances})
    files = [Path((netlists or {}).get(kind) or config.root / "netlists" / "extracted" / f"{kind}.spice")
             for kind in kinds]
    folder = Path(folder) if folder else config.root / "build" / "runs" / f"path-{netlist.top}-{section}"
    cache = Cache(Path(cache) if cache else config.root / "build" / "cache")
    results = []
    bench = None
    for item in runs:
        corner = config.corner(item["corner"])
        try:
            if bench is None:
                bench = PathBench(config, netlist, files, models or kit.models_line(config, section), folder, cache,
                                  thresholds, vdd=corner.vdd)
            found = time_design(bench, netlist, Point(corner.vdd, corner.temp), item, config.paths, progress)
        except Exception as error:
            found = {"failed": f"{type(error).__name__}: {error}"}
        found["corner"] = item["corner"]
        results.append(found)
        if progress is not None:
            progress.put({"line": f"{netlist.top} {item['corner']}: " + (
                found.get("failed") or f"path {found['rank']}, SPICE arrival {found['arrival'] * 1e12:.1f} ps, "
                                       f"{found['solver_calls']} solver calls")})
    return results


def prepare(config, design, corner, library, folder):
    """Map one design onto one corner's library, list OpenSTA's longest
    paths and write its SDF, read the SDF back and hold one IOPATH to the
    tables."""
    from judro import liberty as liberty_module
    from judro import sdf as sdf_module
    from judro import sta

    setting = config.paths
    folder = Path(folder).resolve()
    mapped = sta.map_design(config.root / "designs" / f"{design}.v", design, library, folder)
    sdf_path = folder / f"{design}.sdf"
    report = sta.report_paths(mapped.netlist, design, library, folder, setting.input_transition_s,
                              setting.output_load_f, sdf=sdf_path, count=setting.path_count)
    arcs_annotated = sta.read_back_sdf(mapped.netlist, design, library, sdf_path, folder)

    netlist = read_netlist(mapped.netlist)
    tables = sdf_module.Tables(library)
    lookup = sdf_module.check_iopath(netlist, tables, sdf_module.read_iopaths(sdf_path),
                                     setting.input_transition_s, setting.output_load_f)
    listed = read_paths(report.text)
    if abs(listed[0].arrival - report.arrival) > 1e-9:
        raise PathError(f"the first path listed arrives at {listed[0].arrival} ns, not the worst {report.arrival} ns")

    header = liberty_module.read_header(library)
    return {"corner": corner.name, "netlist": str(mapped.netlist), "mapped": str(mapped.netlist),
            "library": str(Path(library).resolve()), "folder": str(folder), "cells": dict(mapped.cells),
            "warnings": list(mapped.warnings), "paths": listed, "sdf": lookup, "sdf_arcs": arcs_annotated,
            "thresholds": header.thresholds()}
