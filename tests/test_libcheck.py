# ----------------------------------------------------------------------------
# test_libcheck.py  Second simulations of the written library figures
# ----------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import pytest

from judro.liberty import arcs, libcheck
from judro.liberty.libcheck import LibcheckError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
FIXTURE = CASES / "libcheck_nand2.lib"
NAND2   = "sky130_fd_sc_hd__nand2_1"
CORNER  = "tt_025C_1v80"
LIBRARY = f"judro_sky130_fd_sc_hd__{CORNER}.lib"


def written_library():
    for folder in (ROOT / "liberty", ROOT / "build" / "liberty"):
        if (folder / LIBRARY).is_file():
            return folder / LIBRARY
    pytest.fail(f"no written library {LIBRARY} in liberty/ or build/liberty/")


def fixture(tmp_path, *changes):
    """The fixture library with each (old, new) replaced exactly once."""
    text = FIXTURE.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "fixture.lib"
    path.write_text(text)
    library = libcheck.read_library(path)
    return library, libcheck.read_cell(library, NAND2)


# ----------------------------------------------------------------------------
# Real run on the kit models
# ----------------------------------------------------------------------------

def test_run_checks_within_bounds(tmp_path):
    results = libcheck.run_checks(ROOT, CORNER, written_library(), tmp_path)
    assert [result["name"] for result in results] == ["max_capacitance", "leakage", "internal_energy"]
    assert [result["bound_pct"] for result in results] == [2.0, 2.0, 5.0]
    for result in results:
        assert result["cell"] == "sky130_fd_sc_hd__o21ai_2"
        assert math.isfinite(result["measured"]) and result["measured"] > 0
        assert result["passed"], result
    assert sorted(path.name for path in tmp_path.glob("*.log")) == [
        "energy-sky130_fd_sc_hd__o21ai_2.log", "leakage-sky130_fd_sc_hd__o21ai_2.log",
        "maxcap-sky130_fd_sc_hd__o21ai_2.log"]


# ----------------------------------------------------------------------------
# Error arithmetic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bound", [libcheck.MAXCAP_BOUND_PCT, libcheck.LEAKAGE_BOUND_PCT,
                                   libcheck.ENERGY_BOUND_PCT])
@pytest.mark.parametrize("sign", [1, -1])
def test_verdict_at_each_bound(bound, sign):
    written = 2.5e-14
    inside = libcheck.verdict("figure", NAND2, "point", written * (1 + sign * (bound - 0.01) / 100), written,
                              bound, "J")
    past = libcheck.verdict("figure", NAND2, "point", written * (1 + sign * (bound + 0.01) / 100), written,
                            bound, "J")
    assert inside["passed"] and inside["error_pct"] == pytest.approx(sign * (bound - 0.01))
    assert not past["passed"] and past["error_pct"] == pytest.approx(sign * (bound + 0.01))


@pytest.mark.parametrize("value", [0.0, math.nan, math.inf, None])
def test_unusable_written_value_fails(value):
    with pytest.raises(LibcheckError, match="written value"):
        libcheck.verdict("leakage", NAND2, "point", 1e-11, value, 2.0, "W")


def test_zero_written_figures_fail(tmp_path):
    library, cell = fixture(tmp_path, ('value : 0.0033;', 'value : 0;'))
    with pytest.raises(LibcheckError, match="written value 0"):
        libcheck.leakage_target(cell, library.header, "A&!B")

    library, cell = fixture(tmp_path, ('"0.011, 0.012", "0.013, 0.014"', '"0.011, 0.012", "0.013, 0"'))
    with pytest.raises(LibcheckError, match="written value 0"):
        libcheck.energy_target(cell, library.header, "A", "rise")

    library, cell = fixture(tmp_path, ("max_capacitance : 0.05;", "max_capacitance : 0;"))
    with pytest.raises(LibcheckError, match="written value 0"):
        libcheck.maxcap_target(cell, library.header)


def test_missing_groups_fail(tmp_path):
    library, cell = fixture(tmp_path)
    with pytest.raises(LibcheckError, match="0 leakage_power groups when A&A"):
        libcheck.leakage_target(cell, library.header, "A&A")
    with pytest.raises(LibcheckError, match="no timing group of C"):
        libcheck.energy_target(cell, library.header, "C", "rise")

    block = re.search(r'fall_power \(energy_template\) \{[^}]*"0\.041[^}]*\}', FIXTURE.read_text()).group(0)
    library, cell = fixture(tmp_path, (block, ""))
    with pytest.raises(LibcheckError, match="0 fall_power tables"):
        libcheck.energy_target(cell, library.header, "B", "fall")

    library, cell = fixture(tmp_path, ("max_capacitance : 0.05;", ""))
    with pytest.raises(LibcheckError, match="no max_capacitance"):
        libcheck.maxcap_target(cell, library.header)

    with pytest.raises(LibcheckError, match="not found"):
        libcheck.read_library(tmp_path / "nothing.lib")


