# ----------------------------------------------------------------------------
# test_histograms.py  Kit-error readers, summaries, bins and report
# ----------------------------------------------------------------------------

import csv
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from judro import cli
from judro.core import config as config_module
from judro.liberty import commands as liberty_commands
from judro.liberty import histograms
from judro.liberty.histograms import HistogramError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95")
REPORT  = CASES / "kit_error_report.json"
HEADER  = "cell,arc,timing_type,table,index,own_ps,kit_ps"
INV     = "sky130_fd_sc_hd__inv_4"
NAND    = "sky130_fd_sc_hd__nand2_1"
NAND4   = "sky130_fd_sc_hd__nand4_1"
O21AI   = "sky130_fd_sc_hd__o21ai_2"
TWIN    = "sky130_fd_sc_hdll__inv_4"
TWIN_O  = "sky130_fd_sc_hdll__o21ai_2"
HDLL    = ("tt_025C_1v80", "ss_n40C_1v44")
HDLL_REPORT = CASES / "kit_error_hdll_report.json"
FINDING = CASES / "kit_error_finding.md"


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
        assert f"| {corner} | sky130_fd_sc_hd | 24 |" in text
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
| sky130_fd_sc_hd__inv_4 | 2.96 | {inv_4_ss} |
| sky130_fd_sc_hd__nand4_1 | {nand4_1_tt} | 9.31 |

