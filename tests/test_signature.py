# ----------------------------------------------------------------------------
# test_signature.py  Signature figures, files, comparison and provenance
# ----------------------------------------------------------------------------

import copy
import math
import shutil
from pathlib import Path

import pytest

from judro import cli
from judro.core import config as config_module
from judro.drift import signature
from judro.drift.signature import Setting, SignatureError
from judro.liberty import arcs
from judro.liberty import writer as liberty

ROOT  = Path(__file__).resolve().parents[1]
INV_4 = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("d_ring", "d_ring"), ("ratio", "ratio"), ("cell_rise_A", "delay"), ("cell_fall_S_pos", "delay"),
    ("rise_transition_B", "transition"), ("fall_transition_A1", "transition"),
    ("rise_capacitance_A", "capacitance"), ("fall_capacitance_S", "capacitance"),
])
def test_kind_of_every_figure(name, expected):
    assert signature.kind(name) == expected


@pytest.mark.parametrize("name", ["cell_rise_", "period", "", "capacitance_A"])
def test_figure_of_no_kind_fails(name):
    with pytest.raises(SignatureError, match="no known kind"):
        signature.kind(name)


def test_two_sense_pin_names_each_group():
    tree = arcs.parse_function("(!A&!B) | (A&B)")
    names = [delay for delay, _, _, _ in signature.arc_names(arcs.cell_arcs(tree, ["A", "B"]))]
    assert names == ["cell_rise_A_neg", "cell_fall_A_neg", "cell_rise_A_pos", "cell_fall_A_pos",
                     "cell_rise_B_neg", "cell_fall_B_neg", "cell_rise_B_pos", "cell_fall_B_pos"]


def test_expected_figures_of_nand2_1(config):
    function = liberty.kit_function(liberty.kit_library(config, NAND2), NAND2)
    found = signature.expected_figures(function, ROOT / f"netlists/extracted/{NAND2}.spice", NAND2)
    assert found == ["d_ring", "d_stage", "ratio", "cs", "rsw",
                     "cell_rise_A", "rise_transition_A", "cell_fall_A", "fall_transition_A",
                     "cell_rise_B", "rise_transition_B", "cell_fall_B", "fall_transition_B",
                     "rise_capacitance_A", "fall_capacitance_A", "rise_capacitance_B", "fall_capacitance_B"]


def edge(delay, transition, capacitance):
    return {"delay": delay, "transition": transition, "capacitance": capacitance}


def o21ai_runs(first, second):
    """B1 of o21ai sees three side states; the first two carry the given
    fall delays of Y (B1 rising)."""
    tree = arcs.parse_function("!((A1|A2)&B1)")
    found = arcs.cell_arcs(tree, ["A1", "A2", "B1"])
    runs = {}
    for arc in found:
        for k, state in enumerate(arc.states):
            fall = {0: first, 1: second}.get(k, 10e-12) if arc.pin == "B1" else 10e-12
            runs[(arc.pin, arc.sense, state)] = {
                "rise": edge(fall, fall / 2, (1 + k) * 1e-15),
                "fall": edge(20e-12, 15e-12, 1e-15 if arc.pin != "B1" else (3 - k) * 1e-15)}
    return found, runs


@pytest.mark.parametrize("first, second", [(30e-12, 40e-12), (40e-12, 30e-12)])
def test_arc_figure_is_the_slowest_side_state_in_both_orders(first, second):
    found, runs = o21ai_runs(first, second)
    figures = signature.arc_figures(found, ["A1", "A2", "B1"], runs)
    assert figures["cell_fall_B1"] == 40e-12
    assert figures["fall_transition_B1"] == 20e-12


def test_pin_capacitance_is_the_largest_over_its_runs_in_both_orders():
    found, runs = o21ai_runs(30e-12, 40e-12)
    figures = signature.arc_figures(found, ["A1", "A2", "B1"], runs)
    # B1 rising: 1, 2, 3 fF over its three states; falling: 3, 2, 1 fF
    assert figures["rise_capacitance_B1"] == pytest.approx(3e-15, rel=1e-12)
    assert figures["fall_capacitance_B1"] == pytest.approx(3e-15, rel=1e-12)


