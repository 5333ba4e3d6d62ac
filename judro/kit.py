# ----------------------------------------------------------------------------
# kit.py  Process kit paths and model sections
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path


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
