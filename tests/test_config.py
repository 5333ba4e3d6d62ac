# ----------------------------------------------------------------------------
# test_config.py  Configuration, kit names and option sets
# ----------------------------------------------------------------------------

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from judro import cli
from judro.core import commands as core_commands
from judro.core import config as config_module
from judro.core import kit
from judro.ring import commands as ring_commands
from judro.timing import commands as timing_commands

ROOT = Path(__file__).resolve().parents[1]


def options(text):
    pairs = dict(word.split("=", 1) for word in text.split())
    return {key: (float(value) if key != "method" else value) for key, value in pairs.items()}


def test_signoff_options_equal_the_project_options():
    project = config_module.load(ROOT)
    signoff = tomllib.loads((ROOT / "signoff" / "judro.toml").read_text())
    assert options(signoff["spice"]["options"]) == options(project.option_line())


def signoff_corners(name):
    found = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    if "include" in found:
        included = tomllib.loads((ROOT / found["include"]).read_text())
        found = dict(found, corner=found.get("corner", []) + included["corner"])
    return found, {(c["name"], c["process"], c["vdd"], c["temp"]) for c in found["corner"]}


def library_corners(found):
    return {c["name"] for c in found["corner"] if c.get("lib")}


@pytest.mark.parametrize("library, name", [("sky130_fd_sc_hd", "liberty_all"),
                                           ("sky130_fd_sc_hdll", "liberty_all_hdll")])
def test_signoff_corners_of_every_library_equal_the_project_corners(library, name):
    project = config_module.load(ROOT)
    found, theirs = signoff_corners(name)
    setting = project.liberty
    mine = [project.corner(corner) for corner in setting.corners_of(library)]
    assert {(c.name, c.section, c.vdd, c.temp) for c in mine} == theirs
    assert library_corners(found) == {c.name for c in mine if not setting.corner_left_out(library, c.name)}
    assert all(Path(path).name.startswith(f"judro_{library}__") for c in found["corner"] for path in c.get("lib", []))


@pytest.mark.parametrize("library, name", [("sky130_fd_sc_hd", "judro"), ("sky130_fd_sc_hdll", "judro_hdll")])
def test_signoff_corners_of_ci_are_the_sample_and_the_ring_corners(library, name):
    project = config_module.load(ROOT)
    found, theirs = signoff_corners(name)
    sample = project.liberty.sample_of(library)
    # CI runs the hd ring benches at the ring corners of the drift sample
    rings = ({c.name for c in project.ring_corners()} & set(project.drift.sample[library])
             if library == "sky130_fd_sc_hd" else set())
    wanted = set(sample) | rings
    assert {(c.name, c.section, c.vdd, c.temp) for c in project.corners if c.name in wanted} == theirs
    assert library_corners(found) == set(sample)
    built = {Path(row["built"]).name for row in found["rebuilt"]}
    assert built == {f"{project.liberty.library_name(library, corner)}.lib" for corner in sample}


def copy_config(tmp_path, change=None):
    text = (ROOT / "judro.toml").read_text()
    if change:
        text = change(text)
    (tmp_path / "judro.toml").write_text(text)
    return tmp_path


def test_wrong_kit_name_fails_clearly(tmp_path):
    root = copy_config(tmp_path, lambda text: text.replace('pdk     = "sky130A"', 'pdk     = "nokit"'))
    with pytest.raises(kit.KitError, match="process kit nokit not found"):
        config_module.load(root)


def test_unknown_model_section_fails(tmp_path):
    config = config_module.load(ROOT)
    with pytest.raises(kit.KitError):
        kit.models_line(config, "xx")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(config_module.ConfigError, match="not found"):
        config_module.load(tmp_path)


def test_garbled_configuration_fails(tmp_path):
    root = copy_config(tmp_path, lambda text: text.replace("[ring]", "[ring"))
    with pytest.raises(config_module.ConfigError):
        config_module.load(root)


def test_missing_option_fails(tmp_path):
    root = copy_config(tmp_path, lambda text: text.replace("reltol = 1e-4\n", ""))
    with pytest.raises(config_module.ConfigError, match="reltol"):
        config_module.load(root)