def test_missing_side_state_run_fails():
    found, runs = o21ai_runs(30e-12, 40e-12)
    del runs[next(key for key in runs if key[0] == "B1")]
    with pytest.raises(SignatureError, match="no run of B1"):
        signature.arc_figures(found, ["A1", "A2", "B1"], runs)


# ----------------------------------------------------------------------------
# Settings and the reference point
# ----------------------------------------------------------------------------

def test_matrix_holds_twelve_settings_with_the_own_one(config):
    found = signature.matrix(config)
    assert len(found) == len(set(found)) == 12
    assert signature.own_setting(config) == Setting(1e-4, "gear", 10) and Setting(1e-4, "gear", 10) in found


def test_finer_step_scales_the_ring_and_the_arc_deck(config):
    found = signature.configured(config, Setting(1e-3, "trap", 20))
    assert found.spice["reltol"] == 1e-3 and found.spice["method"] == "trap"
    assert found.spice["abstol"] == config.spice["abstol"]
    assert found.ring.step_per_delay == 20
    assert found.liberty.step_per_ramp == 2 * config.liberty.step_per_ramp
    assert found.liberty.step_min_s == config.liberty.step_min_s / 2
    assert found.liberty.step_max_s == config.liberty.step_max_s / 2


def test_own_setting_leaves_the_arc_deck_as_it_is(config):
    found = signature.configured(config, signature.own_setting(config))
    assert found.liberty is config.liberty and found.option_line() == config.option_line()


def test_reference_point_is_on_the_grid_of_every_cell(config):
    slew, load = signature.reference_point(config)
    setting = config.liberty
    assert slew == liberty.axis(setting.slew_min_s, setting.slew_max_s, setting.points)[3]
    assert slew == pytest.approx(85.6e-12, rel=1e-3) and load == 0.5e-15
    # every cell's load axis starts at the first load, whatever its max_capacitance
    for max_cap in (3.72e-15, 2.03e-15, 40e-15):
        assert liberty.axis(setting.load_min_f, max_cap, setting.points)[0] == load


# ----------------------------------------------------------------------------
# Rows from task results
# ----------------------------------------------------------------------------

def ring_result(cell, d_stage, setting, failed=None):
    run = {"setting": setting.plain()}
    if failed:
        run["failed"] = failed
    else:
        run.update(d_ring=1.05 * d_stage, d_stage=d_stage, cs=10e-15, rsw=d_stage / 10e-15)
    return {"cell": cell, "corner": "tt_025C_1v80", "netlists": [str(ROOT / f"netlists/extracted/{cell}.spice")],
            "runs": [run], "ngspice": "ngspice-45 test", "enable": str(ROOT / "baselines" / f"{NAND2}.spice")}


def arc_result(cell, setting, failed=None):
    run = {"setting": setting.plain()}
    if failed:
        run["failed"] = failed
    else:
        run["figures"] = {"cell_rise_A": 40e-12, "rise_transition_A": 30e-12}
    return {"cell": cell, "corner": "tt_025C_1v80", "runs": [run], "ngspice": "ngspice-45 test"}


def test_ratio_by_hand(config):
    setting = signature.own_setting(config)
    corner = config.corner("tt_025C_1v80")
    results = [ring_result(INV_4, 26.47e-12, setting), arc_result(INV_4, setting),
               ring_result(NAND2, 50.0e-12, setting), arc_result(NAND2, setting)]
    rows = signature.rows(config, corner, [INV_4, NAND2], results, setting)
    assert rows[0]["figures"]["ratio"] == 1.0
    assert rows[1]["figures"]["ratio"] == pytest.approx(50.0 / 26.47, rel=1e-12)
    assert rows[1]["failed"] == [] and rows[1]["options"] == config.option_line()
    assert rows[1]["reference_slew"] == rows[0]["reference_slew"] == signature.reference_point(config)[0]


