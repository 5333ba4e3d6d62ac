# ----------------------------------------------------------------------------
# test_drift.py  Attribution of drift to cells and causes
# ----------------------------------------------------------------------------

import copy
import math
from pathlib import Path

import pytest

from judro import cli
from judro.core import config as config_module
from judro.drift import drift, repeatability, signature
from judro.drift.signature import kind

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INV_4 = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
NAND4 = "sky130_fd_sc_hd__nand4_1"
MUX2I = "sky130_fd_sc_hd__mux2i_1"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"
TWIN  = "sky130_fd_sc_hdll__nand2_1"
HD    = "sky130_fd_sc_hd"
HDLL  = "sky130_fd_sc_hdll"


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


@pytest.fixture(scope="module")
def base(config):
    return signature.read_baseline(config, config.corner("tt_025C_1v80"))


@pytest.fixture(scope="module")
def limits(config):
    return repeatability.read_limits(ROOT / "baselines" / "limits.toml", config)


@pytest.fixture(scope="module")
def cells(config):
    return [cell.name for cell in config.stage_cells("drift")]


@pytest.fixture(scope="module")
def hd_cells(cells):
    return [cell for cell in cells if cell.startswith(f"{HD}__")]


def moved(rows, factors):
    """Copies of rows with figures scaled: factors maps a cell to a factor, to
    a {figure: factor} dict, or to {kind: factor} under the key 'kinds'."""
    found = copy.deepcopy(rows)
    for row in found:
        factor = factors.get(row["cell"], 1.0)
        for name in row["figures"]:
            if isinstance(factor, dict):
                scale = factor.get(name, factor.get("kinds", {}).get(kind(name), 1.0))
            else:
                scale = factor
            row["figures"][name] *= scale
    return found


def decide(cells, base, fresh, limits, skipped=()):
    return drift.decide(cells, INV_4, base, fresh, limits, skipped)


# ----------------------------------------------------------------------------
# Reference and other cells
# ----------------------------------------------------------------------------

def test_no_move_flags_nothing(cells, base, limits):
    verdict = decide(cells, base, copy.deepcopy(base), limits)
    assert verdict.flagged == {} and verdict.closing_line() == "flagged 0 cells: none"
    assert not verdict.reference_moved


@pytest.mark.parametrize("reference, other", [(1.10, 1.30), (1.30, 1.10)])
def test_reference_and_other_moving_flag_the_reference_alone(cells, base, limits, reference, other):
    verdict = decide(cells, base, moved(base, {INV_4: reference, NAND4: other}), limits)
    assert list(verdict.flagged) == [INV_4] and verdict.reference_moved
    assert verdict.closing_line() == f"flagged 1 cells: {INV_4}"
    ratio = next(item for item in verdict.information if item["cell"] == NAND4 and item["figure"] == "cell_rise_A")
    assert ratio["move_pct"] == pytest.approx(100 * (other / reference - 1), rel=1e-9)


@pytest.mark.parametrize("first, second", [(MUX2I, NAND2), (NAND2, MUX2I)])
def test_two_cells_moving_are_named_in_the_order_of_judro_toml(cells, base, limits, first, second):
    verdict = decide(cells, base, moved(base, {first: 1.10, second: 1.20}), limits)
    assert set(verdict.flagged) == {first, second}
    assert verdict.closing_line() == f"flagged 2 cells: {NAND2}, {MUX2I}"


@pytest.mark.parametrize("other, larger", [(1.05, 1.15), (1.15, 1.05)])
def test_unequal_moves_of_two_cells_each_keep_their_own_move(cells, base, limits, other, larger):
    verdict = decide(cells, base, moved(base, {NAND2: other, XNOR2: larger}), limits)
    moves = {item["cell"]: item["move_pct"] for item in verdict.items if item["figure"] == "d_ring"
             and item["cell"] in (NAND2, XNOR2)}
    assert moves[NAND2] == pytest.approx(100 * (other - 1)) and moves[XNOR2] == pytest.approx(100 * (larger - 1))


def figure_of_kind(row, wanted):
    return next(name for name in row["figures"] if kind(name) == wanted)


@pytest.mark.parametrize("wanted", ["d_ring", "ratio", "cs", "rsw", "delay", "transition", "capacitance"])
@pytest.mark.parametrize("side, flagged", [(-1e-3, False), (1e-3, True)])
def test_other_cell_just_inside_and_just_past_each_limit(cells, base, limits, wanted, side, flagged):
    row = next(row for row in base if row["cell"] == NAND4)
    name = figure_of_kind(row, wanted)
    factor = 1 + (limits[wanted] + side) / 100
    verdict = decide(cells, base, moved(base, {NAND4: {name: factor}}), limits)
    assert (NAND4 in verdict.flagged) is flagged
    assert INV_4 not in verdict.flagged and set(verdict.flagged) <= {NAND4}