@pytest.mark.parametrize("line, key", [
    ('reltol = "abc"', "reltol"),
    ("reltol = 0", "reltol"),
    ("reltol = -1e-4", "reltol"),
    ("reltol = true", "reltol"),
    ('abstol = "1e-12"', "abstol"),
    ("vntol  = nan", "vntol"),
    ("gmin   = inf", "gmin"),
])
def test_garbled_option_names_its_key(tmp_path, line, key):
    old = {"reltol": "reltol = 1e-4", "abstol": "abstol = 1e-12", "vntol": "vntol  = 1e-6",
           "gmin": "gmin   = 1e-15"}[key]
    root = copy_config(tmp_path, lambda text: text.replace(old, line))
    with pytest.raises(config_module.ConfigError, match=rf"\[spice\]: {key} must be a positive number"):
        config_module.load(root)


def test_unknown_method_fails(tmp_path):
    root = copy_config(tmp_path, lambda text: text.replace('method = "gear"', 'method = "euler"'))
    with pytest.raises(config_module.ConfigError, match="method must be one of gear, trap"):
        config_module.load(root)


def test_option_just_inside_passes(tmp_path):
    root = copy_config(tmp_path, lambda text: text.replace("reltol = 1e-4", "reltol = 1e-300")
                       .replace('method = "gear"', 'method = "trap"')
                       .replace("matrix_reltol    = [1e-3, 1e-4, 1e-5]", "matrix_reltol    = [1e-3, 1e-300]"))
    config = config_module.load(root)
    assert config.spice["reltol"] == 1e-300 and config.spice["method"] == "trap"


def test_garbled_option_fails_the_liberty_command(tmp_path, capsys):
    root = copy_config(tmp_path, lambda text: text.replace("reltol = 1e-4", 'reltol = "abc"'))
    assert cli.main(["--root", str(root), "liberty", "--corner", "tt_025C_1v80"]) == 2
    assert "reltol must be a positive number, not 'abc'" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("reference_load   = 1", "reference_load   = 2", "only the first load is on every cell's grid"),
    ("reference_slew   = 4", "reference_slew   = 9", "reference_slew must be a slew of the Liberty grid"),
    ("reference_slew   = 4", "reference_slew   = 0", "reference_slew must be a slew of the Liberty grid"),
    ("step_per_delay    = 10", "step_per_delay    = 5", "the matrix must hold the signature's own"),
    ("matrix_reltol    = [1e-3, 1e-4, 1e-5]", "matrix_reltol    = [1e-3, 1e-5]", "the matrix must hold"),
    ('matrix_method    = ["trap", "gear"]', 'matrix_method    = ["euler", "gear"]', "method must be one of"),
    ("matrix_steps     = [10, 20]", "matrix_steps     = [10, 10]", "lists a value twice"),
    ("step_study       = [5, 10, 20]", "step_study       = [5, 0]", "positive whole numbers"),
    ("spread_factor    = 3", "spread_factor    = 0", "spread_factor must be a positive number"),
    ("ring_budget      = 4", "ring_budget      = 1", "ring_budget must be a number larger than 1"),
    ("ring_budget      = 4", "ring_budget      = 1.001", None),
    ("ring_budget      = 4", 'ring_budget      = "4"', "ring_budget must be a number larger than 1"),
    ("ring_budget      = 4\n", "", "ring_budget"),
    ('baselines        = "baselines"\n', "", "missing"),
])
def test_garbled_drift_setting_fails(tmp_path, old, new, message):
    def change(text):
        assert old in text
        return text.replace(old, new)
    root = copy_config(tmp_path, change)
    if message is None:
        assert config_module.load(root).drift.ring_budget == 1.001
        return
    with pytest.raises(config_module.ConfigError, match=message):
        config_module.load(root)


def test_odd_stage_count_fails(tmp_path):
    root = copy_config(tmp_path, lambda text: text.replace("like_stages       = 20", "like_stages       = 19"))
    with pytest.raises(config_module.ConfigError, match="even"):
        config_module.load(root)


@pytest.mark.parametrize("text", ["tt:1.8", "tt:fast:25", ""])
def test_garbled_point_fails(text):
    with pytest.raises(config_module.ConfigError):
        ring_commands._point_corner(text)


