# ----------------------------------------------------------------------------
# test_liberty.py  Header, tables, side states and the written library
# ----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import pytest

from judro.core import config, kit
from judro.core.config import Corner
from judro.liberty import arcs
from judro.liberty import writer as liberty
from judro.liberty.writer import LibertyError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def setting():
    return config.load(ROOT)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
# Every corner of the table differs, and the values come from a bilinear
# function, which bilinear interpolation must return exactly.

INDEX_1 = (0.01, 0.05, 0.2, 1.5)
INDEX_2 = (0.0005, 0.002, 0.01, 0.06)


def plane(x, y):
    return 0.02 + 0.7 * x + 9.0 * y + 40.0 * x * y


VALUES = tuple(tuple(plane(x, y) for y in INDEX_2) for x in INDEX_1)


@pytest.mark.parametrize("x, y", [(0.03, 0.001), (0.11, 0.0005), (0.05, 0.03), (0.9, 0.04), (1.2, 0.055),
                                  (1.5, 0.06), (0.01, 0.0005)])
def test_interpolation_off_the_grid_in_both_axes_and_the_last_interval(x, y):
    assert liberty.interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(plane(x, y), rel=1e-12)


def test_interpolation_between_unequal_corners_by_hand():
    # Midway in both axes of the last cell: the mean of its four corners
    found = liberty.interpolate(INDEX_1, INDEX_2, VALUES, (0.2 + 1.5) / 2, (0.01 + 0.06) / 2)
    corners = [VALUES[2][2], VALUES[2][3], VALUES[3][2], VALUES[3][3]]
    assert len(set(corners)) == 4
    assert found == pytest.approx(sum(corners) / 4, rel=1e-12)


@pytest.mark.parametrize("x, y", [(0.009, 0.001), (1.51, 0.001), (0.1, 0.0004), (0.1, 0.07)])
def test_interpolation_outside_the_table_fails(x, y):
    with pytest.raises(LibertyError, match="outside"):
        liberty.interpolate(INDEX_1, INDEX_2, VALUES, x, y)


def test_interpolation_of_a_garbled_table_fails():
    with pytest.raises(LibertyError):
        liberty.interpolate(INDEX_1, INDEX_2, VALUES[:-1], 0.1, 0.001)
    with pytest.raises(LibertyError):
        liberty.interpolate((0.01, 0.2, 0.05, 1.5), INDEX_2, VALUES, 0.1, 0.001)


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def test_worst_state_with_unequal_delays_in_both_orders():
    assert liberty.worst_state([30e-12, 40e-12]) == 1
    assert liberty.worst_state([40e-12, 30e-12]) == 0
    assert liberty.worst_state([30e-12, 30e-12]) == 0


@pytest.mark.parametrize("delays", [[], [1e-12, math.nan], [None, 1e-12], ["1e-12"]])
def test_worst_state_of_garbled_delays_fails(delays):
    with pytest.raises(LibertyError):
        liberty.worst_state(delays)


def edge(delay, transition, energy):
    return {"delay": delay, "transition": transition, "energy": energy, "capacitance": 2e-15}


def two_state_cell():
    """o21ai-like B1 with two of its states: the first is slower at the
    small slew and the second at the large one."""
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    first = [[{"rise": edge(30e-12, 50e-12, 1e-15), "fall": edge(60e-12, 80e-12, 2e-15)}] * 2,
             [{"rise": edge(40e-12, 55e-12, 3e-15), "fall": edge(70e-12, 85e-12, 4e-15)}] * 2]
    second = [[{"rise": edge(20e-12, 45e-12, 5e-15), "fall": edge(50e-12, 75e-12, 6e-15)}] * 2,
              [{"rise": edge(45e-12, 65e-12, 7e-15), "fall": edge(90e-12, 95e-12, 8e-15)}] * 2]
    return {"cell": "sky130_fd_sc_hd__o21ai_2", "function": "(!A1&!A2) | (!B1)", "inputs": ["A1", "A2", "B1"],
            "slews": slews, "loads": loads,
            "runs": [{"pin": "A1", "sense": arcs.NEGATIVE, "state": [["A2", 0], ["B1", 1]], "grid": first},
                     {"pin": "A2", "sense": arcs.NEGATIVE, "state": [["A1", 0], ["B1", 1]], "grid": first},
                     {"pin": "B1", "sense": arcs.NEGATIVE, "state": [["A1", 0], ["A2", 1]], "grid": first},
                     {"pin": "B1", "sense": arcs.NEGATIVE, "state": [["A1", 1], ["A2", 0]], "grid": second},
                     {"pin": "B1", "sense": arcs.NEGATIVE, "state": [["A1", 1], ["A2", 1]], "grid": first}]}


