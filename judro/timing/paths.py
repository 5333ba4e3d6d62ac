# ----------------------------------------------------------------------------
# paths.py  Timed paths of mapped designs against transistor-level runs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from judro.core import kit, waveform
from judro.core.bench import DeckBench
from judro.core.deck import GROUND_PINS, SUPPLY_PINS, BenchError, Netlists, Point, number, option_command
from judro.core.files import fill_template, run_folder
from judro.core.session import Session
from judro.liberty import arcs as arcs_module
from judro.timing.mapped import CONSTANTS, Logic, PathError, path_nets, read_netlist, read_path, read_paths, side_pins

TEMPLATE = "decks/path.spice"

# Flat time before the start input's edge
START_S = 50e-12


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
    """The deck of one mapped netlist and model section, in one session.
    thresholds holds one library's thresholds, or those of each cell kind
    where the cells come from libraries of other thresholds."""

    def __init__(self, config, netlist, netlists, models, folder, cache, thresholds, vdd=1.8,
                 session_factory=Session, version=None):
        # Every path net is timed at half the supply
        by_kind = thresholds if isinstance(thresholds, dict) else {None: thresholds}
        for kind, found in by_kind.items():
            levels = (found.input_rise, found.input_fall, found.output_rise, found.output_fall)
            if any(abs(level - 0.5) > 1e-9 for level in levels):
                raise PathError(f"delay thresholds {levels}" + (f" of {kind}" if kind else "") +
                                " are not the 50% at which path nets are timed")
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
        super().__init__(config, folder, cache, "path.spice", deck, save, __file__, session_factory, version)

    def start_thresholds(self, path):
        """Thresholds of the first path cell's library, whose table OpenSTA
        reads at the port's transition."""
        if not isinstance(self.thresholds, dict):
            return self.thresholds
        kind = path.steps[0].cell
        if kind not in self.thresholds:
            raise PathError(f"no thresholds of {kind}, the first cell of the path")
        return self.thresholds[kind]

    def _commands(self, point, path, vector, settle):
        vdd = point.vdd
        ramp = self.start_thresholds(path).ramp(self.setting.input_transition_s, path.start_edge)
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

def functions_of(libraries, netlist):
    """Liberty function of every cell kind of the netlist, each read from the
    one library that holds it."""
    from judro.liberty import writer as liberty_module
    from judro.timing import sta

    found = sta.owners(sorted({instance.kind for instance in netlist.instances}), libraries)
    return {kind: liberty_module.kit_function(path, kind) for kind, path in found.items()}


def thresholds_of(libraries, netlist):
    """Header thresholds shared by every library; where the libraries that
    the netlist's cells come from differ, those of each cell kind."""
    from judro.liberty import writer as liberty_module
    from judro.timing import sta

    found = sta.owners(sorted({instance.kind for instance in netlist.instances}), libraries)
    headers = {path: liberty_module.read_header(path).thresholds() for path in sta.library_list(libraries)}
    if len(set(headers.values())) == 1:
        return next(iter(headers.values()))
    return {kind: headers[path] for kind, path in found.items()}


def time_design(bench, netlist, point, item, setting, progress=None):
    """The longest sensitised path of one design at one corner: each
    candidate of the search is retimed in OpenSTA under its vector and run in
    ngspice, until one is not refused."""
    from judro.timing import sta, vectors

    folder = Path(item["folder"])
    logic = Logic(netlist, functions_of(item["libraries"], netlist))
    search = vectors.Search(logic, item["paths"], setting.path_count, setting.solver_calls,
                            setting.vectors_per_path, folder / "sat")
    tried = 0
    for candidate in search:
        tried += 1
        path, vector = candidate.path, candidate.vector
        script = folder / f"{netlist.top}_path{tried}.tcl"
        script.write_text(path_script(netlist, path, vector))
        retimed = sta.report_paths(item["mapped"], netlist.top, item["libraries"], folder, setting.input_transition_s,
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
    from judro.core import config as config_module
    from judro.core.cache import Cache

    config = config_module.load(root)
    netlist = read_netlist(netlist_path)
    kinds = sorted({instance.kind for instance in netlist.instances})
    files = [Path((netlists or {}).get(kind) or config.root / "netlists" / "extracted" / f"{kind}.spice")
             for kind in kinds]
    folder = Path(folder) if folder else run_folder(config.root, f"path-{netlist.top}-{section}")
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


def prepare(config, design, corner, libraries, folder):
    """Map one design onto one corner's libraries, one or more, list
    OpenSTA's longest paths and write its SDF, read the SDF back and hold one
    IOPATH to the tables."""
    from judro.timing import sdf as sdf_module
    from judro.timing import sta

    setting = config.paths
    folder = Path(folder).resolve()
    libraries = [Path(path).resolve() for path in sta.library_list(libraries)]
    mapped = sta.map_design(config.root / "designs" / f"{design}.v", design, libraries, folder)
    sdf_path = folder / f"{design}.sdf"
    report = sta.report_paths(mapped.netlist, design, libraries, folder, setting.input_transition_s,
                              setting.output_load_f, sdf=sdf_path, count=setting.path_count)
    arcs_annotated = sta.read_back_sdf(mapped.netlist, design, libraries, sdf_path, folder)

    netlist = read_netlist(mapped.netlist)
    tables = sdf_module.LibraryTables(libraries)
    lookup = sdf_module.check_iopath(netlist, tables, sdf_module.read_iopaths(sdf_path),
                                     setting.input_transition_s, setting.output_load_f)
    listed = read_paths(report.text)
    if abs(listed[0].arrival - report.arrival) > 1e-9:
        raise PathError(f"the first path listed arrives at {listed[0].arrival} ns, not the worst {report.arrival} ns")

    return {"corner": corner.name, "netlist": str(mapped.netlist), "mapped": str(mapped.netlist),
            "libraries": [str(path) for path in libraries], "folder": str(folder), "cells": dict(mapped.cells),
            "warnings": list(mapped.warnings), "paths": listed, "sdf": lookup, "sdf_arcs": arcs_annotated,
            "thresholds": thresholds_of(libraries, netlist)}
