# ----------------------------------------------------------------------------
# test_sta.py  Mapping and path reports on the written libraries
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from judro.core import config as config_module
from judro.timing import sta

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
LIBERTY   = ROOT / "liberty"
LIBRARIES = sorted(LIBERTY.glob("*.lib"))
DESIGNS   = {"parity8": ROOT / "designs" / "parity8.v", "adder4": ROOT / "designs" / "adder4.v"}
KINDS     = ("inv_4", "nand2_1", "nand4_1", "o21ai_2", "mux2i_1", "xnor2_1")

# The hd and hdll libraries of the CI sample's tt corner, read together
HD    = LIBERTY / "judro_sky130_fd_sc_hd__tt_025C_1v80.lib"
HDLL  = LIBERTY / "judro_sky130_fd_sc_hdll__tt_025C_1v80.lib"
MIXED = CASES / "sta_adder4_mixed.v"

CELL = re.compile(r"""\bcell\s*\(\s*"?(\w+)"?\s*\)""")

# Port constraints of the timed paths, from judro.toml [paths]
PATHS = config_module.load(ROOT).paths
PORTS = (PATHS.input_transition_s, PATHS.output_load_f)

# Listed misses, each with its row in signoff/pending; they must keep failing
INVERTER_ONLY = ("ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76")
MISSES = {f"judro_sky130_fd_sc_hd__{corner}": f"miss:test_sta:{corner} in signoff/pending: the library holds "
                                             "inv_4 alone, which builds neither design, so the mapping is refused"
          for corner in INVERTER_ONLY}

# Output bits that the equivalence check must prove
OUTPUT_BITS = {"parity8": 1, "adder4": 5}

# Cut from the written libraries by tests/cases/sta_cases.py
SMALL = {"one kind": CASES / "sta_nand2.lib", "two kinds": CASES / "sta_mux2i_xnor2.lib"}
UNBUILDABLE = {"inv_4": CASES / "sta_inv4.lib", "xnor2_1": CASES / "sta_xnor2.lib",
               "inv_4 and xnor2_1": CASES / "sta_inv4_xnor2.lib"}


# Listed miss of the path report alone: adder4's arrival passes the 10 ns period
LATE = {"judro_sky130_fd_sc_hd__ss_n40C_1v28": "miss:test_sta:ss_n40C_1v28/adder4_arrival in signoff/pending: "
                                               "adder4's reported arrival is 10.07 ns, past the 10 ns period"}


def listed(libraries, misses=None):
    misses = dict(MISSES, **(misses or {}))
    return [pytest.param(path, marks=pytest.mark.xfail(strict=True, reason=misses[path.stem]))
            if path.stem in misses else path for path in libraries] or [None]


def require(liberty):
    if liberty is None:
        pytest.fail(f"no written library found: {LIBERTY}/*.lib matches nothing")


def library_cells(liberty):
    return set(CELL.findall(liberty.read_text()))


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """Mapped netlists of both designs, made once per library."""
    done = {}

    def get(liberty):
        if liberty not in done:
            folder = tmp_path_factory.mktemp(liberty.stem)
            done[liberty] = {top: sta.map_design(path, top, liberty, folder)
                             for top, path in DESIGNS.items()}
        return done[liberty]

    return get


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------

def test_written_libraries_exist():
    assert LIBRARIES, f"no written library found: {LIBERTY}/*.lib matches nothing"


@pytest.mark.parametrize("liberty", listed(LIBRARIES), ids=lambda path: getattr(path, "stem", "none"))
def test_only_library_cells(liberty, mapped):
    require(liberty)
    cells = library_cells(liberty)
    for top, result in mapped(liberty).items():
        used = set(result.cells)
        assert used, f"{top}: no cell in {result.netlist}"
        assert used <= cells, f"{top}: cells not in {liberty.name}: {sorted(used - cells)}"


