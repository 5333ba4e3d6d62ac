# ----------------------------------------------------------------------------
# test_repeatability.py  Spread, limits and the limits file
# ----------------------------------------------------------------------------

import copy
import math
import re
import shutil
from pathlib import Path

import pytest

from judro.core import config as config_module
from judro.drift import repeatability, signature
from judro.drift.repeatability import StudyError
from judro.drift.signature import KINDS, Setting, SignatureError

ROOT  = Path(__file__).resolve().parents[1]
INV_4 = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
LOOSE = Setting(1e-3, "gear", 10)
OWN   = Setting(1e-4, "gear", 10)
TIGHT = Setting(1e-5, "trap", 20)


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    {LOOSE: 1.00, OWN: 1.02, TIGHT: 1.05},
    {LOOSE: 1.05, OWN: 1.02, TIGHT: 1.00},
])
def test_spread_by_hand_with_extremes_in_both_orders(values):
    found = repeatability.spread(values)
    assert found["spread"] == pytest.approx(0.05 / 1.02, rel=1e-12)
    assert values[found["high"]] == 1.05 and values[found["low"]] == 1.00
    assert found["median"] == 1.02


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf, "1.0", None, True])
def test_garbled_figure_fails_the_spread(bad):
    with pytest.raises(StudyError, match="not a positive number"):
        repeatability.spread({LOOSE: 1.0, OWN: bad})


def test_one_setting_is_no_spread():
    with pytest.raises(StudyError, match="two or more"):
        repeatability.spread({OWN: 1.0})


# ----------------------------------------------------------------------------
# Figures over the matrix
# ----------------------------------------------------------------------------

SETTINGS = [LOOSE, OWN, TIGHT]


def study_rows(inv_4_ratio_spread=0.0, nand2_ratio=(2.0, 2.01, 2.02), corner="tt_025C_1v80"):
    """Rows by (corner, setting) for two cells; every figure kind is held."""
    found = {}
    for k, setting in enumerate(SETTINGS):
        rows = []
        for cell, ratio in ((INV_4, 1.0 + inv_4_ratio_spread * k), (NAND2, nand2_ratio[k])):
            figures = {name: 1.0 + 0.001 * k for name in ("d_ring", "d_stage", "cs", "rsw")}
            figures.update(ratio=ratio, cell_rise_A=40e-12 * (1 + 0.002 * k), rise_transition_A=30e-12 * (1 + 0.003 * k),
                           rise_capacitance_A=2e-15 * (1 - 0.001 * k))
            rows.append({"cell": cell, "figures": figures, "failed": []})
        found[(corner, setting)] = rows
    return found


def test_figure_spreads_cover_every_figure_of_every_cell():
    spreads = repeatability.figure_spreads(study_rows(), SETTINGS)
    assert len(spreads) == 2 * 8
    ratio = next(item for item in spreads if item["cell"] == NAND2 and item["figure"] == "ratio")
    assert ratio["spread"] == pytest.approx(0.02 / 2.01, rel=1e-12)
    assert ratio["high"] == TIGHT and ratio["low"] == LOOSE and ratio["kind"] == "ratio"


@pytest.mark.parametrize("order", [(2.0, 2.01, 2.02), (2.02, 2.01, 2.0)])
def test_worst_spread_is_picked_over_cells_in_both_orders(order):
    # inv_4's ratio spreads 3% here, nand2_1's 1%; swapping which cell comes
    # first in the rows must not change the pick
    rows = study_rows(inv_4_ratio_spread=0.015, nand2_ratio=order)
    for key in rows:
        rows[key] = list(reversed(rows[key])) if order[0] > order[-1] else rows[key]
    found = repeatability.limits(repeatability.figure_spreads(rows, SETTINGS), 3)
    assert found["ratio"]["worst"]["cell"] == INV_4
    assert found["ratio"]["limit_pct"] == pytest.approx(300 * 0.03 / 1.015, rel=1e-12)


