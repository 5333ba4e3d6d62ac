# ----------------------------------------------------------------------------
# test_points.py  Points checked on reading, and supplies above the kit's
# ----------------------------------------------------------------------------

import io
import math
from dataclasses import replace
from pathlib import Path

import pytest

from judro import cli
from judro.core import config as config_module
from judro.core import kit, runner, session
from judro.core.config import Corner
from judro.liberty import libreport
from judro.liberty import writer as liberty
from judro.ring import commands as ring_commands
from judro.ring import report, sweep

import test_sweep

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HD    = "sky130_fd_sc_hd"
HDLL  = "sky130_fd_sc_hdll"
ABOVE = "extrapolated, above the kit's highest shipped supply of 1.95 V"


@pytest.fixture(autouse=True)
def no_model_load(monkeypatch):
    """Every check here must stop a command before a worker starts or a
    model is loaded."""
    def reached(*arguments, **keywords):
        pytest.fail("a model load was reached")
    monkeypatch.setattr(runner, "run_tasks", reached)
    monkeypatch.setattr(session, "_shared_class", reached)


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


def edited(tmp_path, old, new):
    text = (ROOT / "judro.toml").read_text()
    assert old in text
    (tmp_path / "judro.toml").write_text(text.replace(old, new, 1))
    return tmp_path


# ----------------------------------------------------------------------------
# Limits of a point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, temp, message", [
    (1e-9, 25.0, None),
    (0.0, 25.0, "supply 0 V must be a finite number above 0 V"),
    (-1e-9, 25.0, "supply -1e-09 V must be"),
    (1.8, -273.15, None),
    (1.8, -273.16, r"temperature -273.16 C must be finite and not below absolute zero \(-273.15 C\)"),
    (math.nan, 25.0, "supply nan V"),
    (math.inf, 25.0, "supply inf V"),
    (-math.inf, 25.0, "supply -inf V"),
    (1.8, math.nan, "temperature nan C"),
    (1.8, math.inf, "temperature inf C"),
    (1.8, -math.inf, "temperature -inf C"),
    (True, 25.0, "the supply must be a number, not True"),
    (1.8, "25", "the temperature must be a number, not '25'"),
])
def test_point_just_past_each_limit(vdd, temp, message):
    if message is None:
        config_module.check_point(vdd, temp, "here")
        return
    with pytest.raises(config_module.ConfigError, match=f"^here: {message}"):
        config_module.check_point(vdd, temp, "here")


# ----------------------------------------------------------------------------
# --point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("tt:0:25", "supply 0 V must be a finite number above 0 V"),
    ("tt:-1e-9:25", "supply -1e-09 V"),
    ("tt:-1.8:25", "supply -1.8 V"),
    ("tt:nan:25", "supply nan V"),
    ("tt:inf:25", "supply inf V"),
    ("tt:1.8:-300", "temperature -300 C must be finite and not below absolute zero"),
    ("tt:1.8:-273.16", "temperature -273.16 C"),
    ("tt:1.8:nan", "temperature nan C"),
    ("tt:1.8:inf", "temperature inf C"),
    ("nokit:1.8:25", "unknown model section 'nokit'"),
])
def test_bad_point_is_refused_before_any_model_load(capsys, text, message):
    assert cli.main(["--root", str(ROOT), "rings", "--cell", "inv_4", "--no-pair", "--point", text]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"judro: --point {text}: ") and message in error


@pytest.mark.parametrize("text", ["tt:1e-9:25", "tt:1.8:-273.15"])
def test_point_just_inside_the_limits_reaches_the_run(monkeypatch, text):
    class Reached(Exception):
        pass

    def reached(*arguments, **keywords):
        raise Reached
    monkeypatch.setattr(runner, "run_tasks", reached)
    with pytest.raises(Reached):
        cli.main(["--root", str(ROOT), "rings", "--cell", "inv_4", "--no-pair", "--point", text])


@pytest.mark.parametrize("vdd, temp", [("0", "25"), ("1.8", "-300"), ("nan", "25"), ("high", "25")])
def test_bad_signoff_point_is_refused(monkeypatch, capsys, vdd, temp):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    assert cli.main(["--root", str(ROOT), "bench", "--cell", "inv_4"]) == 2
    assert f"judro: SIGNOFF_VDD={vdd}, SIGNOFF_TEMP={temp}: " in capsys.readouterr().err