@pytest.mark.parametrize("liberty", listed(LIBRARIES), ids=lambda path: getattr(path, "stem", "none"))
def test_four_kinds_used(liberty, mapped):
    # A library of four or more kinds must have at least four of them used
    # over both designs. In a smaller one adder4 must use a kind that can make
    # NAND with its inputs tied, as every kind but inv_4 and xnor2_1 can.
    # parity8 is affine, so it may instead use an XNOR cell with an inverter
    # (hdll ss_n40C_1v44).
    require(liberty)
    held = {kind for kind in KINDS for cell in library_cells(liberty) if cell.endswith(f"__{kind}")}
    used = set()
    for result in mapped(liberty).values():
        used |= {kind for kind in KINDS for cell in result.cells if cell.endswith(f"__{kind}")}
    if len(held) >= 4:
        assert len(used) >= 4, f"{liberty.name}: only {sorted(used)} used over both designs"
        return
    cells = sta.read_cells(liberty)
    makers = {cell.name for cell in cells if sta.serves(cell, "NAND")}
    affine = makers | {cell.name for cell in cells if sta.serves(cell, "XNOR") or sta.serves(cell, "XOR")}
    for top, result in mapped(liberty).items():
        wanted = affine if top == "parity8" else makers
        assert set(result.cells) & wanted, f"{top}: no cell of {sorted(wanted)} in {result.netlist}"


@pytest.mark.parametrize("liberty", listed(LIBRARIES), ids=lambda path: getattr(path, "stem", "none"))
def test_mapping_proven_equal(liberty, mapped):
    require(liberty)
    for top, result in mapped(liberty).items():
        log = result.netlist.parent / f"{top}_equiv.log"
        assert sta.verdict(log.read_text(), result.netlist) == OUTPUT_BITS[top]


@pytest.mark.parametrize("liberty", listed(LIBRARIES, LATE), ids=lambda path: getattr(path, "stem", "none"))
def test_path_reported(liberty, mapped, tmp_path):
    require(liberty)
    for top, result in mapped(liberty).items():
        report = sta.report_paths(result.netlist, top, liberty, tmp_path, *PORTS)
        problems = [line for line in report.text.splitlines()
                    if "warning" in line.lower() or "error" in line.lower()]
        assert not problems, f"{top}: {problems}"
        assert "Startpoint:" in report.text and "data arrival time" in report.text
        assert 0 < report.arrival < 10, f"{top}: arrival {report.arrival} ns"


@pytest.mark.parametrize("liberty", listed(LIBRARIES), ids=lambda path: getattr(path, "stem", "none"))
def test_sdf_written_and_read_back(liberty, mapped, tmp_path):
    require(liberty)
    for top, result in mapped(liberty).items():
        sdf = tmp_path / f"{top}.sdf"
        sta.report_paths(result.netlist, top, liberty, tmp_path, *PORTS, sdf=sdf)
        assert "(IOPATH" in sdf.read_text()
        assert sta.read_back_sdf(result.netlist, top, liberty, sdf, tmp_path) == \
            sum(1 for line in sdf.read_text().splitlines() if "(IOPATH" in line)


@pytest.mark.parametrize("corner", INVERTER_ONLY)
def test_inverter_only_library_refused(corner, tmp_path):
    liberty = LIBERTY / f"judro_sky130_fd_sc_hd__{corner}.lib"
    assert library_cells(liberty) == {"sky130_fd_sc_hd__inv_4"}
    for top, path in DESIGNS.items():
        with pytest.raises(sta.StaError, match=f"refused for {top}: cells sky130_fd_sc_hd__inv_4 cannot build"):
            sta.map_design(path, top, liberty, tmp_path / top)


# ----------------------------------------------------------------------------
# Fixture library and failures
# ----------------------------------------------------------------------------

def test_fixture_chain_reported(tmp_path):
    report = sta.report_paths(CASES / "sta_chain.v", "sta_chain", CASES / "sta_inverter.lib", tmp_path, *PORTS)
    assert report.arrival == pytest.approx(0.0621, abs=1e-4)


def test_garbled_library_fails_report(tmp_path):
    with pytest.raises(sta.StaError, match="syntax error") as caught:
        sta.report_paths(CASES / "sta_chain.v", "sta_chain", CASES / "sta_garbled.lib", tmp_path, *PORTS)
    assert caught.value.log == tmp_path / "sta_chain_sta.log"
    assert caught.value.log.is_file()


