# ----------------------------------------------------------------------------
# test_libreport.py  Ring stages, signoff readers and path rows
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from judro import cli
from judro.core import config as config_module
from judro.core import runner
from judro.liberty import commands as liberty_commands
from judro.liberty import libreport
from judro.liberty.libreport import ReportError
from judro.liberty.tables import Tables, TablesError

ROOT    = Path(__file__).resolve().parents[1]
INV     = "sky130_fd_sc_hd__inv_4"
XNOR    = "sky130_fd_sc_hd__xnor2_1"
TT      = "tt_025C_1v80"
SS      = "ss_n40C_1v60"
FF      = "ff_n40C_1v95"

# Table axes in ns and pF
SLEWS   = (0.01, 0.1, 0.5, 2.0)
LOADS   = (0.001, 0.01, 0.1)

# Tables of the ring inverter in ns, with the slew s in ns and the load c in
# pF. A bilinear lookup gives these planes exactly between the grid points.
LINEAR = {
    "cell_rise":       lambda s, c: 0.03 + 0.4 * s + 8 * c,
    "cell_fall":       lambda s, c: 0.02 + 0.3 * s + 6 * c,
    "rise_transition": lambda s, c: 0.02 + 0.5 * s + 10 * c,
    "fall_transition": lambda s, c: 0.01 + 0.25 * s + 5 * c,
}
DOUBLED = {kind: (lambda s, c, function=function: 2 * function(s, c)) for kind, function in LINEAR.items()}

# Hand solution of the ring inverter, whose pin A loads its driver with 4 fF
# on a rising edge and 2 fF on a falling one. At those loads
#   rise_transition = 0.02 + 0.5 s + 10 * 0.004 = 0.06 + 0.5 s
#   fall_transition = 0.01 + 0.25 s + 5 * 0.002 = 0.02 + 0.25 s
# and a rising output follows a falling input, so the settled slews solve
#   r = 0.06 + 0.5 f,  f = 0.02 + 0.25 r   ->   r = 0.07 / 0.875 = 0.08,  f = 0.04
#   cell_rise at (0.04 ns, 4 fF) = 0.03 + 0.016 + 0.032 = 0.078
#   cell_fall at (0.08 ns, 2 fF) = 0.02 + 0.024 + 0.012 = 0.056
#   mean = (0.078 + 0.056) / 2 = 0.067
STAGE = {
    "slew":  {"rise": 0.08e-9, "fall": 0.04e-9},
    "load":  {"rise": 4e-15, "fall": 2e-15},
    "rise":  0.078e-9,
    "fall":  0.056e-9,
    "delay": 0.067e-9,
}

# A transition of twice the slew runs out of the table, one that adds 10 ps
# to the slew drifts for every step, and one that swings about an unstable
# fixed point at 0.2 ns settles into a cycle between 0.1 and 0.3 ns.
RUNAWAY = {"rise_transition": lambda s, c: 0.01 + 2 * s, "fall_transition": lambda s, c: 0.01 + 2 * s}
DRIFT   = {"rise_transition": lambda s, c: s + 0.01, "fall_transition": lambda s, c: s + 0.01}
SWING   = {"rise_transition": lambda s, c: min(max(0.6 - 2 * s, 0.1), 0.3),
           "fall_transition": lambda s, c: s}
SWING_SLEWS = (0.01, 0.15, 0.25, 2.0)


# ----------------------------------------------------------------------------
# Library text
# ----------------------------------------------------------------------------

HEADER = """library (libreport_ring) {
    delay_model              : table_lookup;
    time_unit                : "1ns";
    voltage_unit             : "1V";
    current_unit             : "1mA";
    leakage_power_unit       : "1nW";
    pulling_resistance_unit  : "1kohm";
    capacitive_load_unit (1, pf);
    nom_voltage              : 1.8;
    nom_temperature          : 25.0;

    lu_table_template (ring_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 0.5, 2.0");
        index_2 ("0.001, 0.01, 0.1");
    }
"""


def _row(values):
    return ", ".join(f"{value:.9g}" for value in values)


def timing(pin, tables=None, sense="negative_unate", when=None, slews=SLEWS):
    lines = ["            timing () {",
             f'                related_pin  : "{pin}";',
             f"                timing_sense : {sense};"]
    if when:
        lines.append(f'                when         : "{when}";')
    for kind, function in (tables or {}).items():
        rows = ", ".join(f'"{_row(function(slew, load) for load in LOADS)}"' for slew in slews)
        lines += [f"                {kind} (ring_template) {{",
                  f'                    index_1 ("{_row(slews)}");',
                  f'                    index_2 ("{_row(LOADS)}");',
                  f"                    values ({rows});",
                  "                }"]
    return "\n".join(lines + ["            }"])