## 2. Delay and slew per cell
"""


def config_with(tmp_path, left_out):
    text = (ROOT / "judro.toml").read_text()
    start = text.index("[liberty.left_out]")
    end = text.index("# ---", start)
    lines = "\n".join(f'"{key}" = "{reason}"' for key, reason in left_out.items())
    text = text[:start] + "[liberty.left_out]\n" + lines + "\n\n" + text[end:]

    # A corner left out whole can't stay in the CI samples or among the
    # corners of the timed paths.
    if "sky130_fd_sc_hd/ss_n40C_1v60" in left_out:
        old = 'sky130_fd_sc_hd   = ["tt_025C_1v80", "ss_n40C_1v60"]'
        assert text.index(old) < text.index("[drift.sample]")
        text = text.replace(old, 'sky130_fd_sc_hd   = ["tt_025C_1v80"]', 1)
        old = '"tt_150C_1v80", "ss_n40C_1v60", '
        assert text.count(old) == 1
        text = text.replace(old, '"tt_150C_1v80", ')
        untimed = re.search(r'^"mult4/ss_n40C_1v60".*\n', text, re.MULTILINE)
        text = text[:untimed.start()] + text[untimed.end():]
    (tmp_path / "judro.toml").write_text(text)
    return config_module.load(tmp_path)


def medians(inv_4_ss="11.67", nand4_1_tt="12.34"):
    return histograms.read_cell_medians(MEDIANS.format(inv_4_ss=inv_4_ss, nand4_1_tt=nand4_1_tt))


LEFT_OUT = {"sky130_fd_sc_hd__nand4_1/tt_025C_1v80": "kit median 12.34% over 1728 entries",
            "sky130_fd_sc_hd__inv_4/ss_n40C_1v60": "kit median 11.67% over 528 entries"}


def test_cell_medians_read_from_the_table():
    found = medians()
    assert found[(NAND4, "tt_025C_1v80")] == 12.34 and found[(INV, "ss_n40C_1v60")] == 11.67
    assert len(found) == 4


def test_left_out_agrees_with_the_report(tmp_path):
    assert histograms.left_out_problems(config_with(tmp_path, LEFT_OUT), medians()) == []


@pytest.mark.parametrize("value, flagged", [("10.00", True), ("10.01", False)])
def test_left_out_cell_at_the_bound_is_a_problem(tmp_path, value, flagged):
    left_out = dict(LEFT_OUT, **{"sky130_fd_sc_hd__inv_4/ss_n40C_1v60": f"kit median {value}% over 528 entries"})
    problems = histograms.left_out_problems(config_with(tmp_path, left_out), medians(inv_4_ss=value))
    assert any(f"{INV} at ss_n40C_1v60 is left out" in problem for problem in problems) is flagged


@pytest.mark.parametrize("value, flagged", [("10.01", True), ("10.00", False)])
def test_written_cell_above_the_bound_is_a_problem(tmp_path, value, flagged):
    left_out = {"sky130_fd_sc_hd__inv_4/ss_n40C_1v60": LEFT_OUT["sky130_fd_sc_hd__inv_4/ss_n40C_1v60"]}
    problems = histograms.left_out_problems(config_with(tmp_path, left_out), medians(nand4_1_tt=value))
    assert any(f"{NAND4} at tt_025C_1v80 is written" in problem for problem in problems) is flagged


def test_stale_quoted_median_is_a_problem(tmp_path):
    problems = histograms.left_out_problems(config_with(tmp_path, LEFT_OUT), medians(nand4_1_tt="12.40"))
    assert problems == [f"{NAND4} at tt_025C_1v80: the reason quotes 12.34%, the report gives 12.40%"]


def test_whole_corner_with_one_cell_inside_the_bound_is_a_problem(tmp_path):
    left_out = {f"{NAND4}/tt_025C_1v80": LEFT_OUT[f"{NAND4}/tt_025C_1v80"],
                "sky130_fd_sc_hd/ss_n40C_1v60": "every cell passes"}
    problems = histograms.left_out_problems(config_with(tmp_path, left_out), medians())
    assert problems == [f"{NAND4} at ss_n40C_1v60 is left out, but its kit median is 9.31%, not above 10%"]


@pytest.mark.parametrize("text, message", [
    ("no table here", "no table of each cell's median"),
    (MEDIANS.replace("|---|---|---|", "| x |"), "garbled"),
    (MEDIANS.replace("| 9.31 |", "| 9.31 | 4 |"), "has 4 fields"),
    (MEDIANS.replace("9.31", "nine"), "is not a number"),
    (MEDIANS.replace("sky130_fd_sc_hd__inv_4", "inv_4"), "inv_4 in the table of each cell's median is not a full"),
])
def test_garbled_median_table_fails(text, message):
    with pytest.raises(HistogramError, match=message):
        histograms.read_cell_medians(text.format(inv_4_ss="11.67", nand4_1_tt="12.34"))


def test_committed_left_out_agrees_with_the_committed_report():
    config = config_module.load(ROOT)
    found = histograms.read_cell_medians((ROOT / "reports" / "kit_error.md").read_text())
    shipped = {(cell.name, name) for cell in config.stage_cells("liberty")
               for name in config.liberty.corners_of(config.library_of(cell)) if config.corner(name).shipped}
    assert set(found) == shipped
    assert len(found) == 6 * 16 + 6 * 3
    assert histograms.left_out_problems(config, found) == []


# ----------------------------------------------------------------------------
# Extracted and schematic netlists by output edge
# ----------------------------------------------------------------------------

def edge_lines(cell, rise, fall):
    """Two entries of each edge, own over kit giving rise and fall percent."""
    return [f"{cell},A-Y,combinational,cell_rise,0 0,{100 + rise:g},100",
            f"{cell},A-Y,combinational,rise_transition,0 0,{50 + rise / 2:g},50",
            f"{cell},A-Y,combinational,cell_fall,0 0,{100 + fall:g},100",
            f"{cell},A-Y,combinational,fall_transition,0 0,{50 + fall / 2:g},50"]


def rows_of(folder, corner, lines):
    folder.mkdir(parents=True, exist_ok=True)
    write(folder, corner, lines)
    return histograms.read_reference(folder)


def scaled_run(folder, factors):
    """Run folder of the excerpts with own_ps times factors[edge]."""
    models = folder / "models"
    models.mkdir(parents=True)
    for corner in CORNERS:
        with (CASES / f"kit_error_reference.{corner}.csv").open(newline="") as handle:
            records = list(csv.DictReader(handle))
        for record in records:
            record["own_ps"] = f"{float(record['own_ps']) * factors[histograms.EDGE_OF[record['table']]]:.9g}"
        with (models / f"reference.{corner}.csv").open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=HEADER.split(","), lineterminator="\n")
            writer.writeheader()
            writer.writerows(records)
    return folder


def settings():
    return histograms.corner_settings(config_module.load(ROOT), CORNERS + ("tt_100C_1v80",))


def table_rows(text, title):
    """Rows of the first table after title, as lists of stripped fields."""
    lines = text[text.index(title):].splitlines()
    start = next(place for place, line in enumerate(lines) if line.startswith("|"))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([field.strip() for field in line.strip("|").split("|")])
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_edge_split_follows_the_output_edge_in_both_orders(tmp_path, order):
    lines = edge_lines(INV, 10, 0) + edge_lines(NAND, 0, 10)
    found = histograms.edge_medians(rows_of(tmp_path, "tt_025C_1v80", lines[::order]))
    assert found[INV, "tt_025C_1v80"]["rise"]["median"] == pytest.approx(10.0)
    assert found[INV, "tt_025C_1v80"]["fall"]["median"] == pytest.approx(0.0, abs=1e-12)
    assert found[NAND, "tt_025C_1v80"]["rise"]["median"] == pytest.approx(0.0, abs=1e-12)
    assert found[NAND, "tt_025C_1v80"]["fall"]["median"] == pytest.approx(10.0)
    assert {figures[edge]["count"] for figures in found.values() for edge in histograms.EDGES} == {2}


def test_signed_edge_median_by_hand(tmp_path):
    rows = rows_of(tmp_path, "ss_n40C_1v60", [
        f"{INV},A-Y,combinational,cell_rise,0 0,90,100",
        f"{INV},A-Y,combinational,rise_transition,0 0,115,100",
        f"{INV},A-Y,combinational,cell_rise,1 0,51,50",
        f"{INV},A-Y,combinational,cell_fall,0 0,80,100",
        f"{INV},A-Y,combinational,fall_transition,0 0,38,40",
    ])
    found = histograms.edge_medians(rows)[INV, "ss_n40C_1v60"]
    assert (found["rise"]["count"], found["rise"]["median"]) == (3, pytest.approx(2.0))
    assert (found["fall"]["count"], found["fall"]["median"]) == (2, pytest.approx(-12.5))
    pooled = histograms.corner_edge_medians(rows)["ss_n40C_1v60"]
    assert pooled["rise"]["median"] == pytest.approx(2.0) and pooled["fall"]["median"] == pytest.approx(-12.5)


@pytest.mark.parametrize("errors, expected", [((1.0, 3.0, 8.0, -20.0), 2.0), ((1.0, 3.0, 8.0, -20.0, 30.0), 3.0)])
def test_signed_median_at_and_past_an_even_count(errors, expected):
    entries = [entry(error) for error in errors]
    assert histograms.signed_median(entries) == expected
    assert histograms.signed_median(entries[::-1]) == expected


def test_cell_without_an_edge_fails(tmp_path):
    rows = rows_of(tmp_path, "tt_025C_1v80", edge_lines(INV, 10, 0)[:2])
    with pytest.raises(HistogramError, match="no fall entries"):
        histograms.edge_medians(rows)


def split_rows(tmp_path):
    first = rows_of(tmp_path / "first", "tt_025C_1v80", edge_lines(INV, 10, -4) + edge_lines(NAND, 6, 2))
    second = rows_of(tmp_path / "second", "tt_025C_1v80", edge_lines(INV, -5, 8) + edge_lines(NAND, -2, -6))
    return first, second


@pytest.mark.parametrize("swap", [False, True])
def test_each_run_lands_in_its_own_column(tmp_path, swap):
    first, second = split_rows(tmp_path)
    extracted, schematic = (second, first) if swap else (first, second)
    cells, corners = histograms.netlist_split({"extracted": extracted, "schematic": schematic})
    inv = cells[INV, "tt_025C_1v80"]
    assert inv["extracted"]["rise"]["median"] == pytest.approx(-5.0 if swap else 10.0)
    assert inv["schematic"]["rise"]["median"] == pytest.approx(10.0 if swap else -5.0)

    text = "\n".join(histograms.split_text(5, {"extracted": extracted, "schematic": schematic}, settings()))
    pooled = ["tt_025C_1v80", "tt", "1.80", "25", "+8.00", "-3.50", "-1.00", "+1.00"]
    if swap:
        pooled[4:] = [pooled[5], pooled[4], pooled[7], pooled[6]]
    assert table_rows(text, "### 5.1 Corners") == [pooled]
    rows = table_rows(text, "### 5.2 Cells")
    expected = [["inv_4", "tt_025C_1v80", "rise", "2", "+10.00", "2", "-5.00"],
                ["inv_4", "tt_025C_1v80", "fall", "2", "-4.00", "2", "+8.00"],
                ["nand2_1", "tt_025C_1v80", "rise", "2", "+6.00", "2", "-2.00"],
                ["nand2_1", "tt_025C_1v80", "fall", "2", "+2.00", "2", "-6.00"]]
    if swap:
        expected = [line[:3] + line[5:] + line[3:5] for line in expected]
    assert rows == expected


@pytest.mark.parametrize("missing", histograms.RUNS)
def test_cell_missing_from_one_run_shows_a_dash(tmp_path, missing):
    full = rows_of(tmp_path / "full", "tt_025C_1v80", edge_lines(INV, 10, -4) + edge_lines(NAND, 6, 2))
    part = rows_of(tmp_path / "part", "tt_025C_1v80", edge_lines(INV, -5, 8))
    runs = {"extracted": full, "schematic": part} if missing == "schematic" else {"extracted": part, "schematic": full}
    cells, _ = histograms.netlist_split(runs)
    assert cells[NAND, "tt_025C_1v80"][missing] is None

    text = "\n".join(histograms.split_text(5, runs, settings()))
    assert f"The {missing} run holds no entries of nand2_1 at tt_025C_1v80" in text
    rows = table_rows(text, "### 5.2 Cells")
    nand = [line for line in rows if line[0] == "nand2_1"]
    assert [line[2] for line in nand] == ["rise", "fall"]
    present = [["2", "+6.00"], ["2", "+2.00"]]
    for line, values in zip(nand, present):
        if missing == "schematic":
            assert line[3:] == values + ["-", "-"]
        else:
            assert line[3:] == ["-", "-"] + values


def test_corner_missing_from_the_schematic_run_shows_a_dash(tmp_path):
    write(tmp_path, "ss_n40C_1v60", edge_lines(INV, -12, 3))
    extracted = rows_of(tmp_path, "tt_025C_1v80", edge_lines(INV, 10, -4))
    schematic = rows_of(tmp_path / "schematic", "tt_025C_1v80", edge_lines(INV, 1, 1))
    text = "\n".join(histograms.split_text(5, {"extracted": extracted, "schematic": schematic}, settings()))
    assert "The schematic run holds no entries of corner ss_n40C_1v60" in text
    assert ["ss_n40C_1v60", "ss", "1.60", "-40", "-12.00", "-", "+3.00", "-"] in table_rows(text, "### 5.1 Corners")


def test_corner_outside_judro_toml_fails(tmp_path):
    rows = rows_of(tmp_path, "nokit_025C_1v80", edge_lines(INV, 10, -4))
    with pytest.raises(HistogramError, match="nokit_025C_1v80"):
        histograms.corner_settings(config_module.load(ROOT), ["nokit_025C_1v80"])
    with pytest.raises(HistogramError, match="no section, supply and temperature"):
        histograms.split_text(5, {"extracted": rows, "schematic": rows}, settings())


# ----------------------------------------------------------------------------
# Command line and kept finding
# ----------------------------------------------------------------------------

def hdll_run(folder):
    """The hdll run of the test cases, as signoff lays it out."""
    (folder / "models").mkdir(parents=True)
    for corner in HDLL:
        shutil.copy(CASES / f"kit_error_hdll_reference.{corner}.csv", folder / "models" / f"reference.{corner}.csv")
    shutil.copy(HDLL_REPORT, folder / "report.json")
    return folder


@pytest.fixture
def command(tmp_path, monkeypatch, capsys):
    """judro histograms on an extracted run of the excerpts, the hdll run
    beside it and a schematic run scaled from the excerpts, outside git."""
    monkeypatch.setattr(liberty_commands, "git_commit", lambda root: "abc1234")
    extracted = tmp_path / "kit_error"
    (extracted / "models").mkdir(parents=True)
    for corner in CORNERS:
        shutil.copy(CASES / f"kit_error_reference.{corner}.csv", extracted / "models" / f"reference.{corner}.csv")
    shutil.copy(REPORT, extracted / "report.json")
    hdll = hdll_run(tmp_path / "kit_error_hdll")
    schematic = scaled_run(tmp_path / "kit_error_schematic", {"rise": 1.1, "fall": 0.9})
    report = tmp_path / "kit_error.md"

    def call(*options):
        arguments = ["--root", str(ROOT), "histograms", "--run", str(extracted), "--report", str(report)]
        if "--no-schematic" not in options:
            arguments += ["--schematic", str(schematic)]
        code = cli.main(arguments + list(options))
        captured = capsys.readouterr()
        return code, captured.err, report.read_text() if report.exists() else None

    call.extracted, call.hdll, call.schematic, call.report = extracted, hdll, schematic, report
    return call


def test_command_writes_both_runs(command):
    code, error, text = command()
    assert code == 0, error
    assert text.splitlines()[0].startswith("<!-- Generated by judro histograms")
    assert "last section, which is kept from the previous report" in text.splitlines()[0]
    assert ("`signoff run signoff/kit_error.toml --only reference,arcs` (signoff 1.6c)" in text
            and "`signoff run signoff/kit_error_schematic.toml --only reference` (signoff of unknown version, "
                "no report.json)" in text and "at commit abc1234" in text)
    assert ("`signoff run signoff/kit_error_hdll.toml --only reference,arcs` (signoff 1.6c) on the "
            "sky130_fd_sc_hdll libraries" in text)
    titles = [line for line in text.splitlines() if line.startswith("## ")]
    assert titles[-3:] == ["## 5. Extracted and schematic netlists by output edge",
                           "## 6. sky130_fd_sc_hdll beside sky130_fd_sc_hd", "## 7. Where the distance lies"]
    assert text.rstrip().endswith("## 7. Where the distance lies\n\n" + histograms.NOT_WRITTEN)
    assert "not written yet" in error
    assert histograms.read_cell_medians(text)

    rows = histograms.read_reference(command.extracted / "models")
    pooled = histograms.corner_edge_medians(rows)
    for line in table_rows(text, "### 5.1 Corners"):
        figures = pooled[line[0]]
        assert float(line[4]) == pytest.approx(figures["rise"]["median"], abs=0.005)
        assert float(line[6]) == pytest.approx(figures["fall"]["median"], abs=0.005)


def test_schematic_version_comes_from_its_own_report(command):
    (command.schematic / "report.json").write_text(json.dumps({"version": "1.6d"}))
    code, error, text = command()
    assert code == 0, error
    assert "(signoff 1.6c) on the sky130_fd_sc_hd libraries" in text and "--only reference` (signoff 1.6d)" in text
    (command.schematic / "report.json").write_text("{")
    code, error, _ = command()
    assert code == 1 and "report.json" in error


def test_missing_schematic_folder_fails_the_command(command):
    shutil.rmtree(command.schematic)
    code, error, text = command()
    assert code == 1 and text is None
    assert "schematic run" in error and "no such folder" in error and "--no-schematic" in error


def test_missing_schematic_reference_fails_the_command(command):
    for path in (command.schematic / "models").glob("reference.*.csv"):
        path.unlink()
    code, error, text = command()
    assert code == 1 and text is None
    assert "schematic run" in error and "no reference" in error


@pytest.mark.parametrize("line, message", [
    (f"{INV},A-Y,combinational,cell_fall,0 0,11.0x,12.0", "not a number"),
    (f"{INV},A-Y,combinational,cell_fall,0 0,11.0", "fields"),
    (f"{INV},A-Y,combinational,cell_fall,0 0,11.0,12.0", "no rise entries"),
])
def test_garbled_schematic_reference_fails_the_command(command, line, message):
    write(command.schematic / "models", "tt_100C_1v80", [line])
    code, error, text = command()
    assert code == 1 and text is None
    assert message in error


def test_no_schematic_leaves_the_section_out_and_says_so(command):
    shutil.rmtree(command.schematic)
    code, error, text = command("--no-schematic")
    assert code == 0, error
    assert "Extracted and schematic netlists" not in text
    assert "was not read (--no-schematic)" in text
    assert [line for line in text.splitlines() if line.startswith("## ")][-2:] == [
        "## 5. sky130_fd_sc_hdll beside sky130_fd_sc_hd", "## 6. Where the distance lies"]


def test_schematic_and_no_schematic_exclude_each_other(command):
    with pytest.raises(SystemExit):
        command("--no-schematic", "--schematic", str(command.schematic))


def finding_of(path):
    text = path.read_text()
    return text[text.index("This text stands for"):].rstrip()


@pytest.mark.parametrize("options", [(), ("--no-schematic",)])
def test_finding_survives_a_regeneration(command, options):
    shutil.copy(FINDING, command.report)
    for _ in range(2):
        code, error, text = command(*options)
        assert code == 0, error
        assert text.rstrip().endswith(finding_of(FINDING))
        assert text.count("Where the distance lies") == 1
        assert histograms.NOT_WRITTEN not in text
        assert "The generated sections of an earlier report" not in text


def test_report_without_the_section_gets_the_placeholder(command):
    command.report.write_text((ROOT / "reports" / "kit_error.md").read_text().replace(
        "Where the distance lies", "Elsewhere"))
    code, error, text = command()
    assert code == 0
    assert text.rstrip().endswith("## 7. Where the distance lies\n\n" + histograms.NOT_WRITTEN)
    assert "not written yet" in error


def test_report_holding_the_section_twice_fails(command):
    command.report.write_text(FINDING.read_text() * 2)
    code, error, _ = command()
    assert code == 1 and "appears 2 times" in error


@pytest.mark.parametrize("text, kept", [
    ("## 6. Where the distance lies\n\nFound.\n", "Found."),
    ("## 5. Where the distance lies\n\nFound.\n\n## 7. After\n\nNot kept.\n", "Found."),
    ("## 6. Where the distance lies\n\n\n", None),
    ("## 6. Where the distance\n\nFound.\n", None),
])
def test_kept_finding(text, kept):
    assert histograms.kept_finding(text) == kept


@pytest.mark.parametrize("suffix, accepted", [("between", True), ("bend1", True), ("bend12", True),
                                              ("bend", False), ("bendx", False), ("corner", False)])
def test_arcs_item_off_the_grid(tmp_path, suffix, accepted):
    report = json.loads(REPORT.read_text())
    delay = next(item for item in report["checks"]["arcs"]["items"] if item["name"].endswith("/delay/A-Y/fall"))
    delay["name"] += f"/{suffix}"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    if accepted:
        found = next(item for item in histograms.read_arcs(path) if item["name"] == delay["name"])
        assert found["between"] and found["edge"] == "fall"
    else:
        with pytest.raises(HistogramError, match="is not CELL/CORNER/KIND/ARC/EDGE"):
            histograms.read_arcs(path)


# ----------------------------------------------------------------------------
# Two libraries
# ----------------------------------------------------------------------------

def both_runs(tmp_path, order=1, reverse=False):
    """Rows of the hd excerpts and of the hdll case, in judro.toml's corner
    order; order -1 puts the hdll rows first at every corner, and reverse
    turns each run's entries around."""
    hd = histograms.read_reference(copy_excerpts(tmp_path / "hd"))
    hdll = histograms.read_reference(hdll_run(tmp_path / "hdll") / "models")
    if reverse:
        hd, hdll = hd[::-1], hdll[::-1]
    corners = [corner.name for corner in config_module.load(ROOT).corners]
    rows = hd + hdll if order == 1 else hdll + hd
    return sorted(rows, key=lambda row: corners.index(row["corner"]))