def test_tables_take_the_slowest_state_delay_and_energy(setting):
    groups = {group["arc"].pin: group["tables"] for group in liberty.groups_of(two_state_cell())}
    fall = groups["B1"]["fall"]     # output fall comes from the rising input
    assert fall["delay"][0] == [30e-12, 30e-12] and fall["transition"][0] == [50e-12, 50e-12]
    assert fall["delay"][1] == [45e-12, 45e-12] and fall["transition"][1] == [65e-12, 65e-12]
    assert fall["energy"][1] == [7e-15, 7e-15] and fall["state"][1] == [1, 1]
    rise = groups["B1"]["rise"]
    assert rise["delay"] == [[60e-12, 60e-12], [90e-12, 90e-12]]
    assert rise["energy"] == [[2e-15, 2e-15], [8e-15, 8e-15]]


def test_missing_side_state_run_fails(setting):
    found = two_state_cell()
    found["runs"] = found["runs"][:-1]
    with pytest.raises(LibertyError, match="2 runs for 3 side states"):
        liberty.groups_of(found)


def states(delays, transitions):
    return [{"delay": delay, "transition": transition} for delay, transition in zip(delays, transitions)]


def test_largest_transition_with_unequal_values_in_both_orders():
    assert liberty.largest_transition(states([65.26e-12, 65.27e-12], [96e-12, 110e-12])) == 1
    assert liberty.largest_transition(states([65.27e-12, 65.26e-12], [110e-12, 96e-12])) == 0
    # A state far faster with a slower edge still gives the transition
    assert liberty.largest_transition(states([212e-12, 226e-12], [151e-12, 134e-12])) == 0
    assert liberty.largest_transition(states([226e-12, 212e-12], [134e-12, 151e-12])) == 1
    assert liberty.largest_transition(states([65e-12, 65e-12], [96e-12, 96e-12])) == 0


@pytest.mark.parametrize("edges", [states([1e-12, math.nan], [1e-12, 1e-12]), states([1e-12, 1e-12], [None, 1e-12]),
                                   [{"delay": 1e-12}], states(["1e-12"], [1e-12]), []])
def test_largest_transition_of_garbled_edges_fails(edges):
    with pytest.raises(LibertyError):
        liberty.largest_transition(edges)


def test_tables_take_the_largest_transition_over_the_states(setting):
    """B1's three states as at hdll tt_025C_1v80, 10 ps and 9.754 fF: the
    state with A1 high and A2 low is 0.01 ps faster than the first, and its
    edge ends 14% slower."""
    found = two_state_cell()
    grids = {(1, 0): (65.26e-12, 109.59e-12), (0, 1): (65.27e-12, 96.02e-12), (1, 1): (64.95e-12, 95.98e-12)}
    for run in found["runs"]:
        if run["pin"] == "B1":
            delay, transition = grids[tuple(level for _, level in run["state"])]
            run["grid"] = [[{"rise": edge(20e-12, 30e-12, 1e-15), "fall": edge(delay, transition, 3e-15)}] * 2] * 2
    rise = {group["arc"].pin: group["tables"] for group in liberty.groups_of(found)}["B1"]["rise"]
    assert rise["delay"] == [[65.27e-12] * 2] * 2
    assert rise["transition"] == [[109.59e-12] * 2] * 2
    assert rise["state"] == [[0, 0]] * 2 and rise["transition_state"] == [[1, 1]] * 2