def test_garbled_library_fails_mapping(tmp_path):
    with pytest.raises(sta.StaError, match="cannot read"):
        sta.map_design(DESIGNS["parity8"], "parity8", CASES / "sta_garbled.lib", tmp_path)
    assert not (tmp_path / "parity8_mapped.v").exists()


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(sta.StaError, match="not found"):
        sta.report_paths(CASES / "sta_unknown_cell.v", "sta_chain", CASES / "sta_inverter.lib", tmp_path, *PORTS)


def test_missing_library_fails(tmp_path):
    with pytest.raises(sta.StaError):
        sta.report_paths(CASES / "sta_chain.v", "sta_chain", tmp_path / "nokit.lib", tmp_path, *PORTS)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not found on PATH"):
        sta.report_paths(CASES / "sta_chain.v", "sta_chain", CASES / "sta_inverter.lib", tmp_path, *PORTS)
    with pytest.raises(sta.StaError, match="not found on PATH"):
        sta.map_design(DESIGNS["parity8"], "parity8", CASES / "sta_nand2.lib", tmp_path)


# ----------------------------------------------------------------------------
# Choice of mapping
# ----------------------------------------------------------------------------

def test_committed_libraries_choose_by_contents():
    assert sta.plan(LIBERTY / "judro_sky130_fd_sc_hd__ss_n40C_1v60.lib", "adder4").method == "gates"
    assert sta.plan(LIBERTY / "judro_sky130_fd_sc_hd__tt_025C_1v80.lib", "adder4").method == "liberty"


def test_three_classes_take_plain_abc(tmp_path):
    # Just past abc's limit of two function classes
    result = sta.map_design(DESIGNS["adder4"], "adder4", CASES / "sta_inv4_nand2_nand4.lib", tmp_path)
    assert result.method == "liberty"


def test_three_classes_without_inverter_take_gates(tmp_path):
    # abc's own mapper drops the inversions when the library has no inverter
    for top, path in DESIGNS.items():
        result = sta.map_design(path, top, CASES / "sta_nand2_nand4_xnor2.lib", tmp_path)
        assert result.method == "gates"


def test_cheapest_cell_serves_either_order():
    small = sta.Cell("small", ("A", "B"), "Y", 0b0111, 1.0)
    large = sta.Cell("large", ("A", "B"), "Y", 0b0111, 2.0)
    wide  = sta.Cell("wide", ("A", "B", "C", "D"), "Y", 0x7FFF, 0.5)
    for cells in ([small, large, wide], [wide, large, small]):
        chosen = sta.servings(cells)
        assert chosen["NAND"].cell.name == "small"
        assert chosen["NOT"] == sta.Serving(small, ("A", "A"))


def test_function_read_from_liberty():
    cells = {cell.name: cell for cell in sta.read_cells(CASES / "sta_mux2i_xnor2.lib")}
    mux = cells["sky130_fd_sc_hd__mux2i_1"]
    assert mux.inputs == ("A0", "A1", "S")
    assert sta.serves(mux, "NMUX") == sta.Serving(mux, ("A", "B", "S"))
    assert sta.serves(mux, "NAND") is not None
    assert sta.serves(cells["sky130_fd_sc_hd__xnor2_1"], "NOT") is None


# ----------------------------------------------------------------------------
# Small libraries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("liberty", SMALL.values(), ids=SMALL.keys())
def test_small_library_mapped_proven_timed(liberty, tmp_path):
    cells = library_cells(liberty)
    for top, path in DESIGNS.items():
        result = sta.map_design(path, top, liberty, tmp_path)
        assert result.method == "gates"
        assert set(result.cells) <= cells
        assert sta.check_equivalence(path, top, result.netlist, liberty, tmp_path) == OUTPUT_BITS[top]

        sdf = tmp_path / f"{top}.sdf"
        report = sta.report_paths(result.netlist, top, liberty, tmp_path, *PORTS, sdf=sdf)
        assert 0 < report.arrival < 10, f"{top}: arrival {report.arrival} ns"
        assert sta.read_back_sdf(result.netlist, top, liberty, sdf, tmp_path) == \
            sum(1 for line in sdf.read_text().splitlines() if "(IOPATH" in line)


