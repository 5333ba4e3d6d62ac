# ----------------------------------------------------------------------------
# test_paths.py  Mapped netlists, path reports, vectors and path arrivals
# ----------------------------------------------------------------------------

import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from judro import cli
from judro.core import config as config_module
from judro.core import runner
from judro.core.waveform import MeasureError, ShortRun
from judro.liberty.arcs import Thresholds
from judro.timing import commands as timing_commands
from judro.timing import mapped, paths, sta, vectors
from judro.timing.mapped import PathError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
ALIAS   = CASES / "paths_alias.v"
BLOCKED = CASES / "paths_blocked.v"
VECTOR  = CASES / "paths_sensitised.v"
REPORT  = CASES / "paths_adder4_report.txt"
MIXED   = CASES / "sta_adder4_mixed.v"
LIBRARY = ROOT / "liberty" / "judro_sky130_fd_sc_hd__tt_025C_1v80.lib"
HDLL    = ROOT / "liberty" / "judro_sky130_fd_sc_hdll__tt_025C_1v80.lib"
TWINS   = "sky130_fd_sc_hdll"

INV   = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"

FUNCTIONS = {INV: "!A", NAND2: "!(A&B)", XNOR2: "!(A^B)"}


def step(instance, cell, pin, input_edge, output_edge):
    return mapped.Step(instance, cell, pin, input_edge, "Y", output_edge, 0.1, 0.04, 2.0)


def garbled(tmp_path, *changes):
    """The alias netlist with each (old, new) pair of texts replaced once."""
    text = ALIAS.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "garbled_mapped.v"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def alias():
    return mapped.read_netlist(ALIAS)


def test_ports_in_declared_bit_order(alias):
    assert alias.top == "paths_alias"
    assert alias.inputs == ["a[1]", "a[0]", "b[0]", "b[1]", "en"]
    assert alias.outputs == ["s[2]", "s[1]", "s[0]", "flag"]


def test_outputs_resolve_through_assigns(alias):
    assert [alias.net(bit) for bit in alias.outputs] == ["1'b0", r"\stage[1].s", r"\stage[0].s", "_1_"]


def test_cell_pins_resolve_through_assigns(alias):
    pins = {instance.name: instance.pins for instance in alias.instances}
    assert [instance.kind for instance in alias.instances] == [NAND2, NAND2, INV, NAND2]
    assert pins["_2_"] == {"A": "a[0]", "B": "b[0]", "Y": "_0_"}
    assert pins["_3_"] == {"A": "a[1]", "B": "1'b1", "Y": r"\stage[1].s"}
    assert pins["_4_"] == {"A": "_0_", "Y": r"\stage[0].s"}
    assert pins["_5_"] == {"A": "en", "B": "1'b0", "Y": "_1_"}


def test_node_names_by_port_position(alias):
    nodes = paths.node_names(alias)
    assert nodes["1'b0"] == "0" and nodes["1'b1"] == "vpwr"
    assert [nodes[alias.net(bit)] for bit in alias.inputs] == ["in0", "in1", "in2", "in3", "in4"]
    assert [nodes[alias.net(bit)] for bit in alias.outputs] == ["0", "out1", "out2", "out3"]
    assert nodes["_0_"] == "n10"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PathError, match="not found"):
        mapped.read_netlist(tmp_path / "missing_mapped.v")


def test_undeclared_net_fails(tmp_path):
    with pytest.raises(PathError, match="_1_ is not declared"):
        mapped.read_netlist(garbled(tmp_path, ("  wire _1_;\n", "")))


def test_unknown_declaration_fails(tmp_path):
    # A reg reads as the type of a cell instance, which then lacks its pins
    with pytest.raises(PathError, match=r"expected \(, found ;"):
        mapped.read_netlist(garbled(tmp_path, ("  wire _1_;\n", "  reg _1_;\n")))


def test_bit_outside_its_range_fails(tmp_path):
    with pytest.raises(PathError, match=r"a\[2\] lies outside its declaration"):
        mapped.read_netlist(garbled(tmp_path, (".A(a[1])", ".A(a[2])")))


def test_assign_width_mismatch_fails(tmp_path):
    with pytest.raises(PathError, match="assign of 3 bits to 2"):
        mapped.read_netlist(garbled(tmp_path, ("{ 1'b1, 1'h0 }", "{ 1'b1, 1'h0, en }")))


def test_net_assigned_twice_fails(tmp_path):
    with pytest.raises(PathError, match="flag is assigned twice"):
        mapped.read_netlist(garbled(tmp_path, ("  assign flag = middle;\n",
                                              "  assign flag = middle;\n  assign flag = en;\n")))


def test_text_after_endmodule_fails(tmp_path):
    with pytest.raises(PathError, match="text after endmodule"):
        mapped.read_netlist(garbled(tmp_path, ("endmodule\n", "endmodule\nwire stray;\n")))


def test_wide_constant_fails(tmp_path):
    with pytest.raises(PathError, match="2'h0 is not one bit"):
        mapped.read_netlist(garbled(tmp_path, ("{ 1'b1, 1'h0 }", "2'h0")))


def test_assign_loop_fails(tmp_path):
    path = garbled(tmp_path, ("  assign middle = _1_;\n", "  assign middle = flag;\n"),
                   (".B(tie[0])", ".B(middle)"))
    with pytest.raises(PathError, match="loop"):
        mapped.read_netlist(path)


# ----------------------------------------------------------------------------
# OpenSTA path report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def report():
    return REPORT.read_text()


def test_report_ends_and_arrival(report):
    path = mapped.read_path(report)
    assert (path.start, path.start_edge) == ("b[0]", "rise")
    assert (path.end, path.end_edge) == ("s[3]", "fall")
    assert path.arrival == pytest.approx(5.3433)