def test_pin_capacitance_is_the_largest_over_states():
    found = two_state_cell()
    found["runs"][3]["grid"] = [[{"rise": dict(edge(1, 1, 1), capacitance=5e-15),
                                  "fall": dict(edge(1, 1, 1), capacitance=1e-15)}] * 2] * 2
    caps = liberty.pin_capacitances(found, 1e-10)
    assert caps["B1"] == {"rise": 5e-15, "fall": 2e-15}
    assert caps["A1"] == {"rise": 2e-15, "fall": 2e-15}


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_of_the_kit_library(setting):
    header = liberty.read_header(liberty.kit_library(setting, "sky130_fd_sc_hd__inv_4"))
    assert header.time_unit == pytest.approx(1e-9) and header.capacitance_unit == pytest.approx(1e-12)
    assert header.leakage_unit == pytest.approx(1e-9) and header.energy_unit == pytest.approx(1e-12)
    assert header.max_transition == pytest.approx(1.5e-9)
    assert header.text["driver_model"] == "ramp"
    thresholds = header.thresholds()
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.derate) == (0.2, 0.8, 1.0)
    assert {"VPWR", "VGND", "VPB", "VNB"} <= set(header.voltage_names)


HEADER = '''library (test) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    driver_model : "ramp";
    default_max_transition : 1.5;
    slew_derate_from_library : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    voltage_map (VPWR, 1.8);
    cell (x) { area : 1; }
}
'''


def test_header_written_here_reads(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(HEADER)
    assert liberty.read_header(path).values["default_max_transition"] == 1.5


@pytest.mark.parametrize("old, new", [
    ("    time_unit : \"1ns\";\n", ""),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : one;"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0;"),
    ('time_unit : "1ns";', 'time_unit : "1nV";'),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, gallons);"),
    ("default_max_transition : 1.5;", "default_max_transition : 1.5"),
    ("library (test) {", "library (test) {{"),
])
def test_garbled_header_fails(tmp_path, old, new):
    assert old in HEADER
    path = tmp_path / "header.lib"
    path.write_text(HEADER.replace(old, new))
    with pytest.raises(LibertyError):
        liberty.read_header(path)


def test_missing_header_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.read_header(tmp_path / "nokit.lib")


def test_a_cell_of_an_unlisted_library_has_no_kit_library(setting):
    with pytest.raises(config.ConfigError, match="library nokit is not a \\[\\[kit.library\\]\\]"):
        liberty.kit_library(setting, "nokit__inv_4")


def test_function_of_a_missing_cell_fails(setting):
    path = liberty.kit_library(setting, "sky130_fd_sc_hd__nand2_1")
    assert liberty.kit_function(path, "sky130_fd_sc_hd__nand2_1") == "(!A) | (!B)"
    with pytest.raises(LibertyError, match="no cell"):
        liberty.kit_function(path, "sky130_fd_sc_hd__nokit_1")


# ----------------------------------------------------------------------------
# Area and written text
# ----------------------------------------------------------------------------

def test_area_from_the_layout_bounding_box(setting, tmp_path):
    # nand2_1 is 1.38 um by 2.72 um
    assert liberty.layout_area(setting.library_of("sky130_fd_sc_hd__nand2_1").layout("sky130_fd_sc_hd__nand2_1")) == \
        pytest.approx(3.7536, rel=1e-9)
    bare = tmp_path / "bare.mag"
    bare.write_text("magic\ntech sky130A\nmagscale 1 2\n")
    with pytest.raises(LibertyError, match="FIXED_BBOX"):
        liberty.layout_area(bare)


