# ----------------------------------------------------------------------------
# test_leakage.py  Leakage operating points against the session's history
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

from judro.core import config as config_module
from judro.core import runner
from judro.liberty import writer as liberty

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__nand4_1"
CORNER = "ss_n40C_1v60"

# Reduced Liberty grid
GRID = {"points": 4, "max_points": 4, "refine_passes": 0}


def reduced_root(folder):
    root = folder / "root"
    root.mkdir()
    for name in ("decks", "netlists"):
        (root / name).symlink_to(ROOT / name)
    text = (ROOT / "judro.toml").read_text()
    start = text.index("\n[liberty]\n")
    end = text.find("\n[", start + 1)
    section = text[start:end]
    for key, value in GRID.items():
        section, count = re.subn(rf"^{key}(\s*)=.*$", rf"{key}\g<1>= {value}", section, flags=re.MULTILINE)
        assert count == 1, f"[liberty] of judro.toml has no {key}"
    (root / "judro.toml").write_text(text[:start] + section + text[end:])
    return root


def leakage_entries(cache):
    """Cache files of leakage ops, in the order they were written."""
    found = [path for path in cache.rglob("*.json") if {"current", "power"} <= set(json.loads(path.read_text()))]
    return sorted(found, key=lambda path: path.stat().st_mtime_ns)


def test_leakage_does_not_depend_on_the_runs_before_it(tmp_path):
    root = reduced_root(tmp_path)
    function = liberty.kit_function(liberty.kit_library(config_module.load(root), CELL), CELL)
    cache = tmp_path / "cache"

    # Cold build
    cold = runner.isolated(liberty.liberty_task, str(root), CELL, CORNER, function,
                           folder=str(tmp_path / "cold"), cache=str(cache))
    assert "failed" not in cold, cold.get("failed")
    entries = leakage_entries(cache)
    assert [json.loads(path.read_text())["power"] for path in entries] == [
        entry["power"] for entry in cold["leakage"]]
    assert len(entries) == 16

    # Every second state again, after other runs than in the cold build
    for path in entries[1::2]:
        path.unlink()
    again = runner.isolated(liberty.liberty_task, str(root), CELL, CORNER, function,
                            folder=str(tmp_path / "again"), cache=str(cache))
    assert "failed" not in again, again.get("failed")
    assert again["transients"] == 0
    assert len(leakage_entries(cache)) == 16

    # Same figures to the last bit
    assert [entry["state"] for entry in again["leakage"]] == [entry["state"] for entry in cold["leakage"]]
    moved = [(entry["state"], before["power"], entry["power"])
             for before, entry in zip(cold["leakage"], again["leakage"]) if entry["power"] != before["power"]]
    assert not moved, moved

    # The two libraries of the cell
    config = config_module.load(root)
    header = liberty.read_header(liberty.kit_library(config, CELL))
    texts = [liberty.library_text([found], config.corner(CORNER), "leakage", header, config.liberty, "test_leakage")
             for found in (cold, again)]
    assert texts[0] == texts[1]