def test_report_steps(report):
    path = mapped.read_path(report)
    assert [item.instance for item in path.steps] == ["_43_", "_44_", "_45_", "_47_", "_52_", "_53_", "_56_",
                                                      "_57_", "_64_", "_77_", "_78_"]
    assert [item.input_pin for item in path.steps] == ["A", "B", "A", "A2", "A", "B1", "A", "B1", "A", "B", "A"]
    assert {item.output_pin for item in path.steps} == {"Y"}
    assert [item.output_edge for item in path.steps] == ["fall", "rise"] * 5 + ["fall"]
    assert [item.input_edge for item in path.steps[1:]] == [item.output_edge for item in path.steps[:-1]]
    assert path.steps[0] == mapped.Step("_43_", INV, "A", "rise", "Y", "fall", 0.0388, 0.0400, 2.0404)
    assert path.steps[3] == mapped.Step("_47_", "sky130_fd_sc_hd__o21ai_2", "A2", "fall", "Y", "rise",
                                       0.8732, 0.1059, 5.9902)
    assert sum(item.delay for item in path.steps) == pytest.approx(path.arrival, abs=1e-3)


@pytest.mark.parametrize("text", ["", "   \n\n"])
def test_empty_report_fails(text):
    with pytest.raises(PathError, match="empty"):
        mapped.read_path(text)


def test_report_without_path_table_fails():
    with pytest.raises(PathError, match="no path table"):
        mapped.read_path("Startpoint: b[0] (input port clocked by vclk)\nNo paths found.\n")


def test_line_not_understood_fails(report):
    # A pin line that lost its cell type
    line = "             0.1059    0.0000    1.0359 v _47_/A2 (sky130_fd_sc_hd__o21ai_2)\n"
    assert line in report
    with pytest.raises(PathError, match=r"not understood: '0.1059 .* _47_/A2'"):
        mapped.read_path(report.replace(line, line.replace(" (sky130_fd_sc_hd__o21ai_2)", "")))


def test_report_without_arrival_fails(report):
    cut = report[:report.index("5.3433   data arrival time")]
    with pytest.raises(PathError, match="no data arrival time"):
        mapped.read_path(cut)


def test_unpaired_pins_fail(report):
    lines = [line for line in report.splitlines(keepends=True) if "_45_/A " not in line]
    with pytest.raises(PathError, match="do not pair up"):
        mapped.read_path("".join(lines))


def test_pins_of_two_cells_fail(report):
    lines = [line for line in report.splitlines(keepends=True) if "_45_/A " not in line and "_47_/A2 " not in line]
    with pytest.raises(PathError, match="_45_/Y and _47_/Y are not one cell's"):
        mapped.read_path("".join(lines))


# ----------------------------------------------------------------------------
# Sensitisation
# ----------------------------------------------------------------------------
# paths_sensitised.v: y = xnor(nand(a, b), c) and z = nand(c, d). A rise on a
# reaches y only with b high, and y then falls with c high and rises with c
# low. d is free in both.

@pytest.fixture(scope="module")
def sensitised():
    return mapped.Logic(mapped.read_netlist(VECTOR), FUNCTIONS)


A_TO_Y_FALL = mapped.TimedPath("a", "rise", "y", "fall",
                              (step("_0_", NAND2, "A", "rise", "fall"), step("_1_", XNOR2, "A", "fall", "fall")), 0.2)
A_TO_Y_RISE = mapped.TimedPath("a", "rise", "y", "rise",
                              (step("_0_", NAND2, "A", "rise", "fall"), step("_1_", XNOR2, "A", "fall", "rise")), 0.2)
C_TO_Y_RISE = mapped.TimedPath("c", "rise", "y", "rise", (step("_1_", XNOR2, "B", "rise", "rise"),), 0.1)


def solved(logic, path, folder, still=False):
    return vectors.solve(logic, [vectors.Question(path, still=still)], folder)[0]


def test_side_input_moving_with_the_start_blocks(tmp_path):
    logic = mapped.Logic(mapped.read_netlist(BLOCKED), FUNCTIONS)
    path = mapped.TimedPath("a", "rise", "y", "fall", (step("_1_", NAND2, "A", "rise", "fall"),), 0.1)
    for level in (0, 1):
        assert mapped.blocked(logic, path, {"b": level}, still=True) == "side input _1_/B moves with the start"

        # y = nand(a, !a) holds high whatever b is
        assert mapped.blocked(logic, path, {"b": level}) == "_1_/Y goes 1 -> 1, not 1 -> 0"
    assert solved(logic, path, tmp_path, still=True) is None
    assert solved(logic, path, tmp_path) is None


def test_vector_of_a_falling_end(sensitised, tmp_path):
    vector = solved(sensitised, A_TO_Y_FALL, tmp_path, still=True)
    assert {bit: vector[bit] for bit in ("b", "c")} == {"b": 1, "c": 1}
    assert mapped.blocked(sensitised, A_TO_Y_FALL, vector, still=True) is None


def test_vector_of_a_rising_end(sensitised, tmp_path):
    vector = solved(sensitised, A_TO_Y_RISE, tmp_path, still=True)
    assert {bit: vector[bit] for bit in ("b", "c")} == {"b": 1, "c": 0}
    assert mapped.blocked(sensitised, A_TO_Y_RISE, vector, still=True) is None


def test_vector_of_a_one_cell_path(sensitised, tmp_path):
    vector = solved(sensitised, C_TO_Y_RISE, tmp_path, still=True)
    assert set(vector) == {"a", "b", "d"}
    assert mapped.blocked(sensitised, C_TO_Y_RISE, vector, still=True) is None


def test_reasons_of_blocked_vectors(sensitised):
    assert mapped.blocked(sensitised, A_TO_Y_FALL, {"b": 0, "c": 1, "d": 0}) == "_0_/Y goes 1 -> 1, not 1 -> 0"
    assert mapped.blocked(sensitised, A_TO_Y_FALL, {"b": 1, "c": 0, "d": 0}) == "_1_/Y goes 0 -> 1, not 1 -> 0"
    assert mapped.blocked(sensitised, A_TO_Y_FALL, {"b": 1, "c": 1, "d": 1}) is None


def test_side_input_that_ends_controlling_blocks():
    # z = nand(c, d) with c rising and d low: z holds high
    logic = mapped.Logic(mapped.read_netlist(VECTOR), FUNCTIONS)
    path = mapped.TimedPath("c", "rise", "z", "fall", (step("_2_", NAND2, "A", "rise", "fall"),), 0.1)
    assert mapped.blocked(logic, path, {"a": 0, "b": 0, "d": 0}) == "_2_/Y goes 1 -> 1, not 1 -> 0"
    assert mapped.blocked(logic, path, {"a": 0, "b": 0, "d": 1}) is None