def cell(name, inputs, timings, function=None):
    function = function or "!(" + "&".join(inputs) + ")"
    lines = [f'    cell ("{name}") {{']
    for pin in inputs:
        lines += [f"        pin ({pin}) {{",
                  "            direction        : input;",
                  "            capacitance      : 0.003;",
                  "            rise_capacitance : 0.004;",
                  "            fall_capacitance : 0.002;",
                  "        }"]
    lines += ["        pin (Y) {", "            direction : output;", f'            function : "{function}";',
              *timings, "        }", "    }"]
    return "\n".join(lines)


def write_library(path, cells):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "\n" + "\n\n".join(cells) + "\n}\n")
    return path


def xnor(name):
    return cell(name, ("A", "B"), [timing("A", DOUBLED, "positive_unate", "B"),
                                   timing("A", LINEAR, "negative_unate", "!B"),
                                   timing("B", None, "non_unate")], "!(A^B)")


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The ring library with every cell of these tests."""
    path = tmp_path_factory.mktemp("ring") / "libreport_ring.lib"
    write_library(path, [
        cell("ring_inv", ("A",), [timing("A", LINEAR)]),
        xnor("ring_xnor"),
        cell("ring_gap", ("A", "B", "C"), [timing("A", None, "positive_unate", "B&C"),
                                           timing("A", None, "negative_unate", "!B&C")]),
        cell("ring_blind", ("A", "B"), [timing("A", None, "positive_unate"),
                                        timing("A", None, "negative_unate")]),
        cell("ring_runaway", ("A",), [timing("A", RUNAWAY)]),
        cell("ring_drift", ("A",), [timing("A", DRIFT)]),
        cell("ring_swing", ("A",), [timing("A", SWING, slews=SWING_SLEWS)]),
    ])
    return Tables(path)


def check_stage(found):
    for edge in ("rise", "fall"):
        assert found["slew"][edge] == pytest.approx(STAGE["slew"][edge], rel=1e-6), edge
        assert found["load"][edge] == pytest.approx(STAGE["load"][edge], rel=1e-12), edge
        assert found[edge] == pytest.approx(STAGE[edge], rel=1e-6), edge
    assert found["delay"] == pytest.approx(STAGE["delay"], rel=1e-6)


# ----------------------------------------------------------------------------
# Ring stage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start_slew", [20e-12, 0.1e-9, 1.5e-9])
def test_ring_stage_by_hand(tables, start_slew):
    check_stage(libreport.ring_stage(tables, "ring_inv", "A", None, start_slew))


def test_ring_stage_of_one_sense(tables):
    check_stage(libreport.ring_stage(tables, "ring_xnor", "A", "negative_unate", 0.1e-9))
    other = libreport.ring_stage(tables, "ring_xnor", "A", "positive_unate", 0.1e-9)
    assert other["delay"] > 2 * STAGE["delay"]


def test_ring_stage_of_two_groups_needs_a_sense(tables):
    with pytest.raises(TablesError, match="ring_xnor A -> Y has 2 timing groups, not one"):
        libreport.ring_stage(tables, "ring_xnor", "A", None, 0.1e-9)


def test_runaway_slew_leaves_the_table(tables):
    # 0.1 -> 0.21 -> 0.43 -> 0.87 -> 1.75 -> 3.51 ns, and 3.51 ns lies past
    # the last slew of 2 ns.
    with pytest.raises(TablesError, match=r"fall_transition: \(3\.51, 0\.002\) lies outside the table"):
        libreport.ring_stage(tables, "ring_runaway", "A", None, 0.1e-9)


@pytest.mark.parametrize("name", ["ring_drift", "ring_swing"])
def test_unsettled_slew_stops_at_the_step_limit(tables, name):
    steps = libreport.FIXED_POINT_STEPS
    with pytest.raises(ReportError, match=f"{name} A: the ring slew did not settle in {steps} steps"):
        libreport.ring_stage(tables, name, "A", None, 0.1e-9)


# ----------------------------------------------------------------------------
# Sense under the side levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high, low, sense", [([], ["B"], "negative_unate"), (["B"], [], "positive_unate")])
def test_ring_sense_follows_the_side_level(tables, high, low, sense):
    assert libreport._ring_sense(tables, "ring_xnor", "A", high, low) == sense


@pytest.mark.parametrize("name, high, low", [("ring_gap", ["B"], ["C"]), ("ring_gap", [], ["B", "C"]),
                                             ("ring_blind", [], ["B"])])
def test_ring_sense_without_a_holding_when_fails(tables, name, high, low):
    with pytest.raises(ReportError, match=f"{name} A: no timing group's when holds"):
        libreport._ring_sense(tables, name, "A", high, low)


def test_ring_sense_of_a_unate_pin_is_none(tables):
    assert libreport._ring_sense(tables, "ring_inv", "A", [], []) is None
    assert libreport._ring_sense(tables, "ring_xnor", "B", [], ["A"]) is None


def test_side_states_of_an_arc(tables, tmp_path):
    assert libreport.side_states(tables, "ring_inv", "A", None) == 1
    assert libreport.side_states(tables, "ring_xnor", "A", "negative_unate") == 1
    path = write_library(tmp_path / "mux.lib", [cell("ring_mux", ("A0", "A1", "S"), [timing("A0", LINEAR)],
                                                      "(!A0&!S) | (!A1&S)")])
    assert libreport.side_states(Tables(path), "ring_mux", "A0", None) == 2
    with pytest.raises(ReportError, match="ring_xnor A: 2 arcs, not one"):
        libreport.side_states(tables, "ring_xnor", "A", None)


# ----------------------------------------------------------------------------
# Ring ties
# ----------------------------------------------------------------------------

def ring_result(corner, cell_name, **extra):
    found = config_module.load(ROOT).corner(corner)
    return {"section": found.section, "vdd": found.vdd, "temp": found.temp, "cell": cell_name, **extra}


def test_ring_ties_read_the_written_or_the_full_library(tmp_path):
    config = config_module.load(ROOT)
    name = {corner: config.liberty.library_name("sky130_fd_sc_hd", corner) for corner in (TT, SS, FF)}
    write_library(tmp_path / f"{name[TT]}.lib", [cell(INV, ("A",), [timing("A", LINEAR)]), xnor(XNOR)])
    write_library(tmp_path / f"{name[SS]}.lib", [xnor(XNOR)])
    write_library(tmp_path / "full" / f"{name[SS]}.lib", [cell(INV, ("A",), [timing("A", LINEAR)])])
    results = [ring_result(TT, INV, d_stage=70e-12),
               ring_result(TT, XNOR, d_stage=60e-12),
               ring_result(SS, INV, d_stage=50e-12),
               ring_result(FF, INV, failed="MeasureError: no edge"),
               ring_result(FF, XNOR, d_stage=40e-12)]

    rows = libreport.ring_ties(config, results, tmp_path)
    assert [(row["corner"], row["cell"], row["library"]) for row in rows] == [
        (TT, INV, "written"), (TT, XNOR, "written"), (SS, INV, "full, left out"),
        (FF, INV, "full, left out"), (FF, XNOR, "full, left out")]
    for row, d_stage in zip(rows[:3], (70e-12, 60e-12, 50e-12)):
        assert row["pin"] == "A" and row["states"] == 1
        assert row["d_stage"] == d_stage
        assert row["library_delay"] == pytest.approx(STAGE["delay"], rel=1e-6)
        assert row["difference"] == pytest.approx((STAGE["delay"] - d_stage) / d_stage, rel=1e-5)
        check_stage(row["stage"])
    assert rows[3]["failed"] == "MeasureError: no edge"
    assert "No such file" in rows[4]["failed"] and f"{name[FF]}.lib" in rows[4]["failed"]


# ----------------------------------------------------------------------------
# Worst arcs
# ----------------------------------------------------------------------------

def arc(corner, kind, edge, table_ps, ngspice_ps, between=False, cell_name=INV):
    name = f"{cell_name}/{corner}/{kind}/A-Y/{edge}" + ("/between" if between else "")
    return {"name": name, "status": "pass", "table_ps": table_ps, "ngspice_ps": ngspice_ps}


def write_report(folder, checks):
    path = folder / "report.json"
    path.write_text(json.dumps({"version": "1.6c", "name": "judro", "checks": checks}, indent=1))
    return path


# Arc items at two corners. At tt the worst error is -5% at a grid point and
# -9% between points, and the xnor2_1 table lies inside its ngspice span.
ARCS = [
    arc(TT, "delay", "rise", 102.0, [100.0]),
    arc(TT, "slew", "fall", 95.0, [100.0]),
    arc(TT, "delay", "fall", 104.0, [100.0]),
    arc(TT, "delay", "rise", 108.0, [100.0], between=True),
    arc(TT, "slew", "rise", 91.0, [100.0], between=True),
    arc(TT, "delay", "fall", 150.0, [140.0, 160.0], between=True, cell_name=XNOR),
    arc(SS, "delay", "rise", 97.0, [100.0]),
    {"name": f"{INV}/{TT}/leakage/mean", "status": "pass", "text": "5.8 pW"},
]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arcs_keep_the_largest_error_apart(tmp_path, order):
    path = write_report(tmp_path, {"arcs": {"status": "pass", "items": ARCS[::order]}})
    worst = libreport.worst_arcs(path)
    assert set(worst) == {(TT, "grid"), (TT, "between"), (SS, "grid")}
    found = {key: (item["name"], item["error_pct"]) for key, item in worst.items()}
    assert found[TT, "grid"] == (f"{INV}/{TT}/slew/A-Y/fall", pytest.approx(-5.0))
    assert found[TT, "between"] == (f"{INV}/{TT}/slew/A-Y/rise/between", pytest.approx(-9.0))
    assert found[SS, "grid"] == (f"{INV}/{SS}/delay/A-Y/rise", pytest.approx(-3.0))


def test_worst_arcs_of_equal_errors_keep_the_first(tmp_path):
    items = [arc(TT, "delay", "rise", 112.5, [100.0]), arc(TT, "delay", "fall", 87.5, [100.0])]
    path = write_report(tmp_path, {"arcs": {"items": items}})
    assert libreport.worst_arcs(path)[TT, "grid"]["name"].endswith("/delay/A-Y/rise")


def test_worst_arcs_of_a_missing_report_fail(tmp_path):
    with pytest.raises(ReportError, match="report.json: no such file"):
        libreport.worst_arcs(tmp_path / "report.json")


@pytest.mark.parametrize("text, message", [
    ('{"checks": {"arcs": {"items": [', r"report\.json: Expecting value"),
    (json.dumps({"checks": {"reference": {"figures": {}}}}), r"report\.json: no arcs check with items"),
    (json.dumps({"checks": {"arcs": {"items": ARCS[-1:]}}}), r"report\.json: the arcs check holds no delay"),
    (json.dumps({"checks": {"arcs": {"items": [dict(ARCS[0], table_ps="102")]}}}), r"table_ps '102' is not a number"),
])
def test_worst_arcs_of_a_garbled_report_fail(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        libreport.worst_arcs(path)


# ----------------------------------------------------------------------------
# Kit medians
# ----------------------------------------------------------------------------

def figure(value):
    return {"value": value, "recorded": False, "scale": None}


def test_kit_medians_of_each_shipped_corner(tmp_path):
    figures = {f"kit_median_error_{TT}_extracted_pct": figure(4.21),
               f"kit_median_error_{SS}_plain_pct": figure(7.5),
               f"kit_entries_{TT}": figure(1728),
               f"kit_median_error_{TT}_count": figure(3),
               f"kit_median_error_{FF}_extracted_pct_max": figure(27.44),
               "worst_kit_error_pct": figure(40.0)}
    path = write_report(tmp_path, {"reference": {"status": "pass", "figures": figures}})
    assert libreport.kit_medians(path) == {TT: 4.21, SS: 7.5}


@pytest.mark.parametrize("value", [None, "7.5", float("nan"), {"value": 1.0}])
def test_kit_median_without_a_number_fails(tmp_path, value):
    figures = {f"kit_median_error_{TT}_extracted_pct": {"value": value}}
    path = write_report(tmp_path, {"reference": {"status": "pass", "figures": figures}})
    with pytest.raises(ReportError, match="has no numeric value"):
        libreport.kit_medians(path)


def test_kit_medians_of_no_figure_is_empty(tmp_path):
    path = write_report(tmp_path, {"reference": {"status": "pass", "figures": {}}})
    assert libreport.kit_medians(path) == {}


@pytest.mark.parametrize("checks", [{"arcs": {"items": ARCS}}, {"reference": {"status": "pass"}}, [], None])
def test_kit_medians_without_a_reference_check_fail(tmp_path, checks):
    path = write_report(tmp_path, checks)
    with pytest.raises(ReportError, match=r"report\.json: no reference check"):
        libreport.kit_medians(path)


# ----------------------------------------------------------------------------
# Path rows
# ----------------------------------------------------------------------------

def path_row(design, corner, error_pct):
    return {"design": design, "corner": corner, "flag": "", "start": "a[0] rise", "end": "y fall", "cells": 4,
            "spice_ps": 200.0, "sta_ps": 200.0 * (1 + error_pct / 100), "error_pct": error_pct}


def write_paths(path, rows, failed=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"rows": rows, "failed": list(failed), "seconds": 12.0}, indent=1) + "\n")
    return path


def test_path_rows_of_two_files_in_order(tmp_path):
    parity = [path_row("parity8", TT, 2.5), path_row("parity8", "tt_100C_1v80", -1.0)]
    adder = [path_row("adder4", TT, 4.0)]
    files = [write_paths(tmp_path / "paths_parity8" / "paths.json", parity),
             write_paths(tmp_path / "paths_adder4" / "paths.json", adder)]
    assert libreport.path_rows(files) == parity + adder
    assert libreport.path_rows([str(path) for path in files[::-1]]) == adder + parity


def test_path_rows_with_a_failed_path_fail(tmp_path):
    failed = [{"design": "adder4", "corner": "tt_150C_1v80", "reason": "MeasureError: y did not switch"}]
    files = [write_paths(tmp_path / "parity8.json", [path_row("parity8", TT, 2.5)]),
             write_paths(tmp_path / "adder4.json", [path_row("adder4", TT, 4.0)], failed)]
    with pytest.raises(ReportError, match=r"adder4\.json: 1 paths failed"):
        libreport.path_rows(files)


@pytest.mark.parametrize("text, message", [
    (None, r"missing\.json does not exist$"),
    ('{"rows": [', r"missing\.json: Expecting value"),
])
def test_path_rows_of_an_unreadable_file_fail(tmp_path, text, message):
    good = write_paths(tmp_path / "parity8.json", [path_row("parity8", TT, 2.5)])
    path = tmp_path / "missing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError, match=message):
        libreport.path_rows([good, path])


@pytest.mark.parametrize("count", [0, 2])
def test_path_rows_of_no_row_fail(tmp_path, count):
    files = [write_paths(tmp_path / f"paths_{k}.json", []) for k in range(count)]
    with pytest.raises(ReportError, match="no timed path was found"):
        libreport.path_rows(files)


def test_path_rows_of_a_file_without_rows_fail(tmp_path):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps({"failed": [], "seconds": 1.0}))
    with pytest.raises(ReportError, match=r"paths\.json"):
        libreport.path_rows([path])


# ----------------------------------------------------------------------------
# Compass
# ----------------------------------------------------------------------------

HD   = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"


def every_median(config, value=5.0):
    return {(cell.name, name): value for cell in config.stage_cells("liberty")
            for name in config.liberty.corners_of(config.library_of(cell)) if config.corner(name).shipped}


def compass_rows(text):
    rows = [[field.strip() for field in line.strip("|").split("|")] for line in text.splitlines()[2:]]
    return {row[0]: row[1:] for row in rows}


def own_cells(config, library):
    return [cell for cell in config.stage_cells("liberty") if config.library_of(cell).name == library]


@pytest.mark.parametrize("library", [HD, HDLL])
def test_compass_names_every_corner_and_cell_of_its_library(library):
    config = config_module.load(ROOT)
    medians = every_median(config)
    medians[(f"{library}__nand4_1", TT)] = 12.29
    text = libreport.compass_table(config, library, medians)
    assert text.splitlines()[0] == "| corner | inv_4 | nand2_1 | nand4_1 | o21ai_2 | mux2i_1 | xnor2_1 |"
    rows = compass_rows(text)
    assert len(rows) == len(config.liberty.corners_of(library))
    cells = own_cells(config, library)
    for name in config.liberty.corners_of(library):
        label = next(key for key in rows if key.startswith(name))
        for cell, entry in zip(cells, rows[label]):
            left = config.liberty.left_out_reason(cell.name, name)
            assert entry.startswith("left out" if left else "written"), (name, cell.name, entry)
            if config.corner(name).shipped:
                assert entry.endswith("%")
    assert rows[TT][2] == "left out, 12.29%"
    assert rows[TT][0] == "written, 5.00%"
    assert rows["tt_085C_1v80"] == ["written"] * len(cells)


def test_compass_of_the_twins_takes_their_own_medians():
    config = config_module.load(ROOT)
    medians = every_median(config)
    medians[(f"{HD}__inv_4", TT)] = 1.11
    medians[(f"{HDLL}__inv_4", TT)] = 2.22
    assert compass_rows(libreport.compass_table(config, HD, medians))[TT][0] == "written, 1.11%"
    rows = compass_rows(libreport.compass_table(config, HDLL, medians))
    assert rows[TT][0] == "written, 2.22%"
    assert [label.split()[0] for label in rows] == list(config.liberty.corners_of(HDLL))


def test_compass_of_a_corner_left_out_whole():
    config = config_module.load(ROOT)
    whole = [name for name in config.liberty.corners_of(HD) if config.liberty.corner_left_out(HD, name)]
    assert whole
    rows = compass_rows(libreport.compass_table(config, HD, every_median(config, 10.55)))
    assert rows[whole[0]] == ["left out, 10.55%"] * 6


def test_compass_without_a_median_fails():
    config = config_module.load(ROOT)
    medians = every_median(config)
    del medians[(f"{HDLL}__xnor2_1", "ss_n40C_1v44")]
    libreport.compass_table(config, HD, medians)
    with pytest.raises(ReportError, match=f"no median of {HDLL}__xnor2_1 at ss_n40C_1v44"):
        libreport.compass_table(config, HDLL, medians)


def test_compass_marks_a_cell_that_its_library_lacks(tmp_path):
    config = config_module.load(ROOT)
    name = config.liberty.library_name(HDLL, "tt_085C_1v80")
    write_library(tmp_path / f"{name}.lib", [cell(f"{HDLL}__inv_4", ("A",), [timing("A", LINEAR)])])
    rows = compass_rows(libreport.compass_table(config, HDLL, every_median(config), tmp_path))
    assert rows["tt_085C_1v80"] == ["written"] + ["not written"] * 5
    assert rows["tt_025C_1v50"] == ["not written"] * 6
    assert rows[TT][2] == "left out, 5.00%"
    assert rows[TT][0] == "not written, 5.00%"


# ----------------------------------------------------------------------------
# One library's run
# ----------------------------------------------------------------------------

def hdll_arcs():
    return [arc(TT, "delay", "rise", 102.0, [100.0], cell_name=f"{HDLL}__inv_4"),
            arc("ss_n40C_1v44", "slew", "fall", 93.0, [100.0], cell_name=f"{HDLL}__inv_4"),
            arc(TT, "delay", "fall", 111.0, [100.0], between=True, cell_name=f"{HDLL}__nand2_1")]


def hdll_report(folder, verdict="FAIL", arcs=None):
    figures = {f"kit_median_error_{TT}_extracted_pct": figure(3.94),
               "kit_median_error_ss_n40C_1v44_extracted_pct": figure(6.37)}
    checks = {"arcs": {"status": "error", "items": arcs or hdll_arcs()},
              "reference": {"status": "pass", "figures": figures},
              "rebuilt": {"status": "pass"}, "spec": {"status": "n/a"}}
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "report.json"
    path.write_text(json.dumps({"version": "1.6c", "verdict": verdict, "checks": checks}))
    return path


def test_read_run_of_the_twins(tmp_path):
    run = libreport.read_run(hdll_report(tmp_path), HDLL)
    assert (run["version"], run["verdict"], run["missed"]) == ("1.6c", "FAIL", ["arcs (error)"])
    assert run["medians"] == {TT: 3.94, "ss_n40C_1v44": 6.37}
    assert run["worst"][TT, "between"]["error_pct"] == pytest.approx(11.0)
    assert run["worst"]["ss_n40C_1v44", "grid"]["error_pct"] == pytest.approx(-7.0)
    run.update(name="liberty_all_hdll")
    assert libreport.run_words(run) == ("`signoff run signoff/liberty_all_hdll.toml` (signoff 1.6c, SIGNOFF FAIL; "
                                        "not passing: arcs (error))")


@pytest.mark.parametrize("damage, message", [
    ("missing", "report.json: no such file"),
    ("not json", r"report\.json: Unterminated string"),
    ("no verdict", "no verdict"),
    ("no checks", "no checks"),
    ("hd cells", f"{INV} is not a cell of {HDLL}"),
])
def test_read_run_of_a_missing_or_garbled_report_fails(tmp_path, damage, message):
    path = hdll_report(tmp_path)
    if damage == "missing":
        path.unlink()
    elif damage == "not json":
        path.write_text(path.read_text()[:40])
    elif damage == "no verdict":
        path.write_text(path.read_text().replace('"verdict": "FAIL", ', ""))
    elif damage == "no checks":
        path.write_text(json.dumps({"version": "1.6c", "verdict": "FAIL"}))
    else:
        hdll_report(tmp_path, arcs=hdll_arcs() + [arc(TT, "delay", "rise", 150.0, [100.0])])
    with pytest.raises(ReportError, match=message):
        libreport.read_run(path, HDLL)


def test_library_table_of_the_twins(tmp_path):
    config = config_module.load(ROOT)
    run = libreport.read_run(hdll_report(tmp_path / "run"), HDLL)
    folder = tmp_path / "liberty"
    write_library(folder / f"{config.liberty.library_name(HDLL, TT)}.lib",
                  [cell(f"{HDLL}__inv_4", ("A",), [timing("A", LINEAR)]),
                   cell(f"{HDLL}__nand2_1", ("A", "B"), [timing("A", LINEAR), timing("B", LINEAR)])])
    rows = compass_rows(libreport.library_table(config, HDLL, folder, run))
    assert rows[TT][:2] == ["inv_4, nand2_1", "3"]
    assert rows[TT][2].startswith("nand4_1 (kit median 11.95%")
    assert rows[TT][3:] == ["+2.00% (inv_4)", "+11.00% (nand2_1)", "3.94%"]
    assert rows["ss_n40C_1v44"][0] == "no library"
    assert rows["ss_n40C_1v44"][3:] == ["-7.00% (inv_4)", "none", "6.37%"]
    assert rows["tt_085C_1v80"][-1] == "not shipped"


# ----------------------------------------------------------------------------
# Twins beside their hd cells
# ----------------------------------------------------------------------------

def tie(cell_name, corner=TT, d_stage=50e-12):
    stage = {"delay": 51e-12, "slew": {"rise": 30e-12, "fall": 20e-12}, "load": {"rise": 4e-15, "fall": 2e-15}}
    return {"corner": corner, "cell": cell_name, "library": "written", "pin": "A", "d_stage": d_stage,
            "library_delay": stage["delay"], "stage": stage, "states": 1,
            "difference": (stage["delay"] - d_stage) / d_stage}


@pytest.mark.parametrize("order", [1, -1])
def test_each_twin_stands_below_its_hd_cell(order):
    config = config_module.load(ROOT)
    ties = [tie(f"{HDLL}__xnor2_1"), tie(f"{HD}__inv_4", SS), tie(f"{HD}__xnor2_1"), tie(f"{HDLL}__inv_4"),
            tie(f"{HD}__inv_4"), dict(tie(f"{HDLL}__nand2_1"), failed="MeasureError: no edge")]
    rows = [line.split("|")[1:3] for line in libreport.ties_table(config, ties[::order]).splitlines()[2:]]
    assert [(corner.strip(), name.strip()) for corner, name in rows] == [
        (TT, f"{HD}__inv_4"), (TT, f"{HDLL}__inv_4"), (TT, f"{HDLL}__nand2_1"), (TT, f"{HD}__xnor2_1"),
        (TT, f"{HDLL}__xnor2_1"), (SS, f"{HD}__inv_4")]


def test_ties_of_one_library_keep_short_names():
    config = config_module.load(ROOT)
    lines = libreport.ties_table(config, [tie(f"{HD}__inv_4")]).splitlines()
    assert lines[2].startswith(f"| {TT} | inv_4 | written | 1 | 50.00 | 51.00 | +2.00% |")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def full_path_row(design, corner):
    return dict(path_row(design, corner, 1.5), rank=1, graph_ps=205.0, graph_error_pct=2.5, longest_ps=205.0,
                solver_calls=2, sdf_error_pct=0.001)


@pytest.fixture
def command(tmp_path, monkeypatch, capsys):
    """judro libreport outside git on an hd run and the hdll run beside
    it, with the medians of every cell in reports/kit_error.md and no ring
    run; the ring tasks are kept to be looked at."""
    config = config_module.load(ROOT)
    root = tmp_path / "root"
    (root / "reports").mkdir(parents=True)
    shutil.copy(ROOT / "judro.toml", root / "judro.toml")
    corners = [name for name in config.liberty.corners if config.corner(name).shipped]
    lines = ["The next table gives the same median over each cell's delay and slew entries at each corner.", "",
             "| cell | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    medians = every_median(config, 4.0)
    for found in config.stage_cells("liberty"):
        lines.append(f"| {found.name} | " + " | ".join(f"{medians[found.name, name]:.2f}"
                                                        if (found.name, name) in medians else "-" for name in corners)
                     + " |")
    (root / "reports" / "kit_error.md").write_text("\n".join(lines) + "\n")

    hd = tmp_path / "signoff" / "liberty_all"
    hd.mkdir(parents=True)
    write_report(hd, {"arcs": {"status": "pass", "items": ARCS}, "reference": {"status": "pass", "figures": {}}})
    report = json.loads((hd / "report.json").read_text())
    report["verdict"] = "PASS"
    (hd / "report.json").write_text(json.dumps(report))
    write_paths(hd / "spec" / "paths_adder4" / "tt" / "paths.json", [full_path_row("adder4", TT)])
    hdll = tmp_path / "signoff" / "liberty_all_hdll"
    hdll_report(hdll)
    write_paths(hdll / "spec" / "paths_hdll_adder4" / "tt" / "paths.json", [full_path_row("adder4", TT)])

    tasks = []
    monkeypatch.setattr(runner, "run_tasks", lambda found, jobs=None, **options: tasks.extend(found) or [])
    monkeypatch.setattr(liberty_commands, "git_commit", lambda where: "abc1234")
    out = tmp_path / "liberty.md"

    def call():
        code = cli.main(["--root", str(root), "libreport", "--signoff", str(hd), "--libraries",
                         str(tmp_path / "liberty"), "--report", str(out)])
        return code, capsys.readouterr().err, out.read_text() if out.exists() else None

    call.hd, call.hdll, call.tasks = hd, hdll, tasks
    return call


def test_command_reads_the_hdll_run_beside(command):
    code, error, text = command()
    assert code == 0, error
    assert ("- `signoff run signoff/liberty_all_hdll.toml` (signoff 1.6c, SIGNOFF FAIL; not passing: arcs (error)) "
            f"on the {HDLL} libraries that `judro liberty` wrote at commit abc1234\n") in text
    assert "`signoff run signoff/liberty_all.toml` (signoff 1.6c, SIGNOFF PASS) on the sky130_fd_sc_hd libraries" in text
    titles = [line for line in text.splitlines() if line.startswith("### ")]
    assert titles == [f"### 1.1 {HD}", f"### 1.2 {HDLL}", f"### 2.1 {HD}", f"### 2.2 {HDLL}", f"### 3.1 {HD}",
                      f"### 3.2 {HDLL}"]
    section = text[text.index(f"### 2.2 {HDLL}"):text.index("## 3.")]
    assert "The table comes from `signoff run signoff/liberty_all_hdll.toml`" in section
    assert "| +11.00% (nand2_1) | 3.94% |" in section
    assert "paths_* benches of `signoff run signoff/liberty_all.toml`" in text
    timed = text[text.index("## 3."):text.index("## 4.")]
    assert [line for line in timed.splitlines() if line.startswith("### ")] == [f"### 3.1 {HD}", f"### 3.2 {HDLL}"]
    assert "paths_* benches of `signoff run signoff/liberty_all_hdll.toml`" in timed

    # The twins' rings run at the ring corners of their own library alone
    rings = {(found[1][1], found[1][2]): found[1][3] for found in command.tasks}
    corner = config_module.load(ROOT).corner(TT)
    assert rings[f"{HDLL}__inv_4", "tt"] == [(corner.vdd, corner.temp)]
    assert not any(cell.startswith(HDLL) and section != "tt" for cell, section in rings)
    assert {section for cell, section in rings if cell.startswith(f"{HD}__")} == {"tt", "ss", "ff"}


def test_missing_hdll_run_fails_the_command(command):
    shutil.rmtree(command.hdll)
    code, error, text = command()
    assert code == 1 and text is None
    assert f"judro libreport: {HDLL} run: " in error and "liberty_all_hdll/report.json: no such file" in error


@pytest.mark.parametrize("damage, message", [
    ("not json", "Unterminated string"),
    ("hd cells", f"{INV} is not a cell of {HDLL}"),
    ("no arcs", "no arcs check with items"),
])
def test_garbled_hdll_run_fails_the_command(command, damage, message):
    path = command.hdll / "report.json"
    if damage == "not json":
        path.write_text(path.read_text()[:40])
    elif damage == "hd cells":
        hdll_report(command.hdll, arcs=hdll_arcs() + [arc(TT, "delay", "rise", 150.0, [100.0])])
    else:
        report = json.loads(path.read_text())
        del report["checks"]["arcs"]
        path.write_text(json.dumps(report))
    code, error, text = command()
    assert code == 1 and text is None
    assert f"{HDLL} run" in error and message in error


def test_missing_hdll_paths_fail_the_command(command):
    shutil.rmtree(command.hdll / "spec")
    code, error, text = command()
    assert code == 1 and text is None
    assert "judro libreport: no timed path was found" in error