@pytest.mark.parametrize("wanted", ["d_ring", "d_stage", "cs", "rsw", "delay", "transition", "capacitance"])
@pytest.mark.parametrize("side, flagged", [(-1e-3, False), (1e-3, True)])
def test_reference_just_inside_and_just_past_each_limit(cells, base, limits, wanted, side, flagged):
    row = next(row for row in base if row["cell"] == INV_4)
    name = figure_of_kind(row, wanted)
    factor = 1 - (limits[wanted] + side) / 100
    fresh = moved(base, {INV_4: {name: factor}})
    verdict = decide(cells, base, fresh, limits)
    assert verdict.reference_moved is flagged and (INV_4 in verdict.flagged) is flagged
    if flagged:
        assert list(verdict.flagged) == [INV_4]


def test_ss_as_tt_pattern_flags_the_reference_alone_with_five_ratio_rows(cells, base, limits):
    """inv_4 +21.5% and every other cell's arcs +20% to +28% (design review
    D2)."""
    factors = {INV_4: 1.215, NAND2: 1.20, NAND4: 1.284, "sky130_fd_sc_hd__o21ai_2": 1.22, MUX2I: 1.25, XNOR2: 1.23}
    verdict = decide(cells, base, moved(base, factors), limits)
    assert verdict.closing_line() == f"flagged 1 cells: {INV_4}"
    assert sorted({item["cell"] for item in verdict.information}) == sorted(set(cells) - {INV_4})
    lines = drift.report_lines(verdict, limits, "tt_025C_1v80", "Run: synthetic.")
    heading = "The other cells moved as follows over the moved inv_4. These moves are information and flag no cell."
    table = lines[lines.index(heading) + 2:]
    assert not any("MISS" in line for line in table)
    assert len([line for line in table if line.startswith("| ") and not line.startswith("| cell")]) == len(cells) - 1


def test_reference_failure_flags_the_reference_alone(cells, base, limits):
    fresh = copy.deepcopy(base)
    row = next(row for row in fresh if row["cell"] == INV_4)
    row["figures"] = {name: value for name, value in row["figures"].items() if kind(name) not in ("d_ring", "d_stage",
                                                                                                  "ratio", "cs", "rsw")}
    row["failed"] = ["ring: BenchError: no edge"]
    verdict = decide(cells, base, fresh, limits)
    assert list(verdict.flagged) == [INV_4] and "ring: BenchError: no edge" in verdict.flagged[INV_4]


# ----------------------------------------------------------------------------
# Failed, missing and garbled figures
# ----------------------------------------------------------------------------

def test_failed_figure_flags_its_cell(cells, base, limits):
    fresh = copy.deepcopy(base)
    row = next(row for row in fresh if row["cell"] == NAND4)
    row["figures"].pop("d_ring")
    row["failed"] = ["ring: BenchError: period not found"]
    verdict = decide(cells, base, fresh, limits)
    assert list(verdict.flagged) == [NAND4] and verdict.flagged[NAND4] == ["ring: BenchError: period not found"]


def test_missing_figure_flags_its_cell(cells, base, limits):
    fresh = copy.deepcopy(base)
    next(row for row in fresh if row["cell"] == NAND4)["figures"].pop("cell_rise_B")
    verdict = decide(cells, base, fresh, limits)
    assert list(verdict.flagged) == [NAND4] and "cell_rise_B is missing from the run" in verdict.flagged[NAND4]


def test_missing_cell_is_flagged(cells, base, limits):
    fresh = [row for row in copy.deepcopy(base) if row["cell"] != XNOR2]
    verdict = decide(cells, base, fresh, limits)
    assert verdict.flagged == {XNOR2: ["not measured"]}


@pytest.mark.parametrize("value", [math.nan, math.inf, "12.5"])
def test_garbled_figure_flags_its_cell(cells, base, limits, value):
    fresh = copy.deepcopy(base)
    next(row for row in fresh if row["cell"] == MUX2I)["figures"]["cs"] = value
    verdict = decide(cells, base, fresh, limits)
    assert list(verdict.flagged) == [MUX2I] and any(reason.startswith("cs is ") for reason in verdict.flagged[MUX2I])


def test_cell_missing_from_the_baseline_is_flagged(cells, base, limits):
    verdict = decide(cells, [row for row in base if row["cell"] != NAND2], copy.deepcopy(base), limits)
    assert verdict.flagged == {NAND2: ["not in the baseline"]}