@pytest.mark.parametrize("liberty", UNBUILDABLE.values(), ids=UNBUILDABLE.keys())
def test_unbuildable_library_refused(liberty, tmp_path):
    # parity8 is affine, so inv_4 with xnor2_1 could build it, but the
    # refusal is made for every design alike.
    for top, path in DESIGNS.items():
        with pytest.raises(sta.StaError, match=f"refused for {top}: .* cannot build"):
            sta.map_design(path, top, liberty, tmp_path)
        assert not (tmp_path / f"{top}_mapped.v").exists()


def test_library_of_one_inverter_refused(tmp_path):
    with pytest.raises(sta.StaError, match="cannot build"):
        sta.map_design(DESIGNS["adder4"], "adder4", CASES / "sta_inverter.lib", tmp_path)


# ----------------------------------------------------------------------------
# Equivalence check
# ----------------------------------------------------------------------------

def test_hand_netlist_proven(tmp_path):
    netlist = CASES / "sta_adder4_nand2.v"
    assert sta.check_equivalence(DESIGNS["adder4"], "adder4", netlist, CASES / "sta_nand2.lib", tmp_path) == 5


def test_planted_gate_caught(tmp_path):
    netlist = CASES / "sta_adder4_planted.v"
    with pytest.raises(sta.StaError, match="not proven equal"):
        sta.check_equivalence(DESIGNS["adder4"], "adder4", netlist, CASES / "sta_nand2.lib", tmp_path)


def test_wrong_function_caught(tmp_path):
    netlist = CASES / "sta_adder4_nand2.v"
    with pytest.raises(sta.StaError, match="not proven equal"):
        sta.check_equivalence(DESIGNS["adder4"], "adder4", netlist, CASES / "sta_nand2_as_and2.lib", tmp_path)


def test_missing_output_caught(tmp_path):
    netlist = tmp_path / "adder4_without_co.v"
    text = (CASES / "sta_adder4_nand2.v").read_text()
    netlist.write_text(text.replace("s, co);", "s);").replace("output       co;", "wire co;"))
    with pytest.raises(sta.StaError, match="co_gold"):
        sta.check_equivalence(DESIGNS["adder4"], "adder4", netlist, CASES / "sta_nand2.lib", tmp_path)


def test_verdict_read():
    proven = "  Of those cells 5 are proven and 0 are unproven.\n"
    assert sta.verdict(proven, "netlist.v") == 5
    for text in ("", "  Of those cells 4 are proven and 1 are unproven.\n",
                 "  Of those cells 0 are proven and 0 are unproven.\n", proven + proven):
        with pytest.raises(sta.StaError):
            sta.verdict(text, "netlist.v")


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_library_fails_mapping(tmp_path):
    with pytest.raises(sta.StaError, match="not found"):
        sta.map_design(DESIGNS["adder4"], "adder4", tmp_path / "nokit.lib", tmp_path)


def test_missing_design_fails_mapping(tmp_path):
    with pytest.raises(sta.StaError, match="not found"):
        sta.map_design(tmp_path / "nokit.v", "adder4", CASES / "sta_nand2.lib", tmp_path)


def test_missing_netlist_fails_check(tmp_path):
    with pytest.raises(sta.StaError, match="not found"):
        sta.check_equivalence(DESIGNS["adder4"], "adder4", tmp_path / "nokit.v", CASES / "sta_nand2.lib", tmp_path)


# ----------------------------------------------------------------------------
# Yosys's log
# ----------------------------------------------------------------------------

COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
NO_BUFFER     = "ABC: Warnings: genlib library reader cannot detect the buffer gate."


def yosys_log(tmp_path, *lines):
    log = tmp_path / "design_yosys.log"
    log.write_text("\n".join(["3. Executing ABC pass.", *lines, "End of script."]) + "\n")
    return log


