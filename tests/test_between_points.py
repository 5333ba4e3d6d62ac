# ----------------------------------------------------------------------------
# test_between_points.py  Tables between grid points against direct runs
# ----------------------------------------------------------------------------
# At the slowest input slews inv_4's falling output leads the input's
# midpoint at light loads, so its delay crosses zero there and bends more
# than a straight line between load points follows. cell_fall of the written
# libraries is looked up bilinearly, as OpenSTA does, at the log midpoint of
# the last slew interval of the grids (1116.6 ps to 1500 ps) and of a
# light-load interval, and held against a direct run of the arc deck at the
# specification's 5% or 2 ps. The output falls on the input's first edge,
# from the settled state.

from pathlib import Path

import pytest

import realmodels
from judro.core import runner
from judro.liberty.tables import Tables

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "liberty"
CELL    = "sky130_fd_sc_hd__inv_4"

# Bound of the specification against direct runs: 5% or 2 ps
SHARE, FLOOR_S = 0.05, 2e-12

# Time the output is given to settle after each input edge
SETTLE_S = 3e-9

# (corner, slew, load): log midpoints of (1116.6 ps, 1500 ps) and of the load
# intervals (3.686 fF, 10.006 fF) and (10.006 fF, 18.586 fF) at
# ff_n40C_1v76, and (3.777 fF, 10.381 fF) at tt_085C_1v80
CASES = [("ff_n40C_1v76", 1294.2e-12, 6.073e-15),
         ("ff_n40C_1v76", 1294.2e-12, 13.637e-15),
         ("tt_085C_1v80", 1294.2e-12, 6.262e-15)]


@pytest.mark.parametrize("corner, slew, load", CASES,
                         ids=[f"{corner}-{1e15 * load:.3g}fF" for corner, _, load in CASES])
def test_inv_4_cell_fall_between_points(tmp_path, corner, slew, load):
    tables = Tables(LIBERTY / f"judro_sky130_fd_sc_hd__{corner}.lib")
    table = tables.lookup(tables.timing(CELL, "A"), "cell_fall", slew, load)
    runs = runner.isolated(realmodels.side_state_edges, str(ROOT), str(tmp_path), CELL, corner, "A",
                           slew, load, SETTLE_S)
    assert len(runs) == 1, f"{CELL} A ran {len(runs)} side states, not 1"
    run = runs[0]["rise"]["delay"]
    assert abs(table - run) <= max(SHARE * abs(run), FLOOR_S), \
        f"{corner} slew {1e12 * slew:.5g} ps, load {1e15 * load:.5g} fF: table {1e12 * table:.2f} ps, " \
        f"run {1e12 * run:.2f} ps"