@pytest.mark.parametrize("spread, missed", [(0.00999, False), (0.01001, True)])
def test_ratio_limit_just_under_and_just_over_the_target(spread, missed):
    # median 2.0, so the spread is exactly (2 spread) / 2.0; three times it
    # against a 3% target
    rows = study_rows(nand2_ratio=(2.0 - spread, 2.0, 2.0 + spread))
    found = repeatability.limits(repeatability.figure_spreads(rows, SETTINGS), 3)
    assert found["ratio"]["worst"]["spread"] == pytest.approx(spread, rel=1e-12)
    assert found["ratio"]["limit_pct"] == pytest.approx(300 * spread, rel=1e-12)
    miss = repeatability.target_miss(found, 3.0)
    assert (miss is not None) is missed
    if missed:
        assert miss == pytest.approx(300 * spread - 3.0, rel=1e-9)


def test_missing_setting_fails_the_study():
    rows = study_rows()
    del rows[("tt_025C_1v80", OWN)]
    with pytest.raises(StudyError, match="no run under reltol 0.0001, gear, 1/10"):
        repeatability.figure_spreads(rows, SETTINGS)


def test_failed_run_fails_the_study():
    rows = study_rows()
    rows[("tt_025C_1v80", TIGHT)][1]["failed"] = ["ring: BenchError: stopped"]
    with pytest.raises(StudyError, match="ring: BenchError: stopped"):
        repeatability.figure_spreads(rows, SETTINGS)


def test_figure_missing_under_one_setting_fails_the_study():
    rows = study_rows()
    del rows[("tt_025C_1v80", LOOSE)][0]["figures"]["cs"]
    with pytest.raises(StudyError, match="cs is missing under reltol 0.001, gear, 1/10"):
        repeatability.figure_spreads(rows, SETTINGS)


def test_garbled_figure_fails_the_study_never_a_zero_spread():
    rows = study_rows()
    rows[("tt_025C_1v80", TIGHT)][0]["figures"]["cell_rise_A"] = math.nan
    with pytest.raises(StudyError, match="cell_rise_A"):
        repeatability.figure_spreads(rows, SETTINGS)


def test_kind_without_figures_fails_the_limits():
    rows = study_rows()
    for key in rows:
        for row in rows[key]:
            del row["figures"]["rise_capacitance_A"]
    with pytest.raises(StudyError, match="no figure of kind capacitance"):
        repeatability.limits(repeatability.figure_spreads(rows, SETTINGS), 3)


@pytest.mark.parametrize("first, second", [(1.004, 0.997), (0.997, 1.004)])
def test_loosened_column_move_is_the_worst_in_both_orders(first, second):
    rows = study_rows()
    loose = copy.deepcopy(rows[("tt_025C_1v80", OWN)])
    loose[0]["figures"]["cell_rise_A"] *= first
    loose[1]["figures"]["cell_rise_A"] *= second
    rows[("tt_025C_1v80", LOOSE)] = loose
    found = repeatability.limits(repeatability.figure_spreads(rows, SETTINGS), 3)
    moves = repeatability.column_moves(rows, LOOSE, OWN, found)
    assert moves["delay"]["move_pct"] == pytest.approx(0.4, rel=1e-9)
    assert moves["delay"]["cell"] == (INV_4 if first > 1 else NAND2)
    assert moves["delay"]["passed"] is (0.4 <= found["delay"]["limit_pct"])


# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------

def limits_file(config, path, change=None):
    found = repeatability.limits(repeatability.figure_spreads(study_rows(), SETTINGS), 3)
    run = {"command": "judro repeatability", "commit": "0000000", "report": "reports/repeatability.md",
           "corners": ["tt_025C_1v80"], "factor": 3}
    text = repeatability.limits_text(found, signature.matrix(config), signature.bench_settings(config), run)
    path.write_text(change(text) if change else text)
    return found


def test_limits_file_round_trip(config, tmp_path):
    found = limits_file(config, tmp_path / "limits.toml")
    read = repeatability.read_limits(tmp_path / "limits.toml", config)
    assert list(read) == list(KINDS)
    for name in KINDS:
        assert read[name] == pytest.approx(found[name]["limit_pct"], rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.partition("\n")[2], "first line"),
    (lambda text: text.replace("[limits]", "[limits"), "limits.toml"),
    (lambda text: text.replace('commit   = "0000000"\n', ""), "does not name its command and commit"),
    (lambda text: text.replace("ratio       =", "ratio_x     ="), "has no key ratio"),
    (lambda text: text.replace("cs          = ", "cs          = -"), "cs is -"),
    (lambda text: text.replace("[spread]", "speed = 1.0\n\n[spread]"), "unknown kinds"),
    (lambda text: text.replace("ring_measured_periods = 4", "ring_measured_periods = 8"),
     "ring_measured_periods 8 -> 4"),
    (lambda text: text.replace("arc_step_per_ramp", "arc_steps_per_ramp"), "arc_step_per_ramp unset -> 20"),
])
def test_garbled_or_foreign_limits_file_fails(config, tmp_path, change, message):
    limits_file(config, tmp_path / "limits.toml", change)
    with pytest.raises(SignatureError, match=message):
        repeatability.read_limits(tmp_path / "limits.toml", config)