@pytest.mark.parametrize("section, vdd, temp, name", [
    ("tt", 1.80, 25, "tt_025C_1v80"),
    ("ss", 1.60, -40, "ss_n40C_1v60"),
    ("ff", 1.95, -40, "ff_n40C_1v95"),
    ("tt", 1.80, 150, "tt_150C_1v80"),
    ("tt", 1.875, 100, "tt_100C_1v875"),
    ("tt", 1.30, -7.5, "tt_n7p5C_1v30"),
])
def test_points_are_named_as_corners(section, vdd, temp, name):
    assert config_module.corner_name(section, vdd, temp) == name
    assert ring_commands._point_corner(f"{section}:{vdd}:{temp}").name == name


def test_netlist_that_replaces_nothing_fails(tmp_path):
    config = config_module.load(ROOT)
    garbage = tmp_path / "garbage.spice"
    garbage.write_text("this is not a netlist\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt nokit_cell A Y\n.ends\n")
    for path in (garbage, other, tmp_path / "missing.spice"):
        with pytest.raises(config_module.ConfigError, match="--netlist"):
            core_commands.replacements(config, [path])
    found = core_commands.replacements(config, [ROOT / "netlists/extracted/sky130_fd_sc_hd__inv_4.spice"])
    assert list(found) == ["sky130_fd_sc_hd__inv_4"]


def test_garbage_netlist_fails_the_command(tmp_path, capsys):
    garbage = tmp_path / "garbage.spice"
    garbage.write_text("x\n")
    assert cli.main(["--root", str(ROOT), "rings", "--cell", "inv_4", "--netlist", str(garbage)]) == 2
    assert "replaces" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Liberty settings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ('"sky130_fd_sc_hd__nand4_1/tt_025C_1v80"', '"sky130_fd_sc_hd__nand4_1/tt_025C_1v70"'),
    ('"sky130_fd_sc_hd__nand4_1/tt_025C_1v80"', '"nand4_1/tt_025C_1v80"'),
    ('"sky130_fd_sc_hd__nand4_1/tt_025C_1v80"', '"nokit__nand4_1/tt_025C_1v80"'),
    ('"sky130_fd_sc_hd/ff_n40C_1v95"          = "every cell',
     '"sky130_fd_sc_hd/ff_n40C_1v95"          = " "\n"x" = "every cell'),
    ('[liberty]\n', '[liberty]\nheader            = "sky130_fd_sc_hd__tt_025C_1v80.lib"\n'),
    ("pin_slew_s        = 0.1e-9", "pin_slew_s        = 2e-9"),
    ("step_min_s        = 2e-12", "step_min_s        = 20e-12"),
    ("max_points        = 20", "max_points        = 7"),
    ("between_checks    = 2", "between_checks    = -1"),
    ("between_checks    = 2", "between_checks    = 1.5"),
    ("between_checks    = 2\n", ""),
    ("bound_share       = 0.05", "bound_share       = 0"),
    ("bound_floor_s     = 2e-12", "bound_floor_s     = nan"),
    ("maxcap_start_f    = [5e-15, 50e-15]", "maxcap_start_f    = [50e-15, 5e-15]"),
    ('unshipped         = ["tt_085C_1v80",', 'unshipped         = ["nokit_085C_1v80",'),
    ('unshipped         = ["tt_085C_1v80",', 'unshipped         = ["tt_100C_1v80",'),
    ('unshipped         = ["tt_085C_1v80",', 'unshipped         = ["tt_150C_1v80",'),
    ('unshipped         = ["tt_085C_1v80",', 'unshipped         = "tt_085C_1v80"\nx = ["tt_085C_1v80",'),
    ('unshipped         = ["tt_085C_1v80",', 'corners           = ["tt_025C_1v80"]\nunshipped         = ["tt_085C_1v80",'),
])
def test_garbled_liberty_settings_fail(tmp_path, old, new):
    def change(text):
        assert old in text
        return text.replace(old, new)
    with pytest.raises(config_module.ConfigError, match="liberty"):
        config_module.load(copy_config(tmp_path, change))


SAMPLE = 'sky130_fd_sc_hd   = ["tt_025C_1v80", "ss_n40C_1v60"]\nsky130_fd_sc_hdll = ["tt_025C_1v80"]'