def test_written_library_reads_back(setting, tmp_path):
    header = liberty.read_header(liberty.kit_library(setting, "sky130_fd_sc_hd__inv_4"))
    found = two_state_cell()
    found.update(area=8.7584, max_capacitance=1e-14, vdd=1.8, temp=25.0,
                 leakage=[{"state": [["A1", level >> 2 & 1], ["A2", level >> 1 & 1], ["B1", level & 1]],
                           "power": (level + 1) * 1e-12} for level in range(8)])
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    text = liberty.library_text([found], corner, "judro_test", header, setting.liberty, "test_liberty.py")
    top = liberty.parse(text).one("library")
    cell = top.one("cell", "sky130_fd_sc_hd__o21ai_2")
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(4.5e-3)
    output = cell.one("pin", "Y")
    timing = [group for group in output.find("timing") if group.attributes["related_pin"] == "B1"][0]
    table = liberty.Table.from_group(timing.one("cell_fall"))
    assert table.index_1 == (0.01, 0.1) and table.values[1] == (0.045, 0.045)
    assert {group.arguments[0] for group in top.find("lu_table_template")} == {"delay_2x2"}
    assert "when" not in timing.attributes


@pytest.mark.parametrize("temp, flagged", [(-40.0, False), (-40.01, True), (125.0, False), (125.01, True)])
def test_library_outside_the_models_range_says_so(setting, temp, flagged):
    header = liberty.read_header(liberty.kit_library(setting, "sky130_fd_sc_hd__inv_4"))
    found = two_state_cell()
    found.update(area=8.7584, max_capacitance=1e-14, vdd=1.8, temp=temp,
                 leakage=[{"state": [["A1", level >> 2 & 1], ["A2", level >> 1 & 1], ["B1", level & 1]],
                           "power": 1e-12} for level in range(8)])
    corner = Corner("tt_test", "tt", 1.8, temp)
    text = liberty.library_text([found], corner, "judro_test", header, setting.liberty, "test_liberty.py",
                                setting.extrapolation(temp))
    comment = liberty.parse(text).one("library").attributes.get("comment")
    if flagged:
        assert comment == f"{temp:g} C is extrapolated, outside the models' -40 C to 125 C"
        assert "extrapolated" in text.splitlines()[1]
    else:
        assert comment is None and "extrapolated" not in text


def test_garbled_liberty_text_fails():
    with pytest.raises(LibertyError):
        liberty.parse('library (x) { cell (y) { area : 1; }')
    with pytest.raises(LibertyError):
        liberty.parse('library (x) { area : ; }')


# ----------------------------------------------------------------------------
# Merging a run of some cells
# ----------------------------------------------------------------------------
# The committed tt_025C_1v80 library stands for the written one; a run of
# nand2_1 alone brings a changed group of its own.

WRITTEN = ROOT / "liberty" / "judro_sky130_fd_sc_hd__tt_025C_1v80.lib"
NAND2   = "sky130_fd_sc_hd__nand2_1"
ORDER   = ["sky130_fd_sc_hd__inv_4", NAND2, "sky130_fd_sc_hd__nand4_1", "sky130_fd_sc_hd__o21ai_2",
           "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__xnor2_1"]


def groups(text):
    return {name: body for kind, name, body in liberty.library_parts(text)[1]}


def one_cell_run(text, change=None, template=None):
    """A library of nand2_1 alone, as the run writes it, from the written one."""
    preamble, found, closing = liberty.library_parts(text)
    cells = [body for kind, name, body in found if kind == "cell" and name == NAND2]
    if change:
        cells = [cells[0].replace(*change)]
    kept = [body for kind, name, body in found if kind != "cell"][:2]
    if template:
        kept.append(template)
    return "".join(["/* Generated by a one-cell run; do not edit. */\n"] + preamble[1:] + kept + cells + closing)


