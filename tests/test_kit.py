# ----------------------------------------------------------------------------
# test_kit.py  Cell libraries and shipped corners read from the kit
# ----------------------------------------------------------------------------

import gzip
import re
import tomllib
from pathlib import Path

import pytest

from judro.core import config as config_module
from judro.core import kit

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = "sky130_fd_sc_hd"
FOLDER  = f"sky130A/libs.ref/{LIBRARY}"
HDLL    = "sky130_fd_sc_hdll"
HDLL_TT = f"{HDLL}/nldm/{HDLL}__tt_025C_1v80.lib.gz"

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

# Lines of HEADER up to the closing brace of operating_conditions
HEADER_USED = 13

CORNERS = (
    ("ss_n40C_1v28", "1.2800000000", "-40.000000000"),
    ("tt_025C_1v80", "1.8000000000", "25.000000000"),
    ("ff_100C_1v95", "1.9500000000", "100.00000000"),
)


def library_file(folder, corner, vdd, temp, file_name=None, changes=None, library_name=LIBRARY, padding=0,
                 zipped=False, **named):
    fields = dict(library=f"{library_name}__{corner}", corner=corner, vdd=vdd, temp=temp, nominal_vdd=vdd,
                  nominal_temp=temp, prefix=library_name)
    fields.update(changes or {}, **named)
    suffix = ".lib.gz" if zipped else ".lib"
    path = folder / (file_name or f"{library_name}__{corner}{suffix}")
    text = "/* padding */\n" * padding + HEADER.format(**fields)
    if zipped:
        with gzip.open(path, "wt") as handle:
            handle.write(text)
    else:
        path.write_text(text)
    return path


def subcircuits(names):
    return "".join(f".SUBCKT {name} A VGND VNB VPB VPWR Y\n.ENDS\n" for name in names)


def build_library(root, name, folder):
    """A library tree as the kit lays one out, shipping CORNERS."""
    base = root / folder
    files = ((f"gds/{name}.gds", "gds\n"), (f"cdl/{name}.cdl", subcircuits([f"{name}__inv_1"])),
             (f"verilog/{name}.v", "module\n"), (f"spice/{name}.spice", subcircuits([f"{name}__inv_1"])),
             (f"mag/{name}__inv_1.mag", "magic\n"))
    for relative, text in files:
        path = base / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    liberty = base / "lib"
    liberty.mkdir()
    for corner, vdd, temp in CORNERS:
        library_file(liberty, corner, vdd, temp, library_name=name)
    return liberty


def library_entry(name=LIBRARY, folder=FOLDER, without=(), **changes):
    entry = {"name": name, "folder": folder, "gds": f"gds/{name}.gds", "cdl": f"cdl/{name}.cdl",
             "verilog": f"verilog/{name}.v", "liberty": "lib", "header": "tt_025C_1v80", **changes}
    return {key: value for key, value in entry.items() if key not in without}


def project_entry(name):
    """A [[kit.library]] entry as judro.toml writes it."""
    raw = tomllib.loads((ROOT / "judro.toml").read_text())
    found = [entry for entry in raw["kit"]["library"] if entry["name"] == name]
    assert len(found) == 1
    return found[0]


@pytest.fixture
def kit_root(tmp_path, monkeypatch):
    """A kit tree whose hd library ships three corners and a noise view."""
    folder = build_library(tmp_path, LIBRARY, FOLDER)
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
    found = kit.shipped_corners(kit_root, LIBRARY)
    assert isinstance(found, tuple)
    assert [(corner.name, corner.section, corner.vdd, corner.temp) for corner in found] == [
        ("tt_025C_1v80", "tt", 1.80, 25.0), ("ss_n40C_1v28", "ss", 1.28, -40.0), ("ff_100C_1v95", "ff", 1.95, 100.0)]
    assert found[1].path == kit_root / f"{LIBRARY}__ss_n40C_1v28.lib"