@pytest.mark.parametrize("new, message", [
    ("", r"\[liberty\]: sample takes a list of corner names for sky130_fd_sc_hd\b"),
    ('sky130_fd_sc_hd   = ["tt_025C_1v80"]', r"\[liberty\]: sample takes a list of corner names for sky130_fd_sc_hdll"),
    ('sky130_fd_sc_hd   = []\nsky130_fd_sc_hdll = ["tt_025C_1v80"]',
     r"\[liberty\]: sample takes a list of corner names for sky130_fd_sc_hd\b"),
    ('sky130_fd_sc_hd   = ["tt_025C_1v80", "tt_025C_1v80"]\nsky130_fd_sc_hdll = ["tt_025C_1v80"]',
     r"\[liberty\]: sample names a corner of sky130_fd_sc_hd twice"),
    ('sky130_fd_sc_hd   = ["tt_025C_1v80", "nokit_025C_1v80"]\nsky130_fd_sc_hdll = ["tt_025C_1v80"]',
     r"\[liberty\]: sample corner nokit_025C_1v80 is not a corner of sky130_fd_sc_hd\b"),
    ('sky130_fd_sc_hd   = ["ff_n40C_1v95"]\nsky130_fd_sc_hdll = ["tt_025C_1v80"]',
     r"\[liberty\]: sample corner ff_n40C_1v95 of sky130_fd_sc_hd has no library \(every cell"),
    ('sky130_fd_sc_hd   = "tt_025C_1v80"\nsky130_fd_sc_hdll = ["tt_025C_1v80"]',
     r"\[liberty\]: sample takes a list of corner names for sky130_fd_sc_hd\b"),
    # A corner that only the other library ships
    ('sky130_fd_sc_hd   = ["tt_025C_1v80"]\nsky130_fd_sc_hdll = ["ss_n40C_1v60"]',
     r"\[liberty\]: sample corner ss_n40C_1v60 is not a corner of sky130_fd_sc_hdll"),
    ('sky130_fd_sc_hd   = ["tt_025C_1v80"]\nsky130_fd_sc_hdll = ["tt_025C_1v80"]\nnokit = ["tt_025C_1v80"]',
     r"\[liberty\]: sample names nokit, which is not a \[liberty\] library"),
])
def test_garbled_liberty_sample_fails(tmp_path, new, message):
    # [drift.sample] holds the same lines after [liberty.sample]
    def change(text):
        assert text.index(SAMPLE) < text.index("[drift.sample]")
        return text.replace(SAMPLE, new, 1)
    with pytest.raises(config_module.ConfigError, match=message):
        config_module.load(copy_config(tmp_path, change))


def test_liberty_sample_is_kept_by_library_in_the_order_of_judro_toml():
    setting = config_module.load(ROOT).liberty
    assert setting.sample_of("sky130_fd_sc_hd") == ("tt_025C_1v80", "ss_n40C_1v60")
    assert setting.sample_of("sky130_fd_sc_hdll") == ("tt_025C_1v80",)
    assert setting.sample == ("tt_025C_1v80", "ss_n40C_1v60")
    assert set(setting.sample) < set(setting.corners)


def test_each_library_is_written_at_its_own_shipped_corners_and_the_unshipped_points():
    config = config_module.load(ROOT)
    setting = config.liberty
    hdll = setting.corners_of("sky130_fd_sc_hdll")
    assert hdll == ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95") + setting.unshipped
    assert {c.name for c in config.libraries["sky130_fd_sc_hdll"].shipped} == set(hdll[:3])
    hd = setting.corners_of("sky130_fd_sc_hd")
    assert len(hd) == 16 + len(setting.unshipped) and "ss_n40C_1v60" in hd and "ss_n40C_1v60" not in hdll
    assert setting.corners == hd
    with pytest.raises(config_module.ConfigError, match="nokit is not a \\[liberty\\] library"):
        setting.corners_of("nokit")


