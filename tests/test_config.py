# ----------------------------------------------------------------------------
# test_config.py  Configuration, kit names and option sets
# ----------------------------------------------------------------------------

import shutil
import tomllib
from pathlib import Path

import pytest

from judro import config as config_module
from judro import kit, runner

ROOT = Path(__file__).resolve().parents[1]


def options(text):
    pairs = dict(word.split("=", 1) for word in text.split())
    return {key: (float(value) if key != "method" else value) for key, value in pairs.items()}


def test_signoff_options_equal_the_project_options():
    project = config_module.load(ROOT)
    signoff = tomllib.loads((ROOT / "signoff" / "judro.toml").read_text())
    assert options(signoff["spice"]["options"]) == options(project.option_line())


def test_signoff_corners_equal_the_project_corners():
    project = config_module.load(ROOT)
    signoff = tomllib.loads((ROOT / "signoff" / "judro.toml").read_text())
    ours = {(c.name, c.section, c.vdd, c.temp) for c in project.corners}
    theirs = {(c["name"], c["process"], c["vdd"], c["temp"]) for c in signoff["corner"]}
    assert ours == theirs


def copy_config(tmp_path, change=None):
    text = (ROOT / "judro.toml").read_text()
    if change:
        text = change(text)
    (tmp_path / "judro.toml").write_text(text)
    return tmp_path


def test_wrong_kit_name_fails_clearly(tmp_path):
    root = copy_config(tmp_path, lambda text: text.replace('pdk     = "sky130A"', 'pdk     = "nokit"'))
    config = config_module.load(root)
    with pytest.raises(kit.KitError, match="process kit nokit not found"):
        runner.models_line(config, "tt")


def test_unknown_model_section_fails(tmp_path):
    config = config_module.load(ROOT)
    with pytest.raises(kit.KitError):
        runner.models_line(config, "xx")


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


def test_odd_stage_count_fails(tmp_path):
    root = copy_config(tmp_path, lambda text: text.replace("like_stages       = 20", "like_stages       = 19"))
    with pytest.raises(config_module.ConfigError, match="even"):
        config_module.load(root)


@pytest.mark.parametrize("text", ["tt:1.8", "tt:fast:25", ""])
def test_garbled_point_fails(text):
    from judro import cli
    with pytest.raises(config_module.ConfigError):
        cli._point_corner(text)