def test_corners_ordered_by_section_temperature_and_supply(kit_root):
    # File names sort some pairs the same way as the result and others the
    # opposite way (ff_100C before ff_n40C, fs before sf, ss_025C before
    # ss_n40C), so the order cannot come from the file list alone.
    for corner, vdd, temp in (("ff_n40C_1v95", "1.95", "-40"), ("sf_025C_1v80", "1.80", "25"),
                              ("fs_025C_1v80", "1.80", "25"), ("ss_n40C_1v60", "1.60", "-40"),
                              ("ss_025C_1v28", "1.28", "25"), ("ss_100C_1v60", "1.60", "100")):
        library_file(kit_root, corner, vdd, temp)
    assert [corner.name for corner in kit.shipped_corners(kit_root, LIBRARY)] == [
        "tt_025C_1v80", "ss_n40C_1v28", "ss_n40C_1v60", "ss_025C_1v28", "ss_100C_1v60", "ff_n40C_1v95",
        "ff_100C_1v95", "sf_025C_1v80", "fs_025C_1v80"]


def test_garbled_file_name_fails(kit_root):
    library_file(kit_root, "tt_25C_1v80", "1.8", "25")
    with pytest.raises(kit.KitError, match="'tt_25C_1v80' is not a corner name"):
        kit.shipped_corners(kit_root, LIBRARY)


@pytest.mark.parametrize("file_name", [f"{LIBRARY}__tt_025C_1v80.gz", f"{LIBRARY}__tt_025C_1v80.lib.bz2",
                                       f"{HDLL}__tt_025C_1v80.lib", f"{HDLL}__tt_025C_1v80.lib.gz"])
def test_other_file_is_not_a_library_file(kit_root, file_name):
    path = kit_root / file_name
    path.write_text("/* not read */\n")
    with pytest.raises(kit.KitError, match="is not a library file of sky130_fd_sc_hd"):
        kit.library_corner(path, LIBRARY)
    assert len(kit.shipped_corners(kit_root, LIBRARY)) == 3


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
        kit.shipped_corners(kit_root, LIBRARY)


def test_header_without_library_fails(kit_root):
    (kit_root / f"{LIBRARY}__tt_025C_1v80.lib").write_text("/* empty */\n")
    with pytest.raises(kit.KitError, match="no library name"):
        kit.shipped_corners(kit_root, LIBRARY)


@pytest.mark.parametrize("padding, passes", [(kit.HEADER_LINES - HEADER_USED, True),
                                             (kit.HEADER_LINES - HEADER_USED + 1, False)])
def test_header_is_read_to_its_line_limit(kit_root, padding, passes):
    library_file(kit_root, "tt_025C_1v80", "1.8000000000", "25.000000000", padding=padding)
    if passes:
        assert kit.shipped_corners(kit_root, LIBRARY)[0].vdd == 1.80
    else:
        with pytest.raises(kit.KitError, match=r"no operating_conditions \(tt_025C_1v80\)"):
            kit.shipped_corners(kit_root, LIBRARY)


@pytest.mark.parametrize("vdd, nominal, passes", [
    ("1.8000000000", "1.8000000000", True),
    ("1.8000000000", "1.8010000000", False),
    ("1.8010000000", "1.8000000000", False),
    ("1.7990000000", "1.7990000000", False),
])
def test_supply_of_name_header_and_nominal_must_agree(kit_root, vdd, nominal, passes):
    library_file(kit_root, "tt_025C_1v80", vdd, "25.000000000", nominal_vdd=nominal)
    if passes:
        assert kit.shipped_corners(kit_root, LIBRARY)[0].vdd == 1.80
    else:
        with pytest.raises(kit.KitError, match="the name says 1.8 V"):
            kit.shipped_corners(kit_root, LIBRARY)


@pytest.mark.parametrize("temp, nominal", [("25.0010000", "25.000000000"), ("25.000000000", "24.999000000")])
def test_temperature_of_name_header_and_nominal_must_agree(kit_root, temp, nominal):
    library_file(kit_root, "tt_025C_1v80", "1.8000000000", temp, nominal_temp=nominal)
    with pytest.raises(kit.KitError, match="the name says 25 C"):
        kit.shipped_corners(kit_root, LIBRARY)