# ----------------------------------------------------------------------------
# Causes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value, named", [
    ("section", "ss", "section tt -> ss"),
    ("vdd", 1.75, "vdd 1.8 -> 1.75"),
    ("temp", 30.0, "temp 25 -> 30"),
    ("options", "reltol=0.001 abstol=1e-12 vntol=1e-06 gmin=1e-15 method=gear", "option reltol 0.0001 -> 0.001"),
    ("models_sha256", "a" * 64, "models "),
    ("netlist_sha256", "b" * 64, "netlist "),
    ("enable_sha256", "c" * 64, "enable "),
    ("ring_deck_sha256", "d" * 64, "ring_deck "),
    ("arc_deck_sha256", "e" * 64, "arc_deck "),
    ("ngspice", "ngspice-46 0123456789ab", "ngspice "),
])
def test_each_recorded_field_is_named_as_the_cause(cells, base, limits, field, value, named):
    fresh = moved(base, {INV_4: 1.05})
    next(row for row in fresh if row["cell"] == INV_4)[field] = value
    verdict = decide(cells, base, fresh, limits)
    assert verdict.reference_moved and any(text.startswith(named) for text in verdict.changed)
    lines = drift.report_lines(verdict, limits, "tt", "Run.")
    flagged_line = next(line for line in lines if line.startswith("FLAGGED"))
    assert "moved with" in flagged_line and named.strip() in flagged_line


def test_move_with_no_differing_field_is_unexplained(cells, base, limits):
    verdict = decide(cells, base, moved(base, {INV_4: 1.05}), limits)
    lines = drift.report_lines(verdict, limits, "tt", "Run.")
    assert f"FLAGGED {INV_4} (unexplained: no recorded field differs): " in "\n".join(lines)


def test_other_cell_names_its_own_netlist_change(cells, base, limits):
    fresh = moved(base, {MUX2I: 1.2})
    next(row for row in fresh if row["cell"] == MUX2I)["netlist_sha256"] = "f" * 64
    lines = drift.report_lines(decide(cells, base, fresh, limits), limits, "tt", "Run.")
    line = next(line for line in lines if line.startswith("FLAGGED"))
    assert line.startswith(f"FLAGGED {MUX2I} (moved with netlist ") and "-> ffffffffffff" in line


# ----------------------------------------------------------------------------
# Order of runs and the ring budget
# ----------------------------------------------------------------------------

class FakeRuns:
    """Task results from the baseline rows scaled by cell, recording what
    each step asked for."""

    def __init__(self, config, base, factors, arc_factors=None, netlists=None):
        self.config, self.base = config, {row["cell"]: row for row in base}
        self.factors, self.arc_factors = factors, arc_factors or factors
        self.netlists = netlists or {}
        self.steps = []

    def __call__(self, tasks, jobs=None, on_point=None, label=None):
        self.steps.append([(task[0].__name__, task[1][1]) for task in tasks])
        found = []
        for function, arguments, keywords in tasks:
            cell, corner, setting = arguments[1], arguments[2], arguments[-1][0]
            row = self.base[cell]
            if function is signature.ring_task:
                scale = self.factors.get(cell, 1.0)
                run = {name: row["figures"][name] * scale for name in ("d_ring", "d_stage", "cs", "rsw")}
                run.update(setting=setting, ring_runs=1, cached=False)
                path = str(ROOT / "netlists" / "extracted" / f"{cell}.spice")
                found.append({"cell": cell, "corner": corner, "netlists": [path], "runs": [run], "ngspice": ""})
            else:
                scale = self.arc_factors.get(cell, 1.0)
                figures = {name: value * scale for name, value in row["figures"].items()
                           if kind(name) not in signature.RING_FIGURES}
                netlist = self.netlists.get(cell, str(ROOT / "netlists" / "extracted" / f"{cell}.spice"))
                found.append({"cell": cell, "corner": corner, "ngspice": "", "netlist": netlist,
                              "runs": [{"figures": figures, "setting": setting, "transients": 1, "cached": False}]})
        return found


def config_cells(config):
    return [cell.name for cell in config.stage_cells("drift")]


def fake_run(config, base, limits, monkeypatch, factors, arc_factors=None, netlists=None):
    from judro.core import runner

    fake = FakeRuns(config, base, factors, arc_factors, netlists)
    monkeypatch.setattr(runner, "run_tasks", fake)
    functions = {cell.name: "" for cell in config.stage_cells("drift")}
    corner = config.corner("tt_025C_1v80")
    found, _ = drift.run(config, signature.plan(config, [corner]), drift.Change(), functions, limits,
                         {corner.name: base})
    rows, verdict, _ = found[corner.name]
    return fake, rows, verdict


def test_reference_runs_in_full_before_anything_else(config, base, limits, cells, monkeypatch):
    fake, _, verdict = fake_run(config, base, limits, monkeypatch, {})
    assert fake.steps[0][:2] == [("ring_task", INV_4), ("arc_task", INV_4)]
    assert all(name == "arc_task" for name, _ in fake.steps[0][2:]) and len(fake.steps[0]) == len(cells) + 1
    assert all(name == "ring_task" for name, _ in fake.steps[1]) and len(fake.steps[1]) == len(cells) - 1
    assert len(fake.steps) == 2 and verdict.closing_line() == "flagged 0 cells: none"


