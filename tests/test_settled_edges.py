# ----------------------------------------------------------------------------
# test_settled_edges.py  Falling-input edges of a settled cell
# ----------------------------------------------------------------------------
# In o21ai_2 with A1 high and A2 low, and in mux2i_1 with the unselected data
# input low, an inner node of the pull-up stack hangs on Y through a pfet
# whose gate is low. While Y is low the node goes on falling for
# microseconds, so the rising edge of Y that follows depends on how long the
# input stayed high. Each case here runs the falling input once, from the
# operating point with the input high, in every side state of the timing
# group, and holds the written tables to it.

from pathlib import Path

import pytest

import realmodels
from judro.core import runner
from judro.liberty.tables import Tables
from judro.liberty.writer import Table

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "liberty"

# Bound of the specification against direct runs: 5% or 2 ps
SHARE, FLOOR_S = 0.05, 2e-12

# Settle time after the ramp and time step of the direct runs
SETTLE_S, STEP_S = 3e-9, 0.5e-12

# (library, corner, cell, input, sense, slew, load), at grid points
CASES = [("sky130_fd_sc_hd", "tt_025C_1v80", "mux2i_1", "A1", "negative_unate", 10e-12, 0.5e-15),
         ("sky130_fd_sc_hd", "tt_025C_1v80", "mux2i_1", "S", "negative_unate", 10e-12, 0.5e-15),
         ("sky130_fd_sc_hdll", "ff_100C_1v95", "o21ai_2", "B1", "negative_unate", 10e-12, 0.5e-15),
         ("sky130_fd_sc_hd", "tt_100C_1v80", "o21ai_2", "B1", "negative_unate", 10e-12, 0.5e-15),
         ("sky130_fd_sc_hdll", "tt_150C_1v80", "o21ai_2", "B1", "negative_unate", 10e-12, 0.5e-15),
         ("sky130_fd_sc_hd", "tt_025C_1v80", "o21ai_2", "B1", "negative_unate", 266.8e-12, 0.5e-15)]


def on_axes(tables, timing, slew, load):
    """slew and load moved onto the table's axes where they lie off them by
    a rounding of the library's units."""
    table = Table.from_group(timing.one("cell_rise"))
    moved = []
    for value, scale, axis in ((slew, tables.time_unit, table.index_1), (load, tables.capacitance_unit, table.index_2)):
        inside = min(max(value / scale, axis[0]), axis[-1])
        assert abs(inside - value / scale) <= 1e-6 * abs(inside), f"{value:g} lies off the table's axis"
        moved.append(inside * scale)
    return moved


def within(table, run):
    return abs(table - run) <= max(SHARE * abs(run), FLOOR_S)


@pytest.mark.parametrize("library, corner, cell, pin, sense, slew, load", CASES,
                         ids=[f"{library}-{corner}-{cell}-{pin}-{1e12 * slew:g}ps"
                              for library, corner, cell, pin, _, slew, _ in CASES])
def test_falling_input_from_operating_point(tmp_path, library, corner, cell, pin, sense, slew, load):
    name = f"{library}__{cell}"
    tables = Tables(LIBERTY / f"judro_{library}__{corner}.lib")
    timing = tables.timing(name, pin, sense)
    inside = on_axes(tables, timing, slew, load)

    edges = runner.isolated(realmodels.settled_edges, str(ROOT), str(tmp_path), name, corner, pin, sense,
                            "fall", slew, load, SETTLE_S, STEP_S)
    assert edges, f"{name} {pin} {sense} ran no side state"
    assert {edge["output_edge"] for edge in edges} == {"rise"}

    # Slowest state's delay, largest transition over the states
    table_delay = tables.lookup(timing, "cell_rise", *inside)
    table_transition = tables.lookup(timing, "rise_transition", *inside)
    delay = max(edge["delay"] for edge in edges)
    transition = max(edge["transition"] for edge in edges)
    runs = "; ".join(f"{edge['state']}: {1e12 * edge['delay']:.2f} ps, {1e12 * edge['transition']:.2f} ps"
                     for edge in edges)
    where = (f"{corner} slew {1e12 * slew:.4g} ps, load {1e15 * load:.4g} fF: table {1e12 * table_delay:.2f} ps, "
             f"{1e12 * table_transition:.2f} ps; settled runs {runs}")
    assert within(table_delay, delay), where
    assert within(table_transition, transition), where