def test_left_out_reasons_of_cells_and_corners():
    setting = config_module.load(ROOT).liberty
    assert setting.left_out_reason("sky130_fd_sc_hd__nand4_1", "tt_025C_1v80").startswith("kit median")
    assert setting.left_out_reason("nand4_1", "tt_025C_1v80") is None
    assert setting.left_out_reason("sky130_fd_sc_hd__nand2_1", "tt_025C_1v80") is None
    assert setting.left_out_reason("sky130_fd_sc_hd__nand2_1", "ff_n40C_1v95").startswith("every cell")

    # A whole corner left out holds for its own library alone
    assert setting.corner_left_out("sky130_fd_sc_hd", "ff_100C_1v95").startswith("every cell")
    assert setting.corner_left_out("sky130_fd_sc_hdll", "ff_100C_1v95") is None
    assert setting.left_out_reason("sky130_fd_sc_hdll__inv_4", "ff_100C_1v95") is None
    assert setting.left_out_reason("sky130_fd_sc_hdll__nand4_1", "tt_025C_1v80").startswith("kit median")


@pytest.mark.parametrize("key", [
    '"ff_100C_1v95"',                                   # a corner of no library
    '"nokit/ff_100C_1v95"',                             # an unknown library
    '"sky130_fd_sc_hdll/ss_n40C_1v60"',                 # a corner of the other library
    '"sky130_fd_sc_hdll__inv_4/ss_n40C_1v60"',          # a cell at the other library's corner
    '"sky130_fd_sc_hdll__nokit_1/tt_025C_1v80"',        # a cell not in [[cell]]
    '"sky130_fd_sc_hd__inv_4/sky130_fd_sc_hd/tt_025C_1v80"',
])
def test_garbled_left_out_keys_fail(tmp_path, key):
    def change(text):
        return text.replace("[liberty.left_out]\n", f"[liberty.left_out]\n{key} = \"a reason\"\n")
    with pytest.raises(config_module.ConfigError, match=r"left_out takes"):
        config_module.load(copy_config(tmp_path, change))


def test_left_out_cells_stand_in_the_pending_list():
    config = config_module.load(ROOT)
    setting = config.liberty
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    for key in setting.left_out:
        owner, _, corner = key.rpartition("/")
        library = owner.split("__", 1)[0]
        # signoff refuses a row under which nothing fails, so a corner outside
        # the CI sample is keyed to the full sign-off alone, and each library
        # to its own files.
        end = "" if library == "sky130_fd_sc_hd" else "_" + library.rsplit("_", 1)[-1]
        ci = "judro" + end
        names = [ci, "liberty_all" + end] if corner in setting.sample_of(library) else ["liberty_all" + end]
        for name in names:
            row = f"{name}:liberty:{owner}/{corner}/present" if owner != library else f"unmet:liberty:{corner}"
            assert row in rows, key
    assert not any(row.startswith("*:liberty:") for row in rows)


# ----------------------------------------------------------------------------
# Timed path settings
# ----------------------------------------------------------------------------

def in_paths(old, new):
    """A change made inside [paths] only, since [liberty] holds keys of the
    same names."""
    def change(text):
        head, tail = text.split("\n[paths]\n")
        assert tail.count(old) == 1
        return f"{head}\n[paths]\n{tail.replace(old, new)}"
    return change


@pytest.mark.parametrize("old, new, message", [
    ("bound_pct          = 10", "bound_pct          = -10", r"\[paths\]: bound_pct must be a positive number"),
    ('designs            = ["parity8", "adder4", "adder8", "mult4"]', "designs            = []",
     r"\[paths\]: designs takes the names of designs/NAME\.v"),
    ('corners            = ["tt_025C_1v80",', 'corners            = ["tt_025C_1v70",',
     r"\[paths\]: corner tt_025C_1v70 is not a \[liberty\] corner"),
    ('corners            = ["tt_025C_1v80",', 'corners            = ["ff_n40C_1v95",',
     r"\[paths\]: corner ff_n40C_1v95 has no library \(every cell"),
    ("settle_doublings   = 3", "settle_doublings   = -1",
     r"\[paths\]: settle_doublings must be an integer of 0 or more"),
    ("path_count         = 2000", "path_count         = 0", r"\[paths\]: path_count must be an integer of 1 or more"),
    ("solver_calls       = 3000", "solver_calls       = 2.5",
     r"\[paths\]: solver_calls must be an integer of 1 or more"),
    ("vectors_per_path   = 3", "vectors_per_path   = true",
     r"\[paths\]: vectors_per_path must be an integer of 1 or more"),
    ("vectors_per_path   = 3\n", "", r"\[paths\]: .*vectors_per_path"),
    ('library            = "sky130_fd_sc_hd"', 'library            = "sky130_fd_sc_hdll"',
     r"\[paths\]: corner tt_100C_1v80 is not a \[liberty\] corner of sky130_fd_sc_hdll"),
    ('library            = "sky130_fd_sc_hd"', 'library            = "nokit"', r"\[paths\]: library must name"),
    ('library            = "sky130_fd_sc_hd"\n', "", r"\[paths\]: .*library"),
])
def test_garbled_paths_settings_fail(tmp_path, old, new, message):
    with pytest.raises(config_module.ConfigError, match=message):
        config_module.load(copy_config(tmp_path, in_paths(old, new)))


