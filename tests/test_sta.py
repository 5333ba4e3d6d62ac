# ----------------------------------------------------------------------------
# test_sta.py  Mapping and path reports on the written libraries
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from judro import config as config_module
from judro import sta

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
LIBERTY   = ROOT / "liberty"
LIBRARIES = sorted(LIBERTY.glob("*.lib"))
DESIGNS   = {"parity8": ROOT / "designs" / "parity8.v", "adder4": ROOT / "designs" / "adder4.v"}
KINDS     = ("inv_4", "nand2_1", "nand4_1", "o21ai_2", "mux2i_1", "xnor2_1")

CELL = re.compile(r"""\bcell\s*\(\s*"?(\w+)"?\s*\)""")

# Port constraints of the timed paths, from judro.toml [paths]
PATHS = config_module.load(ROOT).paths
PORTS = (PATHS.input_transition_s, PATHS.output_load_f)

# Listed misses, each with its row in signoff/pending; they must keep failing
MISSES = {
    "judro_sky130_fd_sc_hd__ss_n40C_1v60": "miss:test_sta:ss_n40C_1v60 in signoff/pending: the library holds "
                                           "nand2_1 and nand4_1 only, and abc maps onto no library of "
                                           "two cell classes",
}


def listed(libraries):
    return [pytest.param(path, marks=pytest.mark.xfail(strict=True, reason=MISSES[path.stem]))
            if path.stem in MISSES else path for path in libraries] or [None]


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
    require(liberty)
    used = set()
    for result in mapped(liberty).values():
        used |= {kind for kind in KINDS for cell in result.cells if cell.endswith(f"__{kind}")}
    assert len(used) >= 4, f"{liberty.name}: only {sorted(used)} used over both designs"


@pytest.mark.parametrize("liberty", listed(LIBRARIES), ids=lambda path: getattr(path, "stem", "none"))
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
    with pytest.raises(sta.StaError, match="yosys"):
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
        sta.map_design(DESIGNS["parity8"], "parity8", CASES / "sta_inverter.lib", tmp_path)


def test_library_of_one_inverter_fails_mapping(tmp_path):
    # abc maps onto no library without a gate of two inputs
    with pytest.raises(sta.StaError, match="yosys"):
        sta.map_design(DESIGNS["adder4"], "adder4", CASES / "sta_inverter.lib", tmp_path)
