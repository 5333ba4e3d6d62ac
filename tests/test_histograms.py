# ----------------------------------------------------------------------------
# test_histograms.py  Kit-error readers, summaries, bins and report
# ----------------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path

import pytest

from judro import config as config_module
from judro import histograms
from judro.histograms import HistogramError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95")
REPORT  = CASES / "kit_error_report.json"
HEADER  = "cell,arc,timing_type,table,index,own_ps,kit_ps"
INV     = "sky130_fd_sc_hd__inv_4"


@pytest.fixture
def run(tmp_path):
    """Sign-off folder holding the excerpts under their own names."""
    for corner in CORNERS:
        shutil.copy(CASES / f"kit_error_reference.{corner}.csv", tmp_path / f"reference.{corner}.csv")
    return tmp_path


def write(folder, corner, lines, header=HEADER):
    path = folder / f"reference.{corner}.csv"
    path.write_text("\n".join([header] + lines) + "\n")
    return path


def entry(error, table="cell_fall", index=(0, 0)):
    return {"error_pct": error, "table": table, "index": index, "arc": "A-Y"}


# ----------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [-5.0, -2.5, 0.0, 2.5, 5.0, 12.5])
def test_edge_goes_to_bin_above(edge):
    above = round(edge / 2.5)
    assert histograms.bin_index(math.nextafter(edge, -math.inf)) == above - 1
    assert histograms.bin_index(edge) == above
    assert histograms.bin_index(math.nextafter(edge, math.inf)) == above


def test_histogram_counts():
    values = [-2.6, -2.5, -2.4, 0.0, 2.4999, 2.5, 7.4, 7.5]
    edges, counts = histograms.histogram(values)
    assert edges[0] == -5.0 and edges[-1] == 10.0
    assert counts == [1, 2, 2, 1, 1, 1]
    assert sum(counts) == len(values)


def test_histogram_span_never_drops():
    assert histograms.histogram([1.0], span=(-2, 1))[1] == [0, 0, 1, 0]
    with pytest.raises(HistogramError):
        histograms.histogram([5.0], span=(-2, 1))
    with pytest.raises(HistogramError):
        histograms.histogram([])


def test_corner_histograms_cover_every_entry(run):
    rows = histograms.read_reference(run)
    for corner, (edges, counts) in histograms.corner_histograms(rows).items():
        for cell, cell_counts in counts.items():
            entries = [row for row in rows if row["corner"] == corner and row["cell"] == cell]
            assert len(cell_counts) == len(edges) - 1
            assert sum(cell_counts) == len(entries)


# ----------------------------------------------------------------------------
# Median and worst
# ----------------------------------------------------------------------------

def test_median_in_both_orders():
    odd = [entry(1.0), entry(-3.0), entry(2.0)]
    even = [entry(1.0), entry(-4.0)]
    assert histograms.median_error(odd) == histograms.median_error(odd[::-1]) == 2.0
    assert histograms.median_error(even) == histograms.median_error(even[::-1]) == 2.5


@pytest.mark.parametrize("errors, expected", [((-12.0, 11.0), -12.0), ((11.0, -10.0), 11.0)])
def test_worst_keeps_sign_in_both_orders(errors, expected):
    entries = [entry(error, index=(place, 0)) for place, error in enumerate(errors)]
    assert histograms.worst(entries)["error_pct"] == expected
    assert histograms.worst(entries[::-1])["error_pct"] == expected


def test_cell_summary_places_worst(tmp_path):
    write(tmp_path, "tt_025C_1v80", [
        f"{INV},A-Y,combinational,cell_fall,0 0,110,100",
        f"{INV},A-Y,combinational,cell_rise,2 3,88,100",
        f"{INV},A-Y,combinational,rise_transition,1 1,51,50",
        f"{INV},A-Y,combinational,fall_transition,4 5,48,50",
    ])
    summary = histograms.cell_summary(histograms.read_reference(tmp_path))
    delay = summary[INV, "tt_025C_1v80"]["delay"]
    slew = summary[INV, "tt_025C_1v80"]["slew"]
    assert delay["count"] == 2 and delay["median"] == pytest.approx(11.0)
    assert delay["worst"]["error_pct"] == pytest.approx(-12.0)
    assert (delay["worst"]["table"], delay["worst"]["index"]) == ("cell_rise", (2, 3))
    assert slew["worst"]["error_pct"] == pytest.approx(-4.0)
    assert (slew["worst"]["table"], slew["worst"]["index"]) == ("fall_transition", (4, 5))