def test_energy_point_outside_table_fails(tmp_path):
    library, cell = fixture(tmp_path)
    found = libcheck.energy_target(cell, library.header, "B", "fall", slew_index=0, load_index=1)
    assert found.energy == pytest.approx(0.042e-12)
    with pytest.raises(LibcheckError, match="outside"):
        libcheck.energy_target(cell, library.header, "B", "fall", slew_index=2)


# ----------------------------------------------------------------------------
# Pickers
# ----------------------------------------------------------------------------

def test_maxcap_picks_largest_transition_in_both_orders(tmp_path):
    library, cell = fixture(tmp_path)
    found = libcheck.maxcap_target(cell, library.header)
    assert (found.arc.pin, found.output_edge) == ("B", "rise")
    assert found.transition == pytest.approx(1.47e-9)
    assert found.slew == pytest.approx(1.5e-9) and found.load == pytest.approx(0.05e-12)

    library, cell = fixture(tmp_path, ('"0.2, 1.41"', '"0.2, 1.49"'))
    found = libcheck.maxcap_target(cell, library.header)
    assert (found.arc.pin, found.output_edge) == ("A", "rise")
    assert found.transition == pytest.approx(1.49e-9)

    library, cell = fixture(tmp_path, ('"0.1, 0.61"', '"0.1, 1.52"'))
    found = libcheck.maxcap_target(cell, library.header)
    assert (found.arc.pin, found.output_edge) == ("A", "fall")


def test_largest_in_both_orders():
    assert libcheck.largest([1.2e-10, 3.4e-10], "delays") == 1
    assert libcheck.largest([3.4e-10, 1.2e-10], "delays") == 0
    assert libcheck.largest([2.0, 2.0], "delays") == 0
    with pytest.raises(LibcheckError):
        libcheck.largest([1.0, math.nan], "delays")
    with pytest.raises(LibcheckError):
        libcheck.largest([], "delays")


def test_largest_leakage_in_both_orders(tmp_path):
    library, cell = fixture(tmp_path)
    assert libcheck.largest_leakage(cell, library.header) == "A&B"
    library, cell = fixture(tmp_path, ("value : 0.0011;", "value : 0.0055;"))
    assert libcheck.largest_leakage(cell, library.header) == "!A&!B"


def test_leakage_vector_from_when(tmp_path):
    library, cell = fixture(tmp_path)
    state, power = libcheck.leakage_target(cell, library.header, "A&!B")
    assert state == (("A", 1), ("B", 0))
    assert power == pytest.approx(3.3e-12)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

