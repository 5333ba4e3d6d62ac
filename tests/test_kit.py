# ----------------------------------------------------------------------------
# test_kit.py  Shipped corners read from the kit's libraries
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from judro.core import config as config_module
from judro.core import kit

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = "sky130_fd_sc_hd"

HEADER = """library ("{library}") {{
    technology("cmos");
    delay_model : "table_lookup";
    nom_process : 1.0000000000;
    nom_temperature : {nominal_temp};
    nom_voltage : {nominal_vdd};
    default_operating_conditions : "{corner}";
    operating_conditions ("{corner}") {{
        voltage : {vdd};
        process : 1.0000000000;
        temperature : {temp};
        tree_type : "balanced_tree";
    }}
    cell ("{prefix}__inv_1") {{
        area : 3.75;
    }}
}}
"""


def library_file(folder, corner, vdd, temp, file_name=None, changes=None, **named):
    fields = dict(library=f"{LIBRARY}__{corner}", corner=corner, vdd=vdd, temp=temp, nominal_vdd=vdd,
                  nominal_temp=temp, prefix=LIBRARY)
    fields.update(changes or {}, **named)
    path = folder / (file_name or f"{LIBRARY}__{corner}.lib")
    path.write_text(HEADER.format(**fields))
    return path


@pytest.fixture
def kit_root(tmp_path, monkeypatch):
    """A kit tree whose hd library ships three corners and a noise view."""
    folder = tmp_path / "sky130A" / "libs.ref" / LIBRARY / "lib"
    folder.mkdir(parents=True)
    library_file(folder, "ss_n40C_1v28", "1.2800000000", "-40.000000000")
    library_file(folder, "tt_025C_1v80", "1.8000000000", "25.000000000")
    library_file(folder, "ff_100C_1v95", "1.9500000000", "100.00000000")
    library_file(folder, "ss_n40C_1v28", "1.2800000000", "-40.000000000",
                 file_name=f"{LIBRARY}__ss_n40C_1v28_ccsnoise.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, section, vdd, temp", [
    ("tt_025C_1v80", "tt", 1.80, 25.0),
    ("ss_n40C_1v28", "ss", 1.28, -40.0),
    ("ff_100C_1v95", "ff", 1.95, 100.0),
    ("ss_n40C_1v44", "ss", 1.44, -40.0),
])
def test_corner_names_parsed(name, section, vdd, temp):
    assert kit.parse_corner_name(name) == (section, vdd, temp)


@pytest.mark.parametrize("name", ["tt_25C_1v80", "tt_n040C_1v80", "xx_025C_1v80", "tt_025C_1v8", "tt_025C_1v800",
                                  "tt_025_1v80", "nokit_025C_1v80", ""])
def test_garbled_corner_names_fail(name):
    with pytest.raises(kit.KitError, match="is not a corner name"):
        kit.parse_corner_name(name)


# ----------------------------------------------------------------------------
# File list and headers
# ----------------------------------------------------------------------------

def test_shipped_corners_read_from_the_file_list(kit_root):
    found = kit.shipped_corners("sky130A", LIBRARY)
    assert [(corner.name, corner.section, corner.vdd, corner.temp) for corner in found] == [
        ("tt_025C_1v80", "tt", 1.80, 25.0), ("ss_n40C_1v28", "ss", 1.28, -40.0), ("ff_100C_1v95", "ff", 1.95, 100.0)]
    assert found[1].path == kit_root / f"{LIBRARY}__ss_n40C_1v28.lib"


def test_garbled_file_name_fails(kit_root):
    library_file(kit_root, "tt_25C_1v80", "1.8", "25")
    with pytest.raises(kit.KitError, match="'tt_25C_1v80' is not a corner name"):
        kit.shipped_corners("sky130A", LIBRARY)


@pytest.mark.parametrize("change, message", [
    ({"corner": "tt_025C_1v70"}, r"no operating_conditions \(tt_025C_1v80\)"),
    ({"nominal_vdd": "x"}, "no nom_voltage"),
    ({"nominal_temp": ""}, "no nom_temperature"),
    ({"vdd": "high"}, "no voltage"),
    ({"temp": "-"}, "no temperature"),
    ({"library": "nokit_fd_sc_hd__tt_025C_1v80"}, "is named nokit_fd_sc_hd__tt_025C_1v80"),
])
def test_missing_or_garbled_header_fails(kit_root, change, message):
    library_file(kit_root, "tt_025C_1v80", "1.8000000000", "25.000000000", changes=change)
    with pytest.raises(kit.KitError, match=message):
        kit.shipped_corners("sky130A", LIBRARY)


