# ----------------------------------------------------------------------------
# test_sdf.py  Written SDF delays against hand lookups of the tables
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from judro.liberty import writer as liberty
from judro.liberty.tables import Tables, TablesError
from judro.timing import mapped, sdf, sta
from judro.timing.sdf import SdfError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
LIBRARY = CASES / "sdf_inverter.lib"
NETLIST = CASES / "sdf_chain.v"
TOP     = "sdf_chain"

# Two cells of the fixture tables (slew by load, in ns and pF), as hand lookups.
# Rows are slews 0.01, 0.1, 0.5 ns and columns loads 0.001, 0.01, 0.05 pF.
#
# Off the grid at 40 ps and 4 fF, in the first cell of both axes:
#   u = (0.04 - 0.01) / (0.1 - 0.01) = 1/3
#   v = (0.004 - 0.001) / (0.01 - 0.001) = 1/3
#   weights (1-u)(1-v), u(1-v), (1-u)v, uv = 4/9, 2/9, 2/9, 1/9
#
# In the last interval of both axes at 400 ps and 20 fF:
#   u = (0.4 - 0.1) / (0.5 - 0.1) = 0.75
#   v = (0.02 - 0.01) / (0.05 - 0.01) = 0.25
#   weights (1-u)(1-v), u(1-v), (1-u)v, uv = 0.1875, 0.5625, 0.0625, 0.1875
POINTS = {
    "off_grid": {
        "slew": 40e-12,
        "load": 4e-15,
        "rise": (4 * 0.020 + 2 * 0.035 + 2 * 0.045 + 1 * 0.062) / 9 * 1e-9,
        "fall": (4 * 0.016 + 2 * 0.029 + 2 * 0.038 + 1 * 0.054) / 9 * 1e-9,
    },
    "last_interval": {
        "slew": 400e-12,
        "load": 20e-15,
        "rise": (0.1875 * 0.062 + 0.5625 * 0.125 + 0.0625 * 0.165 + 0.1875 * 0.240) * 1e-9,
        "fall": (0.1875 * 0.054 + 0.5625 * 0.103 + 0.0625 * 0.131 + 0.1875 * 0.197) * 1e-9,
    },
}

XOR_CELL = """
    cell (sdf_xor) {
        area : 8.0;
        pin (A) {
            direction   : input;
            capacitance : 0.003;
        }
        pin (B) {
            direction   : input;
            capacitance : 0.003;
        }
        pin (Y) {
            direction : output;
            function  : "A^B";
            timing () {
                related_pin  : "A";
                timing_sense : positive_unate;
            }
            timing () {
                related_pin  : "A";
                timing_sense : negative_unate;
            }
            timing () {
                related_pin  : "B";
                timing_sense : non_unate;
            }
        }
    }
"""