def test_failed_reference_ring_fails_every_ratio(config):
    setting = signature.own_setting(config)
    corner = config.corner("tt_025C_1v80")
    results = [ring_result(INV_4, 0, setting, failed="BenchError: stopped"), arc_result(INV_4, setting),
               ring_result(NAND2, 50.0e-12, setting), arc_result(NAND2, setting, failed="MeasureError: glitch")]
    rows = signature.rows(config, corner, [INV_4, NAND2], results, setting)
    assert rows[0]["failed"] == ["ring: BenchError: stopped"]
    assert rows[1]["failed"] == [f"ratio: {INV_4} ring: BenchError: stopped", "arcs: MeasureError: glitch"]
    assert "ratio" not in rows[1]["figures"] and rows[1]["figures"]["d_stage"] == 50.0e-12


def test_run_of_another_setting_is_missing(config):
    setting = signature.own_setting(config)
    other = Setting(1e-3, "gear", 10)
    corner = config.corner("tt_025C_1v80")
    results = [ring_result(INV_4, 26.47e-12, other), arc_result(INV_4, setting)]
    rows = signature.rows(config, corner, [INV_4], results, setting)
    assert rows[0]["failed"] == ["ring: no run under reltol 0.0001, gear, 1/10"]


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def sample_rows(config, corner_name="tt_025C_1v80"):
    corner = config.corner(corner_name)
    slew, load = signature.reference_point(config)
    found = []
    for cell, scale in ((INV_4, 1.0), (NAND2, 2.1)):
        row = {"cell": cell, "corner": corner.name, "section": corner.section, "vdd": corner.vdd,
               "temp": corner.temp, "reference_slew": slew, "reference_load": load,
               "options": config.option_line(), "models_sha256": "a" * 64, "netlist_sha256": "b" * 64,
               "enable_sha256": "c" * 64, "ring_deck_sha256": "d" * 64, "arc_deck_sha256": "e" * 64,
               "ngspice": "ngspice-45 0123", "failed": [],
               "figures": {"d_ring": 27.1e-12 * scale, "d_stage": 26.47e-12 * scale, "ratio": scale,
                           "cs": 15.04e-15, "rsw": 1.76e3 * scale, "cell_rise_A": 46.85e-12 * scale,
                           "rise_transition_A": 24.06e-12, "rise_capacitance_A": 9.1e-15}}
        if cell == NAND2:
            row["figures"]["cell_fall_B"] = 45.2e-12
        found.append(row)
    return found


def write_baseline(config, folder, rows, change=None):
    text = signature.csv_text(rows, "Generated by judro baseline (judro/signature.py) at commit 0000000; "
                                    "do not edit.")
    path = Path(folder) / f"{rows[0]['corner']}.csv"
    path.write_text(change(text) if change else text)
    return path


def test_baseline_round_trip(config, tmp_path):
    rows = sample_rows(config)
    path = write_baseline(config, tmp_path, rows)
    found = signature.read_csv(path, config.corner("tt_025C_1v80"), config)
    assert [row["cell"] for row in found] == [INV_4, NAND2]
    for written, read in zip(rows, found):
        assert read["figures"].keys() == written["figures"].keys()
        for name, value in written["figures"].items():
            assert read["figures"][name] == pytest.approx(value, rel=1e-5)
        assert all(read[name] == written[name] for name in signature.PROVENANCE)
    assert "cell_fall_B" not in found[0]["figures"]
    header = path.read_text().splitlines()[2].split(",")
    assert header[7:12] == list(signature.RING_FIGURES)


def test_every_baseline_row_carries_the_same_reference_point(config, tmp_path):
    path = write_baseline(config, tmp_path, sample_rows(config))
    found = signature.read_csv(path, config.corner("tt_025C_1v80"), config)
    assert len({(row["reference_slew"], row["reference_load"]) for row in found}) == 1