def copy_excerpts(folder):
    folder.mkdir(parents=True)
    for corner in CORNERS:
        shutil.copy(CASES / f"kit_error_reference.{corner}.csv", folder / f"reference.{corner}.csv")
    return folder


def test_library_medians_by_hand(tmp_path):
    # hdll at tt: |errors| 5, 3, 4, 2, 12, 10, 10 and 4, so the median is 4.5
    found = histograms.library_medians(both_runs(tmp_path))
    assert list(found) == [("sky130_fd_sc_hd", "tt_025C_1v80"), ("sky130_fd_sc_hdll", "tt_025C_1v80"),
                           ("sky130_fd_sc_hdll", "ss_n40C_1v44"), ("sky130_fd_sc_hd", "ss_n40C_1v60"),
                           ("sky130_fd_sc_hd", "ff_n40C_1v95")]
    assert found["sky130_fd_sc_hdll", "tt_025C_1v80"] == {"count": 8, "negative": 0, "median": pytest.approx(4.5)}
    assert found["sky130_fd_sc_hdll", "ss_n40C_1v44"]["median"] == pytest.approx(9.0)

    # Each library's median is that of its own run, never one pooled over both
    hd = histograms.read_reference(copy_excerpts(tmp_path / "alone"))
    assert found["sky130_fd_sc_hd", "tt_025C_1v80"] == histograms.corner_medians(hd)["tt_025C_1v80"]
    pooled = histograms.corner_medians(both_runs(tmp_path / "pooled"))["tt_025C_1v80"]["median"]
    assert pooled != found["sky130_fd_sc_hd", "tt_025C_1v80"]["median"]