def test_one_cell_run_keeps_the_other_groups_byte_for_byte():
    old = WRITTEN.read_text()
    new = one_cell_run(old, ("area : ", "area : 1"))
    merged = liberty.merge_library(old, new, {NAND2}, ORDER)
    before, after = groups(old), groups(merged)
    assert set(after) == set(before)
    for name in before:
        if name != NAND2:
            assert after[name] == before[name], name
    assert after[NAND2] == groups(new)[NAND2] != before[NAND2]
    assert merged.startswith("/* Generated by a one-cell run")
    assert merged.count("library (") == 1 and merged.endswith("}\n")


def test_cell_order_follows_the_configuration():
    old = WRITTEN.read_text()
    merged = liberty.merge_library(old, one_cell_run(old), {NAND2}, ORDER)
    names = [name for kind, name, _ in liberty.library_parts(merged)[1] if kind == "cell"]
    assert names == [name for name in ORDER if name in names]
    assert "sky130_fd_sc_hd__nand4_1" not in names


def test_cell_left_out_by_the_run_leaves_the_library():
    old = WRITTEN.read_text()
    preamble, found, closing = liberty.library_parts(old)
    empty = "".join(preamble + closing)
    merged = liberty.merge_library(old, empty, {NAND2}, ORDER)
    assert NAND2 not in groups(merged)
    assert len([name for name in groups(merged) if name.startswith("sky130")]) == 4


def test_new_template_joins_the_old_ones():
    old = WRITTEN.read_text()
    template = ("    lu_table_template (delay_13x13) {\n        variable_1 : input_net_transition;\n"
                "        variable_2 : total_output_net_capacitance;\n        index_1 (\"1\");\n"
                "        index_2 (\"1\");\n    }\n")
    merged = liberty.merge_library(old, one_cell_run(old, template=template), {NAND2}, ORDER)
    assert "delay_13x13" in groups(merged)
    assert all(name in groups(merged) for name in groups(old))


def test_other_header_is_not_merged():
    old = WRITTEN.read_text()
    new = one_cell_run(old).replace("nom_voltage : 1.8;", "nom_voltage : 1.7;")
    with pytest.raises(LibertyError, match="header differs from this run's at line"):
        liberty.merge_library(old, new, {NAND2}, ORDER)


def test_cell_that_did_not_run_is_refused():
    old = WRITTEN.read_text()
    with pytest.raises(LibertyError, match="cells that did not run: sky130_fd_sc_hd__inv_4"):
        liberty.merge_library(old, old, {NAND2}, ORDER)


def test_library_with_a_cell_of_no_configuration_is_refused():
    old = WRITTEN.read_text()
    with pytest.raises(LibertyError, match="does not name: sky130_fd_sc_hd__xnor2_1"):
        liberty.merge_library(old, one_cell_run(old), {NAND2}, ORDER[:-1])


@pytest.mark.parametrize("cut", ["    }\n}\n", "}\n"])
def test_garbled_library_is_refused(cut):
    old = WRITTEN.read_text()
    with pytest.raises(LibertyError):
        liberty.merge_library(old[:-len(cut)] + "    area : 1;\n", one_cell_run(old), {NAND2}, ORDER)


# ----------------------------------------------------------------------------
# Libraries without Magic layouts
# ----------------------------------------------------------------------------

HDLL_TT = "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"


def test_header_and_function_of_a_gzipped_kit_library(setting):
    path = setting.libraries["sky130_fd_sc_hdll"].liberty / HDLL_TT
    header = liberty.read_header(path)
    assert header.time_unit == pytest.approx(1e-9) and header.capacitance_unit == pytest.approx(1e-12)
    assert liberty.kit_function(path, "sky130_fd_sc_hdll__xnor2_1") == "(!A&!B) | (A&B)"


def test_truncated_gzipped_kit_library_fails(setting, tmp_path):
    data = (setting.libraries["sky130_fd_sc_hdll"].liberty / HDLL_TT).read_bytes()
    path = tmp_path / HDLL_TT
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(LibertyError, match="Compressed file ended"):
        liberty.kit_function(path, "sky130_fd_sc_hdll__xnor2_1")