@pytest.mark.parametrize("change, message", [
    (lambda text: text.partition("\n")[2], "first line"),
    (lambda text: text.replace(",46.85,", ",fast,"), "is not a number"),
    (lambda text: text.replace(",46.85,", ",nan,"), "cell_rise_A is 'nan'"),
    (lambda text: text.replace("models_sha256,", "models,"), "missing"),
    (lambda text: text.replace("cell_rise_A,", "cell_speed_A,"), "no known kind"),
    (lambda text: text.replace(",46.85,", ",46.85,1,"), "fields"),
    (lambda text: text.replace(",85.627,", ",41.9032,", 1), "not at the reference point"),
    (lambda text: text.replace("sky130_fd_sc_hd__nand2_1,", "sky130_fd_sc_hd__inv_4,"), "second row"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "no rows"),
])
def test_garbled_baseline_fails(config, tmp_path, change, message):
    path = write_baseline(config, tmp_path, sample_rows(config), change)
    with pytest.raises(SignatureError, match=message):
        signature.read_csv(path, config.corner("tt_025C_1v80"), config)


def test_baseline_of_another_corner_fails(config, tmp_path):
    write_baseline(config, tmp_path, sample_rows(config, "ss_n40C_1v60"))
    (tmp_path / "ss_n40C_1v60.csv").rename(tmp_path / "tt_025C_1v80.csv")
    with pytest.raises(SignatureError, match="a row of corner ss_n40C_1v60, not tt_025C_1v80"):
        signature.read_csv(tmp_path / "tt_025C_1v80.csv", config.corner("tt_025C_1v80"), config)


def test_missing_baseline_fails(config, tmp_path):
    with pytest.raises(SignatureError, match="not found; judro baseline writes it"):
        signature.read_csv(tmp_path / "tt_025C_1v80.csv", config.corner("tt_025C_1v80"), config)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

LIMITS = {"d_ring": 1.0, "d_stage": 1.0, "ratio": 0.5, "cs": 1.0, "rsw": 1.0, "delay": 2.0, "transition": 2.0,
          "capacitance": 1.0}


def moved(rows, cell, name, factor):
    found = copy.deepcopy(rows)
    for row in found:
        if row["cell"] == cell:
            row["figures"][name] *= factor
    return found


