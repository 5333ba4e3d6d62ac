# ----------------------------------------------------------------------------
# test_handcheck.py  Hand sum of the switched capacitance
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from judro.core import extract
from judro.core.deck import Point
from judro.ring import handcheck

ROOT = Path(__file__).resolve().parents[1]
INV_4 = "sky130_fd_sc_hd__inv_4"
POINT = Point(1.8, 25)

SMALL = """\
.subckt cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A VGND 0.1f
C1 VPWR A 2e-16
C2 Y VNB
+ 0.3f
C3 VPB Y 0.0004p
C4 Y A 0.05f
C5 A Y 50a
C6 VGND VPWR 1f
.ends
"""


# ----------------------------------------------------------------------------
# Extracted parasitics
# ----------------------------------------------------------------------------

def test_parasitics_of_small_cell_by_hand():
    found = handcheck.parasitics(SMALL, "cell")
    # A: 0.1 + 0.2 fF, Y: 0.3 + 0.4 fF, A-Y: 0.05 + 0.05 fF, VGND-VPWR left out
    assert found["input"] == pytest.approx(0.3e-15, rel=1e-12)
    assert found["output"] == pytest.approx(0.7e-15, rel=1e-12)
    assert found["coupling"] == pytest.approx(0.1e-15, rel=1e-12)


def test_parasitics_of_extracted_inv_4_by_hand():
    text = (ROOT / "netlists" / "extracted" / f"{INV_4}.spice").read_text()
    found = handcheck.parasitics(text, INV_4)
    # A: 0.0883 + 0.31713 + 0.14198 + 0.10792 fF
    assert found["input"] == pytest.approx(0.65533e-15, rel=1e-9)
    # Y: 0.26279 + 0.08495 + 0.0159 + 0.36198 fF
    assert found["output"] == pytest.approx(0.72562e-15, rel=1e-9)
    assert found["coupling"] == pytest.approx(0.35989e-15, rel=1e-9)


@pytest.mark.parametrize("line", [
    "C4 Y A",                   # no value
    "C4 Y A 0.05f m=2",         # extra field
    "C4 Y A 0.0.5f",
    "C4 Y A 0.05x",
    "C4 Y A f",
    "C4 Y net7 0.05f",          # output to a net that is not a rail
])
def test_garbled_capacitor_line_fails(line):
    with pytest.raises(extract.ExtractError):
        handcheck.parasitics(SMALL.replace("C4 Y A 0.05f", line), "cell")


def test_missing_or_open_subcircuit_fails():
    with pytest.raises(extract.ExtractError):
        handcheck.parasitics(SMALL, "nosuchcell")
    with pytest.raises(extract.ExtractError):
        handcheck.parasitics(SMALL.replace(".ends", ""), "cell")


# ----------------------------------------------------------------------------
# Sum
# ----------------------------------------------------------------------------

def test_hand_cs_by_hand():
    wiring = {"input": 0.6e-15, "output": 0.7e-15, "coupling": 0.4e-15}
    devices = {"gate": 7.0e-15, "overlap": 1.0e-15, "junction": 2.0e-15}
    found = handcheck.hand_cs(wiring, devices)
    # 0.6 + 0.7 + 3 * 0.4 + (7 - 1) + 2 + 3 * 1 = 13.5 fF
    assert found["parasitic_ground"] == pytest.approx(1.3e-15, rel=1e-12)
    assert found["parasitic_coupling"] == pytest.approx(1.2e-15, rel=1e-12)
    assert found["gate"] == pytest.approx(6.0e-15, rel=1e-12)
    assert found["junction"] == pytest.approx(2.0e-15, rel=1e-12)
    assert found["miller"] == pytest.approx(3.0e-15, rel=1e-12)
    assert found["cs_hand"] == pytest.approx(13.5e-15, rel=1e-12)


# ----------------------------------------------------------------------------
# Real inv_4 ring
# ----------------------------------------------------------------------------

def test_hand_sum_of_inv_4_ring(inv_4_tt):
    result, found = inv_4_tt["result"], inv_4_tt["hand"]
    assert (found["vdd"], found["temp"]) == (POINT.vdd, POINT.temp)
    assert found["cs_ring"] == result["cs"]
    parts = ("parasitic_ground", "parasitic_coupling", "gate", "junction", "miller")
    assert sum(found[part] for part in parts) == pytest.approx(found["cs_hand"], rel=1e-12)
    assert all(found[part] > 0 for part in parts)
    assert sorted(state["input_high"] for state in found["states"].values()) == [False, True]

    # The hand sum leaves out crowbar current and the Miller overshoot, both
    # of which only add to the ring's Cs, so 25% is left below. The ring's Cs
    # is a mean over 21 stages, and the enable gate keeps at least one inv_4
    # side on each of its two nodes, so it can lower the mean by at most one
    # like stage in 21 (5%), which is the margin above.
    assert 0.75 <= found["ratio"] <= 21 / 20


def test_unknown_device_fails(inv_4_tt):
    assert inv_4_tt["unknown_device"] is not None
    assert "x99" in inv_4_tt["unknown_device"]