@pytest.mark.parametrize("order", [1, -1])
def test_twin_stands_beside_its_hd_cell_in_both_orders(tmp_path, order):
    rows = both_runs(tmp_path, order)
    assert histograms.twin_corners(rows) == ["tt_025C_1v80"]
    assert histograms.twin_cells(rows, "tt_025C_1v80") == [[INV, TWIN], [O21AI, TWIN_O]] if order == 1 else \
        histograms.twin_cells(rows, "tt_025C_1v80") == [[TWIN, INV], [TWIN_O, O21AI]]
    assert histograms.twin_cells(rows, "ss_n40C_1v44") == [[TWIN]]


@pytest.mark.parametrize("reverse", [False, True])
def test_twin_section_by_hand(tmp_path, reverse):
    rows = both_runs(tmp_path, reverse=reverse)
    text = "\n".join(histograms.twin_text(6, rows))
    assert text.startswith("## 6. sky130_fd_sc_hdll beside sky130_fd_sc_hd")
    assert "At tt_025C_1v80 the kit ships the tables of both libraries" in text
    libraries = table_rows(text, "The table gives each library's entries")
    assert libraries[1] == ["tt_025C_1v80", "sky130_fd_sc_hdll", "2", "8", "4.50", "+7.50", "-3.50"]
    assert libraries[0][:4] == ["tt_025C_1v80", "sky130_fd_sc_hd", "2", "24"]

    # A twin's worst keeps its sign, whichever entry comes first
    # Names follow the hd cells' order, and each twin stands below its hd cell
    cells = {line[1]: line for line in table_rows(text, "The next table gives each cell's median")}
    names = list(cells)
    assert names == ([O21AI, TWIN_O, INV, TWIN] if reverse else [INV, TWIN, O21AI, TWIN_O])
    assert cells[TWIN][2:] == ["4", "3.50", "+4.50", "-2.50", "4.00", "+5.00", "3.00", "+4.00"]
    assert cells[TWIN_O][2:] == ["4", "10.00", "+11.00", "-7.00", "11.00", "+12.00", "7.00", "+10.00"]