@pytest.mark.parametrize("factor, passed", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_move_just_inside_and_just_past_the_limit(config, factor, passed):
    base = sample_rows(config)
    items, problems = signature.compare(base, moved(base, NAND2, "ratio", factor), LIMITS)
    item = next(item for item in items if item["cell"] == NAND2 and item["figure"] == "ratio")
    assert problems == [] and item["passed"] is passed
    assert item["move_pct"] == pytest.approx(100 * (factor - 1), rel=1e-9) and item["limit_pct"] == 0.5
    assert all(other["passed"] for other in items if other is not item)


def test_unmoved_signature_passes_every_figure(config):
    base = sample_rows(config)
    items, problems = signature.compare(base, copy.deepcopy(base), LIMITS)
    assert problems == [] and len(items) == 17 and all(item["move_pct"] == 0 for item in items)


def test_missing_failed_and_extra_figures_are_problems(config):
    base = sample_rows(config)
    fresh = copy.deepcopy(base)
    del fresh[0]["figures"]["cell_rise_A"]
    fresh[1]["figures"]["cell_fall_Z"] = 1e-12
    items, problems = signature.compare(base, fresh, LIMITS)
    assert problems == [f"{INV_4}: cell_rise_A is missing from the run", f"{NAND2}: cell_fall_Z is not in the baseline"]
    fresh[0]["failed"] = ["ring: BenchError: stopped"]
    _, problems = signature.compare(base, fresh, LIMITS)
    assert problems[0] == f"{INV_4}: ring: BenchError: stopped"


def test_missing_and_unknown_cells_are_problems(config):
    base = sample_rows(config)
    fresh = copy.deepcopy(base)
    fresh[1]["cell"] = XNOR2
    _, problems = signature.compare(base, fresh, LIMITS)
    assert problems == [f"{NAND2}: not measured", f"{XNOR2}: not in the baseline"]


def test_non_positive_baseline_value_fails(config):
    base = sample_rows(config)
    base[0]["figures"]["cs"] = 0.0
    with pytest.raises(SignatureError, match="not positive"):
        signature.compare(base, copy.deepcopy(base), LIMITS)


# ----------------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value, expected", [
    ("section", "ss", "section tt -> ss"),
    ("vdd", 1.75, "vdd 1.8 -> 1.75"),
    ("temp", 100.0, "temp 25 -> 100"),
    ("options", "reltol=0.001 abstol=1e-12 vntol=1e-06 gmin=1e-15 method=gear", "option reltol 0.0001 -> 0.001"),
    ("options", "reltol=0.0001 abstol=1e-12 vntol=1e-06 gmin=1e-15 method=trap", "option method gear -> trap"),
    ("options", "reltol=0.0001 abstol=1e-12 vntol=1e-06 method=gear", "option gmin 1e-15 -> unset"),
    ("models_sha256", "f" * 64, "models aaaaaaaaaaaa -> ffffffffffff"),
    ("netlist_sha256", "f" * 64, "netlist bbbbbbbbbbbb -> ffffffffffff"),
    ("enable_sha256", "f" * 64, "enable cccccccccccc -> ffffffffffff"),
    ("ring_deck_sha256", "f" * 64, "ring_deck dddddddddddd -> ffffffffffff"),
    ("arc_deck_sha256", "f" * 64, "arc_deck eeeeeeeeeeee -> ffffffffffff"),
    ("ngspice", "ngspice-46 4567", "ngspice ngspice-45 0123 -> ngspice-46 4567"),
])
def test_each_provenance_field_is_named(config, field, value, expected):
    base = sample_rows(config)[0]
    fresh = dict(base, **{field: value})
    assert signature.changed_fields(base, fresh) == [expected]
    assert signature.changed_fields(base, dict(base)) == []


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def project_copy(tmp_path, limits=True):
    root = tmp_path / "project"
    root.mkdir()
    for name in ("judro.toml",):
        shutil.copy(ROOT / name, root / name)
    for name in ("decks", "netlists"):
        (root / name).symlink_to(ROOT / name)
    (root / "baselines").mkdir()
    shutil.copy(ROOT / "baselines" / f"{NAND2}.spice", root / "baselines")
    if limits:
        shutil.copy(ROOT / "baselines" / "limits.toml", root / "baselines")
    return root


def test_signature_without_limits_fails_before_any_run(tmp_path, capsys):
    root = project_copy(tmp_path, limits=False)
    assert cli.main(["--root", str(root), "signature", "--corner", "tt_025C_1v80"]) == 2
    assert "limits.toml not found; judro repeatability writes it" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (None, "tt_025C_1v80.csv not found"),
    (lambda text: text.replace("0.5,", "0.25,", 1), "not at the reference point"),
    (lambda text: text.replace("tt_025C_1v80", "ss_n40C_1v60"), "a row of corner ss_n40C_1v60"),
])
def test_signature_with_a_missing_or_garbled_baseline_fails_before_any_run(tmp_path, capsys, change, message):
    root = project_copy(tmp_path)
    if change:
        text = (ROOT / "baselines" / "tt_025C_1v80.csv").read_text()
        (root / "baselines" / "tt_025C_1v80.csv").write_text(change(text))
    assert cli.main(["--root", str(root), "signature", "--corner", "tt_025C_1v80"]) == 2
    assert message in capsys.readouterr().err
    assert not (root / "build").exists()


def test_math_of_the_move():
    assert signature.move_pct(26.47, 26.47 * 1.03) == pytest.approx(3.0, rel=1e-12)
    assert math.isclose(signature.move_pct(2.0, 1.0), -50.0)


# ----------------------------------------------------------------------------
# Reference point against the written library
# ----------------------------------------------------------------------------

def table_value(path, cell, table):
    """A cell's A-to-Y table of one kind from a Liberty file, with its axes."""
    library = liberty.parse(Path(path).read_text()).one("library")
    pin = library.one("cell", cell).one("pin", "Y")
    group = [timing for timing in pin.find("timing") if timing.attributes.get("related_pin") == "A"]
    return liberty.Table.from_group(group[0].one(table))