def test_missing_limits_file_fails(config, tmp_path):
    with pytest.raises(SignatureError, match="not found; judro repeatability writes it"):
        repeatability.read_limits(tmp_path / "limits.toml", config)


def test_limits_of_another_deck_template_fail(config, tmp_path):
    limits_file(config, tmp_path / "limits.toml")
    root = tmp_path / "project"
    shutil.copytree(ROOT / "decks", root / "decks")
    shutil.copy(ROOT / "judro.toml", root / "judro.toml")
    with (root / "decks" / "ring.spice").open("a") as deck:
        deck.write("* one more line\n")
    other = config_module.load(root)
    with pytest.raises(SignatureError, match="ring_deck_sha256"):
        repeatability.read_limits(tmp_path / "limits.toml", other)


# ----------------------------------------------------------------------------
# Step study
# ----------------------------------------------------------------------------

def test_step_study_adds_only_the_steps_outside_the_matrix(config):
    assert repeatability.step_settings(config) == [Setting(1e-4, "gear", 5)]


def test_missing_step_run_fails(config):
    corner = config.corner("tt_025C_1v80")
    steps = {("tt_025C_1v80", INV_4, count): {"error_pct": 0.8, "ring_points": 1700, "ring_seconds": 4.5,
                                               "d_stage": 26.7e-12, "d_direct": 26.47e-12} for count in (5, 10)}
    with pytest.raises(StudyError, match="step 1/20: no run"):
        repeatability.step_rows(config, steps, [corner], [INV_4])
    steps[("tt_025C_1v80", INV_4, 20)] = {"failed": "BenchError: stopped"}
    with pytest.raises(StudyError, match="step 1/20: BenchError: stopped"):
        repeatability.step_rows(config, steps, [corner], [INV_4])


def test_report_names_its_run_every_limit_and_the_target(config):
    rows = study_rows(nand2_ratio=(2.0 - 0.011, 2.0, 2.0 + 0.011))
    spreads = repeatability.figure_spreads(rows, SETTINGS)
    found = repeatability.limits(spreads, 3)
    moves = repeatability.column_moves(rows, LOOSE, OWN, found)
    steps = [{"cell": INV_4, "corner": "tt_025C_1v80",
              "steps": {count: {"error_pct": 0.8 / count, "points": 1700 * count / 5, "seconds": count * 1.0}
                        for count in config.drift.step_study}}]
    counts = {"seconds": 628.0, "tasks": 36, "ring_runs": 130, "transients": 624}
    text = repeatability.report_text(config, spreads, found, moves, steps, "`judro repeatability` at 0000000",
                                     counts, LOOSE, OWN)
    assert text.startswith("<!-- Generated by judro repeatability")
    assert "Made by `judro repeatability` at 0000000." in text
    for name in KINDS:
        assert f"| {name} | " in text
    assert "The ratio limit of 3.30% misses the target of 3% by 0.30 points." in text
    assert "| 1/10 | 3400 | 10.00 | 2.00 | 2.00 |" in text


# ----------------------------------------------------------------------------
# Figures over the reference cell
# ----------------------------------------------------------------------------

def pair_rows(moved, reference_move, other_move, corner="tt_025C_1v80"):
    """Rows of inv_4 and nand2_1 under every setting; under moved, every
    figure of inv_4 is scaled by reference_move and nand2_1's by other_move."""
    found = {}
    for setting in SETTINGS:
        scales = {INV_4: 1.0, NAND2: 1.0}
        if setting == moved:
            scales = {INV_4: reference_move, NAND2: other_move}
        rows = []
        for cell, size in ((INV_4, 1.0), (NAND2, 1.7)):
            scale = size * scales[cell]
            figures = {"d_ring": 37.07e-12 * scale, "d_stage": 34.02e-12 * scale,
                       "ratio": scale / scales[INV_4], "cs": 15.02e-15 * scale, "rsw": 2.26e3 * scale,
                       "cell_rise_A": 46.85e-12 * scale, "rise_transition_A": 24.06e-12 * scale,
                       "rise_capacitance_A": 9.6e-15 * scale}
            rows.append({"cell": cell, "corner": corner, "figures": figures, "failed": []})
        found[(corner, setting)] = rows
    return found


