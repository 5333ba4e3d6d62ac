# ----------------------------------------------------------------------------
# realmodels.py  Runs on the kit models, each in its own process
# ----------------------------------------------------------------------------
# A second deck loaded into one libngspice loads the models ever more slowly,
# so every test that needs the kit models runs here through runner.isolated.

from dataclasses import replace
from pathlib import Path

from judro.core import config as config_module
from judro.core.cache import Cache
from judro.core.deck import Point
from judro.core.kit import models_line
from judro.core.session import SimulationError
from judro.ring import charge, handcheck, rings

INV_4 = "sky130_fd_sc_hd__inv_4"
UNKNOWN_DEVICE = "m.xr10.x99.msky130_fd_pr__nfet_01v8"


def inv_4_ring(root, folder, vdd, temp):
    """The inv_4 ring at one tt point, its hand sum and a read of a device
    that does not exist."""
    config = config_module.load(root)
    folder = Path(folder)
    point = Point(vdd, temp)
    bench = rings.RingBench(config, INV_4, rings.netlist_paths(config, INV_4, {}),
                            models_line(config, "tt"), folder / "session", Cache(folder / "cache"),
                            vdd=vdd)
    result = bench.measure(point)
    hand = handcheck.hand_check(bench, point, result)
    try:
        handcheck.read_device(bench._session(), UNKNOWN_DEVICE)
        unknown = None
    except SimulationError as error:
        unknown = str(error)
    return {"result": result, "hand": hand, "deck": str(bench.deck), "unknown_device": unknown}


def nfet_charges(root, folder, vdd, temp, settings):
    """Cg of the pair's load nfet at tt for each (ramp, step) in settings."""
    config = config_module.load(root)
    bench = charge.ChargeBench(config, models_line(config, "tt"), folder, None, vdd=vdd)
    found = []
    for ramp, step in settings:
        bench.config = replace(config, pair=replace(config.pair, ramp_s=ramp, step_s=step))
        found.append(bench.measure(Point(vdd, temp))["cg_direct"])
    return found


def side_state_edges(root, folder, cell, corner, pin, slew, load, settle):
    """Both edges of every side state of one input of cell at one slew and
    load, as judro liberty runs them on the arc deck, on a cache of folder's
    own; settle is the first guess of the time after the ramp."""
    from judro.liberty import writer

    config = config_module.load(root)
    corner = config.corner(corner)
    library = config.library_of(cell)
    header = writer.read_header(library.header.path)
    function = writer.kit_function(library.header.path, cell)
    bench = writer.arc_bench(config, cell, corner, function, header, folder=Path(folder) / "session",
                             cache=Path(folder) / "cache")
    point = Point(corner.vdd, corner.temp)
    found = []
    for arc in bench.arcs:
        if arc.pin != pin:
            continue
        for state in arc.states:
            edges = bench.edges(point, pin, state, slew, load, settle)
            found.append({"sense": arc.sense, "state": [list(item) for item in state],
                          "rise": edges["rise"], "fall": edges["fall"]})
    return found


def settled_edges(root, folder, cell, corner, pin, sense, input_edge, slew, load, settle, step):
    """One edge of pin in every side state of its timing group of sense, each
    in a transient of its own that starts at the operating point with pin at
    the level that the edge leaves, on the arc deck without its cache."""
    from judro.core.deck import number, option_command
    from judro.liberty import arcs, writer

    config = config_module.load(root)
    corner = config.corner(corner)
    library = config.library_of(cell)
    header = writer.read_header(library.header.path)
    function = writer.kit_function(library.header.path, cell)
    bench = writer.arc_bench(config, cell, corner, function, header, folder=Path(folder) / "session",
                             cache=Path(folder) / "cache")
    point = Point(corner.vdd, corner.temp)
    thresholds = header.thresholds()
    ramp = thresholds.ramp(slew, input_edge)
    start, end = (0.0, corner.vdd) if input_edge == "rise" else (corner.vdd, 0.0)
    source = arcs.source_name(pin)
    stop = arcs.START_S + ramp + settle

    found = []
    for arc in bench.arcs:
        if arc.pin != pin or arc.sense != sense:
            continue
        for state in arc.states:
            commands = [f"alter vpwr dc = {number(corner.vdd)}", f"alter cload = {number(load)}"]
            for name, level in state:
                commands += arcs.level_commands(name, level, corner.vdd)
            commands += [f"alter {source} dc = {number(start)}",
                         f"alter @{source}[pulse] = [ {number(start)} {number(end)} {number(arcs.START_S)} "
                         f"{number(ramp)} {number(ramp)} 1 2 ]",
                         option_command(config, corner.temp),
                         f"tran {number(step)} {number(stop)} 0 {number(step)}"]
            bench._run(commands, point)
            vectors = bench.session.vectors(["time", f"v({pin.lower()})", "v(y)", "vpwr#branch", f"{source}#branch"])
            output_edge = arc.output_edge(input_edge)
            edge = arcs.edge_figures(vectors["time"], vectors[f"v({pin.lower()})"], vectors["v(y)"],
                                     -vectors["vpwr#branch"], -vectors[f"{source}#branch"], (arcs.START_S, stop),
                                     corner.vdd, thresholds, input_edge, output_edge, load,
                                     config.liberty.settled_pct / 100, f"{cell} {pin} {input_edge}")
            found.append({"state": [list(item) for item in state], "output_edge": output_edge, **edge})
    return found