def test_reference_point_delay_against_the_written_library(config, tmp_path):
    """A fresh run of the arc deck at the reference point against the table
    that judro liberty wrote at the same slew and load, so a swapped edge or
    a point off the grid shows."""
    from judro.core import runner

    setting = signature.own_setting(config)
    function = liberty.kit_function(liberty.kit_library(config, INV_4), INV_4)
    found = runner.isolated(signature.arc_task, str(ROOT), INV_4, "tt_025C_1v80", function, [setting.plain()],
                            folder=str(tmp_path / "run"), cache=str(tmp_path / "cache"))
    figures = found["runs"][0]["figures"]
    path = ROOT / "liberty" / "judro_sky130_fd_sc_hd__tt_025C_1v80.lib"
    slew, load = signature.reference_point(config)
    for edge in ("rise", "fall"):
        table = table_value(path, INV_4, f"cell_{edge}")
        i = min(range(len(table.index_1)), key=lambda k: abs(table.index_1[k] * 1e-9 - slew))
        assert table.index_1[i] * 1e-9 == pytest.approx(slew, rel=1e-5)
        assert table.index_2[0] * 1e-12 == pytest.approx(load, rel=1e-5)
        assert figures[f"cell_{edge}_A"] == pytest.approx(table.values[i][0] * 1e-9, rel=1e-5)
    # inv_4 rises about twice as slowly as it falls, so a swapped edge misses by far
    assert figures["cell_rise_A"] > 1.5 * figures["cell_fall_A"]


# ----------------------------------------------------------------------------
# Committed baselines and limits
# ----------------------------------------------------------------------------

def test_committed_limits_hold_every_kind_and_name_their_run(config):
    import tomllib

    from judro.drift import repeatability

    path = ROOT / config.drift.baselines / "limits.toml"
    limits = repeatability.read_limits(path, config)
    assert list(limits) == list(signature.KINDS)
    run = tomllib.loads(path.read_text())["run"]
    assert run["command"].startswith("judro repeatability") and len(run["commit"]) >= 7
    assert run["corners"] == [corner.name for corner in config.ring_corners()]
    assert run["report"] == "reports/repeatability.md"
    spread = tomllib.loads(path.read_text())["spread"]
    for library, kinds in limits.libraries.items():
        assert library in config.drift.libraries and library != "sky130_fd_sc_hd"
        for name, limit in kinds.items():
            assert limit > limits[name]
            assert limit == pytest.approx(run["factor"] * spread[library][name], rel=1e-3)


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"])
def test_committed_baseline_holds_every_figure_of_every_cell(config, name):
    from judro.core import cache
    from judro.ring import rings

    corner = config.corner(name)
    rows = signature.read_baseline(config, corner)
    path = ROOT / config.drift.baselines / f"{name}.csv"
    assert path.read_text().startswith("# Generated by judro baseline (judro/drift/signature.py) at commit ")
    assert [row["cell"] for row in rows] == [cell.name for cell in config.stage_cells("drift")]
    frozen = cache.resolved_digest(rings.enable_path(config))
    for row in rows:
        netlist = ROOT / "netlists" / "extracted" / f"{row['cell']}.spice"
        expected = signature.expected_figures(liberty.kit_function(liberty.kit_library(config, row["cell"]), row["cell"]),
                                              netlist, row["cell"])
        assert sorted(row["figures"]) == sorted(expected)
        assert (row["reference_slew"], row["reference_load"]) == (rows[0]["reference_slew"],
                                                                  rows[0]["reference_load"])
        assert row["enable_sha256"] == frozen
        assert (row["section"], row["vdd"], row["temp"]) == (corner.section, corner.vdd, corner.temp)
        assert row["options"] == config.option_line()


# ----------------------------------------------------------------------------
# Baseline cells against judro.toml
# ----------------------------------------------------------------------------

NAND4   = "sky130_fd_sc_hd__nand4_1"
NAND2_2 = "sky130_fd_sc_hd__nand2_2"