# Figures of the other cell that are taken over the reference cell's
QUOTIENTS = {"d_ring", "cs", "rsw", "cell_rise_A", "rise_transition_A", "rise_capacitance_A"}


def spreads_by_figure(rows):
    return {(item["cell"], item["figure"]): item for item in repeatability.figure_spreads(rows, SETTINGS)}


@pytest.mark.parametrize("moved", [LOOSE, TIGHT])
def test_cell_moving_with_the_reference_spreads_less_over_it(moved):
    rows = pair_rows(moved, 1.01, 1.01)
    measured = spreads_by_figure(rows)
    compared = spreads_by_figure(repeatability.compared_rows(rows, INV_4))
    assert {name for cell, name in compared if cell == NAND2} == QUOTIENTS | {"ratio"}
    for name in QUOTIENTS:
        item = compared[(NAND2, name)]
        for other in (INV_4, NAND2):
            assert measured[(other, name)]["spread"] == pytest.approx(0.01, rel=1e-9)
            assert measured[(other, name)]["high"] == moved
        assert item["spread"] == pytest.approx(0.0, abs=1e-12)
        assert item["spread"] < min(measured[(INV_4, name)]["spread"], measured[(NAND2, name)]["spread"])


@pytest.mark.parametrize("moved", [LOOSE, TIGHT])
@pytest.mark.parametrize("reference_move, other_move", [(1.01, 0.99), (0.99, 1.01)])
def test_cell_moving_against_the_reference_spreads_more_over_it(moved, reference_move, other_move):
    rows = pair_rows(moved, reference_move, other_move)
    measured = spreads_by_figure(rows)
    compared = spreads_by_figure(repeatability.compared_rows(rows, INV_4))
    quotient = other_move / reference_move
    assert {name for cell, name in compared if cell == NAND2} == QUOTIENTS | {"ratio"}
    for name in QUOTIENTS:
        item = compared[(NAND2, name)]
        assert item["spread"] == pytest.approx(abs(1 - quotient), rel=1e-9)
        assert item["spread"] > max(measured[(INV_4, name)]["spread"], measured[(NAND2, name)]["spread"])
        assert (item["low"] if quotient < 1 else item["high"]) == moved


def test_reference_cell_stays_as_measured_and_the_other_loses_d_stage():
    rows = pair_rows(OWN, 1.01, 0.99)
    compared = repeatability.compared_rows(rows, INV_4)
    assert compared.keys() == rows.keys()
    for key, found in compared.items():
        reference, other = found
        assert reference == rows[key][0]
        assert set(other["figures"]) == QUOTIENTS | {"ratio"} and other["failed"] == []
        assert other["figures"]["ratio"] == rows[key][1]["figures"]["ratio"]
        assert other["figures"]["cs"] == pytest.approx(rows[key][1]["figures"]["cs"]
                                                       / rows[key][0]["figures"]["cs"], rel=1e-12)

    measured = spreads_by_figure(rows)
    for (cell, name), item in spreads_by_figure(compared).items():
        if cell == INV_4:
            assert item == measured[(cell, name)]


def test_rows_without_the_reference_cell_fail_the_study():
    rows = pair_rows(OWN, 1.01, 1.01)
    rows[("tt_025C_1v80", TIGHT)] = rows[("tt_025C_1v80", TIGHT)][1:]
    with pytest.raises(StudyError, match=f"tt_025C_1v80 under reltol 1e-05, trap, 1/20: no row of the "
                                         f"reference cell {INV_4}"):
        repeatability.compared_rows(rows, INV_4)


@pytest.mark.parametrize("name", KINDS)
def test_limits_file_without_a_kind_names_the_missing_key(config, tmp_path, name):
    limits_file(config, tmp_path / "limits.toml",
                lambda text: re.sub(rf"^{name} +=.*\n", "", text, count=1, flags=re.MULTILINE))
    text = (tmp_path / "limits.toml").read_text()
    assert re.search(rf"^{name} +=", text.partition("[limits]")[2].partition("[spread]")[0], re.MULTILINE) is None
    with pytest.raises(SignatureError, match=re.escape(f"[limits] has no key {name}") + "$"):
        repeatability.read_limits(tmp_path / "limits.toml", config)


