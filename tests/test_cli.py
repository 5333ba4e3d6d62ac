# ----------------------------------------------------------------------------
# test_cli.py  Pair rows and command failures
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from judro import cli
from judro.core import config as config_module
from judro.liberty import commands as liberty_commands
from judro.liberty import libreport
from judro.ring import commands as ring_commands
from judro.ring import report
from judro.timing import commands as timing_commands

ROOT = Path(__file__).resolve().parents[1]
INV_4 = "sky130_fd_sc_hd__inv_4"


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


def runs(section="tt", vdd=1.8, temp=25.0):
    key = {"section": section, "vdd": vdd, "temp": temp}
    return [
        dict(key, cell=INV_4, loaded=False, cs=15.04e-15),
        dict(key, cell=INV_4, loaded=True, cs=21.37e-15),
        dict(key, cell="sky130_fd_pr__nfet_01v8", charge=True, cg_direct=6.31e-15),
        dict(key, cell="sky130_fd_sc_hd__nand2_1", loaded=False, cs=5.5e-15),
    ]


def test_pair_row_from_three_runs(config):
    corner = config.corner("tt_025C_1v80")
    rows = ring_commands._pair_rows(config, [corner], runs())
    # 21.37 - 15.04 = 6.33 fF against 6.31 fF
    assert rows[corner.name]["cg_ring"] == pytest.approx(6.33e-15, rel=1e-9)
    assert rows[corner.name]["cg_error"] == pytest.approx(0.02e-15, rel=1e-6)


@pytest.mark.parametrize("dropped", [0, 1, 2])
def test_missing_run_fails_the_row(config, dropped):
    corner = config.corner("tt_025C_1v80")
    found = runs()
    del found[dropped]
    rows = ring_commands._pair_rows(config, [corner], found)
    assert "failed" in rows[corner.name]


def test_failed_run_fails_the_row(config):
    corner = config.corner("tt_025C_1v80")
    found = runs()
    found[2] = dict(found[2], failed="MeasureError: gate has not settled")
    del found[2]["cg_direct"]
    rows = ring_commands._pair_rows(config, [corner], found)
    assert "settled" in rows[corner.name]["failed"]


def test_runs_of_another_corner_do_not_count(config):
    corner = config.corner("ss_n40C_1v60")
    rows = ring_commands._pair_rows(config, [corner], runs())
    assert "failed" in rows[corner.name]


@pytest.mark.parametrize("text, flagged", [("tt:1.8:150", True), ("tt:1.8:125", False), ("tt:1.8:-40.5", True)])
def test_rings_table_flags_a_point_outside_the_models(config, text, flagged):
    corner = ring_commands._point_corner(text)
    result = dict(runs(vdd=corner.vdd, temp=corner.temp)[0], failed="BenchError: stopped")
    table = report.rings_table([corner], {corner.name: [result]}, config.flag)
    row = table.splitlines()[-1]
    assert row.startswith(f"| {corner.name}")
    assert ("(extrapolated, outside the models' -40 C to 125 C)" in row) is flagged


# ----------------------------------------------------------------------------
# liberty, libcheck and histograms
# ----------------------------------------------------------------------------

def test_liberty_at_a_corner_outside_the_list_fails(capsys):
    assert cli.main(["--root", str(ROOT), "liberty", "--corner", "nokit_025C_1v80"]) == 2
    assert "nokit_025C_1v80" in capsys.readouterr().err


def test_libcheck_of_a_missing_library_fails(tmp_path, capsys):
    assert cli.main(["--root", str(ROOT), "libcheck", "--corner", "tt_025C_1v80",
                     "--libraries", str(tmp_path)]) == 1
    assert "FAILED tt_025C_1v80" in capsys.readouterr().err


def test_histograms_of_a_missing_run_fail(tmp_path, capsys):
    assert cli.main(["--root", str(ROOT), "histograms", "--run", str(tmp_path)]) == 1
    assert "judro histograms" in capsys.readouterr().err


@pytest.mark.parametrize("name, flagged", [("tt_150C_1v80", True), ("tt_085C_1v80", False)])
def test_liberty_log_flags_a_corner_outside_the_models(config, name, flagged):
    corner = config.corner(name)
    heading = libreport.liberty_table(corner, [], "x.lib", config.flag(corner.temp)).splitlines()[0]
    assert ("extrapolated, outside the models' -40 C to 125 C" in heading) is flagged