@pytest.mark.parametrize("slowed", [NAND4, XNOR2])
def test_cell_slowed_145_times_keeps_its_ring_unrun(config, base, limits, cells, monkeypatch, slowed):
    fake, rows, verdict = fake_run(config, base, limits, monkeypatch, {slowed: 145.0})
    assert (("ring_task", slowed) not in fake.steps[1]) and len(fake.steps[1]) == len(cells) - 2
    assert verdict.closing_line() == f"flagged 1 cells: {slowed}"
    row = next(row for row in rows if row["cell"] == slowed)
    assert row["ring"] == drift.NOT_RUN and row["failed"] == []
    table = "\n".join(drift.moves_table(verdict.items, verdict.cells, limits, INV_4, verdict.skipped))
    assert drift.NOT_RUN in table


def test_skipped_cell_names_its_netlist_and_no_field_it_did_not_record(config, base, limits, monkeypatch, tmp_path):
    changed = tmp_path / f"{XNOR2}.spice"
    changed.write_text((ROOT / "netlists" / "extracted" / f"{XNOR2}.spice").read_text() + "* scaled\n")
    _, rows, verdict = fake_run(config, base, limits, monkeypatch, {XNOR2: 145.0}, netlists={XNOR2: str(changed)})
    assert verdict.skipped == [XNOR2]
    assert [text.split()[0] for text in verdict.cell_changes[XNOR2]] == ["netlist"]
    line = next(line for line in drift.report_lines(verdict, limits, "tt", "Run.") if line.startswith("FLAGGED"))
    assert line.startswith(f"FLAGGED {XNOR2} (moved with netlist ")


def test_corners_share_each_step(config, base, limits, cells, monkeypatch):
    """Two corners, the second with xnor2_1 slowed 145 times: two pools, and
    each corner keeps its own verdict and skipped ring."""
    from judro.core import runner

    corners = [config.corner("tt_025C_1v80"), config.corner("ss_n40C_1v60")]
    fake = FakeRuns(config, base, {})

    slowed = FakeRuns(config, base, {XNOR2: 145.0})

    def by_corner(tasks, jobs=None, on_point=None, label=None):
        found = fake(tasks, jobs, on_point)
        for k, task in enumerate(tasks):
            if task[1][2] == "ss_n40C_1v60" and task[1][1] == XNOR2:
                found[k] = slowed([task])[0]
        return found

    monkeypatch.setattr(runner, "run_tasks", by_corner)
    functions = {cell.name: "" for cell in config.stage_cells("drift")}
    base_ss = [dict(row, corner="ss_n40C_1v60") for row in base]
    found, _ = drift.run(config, signature.plan(config, corners), drift.Change(), functions, limits,
                         {"tt_025C_1v80": base, "ss_n40C_1v60": base_ss})
    assert len(fake.steps) == 2 and len(fake.steps[0]) == 2 * (len(cells) + 1)
    assert len(fake.steps[1]) == 2 * (len(cells) - 1) - 1
    assert found["tt_025C_1v80"][1].closing_line() == "flagged 0 cells: none"
    assert found["ss_n40C_1v60"][1].closing_line() == f"flagged 1 cells: {XNOR2}"
    assert found["ss_n40C_1v60"][1].skipped == [XNOR2] and found["tt_025C_1v80"][1].skipped == []


def test_cell_slowed_within_the_budget_still_runs_its_ring(config, base, limits, monkeypatch):
    fake, _, verdict = fake_run(config, base, limits, monkeypatch, {XNOR2: 3.9})
    assert ("ring_task", XNOR2) in fake.steps[1]
    assert verdict.closing_line() == f"flagged 1 cells: {XNOR2}" and "ratio" in " ".join(verdict.flagged[XNOR2])


def test_moved_reference_runs_every_ring(config, base, limits, monkeypatch):
    fake, _, verdict = fake_run(config, base, limits, monkeypatch, {INV_4: 1.215, XNOR2: 145.0})
    assert len(fake.steps) == 2 and sorted(fake.steps[1]) == sorted(("ring_task", cell) for cell in
                                                                    config_cells(config)[1:])
    assert verdict.closing_line() == f"flagged 1 cells: {INV_4}"


# ----------------------------------------------------------------------------
# Options, files and exit status
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("reltol", "--option takes KEY=VALUE"),
    ("tol=1e-3", "--option tol: not a key of \\[spice\\]"),
    ("reltol=abc", "--option reltol: 'abc' is not a number"),
    ("reltol=-1e-3", "reltol must be a positive number"),
    ("method=euler", "method"),
])
def test_garbled_option_fails(config, text, message):
    with pytest.raises(config_module.ConfigError, match=message):
        drift.parse_option(config, text)


def test_loosened_reltol_changes_the_setting_alone(config):
    change = drift.Change(options=(drift.parse_option(config, "reltol=1e-3"),))
    setting = drift.setting_of(config, change)
    assert (setting.reltol, setting.method, setting.steps, setting.others) == (1e-3, "gear", 10, ())
    line = signature.configured(config, setting).option_line()
    assert line == "reltol=0.001 abstol=1e-12 vntol=1e-06 gmin=1e-15 method=gear"