def test_accepted_warnings_listed_once(tmp_path):
    log = yosys_log(tmp_path, NO_BUFFER, COMBINATIONAL, NO_BUFFER, COMBINATIONAL)
    assert sta.log_warnings(log, buffer=False) == (NO_BUFFER, COMBINATIONAL)


def test_buffer_warning_fails_with_a_buffer(tmp_path):
    with pytest.raises(sta.StaError, match="1 warnings that are not accepted, the first: ABC: Warnings: genlib"):
        sta.log_warnings(yosys_log(tmp_path, COMBINATIONAL, NO_BUFFER), buffer=True)


@pytest.mark.parametrize("line", ["Warning: Replacing memory \\mem with list of registers.",
                                  "ABC: Warning: The network is combinational.",
                                  "warning: wire \\x is assigned in a block"])
def test_unlisted_warning_fails(tmp_path, line):
    with pytest.raises(sta.StaError, match="not accepted, the first: " + re.escape(line)):
        sta.log_warnings(yosys_log(tmp_path, COMBINATIONAL, line), buffer=False)


def test_missing_log_fails(tmp_path):
    with pytest.raises(sta.StaError, match="yosys log .* not found"):
        sta.log_warnings(tmp_path / "none.log")


def test_buffer_found_by_function():
    assert sta.has_buffer(CASES / "sta_buffer.lib")
    assert not sta.has_buffer(CASES / "sta_inverter.lib")


def test_mapping_lists_the_accepted_warnings(tmp_path):
    library = LIBERTY / "judro_sky130_fd_sc_hd__tt_025C_1v80.lib"
    result = sta.map_design(DESIGNS["adder4"], "adder4", library, tmp_path)
    assert result.warnings == (COMBINATIONAL, NO_BUFFER)


def test_mapping_with_an_unlisted_warning_fails(tmp_path):
    library = LIBERTY / "judro_sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(sta.StaError, match="(?i)warning"):
        sta.map_design(CASES / "sta_undriven.v", "sta_undriven", library, tmp_path)


# ----------------------------------------------------------------------------
# hd and hdll libraries together
# ----------------------------------------------------------------------------

def test_hdll_libraries_are_mapped():
    # The hdll written libraries take every test above through LIBRARIES
    assert HDLL in LIBRARIES
    assert HD in LIBRARIES


@pytest.fixture(scope="module")
def mapped_together(tmp_path_factory):
    """Both designs mapped onto the hd and hdll tt libraries read together."""
    folder = tmp_path_factory.mktemp("together")
    return {top: sta.map_design(path, top, [HD, HDLL], folder / top) for top, path in DESIGNS.items()}


@pytest.mark.parametrize("top", DESIGNS)
def test_two_libraries_mapped_proven_timed(top, mapped_together, tmp_path):
    result = mapped_together[top]
    assert result.method == "liberty"
    assert set(result.cells) <= library_cells(HD) | library_cells(HDLL)
    log = result.netlist.parent / f"{top}_equiv.log"
    assert sta.verdict(log.read_text(), result.netlist) == OUTPUT_BITS[top]

    sdf = tmp_path / f"{top}.sdf"
    report = sta.report_paths(result.netlist, top, [HD, HDLL], tmp_path, *PORTS, sdf=sdf)
    assert not [line for line in report.text.splitlines() if sta.PROBLEM.search(line)]
    assert 0 < report.arrival < 10, f"{top}: arrival {report.arrival} ns"
    assert sta.read_back_sdf(result.netlist, top, [HD, HDLL], sdf, tmp_path) == \
        sum(1 for line in sdf.read_text().splitlines() if "(IOPATH" in line)


def test_mixed_netlist_holds_both_libraries():
    kinds = set(sta.instances(MIXED))
    assert {kind.split("__")[0] for kind in kinds} == {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}
    assert sta.owners(kinds, [HD, HDLL]) == {kind: HD if kind.startswith("sky130_fd_sc_hd__") else HDLL
                                             for kind in kinds}