def test_cell_without_function_fails():
    with pytest.raises(PathError, match=f"_1_: cell {XNOR2} has no function"):
        mapped.Logic(mapped.read_netlist(VECTOR), {INV: "!A", NAND2: "!(A&B)"})


def test_start_that_is_no_input_fails(sensitised, tmp_path):
    path = mapped.TimedPath("y", "rise", "z", "fall", (step("_2_", NAND2, "A", "rise", "fall"),), 0.1)
    with pytest.raises(PathError, match="starts at y, which is not an input bit"):
        solved(sensitised, path, tmp_path)


def test_seventeen_inputs_are_searched(tmp_path):
    bits = [f"d[{k}]" for k in range(17)]
    cells = [mapped.Instance(NAND2, "_0_", {"A": bits[0], "B": bits[1], "Y": "n0"})]
    cells += [mapped.Instance(NAND2, f"_{k}_", {"A": f"n{k - 1}", "B": bits[k + 1], "Y": f"n{k}"}) for k in range(1, 16)]
    netlist = mapped.Netlist("wide", bits, ["n15"], cells)
    steps, edge = [], "rise"
    for k in range(16):
        after = "fall" if edge == "rise" else "rise"
        steps.append(step(f"_{k}_", NAND2, "A", edge, after))
        edge = after
    path = mapped.TimedPath(bits[0], "rise", "n15", edge, tuple(steps), 1.6)
    logic = mapped.Logic(netlist, FUNCTIONS)
    vector = solved(logic, path, tmp_path, still=True)
    assert vector == {bit: 1 for bit in bits[1:]}


# ----------------------------------------------------------------------------
# Path script and path comparison
# ----------------------------------------------------------------------------

def test_script_holds_inputs_and_disables_side_arcs():
    netlist = mapped.read_netlist(VECTOR)
    lines = paths.path_script(netlist, A_TO_Y_FALL, {"b": 1, "c": 1, "d": 0}).splitlines()
    assert [line for line in lines if line.startswith("set_case_analysis")] == [
        "set_case_analysis 1 [get_ports {b}]",
        "set_case_analysis 1 [get_ports {c}]",
        "set_case_analysis 0 [get_ports {d}]"]
    assert [line for line in lines if line.startswith("set_disable_timing")] == [
        "set_disable_timing -from B -to Y [get_cells {_0_}]",
        "set_disable_timing -from B -to Y [get_cells {_1_}]"]
    assert "-rise_from [get_ports {a}]" in lines[5]
    assert "-fall_through [get_pins {_0_/Y}]" in lines[6]
    assert "-fall_through [get_pins {_1_/Y}]" in lines[7]
    assert "-fall_to [get_ports {y}]" in lines[8]
    assert not any("_2_" in line for line in lines)