def test_area_of_a_twin_from_the_lef_by_hand(setting):
    hdll = setting.libraries["sky130_fd_sc_hdll"]
    assert liberty.cell_area(hdll, "sky130_fd_sc_hdll__inv_4") == pytest.approx(2.76 * 2.72)
    assert liberty.cell_area(hdll, "sky130_fd_sc_hdll__nand2_1") == pytest.approx(1.84 * 2.72)
    hd = setting.libraries["sky130_fd_sc_hd"]
    assert liberty.cell_area(hd, "sky130_fd_sc_hd__inv_4") == pytest.approx(
        liberty.lef_area(hd.lef, "sky130_fd_sc_hd__inv_4"))


@pytest.mark.parametrize("text, message", [
    ("MACRO other\n  SIZE 1 BY 2 ;\nEND other\n", "no MACRO cell"),
    ("MACRO cell\n  CLASS CORE ;\nEND cell\nMACRO next\n  SIZE 1 BY 2 ;\nEND next\n", "has no SIZE"),
    ("MACRO cell\n  SIZE 0 BY 2.72 ;\nEND cell\n", "empty SIZE"),
    ("MACRO cell\n  SIZE 1.84 2.72 ;\nEND cell\n", "has no SIZE"),
])
def test_missing_or_garbled_lef_size_fails(tmp_path, text, message):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.lef_area(path, "cell")


def test_library_without_layouts_or_lef_has_no_area(setting):
    hdll = dataclasses.replace(setting.libraries["sky130_fd_sc_hdll"], lef=None)
    with pytest.raises(LibertyError, match="neither a mag folder nor a LEF"):
        liberty.cell_area(hdll, "sky130_fd_sc_hdll__inv_4")


# ----------------------------------------------------------------------------
# Header and corners of each cell library
# ----------------------------------------------------------------------------

def kit_header(setting, library):
    return liberty.read_header(setting.libraries[library].header.path)


def test_each_library_takes_its_own_kit_header(setting):
    for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        header = kit_header(setting, library)
        assert header.library == f"{library}__tt_025C_1v80"
        liberty.check_library(setting.liberty, f"judro_{library}__tt_025C_1v80", header, "tt_025C_1v80")


@pytest.mark.parametrize("library, other", [("sky130_fd_sc_hdll", "sky130_fd_sc_hd"),
                                            ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")])
def test_header_of_the_other_library_fails(setting, library, other):
    with pytest.raises(liberty.LibertyError, match=f"takes the header of {other}__tt_025C_1v80, which is not a "
                                                   f"library of {library}$"):
        liberty.check_library(setting.liberty, f"judro_{library}__tt_025C_1v80", kit_header(setting, other),
                              "tt_025C_1v80")


@pytest.mark.parametrize("library, corner", [("sky130_fd_sc_hdll", "ss_n40C_1v60"),
                                             ("sky130_fd_sc_hdll", "tt_100C_1v80"),
                                             ("sky130_fd_sc_hd", "nokit_025C_1v80")])
def test_corner_of_the_other_library_fails(setting, library, corner):
    with pytest.raises(liberty.LibertyError, match=f"{corner} is not a corner of {library} "):
        liberty.check_library(setting.liberty, f"judro_{library}__{corner}", kit_header(setting, library), corner)


@pytest.mark.parametrize("name, message", [("judro_sky130_fd_sc_hdll__tt_085C_1v80", "named for tt_085C_1v80"),
                                           ("sky130_fd_sc_hdll__tt_025C_1v80", "not a written library's name"),
                                           ("judro_test", "not a written library's name")])
def test_garbled_written_library_name_fails(setting, name, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.check_library(setting.liberty, name, kit_header(setting, "sky130_fd_sc_hdll"), "tt_025C_1v80")


def test_unshipped_points_are_corners_of_both_libraries(setting):
    for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        header = kit_header(setting, library)
        for corner in setting.liberty.unshipped:
            liberty.check_library(setting.liberty, f"judro_{library}__{corner}", header, corner)