# ----------------------------------------------------------------------------
# Own limits of the twins
# ----------------------------------------------------------------------------

TWIN = "sky130_fd_sc_hdll__nand2_1"
HD   = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"


def twin_rows(hd_spread, twin_spread, twin_first):
    """inv_4, nand2_1 and its twin under every setting; the ratio of nand2_1
    and of the twin spreads by the given share around a median of 2.0, and
    every other figure of every cell by 0.2%."""
    found = {}
    for k, setting in enumerate(SETTINGS):
        rows = []
        for cell, spread in ((INV_4, 0.0), (NAND2, hd_spread), (TWIN, twin_spread)):
            scale = 1 + 0.001 * (k - 1)
            figures = {name: value * scale for name, value in (
                ("d_ring", 40e-12), ("d_stage", 38e-12), ("cs", 15e-15), ("rsw", 2.5e3), ("cell_rise_A", 46e-12),
                ("rise_transition_A", 24e-12), ("rise_capacitance_A", 9.6e-15))}
            figures["ratio"] = 1.0 if cell == INV_4 else 2.0 + spread * (k - 1)
            rows.append({"cell": cell, "figures": figures, "failed": []})
        if twin_first:
            rows = [rows[0], rows[2], rows[1]]
        found[("tt_025C_1v80", setting)] = rows
    return found


@pytest.mark.parametrize("twin_first", [False, True])
@pytest.mark.parametrize("twin_spread, own", [(0.00999, False), (0.01001, True)])
def test_twins_take_their_own_limit_only_past_the_hd_worst(twin_first, twin_spread, own):
    spreads = repeatability.figure_spreads(twin_rows(0.01, twin_spread, twin_first), SETTINGS)
    found = repeatability.limits(spreads, 3, HD)
    assert found["ratio"]["worst"]["cell"] == NAND2
    assert found["ratio"]["limit_pct"] == pytest.approx(3.0, rel=1e-9)
    mine = repeatability.own_limits(spreads, 3, found, HD)
    if own:
        assert list(mine) == [HDLL] and list(mine[HDLL]) == ["ratio"]
        assert mine[HDLL]["ratio"]["limit_pct"] == pytest.approx(300 * twin_spread, rel=1e-9)
        assert mine[HDLL]["ratio"]["worst"]["cell"] == TWIN
    else:
        assert mine == {}


@pytest.mark.parametrize("twin_first", [False, True])
@pytest.mark.parametrize("hd_spread, twin_spread", [(0.004, 0.006), (0.006, 0.004)])
def test_wider_twins_leave_the_hd_limit_as_it_was(twin_first, hd_spread, twin_spread):
    spreads = repeatability.figure_spreads(twin_rows(hd_spread, twin_spread, twin_first), SETTINGS)
    found = repeatability.limits(spreads, 3, HD)
    assert found["ratio"]["limit_pct"] == pytest.approx(300 * hd_spread, rel=1e-9)
    mine = repeatability.own_limits(spreads, 3, found, HD)
    assert ("ratio" in mine.get(HDLL, {})) is (twin_spread > hd_spread)


@pytest.mark.parametrize("twin_spread, missed", [(0.00999, False), (0.01001, True)])
def test_own_ratio_limit_just_under_and_just_over_the_target(twin_spread, missed):
    spreads = repeatability.figure_spreads(twin_rows(0.005, twin_spread, False), SETTINGS)
    found = repeatability.limits(spreads, 3, HD)
    miss = repeatability.target_miss(found, 3.0, repeatability.own_limits(spreads, 3, found, HD))
    assert (miss is not None) is missed
    if missed:
        assert miss == pytest.approx(300 * twin_spread - 3.0, rel=1e-9)


def own_limits_file(config, path, change=None):
    spreads = repeatability.figure_spreads(twin_rows(0.005, 0.008, False), SETTINGS)
    found = repeatability.limits(spreads, 3, HD)
    own = repeatability.own_limits(spreads, 3, found, HD)
    run = {"command": "judro repeatability", "commit": "0000000", "report": "reports/repeatability.md",
           "corners": ["tt_025C_1v80"], "factor": 3}
    text = repeatability.limits_text(found, signature.matrix(config), signature.bench_settings(config), run, own)
    path.write_text(change(text) if change else text)
    return found, own