def test_corner_median_by_hand(tmp_path):
    # |errors| 10, 5, 2, 30 and 10 (kit below zero), so the median is 10
    write(tmp_path, "ss_n40C_1v60", [
        f"{INV},A-Y,combinational,cell_fall,0 0,110,100",
        f"{INV},A-Y,combinational,cell_rise,0 0,95,100",
        f"{INV},A-Y,combinational,rise_transition,0 0,102,100",
        f"{INV},A-Y,combinational,fall_transition,0 0,70,100",
        f"{INV},A-Y,combinational,cell_fall,7 0,-9,-10",
    ])
    found = histograms.corner_medians(histograms.read_reference(tmp_path))["ss_n40C_1v60"]
    assert found["count"] == 5
    assert found["negative"] == 1
    assert found["median"] == pytest.approx(10.0)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_read_reference_excerpts(run):
    rows = histograms.read_reference(run)
    assert len(rows) == 72
    assert {row["corner"] for row in rows} == set(CORNERS)
    first = rows[0]
    assert (first["cell"], first["table"], first["index"]) == (INV, "cell_fall", (0, 0))
    assert first["error_pct"] == pytest.approx((8.26947 / 8.5207 - 1) * 100)


def test_empty_folder(tmp_path):
    with pytest.raises(HistogramError, match="no reference"):
        histograms.read_reference(tmp_path)


def test_missing_folder(tmp_path):
    with pytest.raises(HistogramError, match="no such folder"):
        histograms.read_reference(tmp_path / "absent")


@pytest.mark.parametrize("header, line, message", [
    ("cell,arc,timing_type,table,index,own_ps", f"{INV},A-Y,combinational,cell_fall,0 0,11.0", "no column kit_ps"),
    (HEADER, f"{INV},A-Y,combinational,cell_fall,0 0,11.0x,12.0", "not a number"),
    (HEADER, f"{INV},A-Y,combinational,cell_fall,0 0,11.0,nan", "kit_ps is"),
    (HEADER, f"{INV},A-Y,combinational,cell_fall,0 0,11.0,0", "zero"),
    (HEADER, f"{INV},A-Y,combinational,cell_fall,0 0,11.0", "fields"),
    (HEADER, f"{INV},A-Y,combinational,cell_delay,0 0,11.0,12.0", "unknown table"),
    (HEADER, f"{INV},A-Y,combinational,cell_fall,0,11.0,12.0", "index"),
])
def test_garbled_reference(tmp_path, header, line, message):
    write(tmp_path, "tt_025C_1v80", [line], header)
    with pytest.raises(HistogramError, match=message):
        histograms.read_reference(tmp_path)


def test_header_only(tmp_path):
    write(tmp_path, "tt_025C_1v80", [])
    with pytest.raises(HistogramError, match="no entries"):
        histograms.read_reference(tmp_path)


def test_repeated_entry(tmp_path):
    line = f"{INV},A-Y,combinational,cell_fall,0 0,11.0,12.0"
    write(tmp_path, "tt_025C_1v80", [line, line])
    with pytest.raises(HistogramError, match="second entry"):
        histograms.read_reference(tmp_path)


def test_read_arcs_excerpt():
    items = histograms.read_arcs(REPORT)
    assert len(items) == 32
    assert {item["kind"] for item in items} == {"delay", "slew"}
    first = items[0]
    assert first["name"] == f"{INV}/tt_025C_1v80/delay/A-Y/fall"
    assert first["error_pct"] == pytest.approx((23.2253 / 23.25701968534708 - 1) * 100)
    assert sum(item["between"] for item in items) == 16

    summary = histograms.arc_summary(items)
    o21ai = summary["sky130_fd_sc_hd__o21ai_2", "ff_n40C_1v95"]
    assert (o21ai["delay"], o21ai["slew"], o21ai["failing"]) == (4, 4, 1)


def test_missing_report(tmp_path):
    with pytest.raises(HistogramError, match="no such file"):
        histograms.read_arcs(tmp_path / "report.json")


