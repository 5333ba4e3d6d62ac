# ----------------------------------------------------------------------------
# test_side_states.py  Transitions of an input with near-tied side states
# ----------------------------------------------------------------------------
# o21ai_2's B1 has three side states whose rising output delays lie within a
# picosecond of one another, while with A1 high and A2 low the inner node of
# the pull-up stack hangs on Y and the edge ends with a slower tail. The
# written rise_transition of B1 is held here against runs of every state on
# the arc deck, each edge from the operating point. A run at the
# specification's bound of 5% or 2 ps does not tell apart states whose delays
# lie that close, so the table is judged against the largest transition of
# every state whose delay lies within 5% or 2 ps of the largest delay, and its
# delay against the largest delay.

from pathlib import Path

import pytest

import realmodels
from judro.core import runner
from judro.liberty.tables import Tables
from judro.liberty.writer import Table

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "liberty"

# First guess of the time the output needs after the ramp
SETTLE_S = 2e-9

# Bound of the specification against direct runs: 5% or 2 ps
SHARE, FLOOR_S = 0.05, 2e-12

# (library, corner, slew, load): grid points and log midpoints of the tables
CASES = [("sky130_fd_sc_hdll", "tt_025C_1v50", 1.5e-9, 0.5e-15),
         ("sky130_fd_sc_hdll", "tt_025C_1v80", 10e-12, 9.754e-15),
         ("sky130_fd_sc_hd", "tt_025C_1v50", 14.3e-12, 0.723e-15),
         ("sky130_fd_sc_hdll", "ss_n40C_1v44", 10e-12, 0.5e-15)]


def held_inside(tables, timing, slew, load):
    """slew and load moved onto the table's axes where they lie off them by
    a rounding of the library's units, as a point on a grid's first or last
    index does."""
    table = Table.from_group(timing.one("cell_rise"))
    moved = []
    for value, scale, axis in ((slew, tables.time_unit, table.index_1), (load, tables.capacitance_unit, table.index_2)):
        inside = min(max(value / scale, axis[0]), axis[-1])
        assert abs(inside - value / scale) <= 1e-6 * abs(inside), f"{value:g} lies off the table's axis"
        moved.append(inside * scale)
    return moved


def within(table, run):
    return abs(table - run) <= max(SHARE * abs(run), FLOOR_S)


@pytest.mark.parametrize("library, corner, slew, load", CASES,
                         ids=[f"{library}-{corner}" for library, corner, _, _ in CASES])
def test_b1_rise_transition_against_every_side_state(tmp_path, library, corner, slew, load):
    cell = f"{library}__o21ai_2"
    written = LIBERTY / f"judro_{library}__{corner}.lib"
    tables = Tables(written)
    timing = tables.timing(cell, "B1")
    inside = held_inside(tables, timing, slew, load)
    table_delay = tables.lookup(timing, "cell_rise", *inside)
    table_transition = tables.lookup(timing, "rise_transition", *inside)

    states = runner.isolated(realmodels.side_state_edges, str(ROOT), str(tmp_path), cell, corner, "B1",
                             slew, load, SETTLE_S)
    assert len(states) == 3, f"{cell} B1 ran {len(states)} side states, not 3"

    # The output rises on the falling input
    edges = [state["fall"] for state in states]
    top = max(edge["delay"] for edge in edges)
    tied = [edge for edge in edges if top - edge["delay"] <= max(SHARE * abs(top), FLOOR_S)]
    slowest_transition = max(edge["transition"] for edge in tied)
    lines = "; ".join(f"{state['state']}: {1e12 * edge['delay']:.2f} ps, {1e12 * edge['transition']:.2f} ps"
                      for state, edge in zip(states, edges))
    where = (f"{corner} slew {1e12 * slew:.4g} ps, load {1e15 * load:.4g} fF: table {1e12 * table_delay:.2f} ps, "
             f"{1e12 * table_transition:.2f} ps; runs {lines}")
    assert within(table_delay, top), where
    assert within(table_transition, slowest_transition), where