def with_xor(tmp_path):
    """The fixture library with a non-unate cell added."""
    text = LIBRARY.read_text().rstrip()
    path = tmp_path / "sdf_inverter_xor.lib"
    path.write_text(text[:text.rindex("}")] + XOR_CELL + "}\n")
    return path


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Report and SDF of the chain at each point, run once."""
    found = {}
    for name, point in POINTS.items():
        folder = tmp_path_factory.mktemp(name)
        path = folder / f"{TOP}.sdf"
        report = sta.report_paths(NETLIST, TOP, LIBRARY, folder, point["slew"], point["load"], sdf=path)
        found[name] = {"folder": folder, "sdf": path, "report": report}
    return found


@pytest.fixture(scope="module")
def tables():
    return Tables(LIBRARY)


@pytest.fixture(scope="module")
def netlist():
    return mapped.read_netlist(NETLIST)


# ----------------------------------------------------------------------------
# Fixture library
# ----------------------------------------------------------------------------

def test_tables_are_not_planes(tables):
    for edge in ("rise", "fall"):
        values = liberty.Table.from_group(tables.timing("sdf_inv", "A").one(f"cell_{edge}")).values
        assert len({value for row in values for value in row}) == 9
        for i in (0, 1):
            for j in (0, 1):
                twist = values[i][j] + values[i + 1][j + 1] - values[i][j + 1] - values[i + 1][j]
                assert abs(twist) > 1e-3, f"cell_{edge} is flat over cell ({i}, {j})"


# ----------------------------------------------------------------------------
# Lookup against the written SDF
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", POINTS)
def test_table_lookup_by_hand(name, written, tables, netlist):
    point = POINTS[name]
    found = sdf.check_iopath(netlist, tables, sdf.read_iopaths(written[name]["sdf"]), point["slew"], point["load"])
    assert (found["instance"], found["cell"], found["pin"]) == ("_0_", "sdf_inv", "A")
    for row in found["rows"]:
        assert row["load"] == pytest.approx(point["load"], rel=1e-12)
        assert row["table"] == pytest.approx(point[row["edge"]], rel=1e-9), row["edge"]


@pytest.mark.parametrize("name", POINTS)
def test_sdf_within_one_percent(name, written, tables, netlist):
    point = POINTS[name]
    iopaths = sdf.read_iopaths(written[name]["sdf"])
    rise, fall = iopaths[("_0_", "A", "Y")][0]
    assert rise == pytest.approx(point["rise"], rel=0.01)
    assert fall == pytest.approx(point["fall"], rel=0.01)
    found = sdf.check_iopath(netlist, tables, iopaths, point["slew"], point["load"])
    assert found["worst"] < 0.01


@pytest.mark.parametrize("name", POINTS)
def test_report_arrival_is_the_worse_edge(name, written):
    point = POINTS[name]
    assert written[name]["report"].arrival == pytest.approx(max(point["rise"], point["fall"]) * 1e9, abs=1e-4)


def test_timescale_scales_delays(written, tmp_path):
    text = written["off_grid"]["sdf"].read_text()
    assert "(TIMESCALE 1ns)" in text
    path = tmp_path / "scaled.sdf"
    path.write_text(text.replace("(TIMESCALE 1ns)", "(TIMESCALE 100ps)"))
    rise, fall = sdf.read_iopaths(path)[("_0_", "A", "Y")][0]
    assert rise == pytest.approx(0.1 * POINTS["off_grid"]["rise"], rel=0.01)
    assert fall == pytest.approx(0.1 * POINTS["off_grid"]["fall"], rel=0.01)


def test_other_instance_has_no_iopath(written, tables, netlist):
    iopaths = {("_9_", "A", "Y"): [(1e-11, 1e-11)]}
    with pytest.raises(SdfError, match="SDF holds 0 IOPATH lines for _0_ A, not one"):
        sdf.check_iopath(netlist, tables, iopaths, 40e-12, 4e-15)


# ----------------------------------------------------------------------------
# Read-back in OpenSTA
# ----------------------------------------------------------------------------

def test_read_back_of_written_sdf(written, tmp_path):
    assert sta.read_back_sdf(NETLIST, TOP, LIBRARY, written["off_grid"]["sdf"], tmp_path) == 1


def test_read_back_of_truncated_sdf_fails(written, tmp_path):
    text = written["off_grid"]["sdf"].read_text()
    path = tmp_path / "truncated.sdf"
    path.write_text(text[:text.index("(IOPATH") + 20])
    with pytest.raises(sta.StaError, match="syntax error") as caught:
        sta.read_back_sdf(NETLIST, TOP, LIBRARY, path, tmp_path)
    assert caught.value.log == tmp_path / f"{TOP}_sdf.log"


def test_read_back_of_missing_sdf_fails(tmp_path):
    with pytest.raises(sta.StaError, match="not found"):
        sta.read_back_sdf(NETLIST, TOP, LIBRARY, tmp_path / "missing.sdf", tmp_path)


# ----------------------------------------------------------------------------
# Garbled SDF files
# ----------------------------------------------------------------------------

def test_missing_sdf_fails(tmp_path):
    with pytest.raises(SdfError, match="missing.sdf not found"):
        sdf.read_iopaths(tmp_path / "missing.sdf")


def test_sdf_without_timescale_fails(written, tmp_path):
    path = tmp_path / "untimed.sdf"
    path.write_text(written["off_grid"]["sdf"].read_text().replace(" (TIMESCALE 1ns)\n", ""))
    with pytest.raises(SdfError, match="untimed.sdf: no TIMESCALE"):
        sdf.read_iopaths(path)


def test_sdf_without_iopath_fails(written, tmp_path):
    lines = written["off_grid"]["sdf"].read_text().splitlines(keepends=True)
    path = tmp_path / "bare.sdf"
    path.write_text("".join(line for line in lines if "IOPATH" not in line))
    with pytest.raises(SdfError, match="bare.sdf: no IOPATH entry"):
        sdf.read_iopaths(path)


def test_iopath_with_one_delay_fails(written, tmp_path):
    text = written["off_grid"]["sdf"].read_text()
    path = tmp_path / "single.sdf"
    path.write_text(text.replace(" (0.028000::0.028000))", ")"))
    with pytest.raises(SdfError, match="_0_ A Y has 1 delays, not a rise and a fall"):
        sdf.read_iopaths(path)


# ----------------------------------------------------------------------------
# Timing groups and loads
# ----------------------------------------------------------------------------

def test_non_unate_input_of_two_groups_refused(tmp_path):
    tables = Tables(with_xor(tmp_path))
    with pytest.raises(TablesError, match="sdf_xor A -> Y has 2 timing groups, not one"):
        tables.timing("sdf_xor", "A")
    assert tables.timing("sdf_xor", "B").attributes["timing_sense"] == "non_unate"


def test_first_lookup_passes_over_two_groups(tmp_path):
    path = tmp_path / "xor_chain.v"
    path.write_text("module xor_chain(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire y;\n  wire n;\n"
                    "  sdf_xor _0_ (\n    .A(a),\n    .B(b),\n    .Y(n)\n  );\n"
                    "  sdf_inv _1_ (\n    .A(n),\n    .Y(y)\n  );\nendmodule\n")
    instance, pin = sdf.first_lookup(mapped.read_netlist(path), Tables(with_xor(tmp_path)))
    assert (instance.name, pin) == ("_0_", "B")


def test_net_load_adds_pins_and_port(tmp_path, tables):
    path = tmp_path / "two_inverters.v"
    path.write_text("module two_inverters(a, y);\n  input a;\n  output y;\n  wire y;\n  wire middle;\n"
                    "  sdf_inv _0_ (\n    .A(a),\n    .Y(middle)\n  );\n"
                    "  sdf_inv _1_ (\n    .A(middle),\n    .Y(y)\n  );\n"
                    "  sdf_inv _2_ (\n    .A(middle),\n    .Y(y)\n  );\nendmodule\n")
    netlist = mapped.read_netlist(path)
    assert sdf.net_load(netlist, tables, "middle", "rise", 5e-15) == pytest.approx(4e-15, rel=1e-12)
    assert sdf.net_load(netlist, tables, "y", "fall", 5e-15) == pytest.approx(5e-15, rel=1e-12)


def test_lookup_with_indices_of_the_template(tmp_path):
    text = LIBRARY.read_text()
    table_indices = ('                    index_1 ("0.01, 0.1, 0.5");\n'
                     '                    index_2 ("0.001, 0.01, 0.05");\n')
    assert text.count(table_indices) == 4
    path = tmp_path / "template_indices.lib"
    path.write_text(text.replace(table_indices, ""))
    point = POINTS["off_grid"]
    found = Tables(path).delay("sdf_inv", "A", "rise", point["slew"], point["load"])
    assert found == pytest.approx(point["rise"], rel=1e-9)


# ----------------------------------------------------------------------------
# Two libraries
# ----------------------------------------------------------------------------
# sdf_big, in a library of its own, is sdf_inv with twice its input
# capacitance. It loads the first inverter of a two-cell chain.

def other_library(tmp_path, library="sdf_other", cell="sdf_big"):
    text = LIBRARY.read_text().replace("library (sdf_inverter)", f"library ({library})")
    text = text.replace("cell (sdf_inv)", f"cell ({cell})").replace("capacitance : 0.002;", "capacitance : 0.004;")
    path = tmp_path / f"{library}.lib"
    path.write_text(text)
    return path


def two_cell_chain(tmp_path, first="sdf_inv", second="sdf_big"):
    path = tmp_path / "two_cells.v"
    path.write_text("module two_cells(a, y);\n  input a;\n  output y;\n  wire y;\n  wire middle;\n"
                    f"  {first} _0_ (\n    .A(a),\n    .Y(middle)\n  );\n"
                    f"  {second} _1_ (\n    .A(middle),\n    .Y(y)\n  );\nendmodule\n")
    return path


@pytest.mark.parametrize("order", ["fixture first", "other first"])
def test_lookup_in_the_library_of_each_cell(tmp_path, order):
    libraries = [LIBRARY, other_library(tmp_path)]
    tables = sdf.LibraryTables(libraries if order == "fixture first" else libraries[::-1])
    netlist = mapped.read_netlist(two_cell_chain(tmp_path))
    instance, pin = sdf.first_lookup(netlist, tables)
    assert (instance.name, pin) == ("_0_", "A")
    assert sdf.net_load(netlist, tables, "middle", "rise", 5e-15) == pytest.approx(4e-15, rel=1e-12)
    point = POINTS["off_grid"]
    assert tables.delay("sdf_inv", "A", "rise", point["slew"], point["load"]) == pytest.approx(point["rise"], rel=1e-9)


@pytest.mark.parametrize("order", ["fixture first", "other first"])
def test_sdf_of_two_libraries_within_one_percent(tmp_path, order):
    libraries = [LIBRARY, other_library(tmp_path)]
    libraries = libraries if order == "fixture first" else libraries[::-1]
    netlist_path = two_cell_chain(tmp_path)
    path = tmp_path / "two_cells.sdf"
    sta.report_paths(netlist_path, "two_cells", libraries, tmp_path, 40e-12, 5e-15, sdf=path)
    assert sta.read_back_sdf(netlist_path, "two_cells", libraries, path, tmp_path) == 2
    found = sdf.check_iopath(mapped.read_netlist(netlist_path), sdf.LibraryTables(libraries), sdf.read_iopaths(path),
                             40e-12, 5e-15)
    assert (found["instance"], found["cell"]) == ("_0_", "sdf_inv")
    assert found["rows"][0]["load"] == pytest.approx(4e-15, rel=1e-12)
    assert found["worst"] < 0.01


def test_cell_in_neither_library_is_not_passed_over(tmp_path):
    tables = sdf.LibraryTables([LIBRARY, other_library(tmp_path)])
    netlist = mapped.read_netlist(two_cell_chain(tmp_path, first="nokit_inv"))
    with pytest.raises(SdfError, match="cell nokit_inv not found in sdf_inverter.lib, sdf_other.lib"):
        sdf.first_lookup(netlist, tables)


def test_cell_in_two_libraries_fails(tmp_path):
    twin = other_library(tmp_path, library="sdf_twin", cell="sdf_inv")
    for libraries in ([LIBRARY, twin], [twin, LIBRARY]):
        with pytest.raises(SdfError, match="cell sdf_inv is in more than one of"):
            sdf.LibraryTables(libraries)


def test_missing_library_of_the_lookup_fails(tmp_path):
    with pytest.raises(SdfError, match="nokit.lib not found"):
        sdf.LibraryTables([LIBRARY, tmp_path / "nokit.lib"])
    with pytest.raises(SdfError, match="no library given"):
        sdf.LibraryTables([])