@pytest.mark.parametrize("order", ["hd first", "hdll first"])
def test_mixed_netlist_proven_and_timed(order, tmp_path):
    libraries = [HD, HDLL] if order == "hd first" else [HDLL, HD]
    assert sta.check_equivalence(DESIGNS["adder4"], "adder4", MIXED, libraries, tmp_path) == 5

    sdf = tmp_path / "adder4.sdf"
    report = sta.report_paths(MIXED, "adder4", libraries, tmp_path, *PORTS, sdf=sdf)
    assert not [line for line in report.text.splitlines() if sta.PROBLEM.search(line)]
    assert "(sky130_fd_sc_hd__" in report.text and "(sky130_fd_sc_hdll__" in report.text
    assert 0 < report.arrival < 10
    assert sta.read_back_sdf(MIXED, "adder4", libraries, sdf, tmp_path) == 60


def test_mixed_netlist_on_one_library_fails(tmp_path):
    for library, missing in ((HD, "sky130_fd_sc_hdll__"), (HDLL, "sky130_fd_sc_hd__")):
        with pytest.raises(sta.StaError, match=f"cell {missing}inv_4, .* not found in {library.name}$"):
            sta.report_paths(MIXED, "adder4", [library], tmp_path, *PORTS)
        with pytest.raises(sta.StaError, match="not proven equal"):
            sta.check_equivalence(DESIGNS["adder4"], "adder4", MIXED, [library], tmp_path)


def test_cell_in_neither_library_fails(tmp_path):
    netlist = tmp_path / "adder4_nokit.v"
    text = MIXED.read_text()
    assert text.count("sky130_fd_sc_hdll__inv_4 _8_") == 1
    netlist.write_text(text.replace("sky130_fd_sc_hdll__inv_4 _8_", "nokit__inv_4 _8_"))
    names = f"{HD.name}, {HDLL.name}"
    with pytest.raises(sta.StaError, match=f"^cell nokit__inv_4 not found in {names}$"):
        sta.owners(sta.instances(netlist), [HD, HDLL])
    with pytest.raises(sta.StaError, match=f"adder4_nokit.v: cell nokit__inv_4 not found in {names}$"):
        sta.report_paths(netlist, "adder4", [HD, HDLL], tmp_path, *PORTS)
    with pytest.raises(sta.StaError, match="not proven equal"):
        sta.check_equivalence(DESIGNS["adder4"], "adder4", netlist, [HD, HDLL], tmp_path)


def test_cell_in_both_libraries_fails(tmp_path):
    # Both cases hold sky130_fd_sc_hd__nand2_1
    both = [CASES / "sta_nand2.lib", CASES / "sta_inv4_nand2_nand4.lib"]
    for libraries in (both, both[::-1]):
        with pytest.raises(sta.StaError, match="cell sky130_fd_sc_hd__nand2_1 is in both"):
            sta.cell_owners(libraries)
        with pytest.raises(sta.StaError, match="is in both"):
            sta.map_design(DESIGNS["adder4"], "adder4", libraries, tmp_path)
    assert not (tmp_path / "adder4_mapped.v").exists()


def test_one_library_of_two_missing_fails(tmp_path):
    sdf = tmp_path / "adder4.sdf"
    sdf.write_text("(DELAYFILE)\n")
    for libraries in ([HD, tmp_path / "nokit.lib"], [tmp_path / "nokit.lib", HD]):
        with pytest.raises(sta.StaError, match="nokit.lib not found"):
            sta.map_design(DESIGNS["adder4"], "adder4", libraries, tmp_path)
        with pytest.raises(sta.StaError, match="nokit.lib not found"):
            sta.report_paths(MIXED, "adder4", libraries, tmp_path, *PORTS)
        with pytest.raises(sta.StaError, match="nokit.lib not found"):
            sta.read_back_sdf(MIXED, "adder4", libraries, sdf, tmp_path)


def test_empty_library_list_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no Liberty file given"):
        sta.map_design(DESIGNS["adder4"], "adder4", [], tmp_path)


def test_one_path_is_a_list_of_one():
    assert sta.library_list(HD) == (HD,)
    assert sta.library_list(str(HD)) == (HD,)
    assert sta.library_list([HD, HDLL]) == (HD, HDLL)
