# ----------------------------------------------------------------------------
# test_extract.py  Netlist parsing, top input and canonical order
# ----------------------------------------------------------------------------

import random
from pathlib import Path

import pytest

from judro.core import extract

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "netlists" / "extracted"


def netlist(cell):
    return (EXTRACTED / f"{cell}.spice").read_text()


def test_top_input_of_extracted_nand4():
    assert extract.top_input(netlist("sky130_fd_sc_hd__nand4_1"), "sky130_fd_sc_hd__nand4_1") == "A"


def test_top_input_of_extracted_nand2():
    assert extract.top_input(netlist("sky130_fd_sc_hd__nand2_1"), "sky130_fd_sc_hd__nand2_1") == "A"


def test_top_input_is_read_not_assumed():
    # Swap the gates of the top and bottom nfets: D then drives the top.
    text = netlist("sky130_fd_sc_hd__nand4_1")
    swapped = (text.replace("X2 Y A a_277_47#", "X2 Y D a_277_47#")
                   .replace("X5 a_109_47# D VGND", "X5 a_109_47# A VGND"))
    assert swapped != text
    assert extract.top_input(swapped, "sky130_fd_sc_hd__nand4_1") == "D"


def test_top_input_without_an_nfet_on_the_output_fails():
    text = netlist("sky130_fd_sc_hd__nand4_1").replace("X2 Y A a_277_47#", "X2 a_300# A a_277_47#")
    with pytest.raises(extract.ExtractError, match="one nfet"):
        extract.top_input(text, "sky130_fd_sc_hd__nand4_1")


def test_top_input_of_garbled_netlist_fails():
    text = netlist("sky130_fd_sc_hd__nand4_1")
    # A second nfet on Y makes the top of the stack ambiguous.
    garbled = text.replace(".ends", "X99 Y B a_277_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends")
    with pytest.raises(extract.ExtractError):
        extract.top_input(garbled, "sky130_fd_sc_hd__nand4_1")
    with pytest.raises(extract.ExtractError):
        extract.top_input(text.replace(".ends", ""), "sky130_fd_sc_hd__nand4_1")
    with pytest.raises(extract.ExtractError):
        extract.top_input(text, "sky130_fd_sc_hd__nand3_1")


def test_truncated_device_line_fails():
    text = netlist("sky130_fd_sc_hd__inv_4").replace("VGND VNB sky130_fd_pr__nfet_01v8", "VNB sky130_fd_pr__nfet_01v8", 1)
    with pytest.raises(extract.ExtractError):
        extract.devices(text, "sky130_fd_sc_hd__inv_4")


def test_port_reorder_and_mismatch():
    text = ".subckt cell Y A VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert extract.subckt_ports(extract.reorder_ports(text, "cell", ["A", "VGND", "Y"]), "cell") == ["A", "VGND", "Y"]
    with pytest.raises(extract.ExtractError):
        extract.reorder_ports(text, "cell", ["A", "B", "Y"])


def test_canonical_order_ignores_capacitor_order():
    text = netlist("sky130_fd_sc_hd__xnor2_1")
    lines = text.splitlines()
    capacitors = [line for line in lines if line.startswith("C")]
    shuffled = capacitors[:]
    random.Random(1).shuffle(shuffled)
    swapped = [" ".join([line.split()[0], line.split()[2], line.split()[1], line.split()[3]]) for line in shuffled]
    others = [line for line in lines if not line.startswith("C") and line != ".ends"]
    body = "\n".join(others[1:] + swapped + [".ends"]) + "\n"
    assert extract.canonical(body, "sky130_fd_sc_hd__xnor2_1") == "\n".join(lines[1:]) + "\n"


# ----------------------------------------------------------------------------
# Files of each library
# ----------------------------------------------------------------------------

def test_port_order_comes_from_the_schematic_or_else_the_cdl():
    from judro.core import config as config_module

    config = config_module.load(ROOT)
    hd, hdll = config.libraries["sky130_fd_sc_hd"], config.libraries["sky130_fd_sc_hdll"]
    assert hd.ports_netlist() == hd.schematic and hdll.ports_netlist() == hdll.cdl
    assert extract.subckt_ports(hd.ports_netlist().read_text(), "sky130_fd_sc_hd__mux2i_1") == \
        ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert extract.subckt_ports(hdll.ports_netlist().read_text(), "sky130_fd_sc_hdll__mux2i_1") == \
        ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_a_library_without_layouts_or_schematic_refuses_them(tmp_path):
    from judro.core import config as config_module
    from judro.core import kit

    config = config_module.load(ROOT)
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hdll has no mag folder"):
        config.library_of("sky130_fd_sc_hdll__inv_4").layout("sky130_fd_sc_hdll__inv_4")
    with pytest.raises(extract.ExtractError, match="sky130_fd_sc_hdll has no schematic netlist"):
        extract.schematic_netlist(config, "sky130_fd_sc_hdll__inv_4", tmp_path)
    with pytest.raises(kit.KitError, match="layout .*sky130_fd_sc_hd__nokit_1.mag not found"):
        config.library_of("sky130_fd_sc_hd__nokit_1").layout("sky130_fd_sc_hd__nokit_1")