def test_report_without_arcs(tmp_path):
    report = json.loads(REPORT.read_text())
    del report["checks"]["arcs"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(HistogramError, match="no arcs check"):
        histograms.read_arcs(path)


@pytest.mark.parametrize("field, value", [("table_ps", "23.2"), ("ngspice_ps", []),
                                          ("ngspice_ps", [0.0, 0.0]), ("ngspice_ps", None)])
def test_garbled_arcs_item(tmp_path, field, value):
    report = json.loads(REPORT.read_text())
    delay = next(item for item in report["checks"]["arcs"]["items"] if "/delay/" in item["name"])
    delay[field] = value
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(HistogramError):
        histograms.read_arcs(path)


def test_report_not_json(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(REPORT.read_text()[:200])
    with pytest.raises(HistogramError):
        histograms.read_arcs(path)


# ----------------------------------------------------------------------------
# Report and plots
# ----------------------------------------------------------------------------

def test_report_text(run):
    rows = histograms.read_reference(run)
    text = histograms.report_text(rows, histograms.read_arcs(REPORT), "signoff run at commit abc1234")
    assert "signoff run at commit abc1234" in text
    for header in ("## 1. Median error per corner", "## 2. Delay and slew per cell", "### 2.1 Delay",
                   "### 2.2 Slew", "## 3. Histograms", "## 4. Arcs against ngspice"):
        assert header in text
    for corner in CORNERS:
        assert f"| {corner} | 24 |" in text
    cells = text[text.index("## 2."):text.index("## 3.")]
    arcs = text[text.index("## 4."):]
    for cell in ("inv_4", "o21ai_2"):
        for corner in CORNERS:
            assert cells.count(f"| {cell} | {corner} | 6 |") == 2
        for corner in ("tt_025C_1v80", "ff_n40C_1v95"):
            assert f"| {cell} | {corner} | 4 | 4 |" in arcs
    assert sorted(line for line in text.splitlines() if line.startswith("### 3.")) == \
        sorted(f"### 3.{number} {corner}" for number, corner in enumerate(sorted(CORNERS), 1))


def test_plot_writes_one_png_per_corner(run, tmp_path):
    rows = histograms.read_reference(run)
    written = histograms.plot(rows, tmp_path / "plots")
    assert sorted(path.name for path in written) == sorted(f"kit_error_{corner}.png" for corner in CORNERS)
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_tails_fold_into_one_row_each_and_keep_every_count():
    values = [-60.0, -50.0, -49.0, 0.0, 49.9, 50.0, 55.0]
    edges, counts = histograms.histogram(values)
    text = histograms._histogram_table(edges, {"sky130_fd_sc_hd__inv_4": counts})
    rows = {line.split("|")[1].strip(): int(line.split("|")[2]) for line in text.splitlines()[2:]}
    assert rows == {"below -50.0": 1, "[-50.0, -47.5)": 2, "[0.0, 2.5)": 1, "[47.5, 50.0)": 1,
                    "50.0 and above": 2}
    assert sum(rows.values()) == len(values)


@pytest.mark.parametrize("table, expected", [(50.0, 0.0), (40.0, 40.0 / 45.0 - 1), (66.0, 66.0 / 60.0 - 1)])
def test_arc_error_is_taken_against_the_nearer_side_state(tmp_path, table, expected):
    report = {"checks": {"arcs": {"items": [
        {"name": "sky130_fd_sc_hd__o21ai_2/tt_025C_1v80/delay/B1-Y/fall", "status": "pass",
         "table_ps": table, "ngspice_ps": [60.0, 45.0]}]}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    assert histograms.read_arcs(path)[0]["error_pct"] == pytest.approx(100 * expected, abs=1e-9)


# ----------------------------------------------------------------------------
# [liberty.left_out] against the report
# ----------------------------------------------------------------------------


MEDIANS = """\
The next table gives the same median over each cell's delay and slew entries at each corner.

| cell | tt_025C_1v80 | ss_n40C_1v60 |
|---|---|---|
| inv_4 | 2.96 | {inv_4_ss} |
| nand4_1 | {nand4_1_tt} | 9.31 |

## 2. Delay and slew per cell
"""


def config_with(tmp_path, left_out):
    text = (ROOT / "judro.toml").read_text()
    start = text.index("[liberty.left_out]")
    end = text.index("# ---", start)
    lines = "\n".join(f'"{key}" = "{reason}"' for key, reason in left_out.items())
    text = text[:start] + "[liberty.left_out]\n" + lines + "\n\n" + text[end:]

    # A corner left out whole can't stay in the CI sample.
    if "ss_n40C_1v60" in left_out:
        head, _, tail = text.partition("\nsample ")
        assert tail.startswith('           = ["tt_025C_1v80", "ss_n40C_1v60"]')
        text = head + "\nsample " + tail.replace(', "ss_n40C_1v60"', "", 1)
    (tmp_path / "judro.toml").write_text(text)
    return config_module.load(tmp_path)


def medians(inv_4_ss="11.67", nand4_1_tt="12.34"):
    return histograms.read_cell_medians(MEDIANS.format(inv_4_ss=inv_4_ss, nand4_1_tt=nand4_1_tt))


LEFT_OUT = {"nand4_1/tt_025C_1v80": "kit median 12.34% over 1728 entries",
            "inv_4/ss_n40C_1v60": "kit median 11.67% over 528 entries"}


def test_cell_medians_read_from_the_table():
    found = medians()
    assert found[("nand4_1", "tt_025C_1v80")] == 12.34 and found[("inv_4", "ss_n40C_1v60")] == 11.67
    assert len(found) == 4


def test_left_out_agrees_with_the_report(tmp_path):
    assert histograms.left_out_problems(config_with(tmp_path, LEFT_OUT), medians()) == []


@pytest.mark.parametrize("value, flagged", [("10.00", True), ("10.01", False)])
def test_left_out_cell_at_the_bound_is_a_problem(tmp_path, value, flagged):
    left_out = dict(LEFT_OUT, **{"inv_4/ss_n40C_1v60": f"kit median {value}% over 528 entries"})
    problems = histograms.left_out_problems(config_with(tmp_path, left_out), medians(inv_4_ss=value))
    assert any("inv_4 at ss_n40C_1v60 is left out" in problem for problem in problems) is flagged


@pytest.mark.parametrize("value, flagged", [("10.01", True), ("10.00", False)])
def test_written_cell_above_the_bound_is_a_problem(tmp_path, value, flagged):
    left_out = {"inv_4/ss_n40C_1v60": LEFT_OUT["inv_4/ss_n40C_1v60"]}
    problems = histograms.left_out_problems(config_with(tmp_path, left_out), medians(nand4_1_tt=value))
    assert any("nand4_1 at tt_025C_1v80 is written" in problem for problem in problems) is flagged


def test_stale_quoted_median_is_a_problem(tmp_path):
    problems = histograms.left_out_problems(config_with(tmp_path, LEFT_OUT), medians(nand4_1_tt="12.40"))
    assert problems == ["nand4_1 at tt_025C_1v80: the reason quotes 12.34%, the report gives 12.40%"]


def test_whole_corner_with_one_cell_inside_the_bound_is_a_problem(tmp_path):
    left_out = {"nand4_1/tt_025C_1v80": LEFT_OUT["nand4_1/tt_025C_1v80"], "ss_n40C_1v60": "every cell passes"}
    problems = histograms.left_out_problems(config_with(tmp_path, left_out), medians())
    assert problems == ["nand4_1 at ss_n40C_1v60 is left out, but its kit median is 9.31%, not above 10%"]


@pytest.mark.parametrize("text, message", [
    ("no table here", "no table of each cell's median"),
    (MEDIANS.replace("|---|---|---|", "| x |"), "garbled"),
    (MEDIANS.replace("| 9.31 |", "| 9.31 | 4 |"), "has 4 fields"),
    (MEDIANS.replace("9.31", "nine"), "is not a number"),
])
def test_garbled_median_table_fails(text, message):
    with pytest.raises(HistogramError, match=message):
        histograms.read_cell_medians(text.format(inv_4_ss="11.67", nand4_1_tt="12.34"))


def test_committed_left_out_agrees_with_the_committed_report():
    config = config_module.load(ROOT)
    found = histograms.read_cell_medians((ROOT / "reports" / "kit_error.md").read_text())
    assert {corner for _, corner in found} == {"tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"}
    assert histograms.left_out_problems(config, found) == []