def test_missing_paths_section_fails(tmp_path):
    root = copy_config(tmp_path, lambda text: text[:text.index("\n[paths]\n")] + "\n")
    with pytest.raises(config_module.ConfigError, match="judro.toml: missing key 'paths'"):
        config_module.load(root)


def paths_specs(suffix, name="judro"):
    signoff = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    found = [spec for spec in signoff["spec"] if spec["figure"].startswith("paths_")
             and spec["figure"].endswith({"error": ".path_error_pct", "sdf": ".sdf_error_pct",
                                          "corners": ".corners_timed"}[suffix])]
    designs = config_module.load(ROOT).paths.designs
    assert {spec["figure"].split(".")[0] for spec in found} == {f"paths_{design}" for design in designs}
    return found


@pytest.mark.parametrize("name", ["judro", "liberty_all"])
def test_paths_bounds_equal_the_signoff_specs(name):
    config = config_module.load(ROOT)
    setting = config.paths
    for spec in paths_specs("error", name):
        assert spec["max"] == setting.bound_pct, spec["name"]
    for spec in paths_specs("sdf", name):
        assert spec["max"] == setting.sdf_bound_pct, spec["name"]
    # Each run times the corners of its own model section, less the pairs
    # listed as untimed
    corners = timing_commands.sample_paths_corners(config) if name == "judro" else setting.corners
    for spec in paths_specs("corners", name):
        design = spec["figure"].split(".")[0].removeprefix("paths_")
        for corner in spec["corners"]:
            section = config.corner(corner).section
            timed = [other for other in corners if config.corner(other).section == section
                     and (design, other) not in setting.untimed]
            assert spec["min"] == len(timed), (spec["name"], corner)


@pytest.mark.parametrize("name", ["tt_025C_1v80", "tt_025C_1v50"], ids=["shipped", "unshipped"])
def test_corner_named_twice_fails(tmp_path, name):
    def twice(text):
        start = text.index(f'[[corner]]\nname    = "{name}"')
        end = text.index("\n\n", start)
        return text[:end] + "\n\n" + text[start:end] + text[end:]
    with pytest.raises(config_module.ConfigError, match=f"\\[\\[corner\\]\\] {name}: listed twice"):
        config_module.load(copy_config(tmp_path, twice))


# ----------------------------------------------------------------------------
# Cell libraries
# ----------------------------------------------------------------------------

def test_each_cell_belongs_to_its_library():
    project = config_module.load(ROOT)
    assert list(project.libraries) == ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]
    hd, hdll = project.libraries.values()
    assert project.library_of("sky130_fd_sc_hd__inv_4") is hd
    assert project.library_of("sky130_fd_sc_hdll__inv_4") is hdll
    assert project.library_of(project.cell("inv_4")) is hd
    assert project.cell_libraries() == {hd: [cell.name for cell in project.cells[:6]],
                                        hdll: [cell.name for cell in project.cells[6:]]}
    assert project.cell_libraries(["sky130_fd_sc_hdll__inv_4", "sky130_fd_sc_hd__nand2_1"]) == {
        hd: ["sky130_fd_sc_hd__nand2_1"], hdll: ["sky130_fd_sc_hdll__inv_4"]}


@pytest.mark.parametrize("name", ["nokit__inv_4", "sky130_fd_sc_hdl__inv_4", "inv_4"])
def test_a_cell_of_no_listed_library_has_none(name):
    with pytest.raises(config_module.ConfigError, match="is not a \\[\\[kit.library\\]\\]"):
        config_module.load(ROOT).library_of(name)


