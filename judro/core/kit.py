# ----------------------------------------------------------------------------
# kit.py  Process kit paths and model sections
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path
from typing import NamedTuple


class KitError(Exception):
    pass


SECTIONS = ("tt", "ss", "ff", "sf", "fs")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(pdk):
    path = pdk_root() / pdk
    if not path.is_dir():
        raise KitError(f"process kit {pdk} not found in {pdk_root()}")
    return path


def library_dir(pdk, library):
    path = kit_dir(pdk) / "libs.ref" / library
    if not path.is_dir():
        raise KitError(f"cell library {library} not found in {kit_dir(pdk)}")
    return path


def model_file(pdk, models):
    path = kit_dir(pdk) / models
    if not path.is_file():
        raise KitError(f"model file {path} not found")
    return path


def layout(pdk, library, cell):
    path = library_dir(pdk, library) / "mag" / f"{cell}.mag"
    if not path.is_file():
        raise KitError(f"layout {path} not found")
    return path


def schematic(pdk, library):
    path = library_dir(pdk, library) / "spice" / f"{library}.spice"
    if not path.is_file():
        raise KitError(f"schematic netlist {path} not found")
    return path


def magicrc(pdk):
    path = kit_dir(pdk) / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise KitError(f"Magic start-up file {path} not found")
    return path


def check_section(path, section):
    if section not in SECTIONS:
        raise KitError(f"unknown model section {section}")
    text = Path(path).read_text()
    if not re.search(rf"^\.lib\s+{section}\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise KitError(f"section {section} not found in {path}")


def models_line(config, section):
    """The .lib line of one model section of the kit's combined models."""
    path = model_file(config.pdk, config.models)
    check_section(path, section)
    return f'.lib "{path}" {section}'


# ----------------------------------------------------------------------------
# Shipped corners
# ----------------------------------------------------------------------------

# Temperatures below zero take two digits after the n, the others three
CORNER_NAME = re.compile(r"^(?P<section>[a-z]{2})_(?:n(?P<below>\d{2})|(?P<above>\d{3}))C_"
                         r"(?P<volts>\d)v(?P<hundredths>\d{2})$")

# A second view of a corner the kit also ships plain, such as the noise data
# of ss_n40C_1v60
VIEWS = ("_ccsnoise",)

HEADER_LINES = 400
HEADER_NUMBER = r"(-?[0-9.]+(?:[eE][-+]?\d+)?)"


class ShippedCorner(NamedTuple):
    name: str
    section: str
    vdd: float
    temp: float
    path: Path


def parse_corner_name(name):
    """(section, vdd, temp) of a corner named as the kit names its libraries,
    such as ss_n40C_1v28."""
    found = CORNER_NAME.match(name)
    if not found or found["section"] not in SECTIONS:
        raise KitError(f"{name!r} is not a corner name such as tt_025C_1v80 or ss_n40C_1v28")
    temp = -int(found["below"]) if found["below"] else int(found["above"])
    return found["section"], int(found["volts"]) + int(found["hundredths"]) / 100, float(temp)


def _header(path):
    lines = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle):
            if number == HEADER_LINES or re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def _header_value(text, pattern, path, what):
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise KitError(f"{path}: no {what} in the library header")
    return found.group(1)


def library_corner(path, library):
    """One shipped library's corner: the name from the file name, the supply
    and temperature from its operating conditions, which must agree."""
    path = Path(path)
    prefix = f"{library}__"
    if not (path.name.startswith(prefix) and path.suffix == ".lib"):
        raise KitError(f"{path.name} is not a library file of {library}")
    name = path.stem[len(prefix):]
    section, named_vdd, named_temp = parse_corner_name(name)

    text = _header(path)
    own = _header_value(text, r'^\s*library\s*\(\s*"?([\w.]+)"?\s*\)', path, "library name")
    if own != f"{library}__{name}":
        raise KitError(f"{path}: the library is named {own}, not {library}__{name}")
    conditions = _header_value(text, rf'^\s*operating_conditions\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{([^}}]*)\}}',
                               path, f"operating_conditions ({name})")
    vdd = float(_header_value(conditions, rf"^\s*voltage\s*:\s*{HEADER_NUMBER}\s*;", path, "voltage"))
    temp = float(_header_value(conditions, rf"^\s*temperature\s*:\s*{HEADER_NUMBER}\s*;", path, "temperature"))
    nominal_vdd = float(_header_value(text, rf"^\s*nom_voltage\s*:\s*{HEADER_NUMBER}\s*;", path, "nom_voltage"))
    nominal_temp = float(_header_value(text, rf"^\s*nom_temperature\s*:\s*{HEADER_NUMBER}\s*;", path,
                                       "nom_temperature"))
    if abs(vdd - named_vdd) > 1e-6 or abs(nominal_vdd - vdd) > 1e-6:
        raise KitError(f"{path}: the name says {named_vdd:g} V, the header {vdd:g} V and nom_voltage {nominal_vdd:g} V")
    if abs(temp - named_temp) > 1e-6 or abs(nominal_temp - temp) > 1e-6:
        raise KitError(f"{path}: the name says {named_temp:g} C, the header {temp:g} C and nom_temperature "
                       f"{nominal_temp:g} C")
    return ShippedCorner(name, section, round(vdd, 6), round(temp, 6), path)


def shipped_corners(pdk, library):
    """Every corner for which the kit ships a library, ordered by section
    (tt, ss, ff, sf, fs), temperature and supply."""
    folder = library_dir(pdk, library) / "lib"
    found = []
    for path in sorted(folder.glob(f"{library}__*.lib")):
        if any(path.stem.endswith(view) for view in VIEWS):
            continue
        found.append(library_corner(path, library))
    if not found:
        raise KitError(f"no library of {library} in {folder}")
    return sorted(found, key=lambda corner: (SECTIONS.index(corner.section), corner.temp, corner.vdd))
