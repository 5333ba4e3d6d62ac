# ----------------------------------------------------------------------------
# test_between.py  Runs between grid points during characterisation
# ----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from judro.core import config
from judro.core.config import Corner
from judro.liberty import arcs
from judro.liberty import writer as liberty
from judro.liberty.writer import LibertyError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def setting():
    return config.load(ROOT).liberty


# ----------------------------------------------------------------------------
# The bound: 5% of the run or 2 ps, whichever is larger
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("table, run, over", [(21.99e-12, 20e-12, False), (22.01e-12, 20e-12, True),
                                               (17.99e-12, 20e-12, True), (104.99e-12, 100e-12, False),
                                               (105.01e-12, 100e-12, True), (-18.01e-12, -20e-12, False),
                                               (-22.01e-12, -20e-12, True)])
def test_between_error_just_inside_and_past_the_bound(setting, table, run, over):
    assert (liberty.between_error(table, run, setting) > 1) == over


@pytest.mark.parametrize("table, run", [(math.nan, 1e-12), (1e-12, None), ("1e-12", 1e-12), (1e-12, math.inf)])
def test_between_error_of_garbled_values_fails(setting, table, run):
    with pytest.raises(LibertyError):
        liberty.between_error(table, run, setting)


# ----------------------------------------------------------------------------
# Scores of the cells
# ----------------------------------------------------------------------------

def test_interval_ratios_of_a_line_are_zero_and_of_a_bend_are_largest_there():
    axis = list(np.geomspace(0.5e-15, 100e-15, 8))
    assert max(arcs.interval_ratios(axis, [2e-12 + 1e3 * x for x in axis], 0.025, 1e-12)) < 1e-9
    kink = math.sqrt(axis[3] * axis[4])
    ratios = arcs.interval_ratios(axis, [100e-12 + 8e-12 * abs(math.log(x / kink)) for x in axis], 0.025, 1e-12)
    assert len(ratios) == 7 and max(range(7), key=ratios.__getitem__) == 3


def test_cell_scores_add_both_axes(setting):
    slews, loads = [1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0, 5.0]
    # Rows bend in the load, columns are straight
    table = [[1e-12 * (10 + 3 * y * y) for y in loads] for _ in slews]
    scores = liberty.cell_scores(slews, loads, table, setting)
    rows = arcs.interval_ratios(loads, table[0], setting.refine_share, setting.refine_floor_s)
    assert set(scores) == {(i, j) for i in range(4) for j in range(4)}
    assert scores[(2, 1)] == pytest.approx(rows[1])
    table = [[1e-12 * (10 + 3 * x * x)] * len(loads) for x in slews]
    columns = arcs.interval_ratios(slews, [row[0] for row in table], setting.refine_share, setting.refine_floor_s)
    assert liberty.cell_scores(slews, loads, table, setting)[(1, 3)] == pytest.approx(columns[1])


def group_of(delay_rise, delay_fall):
    flat = [[0.0] * len(delay_rise[0]) for _ in delay_rise]
    return {"tables": {"rise": {"delay": delay_rise, "transition": flat},
                       "fall": {"delay": delay_fall, "transition": flat}}}


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_worst_cells_take_the_highest_scores_over_both_edges_in_either_order(setting, first):
    slews, loads = [1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0, 5.0]
    line = [[1e-12 * (10 + x + y) for y in loads] for x in slews]
    bent = [row[:] for row in line]
    bent[4][2] += 6e-12          # bends the last slew row around load 3
    tables = (bent, line) if first == "rise" else (line, bent)
    found = {"slews": slews, "loads": loads}
    cells = liberty.worst_cells(found, group_of(*tables), dataclasses.replace(setting, between_checks=2))
    assert cells == [(3, 0), (3, 3)]
    flat = [[0.0] * len(loads) for _ in slews]
    assert liberty.worst_cells(found, group_of(flat, flat), dataclasses.replace(setting, between_checks=3)) == \
        [(0, 0), (0, 1), (0, 2)]


def test_missed_points_take_both_intervals_worst_first_within_the_room(setting):
    found = {"slews": [1.0, 2.0, 4.0, 8.0], "loads": [1.0, 3.0, 9.0, 27.0]}
    checks = [{"cell": [0, 2], "ratio": 1.5}, {"cell": [2, 1], "ratio": 3.0}, {"cell": [1, 0], "ratio": 0.9}]
    chosen = liberty.missed_points(found, checks, dataclasses.replace(setting, max_points=5))
    assert chosen == {"slews": [6.0], "slews_left": 1, "loads": [6.0], "loads_left": 1}
    chosen = liberty.missed_points(found, checks[::-1], dataclasses.replace(setting, max_points=6))
    assert chosen == {"slews": [1.5, 6.0], "slews_left": 0, "loads": [6.0, 18.0], "loads_left": 0}
    assert liberty.missed_points(found, checks[2:], setting) == {"slews": [], "slews_left": 0, "loads": [],
                                                                 "loads_left": 0}


# ----------------------------------------------------------------------------
# The refinement loop on an inverter whose delay bends between load points
# ----------------------------------------------------------------------------
# The delay dips by up to 8 ps within 0.3 of log(load) around 0.9 of the
# log midpoint of the fourth load interval. The cubics through the table's
# points leave their chords there by 0.26 of their allowance and elsewhere by
# less, so they add no point, while the chord lies 4.8 ps off the delay at
# that midpoint, where the bound is 2 ps.

MAX_CAP = 100e-15
FIRST   = np.geomspace(0.5e-15, MAX_CAP, 8)
DIP     = 0.9 * math.sqrt(FIRST[3] * FIRST[4])


class BentInverter:
    cell = "bent_inv"
    function = "!A"
    inputs = ["A"]

    def __init__(self):
        self.tree = arcs.parse_function(self.function)
        self.arcs = arcs.cell_arcs(self.tree, self.inputs)
        self.transients = 0
        self.calls = []

    @staticmethod
    def delay(slew, load):
        return 20e-12 + 0.1 * slew - 8e-12 * max(0.0, 1 - abs(math.log(load / DIP)) / 0.3)

    def edges(self, point, pin, state, slew, load, settle, hint=None):
        self.transients += 1
        self.calls.append((slew, load))
        transition = 50e-12 + 1.45e-9 * load / MAX_CAP
        edge = {"delay": self.delay(slew, load), "transition": transition, "energy": 1e-15, "capacitance": 2e-15}
        return {"rise": dict(edge), "fall": dict(edge)}

    def leakage(self, point, state, expected):
        return {"power": 1e-12, "solver": "dc"}


def test_a_bend_between_points_gains_points_where_the_run_misses(setting):
    header = type("Header", (), {"max_transition": 1.5e-9})()
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0, True)
    bench = BentInverter()
    lines = []
    found = liberty.characterise(bench, corner, header, dataclasses.replace(setting, points=8), lines.append)
    first = list(np.geomspace(0.5e-15, found["max_capacitance"], 8))
    assert found["max_capacitance"] == pytest.approx(MAX_CAP, rel=2e-3)
    assert any("where runs between points missed" in line for line in lines)
    assert any(load == pytest.approx((first[3] + first[4]) / 2) for load in found["loads"])
    assert len(found["loads"]) > 8
    assert found["between"] and all(check["ratio"] <= 1 for check in found["between"])