def test_paths_without_a_library_fail(tmp_path, capsys):
    arguments = ["--root", str(ROOT), "paths", "--design", "parity8", "--corner", "tt_150C_1v80",
                 "--libraries", str(tmp_path), "--folder", str(tmp_path / "work")]
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert "FAILED parity8 at tt_150C_1v80 (extrapolated" in error and "not found" in error


def test_paths_of_an_unknown_design_or_corner_fail(tmp_path, capsys):
    assert cli.main(["--root", str(ROOT), "paths", "--design", "nokit", "--folder", str(tmp_path)]) == 2
    assert cli.main(["--root", str(ROOT), "paths", "--corner", "ss_n40C_1v35", "--folder", str(tmp_path)]) == 2
    assert "not in [paths] corners" in capsys.readouterr().err


def test_libreport_of_a_missing_run_fails(tmp_path, capsys):
    assert cli.main(["--root", str(ROOT), "libreport", "--signoff", str(tmp_path),
                     "--report", str(tmp_path / "liberty.md")]) == 1
    assert "judro libreport" in capsys.readouterr().err
    assert not (tmp_path / "liberty.md").exists()


@pytest.mark.parametrize("given", ["nonexist/paths.json", "nonexist"])
def test_libreport_names_the_paths_file_given_that_does_not_exist(tmp_path, capsys, given):
    path = tmp_path / given
    if given == "nonexist":
        path.mkdir()
    assert cli.main(["--root", str(ROOT), "libreport", "--paths", str(path),
                     "--report", str(tmp_path / "liberty.md")]) == 2
    error = capsys.readouterr().err
    wanted = "does not exist" if given.endswith(".json") else "is not a file"
    assert error == f"judro: --paths {path} {wanted}\n"
    assert not (tmp_path / "liberty.md").exists()


# ----------------------------------------------------------------------------
# A failed liberty run keeps the last good libraries
# ----------------------------------------------------------------------------

XNOR2 = "sky130_fd_sc_hd__xnor2_1"
CORNER = "tt_025C_1v80"
LIBRARY = "judro_sky130_fd_sc_hd__tt_025C_1v80.lib"


def previous_libraries(out):
    (out / "full").mkdir(parents=True)
    for path in (out / LIBRARY, out / "full" / LIBRARY):
        path.write_text(f"/* last good run of {path.parent.name} */\n")
    return {path: path.read_bytes() for path in (out / LIBRARY, out / "full" / LIBRARY)}


