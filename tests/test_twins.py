# ----------------------------------------------------------------------------
# test_twins.py  hdll twins: extraction from the GDS, ratios and report
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from judro.core import config as config_module
from judro.core import extract
from judro.core.waveform import MeasureError
from judro.ring import report, rings

ROOT  = Path(__file__).resolve().parents[1]
NAND2 = "sky130_fd_sc_hdll__nand2_1"


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


# ----------------------------------------------------------------------------
# Extraction from the GDS
# ----------------------------------------------------------------------------
# The kit's label A of the hdll nand2_1 lies 15 nm beside its li1 pin, so
# Magic reads it as a plain label; the script makes it a port.

def magic_netlist(config, tmp_path, ports):
    """The hdll nand2_1 extracted from a copy of the GDS with the port list
    given to the script."""
    library = config.library_of(NAND2)
    original = library.ports_netlist

    class Ports:
        def read_text(self, errors=None):
            return f".SUBCKT {NAND2} {' '.join(ports)}\n.ENDS\n"

    object.__setattr__(library, "ports_netlist", lambda: Ports())
    try:
        extract.run_magic(config, [NAND2], tmp_path / "mag")
    finally:
        object.__setattr__(library, "ports_netlist", original)
    return (tmp_path / "mag" / library.name / f"{NAND2}.spice").read_text()


