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


def side_state_edges(root, folder, cell, corner, pin, slew, load, hold):
    """Both edges of every side state of one input of cell at one slew and
    load, from the arc deck on a cache of folder's own; the input rises,
    stays high for hold (doubled while the output has not settled) and
    falls."""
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
            edges = bench.edges(point, pin, state, slew, load, hold)
            found.append({"sense": arc.sense, "state": [list(item) for item in state],
                          "rise": edges["rise"], "fall": edges["fall"], "hold": edges["settle"]})
    return found