def project_copy(tmp_path, truncated=None, change=None):
    root = tmp_path / "project"
    (root / "netlists" / "extracted").mkdir(parents=True)
    (root / "decks").symlink_to(ROOT / "decks")
    text = (ROOT / "judro.toml").read_text()
    (root / "judro.toml").write_text(change(text) if change else text)
    for path in (ROOT / "netlists" / "extracted").glob("*.spice"):
        lines = path.read_text().splitlines(keepends=True)
        if path.stem == truncated:
            lines = lines[:len(lines) // 2]
        (root / "netlists" / "extracted" / path.name).write_text("".join(lines))
    return root


def test_liberty_with_a_truncated_netlist_keeps_the_last_library(tmp_path, capsys):
    root = project_copy(tmp_path, truncated=XNOR2)
    out = tmp_path / "liberty"
    before = previous_libraries(out)
    arguments = ["--root", str(root), "liberty", "--corner", CORNER, "--cell", XNOR2, "--out", str(out),
                 "--cache", str(tmp_path / "cache"), "--jobs", "1"]
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert f"FAILED {XNOR2} at {CORNER}" in error and f"NOT WRITTEN {CORNER}: 1 of 1 cells failed" in error
    assert {path: path.read_bytes() for path in before} == before


def test_liberty_with_a_garbled_option_writes_nothing(tmp_path, capsys):
    root = project_copy(tmp_path, change=lambda text: text.replace("reltol = 1e-4", 'reltol = "abc"'))
    out = tmp_path / "liberty"
    before = previous_libraries(out)
    assert cli.main(["--root", str(root), "liberty", "--corner", CORNER, "--out", str(out)]) == 2
    assert "[spice]: reltol must be a positive number" in capsys.readouterr().err
    assert {path: path.read_bytes() for path in before} == before


@pytest.mark.parametrize("failing", [0, 1])
def test_liberty_with_one_failed_cell_of_two_keeps_the_last_library(tmp_path, monkeypatch, capsys, failing):
    from judro.core import runner

    cells = [INV_4, XNOR2]

    def fake_tasks(tasks, jobs=None, on_point=None, label=None):
        found = []
        for k, task in enumerate(tasks):
            cell, corner = task[1][1], task[1][2]
            if k == failing:
                found.append({"cell": cell, "corner": corner, "failed": "SimulationError: deck not loaded"})
            else:
                found.append({"cell": cell, "corner": corner, "transients": 0, "model_loads": 0})
        return found

    monkeypatch.setattr(runner, "run_tasks", fake_tasks)
    out = tmp_path / "liberty"
    before = previous_libraries(out)
    arguments = ["--root", str(ROOT), "liberty", "--corner", CORNER, "--out", str(out)]
    arguments += [item for cell in cells for item in ("--cell", cell)]
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert f"FAILED {cells[failing]} at {CORNER}" in error and "1 of 2 cells failed" in error
    assert {path: path.read_bytes() for path in before} == before


# ----------------------------------------------------------------------------
# CI sample
# ----------------------------------------------------------------------------

def test_liberty_sample_characterises_the_sample_corners_only(tmp_path, monkeypatch, capsys, config):
    from judro.core import runner

    asked = []

    def fake_tasks(tasks, jobs=None, on_point=None, label=None):
        asked.extend((task[1][1], task[1][2]) for task in tasks)
        return [{"cell": cell, "corner": corner, "failed": "SimulationError: not run"} for cell, corner in asked]

    monkeypatch.setattr(runner, "run_tasks", fake_tasks)
    arguments = ["--root", str(ROOT), "liberty", "--sample", "--out", str(tmp_path / "liberty")]
    assert cli.main(arguments) == 1
    setting = config.liberty
    wanted = [(cell.name, corner) for library, cells in config.cell_libraries(config.stage_cells("liberty")).items()
              for corner in setting.sample_of(library) for cell in [config.cell(name) for name in cells]
              if not setting.left_out_reason(cell.name, corner)]
    assert sorted(asked) == sorted(wanted)

    # The cells left out of a sample corner's library are not run there
    assert ("sky130_fd_sc_hd__nand4_1", "tt_025C_1v80") not in asked
    assert ("sky130_fd_sc_hd__nand4_1", "ss_n40C_1v60") in asked
    assert ("sky130_fd_sc_hd__mux2i_1", "ss_n40C_1v60") not in asked
    assert "NOT RUN sky130_fd_sc_hd__mux2i_1 at ss_n40C_1v60: left out (kit median" in capsys.readouterr().out
    assert {corner for cell, corner in asked if cell.startswith("sky130_fd_sc_hdll__")} == {"tt_025C_1v80"}
    assert {corner for cell, corner in asked if cell.startswith("sky130_fd_sc_hd__")} == {"tt_025C_1v80",
                                                                                          "ss_n40C_1v60"}
    assert not (tmp_path / "liberty").exists() or not list((tmp_path / "liberty").glob("*.lib"))


def test_liberty_sample_of_named_cells_runs_them_where_they_are_left_out(tmp_path, monkeypatch, capsys):
    # A run of named cells merges into full/, where a cell not run would
    # drop out.
    from judro.core import runner

    asked = []

    def fake_tasks(tasks, jobs=None, on_point=None, label=None):
        asked.extend((task[1][1], task[1][2]) for task in tasks)
        return [{"cell": cell, "corner": corner, "failed": "SimulationError: not run"} for cell, corner in asked]

    monkeypatch.setattr(runner, "run_tasks", fake_tasks)
    out = tmp_path / "liberty"
    for folder in (out, out / "full"):
        folder.mkdir(parents=True, exist_ok=True)
        for corner in ("tt_025C_1v80", "ss_n40C_1v60"):
            (folder / f"judro_sky130_fd_sc_hd__{corner}.lib").write_text("")
    assert cli.main(["--root", str(ROOT), "liberty", "--sample", "--cell", "nand4_1", "--out", str(out)]) == 1
    assert sorted(asked) == [("sky130_fd_sc_hd__nand4_1", "ss_n40C_1v60"),
                             ("sky130_fd_sc_hd__nand4_1", "tt_025C_1v80")]
    assert "NOT RUN" not in capsys.readouterr().out


@pytest.mark.parametrize("command", ["liberty", "paths"])
def test_sample_and_corner_together_fail(command, capsys):
    assert cli.main(["--root", str(ROOT), command, "--sample", "--corner", "tt_025C_1v80"]) == 2
    assert "takes --sample or --corner, not both" in capsys.readouterr().err


def test_paths_sample_is_the_paths_corners_in_the_liberty_sample(config):
    assert timing_commands.sample_paths_corners(config) == ["tt_025C_1v80", "ss_n40C_1v60"]


def test_paths_sample_with_no_common_corner_fails(tmp_path):
    def change(text):
        # The first such line is [liberty.sample]'s, the second [drift.sample]'s
        old = 'sky130_fd_sc_hd   = ["tt_025C_1v80", "ss_n40C_1v60"]'
        assert text.index(old) < text.index("[drift.sample]")
        return text.replace(old, 'sky130_fd_sc_hd   = ["ss_n40C_1v35"]', 1)
    config = config_module.load(project_copy(tmp_path, change=change))
    with pytest.raises(config_module.ConfigError, match=r"no corner of \[paths\] is in the \[liberty\] sample"):
        timing_commands.sample_paths_corners(config)


# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------

def test_schematic_runs_the_shipped_corners_on_the_kit_netlists(tmp_path, monkeypatch, config):
    from judro.core import runner

    asked = []

    def fake_tasks(tasks, jobs=None, on_point=None, label=None):
        asked.extend(tasks)
        return [{"cell": task[1][1], "corner": task[1][2], "failed": "SimulationError: not run"} for task in tasks]

    monkeypatch.setattr(runner, "run_tasks", fake_tasks)
    arguments = ["--root", str(ROOT), "liberty", "--netlists", "schematic", "--out", str(tmp_path)]
    assert cli.main(arguments) == 1
    shipped = [name for name in config.liberty.corners if config.corner(name).shipped]
    assert len(shipped) == 16
    assert list(dict.fromkeys(task[1][2] for task in asked)) == shipped
    for task in asked:
        cell, corner, keywords = task[1][1], task[1][2], task[2]
        netlist = Path(keywords["netlist"])
        assert netlist == ROOT / "build" / "schematic" / f"{cell}.spice"
        assert netlist.read_text().startswith(f".subckt {cell} ")
        # Each task makes its own run folder, headed schematic-
        assert keywords["name"] == "schematic" and "folder" not in keywords
    assert not list(tmp_path.glob("*.lib"))


def test_extracted_runs_take_the_committed_netlists(tmp_path, monkeypatch):
    from judro.core import runner

    asked = []

    def fake_tasks(tasks, jobs=None, on_point=None, label=None):
        asked.extend(tasks)
        return [{"cell": task[1][1], "corner": task[1][2], "failed": "SimulationError: not run"} for task in tasks]

    monkeypatch.setattr(runner, "run_tasks", fake_tasks)
    assert cli.main(["--root", str(ROOT), "liberty", "--corner", CORNER, "--out", str(tmp_path)]) == 1
    assert asked and all("netlist" not in task[2] and "folder" not in task[2] for task in asked)


@pytest.mark.parametrize("arguments, message", [
    (["--sample"], "runs the shipped corners, not the sample"),
    (["--corner", "tt_085C_1v80"], "the kit ships no library at tt_085C_1v80"),
    (["--corner", "nokit_025C_1v80"], "nokit_025C_1v80"),
])
def test_schematic_outside_the_shipped_corners_fails(arguments, message, capsys):
    assert cli.main(["--root", str(ROOT), "liberty", "--netlists", "schematic"] + arguments) == 2
    assert message in capsys.readouterr().err


def test_schematic_netlist_is_the_kit_subcircuit(config, tmp_path):
    from judro.core import extract

    path = extract.schematic_netlist(config, "sky130_fd_sc_hd__nand2_1", tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends" and len(lines) == 6
    assert all(line in config.libraries["sky130_fd_sc_hd"].schematic.read_text() for line in lines)


def test_schematic_netlist_of_a_missing_cell_fails(config, tmp_path):
    from judro.core import extract

    with pytest.raises(extract.ExtractError, match="sky130_fd_sc_hd__nokit_1"):
        extract.schematic_netlist(config, "sky130_fd_sc_hd__nokit_1", tmp_path)


def test_corners_reports_stale_signoff_files(tmp_path, capsys):
    import shutil

    shutil.copy(ROOT / "judro.toml", tmp_path / "judro.toml")
    (tmp_path / "signoff").mkdir()
    assert cli.main(["--root", str(tmp_path), "corners"]) == 1
    assert "STALE signoff/kit_error.toml" in capsys.readouterr().err
    assert cli.main(["--root", str(tmp_path), "corners", "--write"]) == 0
    assert cli.main(["--root", str(tmp_path), "corners"]) == 0
    (tmp_path / "signoff" / "liberty_all_corners.toml").write_text("# stale\n")
    assert cli.main(["--root", str(tmp_path), "corners"]) == 1


def test_committed_signoff_corner_files_are_fresh(config):
    from judro.liberty import corners

    assert corners.stale_files(config) == []


def test_schematic_library_leaves_a_failed_cell_out(tmp_path, monkeypatch, capsys):
    from judro.core import runner
    from judro.liberty import writer as liberty

    written = {}

    def fake_tasks(tasks, jobs=None, on_point=None, label=None):
        return [{"cell": task[1][1], "corner": task[1][2], "failed": "SimulationError: Timestep too small"}
                if task[1][1] == XNOR2 else {"cell": task[1][1], "corner": task[1][2], "transients": 1}
                for task in tasks]

    def fake_text(cells, corner, name, header, setting, generator, flag=""):
        written[corner.name] = ([found["cell"] for found in cells], generator)
        return "library () {}\n"

    monkeypatch.setattr(runner, "run_tasks", fake_tasks)
    monkeypatch.setattr(liberty, "library_text", fake_text)
    monkeypatch.setattr(libreport, "liberty_table", lambda *arguments: "")
    arguments = ["--root", str(ROOT), "liberty", "--netlists", "schematic", "--corner", "ss_n40C_1v76",
                 "--out", str(tmp_path)]
    assert cli.main(arguments) == 1
    cells, generator = written["ss_n40C_1v76"]
    assert cells == [cell.name for cell in config_module.load(ROOT).stage_cells("liberty")
                     if cell.name != XNOR2 and cell.name.startswith("sky130_fd_sc_hd__")]
    assert generator.endswith(f"every cell but {XNOR2}, which failed")
    assert (tmp_path / "judro_sky130_fd_sc_hd__ss_n40C_1v76.lib").is_file()
    error = capsys.readouterr().err
    assert f"LEFT OUT {XNOR2} at ss_n40C_1v76" in error and f"FAILED {XNOR2}" in error


# ----------------------------------------------------------------------------
# Damaged cache entries and one-cell runs
# ----------------------------------------------------------------------------

def test_damaged_entries_close_the_run(tmp_path, monkeypatch, capsys):
    from judro.core.cache import Cache

    def command(arguments):
        store = Cache(arguments.cache)
        for digest in ("ab" * 32, "cd" * 32):
            store.path(digest).parent.mkdir(parents=True, exist_ok=True)
            store.path(digest).write_text("{}")
            assert store.get(digest, (("arrival",),)) is None
        print("2 paths timed")
        return 0

    monkeypatch.setattr(cli, "command_paths", command)
    assert cli.main(["--root", str(ROOT), "paths", "--cache", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2] == "2 paths timed"
    assert lines[-1].startswith("judro: 2 damaged cache entries were run again: ab/abab")
    assert lines[-1].count("(lacks arrival)") == 2


def test_run_without_damage_names_none(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "command_paths", lambda arguments: 0)
    assert cli.main(["--root", str(ROOT), "paths", "--cache", str(tmp_path)]) == 0
    assert "damaged" not in capsys.readouterr().out


def test_one_cell_run_without_a_library_is_refused(tmp_path):
    from judro.liberty.writer import LibertyError

    with pytest.raises(LibertyError, match="does not exist, so a run of sky130_fd_sc_hd__nand2_1 has nothing to "
                                          "merge into; run every cell of the corner"):
        liberty_commands._merged(tmp_path / "none.lib", "", ["sky130_fd_sc_hd__nand2_1"], ["sky130_fd_sc_hd__nand2_1"])


def test_one_cell_run_merges_into_the_written_library(tmp_path, monkeypatch, capsys):
    from judro.core import runner
    from judro.liberty import writer as liberty

    committed = (ROOT / "liberty" / LIBRARY).read_text()
    preamble, groups, closing = liberty.library_parts(committed)
    nand2 = "sky130_fd_sc_hd__nand2_1"

    def fake_tasks(tasks, jobs=None, on_point=None, label=None):
        return [{"cell": task[1][1], "corner": task[1][2], "transients": 1} for task in tasks]

    def fake_text(cells, corner, name, header, setting, generator, flag=""):
        names = [found["cell"] for found in cells]
        mine = [body.replace("area : ", "area : 9") for kind, cell, body in groups
                if kind == "cell" and cell in names]
        return "".join(["/* Generated by the one-cell run; do not edit. */\n"] + preamble[1:] + mine + closing)

    monkeypatch.setattr(runner, "run_tasks", fake_tasks)
    monkeypatch.setattr(liberty, "library_text", fake_text)
    monkeypatch.setattr(libreport, "liberty_table", lambda *arguments: "")
    out = tmp_path / "liberty"
    (out / "full").mkdir(parents=True)
    for path in (out / LIBRARY, out / "full" / LIBRARY):
        path.write_text(committed)
    arguments = ["--root", str(ROOT), "liberty", "--corner", CORNER, "--cell", nand2, "--out", str(out)]
    assert cli.main(arguments) == 0
    for path in (out / LIBRARY, out / "full" / LIBRARY):
        merged = {cell: body for kind, cell, body in liberty.library_parts(path.read_text())[1]}
        for kind, cell, body in groups:
            if cell != nand2:
                assert merged[cell] == body, (path, cell)
        assert "area : 9" in merged[nand2]


def test_one_cell_run_of_a_corner_without_a_library_is_refused_before_the_run(tmp_path, monkeypatch, capsys):
    from judro.core import runner

    monkeypatch.setattr(runner, "run_tasks", lambda *arguments, **keywords: pytest.fail("the run started"))
    out = tmp_path / "liberty"
    arguments = ["--root", str(ROOT), "liberty", "--corner", CORNER, "--cell", XNOR2, "--out", str(out)]
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"judro: {out / LIBRARY} and {out / 'full' / LIBRARY} do not exist")
    assert f"a run of {XNOR2} has nothing to merge into at {CORNER}" in error
    assert not list(out.rglob("*.lib"))


@pytest.mark.parametrize("kept", ["written", "full"])
def test_one_cell_run_with_one_library_of_two_is_refused_naming_the_other(tmp_path, monkeypatch, capsys, kept):
    from judro.core import runner

    monkeypatch.setattr(runner, "run_tasks", lambda *arguments, **keywords: pytest.fail("the run started"))
    out = tmp_path / "liberty"
    before = previous_libraries(out)
    lost = out / LIBRARY if kept == "full" else out / "full" / LIBRARY
    lost.unlink()
    arguments = ["--root", str(ROOT), "liberty", "--corner", CORNER, "--cell", XNOR2, "--out", str(out)]
    assert cli.main(arguments) == 2
    assert capsys.readouterr().err.startswith(f"judro: {lost} does not exist")
    assert {path: path.read_bytes() for path in before if path != lost} == {
        path: text for path, text in before.items() if path != lost}


def test_misspelt_deck_placeholder_fails_naming_template_and_name(tmp_path, capsys):
    import shutil

    root = project_copy(tmp_path)
    (root / "decks").unlink()
    shutil.copytree(ROOT / "decks", root / "decks")
    deck = root / "decks" / "arc.spice"
    deck.write_text(deck.read_text().replace("${vdd}", "${vdx}", 1))
    previous_libraries(tmp_path / "out")
    arguments = ["--root", str(root), "liberty", "--corner", CORNER, "--cell", XNOR2, "--out", str(tmp_path / "out"),
                 "--cache", str(tmp_path / "cache"), "--jobs", "1"]
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert error.strip() == f"judro: deck template {deck} has placeholders that no field fills: ${{vdx}}"


# ----------------------------------------------------------------------------
# Folders and files that can't be written
# ----------------------------------------------------------------------------
# A path under a regular file stands in for a read-only build/, which the
# tests can't mount. Every command must refuse it before any run and leave
# the file in the way, and every library already written, as it was.

@pytest.fixture
def no_simulation(monkeypatch):
    from judro.core import runner, session

    def refuse(*arguments, **keywords):
        pytest.fail("a simulation started")

    monkeypatch.setattr(runner, "run_tasks", refuse)
    monkeypatch.setattr(session, "Session", refuse)


@pytest.mark.parametrize("command, place", [
    (["rings", "--cell", "inv_4", "--corner", CORNER, "--no-pair", "--report"], "x.md"),
    (["liberty", "--cell", "nand2_1", "--corner", CORNER, "--out"], "liberty"),
    (["liberty", "--corner", CORNER, "--cache"], "cache"),
    (["sweep", "--sample", "--report"], "tracking.md"),
    (["sweep", "--sample", "--cache"], "cache"),
    (["benchmark", "--sample", "--report"], "tracking.md"),
    (["signature", "--sample", "--out"], "signature"),
    (["drift", "--sample", "--out"], "drift"),
    (["drift", "--sample", "--report"], "drift.md"),
    (["paths", "--sample", "--folder"], "paths"),
    (["libreport", "--report"], "liberty.md"),
    (["histograms", "--report"], "kit_error.md"),
], ids=lambda item: item if isinstance(item, str) else " ".join(item[:2]))
def test_output_under_a_file_is_refused_before_any_run(tmp_path, capsys, no_simulation, command, place):
    in_the_way = tmp_path / "FILE"
    in_the_way.write_text("kept\n")
    target = in_the_way / place
    assert cli.main(["--root", str(ROOT)] + command + [str(target)]) == 2
    error = capsys.readouterr().err
    assert error == f"judro: {target} can't be written: {in_the_way} is a file, not a folder\n"
    assert in_the_way.read_text() == "kept\n"


@pytest.mark.parametrize("command, first", [
    (["rings", "--cell", "inv_4", "--corner", CORNER, "--no-pair"], "runs"),
    (["liberty", "--cell", "nand2_1", "--corner", CORNER], "liberty"),
    (["libcheck", "--corner", CORNER], "runs"),
], ids=lambda item: item if isinstance(item, str) else item[0])
def test_build_that_is_a_file_is_refused_naming_a_folder_under_it(tmp_path, capsys, no_simulation, command, first):
    root = project_copy(tmp_path)
    build = root / "build"
    build.write_text("kept\n")
    assert cli.main(["--root", str(root)] + command) == 2
    assert capsys.readouterr().err == f"judro: {build / first} can't be written: {build} is a file, not a folder\n"
    assert build.read_text() == "kept\n"


def test_liberty_with_a_cache_under_a_file_keeps_the_written_libraries(tmp_path, capsys, no_simulation):
    in_the_way = tmp_path / "FILE"
    in_the_way.write_text("kept\n")
    out = tmp_path / "liberty"
    before = previous_libraries(out)
    arguments = ["--root", str(ROOT), "liberty", "--corner", CORNER, "--cell", XNOR2, "--out", str(out),
                 "--cache", str(in_the_way / "cache")]
    assert cli.main(arguments) == 2
    assert f"{in_the_way / 'cache'} can't be written" in capsys.readouterr().err
    assert {path: path.read_bytes() for path in before} == before
    assert sorted(path.name for path in out.rglob("*")) == ["full", LIBRARY, LIBRARY]


def test_write_that_fails_late_is_named_without_a_traceback(tmp_path, monkeypatch, capsys):
    from judro.core import files

    gone = tmp_path / "gone" / "rings.md"
    monkeypatch.setattr(cli, "command_rings", lambda arguments: files.write_whole(gone, "report\n"))
    assert cli.main(["--root", str(ROOT), "rings"]) == 2
    assert capsys.readouterr().err.startswith(f"judro: {gone} can't be written: No such file or directory")