def test_own_limits_file_round_trip(config, tmp_path):
    found, own = own_limits_file(config, tmp_path / "limits.toml")
    text = (tmp_path / "limits.toml").read_text()
    assert f"\n[limits.{HDLL}]\nratio       = 2.4\n" in text and f"\n[spread.{HDLL}]\nratio       = 0.8\n" in text
    read = repeatability.read_limits(tmp_path / "limits.toml", config)
    assert dict(read) == pytest.approx({name: found[name]["limit_pct"] for name in KINDS}, rel=1e-3)
    assert read.libraries == {HDLL: {"ratio": pytest.approx(2.4, rel=1e-9)}}
    assert read.of(TWIN, "ratio") == pytest.approx(2.4) and read.of(NAND2, "ratio") == pytest.approx(1.5)
    assert read.of(TWIN, "delay") == read.of(NAND2, "delay") == read["delay"]


OWN_TABLE = f"[limits.{HDLL}]\nratio       = 2.4\n"


@pytest.mark.parametrize("new, message", [
    (f"[limits.{HDLL}]\nratio       = \"2.4\"\n", re.escape(f"[limits.{HDLL}] ratio is '2.4', not a positive number")),
    (f"[limits.{HDLL}]\nratio       = -2.4\n", re.escape(f"[limits.{HDLL}] ratio is -2.4, not a positive number")),
    (f"[limits.{HDLL}]\nratio       = nan\n", "not a positive number"),
    (f"[limits.{HDLL}]\nratio       = 1.2\n", f"ratio is 1.2, within the {HD} limit of 1.5"),
    (f"[limits.{HDLL}]\nratio       = 1.5\n", f"ratio is 1.5, within the {HD} limit of 1.5"),
    (f"[limits.{HDLL}]\nspeed       = 2.4\n", "unknown kinds \\['speed'\\]"),
    (f"[limits.{HDLL}]\n", "holds no kind"),
    ("[limits.nokit]\nratio       = 2.4\n", f"\\[limits.nokit\\] is not a \\[drift\\] library besides {HD}"),
    (f"[limits.{HD}]\nratio       = 2.4\n", f"\\[limits.{HD}\\] is not a \\[drift\\] library besides {HD}"),
])
def test_garbled_own_limit_fails(config, tmp_path, new, message):
    def change(text):
        assert OWN_TABLE in text
        return text.replace(OWN_TABLE, new)
    own_limits_file(config, tmp_path / "limits.toml", change)
    with pytest.raises(SignatureError, match=message):
        repeatability.read_limits(tmp_path / "limits.toml", config)


def test_report_sets_the_twins_beside_the_hd_cells(config):
    rows = twin_rows(0.005, 0.008, False)
    spreads = repeatability.figure_spreads(rows, SETTINGS)
    found = repeatability.limits(spreads, 3, HD)
    own = repeatability.own_limits(spreads, 3, found, HD)
    moves = repeatability.column_moves(rows, LOOSE, OWN, found, own)
    assert moves["ratio"]["cell"] == TWIN and moves["ratio"]["limit_pct"] == pytest.approx(2.4)
    steps = [{"cell": TWIN, "corner": "tt_025C_1v80",
              "steps": {count: {"error_pct": 0.1, "points": 1000, "seconds": 1.0} for count in config.drift.step_study}}]
    counts = {"seconds": 1.0, "tasks": 6, "ring_runs": 3, "transients": 3}
    text = repeatability.report_text(config, spreads, found, moves, steps, "`judro repeatability` at 0000000",
                                     counts, LOOSE, OWN, own)
    assert "| ratio | 0.500 | 0.800 | nand2_1 (hdll) | tt_025C_1v80 | ratio | 2.400 (own) |" in text
    assert "| delay | 0.200 | 0.200 | nand2_1 (hdll) | tt_025C_1v80 | cell_rise_A | 0.600 (hd) |" in text
    assert "The largest ratio limit, the own one of the hdll cells, of 2.40% lies within the target" in text
    assert "| nand2_1 (hdll) | tt_025C_1v80 |" in text and "| nand2_1 | tt_025C_1v80 |" in text