def test_a_label_beside_its_pin_becomes_a_port(config, tmp_path):
    text = magic_netlist(config, tmp_path, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert sorted(extract.subckt_ports(text, NAND2)) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_without_the_script_port_the_label_stays_plain_and_the_reorder_fails(config, tmp_path):
    text = magic_netlist(config, tmp_path, ["B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert "A" not in extract.subckt_ports(text, NAND2)
    with pytest.raises(extract.ExtractError, match="differ from schematic ports"):
        extract.reorder_ports(text, NAND2, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_a_port_missing_from_the_layout_fails(config, tmp_path):
    text = magic_netlist(config, tmp_path, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert "C" not in extract.subckt_ports(text, NAND2)
    with pytest.raises(extract.ExtractError, match="differ from schematic ports"):
        extract.reorder_ports(text, NAND2, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_ports_of_the_gds_are_reordered_to_the_cdl(config, tmp_path):
    text = magic_netlist(config, tmp_path, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    order = extract.subckt_ports(config.library_of(NAND2).cdl.read_text(), NAND2)
    assert extract.subckt_ports(text, NAND2) != order
    assert extract.subckt_ports(extract.reorder_ports(text, NAND2, order), NAND2) == order


def test_committed_twin_has_the_cdl_devices(config):
    found = extract.netlist_summary(extract.netlist_path(config, NAND2).read_text(), NAND2)
    assert found["ports"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert found["devices"] == {("sky130_fd_pr__nfet_01v8", 0.65, 0.15): 2,
                                ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.18): 2}


def test_net_capacitance_counts_each_capacitor_on_both_nets():
    text = (".subckt cell A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "C0 A Y 1f\nC1 Y VGND 2.5f\nC2 A VGND 0\n.ends\n")
    found = extract.netlist_summary(text, "cell")
    assert found["net_caps"] == pytest.approx({"A": 1e-15, "Y": 3.5e-15, "VGND": 2.5e-15})


@pytest.mark.parametrize("line", ["C0 A Y", "C0 A Y 1x", "C0 A Y ff"])
def test_garbled_capacitor_line_fails(line):
    text = f".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n{line}\n.ends\n"
    with pytest.raises(extract.ExtractError, match="capacitor line not understood"):
        extract.netlist_summary(text, "cell")


# ----------------------------------------------------------------------------
# Twin over hd
# ----------------------------------------------------------------------------

def ring_result(cell, d_stage, cs, section="tt", vdd=1.8, temp=25.0):
    return {"cell": cell, "section": section, "vdd": vdd, "temp": temp, "d_stage": d_stage, "cs": cs,
            "rsw": d_stage / cs}


@pytest.mark.parametrize("twin_ps, home_ps, slower", [(39.1, 34.0, True), (30.0, 34.0, False)])
def test_twin_ratio_in_both_orders(twin_ps, home_ps, slower):
    twin = ring_result("sky130_fd_sc_hdll__inv_4", twin_ps * 1e-12, 16e-15)
    home = ring_result("sky130_fd_sc_hd__inv_4", home_ps * 1e-12, 15e-15)
    found = rings.twin_ratios(twin, home)
    assert found["d_stage"] == pytest.approx(twin_ps / home_ps)
    assert (found["d_stage"] > 1) is slower
    assert found["cs"] == pytest.approx(16 / 15)
    assert found["rsw"] == pytest.approx(found["d_stage"] / found["cs"])


def test_twin_ratio_of_rings_at_different_points_fails():
    with pytest.raises(MeasureError, match="different points"):
        rings.twin_ratios(ring_result("sky130_fd_sc_hdll__inv_4", 39e-12, 16e-15, temp=-40.0),
                          ring_result("sky130_fd_sc_hd__inv_4", 34e-12, 15e-15))


@pytest.mark.parametrize("key", ["d_stage", "cs", "rsw"])
def test_twin_ratio_of_a_non_positive_figure_fails(key):
    twin = dict(ring_result("sky130_fd_sc_hdll__inv_4", 39e-12, 16e-15), **{key: 0.0})
    with pytest.raises(MeasureError, match="not positive"):
        rings.twin_ratios(twin, ring_result("sky130_fd_sc_hd__inv_4", 34e-12, 15e-15))


def test_twins_table_pairs_each_twin_with_its_cell_at_its_own_corner(config):
    tt, ss = config.corner("tt_025C_1v80"), config.corner("ss_n40C_1v60")
    by_corner = {
        tt.name: [ring_result("sky130_fd_sc_hd__inv_4", 34e-12, 15e-15),
                  ring_result("sky130_fd_sc_hdll__inv_4", 39e-12, 16e-15),
                  ring_result("sky130_fd_sc_hdll__nand2_1", 63e-12, 5.7e-15)],
        ss.name: [ring_result("sky130_fd_sc_hdll__inv_4", 66e-12, 16e-15, "ss", 1.6, -40.0)],
    }
    rows = report.twins_table(config, [tt, ss], by_corner).splitlines()[2:]
    assert rows == [f"| tt_025C_1v80 | inv_4 (hdll) | 39.000 | 34.000 | {39 / 34:.5f} | {16 / 15:.5f} | "
                    f"{39 / 34 / (16 / 15):.5f} |"]


def test_labels_name_the_library_of_a_twin():
    assert report.cell_label({"cell": "sky130_fd_sc_hdll__inv_4"}, "sky130_fd_sc_hd") == "inv_4 (hdll)"
    assert report.cell_label({"cell": "sky130_fd_sc_hd__inv_4"}, "sky130_fd_sc_hd") == "inv_4"
    assert report.cell_label({"cell": "sky130_fd_sc_hd__inv_4", "loaded": True}, "sky130_fd_sc_hd") == \
        "inv_4 (loaded)"


def test_each_twin_has_its_hd_cell(config):
    twins = {cell.name: config.twin_of(cell) for cell in config.cells if config.twin_of(cell)}
    assert {name: other.name for name, other in twins.items()} == {
        f"sky130_fd_sc_hdll__{short}": f"sky130_fd_sc_hd__{short}"
        for short in ("inv_4", "nand2_1", "nand4_1", "o21ai_2", "mux2i_1", "xnor2_1")}
    for name, other in twins.items():
        cell = config.cell(name)
        assert (cell.switching, cell.high, cell.low) == (other.switching, other.high, other.low)
    assert config.twin_of("sky130_fd_sc_hd__inv_4") is None


# ----------------------------------------------------------------------------
# Hand check of the report
# ----------------------------------------------------------------------------
# The twin-over-hd ratio of one cell at tt, 1.80 V, 25 C from the two rings'
# d_stage in reports/rings.md, divided here.

def table_rows(text, heading):
    section = text.split(heading, 1)[1].split("\n## ", 1)[0]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in section.splitlines()
            if line.startswith("| ") and not line.startswith("| corner")]


def test_twin_ratio_in_the_ring_report_by_hand():
    text = (ROOT / "reports" / "rings.md").read_text()
    figures = {(row[0], row[1]): row for row in table_rows(text, "## 1. Figures")}
    twins = {(row[0], row[1]): row for row in table_rows(text, "## 6. Twins")}
    twin, home = figures[("tt_025C_1v80", "xnor2_1 (hdll)")], figures[("tt_025C_1v80", "xnor2_1")]
    row = twins[("tt_025C_1v80", "xnor2_1 (hdll)")]
    assert abs(float(row[2]) - float(twin[3])) <= 0.0051 and abs(float(row[3]) - float(home[3])) <= 0.0051
    assert float(row[2]) / float(row[3]) == pytest.approx(float(row[4]), rel=1e-4)
    assert re.search(r"Made by `judro rings[^`]*` at commit [0-9a-f]{7}", text)