def test_a_library_without_a_cell_adds_no_corner():
    project = config_module.load(ROOT)
    shipped = [corner.name for corner in project.corners if corner.shipped]
    assert shipped == [corner.name for corner in project.libraries["sky130_fd_sc_hd"].shipped]
    assert [corner.name for corner in project.libraries["sky130_fd_sc_hdll"].shipped] == [
        "tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"]


def test_a_short_name_names_the_cell_of_the_reference_library():
    project = config_module.load(ROOT)
    assert project.cell("inv_4").name == "sky130_fd_sc_hd__inv_4"
    assert project.cell("sky130_fd_sc_hdll__inv_4").name == "sky130_fd_sc_hdll__inv_4"
    elsewhere = dataclasses.replace(project, pair=dataclasses.replace(project.pair, cell="sky130_fd_sc_hdll__inv_4"))
    assert elsewhere.cell("nand2_1").name == "sky130_fd_sc_hdll__nand2_1"
    nowhere = dataclasses.replace(project, pair=dataclasses.replace(project.pair, cell="nokit__inv_4"))
    with pytest.raises(config_module.ConfigError, match="inv_4 names sky130_fd_sc_hd__inv_4, sky130_fd_sc_hdll__inv_4"):
        nowhere.cell("inv_4")


def test_a_cell_listed_twice_fails(tmp_path):
    twin = '\n[[cell]]\nname      = "sky130_fd_sc_hdll__inv_4"\nswitching = "A"\nhigh      = []\nlow       = []\n' \
           'role      = "test"\nring      = false\n'

    def change(text):
        marker = "\n# ----------------------------------------------------------------------------\n# Corners\n"
        assert text.count(marker) == 1
        return text.replace(marker, twin + marker)
    with pytest.raises(config_module.ConfigError, match=r"\[\[cell\]\] sky130_fd_sc_hdll__inv_4: listed twice"):
        config_module.load(copy_config(tmp_path, change))


@pytest.mark.parametrize("old, new, message", [
    ('name      = "sky130_fd_sc_hd__o21ai_2"', 'name      = "o21ai_2"',
     r"\[\[cell\]\] o21ai_2: a cell is named in full, as LIBRARY__CELL"),
    ('enable_cell       = "sky130_fd_sc_hd__nand2_1"', 'enable_cell       = "nokit__nand2_1"',
     r"\[ring\] enable_cell: library nokit is not a \[\[kit.library\]\]"),
    ('cell     = "sky130_fd_sc_hd__inv_4"', 'cell     = "sky130_fd_sc_hd__inv_3"',
     r"\[pair\] cell: sky130_fd_sc_hd__inv_3 is not a subcircuit of the cdl"),
    ('pdk     = "sky130A"\n', 'pdk     = "sky130A"\nlibraries = []\n', r"\[kit\]: unknown keys \['libraries'\]"),
    ('liberty   = "nldm"', 'liberty   = "lib"', r"\[\[kit.library\]\] sky130_fd_sc_hdll: liberty lib not found"),
])
def test_garbled_cell_names_and_libraries_fail(tmp_path, old, new, message):
    def change(text):
        assert text.count(old) == 1, old
        return text.replace(old, new)
    with pytest.raises(config_module.ConfigError, match=message):
        config_module.load(copy_config(tmp_path, change))


def test_a_library_named_as_a_string_fails(tmp_path):
    def change(text):
        text = text.replace("\n[[kit.library]]\n", "\n[[moved]]\n")
        return text.replace('pdk     = "sky130A"\n', 'pdk     = "sky130A"\nlibrary = "sky130_fd_sc_hd"\n')
    with pytest.raises(config_module.ConfigError, match=r"\[kit\]: library takes one or more \[\[kit.library\]\]"):
        config_module.load(copy_config(tmp_path, change))


# ----------------------------------------------------------------------------
# Stage libraries
# ----------------------------------------------------------------------------