def test_empty_file_list_fails(kit_root):
    for path in kit_root.iterdir():
        path.unlink()
    with pytest.raises(kit.KitError, match="no library of sky130_fd_sc_hd"):
        kit.shipped_corners(kit_root, LIBRARY)


def test_noise_view_alone_is_no_library(kit_root):
    for path in kit_root.iterdir():
        if not path.name.endswith("_ccsnoise.lib"):
            path.unlink()
    with pytest.raises(kit.KitError, match="no library of sky130_fd_sc_hd"):
        kit.shipped_corners(kit_root, LIBRARY)


def test_wrong_kit_fails(kit_root):
    with pytest.raises(kit.KitError, match="process kit nokit not found"):
        kit.model_file("nokit", "libs.tech/combined/sky130.lib.spice")
    with pytest.raises(kit.KitError, match="no library of sky130_fd_sc_hd in .*/nokit/"):
        kit.shipped_corners(kit.pdk_root() / "nokit" / "libs.ref" / LIBRARY / "lib", LIBRARY)
    with pytest.raises(kit.KitError, match=f"folder nokit/libs.ref/{LIBRARY} not found"):
        kit.read_library(library_entry(folder=f"nokit/libs.ref/{LIBRARY}"))


def test_the_kit_on_this_machine_ships_sixteen_corners():
    library = kit.read_library(project_entry(LIBRARY))
    found = kit.shipped_corners(library.liberty, LIBRARY)
    assert found == library.shipped and len(found) == 16
    assert {corner.section for corner in found} == {"tt", "ss", "ff"}
    assert [corner.name for corner in found][:2] == ["tt_025C_1v80", "tt_100C_1v80"]
    assert not any("ccsnoise" in corner.path.name for corner in found)
    assert library.header.name == "tt_025C_1v80"
    assert library.layout(f"{LIBRARY}__inv_4").is_file()
    assert library.ports_netlist() == library.schematic != library.cdl


# ----------------------------------------------------------------------------
# Gzipped libraries
# ----------------------------------------------------------------------------

def test_gzipped_and_plain_corners_read_together(kit_root):
    (kit_root / f"{LIBRARY}__tt_025C_1v80.lib").unlink()
    library_file(kit_root, "tt_025C_1v80", "1.8000000000", "25.000000000", zipped=True)
    library_file(kit_root, "ff_n40C_1v95", "1.9500000000", "-40.000000000", zipped=True,
                 file_name=f"{LIBRARY}__ff_n40C_1v95_ccsnoise.lib.gz")
    found = kit.shipped_corners(kit_root, LIBRARY)
    assert [corner.name for corner in found] == ["tt_025C_1v80", "ss_n40C_1v28", "ff_100C_1v95"]
    assert found[0].path.name == f"{LIBRARY}__tt_025C_1v80.lib.gz"


def test_corner_shipped_plain_and_gzipped_fails(kit_root):
    library_file(kit_root, "tt_025C_1v80", "1.8000000000", "25.000000000", zipped=True)
    with pytest.raises(kit.KitError, match="ships tt_025C_1v80 both plain and gzipped"):
        kit.shipped_corners(kit_root, LIBRARY)


def test_real_gzipped_header_is_read():
    path = kit.pdk_root() / HDLL_TT
    corner = kit.library_corner(path, HDLL)
    assert (corner.name, corner.section, corner.vdd, corner.temp, corner.path) == ("tt_025C_1v80", "tt", 1.8, 25.0,
                                                                                  path)


def test_hdll_entry_ships_three_gzipped_corners():
    library = kit.read_library(project_entry(HDLL))
    assert [corner.name for corner in library.shipped] == ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"]
    assert all(corner.path.name.endswith(".lib.gz") for corner in library.shipped)
    assert library.header.name == "tt_025C_1v80"
    assert library.mag is None and library.ports_netlist() == library.cdl
    with pytest.raises(kit.KitError, match="has no mag folder"):
        library.layout(f"{HDLL}__inv_1")


