# ----------------------------------------------------------------------------
# test_inputs.py  Replacement netlists and unreadable input files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from judro import cli
from judro.core import commands as core_commands
from judro.core import config as config_module
from judro.core import kit, runner, session
from judro.core.text import read_text
from judro.drift import repeatability, signature

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
HD     = ROOT / "netlists" / "extracted" / "sky130_fd_sc_hd__nand2_1.spice"
HDLL   = ROOT / "netlists" / "extracted" / "sky130_fd_sc_hdll__nand2_1.spice"
NAND2  = "sky130_fd_sc_hd__nand2_1"
TWIN   = "sky130_fd_sc_hdll__nand2_1"
CORNER = ["--corner", "tt_025C_1v80"]


class Started(Exception):
    pass


@pytest.fixture
def no_run(monkeypatch):
    """Refuses every worker pool and every ngspice session."""
    def refuse(*_, **__):
        raise AssertionError("a run was started")

    monkeypatch.setattr(runner, "run_tasks", refuse)
    monkeypatch.setattr(session, "_shared_class", refuse)


@pytest.fixture
def tasks_seen(monkeypatch):
    """The tasks of the first worker pool, which is stopped before it starts."""
    seen = []

    def capture(tasks, *_, **__):
        seen.extend(tasks)
        raise Started

    monkeypatch.setattr(runner, "run_tasks", capture)
    return seen


def binary(tmp_path, name):
    path = tmp_path / name
    path.write_bytes(bytes(range(256)) * 4)
    return path


def judro(*arguments):
    return cli.main(["--root", str(ROOT)] + [str(word) for word in arguments])


# ----------------------------------------------------------------------------
# Replacement netlists
# ----------------------------------------------------------------------------

def test_twin_netlist_refused_by_a_run_of_the_hd_cell(no_run, capsys):
    assert judro("rings", "--cell", "nand2_1", "--no-pair", *CORNER, "--netlist", HDLL) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"judro: --netlist {HDLL}: replaces no cell of the run")
    assert f"holds the subcircuits {TWIN}, and the run measures {NAND2}\n" in error


def test_twin_netlist_refused_by_a_drift_run_of_the_hd_library(no_run, capsys):
    assert judro("drift", *CORNER, "--library", "sky130_fd_sc_hd", "--netlist", HDLL) == 2
    error = capsys.readouterr().err
    assert f"--netlist {HDLL}: replaces no cell of the run; it holds the subcircuits {TWIN}" in error
    assert "the run measures sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_1," in error
    assert "Traceback" not in error


def test_twin_netlist_taken_by_a_ring_of_the_twin(tasks_seen):
    with pytest.raises(Started):
        judro("rings", "--cell", TWIN, "--no-pair", *CORNER, "--netlist", HDLL)
    assert [task[1][1] for task in tasks_seen] == [TWIN]
    assert tasks_seen[0][1][4] == {TWIN: str(HDLL)}


def test_twin_netlist_taken_by_a_drift_run_of_the_hdll_library(tasks_seen, tmp_path):
    with pytest.raises(Started):
        judro("drift", *CORNER, "--library", "sky130_fd_sc_hdll", "--netlist", HDLL, "--out", tmp_path)
    arcs = {task[1][1]: task[2]["netlist"] for task in tasks_seen if "netlist" in task[2]}
    assert arcs[TWIN] == str(HDLL)
    assert [cell for cell, netlist in arcs.items() if netlist] == [TWIN]


def test_file_of_both_libraries_replaces_the_measured_cell_alone():
    config = config_module.load(ROOT)
    both = CASES / "netlist_two_libraries.spice"
    assert core_commands.replacements(config, [both], [NAND2]) == {NAND2: str(both)}
    assert core_commands.replacements(config, [both], [TWIN]) == {TWIN: str(both)}


def test_two_files_for_one_cell_refused(tmp_path):
    config = config_module.load(ROOT)
    copy = tmp_path / "nand2_1.spice"
    copy.write_text(HD.read_text())
    with pytest.raises(config_module.ConfigError, match=f"--netlist {HD} and --netlist {copy} both replace {NAND2}"):
        core_commands.replacements(config, [HD, copy], [NAND2])
    assert core_commands.replacements(config, [HD, HD], [NAND2]) == {NAND2: str(HD)}


# ----------------------------------------------------------------------------
# Unreadable files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", [
    ["rings", "--cell", "nand2_1", "--no-pair", *CORNER, "--netlist"],
    ["drift", *CORNER, "--netlist"],
    ["drift", *CORNER, "--models"],
], ids=["rings netlist", "drift netlist", "drift models"])
def test_binary_file_refused(no_run, capsys, tmp_path, command):
    path = binary(tmp_path, "random.spice")
    assert judro(*command, path) == 2
    error = capsys.readouterr().err
    assert f"{path} is not a text file: a NUL byte at offset 0" in error
    assert "Traceback" not in error