def test_script_of_the_adder_path(report):
    path = mapped.read_path(report)
    pins = {INV: ("A", "Y"), NAND2: ("A", "B", "Y"), "sky130_fd_sc_hd__o21ai_2": ("A1", "A2", "B1", "Y")}
    others = ["a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "ci"]
    cells = [mapped.Instance(item.cell, item.instance, {pin: f"{item.instance}{pin}" for pin in pins[item.cell]})
             for item in path.steps]
    netlist = mapped.Netlist("adder4", others + ["b[0]"], ["s[3]"], cells)
    text = paths.path_script(netlist, path, {bit: 0 for bit in others})

    # Three inverters, five nand2 and three o21ai on the path
    settings = text.split("report_checks")[0]
    assert settings.count("set_case_analysis") == 8 and "{b[0]}" not in settings
    assert settings.count("set_disable_timing") == 3 * 0 + 5 * 1 + 3 * 2
    for item in path.steps:
        through = "-rise_through" if item.output_edge == "rise" else "-fall_through"
        assert f"{through} [get_pins {{{item.instance}/Y}}]" in text
    assert text.count("_through") == 11


def test_script_retimes_the_same_path(tmp_path, sensitised):
    if not LIBRARY.is_file():
        pytest.fail(f"no written library found: {LIBRARY}")
    vector = solved(sensitised, A_TO_Y_FALL, tmp_path, still=True)
    script = tmp_path / "paths_sensitised_path.tcl"
    script.write_text(paths.path_script(sensitised.netlist, A_TO_Y_FALL, vector))
    retimed = sta.report_paths(VECTOR, "paths_sensitised", LIBRARY, tmp_path, 40e-12, 5e-15, script=script,
                               name="path")
    assert paths.same_path(A_TO_Y_FALL, mapped.read_path(retimed.text)) is None


def test_same_path_of_equal_reports(report):
    assert paths.same_path(mapped.read_path(report), mapped.read_path(report)) is None


@pytest.mark.parametrize("order", ["first", "second"])
def test_same_path_of_another_instance(order):
    other = mapped.TimedPath("a", "rise", "y", "fall",
                            (step("_9_", NAND2, "A", "rise", "fall"), step("_1_", XNOR2, "A", "fall", "fall")), 0.2)
    pair = (A_TO_Y_FALL, other) if order == "first" else (other, A_TO_Y_FALL)
    reason = paths.same_path(*pair)
    assert reason is not None and "_0_/A" in reason and "_9_/A" in reason


@pytest.mark.parametrize("order", ["first", "second"])
def test_same_path_of_another_start_edge(order):
    other = mapped.TimedPath("a", "fall", "y", "fall",
                            (step("_0_", NAND2, "A", "fall", "rise"), step("_1_", XNOR2, "A", "rise", "fall")), 0.2)
    pair = (A_TO_Y_FALL, other) if order == "first" else (other, A_TO_Y_FALL)
    reason = paths.same_path(*pair)
    assert reason is not None and "is not the path's ends" in reason
    assert f"a {pair[1].start_edge} -> y fall" in reason


@pytest.mark.parametrize("order", ["first", "second"])
def test_same_path_of_another_end_edge(order):
    pair = (A_TO_Y_FALL, A_TO_Y_RISE) if order == "first" else (A_TO_Y_RISE, A_TO_Y_FALL)
    reason = paths.same_path(*pair)
    assert reason is not None and f"a rise -> y {pair[1].end_edge} is not the path's ends" in reason


# The xnor's output edge differs while every input pin and edge agree
XNOR_RISE = mapped.TimedPath("a", "rise", "y", "fall",
                            (step("_1_", XNOR2, "A", "rise", "rise"), step("_2_", XNOR2, "A", "rise", "fall")), 0.2)
XNOR_FALL = mapped.TimedPath("a", "rise", "y", "fall",
                            (step("_1_", XNOR2, "A", "rise", "fall"), step("_2_", XNOR2, "A", "fall", "fall")), 0.2)


@pytest.mark.parametrize("order", ["first", "second"])
def test_same_path_of_another_output_edge_differs(order):
    pair = (XNOR_RISE, XNOR_FALL) if order == "first" else (XNOR_FALL, XNOR_RISE)
    assert paths.same_path(*pair) is not None


@pytest.mark.parametrize("order", ["first", "second"])
def test_same_path_names_another_output_edge(order):
    pair = (XNOR_RISE, XNOR_FALL) if order == "first" else (XNOR_FALL, XNOR_RISE)
    reason = paths.same_path(*pair)
    assert "_1_/Y" in reason and "rise" in reason and "fall" in reason


# ----------------------------------------------------------------------------
# Arrival on the waveforms
# ----------------------------------------------------------------------------
# Piecewise-linear ramps on a 1 ps grid, with their corners off the grid, so
# every 50% crossing lies inside one straight segment.

VDD   = 1.8
TIME  = np.linspace(0.0, 1e-9, 1001)
NAMES = ["a (in0)", "_0_/Y (n1)", "_1_/Y (out0)"]


def ramp(start, end, rise):
    low, high = (0.0, VDD) if rise else (VDD, 0.0)
    return np.interp(TIME, [start, end], [low, high])


def test_arrival_of_known_crossings():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(200.6e-12, 260.6e-12, False)
    end = ramp(300.2e-12, 320.2e-12, True)
    arrival, times = paths.path_arrival(TIME, start, [middle, end], VDD, "rise", ["fall", "rise"], NAMES)
    assert arrival == pytest.approx(310.2e-12 - 120.3e-12, abs=1e-18)
    assert times == pytest.approx([230.6e-12 - 120.3e-12, 310.2e-12 - 120.3e-12], abs=1e-18)


def test_arrival_of_a_falling_start():
    start = ramp(50.5e-12, 90.5e-12, False)
    end = ramp(150.5e-12, 170.5e-12, True)
    arrival, times = paths.path_arrival(TIME, start, [end], VDD, "fall", ["rise"], NAMES[::2])
    assert arrival == pytest.approx(90e-12, abs=1e-18)
    assert times == pytest.approx([90e-12], abs=1e-18)


def test_net_that_never_toggles_is_a_short_run():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(200.6e-12, 260.6e-12, False)
    with pytest.raises(ShortRun, match=r"_1_/Y \(out0\) does not toggle"):
        paths.path_arrival(TIME, start, [middle, np.zeros_like(TIME)], VDD, "rise", ["fall", "rise"], NAMES)
    assert issubclass(ShortRun, MeasureError)


def test_glitch_fails():
    start = ramp(100.3e-12, 140.3e-12, True)
    glitch = np.interp(TIME, [200.6e-12, 220.6e-12, 240.6e-12, 260.6e-12, 280.6e-12], [VDD, 0.0, VDD, VDD, 0.0])
    end = ramp(300.2e-12, 320.2e-12, True)
    with pytest.raises(MeasureError, match=r"_0_/Y \(n1\) crosses 50% 2 times on its fall and 1 times back") as caught:
        paths.path_arrival(TIME, start, [glitch, end], VDD, "rise", ["fall", "rise"], NAMES)
    assert not isinstance(caught.value, ShortRun)


def test_wrong_edge_fails():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(200.6e-12, 260.6e-12, True)
    end = ramp(300.2e-12, 320.2e-12, True)
    with pytest.raises(MeasureError, match="1 times the other way and never on its fall") as caught:
        paths.path_arrival(TIME, start, [middle, end], VDD, "rise", ["fall", "rise"], NAMES)
    assert not isinstance(caught.value, (ShortRun, paths.Refused))


def test_net_before_its_driver_fails():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(300.2e-12, 320.2e-12, False)
    end = ramp(200.6e-12, 260.6e-12, True)
    with pytest.raises(MeasureError, match="switches before the net that drives it") as caught:
        paths.path_arrival(TIME, start, [middle, end], VDD, "rise", ["fall", "rise"], NAMES)
    assert not isinstance(caught.value, ShortRun)


def test_net_before_the_start_fails():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(50.5e-12, 90.5e-12, False)
    with pytest.raises(MeasureError, match="switches before the net that drives it"):
        paths.path_arrival(TIME, start, [middle], VDD, "rise", ["fall"], NAMES[:2])


def test_glitch_is_a_refusal():
    start = ramp(100.3e-12, 140.3e-12, True)
    glitch = np.interp(TIME, [200.6e-12, 220.6e-12, 240.6e-12, 260.6e-12, 280.6e-12], [VDD, 0.0, VDD, VDD, 0.0])
    end = ramp(300.2e-12, 320.2e-12, True)
    with pytest.raises(paths.Refused, match="2 times on its fall"):
        paths.path_arrival(TIME, start, [glitch, end], VDD, "rise", ["fall", "rise"], NAMES)


# A side input of the second cell (_1_) that switches before or after the
# first cell's output, its path input, at 230.6 ps

SIDE = "_1_/B (n2)"


def test_side_input_settling_before_its_path_input_passes():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(200.6e-12, 260.6e-12, False)
    end = ramp(300.2e-12, 320.2e-12, True)
    side = ramp(150.4e-12, 170.4e-12, True)
    arrival, _ = paths.path_arrival(TIME, start, [middle, end], VDD, "rise", ["fall", "rise"], NAMES,
                                    [(1, side, SIDE)])
    assert arrival == pytest.approx(310.2e-12 - 120.3e-12, abs=1e-18)


def test_side_input_crossing_after_its_path_input_is_refused():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(200.6e-12, 260.6e-12, False)
    end = ramp(300.2e-12, 320.2e-12, True)
    side = ramp(230.7e-12, 250.7e-12, True)
    with pytest.raises(paths.Refused, match=r"side input _1_/B \(n2\) crosses 50% at 120.4 ps, not before its "
                                            r"cell's path input at 110.3 ps"):
        paths.path_arrival(TIME, start, [middle, end], VDD, "rise", ["fall", "rise"], NAMES, [(1, side, SIDE)])


def test_side_input_crossing_with_its_path_input_is_refused():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(200.6e-12, 260.6e-12, False)
    end = ramp(300.2e-12, 320.2e-12, True)
    with pytest.raises(paths.Refused, match="not before its cell's path input"):
        paths.path_arrival(TIME, start, [middle, end], VDD, "rise", ["fall", "rise"], NAMES,
                           [(1, ramp(200.6e-12, 260.6e-12, True), SIDE)])


def test_side_input_that_glitches_back_after_its_path_input_is_refused():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(200.6e-12, 260.6e-12, False)
    end = ramp(300.2e-12, 320.2e-12, True)
    side = np.interp(TIME, [150.4e-12, 170.4e-12, 240.5e-12, 250.5e-12, 260.5e-12, 270.5e-12],
                     [0.0, VDD, VDD, 0.0, 0.0, VDD])
    with pytest.raises(paths.Refused, match="not before its cell's path input"):
        paths.path_arrival(TIME, start, [middle, end], VDD, "rise", ["fall", "rise"], NAMES, [(1, side, SIDE)])


def test_still_side_input_passes():
    start = ramp(100.3e-12, 140.3e-12, True)
    middle = ramp(200.6e-12, 260.6e-12, False)
    end = ramp(300.2e-12, 320.2e-12, True)
    arrival, _ = paths.path_arrival(TIME, start, [middle, end], VDD, "rise", ["fall", "rise"], NAMES,
                                    [(0, np.full_like(TIME, VDD), "_0_/B (in1)"), (1, np.zeros_like(TIME), SIDE)])
    assert arrival == pytest.approx(310.2e-12 - 120.3e-12, abs=1e-18)


def test_side_input_of_no_path_cell_fails():
    start = ramp(100.3e-12, 140.3e-12, True)
    end = ramp(300.2e-12, 320.2e-12, True)
    with pytest.raises(MeasureError, match="names path cell 1, of 1"):
        paths.path_arrival(TIME, start, [end], VDD, "rise", ["rise"], NAMES[::2], [(1, np.zeros_like(TIME), SIDE)])


def test_path_bench_refuses_thresholds_other_than_half_the_supply(tmp_path):
    thresholds = Thresholds(0.5, 0.5, 0.4, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    config = config_module.load(ROOT)
    with pytest.raises(PathError, match="not the 50% at which path nets are timed"):
        paths.PathBench(config, None, [], "", tmp_path, None, thresholds)


# ----------------------------------------------------------------------------
# Cells of two libraries
# ----------------------------------------------------------------------------
# sta_adder4_mixed.v holds hd and hdll cells. The hd library's header has a
# slew derate of 1 and the hdll one's 0.75, so a 40 ps port transition is a
# straight ramp of 66.7 ps into an hd cell and 50 ps into an hdll cell.

def require_libraries():
    for path in (LIBRARY, HDLL):
        if not path.is_file():
            pytest.fail(f"no written library found: {path}")


@pytest.fixture(scope="module")
def mixed():
    return mapped.read_netlist(MIXED)


@pytest.mark.parametrize("order", ["hd first", "hdll first"])
def test_thresholds_of_each_library(mixed, order):
    require_libraries()
    libraries = [LIBRARY, HDLL] if order == "hd first" else [HDLL, LIBRARY]
    found = paths.thresholds_of(libraries, mixed)
    assert set(found) == {instance.kind for instance in mixed.instances}
    for kind, thresholds in found.items():
        assert thresholds.derate == (0.75 if kind.startswith(f"{TWINS}__") else 1.0), kind
    assert paths.thresholds_of([LIBRARY], mapped.read_netlist(VECTOR)).derate == 1.0


@pytest.mark.parametrize("order", ["hd first", "hdll first"])
def test_functions_of_each_library(mixed, order):
    require_libraries()
    libraries = [LIBRARY, HDLL] if order == "hd first" else [HDLL, LIBRARY]
    found = paths.functions_of(libraries, mixed)
    assert found["sky130_fd_sc_hd__nand2_1"] == found[f"{TWINS}__nand2_1"] == "(!A) | (!B)"
    assert set(found) == {instance.kind for instance in mixed.instances}


def test_function_of_a_cell_in_neither_library_fails(mixed):
    require_libraries()
    with pytest.raises(sta.StaError, match=f"cell {TWINS}__inv_4, {TWINS}__nand2_1, {TWINS}__xnor2_1 "
                                           f"not found in {LIBRARY.name}$"):
        paths.functions_of([LIBRARY], mixed)


def start_ramp(bench, path, vector):
    """The start source's ramp time in the commands of one run."""
    source = paths.source_name(bench.netlist, path.start)
    line = next(command for command in bench._commands(paths.Point(1.8, 25.0), path, vector, 1e-9)
                if command.startswith(f"alter @{source}[pulse]"))
    return float(line.split()[7])


def mixed_bench(mixed, thresholds, folder):
    config = config_module.load(ROOT)
    kinds = sorted({instance.kind for instance in mixed.instances})
    files = [ROOT / "netlists" / "extracted" / f"{kind}.spice" for kind in kinds]
    return paths.PathBench(config, mixed, files, "* no models", folder, None, thresholds, version="test")


def test_start_ramp_follows_the_first_cell(mixed, tmp_path):
    require_libraries()
    bench = mixed_bench(mixed, paths.thresholds_of([LIBRARY, HDLL], mixed), tmp_path)
    vector = {bit: 0 for bit in mixed.inputs}

    # a[0] drives _0_ (hd xnor2_1) and _3_ (hdll nand2_1)
    into_hd = mapped.TimedPath("a[0]", "rise", "s[0]", "rise",
                               (step("_0_", "sky130_fd_sc_hd__xnor2_1", "A", "rise", "fall"),
                                step("_1_", "sky130_fd_sc_hd__xnor2_1", "A", "fall", "rise")), 0.2)
    into_hdll = mapped.TimedPath("a[0]", "rise", "co", "rise",
                                 (step("_3_", f"{TWINS}__nand2_1", "A", "rise", "fall"),), 0.1)
    assert start_ramp(bench, into_hd, vector) == pytest.approx(40e-12 / 0.6, rel=1e-5)
    assert start_ramp(bench, into_hdll, vector) == pytest.approx(40e-12 * 0.75 / 0.6, rel=1e-5)


def test_start_cell_without_thresholds_fails(mixed, tmp_path):
    require_libraries()
    thresholds = paths.thresholds_of([LIBRARY, HDLL], mixed)
    del thresholds[f"{TWINS}__nand2_1"]
    bench = mixed_bench(mixed, thresholds, tmp_path)
    path = mapped.TimedPath("a[0]", "rise", "co", "rise", (step("_3_", f"{TWINS}__nand2_1", "A", "rise", "fall"),), 0.1)
    with pytest.raises(PathError, match=f"no thresholds of {TWINS}__nand2_1, the first cell of the path"):
        start_ramp(bench, path, {bit: 0 for bit in mixed.inputs})


def test_one_library_off_half_the_supply_is_refused(mixed, tmp_path):
    require_libraries()
    thresholds = paths.thresholds_of([LIBRARY, HDLL], mixed)
    thresholds[f"{TWINS}__inv_4"] = Thresholds(0.5, 0.5, 0.5, 0.4, 0.2, 0.8, 0.2, 0.8, 0.75)
    with pytest.raises(PathError, match=f"of {TWINS}__inv_4 are not the 50%"):
        mixed_bench(mixed, thresholds, tmp_path)


@pytest.fixture(scope="module")
def mixed_timed(tmp_path_factory):
    """The mixed adder's longest sensitised path at tt_025C_1v80 in ngspice,
    run once in a process of its own."""
    require_libraries()
    folder = tmp_path_factory.mktemp("mixed")
    config = config_module.load(ROOT)
    setting = config.paths
    libraries = [str(LIBRARY), str(HDLL)]
    report = sta.report_paths(MIXED, "adder4", libraries, folder, setting.input_transition_s, setting.output_load_f,
                              count=setting.path_count)
    item = {"corner": "tt_025C_1v80", "libraries": libraries, "folder": str(folder), "mapped": str(MIXED),
            "paths": mapped.read_paths(report.text)}
    thresholds = paths.thresholds_of(libraries, mapped.read_netlist(MIXED))
    found = runner.isolated(paths.path_task, str(ROOT), str(MIXED), "tt", thresholds, [item],
                            folder=str(folder / "spice"), cache=str(folder / "cache"))
    return found[0]


def test_mixed_path_within_the_bound(mixed_timed):
    assert "failed" not in mixed_timed, mixed_timed.get("failed")
    kinds = {item.cell.split("__")[0] for item in mixed_timed["path"].steps}
    assert kinds == {"sky130_fd_sc_hd", TWINS}
    spice = mixed_timed["arrival"]
    error = 100 * (mixed_timed["own"].arrival * 1e-9 - spice) / spice
    print(f"sta_adder4_mixed.v at tt_025C_1v80: path {mixed_timed['rank']}, {len(mixed_timed['path'].steps)} cells, "
          f"OpenSTA {mixed_timed['own'].arrival * 1e3:.1f} ps, ngspice {spice * 1e12:.1f} ps, {error:+.2f}%")
    assert abs(error) <= config_module.load(ROOT).paths.bound_pct, f"{error:+.2f}%"


# ----------------------------------------------------------------------------
# [paths] of the hdll library
# ----------------------------------------------------------------------------

def in_twins_paths(old, new):
    """A change made inside [paths.sky130_fd_sc_hdll] only."""
    def change(text):
        head, tail = text.split(f"\n[paths.{TWINS}]\n")
        assert tail.count(old) == 1, old
        return f"{head}\n[paths.{TWINS}]\n{tail.replace(old, new, 1)}"
    return change


def loaded(tmp_path, change):
    (tmp_path / "judro.toml").write_text(change((ROOT / "judro.toml").read_text()))
    return config_module.load(tmp_path)


def test_twins_timed_on_their_own_designs_and_corners():
    setting = config_module.load(ROOT).paths
    assert setting.library == "sky130_fd_sc_hd"
    assert setting.libraries == ("sky130_fd_sc_hd", TWINS)
    assert setting.designs_of("sky130_fd_sc_hd") == setting.designs
    assert setting.designs_of(TWINS) == ("adder4",)
    assert setting.corners_of(TWINS)[0] == "tt_025C_1v80"
    with pytest.raises(config_module.ConfigError, match=r"\[paths\] times no library nokit"):
        setting.designs_of("nokit")


def test_sample_corners_of_each_library():
    config = config_module.load(ROOT)
    assert timing_commands.sample_paths_corners(config) == ["tt_025C_1v80", "ss_n40C_1v60"]
    assert timing_commands.sample_paths_corners(config, TWINS) == ["tt_025C_1v80"]


@pytest.mark.parametrize("old, new, message", [
    (f"[paths.{TWINS}]", "[paths.nokit]", r"\[paths.nokit\]: names no other \[liberty\] library"),
    (f"[paths.{TWINS}]", "[paths.sky130_fd_sc_hd]", r"\[paths.sky130_fd_sc_hd\]: names no other"),
    ('designs = ["adder4"]', 'designs = ["adder4"]\nsteps = 3', r"unknown key 'steps'"),
    ('designs = ["adder4"]', "", r"\[paths.sky130_fd_sc_hdll\]: missing key 'designs'"),
    ('designs = ["adder4"]', 'designs = []', r"designs takes the names of designs/NAME\.v"),
    ('designs = ["adder4"]', 'designs = ["adder4", "adder4"]', "designs names a design twice"),
    ('designs = ["adder4"]', 'designs = "adder4"', "designs and corners take lists of names"),
    ('corners = ["tt_025C_1v80",', 'corners = ["tt_100C_1v80",',
     r"corner tt_100C_1v80 is not a \[liberty\] corner of sky130_fd_sc_hdll"),
    ('corners = ["tt_025C_1v80", "tt_085C_1v80", "tt_025C_1v50", "tt_n40C_1v20", "tt_150C_1v80"]', "corners = []",
     r"\[paths.sky130_fd_sc_hdll\]: corners is empty"),
])
def test_garbled_twins_paths_fail(tmp_path, old, new, message):
    change = in_twins_paths(old, new) if not old.startswith("[paths.") else \
        (lambda text: text.replace(old, new, 1))
    with pytest.raises(config_module.ConfigError, match=message):
        loaded(tmp_path, change)


def test_twins_corner_left_out_whole_fails(tmp_path):
    def change(text):
        text = text.replace("[liberty.left_out]\n",
                            '[liberty.left_out]\n"sky130_fd_sc_hdll/tt_085C_1v80" = "every cell misses"\n', 1)
        return text
    with pytest.raises(config_module.ConfigError, match=r"\[paths.sky130_fd_sc_hdll\]: corner tt_085C_1v80 has no "
                                                        r"library \(every cell misses\)"):
        loaded(tmp_path, change)


def test_twins_sample_without_a_paths_corner_fails(tmp_path):
    config = loaded(tmp_path, in_twins_paths('corners = ["tt_025C_1v80", ', "corners = ["))
    with pytest.raises(config_module.ConfigError, match=r"no corner of \[paths.sky130_fd_sc_hdll\] is in the "
                                                        r"\[liberty\] sample"):
        timing_commands.sample_paths_corners(config, TWINS)


@pytest.mark.parametrize("arguments, message", [
    (["--library", "nokit"], r"\[paths\] times no library nokit"),
    (["--library", TWINS, "--design", "parity8"], r"design parity8 is not in \[paths.sky130_fd_sc_hdll\] designs"),
    (["--library", TWINS, "--corner", "tt_100C_1v80"],
     r"corner tt_100C_1v80 is not in \[paths.sky130_fd_sc_hdll\] corners"),
])
def test_paths_of_another_library_refused(tmp_path, capsys, arguments, message):
    assert cli.main(["--root", str(ROOT), "paths", *arguments, "--folder", str(tmp_path)]) == 2
    assert re.search(message, capsys.readouterr().err)


def test_twins_bench_holds_the_paths_bounds():
    signoff = tomllib.loads((ROOT / "signoff" / "judro_hdll.toml").read_text())
    config = config_module.load(ROOT)
    setting = config.paths
    benches = [bench for bench in signoff["bench"] if bench["name"].startswith("paths_")]
    assert [bench["name"] for bench in benches] == [f"paths_hdll_{design}" for design in setting.designs_of(TWINS)]
    for bench, design in zip(benches, setting.designs_of(TWINS)):
        assert bench["cell"] in signoff["library"]["cells"] and bench["cell"].startswith(f"{TWINS}__")
        assert f"--library {TWINS} --design {design} --sample" in bench["command"]
        rows = {spec["figure"]: spec for spec in signoff["spec"] if spec["figure"].startswith(f"{bench['name']}.")}
        assert rows[f"{bench['name']}.path_error_pct"]["max"] == setting.bound_pct
        assert rows[f"{bench['name']}.sdf_error_pct"]["max"] == setting.sdf_bound_pct
        assert rows[f"{bench['name']}.corners_timed"]["min"] == len(timing_commands.sample_paths_corners(config, TWINS))


# ----------------------------------------------------------------------------
# ss corners
# ----------------------------------------------------------------------------

HALF  = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
NAND2_ADDER = CASES / "sta_adder4_nand2.v"


def signoff_run(monkeypatch, tmp_path, process):
    """The variables that signoff gives a paths bench run at one corner."""
    header = tmp_path / "header.spice"
    header.write_text(f"* {process}\n")
    for name, value in {"SIGNOFF_NETLIST": ROOT / "netlists" / "extracted" / f"{NAND2}.spice",
                        "SIGNOFF_HEADER": header, "SIGNOFF_DIR": tmp_path / "run",
                        "SIGNOFF_PROCESS": process}.items():
        monkeypatch.setenv(name, str(value))


@pytest.fixture
def prepared(monkeypatch):
    """The corners that judro paths maps a design at; the mapping stops
    there, so nothing is simulated."""
    seen = []

    def stop(config, design, corner, libraries, folder):
        seen.append(corner.name)
        raise PathError("stopped before the mapping")

    def refuse(*_, **__):
        raise AssertionError("a run was started")

    monkeypatch.setattr(paths, "prepare", stop)
    monkeypatch.setattr(runner, "run_tasks", refuse)
    return seen


def test_playback_deck_at_an_ss_corner_holds_the_ss_section(monkeypatch, tmp_path):
    config = config_module.load(ROOT)
    corner = config.corner("ss_n40C_1v60")
    taken = []

    def hold(bench, netlist, point, item, setting, progress):
        taken.append((bench, point))
        return {"rank": 1, "arrival": 1e-9, "solver_calls": 1}

    monkeypatch.setattr(paths, "time_design", hold)
    paths.path_task(str(ROOT), str(NAND2_ADDER), corner.section, HALF, [{"corner": corner.name}],
                    folder=str(tmp_path), cache=str(tmp_path / "cache"))
    (bench, point), = taken
    deck = bench.deck.read_text()
    assert kit_line(config, "ss") in deck and kit_line(config, "tt") not in deck
    assert re.search(r"^vpwr\s+vpwr\s+0\s+dc 1\.6$", deck, re.MULTILINE)
    assert (point.vdd, point.temp) == (1.6, -40.0)
    vector = {bit: 0 for bit in bench.netlist.inputs}
    commands = bench._commands(point, mapped.TimedPath("a[0]", "rise", "co", "rise", (), 1.0), vector, 1e-9)
    assert "alter vpwr dc = 1.6" in commands and any(" temp=-40" in line for line in commands)


def kit_line(config, section):
    from judro.core import kit
    return kit.models_line(config, section)


@pytest.mark.parametrize("process, corners", [("tt", ["tt_025C_1v80"]), ("ss", ["ss_n40C_1v60"])])
def test_signoff_run_times_the_sample_corners_of_its_section(monkeypatch, tmp_path, prepared, process, corners):
    signoff_run(monkeypatch, tmp_path, process)
    assert cli.main(["--root", str(ROOT), "paths", "--design", "parity8", "--sample",
                     "--libraries", str(ROOT / "liberty")]) == 1
    assert prepared == corners


def test_signoff_run_of_a_section_without_a_paths_corner_fails(monkeypatch, tmp_path, prepared, capsys):
    signoff_run(monkeypatch, tmp_path, "ff")
    assert cli.main(["--root", str(ROOT), "paths", "--design", "parity8", "--sample"]) == 2
    assert "signoff gave the ff models, and no corner of tt_025C_1v80, ss_n40C_1v60 lies in the ff section" in \
        capsys.readouterr().err
    assert prepared == []


def test_library_that_cannot_build_a_design_refused_before_any_run(tmp_path, monkeypatch, capsys):
    def refuse(*_, **__):
        raise AssertionError("a run was started")

    monkeypatch.setattr(runner, "run_tasks", refuse)
    root = tmp_path / "project"
    root.mkdir()
    for name in ("designs", "netlists", "decks", "liberty"):
        (root / name).symlink_to(ROOT / name)
    text = (ROOT / "judro.toml").read_text().replace('"ss_n40C_1v28"]', '"ss_n40C_1v28", "ss_n40C_1v35"]', 1)
    (root / "judro.toml").write_text(text)
    assert cli.main(["--root", str(root), "paths", "--design", "parity8", "--corner", "ss_n40C_1v35",
                     "--libraries", str(root / "liberty"), "--folder", str(tmp_path / "run")]) == 1
    assert "FAILED parity8 at ss_n40C_1v35" in capsys.readouterr().err
    assert "cells sky130_fd_sc_hd__inv_4 cannot build every design" in \
        (tmp_path / "run" / "paths.json").read_text()


# ----------------------------------------------------------------------------
# Untimed pairs
# ----------------------------------------------------------------------------

def untimed_config(tmp_path, entries):
    text = (ROOT / "judro.toml").read_text()
    head, tail = text.split("[paths.untimed]\n", 1)
    body, rest = tail.split("\n\n", 1)
    (tmp_path / "judro.toml").write_text(f"{head}[paths.untimed]\n{entries}\n\n{rest}")
    return config_module.load(tmp_path)


def test_untimed_pairs_read():
    setting = config_module.load(ROOT).paths
    assert ("mult4", "ss_n40C_1v60") in setting.untimed
    assert setting.untimed_of("sky130_fd_sc_hd") is setting.untimed
    assert setting.untimed_of(TWINS) == {}


@pytest.mark.parametrize("entries, message", [
    ('"nokit/ss_n40C_1v60" = "reason"', "untimed nokit/ss_n40C_1v60 names no design and corner"),
    ('"mult4/ss_n40C_1v35" = "reason"', "untimed mult4/ss_n40C_1v35 names no design and corner"),
    ('"mult4" = "reason"', "untimed mult4 names no design and corner"),
    ('"mult4/ss_n40C_1v60" = " "', "untimed mult4/ss_n40C_1v60 needs its reason"),
    ('"mult4/ss_n40C_1v60" = 3', "untimed mult4/ss_n40C_1v60 needs its reason"),
])
def test_garbled_untimed_pairs_fail(tmp_path, entries, message):
    with pytest.raises(config_module.ConfigError, match=message):
        untimed_config(tmp_path, entries)


def run_with(monkeypatch, tmp_path, results):
    """judro paths on fake mappings and fake ngspice results, one per design
    and corner."""
    def prepare(config, design, corner, libraries, folder):
        return {"corner": corner.name, "netlist": str(NAND2_ADDER), "mapped": "", "libraries": [], "folder": "",
                "cells": {}, "warnings": [], "paths": [], "thresholds": HALF,
                "sdf": {"instance": "x", "pin": "A", "cell": NAND2, "worst": 0.0}, "sdf_arcs": 1}

    def run(tasks, jobs, **keywords):
        return [[dict(results[(item["corner"])]) for item in task[1][4]] for task in tasks]

    monkeypatch.setattr(paths, "prepare", prepare)
    monkeypatch.setattr(runner, "run_tasks", run)
    (tmp_path / "liberty").mkdir()
    for corner in results:
        (tmp_path / "liberty" / f"judro_sky130_fd_sc_hd__{corner}.lib").write_text("")
    return cli.main(["--root", str(ROOT), "paths", "--design", "mult4", *[f"--corner={c}" for c in results],
                     "--libraries", str(tmp_path / "liberty"), "--folder", str(tmp_path / "run")])


def success(arrival_ps=1000.0):
    step = mapped.Step("g1", NAND2, "A", "rise", "Y", "fall", 1.0, 0.04, 2.0)
    path = mapped.TimedPath("a[0]", "rise", "p[0]", "fall", (step,), arrival_ps * 1e-3)
    return {"path": path, "own": path, "arrival": arrival_ps * 1e-12, "rank": 3, "longest_ps": arrival_ps,
            "solver_calls": 4, "refusals": [], "still": [], "switching": [], "vector": {"a[0]": 0}, "times": [1e-9]}


REFUSED = "PathError: no path of the first 2000 that OpenSTA lists is sensitised (2000 solver calls, 0 vectors refused)"


def test_listed_pair_that_the_search_refuses_is_untimed_not_failed(monkeypatch, tmp_path, capsys):
    code = run_with(monkeypatch, tmp_path, {"ss_n40C_1v60": {"failed": REFUSED}, "ss_n40C_1v76": success()})
    out = capsys.readouterr()
    assert code == 0, out.err
    assert "UNTIMED mult4 at ss_n40C_1v60" in out.out and "FAILED" not in out.err
    found = json.loads((tmp_path / "run" / "paths.json").read_text())
    assert [row["corner"] for row in found["rows"]] == ["ss_n40C_1v76"]
    assert [item["corner"] for item in found["untimed"]] == ["ss_n40C_1v60"] and found["failed"] == []


def test_unlisted_pair_that_the_search_refuses_fails(monkeypatch, tmp_path, capsys):
    assert run_with(monkeypatch, tmp_path, {"ss_n40C_1v76": {"failed": REFUSED}}) == 1
    assert "FAILED mult4 at ss_n40C_1v76" in capsys.readouterr().err


def test_listed_pair_that_fails_otherwise_fails(monkeypatch, tmp_path, capsys):
    assert run_with(monkeypatch, tmp_path, {"ss_n40C_1v60": {"failed": "SimulationError: timestep too small"}}) == 1
    assert "FAILED mult4 at ss_n40C_1v60" in capsys.readouterr().err


def test_listed_pair_that_is_timed_is_stale(monkeypatch, tmp_path, capsys):
    assert run_with(monkeypatch, tmp_path, {"ss_n40C_1v60": success(), "ss_n40C_1v76": success()}) == 1
    assert "STALE mult4 at ss_n40C_1v60" in capsys.readouterr().err