@pytest.mark.parametrize("errors, expected", [((-12.0, 11.0), -12.0), ((11.0, -12.0), -12.0),
                                              ((12.5, -12.5), 12.5)])
def test_twin_worst_in_both_orders(tmp_path, errors, expected):
    lines = [f"{TWIN},A-Y,combinational,cell_rise,{place} 0,{100 + error:g},100" for place, error in enumerate(errors)]
    lines += [f"{TWIN},A-Y,combinational,{table},0 0,50,50"
              for table in ("cell_fall", "rise_transition", "fall_transition")]
    write(tmp_path, "tt_025C_1v80", lines)
    hdll = histograms.read_reference(tmp_path)
    rows = histograms.read_reference(copy_excerpts(tmp_path / "hd")) + hdll
    text = "\n".join(histograms.twin_text(6, [row for row in rows if row["corner"] == "tt_025C_1v80"]))
    twin = next(line for line in table_rows(text, "The next table gives each cell's median") if line[1] == TWIN)
    assert float(twin[7]) == expected


def test_report_with_both_libraries(tmp_path):
    rows = both_runs(tmp_path)
    items = histograms.read_arcs(REPORT) + histograms.read_arcs(HDLL_REPORT)
    text = histograms.report_text(rows, items, ["hd run at abc1234", "hdll run at abc1234"])
    assert "- hd run at abc1234\n- hdll run at abc1234" in text
    titles = [line for line in text.splitlines() if line.startswith("## ")]
    assert titles[-2:] == ["## 5. sky130_fd_sc_hdll beside sky130_fd_sc_hd", "## 6. Where the distance lies"]

    # Per-library medians, and every cell named in full beside the other library's
    assert table_rows(text, "## 1. Median error per corner")[1] == [
        "tt_025C_1v80", "sky130_fd_sc_hdll", "8", "0", "4.50"]
    medians = histograms.read_cell_medians(text)
    assert medians[TWIN, "tt_025C_1v80"] == 3.5 and medians[TWIN, "ss_n40C_1v44"] == 9.0
    assert (TWIN, "ss_n40C_1v60") not in medians and (INV, "ss_n40C_1v44") not in medians
    delay = table_rows(text, "### 2.1 Delay")
    assert [TWIN, "tt_025C_1v80", "2", "4.00", "+5.00", "A-Y cell_rise (0, 0)", "105", "100"] in delay
    assert all("__" in line[0] for line in delay)
    arcs = table_rows(text, "## 4. Arcs against ngspice")
    assert [TWIN_O, "tt_025C_1v80", "1", "1", "1", "+10.00", "delay/A1-Y/rise/between", "66", "60"] in arcs

    # One table per library at a shared corner, over the same bins
    section = text[text.index("### 3.1 tt_025C_1v80"):text.index("### 3.2")]
    assert section.count("| error (%) | inv_4 | o21ai_2 | all |") == 2
    assert "every sky130_fd_sc_hdll cell at tt_025C_1v80" in section
    twin = table_rows(section, "every sky130_fd_sc_hdll cell")
    assert twin == [["[-10.0, -7.5)", "0", "1", "1"], ["[-5.0, -2.5)", "1", "1", "2"], ["[-2.5, 0.0)", "1", "0", "1"],
                    ["[2.5, 5.0)", "1", "0", "1"], ["[5.0, 7.5)", "1", "0", "1"], ["[10.0, 12.5)", "0", "2", "2"]]
    assert "### 3.2 ss_n40C_1v44" in text