def fresh_limits(root):
    """A limits file of the copy's own bench settings, so that the baseline
    is the first thing a command can refuse."""
    from judro.drift import repeatability

    config = config_module.load(root)
    found = {name: {"limit_pct": 1.0, "worst": {"spread": 1 / 300}} for name in signature.KINDS}
    run = {"command": "judro repeatability", "commit": "0000000", "report": "reports/repeatability.md",
           "corners": ["tt_025C_1v80"], "factor": 3}
    text = repeatability.limits_text(found, signature.matrix(config), signature.bench_settings(config), run)
    (root / "baselines" / "limits.toml").write_text(text)
    repeatability.read_limits(root / "baselines" / "limits.toml", config)


def without_row(cell):
    return lambda text: "".join(line for line in text.splitlines(keepends=True)
                                if not line.startswith(f"{cell},"))


def with_stray_row(text):
    row = next(line for line in text.splitlines(keepends=True) if line.startswith(f"{NAND2},"))
    return text + row.replace(f"{NAND2},", f"{NAND2_2},", 1)


def baseline_copy(tmp_path, change):
    root = project_copy(tmp_path, limits=False)
    fresh_limits(root)
    text = (ROOT / "baselines" / "tt_025C_1v80.csv").read_text()
    (root / "baselines" / "tt_025C_1v80.csv").write_text(change(text))
    return root


def test_whole_baseline_copy_reads(tmp_path):
    root = baseline_copy(tmp_path, lambda text: text)
    config = config_module.load(root)
    rows = signature.read_baseline(config, config.corner("tt_025C_1v80"))
    assert [row["cell"] for row in rows] == [cell.name for cell in config.stage_cells("drift")]


@pytest.mark.parametrize("cell", [INV_4, NAND4, XNOR2])
def test_baseline_without_a_row_of_a_named_cell_fails_naming_it(tmp_path, cell):
    root = baseline_copy(tmp_path, without_row(cell))
    config = config_module.load(root)
    with pytest.raises(SignatureError, match=f"no row of {cell}, which judro.toml names"):
        signature.read_baseline(config, config.corner("tt_025C_1v80"))


def test_baseline_with_a_row_of_an_unnamed_cell_fails_naming_it(tmp_path):
    root = baseline_copy(tmp_path, with_stray_row)
    config = config_module.load(root)
    with pytest.raises(SignatureError, match=f"rows of {NAND2_2}, which judro.toml does not name"):
        signature.read_baseline(config, config.corner("tt_025C_1v80"))


@pytest.mark.parametrize("command, runner_name", [("drift", "judro.drift.drift.run"),
                                                  ("signature", "judro.drift.commands._measure_signatures")])
@pytest.mark.parametrize("change, message", [
    (without_row(NAND4), f"no row of {NAND4}, which judro.toml names"),
    (with_stray_row, f"rows of {NAND2_2}, which judro.toml does not name"),
], ids=["missing cell", "unnamed cell"])
def test_command_on_a_baseline_of_other_cells_fails_before_any_run(tmp_path, capsys, monkeypatch, command,
                                                                   runner_name, change, message):
    def no_run(*arguments, **keywords):
        pytest.fail(f"judro {command} started a run on a baseline it should refuse")

    monkeypatch.setattr(runner_name, no_run)
    root = baseline_copy(tmp_path, change)
    assert cli.main(["--root", str(root), command, "--corner", "tt_025C_1v80"]) == 2
    error = capsys.readouterr().err
    assert f"judro {command}: " in error and message in error
    assert not (root / "build").exists()


# ----------------------------------------------------------------------------
# Twins
# ----------------------------------------------------------------------------