def damaged_copy(folder, cut):
    """The real hdll tt library copied into folder, changed by cut."""
    whole = (kit.pdk_root() / HDLL_TT).read_bytes()
    folder.mkdir(exist_ok=True)
    path = folder / Path(HDLL_TT).name
    path.write_bytes(cut(whole))
    return path


DAMAGES = {
    "half":      lambda data: data[:len(data) // 2],
    "last byte": lambda data: data[:-1],
    "trailer":   lambda data: data[:-8],
    "flipped":   lambda data: data[:1000] + bytes([data[1000] ^ 0xff]) + data[1001:],
    "tail":      lambda data: data + b"tail",
    "header":    lambda data: data[:10],
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_gzip_fails(tmp_path, damage):
    path = damaged_copy(tmp_path / "nldm", DAMAGES[damage])
    with pytest.raises(kit.KitError, match="not a whole gzip file"):
        kit.library_corner(path, HDLL)
    with pytest.raises(kit.KitError, match="not a whole gzip file"):
        kit.shipped_corners(path.parent, HDLL)


def test_truncated_gzip_fails_though_its_header_decompresses(tmp_path):
    path = damaged_copy(tmp_path / "nldm", DAMAGES["half"])
    with gzip.open(path, "rt") as handle:
        assert handle.readline().startswith(f'library ("{HDLL}__tt_025C_1v80")')
    with pytest.raises(kit.KitError, match="not a whole gzip file"):
        kit.library_corner(path, HDLL)


def test_empty_gzip_fails(tmp_path):
    path = damaged_copy(tmp_path / "nldm", lambda data: b"")
    with pytest.raises(kit.KitError, match="not a whole gzip file"):
        kit.library_corner(path, HDLL)


def test_plain_text_named_gzip_fails(tmp_path):
    path = library_file(tmp_path, "tt_025C_1v80", "1.8000000000", "25.000000000", library_name=HDLL,
                        file_name=f"{HDLL}__tt_025C_1v80.lib.gz")
    with pytest.raises(kit.KitError, match="not a whole gzip file"):
        kit.library_corner(path, HDLL)


def test_whole_gzip_passes_with_trailing_zeros(tmp_path):
    path = damaged_copy(tmp_path / "nldm", lambda data: data + bytes(16))
    assert kit.library_corner(path, HDLL).name == "tt_025C_1v80"


@pytest.mark.parametrize("first, second", [("whole", "half"), ("half", "whole")])
def test_changed_gzip_is_read_again(tmp_path, first, second):
    folder = tmp_path / "nldm"
    for state in (first, second):
        path = damaged_copy(folder, DAMAGES.get(state, lambda data: data))
        if state == "whole":
            assert kit.library_corner(path, HDLL).name == "tt_025C_1v80"
        else:
            with pytest.raises(kit.KitError, match="not a whole gzip file"):
                kit.library_corner(path, HDLL)


# ----------------------------------------------------------------------------
# Library entries
# ----------------------------------------------------------------------------

def test_library_entry_read(kit_root):
    library = kit.read_library(library_entry(mag="mag", schematic=f"spice/{LIBRARY}.spice"))
    base = kit_root.parent
    assert (library.name, library.folder, library.liberty) == (LIBRARY, base, kit_root)
    assert (library.gds, library.cdl, library.verilog) == (base / "gds" / f"{LIBRARY}.gds",
                                                          base / "cdl" / f"{LIBRARY}.cdl",
                                                          base / "verilog" / f"{LIBRARY}.v")
    assert library.header == library.corner("tt_025C_1v80") == library.shipped[0]
    assert [corner.name for corner in library.shipped] == ["tt_025C_1v80", "ss_n40C_1v28", "ff_100C_1v95"]
    assert library.subcircuits() == {f"{LIBRARY}__inv_1"}
    assert library.layout(f"{LIBRARY}__inv_1") == base / "mag" / f"{LIBRARY}__inv_1.mag"
    assert library.ports_netlist() == base / "spice" / f"{LIBRARY}.spice"


def test_library_without_optional_keys(kit_root):
    library = kit.read_library(library_entry())
    assert library.mag is None and library.schematic is None
    assert library.ports_netlist() == library.cdl
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd has no mag folder"):
        library.layout(f"{LIBRARY}__inv_1")


def test_missing_layout_and_corner_fail(kit_root):
    library = kit.read_library(library_entry(mag="mag"))
    with pytest.raises(kit.KitError, match=f"layout .*{LIBRARY}__inv_4.mag not found"):
        library.layout(f"{LIBRARY}__inv_4")
    with pytest.raises(kit.KitError, match="ships no library of corner tt_100C_1v80"):
        library.corner("tt_100C_1v80")


def test_library_owns_its_cells_only(tmp_path, monkeypatch):
    build_library(tmp_path, HDLL, HDLL)
    build_library(tmp_path, LIBRARY, FOLDER)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    hd, hdll = kit.read_library(library_entry()), kit.read_library(library_entry(HDLL, HDLL))
    assert hd.owns(f"{LIBRARY}__inv_1") and not hd.owns(f"{HDLL}__inv_1")
    assert hdll.owns(f"{HDLL}__inv_1") and not hdll.owns(f"{LIBRARY}__inv_1")
    assert not hd.owns(f"{LIBRARY}_inv_1") and not hd.owns(LIBRARY)


# Missing files and folders

@pytest.mark.parametrize("key", ["gds", "cdl", "verilog"])
def test_missing_library_file_fails(kit_root, key):
    entry = library_entry()
    (kit_root.parent / entry[key]).unlink()
    with pytest.raises(kit.KitError, match=f"{key} {entry[key]} not found in"):
        kit.read_library(entry)


@pytest.mark.parametrize("changes, message", [
    ({"folder": f"sky130A/libs.ref/{LIBRARY}s"}, "folder sky130A/libs.ref/sky130_fd_sc_hds not found"),
    ({"folder": f"{FOLDER}/gds/{LIBRARY}.gds"}, "folder .* not found"),
    ({"gds": "gds"}, "gds gds not found"),
    ({"liberty": f"lib/{LIBRARY}__tt_025C_1v80.lib"}, "liberty .* not found"),
    ({"liberty": "lib/nothing"}, "liberty lib/nothing not found"),
    ({"liberty": "mag"}, "liberty mag: no library of sky130_fd_sc_hd"),
    ({"mag": "magic"}, "mag magic not found"),
    ({"mag": f"mag/{LIBRARY}__inv_1.mag"}, "mag .* not found"),
    ({"schematic": "spice"}, "schematic spice not found"),
    ({"header": "tt_100C_1v80"}, "header 'tt_100C_1v80' is not a corner that .* ships"),
    ({"header": "ss_n40C_1v28_ccsnoise"}, "header 'ss_n40C_1v28_ccsnoise' is not a corner"),
])
def test_entry_not_matching_the_kit_fails(kit_root, changes, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_library(library_entry(**changes))


def test_empty_liberty_folder_fails(kit_root):
    for path in kit_root.iterdir():
        path.unlink()
    with pytest.raises(kit.KitError, match="liberty lib: no library of sky130_fd_sc_hd"):
        kit.read_library(library_entry())


def test_garbled_liberty_header_names_liberty(kit_root):
    library_file(kit_root, "tt_025C_1v80", "1.8000000000", "25.000000000", nominal_vdd="x")
    with pytest.raises(kit.KitError, match="liberty lib: .*no nom_voltage"):
        kit.read_library(library_entry())


@pytest.mark.parametrize("text", ["* no subcircuit\n", ".ENDS\n", "* .SUBCKT sky130_fd_sc_hd__inv_1 A Y\n"])
def test_cdl_without_subcircuit_fails(kit_root, text):
    (kit_root.parent / "cdl" / f"{LIBRARY}.cdl").write_text(text)
    with pytest.raises(kit.KitError, match="cdl cdl/sky130_fd_sc_hd.cdl holds no subcircuit"):
        kit.read_library(library_entry())


# Garbled entries

@pytest.mark.parametrize("key", ["folder", "gds", "cdl", "verilog", "liberty", "header"])
def test_missing_key_fails(kit_root, key):
    with pytest.raises(kit.KitError, match=f"missing key '{key}'"):
        kit.read_library(library_entry(without=(key,)))


@pytest.mark.parametrize("changes, message", [
    ({"def": f"lef/{LIBRARY}.lef"}, r"unknown keys \['def'\]"),
    ({"Gds": f"gds/{LIBRARY}.gds"}, r"unknown keys \['Gds'\]"),
    ({"gds": 3}, "gds must name a file, not 3"),
    ({"folder": 3}, "folder must name a folder, not 3"),
    ({"cdl": ""}, "cdl must name a file, not ''"),
    ({"verilog": "  "}, "verilog must name a file, not '  '"),
    ({"liberty": ["lib"]}, r"liberty must name a folder, not \['lib'\]"),
    ({"mag": True}, "mag must name a folder, not True"),
    ({"schematic": 1.5}, "schematic must name a file, not 1.5"),
    ({"header": 3}, "header 3 is not a corner"),
    ({"gds": f"../{LIBRARY}/gds/{LIBRARY}.gds"}, "gds ../.* must lie inside"),
    ({"gds": f"gds/../gds/{LIBRARY}.gds"}, "gds gds/../.* must lie inside"),
    ({"liberty": ".."}, "liberty .. must lie inside"),
    ({"folder": f"sky130A/../{FOLDER}"}, "folder sky130A/../.* must lie inside"),
    ({"folder": f"/{FOLDER}"}, f"folder /{FOLDER} must lie inside"),
    ({"gds": f"/gds/{LIBRARY}.gds"}, "gds /gds/.* must lie inside"),
])
def test_garbled_entry_names_its_key(kit_root, changes, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_library(library_entry(**changes))


def test_absolute_path_inside_the_kit_fails(kit_root):
    base = kit_root.parent
    inside = (("folder", base), ("gds", base / "gds" / f"{LIBRARY}.gds"), ("liberty", kit_root))
    for key, path in inside:
        value = str(path)
        assert Path(value).exists()
        with pytest.raises(kit.KitError, match=f"{key} {re.escape(value)} must lie inside"):
            kit.read_library(library_entry(**{key: value}))


@pytest.mark.parametrize("changes", [
    {"gds": f"./gds/{LIBRARY}.gds"},
    {"folder": f"sky130A/./libs.ref/{LIBRARY}"},
    {"liberty": "lib/"},
    {"gds": f"gds/{LIBRARY}..gds"},
])
def test_paths_just_inside_the_rules_pass(kit_root, changes):
    (kit_root.parent / "gds" / f"{LIBRARY}..gds").write_text("gds\n")
    assert kit.read_library(library_entry(**changes)).name == LIBRARY


@pytest.mark.parametrize("name", ["", "Sky130_fd_sc_hd", "130_fd_sc_hd", "sky130-fd-sc-hd", "_sky130", 3, None,
                                  f"{LIBRARY}\n", "sky130_fd_sc_hd_"])
def test_garbled_library_name_fails(kit_root, name):
    entry = library_entry()
    if name is None:
        del entry["name"]
    else:
        entry["name"] = name
    with pytest.raises(kit.KitError, match="name must be a library name"):
        kit.read_library(entry)


def test_library_name_holding_double_underscore_fails(kit_root):
    build_library(kit.pdk_root(), "nokit__hd", "nokit")
    with pytest.raises(kit.KitError, match="name must be a library name"):
        kit.read_library(library_entry("nokit__hd", "nokit"))


def test_entry_that_is_not_a_table_fails(kit_root):
    with pytest.raises(kit.KitError, match="an entry must be a table"):
        kit.read_library([("name", LIBRARY)])


# Made-up library nokit

def test_nokit_entry_without_folder_fails(kit_root):
    with pytest.raises(kit.KitError, match=r"\[\[kit.library\]\] nokit: folder nokit not found"):
        kit.read_library(library_entry("nokit", "nokit"))


# ----------------------------------------------------------------------------
# Library lists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("sky130_fd_sc_hd", "nokit"), ("nokit", "sky130_fd_sc_hd")])
def test_libraries_read_by_name_in_order(kit_root, order):
    build_library(kit.pdk_root(), "nokit", "nokit")
    entries = [library_entry(name, FOLDER if name == LIBRARY else name) for name in order]
    libraries = kit.read_libraries(entries)
    assert list(libraries) == list(order)
    assert all(libraries[name].name == name for name in order)


@pytest.mark.parametrize("entries", [[], {}, None, library_entry()])
def test_empty_library_list_fails(kit_root, entries):
    with pytest.raises(kit.KitError, match=r"one or more \[\[kit.library\]\] entries"):
        kit.read_libraries(entries)


def test_library_listed_twice_fails(kit_root):
    with pytest.raises(kit.KitError, match=r"\[\[kit.library\]\] sky130_fd_sc_hd: listed twice"):
        kit.read_libraries([library_entry(), library_entry(mag="mag")])


# ----------------------------------------------------------------------------
# Libraries and corners of judro.toml
# ----------------------------------------------------------------------------

def copy_config(tmp_path, old=None, new=None):
    text = (ROOT / "judro.toml").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    (tmp_path / "judro.toml").write_text(text)
    return tmp_path


def named_cells():
    """Every hd cell that judro.toml names: [[cell]], [ring] enable_cell and
    [pair] cell."""
    raw = tomllib.loads((ROOT / "judro.toml").read_text())
    names = [entry["name"] for entry in raw["cell"]] + [raw["ring"]["enable_cell"], raw["pair"]["cell"]]
    return [name for name in dict.fromkeys(names) if name.startswith(f"{LIBRARY}__")]


@pytest.fixture
def linked_kit(tmp_path, monkeypatch):
    """The kit on this machine linked into tmp_path, but for the hd CDL,
    which each test writes."""
    real = kit.pdk_root()
    root = tmp_path / "pdk"
    library = root / FOLDER
    library.mkdir(parents=True)
    for path in (real / FOLDER).iterdir():
        if path.name != "cdl":
            (library / path.name).symlink_to(path)
    (library / "cdl").mkdir()
    (root / "sky130A" / "libs.tech").symlink_to(real / "sky130A" / "libs.tech")
    (root / HDLL).symlink_to(real / HDLL)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return library / "cdl" / f"{LIBRARY}.cdl"


def test_every_shipped_corner_is_a_liberty_corner():
    config = config_module.load(ROOT)
    library = config.libraries[LIBRARY]
    shipped = [corner.name for corner in kit.shipped_corners(library.liberty, LIBRARY)]
    assert shipped == [corner.name for corner in library.shipped]
    assert list(config.liberty.corners[:len(shipped)]) == shipped
    assert config.liberty.corners[len(shipped):] == config.liberty.unshipped
    for name in shipped:
        corner = config.corner(name)
        assert corner.shipped and (corner.section, corner.vdd, corner.temp) == kit.parse_corner_name(name)
    assert [corner.name for corner in config.ring_corners()] == ["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"]


def test_libraries_of_judro_toml():
    config = config_module.load(ROOT)
    assert list(config.libraries) == [LIBRARY, HDLL]
    assert config.libraries[LIBRARY].folder == kit.pdk_root() / FOLDER
    assert config.libraries[HDLL].folder == kit.pdk_root() / HDLL


def test_cdl_holding_every_named_cell_loads(tmp_path, linked_kit):
    linked_kit.write_text(subcircuits(named_cells()))
    config = config_module.load(copy_config(tmp_path))
    assert config.libraries[LIBRARY].cdl == linked_kit
    assert config.libraries[LIBRARY].subcircuits() == set(named_cells())


@pytest.mark.parametrize("missing", named_cells())
def test_cell_missing_from_the_cdl_fails(tmp_path, linked_kit, missing):
    linked_kit.write_text(subcircuits(name for name in named_cells() if name != missing))
    with pytest.raises(config_module.ConfigError, match=f"{missing} is not a subcircuit of the cdl"):
        config_module.load(copy_config(tmp_path))


def test_cell_beside_the_only_subcircuit_fails(tmp_path, linked_kit):
    linked_kit.write_text(subcircuits([f"{LIBRARY}__inv_4"]))
    root = copy_config(tmp_path, f'name      = "{LIBRARY}__nand2_1"', f'name      = "{LIBRARY}__inv_2"')
    with pytest.raises(config_module.ConfigError,
                       match=rf"\[\[cell\]\] {LIBRARY}__inv_2: {LIBRARY}__inv_2 is not a subcircuit of the cdl"):
        config_module.load(root)


def test_cell_of_an_unlisted_library_fails(tmp_path):
    root = copy_config(tmp_path, f'name      = "{LIBRARY}__inv_4"', 'name      = "nokit__inv_4"')
    with pytest.raises(config_module.ConfigError,
                       match=r"\[\[cell\]\] nokit__inv_4: library nokit is not a \[\[kit.library\]\]"):
        config_module.load(root)


@pytest.mark.parametrize("old, new, message", [
    (f'name      = "{HDLL}"\n', f'name      = "{HDLL}"\ngds_file  = "gds/{HDLL}.gds"\n',
     r"sky130_fd_sc_hdll: unknown keys \['gds_file'\]"),
    (f'gds       = "gds/{HDLL}.gds"\n', "", "sky130_fd_sc_hdll: missing key 'gds'"),
    (f'gds       = "gds/{HDLL}.gds"', "gds       = 3", "gds must name a file, not 3"),
    (f'liberty   = "nldm"', 'liberty   = "../nldm"', "liberty ../nldm must lie inside"),
    (f'folder    = "{HDLL}"', 'folder    = "nokit"', r"\[\[kit.library\]\] sky130_fd_sc_hdll: folder nokit not found"),
    (f'name      = "{HDLL}"', 'name      = "nokit"', r"\[\[kit.library\]\] nokit: liberty nldm: no library of nokit"),
    ('header    = "tt_025C_1v80"\nlef       = "lef/sky130_fd_sc_hdll_merged.lef"\n',
     'header    = "tt_100C_1v80"\nlef       = "lef/sky130_fd_sc_hdll_merged.lef"\n', "header 'tt_100C_1v80' is not a corner"),
])
def test_garbled_library_entries_fail_the_load(tmp_path, old, new, message):
    with pytest.raises(config_module.ConfigError, match=message):
        config_module.load(copy_config(tmp_path, old, new))


def test_library_listed_twice_fails_the_load(tmp_path):
    text = (ROOT / "judro.toml").read_text()
    first = text.index("[[kit.library]]")
    second = text.index("[[kit.library]]", first + 1)
    (tmp_path / "judro.toml").write_text(text[:second] + text[first:second] + text[second:])
    with pytest.raises(config_module.ConfigError, match=r"\[\[kit.library\]\] sky130_fd_sc_hd: listed twice"):
        config_module.load(tmp_path)


def test_empty_library_list_fails_the_load(tmp_path):
    text = (ROOT / "judro.toml").read_text()
    start = text.index("[[kit.library]]")
    end = text.index("# ---", start)
    (tmp_path / "judro.toml").write_text(text[:start] + "library = []\n\n" + text[end:])
    with pytest.raises(config_module.ConfigError, match=r"one or more \[\[kit.library\]\] entries"):
        config_module.load(tmp_path)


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