def test_schematic_section_leaves_the_other_library_out(tmp_path):
    rows = both_runs(tmp_path)
    schematic = histograms.read_reference(scaled_run(tmp_path / "schematic", {"rise": 1.1, "fall": 0.9}) / "models")
    text = histograms.report_text(rows, histograms.read_arcs(REPORT), ["runs"], schematic, settings())
    section = text[text.index("## 5. Extracted and schematic"):text.index("## 6.")]
    assert "The kit ships schematic netlists of sky130_fd_sc_hd alone, so this section leaves out " \
           "sky130_fd_sc_hdll." in section
    assert "Both runs hold the same cells at the same corners." in section
    assert "hdll" not in section.split("leaves out sky130_fd_sc_hdll.")[1]


def test_plot_of_both_libraries(tmp_path):
    written = histograms.plot(both_runs(tmp_path), tmp_path / "plots")
    assert sorted(path.name for path in written) == sorted(f"kit_error_{corner}.png"
                                                           for corner in CORNERS + ("ss_n40C_1v44",))
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_reads_the_hdll_run_beside(command):
    code, error, text = command()
    assert code == 0, error
    rows = table_rows(text, "## 1. Median error per corner")
    assert ["tt_025C_1v80", "sky130_fd_sc_hdll", "8", "0", "4.50"] in rows
    assert ["ss_n40C_1v44", "sky130_fd_sc_hdll", "4", "0", "9.00"] in rows