def test_header_without_library_fails(kit_root):
    (kit_root / f"{LIBRARY}__tt_025C_1v80.lib").write_text("/* empty */\n")
    with pytest.raises(kit.KitError, match="no library name"):
        kit.shipped_corners("sky130A", LIBRARY)


@pytest.mark.parametrize("vdd, nominal, passes", [
    ("1.8000000000", "1.8000000000", True),
    ("1.8000000000", "1.8010000000", False),
    ("1.8010000000", "1.8000000000", False),
    ("1.7990000000", "1.7990000000", False),
])
def test_supply_of_name_header_and_nominal_must_agree(kit_root, vdd, nominal, passes):
    library_file(kit_root, "tt_025C_1v80", vdd, "25.000000000", nominal_vdd=nominal)
    if passes:
        assert kit.shipped_corners("sky130A", LIBRARY)[0].vdd == 1.80
    else:
        with pytest.raises(kit.KitError, match="the name says 1.8 V"):
            kit.shipped_corners("sky130A", LIBRARY)


@pytest.mark.parametrize("temp, nominal", [("25.0010000", "25.000000000"), ("25.000000000", "24.999000000")])
def test_temperature_of_name_header_and_nominal_must_agree(kit_root, temp, nominal):
    library_file(kit_root, "tt_025C_1v80", "1.8000000000", temp, nominal_temp=nominal)
    with pytest.raises(kit.KitError, match="the name says 25 C"):
        kit.shipped_corners("sky130A", LIBRARY)


def test_empty_file_list_fails(kit_root):
    for path in kit_root.iterdir():
        path.unlink()
    with pytest.raises(kit.KitError, match="no library of sky130_fd_sc_hd"):
        kit.shipped_corners("sky130A", LIBRARY)


def test_wrong_kit_fails(kit_root):
    with pytest.raises(kit.KitError, match="process kit nokit not found"):
        kit.shipped_corners("nokit", LIBRARY)


def test_the_kit_on_this_machine_ships_sixteen_corners():
    found = kit.shipped_corners("sky130A", LIBRARY)
    assert len(found) == 16
    assert {corner.section for corner in found} == {"tt", "ss", "ff"}
    assert [corner.name for corner in found][:2] == ["tt_025C_1v80", "tt_100C_1v80"]


# ----------------------------------------------------------------------------
# Corners of judro.toml
# ----------------------------------------------------------------------------

def copy_config(tmp_path, old, new):
    text = (ROOT / "judro.toml").read_text()
    assert old in text
    (tmp_path / "judro.toml").write_text(text.replace(old, new, 1))
    return tmp_path


def test_every_shipped_corner_is_a_liberty_corner():
    config = config_module.load(ROOT)
    shipped = [corner.name for corner in kit.shipped_corners(config.pdk, config.library)]
    assert list(config.liberty.corners[:len(shipped)]) == shipped
    assert config.liberty.corners[len(shipped):] == config.liberty.unshipped
    for name in shipped:
        corner = config.corner(name)
        assert corner.shipped and (corner.section, corner.vdd, corner.temp) == kit.parse_corner_name(name)
    assert [corner.name for corner in config.ring_corners()] == ["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"]


@pytest.mark.parametrize("old, new, message", [
    ('name    = "ss_n40C_1v60"\n', 'name    = "ss_n40C_1v60"\nvdd     = 1.60\n', "vdd come from its library"),
    ('name    = "ss_n40C_1v60"\n', 'name    = "ss_n40C_1v60"\nsection = "ss"\ntemp    = -40\n',
     "section, temp come from its library"),
    ('name    = "ss_n40C_1v60"\n', 'name    = "ss_n40C_1v60"\nring    = "yes"\n', "ring must be true or false"),
    ('name    = "ss_n40C_1v60"\n', 'name    = "ss_n40C_1v60"\nvoltage = 1.6\n', "unknown keys"),
    ('name    = "ss_n40C_1v60"\n', 'name    = "tt_025C_1v80"\n', "listed twice"),
    ('name    = "tt_085C_1v80"', 'name    = "tt_086C_1v80"', "named tt_085C_1v80"),
    ('name    = "tt_085C_1v80"\nsection = "tt"', 'name    = "nokit_085C_1v80"\nsection = "nokit"',
     "unknown model section 'nokit'"),
    ('vdd     = 1.50', 'vdd     = "high"', "vdd and temp must be numbers"),
])
def test_garbled_corner_entries_fail(tmp_path, old, new, message):
    with pytest.raises(config_module.ConfigError, match=message):
        config_module.load(copy_config(tmp_path, old, new))