def test_each_stage_takes_the_cells_of_its_libraries():
    project = config_module.load(ROOT)
    hd = [cell.name for cell in project.cells if cell.name.startswith("sky130_fd_sc_hd__")]
    assert len(hd) == 6 and len(project.cells) == 12
    for stage in ("liberty", "sweep", "drift"):
        assert project.stage_cells(stage) == project.cells


@pytest.mark.parametrize("section", ["[liberty]", "[sweep]", "[drift]"])
@pytest.mark.parametrize("new, message", [
    ('["nokit"]', r"library nokit is not a \[\[kit.library\]\] that holds a \[\[cell\]\]"),
    ('["sky130_fd_sc_hd", "sky130_fd_sc_hd"]', "names a library twice"),
    ('[]', r"libraries takes a list of \[\[kit.library\]\] names"),
    ('"sky130_fd_sc_hd"', r"libraries takes a list of \[\[kit.library\]\] names"),
    (None, "missing key 'libraries'"),
])
def test_garbled_stage_libraries_fail(tmp_path, section, new, message):
    def change(text):
        head, tail = text.split(f"\n{section}\n", 1)
        old = re.search(r"^libraries\s*= .*\n", tail, re.MULTILINE)
        end = tail.find("\n[")
        assert old and (end < 0 or old.start() < end)
        line = "" if new is None else old.group(0).split("=")[0] + f"= {new}\n"
        return f"{head}\n{section}\n{tail[:old.start()]}{line}{tail[old.end():]}"
    with pytest.raises(config_module.ConfigError, match=rf"\{section[:-1]}\]: .*{message}"):
        config_module.load(copy_config(tmp_path, change))


def test_a_twin_is_refused_by_the_stages_that_do_not_list_its_library(tmp_path, capsys):
    def hd_alone(text):
        for section in ("[liberty]", "[drift]"):
            head, tail = text.split(f"\n{section}\n", 1)
            tail = re.sub(r"^libraries\s*= .*$", 'libraries = ["sky130_fd_sc_hd"]', tail, count=1, flags=re.MULTILINE)
            text = f"{head}\n{section}\n{tail}"
        text = re.sub(r"\n\[paths\.sky130_fd_sc_hdll\]\n(?:[^\n]+\n)*", "\n", text)
        return text.replace('sky130_fd_sc_hdll = ["tt_025C_1v80"]\n', "").replace(
            "\n".join(line for line in text.splitlines() if line.startswith('"sky130_fd_sc_hdll__')) + "\n", "")
    root = copy_config(tmp_path, hd_alone)
    for folder in ("netlists", "baselines", "decks"):
        (root / folder).symlink_to(ROOT / folder)
    for command in (["liberty", "--cell", "sky130_fd_sc_hdll__inv_4", "--corner", "tt_025C_1v80"],
                    ["signature", "--cell", "sky130_fd_sc_hdll__inv_4", "--corner", "tt_025C_1v80"]):
        assert cli.main(["--root", str(root)] + command) == 2
        assert "is not a cell of the" in capsys.readouterr().err


def test_a_twin_is_refused_at_a_corner_of_the_other_library(capsys):
    command = ["liberty", "--cell", "sky130_fd_sc_hdll__inv_4", "--corner", "ss_n40C_1v60"]
    assert cli.main(["--root", str(ROOT)] + command) == 2
    assert "ss_n40C_1v60 is not a corner of sky130_fd_sc_hdll" in capsys.readouterr().err


def test_hdll_paths_bench_of_every_corner_holds_the_bounds():
    config = config_module.load(ROOT)
    setting = config.paths
    signoff = tomllib.loads((ROOT / "signoff" / "liberty_all_hdll.toml").read_text())
    specs = {spec["name"]: spec for spec in signoff["spec"] if spec["name"].startswith("paths_")}
    designs = setting.designs_of("sky130_fd_sc_hdll")
    assert set(specs) == {f"paths_hdll_{design}_{suffix}" for design in designs
                          for suffix in ("error", "sdf", "corners")}
    for design in designs:
        assert specs[f"paths_hdll_{design}_error"]["max"] == setting.bound_pct
        assert specs[f"paths_hdll_{design}_sdf"]["max"] == setting.sdf_bound_pct
        assert specs[f"paths_hdll_{design}_corners"]["min"] == len(setting.corners_of("sky130_fd_sc_hdll"))