# ----------------------------------------------------------------------------
# judro.toml
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("vdd     = 1.50", "vdd     = 0.0", r"\[\[corner\]\] tt_025C_1v50: supply 0 V must be a finite number above 0 V"),
    ("vdd     = 1.50", "vdd     = -1.8", r"\[\[corner\]\] tt_025C_1v50: supply -1.8 V"),
    ("vdd     = 1.50", "vdd     = nan", r"\[\[corner\]\] tt_025C_1v50: supply nan V"),
    ("vdd     = 1.50", "vdd     = inf", r"\[\[corner\]\] tt_025C_1v50: supply inf V"),
    ("vdd     = 1.50", "vdd     = true", r"\[\[corner\]\] tt_025C_1v50: vdd and temp must be numbers"),
    ("temp    = 25\nring    = false\n\n[[corner]]\nname    = \"tt_n40C_1v20\"",
     "temp    = -300\nring    = false\n\n[[corner]]\nname    = \"tt_n40C_1v20\"",
     r"\[\[corner\]\] tt_025C_1v50: temperature -300 C must be finite and not below absolute zero"),
    ("supplies     = [1.00, 1.05", "supplies     = [0.00, 1.05",
     r"\[sweep.full\] supplies: supply 0 V must be"),
    ("extrapolated = [150]", "extrapolated = [-300]", r"\[sweep.full\] extrapolated: temperature -300 C"),
])
def test_bad_corner_or_grid_is_refused_by_judro_corners(tmp_path, capsys, old, new, message):
    assert cli.main(["--root", str(edited(tmp_path, old, new)), "corners"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("judro: ")
    with pytest.raises(config_module.ConfigError, match=message):
        config_module.load(tmp_path)


@pytest.mark.parametrize("point, message", [("[-0.1, -7.5]", "supply -0.1 V"), ("[1.30, -280]", "temperature -280 C")])
def test_held_out_point_past_a_limit_is_refused(tmp_path, point, message):
    root = edited(tmp_path, "held_out     = [[1.30, -7.5]", f"held_out     = [{point}")
    with pytest.raises(config_module.ConfigError, match=rf"\[sweep.sample\] held_out: {message}"):
        config_module.load(root)


# ----------------------------------------------------------------------------
# A kit with a corner of its own
# ----------------------------------------------------------------------------

@pytest.fixture
def kit_with(tmp_path, monkeypatch):
    """The kit on this machine linked into tmp_path, with one header of
    tests/cases added to the hd library's corners."""
    def build(corner):
        real = kit.pdk_root()
        folder = f"sky130A/libs.ref/{HD}"
        library = tmp_path / "pdk" / folder
        library.mkdir(parents=True)
        for path in (real / folder).iterdir():
            if path.name != "lib":
                (library / path.name).symlink_to(path)
        (library / "lib").mkdir()
        for path in (real / folder / "lib").iterdir():
            (library / "lib" / path.name).symlink_to(path)
        (library / "lib" / f"{HD}__{corner}.lib").symlink_to(CASES / f"kit_header_{corner}.lib")
        (tmp_path / "pdk" / "sky130A" / "libs.tech").symlink_to(real / "sky130A" / "libs.tech")
        (tmp_path / "pdk" / HDLL).symlink_to(real / HDLL)
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
        (tmp_path / "judro.toml").write_text((ROOT / "judro.toml").read_text())
        return config_module.load(tmp_path)
    return build


def test_shipped_corner_of_zero_supply_is_refused(kit_with):
    with pytest.raises(config_module.ConfigError,
                       match=rf"{HD}__tt_025C_0v00.lib: corner tt_025C_0v00: supply 0 V must be"):
        kit_with("tt_025C_0v00")


# ----------------------------------------------------------------------------
# Supplies above the kit's highest shipped one
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("library", [HD, HDLL])
@pytest.mark.parametrize("vdd, flagged", [(1.95, False), (1.951, True)])
def test_supply_just_past_the_highest_shipped_one_is_flagged(config, library, vdd, flagged):
    assert config.highest_supply(library) == 1.95
    assert config.flag(25.0, vdd, library) == (ABOVE if flagged else "")
    assert config.flag(25.0, vdd) == (ABOVE if flagged else "")


def test_temperature_and_supply_flagged_together(config):
    assert config.flag(150.0, 1.951, HD) == ("extrapolated, outside the models' -40 C to 125 C and above the "
                                            "kit's highest shipped supply of 1.95 V")
    assert config.flag(150.0) == config.flag(150.0, 1.95) == "extrapolated, outside the models' -40 C to 125 C"


@pytest.mark.parametrize("vdd, words", [
    (1.95, {HD: "", HDLL: "", None: ""}),
    (1.951, {HD: "", HDLL: ABOVE, None: "extrapolated, above the kit's highest shipped supply of 1.95 V for "
                                        f"{HDLL}"}),
    (2.05, {HD: "", HDLL: ABOVE, None: f"extrapolated, above the kit's highest shipped supply of 1.95 V for {HDLL}"}),
    (2.051, {HD: "extrapolated, above the kit's highest shipped supply of 2.05 V", HDLL: ABOVE,
             None: f"extrapolated, above the kit's highest shipped supply of 2.05 V for {HD} and 1.95 V for {HDLL}"}),
])
def test_libraries_of_different_highest_supplies_flag_their_own(kit_with, vdd, words):
    config = kit_with("ff_n40C_2v05")
    assert (config.highest_supply(HD), config.highest_supply(HDLL)) == (2.05, 1.95)
    for library, wanted in words.items():
        assert config.flag(25.0, vdd, library) == wanted


@pytest.mark.parametrize("text, flagged", [("tt:1.95:25", False), ("tt:1.951:25", True)])
def test_rings_table_flags_a_point_above_the_shipped_supplies(config, text, flagged):
    corner = ring_commands._point_corner(text)
    results = [{"cell": f"{library}__inv_4", "vdd": corner.vdd, "temp": corner.temp, "failed": "BenchError: x"}
               for library in (HD, HDLL)]
    rows = report.rings_table([corner], {corner.name: results}, config.flag, HD).splitlines()[2:]
    assert len(rows) == 2
    assert all((f"| {corner.name} ({ABOVE}) |" in row) is flagged for row in rows)


@pytest.mark.parametrize("vdd, temp, comment", [
    (1.95, 25.0, None),
    (1.951, 25.0, f"1.951 V is {ABOVE}"),
    (1.951, 150.0, "150 C and 1.951 V are extrapolated, outside the models' -40 C to 125 C and above the kit's "
                   "highest shipped supply of 1.95 V"),
])
def test_library_above_the_shipped_supplies_says_so(config, vdd, temp, comment):
    header = liberty.read_header(config.libraries[HD].header.path)
    corner = Corner(config_module.corner_name("tt", vdd, temp), "tt", vdd, temp)
    text = liberty.library_text([], corner, "judro_test", header, config.liberty, "test_points.py",
                                config.extrapolation(temp, vdd, HD))
    found = liberty.parse(text).one("library").attributes.get("comment")
    assert found == comment
    assert ("extrapolated" in text.splitlines()[1]) is (comment is not None)
    heading = libreport.liberty_table(corner, [], "x.lib", config.flag(temp, vdd, HD)).splitlines()[0]
    assert ("above the kit's highest shipped supply of 1.95 V" in heading) is (vdd > 1.95)


def test_corners_table_flags_an_unshipped_point_above_the_shipped_supplies(tmp_path, capsys):
    new = ('[[corner]]\nname    = "tt_025C_1v951"\nsection = "tt"\nvdd     = 1.951\ntemp    = 25\nring    = false\n\n'
           '[[corner]]\nname    = "tt_150C_1v80"')
    root = edited(tmp_path, '[[corner]]\nname    = "tt_150C_1v80"', new)
    (root / "judro.toml").write_text((root / "judro.toml").read_text().replace(
        '"tt_150C_1v80"]', '"tt_150C_1v80", "tt_025C_1v951"]', 1))
    cli.main(["--root", str(root), "corners"])
    rows = capsys.readouterr().out.splitlines()
    for library in (HD, HDLL):
        assert f"| {library} | tt_025C_1v951 | tt | 1.951 ({ABOVE}) | 25 | no | no | written | no |" in rows
        assert f"| {library} | tt_025C_1v80 | tt | 1.80 | 25 | yes | yes | written | yes |" in rows
    assert not any("1.95 (extrapolated" in row for row in rows)


def test_tracking_report_flags_rows_above_the_shipped_supplies(config):
    grid = config.sweep.sample
    found = test_sweep.synthetic_sweep(config, grid)
    text = report.tracking_report(config, grid, found, sweep.analyse(config, grid, found), test_sweep.COUNTS,
                                  "judro sweep --sample")
    assert "| 1.95 V |" in text and "V (extrapolated)" not in text and "Every row at a supply" not in text

    grid = replace(grid, supplies=grid.supplies + (2.0,), fit_supplies=grid.fit_supplies + (2.0,))
    found = test_sweep.synthetic_sweep(config, grid)
    text = report.tracking_report(config, grid, found, sweep.analyse(config, grid, found), test_sweep.COUNTS,
                                  "judro sweep --sample")
    assert "| 2.00 V (extrapolated) |" in text and "| 1.95 V |" in text
    assert "Every row at a supply above the kit's highest shipped supply of 1.95 V is marked extrapolated" in text


def test_progress_line_flags_a_supply_above_the_shipped_ones(config):
    stream = io.StringIO()
    progress = sweep.Progress(config, 3, stream)
    progress({"cell": f"{HDLL}__inv_4", "section": "tt", "vdd": 1.951, "temp": 25.0, "cached": False})
    progress({"charge": True, "cell": config.pair.model, "section": "tt", "vdd": 2.0, "temp": 150.0})
    progress({"cell": f"{HD}__inv_4", "section": "tt", "vdd": 1.95, "temp": 25.0, "cached": True})
    first, second, third = stream.getvalue().splitlines()
    assert f"1.951 V 25 C ({ABOVE}) run" in first
    assert "150 C (extrapolated, outside the models' -40 C to 125 C and above the kit's highest shipped supply " \
           "of 1.95 V) run" in second
    assert "extrapolated" not in third