def copy_project(tmp_path, drop=None, garble=None):
    root = tmp_path / "project"
    root.mkdir()
    for name in ("judro.toml", "decks", "netlists", "extract"):
        (root / name).symlink_to(ROOT / name)
    (root / "baselines").mkdir()
    for path in (ROOT / "baselines").iterdir():
        if path.name != drop:
            text = path.read_text()
            (root / "baselines" / path.name).write_text(garble(text) if garble and path.name == "tt_025C_1v80.csv"
                                                         else text)
    return root


@pytest.mark.parametrize("drop, garble, message", [
    ("tt_025C_1v80.csv", None, "tt_025C_1v80.csv not found"),
    ("limits.toml", None, "limits.toml not found"),
    (None, lambda text: text.replace(",0.5,", ",0.5,x", 1), "is not a number"),
    (None, lambda text: text.replace("# Generated by judro baseline", "# Written", 1), "does not say"),
])
def test_missing_or_garbled_baseline_or_limits_stop_with_an_error(tmp_path, capsys, drop, garble, message):
    root = copy_project(tmp_path, drop, garble)
    assert cli.main(["--root", str(root), "drift", "--corner", "tt_025C_1v80"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("judro drift: ") and message in error


@pytest.mark.parametrize("factors, status", [({}, 0), ({NAND2: 1.1}, 1)])
def test_exit_status_and_closing_line(config, base, limits, monkeypatch, capsys, tmp_path, factors, status):
    from judro.core import runner

    monkeypatch.setattr(runner, "run_tasks", FakeRuns(config, base, factors))
    arguments = ["--root", str(ROOT), "drift", "--corner", "tt_025C_1v80", "--out", str(tmp_path)]
    assert cli.main(arguments) == status
    lines = capsys.readouterr().out.splitlines()
    closing = [line for line in lines if line.startswith("flagged ")]
    assert closing == ["flagged 0 cells: none" if not factors else f"flagged 1 cells: {NAND2}"]
    assert (tmp_path / "tt_025C_1v80.csv").is_file()


# ----------------------------------------------------------------------------
# A real run against a hand calculation
# ----------------------------------------------------------------------------

def test_mux2i_length_run_against_a_hand_calculation(config, base, limits, hd_cells):
    """tests/cases/drift_mux2i_length_tt_025C_1v80.csv holds the fresh rows of
    judro drift at tt_025C_1v80 on a copy with tests/faults/mux2i_length.patch
    applied. The hand calculation takes the figures as the two files print
    them: mux2i_1's cell_fall_A0 over inv_4's cell_fall_A, 66.3025 / 21.7824
    fresh against 54.6089 / 21.7824 in the baseline, and mux2i_1's ratio,
    3.22762 against 2.53378."""
    corner = config.corner("tt_025C_1v80")
    fresh = signature.read_csv(CASES / "drift_mux2i_length_tt_025C_1v80.csv", corner, config, "judro drift")
    verdict = decide(hd_cells, base, fresh, limits)
    assert verdict.closing_line() == f"flagged 1 cells: {MUX2I}"

    items = {item["figure"]: item for item in verdict.items if item["cell"] == MUX2I}
    by_hand = 100 * ((66.3025 / 21.7824) / (54.6089 / 21.7824) - 1)
    assert by_hand == pytest.approx(21.413, abs=1e-3)
    assert items["cell_fall_A0"]["move_pct"] == pytest.approx(by_hand, abs=1e-3)
    assert items["ratio"]["move_pct"] == pytest.approx(100 * (3.22762 / 2.53378 - 1), abs=1e-3)
    assert not items["cell_fall_A0"]["passed"] and items["cell_fall_A0"]["limit_pct"] == limits["delay"]


@pytest.mark.parametrize("arguments, message", [
    (["--section", "xx"], "xx"),
    (["--models", "nokit/models.lib"], "--models nokit/models.lib: not found"),
    (["--option", "reltol"], "--option takes KEY=VALUE"),
    (["--netlist", "nokit.spice"], "--netlist"),
])
def test_garbled_change_stops_before_any_run(monkeypatch, capsys, arguments, message):
    from judro.core import runner

    def refuse(*_, **__):
        raise AssertionError("a run was started")

    monkeypatch.setattr(runner, "run_tasks", refuse)
    assert cli.main(["--root", str(ROOT), "drift", "--corner", "tt_025C_1v80"] + arguments) == 2
    assert message in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------------

def signoff_faults():
    import tomllib

    return [dict(fault, file=name) for name in ("judro", "judro_hdll")
            for fault in tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["fault"]]


@pytest.mark.parametrize("fault", signoff_faults(), ids=lambda fault: fault["name"])
def test_fault_patch_applies_to_the_tree(fault):
    import subprocess

    path = ROOT / fault["patch"]
    assert path.read_text().startswith("This is a deliberate test bug")
    found = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(ROOT), "-i", str(path)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert found.returncode == 0, found.stdout + found.stderr
    assert "FAILED" not in found.stdout and "fuzz" not in found.stdout.lower()


def test_every_fault_says_its_own_cell_and_runs_on_its_library():
    for fault in signoff_faults():
        library = "sky130_fd_sc_hdll" if fault["file"] == "judro_hdll" else "sky130_fd_sc_hd"
        assert fault["command"].endswith(f" --library {library}")
        assert fault["says"].startswith(f"flagged 1 cells: {library}__")


def test_hdll_swapped_patch_holds_the_hd_nand2_1_under_the_twin_name(tmp_path):
    import subprocess

    target = tmp_path / "netlists" / "extracted"
    target.mkdir(parents=True)
    (target / f"{TWIN}.spice").write_text((ROOT / "netlists" / "extracted" / f"{TWIN}.spice").read_text())
    found = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/faults/hdll_swapped.patch")],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert found.returncode == 0, found.stdout + found.stderr
    hd = (ROOT / "netlists" / "extracted" / f"{NAND2}.spice").read_text()
    assert (target / f"{TWIN}.spice").read_text() == hd.replace(f".subckt {NAND2} ", f".subckt {TWIN} ")


# ----------------------------------------------------------------------------
# Twins against their hd cells
# ----------------------------------------------------------------------------

def twin_rows(config, order):
    """Rows of inv_4, nand2_1 and the nand2_1 twin, in the order given, from
    the committed baseline."""
    rows = {row["cell"]: row for row in signature.read_baseline(config, config.corner("tt_025C_1v80"))}
    return [copy.deepcopy(rows[cell]) for cell in order]


ORDERS = [(INV_4, NAND2, TWIN), (INV_4, TWIN, NAND2)]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("mover", [NAND2, TWIN])
def test_twin_and_its_hd_cell_each_flag_their_own_move(config, limits, order, mover):
    base = twin_rows(config, order)
    fresh = moved(base, {mover: 1.10})
    for cells in (list(order), [INV_4, NAND2, TWIN]):
        verdict = decide(cells, base, fresh, limits)
        assert verdict.closing_line() == f"flagged 1 cells: {mover}"
        assert {item["cell"] for item in verdict.items if not item["passed"]} == {mover}
    for row_order in (base, list(reversed(base))):
        verdict = decide([INV_4, NAND2, TWIN], row_order, list(reversed(fresh)), limits)
        assert list(verdict.flagged) == [mover]


@pytest.mark.parametrize("order", ORDERS)
def test_twin_is_taken_over_the_hd_inv_4(config, limits, order):
    base = twin_rows(config, order)
    verdict = decide([INV_4, NAND2, TWIN], base, moved(base, {TWIN: 1.10}), limits)
    rows = {row["cell"]: row for row in base}
    items = {item["figure"]: item for item in verdict.items if item["cell"] == TWIN}
    assert items["cell_rise_B"]["base"] == pytest.approx(rows[TWIN]["figures"]["cell_rise_B"]
                                                        / rows[INV_4]["figures"]["cell_rise_A"], rel=1e-12)
    assert items["cs"]["base"] == pytest.approx(rows[TWIN]["figures"]["cs"] / rows[INV_4]["figures"]["cs"], rel=1e-12)
    assert items["ratio"]["base"] == rows[TWIN]["figures"]["ratio"] and "d_stage" not in items
    lines = drift.report_lines(verdict, limits, "tt_025C_1v80", "Run: synthetic.")
    assert "| nand2_1 (hdll) | " in "\n".join(lines) and "| nand2_1 | " in "\n".join(lines)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("mover, flagged", [(TWIN, False), (NAND2, True)])
def test_own_limit_holds_for_the_twins_alone(config, limits, order, mover, flagged):
    """A ratio move between the hd limit and the twins' own limit flags the hd
    cell and passes the twin."""
    own = signature.Limits(dict(limits), {HDLL: {"ratio": 2 * limits["ratio"]}})
    base = twin_rows(config, order)
    fresh = moved(base, {mover: {"ratio": 1 + 1.5 * limits["ratio"] / 100}})
    verdict = decide([INV_4, NAND2, TWIN], base, fresh, own)
    assert (mover in verdict.flagged) is flagged and set(verdict.flagged) <= {mover}
    item = next(item for item in verdict.items if item["cell"] == mover and item["figure"] == "ratio")
    assert item["limit_pct"] == (2 * limits["ratio"] if mover == TWIN else limits["ratio"])
    assert own.heading("ratio") == f"ratio ({limits['ratio']:.3g}%, hdll {2 * limits['ratio']:.3g}%)"


# ----------------------------------------------------------------------------
# The CI sample and one library
# ----------------------------------------------------------------------------

class CornerRuns(FakeRuns):
    """FakeRuns over the baselines of every corner, recording the corner of
    every task."""

    def __init__(self, config, factors):
        super().__init__(config, [], factors)
        self.rows = {corner.name: {row["cell"]: row for row in signature.read_baseline(config, corner)}
                     for corner in config.ring_corners()}
        self.asked = []

    def __call__(self, tasks, jobs=None, on_point=None, label=None):
        step = [(task[0].__name__, task[1][1], task[1][2]) for task in tasks]
        self.asked += step
        found = []
        for task in tasks:
            self.base = self.rows[task[1][2]]
            found += super().__call__([task], jobs, on_point, label)
            self.steps.pop()
        self.steps.append(step)
        return found


def cli_drift(config, monkeypatch, tmp_path, arguments, factors=None):
    from judro.core import runner

    fake = CornerRuns(config, factors or {})
    monkeypatch.setattr(runner, "run_tasks", fake)
    status = cli.main(["--root", str(ROOT), "drift", "--out", str(tmp_path)] + arguments)
    return fake, status


def test_drift_in_ci_takes_its_cells_and_corners_from_the_sample(config, monkeypatch, capsys, tmp_path, cells,
                                                                 hd_cells):
    fake, status = cli_drift(config, monkeypatch, tmp_path, ["--sample"])
    assert status == 0
    sample = config.drift.sample
    assert sample == {HD: ("tt_025C_1v80", "ss_n40C_1v60"), HDLL: ("tt_025C_1v80",)}
    for corner in config.ring_corners():
        wanted = [cell for cell in cells if corner.name in sample[cell.split("__")[0]]]
        for name in ("arc_task", "ring_task"):
            assert [cell for task, cell, where in fake.asked if task == name and where == corner.name] == wanted
    assert {cell for _, cell, where in fake.asked if where != "tt_025C_1v80"} == set(hd_cells)

    # inv_4 in full at every corner of the sample before any other ring
    sampled = [corner for corner in config.ring_corners() if corner.name in sample[HD]]
    assert len(fake.steps) == 2
    for corner in sampled:
        assert {("ring_task", INV_4, corner.name), ("arc_task", INV_4, corner.name)} <= set(fake.steps[0])
    assert [cell for name, cell, _ in fake.steps[0] if name == "ring_task"] == [INV_4] * len(sampled)
    assert all(name == "ring_task" and cell != INV_4 for name, cell, _ in fake.steps[1])
    out = capsys.readouterr().out
    assert out.count("flagged 0 cells: none") == len(sampled)
    assert "Run: `judro drift --sample` at " in out


def test_makefile_and_signoff_run_drift_on_the_sample_and_the_hd_cells():
    import tomllib

    text = (ROOT / "Makefile").read_text()
    recipe = {name: text.split(f"\n{name}: ", 1)[1].split("\n")[1].strip() for name in ("drift", "drift-loosened")}
    assert recipe["drift"] == "$(JUDRO) drift --sample"
    assert recipe["drift-loosened"].startswith("$(JUDRO) drift --library sky130_fd_sc_hd --corner tt_025C_1v80 "
                                               "--option reltol=1e-3")
    for fault in tomllib.loads((ROOT / "signoff" / "judro.toml").read_text())["fault"]:
        assert fault["command"] == ".venv/bin/python -m judro drift --corner tt_025C_1v80 --library sky130_fd_sc_hd"


@pytest.mark.parametrize("library, mover, closing", [
    (HDLL, TWIN, f"flagged 1 cells: {TWIN}"),
    (HDLL, NAND2, "flagged 0 cells: none"),
    (HD, NAND2, f"flagged 1 cells: {NAND2}"),
    (HD, TWIN, "flagged 0 cells: none"),
])
def test_one_library_runs_its_cells_and_the_reference(config, monkeypatch, capsys, tmp_path, cells, library, mover,
                                                      closing):
    fake, status = cli_drift(config, monkeypatch, tmp_path, ["--corner", "tt_025C_1v80", "--library", library],
                             {mover: 1.1})
    wanted = [INV_4] + [cell for cell in cells if cell.startswith(f"{library}__") and cell != INV_4]
    for name in ("arc_task", "ring_task"):
        assert [cell for task, cell, _ in fake.asked if task == name] == wanted
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("flagged ")] == [closing]
    assert status == (1 if mover.startswith(f"{library}__") else 0)
    written = signature.read_csv(tmp_path / "tt_025C_1v80.csv", config.corner("tt_025C_1v80"), config, "judro drift")
    assert [row["cell"] for row in written] == wanted


@pytest.mark.parametrize("arguments, message", [
    (["--library", "nokit"], "--library nokit: not one of the [drift] libraries"),
    (["--sample", "--corner", "tt_025C_1v80"], "not allowed with argument"),
])
def test_garbled_narrowing_stops_before_any_run(monkeypatch, capsys, arguments, message):
    from judro.core import runner

    def refuse(*_, **__):
        raise AssertionError("a run was started")

    monkeypatch.setattr(runner, "run_tasks", refuse)
    try:
        status = cli.main(["--root", str(ROOT), "drift"] + arguments)
    except SystemExit as error:
        status = error.code
    assert status == 2 and message in capsys.readouterr().err


def test_plan_of_a_library_in_the_sample(config):
    plan = signature.plan(config, list(config.ring_corners()), library=HDLL, sample=True)
    assert [corner.name for corner, _ in plan] == ["tt_025C_1v80"]
    assert plan[0][1][0] == INV_4 and all(cell.startswith(f"{HDLL}__") for cell in plan[0][1][1:])
    assert len(plan[0][1]) == 7
    with pytest.raises(config_module.ConfigError, match=f"{TWIN} is not a cell of --library {HD}"):
        signature.plan(config, list(config.ring_corners()), names=[TWIN], library=HD)
    named = signature.plan(config, [config.corner("tt_025C_1v80")], names=[TWIN, "nand2_1"])
    assert named[0][1] == [INV_4, NAND2, TWIN]


# ----------------------------------------------------------------------------
# [drift.sample] in judro.toml
# ----------------------------------------------------------------------------

SAMPLE = """[drift.sample]
sky130_fd_sc_hd   = ["tt_025C_1v80", "ss_n40C_1v60"]
sky130_fd_sc_hdll = ["tt_025C_1v80"]
"""


def sample_config(tmp_path, new):
    text = (ROOT / "judro.toml").read_text()
    assert SAMPLE in text
    (tmp_path / "judro.toml").write_text(text.replace(SAMPLE, new))
    return config_module.load(tmp_path)


@pytest.mark.parametrize("new, message", [
    (SAMPLE.replace("sky130_fd_sc_hdll =", "nokit             ="),
     r"\[drift.sample\]: nokit is not one of the \[drift\] libraries"),
    (SAMPLE.replace('["tt_025C_1v80"]', '["tt_025C_1v85"]'),
     r"sky130_fd_sc_hdll: corner tt_025C_1v85 is not a \[\[corner\]\]"),
    (SAMPLE.replace('["tt_025C_1v80"]', '["tt_100C_1v80"]'),
     "sky130_fd_sc_hdll: corner tt_100C_1v80 is not a ring corner"),
    (SAMPLE.replace('["tt_025C_1v80"]', '["tt_150C_1v80"]'),
     "sky130_fd_sc_hdll: corner tt_150C_1v80 is not a ring corner"),
    (SAMPLE.replace('["tt_025C_1v80"]', '[]'), "sky130_fd_sc_hdll takes a list of one or more ring corners"),
    (SAMPLE.replace('["tt_025C_1v80"]', '"tt_025C_1v80"'), "sky130_fd_sc_hdll takes a list of one or more"),
    (SAMPLE.replace('["tt_025C_1v80"]', '["tt_025C_1v80", "tt_025C_1v80"]'), "sky130_fd_sc_hdll names a corner twice"),
    (SAMPLE + 'sky130_fd_sc_hdll = ["ss_n40C_1v60"]\n', "Cannot overwrite a value"),
    (SAMPLE + '"sky130_fd_sc_hd" = ["tt_025C_1v80"]\n', "Cannot overwrite a value"),
    (SAMPLE.replace('sky130_fd_sc_hdll = ["tt_025C_1v80"]\n', ""),
     r"\[drift.sample\]: no corners for sky130_fd_sc_hdll, a library of \[drift\]"),
    ("[drift.sample]\n", r"\[drift.sample\]: no corners for sky130_fd_sc_hd, sky130_fd_sc_hdll"),
    ("", r"\[drift\]: missing key 'sample'"),
    ('[drift.sample]\nsky130_fd_sc_hd = 1\n', "sky130_fd_sc_hd takes a list of one or more ring corners"),
])
def test_garbled_drift_sample_fails(tmp_path, new, message):
    with pytest.raises(config_module.ConfigError, match=message):
        sample_config(tmp_path, new)


def test_drift_sample_of_a_library_outside_drift_fails(tmp_path):
    text = (ROOT / "judro.toml").read_text()
    old = 'libraries        = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]\nreference_slew'
    assert old in text
    (tmp_path / "judro.toml").write_text(text.replace(old, 'libraries        = ["sky130_fd_sc_hd"]\nreference_slew'))
    with pytest.raises(config_module.ConfigError, match=r"\[drift.sample\]: sky130_fd_sc_hdll is not one of the "
                                                        r"\[drift\] libraries \(sky130_fd_sc_hd\)"):
        config_module.load(tmp_path)


def test_drift_sample_read_as_written(tmp_path):
    found = sample_config(tmp_path, SAMPLE.replace('["tt_025C_1v80"]', '["ff_n40C_1v95", "tt_025C_1v80"]'))
    assert found.drift.sample[HDLL] == ("ff_n40C_1v95", "tt_025C_1v80")
