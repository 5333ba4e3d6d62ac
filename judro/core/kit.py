# ----------------------------------------------------------------------------
# kit.py  Process kit paths and model sections
# ----------------------------------------------------------------------------

import functools
import gzip
import os
import re
import zlib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from judro.core.text import read_text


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


def model_file(pdk, models):
    path = kit_dir(pdk) / models
    if not path.is_file():
        raise KitError(f"model file {path} not found")
    return path


def magicrc(pdk):
    path = kit_dir(pdk) / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise KitError(f"Magic start-up file {path} not found")
    return path


def check_section(path, section):
    """A model file that is text and holds the section, closed by .endl and
    with a line other than comments inside it."""
    if section not in SECTIONS:
        raise KitError(f"unknown model section {section}")
    text = read_text(path, "model file", KitError)
    named = re.findall(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", text, re.MULTILINE | re.IGNORECASE)
    if not named:
        empty = " (the file is empty)" if not text.strip() else ""
        raise KitError(f"model file {path} holds no .lib section, so no model{empty}")
    found = re.search(rf"^[ \t]*\.lib[ \t]+{section}[ \t]*$(.*?)^[ \t]*\.endl\b", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not found:
        if section in (name.lower() for name in named):
            raise KitError(f"section {section} of {path} is not closed by .endl")
        raise KitError(f"section {section} not found in {path}, which holds {', '.join(named)}")
    if not any(line.strip() and not line.lstrip().startswith("*") for line in found.group(1).splitlines()):
        raise KitError(f"section {section} of {path} is empty, so it holds no model")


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
LIBERTY_SUFFIXES = (".lib", ".lib.gz")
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


def _stem(path):
    """A Liberty file's name without .lib or .lib.gz; None for another
    file."""
    for suffix in sorted(LIBERTY_SUFFIXES, key=len, reverse=True):
        if path.name.endswith(suffix):
            return path.name[:-len(suffix)]
    return None


def open_liberty(path):
    """A Liberty file as text, gzipped where its name ends in .gz."""
    if Path(path).suffix == ".gz":
        return gzip.open(path, "rt", errors="replace")
    return open(path, errors="replace")


@functools.lru_cache(maxsize=None)
def _whole_gzip(path, size, modified):
    """Read a gzipped file to its end once per process, so that a truncated
    or damaged file fails when the kit is read, not in a later stage; size
    and modified make a changed file read again."""
    # gzip reads an empty file as no data, so the magic number is checked
    with open(path, "rb") as handle:
        if handle.read(2) != b"\x1f\x8b":
            raise KitError(f"{path}: not a whole gzip file (no gzip magic number)")
    try:
        with gzip.open(path, "rb") as handle:
            while handle.read(1 << 20):
                pass
    except (EOFError, OSError, zlib.error) as error:
        raise KitError(f"{path}: not a whole gzip file ({error})") from None


def _header(path):
    path = Path(path)
    if path.suffix == ".gz":
        status = path.stat()
        _whole_gzip(str(path), status.st_size, status.st_mtime_ns)
    lines = []
    with open_liberty(path) as handle:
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
    stem = _stem(path)
    if not (stem and stem.startswith(prefix)):
        raise KitError(f"{path.name} is not a library file of {library}")
    name = stem[len(prefix):]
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


def shipped_corners(folder, library):
    """Every corner for which the kit ships a library in folder, ordered by
    section (tt, ss, ff, sf, fs), temperature and supply."""
    folder = Path(folder)
    found = []
    for path in sorted(path for suffix in LIBERTY_SUFFIXES for path in folder.glob(f"{library}__*{suffix}")):
        if any(_stem(path).endswith(view) for view in VIEWS):
            continue
        found.append(library_corner(path, library))
    if not found:
        raise KitError(f"no library of {library} in {folder}")
    names = [corner.name for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise KitError(f"{folder} ships {', '.join(twice)} both plain and gzipped")
    return tuple(sorted(found, key=lambda corner: (SECTIONS.index(corner.section), corner.temp, corner.vdd)))


# ----------------------------------------------------------------------------
# Cell libraries
# ----------------------------------------------------------------------------
# A [[kit.library]] entry of judro.toml names a library's folder under
# $PDK_ROOT and its files inside that folder. mag, a folder of CELL.mag
# layouts, and schematic, the kit's SPICE netlist of the library, are given
# where the kit ships them.

LIBRARY_FILES    = ("gds", "cdl", "verilog")
LIBRARY_FOLDERS  = ("liberty",)
LIBRARY_OPTIONAL = {"mag": "folder", "schematic": "file", "lef": "file"}
LIBRARY_KEYS     = ("name", "folder") + LIBRARY_FILES + LIBRARY_FOLDERS + ("header",) + tuple(LIBRARY_OPTIONAL)
# A cell's full name splits at its first __, so a library name holds none
LIBRARY_NAME     = re.compile(r"[a-z][a-z0-9]*(?:_[a-z0-9]+)*")
SUBCKT           = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Library:
    name: str
    folder: Path
    gds: Path
    cdl: Path
    verilog: Path
    liberty: Path
    header: ShippedCorner
    shipped: tuple
    mag: Path | None = None
    schematic: Path | None = None
    lef: Path | None = None

    def owns(self, cell):
        return cell.startswith(f"{self.name}__")

    def subcircuits(self):
        """Names of the CDL's subcircuits."""
        return _subcircuits(str(self.cdl))

    def layout(self, cell):
        """The Magic layout of a cell, from the mag folder."""
        if self.mag is None:
            raise KitError(f"{self.name} has no mag folder in judro.toml, and judro reads layouts from mag "
                           "folders only")
        path = self.mag / f"{cell}.mag"
        if not path.is_file():
            raise KitError(f"layout {path} not found")
        return path

    def ports_netlist(self):
        """The netlist whose subcircuit lines give the port order: the
        schematic where given, else the CDL."""
        return self.schematic or self.cdl

    def corner(self, name):
        for corner in self.shipped:
            if corner.name == name:
                return corner
        raise KitError(f"{self.name} ships no library of corner {name}")


@functools.lru_cache(maxsize=None)
def _subcircuits(path):
    return frozenset(SUBCKT.findall(Path(path).read_text(errors="replace")))


def _library_path(where, base, key, value, kind):
    if not isinstance(value, str) or not value.strip():
        raise KitError(f"{where}: {key} must name a {kind}, not {value!r}")
    relative = Path(value)
    if relative.is_absolute() or ".." in relative.parts:
        raise KitError(f"{where}: {key} {value} must lie inside {base}")
    path = base / relative
    found = path.is_dir() if kind == "folder" else path.is_file()
    if not found:
        raise KitError(f"{where}: {key} {value} not found in {base}")
    return path


def read_library(entry):
    """One [[kit.library]] entry, each key checked against the kit."""
    if not isinstance(entry, dict):
        raise KitError(f"[[kit.library]]: an entry must be a table, not {entry!r}")
    name = entry.get("name")
    if not isinstance(name, str) or not LIBRARY_NAME.fullmatch(name):
        raise KitError(f"[[kit.library]]: name must be a library name such as sky130_fd_sc_hd, not {name!r}")
    where = f"[[kit.library]] {name}"
    unknown = sorted(set(entry) - set(LIBRARY_KEYS))
    if unknown:
        raise KitError(f"{where}: unknown keys {unknown}")
    missing = [key for key in LIBRARY_KEYS if key not in entry and key not in LIBRARY_OPTIONAL]
    if missing:
        raise KitError(f"{where}: missing key '{missing[0]}'")
    folder = _library_path(where, pdk_root(), "folder", entry["folder"], "folder")
    files = {key: _library_path(where, folder, key, entry[key], "file") for key in LIBRARY_FILES}
    liberty = _library_path(where, folder, "liberty", entry["liberty"], "folder")
    optional = {key: _library_path(where, folder, key, entry[key], kind)
                for key, kind in LIBRARY_OPTIONAL.items() if key in entry}
    try:
        shipped = shipped_corners(liberty, name)
    except KitError as error:
        raise KitError(f"{where}: liberty {entry['liberty']}: {error}") from None
    header = next((corner for corner in shipped if corner.name == entry["header"]), None)
    if header is None:
        raise KitError(f"{where}: header {entry['header']!r} is not a corner that {liberty} ships "
                       f"({', '.join(corner.name for corner in shipped)})")
    library = Library(name, folder, files["gds"], files["cdl"], files["verilog"], liberty, header, shipped,
                      **optional)
    if not library.subcircuits():
        raise KitError(f"{where}: cdl {entry['cdl']} holds no subcircuit")
    return library


def read_libraries(entries):
    """Every [[kit.library]] entry by name."""
    if not isinstance(entries, list) or not entries:
        raise KitError("[kit]: library takes one or more [[kit.library]] entries")
    libraries = {}
    for entry in entries:
        library = read_library(entry)
        if library.name in libraries:
            raise KitError(f"[[kit.library]] {library.name}: listed twice")
        libraries[library.name] = library
    return libraries