def test_missing_hdll_run_fails_the_command(command):
    shutil.rmtree(command.hdll)
    code, error, text = command()
    assert code == 1 and text is None
    assert "sky130_fd_sc_hdll run" in error and "no such folder" in error
    assert "signoff run signoff/kit_error_hdll.toml --only reference,arcs" in error


@pytest.mark.parametrize("damage, message", [
    ("no reference", "no reference"),
    ("garbled reference", "not a number"),
    ("no report", "report.json: no such file"),
    ("garbled report", "report.json"),
    ("hd cells", f"holds {INV}"),
])
def test_garbled_hdll_run_fails_the_command(command, damage, message):
    models = command.hdll / "models"
    if damage == "no reference":
        for path in models.glob("reference.*.csv"):
            path.unlink()
    elif damage == "garbled reference":
        write(models, "tt_025C_1v80", [f"{TWIN},A-Y,combinational,cell_fall,0 0,11.0x,12.0"])
    elif damage == "no report":
        (command.hdll / "report.json").unlink()
    elif damage == "garbled report":
        (command.hdll / "report.json").write_text(HDLL_REPORT.read_text()[:100])
    else:
        shutil.copy(CASES / "kit_error_reference.tt_025C_1v80.csv", models / "reference.tt_025C_1v80.csv")
    code, error, text = command()
    assert code == 1 and text is None
    assert "sky130_fd_sc_hdll run" in error and message in error
