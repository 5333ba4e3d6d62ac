# ----------------------------------------------------------------------------
# test_run_folders.py  One run folder for every worker of every command
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from judro.core import bench
from judro.core import config as config_module
from judro.core import runner
from judro.ring import charge, rings, sweep

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUB  = f'.include "{CASES / "models_stub.spice"}"'
INV_4 = "sky130_fd_sc_hd__inv_4"


def project_copy(tmp_path):
    """A root of its own, so that its build/runs holds this test's folders
    alone."""
    root = tmp_path / "project"
    root.mkdir()
    shutil.copy(ROOT / "judro.toml", root / "judro.toml")
    for name in ("netlists", "decks", "baselines"):
        (root / name).symlink_to(ROOT / name)
    return root


def made(root):
    return sorted((root / "build" / "runs").iterdir())


# ----------------------------------------------------------------------------
# Folder picked for a task
# ----------------------------------------------------------------------------

def test_two_tasks_of_one_ring_get_folders_of_their_own(tmp_path):
    root = project_copy(tmp_path)
    config = config_module.load(root)
    first = bench.task_setting(config, "tt", "*", None, None, "ring-inv_4")[1]
    second = bench.task_setting(config, "tt", "*", None, None, "ring-inv_4")[1]
    assert first != second and made(root) == sorted([first, second])
    assert all(folder.name.startswith("ring-inv_4-tt-") for folder in (first, second))


def test_a_folder_given_by_the_caller_is_kept(tmp_path):
    root = project_copy(tmp_path)
    config = config_module.load(root)
    given = tmp_path / "signoff" / "reference"
    assert bench.task_setting(config, "tt", "*", given, None, "ring-inv_4")[1] == given
    assert not (root / "build" / "runs").exists()


def test_ring_tasks_side_by_side_never_share_a_folder(tmp_path, monkeypatch):
    root = project_copy(tmp_path)
    folders = []

    def no_bench(config, cell, paths, models, folder, *rest, **keywords):
        folders.append(Path(folder))
        raise RuntimeError("no bench here")

    monkeypatch.setattr(rings, "RingBench", no_bench)
    for point in [(1.8, 25.0), (1.7, 25.0), (1.6, 25.0)]:
        found = rings.ring_task(str(root), INV_4, "tt", [point], models="*")
        assert "no bench here" in found[0]["failed"]
    assert len(set(folders)) == 3 and made(root) == sorted(folders)
    assert all(folder.name.startswith("ring-inv_4-tt-") for folder in folders)


def test_a_cell_and_its_twin_side_by_side_never_share_a_folder(tmp_path, monkeypatch):
    # Both rings were once named ring-inv_4-tt, so a twin could load its hd
    # cell's deck and cache the hd figures under its own key.
    root = project_copy(tmp_path)
    folders = []

    def no_bench(config, cell, paths, models, folder, *rest, **keywords):
        folders.append((cell, Path(folder)))
        raise RuntimeError("no bench here")

    monkeypatch.setattr(rings, "RingBench", no_bench)
    for cell in (INV_4, "sky130_fd_sc_hdll__inv_4"):
        rings.ring_task(str(root), cell, "tt", [(1.8, 25.0)], models="*")
    assert [cell for cell, _ in folders] == [INV_4, "sky130_fd_sc_hdll__inv_4"]
    assert folders[0][1] != folders[1][1]


def test_sweep_tasks_name_their_folders_and_make_none(tmp_path):
    root = project_copy(tmp_path)
    config = config_module.load(root)
    grid = config.sweep.grid("sample")
    cells = [config.cell(INV_4)]
    found = sweep.tasks(config, grid, cells)
    assert [task[2]["name"] for task in found] == ["sweep-inv_4", "sweep-inv_4_loaded", "sweep-charge"]
    assert all("folder" not in task[2] for task in found)
    assert not (root / "build").exists()

    # Under signoff the folders lie in the folder given, by name
    given = sweep.tasks(config, grid, cells, runs=tmp_path / "signoff")
    assert [Path(task[2]["folder"]).name for task in given] == ["sweep-inv_4-tt", "sweep-inv_4_loaded-tt",
                                                                "sweep-charge-tt"]


# ----------------------------------------------------------------------------
# Real workers side by side
# ----------------------------------------------------------------------------
# Two gate charge runs on the kit models and one that fails in ngspice on a
# stand-in model file, two workers at a time. Each must write its own log,
# and the failure must name its own.

def test_workers_side_by_side_keep_their_own_logs(tmp_path):
    root = project_copy(tmp_path)
    cache = str(tmp_path / "cache")
    tasks = [(charge.charge_task, (str(root), "tt", [(vdd, 25.0)]), {"cache": cache}) for vdd in (1.8, 1.7)]
    tasks.append((charge.charge_task, (str(root), "tt", [(1.6, 25.0)]), {"cache": cache, "models": STUB}))
    found = [results[0] for results in runner.run_tasks(tasks, jobs=2)]
    assert [result.get("failed") is None for result in found] == [True, True, False]

    folders = made(root)
    assert len(folders) == 3 and all(folder.name.startswith("charge-tt-") for folder in folders)
    logs = {folder: (folder / "ngspice.log").read_text() for folder in folders}
    pulses = {folder: [vdd for vdd in ("1.8", "1.7", "1.6") if f"[ 0 {vdd} " in text]
              for folder, text in logs.items()}
    assert sorted(pulses.values()) == [[], ["1.7"], ["1.8"]]

    failed = found[2]["failed"]
    named = [folder for folder in folders if f"(log: {folder / 'ngspice.log'})" in failed]
    assert len(named) == 1 and pulses[named[0]] == []
    assert "unknown subckt" in logs[named[0]]