GOOD = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1424
delay_0             =  1.743390e-09 targ=  1.001339e-08 trig=  8.270000e-09
transition_0        =  1.499557e-09 targ=  1.082772e-08 trig=  9.328167e-09
final_0             =  1.797769e+00
charge_0            =  -5.04149e-14 from=  2.75479e-09 to=  5.48957e-09
"""
NAMES = ["delay_0", "transition_0", "final_0", "charge_0"]


def test_results_read_from_log():
    found = libcheck.read_results(GOOD, NAMES, temp=25)
    assert found == {"delay_0": 1.743390e-09, "transition_0": 1.499557e-09, "final_0": 1.797769,
                     "charge_0": -5.04149e-14}
    printed = libcheck.read_results("i(vsupply_0) = -6.02225214141e-12\nv(y_0) = 8.4e-09\n",
                                    ["i(vsupply_0)", "v(y_0)"])
    assert printed["i(vsupply_0)"] == pytest.approx(-6.02225214141e-12)


@pytest.mark.parametrize("line", [
    "transition_0        =  1.4995.57e-09 targ=  1.082772e-08 trig=  9.328167e-09",
    "transition_0        =  nan",
    "transition_0        =",
    "transition_0        1.499557e-09",
    "transition_0        =  1.499557e-09 targ=",
])
def test_garbled_line_fails(line):
    text = GOOD.replace(GOOD.splitlines()[3], line)
    with pytest.raises(LibcheckError, match="not understood|no result"):
        libcheck.read_results(text, NAMES, Path("run.log"), 25)


def test_failed_measure_fails():
    text = GOOD.replace(GOOD.splitlines()[3],
                        "Error: measure  transition_0  trig(TRIG) : out of interval\n"
                        " meas tran transition_0 trig v(y_0) val=0.36 rise=1 targ v(y_0) val=1.44 rise=1 failed!")
    with pytest.raises(LibcheckError, match="out of interval") as caught:
        libcheck.read_results(text, NAMES, Path("run.log"), 25)
    assert caught.value.log == Path("run.log")


def test_missing_or_doubled_result_fails():
    with pytest.raises(LibcheckError, match="no result for rest_0"):
        libcheck.read_results(GOOD, NAMES + ["rest_0"], temp=25)
    with pytest.raises(LibcheckError, match="printed twice"):
        libcheck.read_results(GOOD + "final_0 = 1.8\n", NAMES, temp=25)


def test_wrong_temperature_fails():
    with pytest.raises(LibcheckError, match="25 C asked"):
        libcheck.read_results(GOOD.replace("TEMP = 25.0", "TEMP = 27.0"), NAMES, temp=25)
    with pytest.raises(LibcheckError, match="no temperature"):
        libcheck.read_results(GOOD.replace("Doing analysis", "Ran"), NAMES, temp=25)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LibcheckError, match="not found on PATH") as caught:
        libcheck.run_deck("* nothing\n.end\n", tmp_path / "run", "nothing")
    assert caught.value.log == tmp_path / "run" / "nothing.log"
    with pytest.raises(LibcheckError, match="nongspice not found"):
        libcheck.run_deck("* nothing\n.end\n", tmp_path / "run", "nothing", executable="nongspice")


@pytest.mark.parametrize("body, reason", [
    ("echo 'delay_0 = 1e-10'\nexit 3\n", "exited with 3"),
    ("echo 'Error: circuit not parsed'\necho 'delay_0 = 1e-10'\n", "circuit not parsed"),
])
def test_failing_ngspice_fails(tmp_path, monkeypatch, body, reason):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\n" + body)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ.get("PATH", ""))
    with pytest.raises(LibcheckError, match=reason) as caught:
        libcheck.run_deck("* nothing\n.end\n", tmp_path / "run", "nothing")
    assert caught.value.log == tmp_path / "run" / "nothing.log"
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1\n")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_deck_gives_every_instance_its_own_sources():
    netlist = ROOT / "netlists" / "extracted" / f"{NAND2}.spice"
    ramp = libcheck.Ramp("A", "fall", 1e-10, 5e-10)
    text = libcheck.deck_text("two states", ".lib models tt", netlist, NAND2, 1.8,
                              [({"B": 1}, ramp, 1e-14), ({"B": 0}, ramp, 2e-14)], ["op"])
    lines = text.splitlines()
    assert lines[0] == "* Judro libcheck: two states"
    for k, (level, load) in enumerate((("1.8", "1e-14"), ("0", "2e-14"))):
        assert f"vsupply_{k}  vpwr_{k}  0  dc 1.8" in lines
        assert f"vb_{k}  b_{k}  0  dc {level}" in lines
        assert f"va_{k}  a_{k}  0  dc 1.8 pulse(1.8 0 2e-11 1e-10 1e-10 1 2)" in lines
        assert f"cload_{k}  y_{k}  0  {load}" in lines
    assert lines[-4:] == [".control", "op", ".endc", ".end"]

    with pytest.raises(LibcheckError, match="has no input C"):
        libcheck.deck_text("wrong pin", ".lib models tt", netlist, NAND2, 1.8, [({"B": 1, "C": 0}, ramp, 1e-14)],
                           ["op"])
    with pytest.raises(LibcheckError, match="B has no level"):
        libcheck.deck_text("no level", ".lib models tt", netlist, NAND2, 1.8, [({}, ramp, 1e-14)], ["op"])


def test_ramp_starts_at_the_level_that_its_edge_leaves():
    rising = libcheck.Ramp("A", "rise", 1e-10, 5e-10)
    assert rising.source(1.8) == "dc 0 pulse(0 1.8 2e-11 1e-10 1e-10 1 2)"
    assert rising.window() == pytest.approx((2e-11, 6.2e-10))

    # A nand2_1's rising output comes from a falling input
    arc = arcs.Arc("A", arcs.NEGATIVE, ((("B", 1),),), False)
    thresholds = arcs.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.6)
    falling = libcheck.Ramp("A", "fall", 1e-10, 5e-10)
    assert len(libcheck.edge_measures(0, "A", falling, thresholds, 1.8, arc, "rise")) == 3
    with pytest.raises(LibcheckError, match="comes from a fall input"):
        libcheck.edge_measures(0, "A", rising, thresholds, 1.8, arc, "rise")