@pytest.mark.parametrize("command, path, reason", [
    (["rings", "--cell", "nand2_1", "--no-pair", *CORNER, "--netlist"], CASES / "netlist_empty.spice",
     "holds no .subckt line (the file is empty)"),
    (["drift", *CORNER, "--netlist"], CASES / "netlist_empty.spice", "holds no .subckt line (the file is empty)"),
    (["drift", *CORNER, "--models"], CASES / "models_empty.spice",
     "holds no .lib section, so no model (the file is empty)"),
    (["drift", *CORNER, "--models"], CASES / "models_stub.spice", "holds no .lib section, so no model\n"),
    (["drift", *CORNER, "--models"], CASES / "models_empty_section.spice", "is empty, so it holds no model"),
    (["drift", *CORNER, "--models"], CASES / "models_open_section.spice", "is not closed by .endl"),
], ids=["rings empty netlist", "drift empty netlist", "empty models", "models without section",
        "empty section", "open section"])
def test_file_of_the_wrong_kind_refused(no_run, capsys, command, path, reason):
    assert judro(*command, path) == 2
    error = capsys.readouterr().err
    assert str(path) in error and reason in error
    assert "Traceback" not in error


def test_models_without_the_section_name_those_it_holds(no_run, capsys):
    assert judro("drift", *CORNER, "--section", "ss", "--models", CASES / "models_empty_section.spice") == 2
    assert f"section ss not found in {CASES / 'models_empty_section.spice'}, which holds tt" in capsys.readouterr().err


def test_kit_models_pass_every_section():
    path = kit.model_file("sky130A", "libs.tech/combined/sky130.lib.spice")
    for section in kit.SECTIONS:
        kit.check_section(path, section)


def test_text_that_is_not_utf8_named_by_offset(tmp_path):
    path = tmp_path / "latin.spice"
    path.write_bytes(b"* caf\xe9\n")
    with pytest.raises(ValueError, match=rf"netlist {path} is not a text file: byte 0xe9 at offset 5 is not UTF-8"):
        read_text(path, "netlist", ValueError)
    path.write_bytes(b"* one\r\n* two\r")
    assert read_text(path, "netlist", ValueError) == "* one\n* two\n"


def test_binary_configuration_refused(capsys, tmp_path):
    binary(tmp_path, "judro.toml")
    assert cli.main(["--root", str(tmp_path), "corners"]) == 2
    assert f"judro: configuration {tmp_path / 'judro.toml'} is not a text file" in capsys.readouterr().err


def test_binary_baseline_and_limits_refused(tmp_path):
    config = config_module.load(ROOT)
    path = binary(tmp_path, "tt_025C_1v80.csv")
    with pytest.raises(signature.SignatureError, match="signature file .* is not a text file"):
        signature.read_csv(path, config.corner("tt_025C_1v80"), config)
    path = binary(tmp_path, "limits.toml")
    with pytest.raises(signature.SignatureError, match="limits file .* is not a text file"):
        repeatability.read_limits(path, config)


def test_folder_given_as_a_file_refused(tmp_path):
    with pytest.raises(ValueError, match=f"netlist {tmp_path} can't be read: Is a directory"):
        read_text(tmp_path, "netlist", ValueError)


def test_binary_template_and_enable_gate_refused(tmp_path):
    from judro.core.deck import BenchError
    from judro.core.files import TemplateError, fill_template
    from judro.ring.rings import frozen_body

    path = binary(tmp_path, "deck.spice")
    with pytest.raises(TemplateError, match=f"deck template {path} is not a text file"):
        fill_template(path)
    with pytest.raises(BenchError, match=f"frozen enable gate {path} is not a text file"):
        frozen_body(path, NAND2)


# ----------------------------------------------------------------------------
# Files that signoff and earlier runs hand over
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_binary_signoff_file_refused_by_a_bench(no_run, capsys, monkeypatch, tmp_path, variable):
    files = {"SIGNOFF_HEADER": CASES / "models_stub.spice", "SIGNOFF_NETLIST": HD}
    files[variable] = binary(tmp_path, "random.spice")
    for name, path in files.items():
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert judro("bench", "--cell", NAND2) == 2
    error = capsys.readouterr().err
    assert f"{variable} {files[variable]} is not a text file" in error and "Traceback" not in error


def test_binary_reference_table_refused_by_name(tmp_path):
    from judro.liberty import histograms

    path = binary(tmp_path, "reference.tt_025C_1v80.csv")
    with pytest.raises(histograms.HistogramError, match=f"reference table {path} is not a text file"):
        histograms.read_reference(tmp_path)


def test_binary_library_refused_by_name(tmp_path):
    from judro.liberty.tables import Tables, TablesError
    from judro.timing import sdf

    path = binary(tmp_path, "judro.lib")
    with pytest.raises(TablesError, match=f"library {path} is not a text file"):
        Tables(path)
    path = binary(tmp_path, "design.sdf")
    with pytest.raises(sdf.SdfError, match=f"SDF file {path} is not a text file"):
        sdf.read_iopaths(path)