TWIN = "sky130_fd_sc_hdll__nand2_1"


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"])
def test_committed_twin_rows_are_over_the_hd_inv_4(config, name):
    """Every row's ratio is its d_stage over the hd inv_4's of the same file,
    so a twin is never taken over its own library's inv_4."""
    rows = {row["cell"]: row for row in signature.read_baseline(config, config.corner(name))}
    twins = [cell for cell in rows if cell.startswith("sky130_fd_sc_hdll__")]
    assert len(twins) == 6 and f"sky130_fd_sc_hdll__inv_4" in twins
    for cell, row in rows.items():
        assert row["figures"]["ratio"] == pytest.approx(row["figures"]["d_stage"]
                                                        / rows[INV_4]["figures"]["d_stage"], rel=2e-5)
    assert rows["sky130_fd_sc_hdll__inv_4"]["figures"]["ratio"] != 1.0
    assert rows[TWIN]["netlist_sha256"] != rows[NAND2]["netlist_sha256"]
    assert rows[TWIN]["enable_sha256"] == rows[NAND2]["enable_sha256"]


def test_twin_and_its_hd_cell_run_in_folders_of_their_own(config, tmp_path, monkeypatch):
    from judro.ring import rings

    folders = []

    def no_bench(config, cell, paths, models, folder, *rest, **keywords):
        folders.append(Path(folder).name)
        raise RuntimeError("no bench here")

    def no_arc_bench(config, cell, corner, function, header, models, folder, *rest, **keywords):
        folders.append(Path(folder).name)
        raise RuntimeError("no bench here")

    monkeypatch.setattr(rings, "RingBench", no_bench)
    monkeypatch.setattr(liberty, "arc_bench", no_arc_bench)
    setting = [signature.own_setting(config).plain()]
    for cell in (NAND2, TWIN):
        assert "failed" in signature.ring_task(str(ROOT), cell, "tt_025C_1v80", setting, models="*")["runs"][0]
        assert "failed" in signature.arc_task(str(ROOT), cell, "tt_025C_1v80", "!(A&B)", setting, models="*")["runs"][0]
    # Each default run folder is new, named NAME-XXXXXXXX
    assert [name.rsplit("-", 1)[0] for name in folders] == [
        "signature-ring-nand2_1-tt_025C_1v80", "signature-arcs-nand2_1-tt_025C_1v80",
        "signature-ring-nand2_1_hdll-tt_025C_1v80", "signature-arcs-nand2_1_hdll-tt_025C_1v80"]
    found = signature.tasks(config, config.corner("tt_025C_1v80"), [NAND2, TWIN], [signature.own_setting(config)],
                            {NAND2: "", TWIN: ""}, runs=tmp_path)
    names = [Path(keywords["folder"]).name for _, _, keywords in found]
    assert len(set(names)) == 4 and "ring-nand2_1_hdll-tt_025C_1v80" in names


@pytest.mark.parametrize("arguments, wanted", [
    (["--sample"], {"tt_025C_1v80": 12, "ss_n40C_1v60": 6}),
    (["--sample", "--library", "sky130_fd_sc_hdll"], {"tt_025C_1v80": 7}),
    (["--library", "sky130_fd_sc_hd", "--corner", "ss_n40C_1v60"], {"ss_n40C_1v60": 6}),
    (["--library", "sky130_fd_sc_hdll"], {"tt_025C_1v80": 7, "ss_n40C_1v60": 7, "ff_n40C_1v95": 7}),
])
def test_signature_takes_the_sample_and_one_library(config, tmp_path, capsys, monkeypatch, arguments, wanted):
    from judro.drift import commands

    asked = []

    def from_baseline(config, arguments, corner_cells, enable=None):
        asked.extend(corner_cells)
        return {corner.name: [row for row in signature.read_baseline(config, corner) if row["cell"] in cells]
                for corner, cells in corner_cells}

    monkeypatch.setattr(commands, "_measure_signatures", from_baseline)
    assert cli.main(["--root", str(ROOT), "signature", "--out", str(tmp_path)] + arguments) == 0
    assert {corner.name: len(cells) for corner, cells in asked} == wanted
    assert all(cells[0] == INV_4 for _, cells in asked)
    out = capsys.readouterr().out
    assert out.count("0 past their limits, 0 problems") == len(wanted)
    if "sky130_fd_sc_hdll" in arguments:
        assert "| nand2_1 (hdll) |" in out and "| nand2_1 |" not in out
