# ----------------------------------------------------------------------------
# test_files.py  Whole-file writes and deck templates
# ----------------------------------------------------------------------------

import errno
import shutil
from pathlib import Path

import pytest
from matplotlib.figure import Figure

from judro.core import files
from judro.core.files import TemplateError
from judro.liberty import arcs

ROOT      = Path(__file__).resolve().parents[1]
INV_4     = "sky130_fd_sc_hd__inv_4"
INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def refused_rename(seen):
    """An os.replace that keeps what it was asked to move and fails."""
    def replace(source, target):
        seen.append((Path(source), Path(source).read_bytes(), Path(target)))
        raise OSError(errno.EXDEV, "rename refused")
    return replace


# ----------------------------------------------------------------------------
# Whole writes
# ----------------------------------------------------------------------------

def test_write_whole_replaces_the_file_and_leaves_no_temporary(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("old report\n")
    assert files.write_whole(path, "new report\n") == path
    assert path.read_text() == "new report\n"
    assert list(tmp_path.iterdir()) == [path]


def test_failed_rename_keeps_the_old_file_and_no_temporary(tmp_path, monkeypatch):
    path = tmp_path / "tt_025C_1v80.csv"
    path.write_text("old rows\n")
    seen = []
    monkeypatch.setattr(files.os, "replace", refused_rename(seen))
    with pytest.raises(OSError, match="rename refused"):
        files.write_whole(path, "new rows\n")

    # The new text went to a file of its own beside the target
    assert [(source.parent, text, target) for source, text, target in seen] == [(tmp_path, b"new rows\n", path)]
    assert seen[0][0] != path
    assert path.read_text() == "old rows\n"
    assert list(tmp_path.iterdir()) == [path]


def small_figure():
    figure = Figure(figsize=(1, 1))
    figure.add_subplot().plot([0, 1], [0, 1])
    return figure


def test_save_figure_writes_a_whole_png_and_no_temporary(tmp_path):
    path = tmp_path / "heat_map.png"
    path.write_bytes(b"old")
    files.save_figure(small_figure(), path, dpi=20)
    assert path.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
    assert list(tmp_path.iterdir()) == [path]


def test_failed_rename_of_a_figure_keeps_the_old_png(tmp_path, monkeypatch):
    path = tmp_path / "heat_map.png"
    path.write_bytes(b"old")
    seen = []
    monkeypatch.setattr(files.os, "replace", refused_rename(seen))
    with pytest.raises(OSError, match="rename refused"):
        files.save_figure(small_figure(), path, dpi=20)
    assert seen[0][1].startswith(b"\x89PNG")
    assert path.read_bytes() == b"old"
    assert list(tmp_path.iterdir()) == [path]


# ----------------------------------------------------------------------------
# Folders and files that can't be written
# ----------------------------------------------------------------------------
# A path under a regular file stands in for a read-only mount, which the
# tests can't make, and root passes every mode bit.

def blocker(tmp_path):
    path = tmp_path / "FILE"
    path.write_text("kept\n")
    return path


def test_write_under_a_file_names_the_target_and_the_file(tmp_path):
    in_the_way = blocker(tmp_path)
    with pytest.raises(files.WriteError) as error:
        files.write_whole(in_the_way / "x.md", "report\n")
    assert str(error.value) == f"{in_the_way / 'x.md'} can't be written: {in_the_way} is a file, not a folder"
    assert in_the_way.read_text() == "kept\n"


def test_failed_write_names_the_target_and_the_reason(tmp_path, monkeypatch):
    path = tmp_path / "report.md"
    path.write_text("old report\n")
    monkeypatch.setattr(files.os, "replace", refused_rename([]))
    with pytest.raises(files.WriteError, match="rename refused") as error:
        files.write_whole(path, "new report\n")
    assert str(error.value).startswith(f"{path} can't be written: ")
    assert path.read_text() == "old report\n"


@pytest.mark.parametrize("below", ["", "liberty", "liberty/full"])
def test_folder_under_a_file_is_refused(tmp_path, below):
    in_the_way = blocker(tmp_path)
    folder = in_the_way / below if below else in_the_way
    with pytest.raises(files.WriteError) as error:
        files.writable_folder(folder)
    where = "it is" if not below else f"{in_the_way} is"
    assert str(error.value) == f"{folder} can't be written: {where} a file, not a folder"
    assert in_the_way.read_text() == "kept\n"


def test_writable_folder_is_made_and_left_empty(tmp_path):
    folder = tmp_path / "build" / "cache"
    assert files.writable_folder(folder) == folder
    assert folder.is_dir() and not list(folder.iterdir())


def test_writable_file_leaves_the_file_whole(tmp_path):
    path = tmp_path / "reports" / "rings.md"
    path.parent.mkdir()
    path.write_text("old report\n")
    assert files.writable_file(path) == path
    assert path.read_text() == "old report\n"
    assert list(path.parent.iterdir()) == [path]


def test_report_path_that_is_a_folder_is_refused(tmp_path):
    with pytest.raises(files.WriteError, match="it is a folder"):
        files.writable_file(tmp_path)


def test_writable_checks_the_run_folders_and_the_cache(tmp_path):
    in_the_way = blocker(tmp_path)
    with pytest.raises(files.WriteError, match=f"{in_the_way / 'build' / 'runs'} can't be written"):
        files.writable(in_the_way)
    with pytest.raises(files.WriteError, match=f"{in_the_way / 'cache'} can't be written"):
        files.writable(tmp_path, cache=in_the_way / "cache")
    files.writable(tmp_path, files=[None])
    assert (tmp_path / "build" / "runs").is_dir() and (tmp_path / "build" / "cache").is_dir()


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_run_folders_of_one_name_are_never_shared(tmp_path):
    first = files.run_folder(tmp_path, "ring-inv_4-tt")
    second = files.run_folder(tmp_path, "ring-inv_4-tt")
    assert first != second
    for folder in (first, second):
        assert folder.parent == tmp_path / "build" / "runs"
        assert folder.name.startswith("ring-inv_4-tt-") and folder.is_dir()


def test_run_folder_under_a_file_is_refused(tmp_path):
    in_the_way = blocker(tmp_path)
    with pytest.raises(files.WriteError, match=f"{in_the_way} is a file, not a folder"):
        files.run_folder(in_the_way, "ring-inv_4-tt")


# ----------------------------------------------------------------------------
# Deck templates
# ----------------------------------------------------------------------------

SUPPLY = "* supply\nvpwr   vpwr  0  dc ${vdd}\n"


def test_good_template_fills_every_placeholder(tmp_path):
    path = tmp_path / "supply.spice"
    path.write_text(SUPPLY + "cload  ${output}  0  ${load}\n")
    text = files.fill_template(path, vdd="1.8", output="y", load="1f")
    assert text == "* supply\nvpwr   vpwr  0  dc 1.8\ncload  y  0  1f\n"


@pytest.mark.parametrize("text, fields, names", [
    (SUPPLY.replace("${vdd}", "${vdx}"), {"vdd": "1.8"}, ["${vdx}"]),
    (SUPPLY, {"vdd": "1.8", "load": "1f"}, ["${load}"]),
    (SUPPLY + "r1     a     0  1k $ inline note\n", {"vdd": "1.8"}, ["line 3"]),
], ids=["misspelt placeholder", "missing placeholder", "stray dollar"])
def test_bad_template_fails_naming_the_template_and_the_name(tmp_path, text, fields, names):
    path = tmp_path / "supply.spice"
    path.write_text(text)
    with pytest.raises(TemplateError) as error:
        files.fill_template(path, **fields)
    assert str(path) in str(error.value)
    for name in names:
        assert name in str(error.value)


def test_missing_template_fails_naming_it(tmp_path):
    path = tmp_path / "decks" / "arc.spice"
    with pytest.raises(TemplateError, match="not found") as error:
        files.fill_template(path, vdd="1.8")
    assert str(path) in str(error.value)


def test_misspelt_placeholder_of_the_arc_deck_fails_naming_it(tmp_path):
    shutil.copytree(ROOT / "decks", tmp_path / "decks")
    deck = tmp_path / "decks" / "arc.spice"

    def build():
        return arcs.build_deck(tmp_path, INV_4, "inv_4.spice", INV_PORTS, '.lib "models.lib" tt', 1.8)

    # The copy builds as it stands, so only the misspelling can fail it
    assert "vpwr   vpwr  0  dc 1.8" in build()

    deck.write_text(deck.read_text().replace("${vdd}", "${vdx}"))
    with pytest.raises(TemplateError) as error:
        build()
    assert str(deck) in str(error.value)
    assert "decks/arc.spice" in str(error.value) and "${vdx}" in str(error.value)
