# ----------------------------------------------------------------------------
# sta.py  Yosys mapping and OpenSTA path reports
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from collections import Counter
from pathlib import Path
from typing import NamedTuple

ROOT    = Path(__file__).resolve().parents[1]
MAP     = ROOT / "sta" / "map.tcl"
PATHS   = ROOT / "sta" / "paths.tcl"
SDF     = ROOT / "sta" / "sdf.tcl"

PROBLEM  = re.compile(r"warning|error", re.IGNORECASE)
CELL     = re.compile(r"""^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)""", re.MULTILINE)
INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(\s*$", re.MULTILINE)
ARRIVAL  = re.compile(r"^\s*(-?\d+(?:\.\d*)?)\s+data arrival time\s*$", re.MULTILINE)
ANNOTATED = re.compile(r"^\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.MULTILINE)


class StaError(Exception):
    def __init__(self, message, log=None):
        super().__init__(message if log is None else f"{message} (log: {log})")
        self.log = log


class Mapped(NamedTuple):
    netlist: Path
    cells: Counter


class Report(NamedTuple):
    text: str
    arrival: float


def library_cells(liberty_path):
    return set(CELL.findall(Path(liberty_path).read_text()))


def instances(netlist_path):
    """Instance count of every cell type in a netlist written by Yosys."""
    found = INSTANCE.findall(Path(netlist_path).read_text())
    return Counter(kind for kind, _ in found if kind != "module")


def run_tool(command, folder, log, variables):
    environment = dict(os.environ, TMPDIR="/tmp", **variables)
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise StaError(f"{command[0]} not found on PATH", log) from error
    output = result.stdout + result.stderr

    # Yosys keeps its own log through -l
    if not log.is_file():
        log.write_text(output)
    problems = [line.strip() for line in output.splitlines() if PROBLEM.search(line)]
    if problems:
        raise StaError(f"{command[0]} reported: {problems[0]}", log)
    if result.returncode != 0:
        raise StaError(f"{command[0]} exited {result.returncode}", log)
    return result.stdout


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

def map_design(design_path, top, liberty_path, folder):
    """Map one design onto one Liberty with Yosys and abc."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    log = folder / f"{top}_yosys.log"
    for stale in (netlist, log):
        stale.unlink(missing_ok=True)

    # Yosys writes its full log itself. Its console, quiet with -q, then
    # carries only warnings and errors.
    variables = {"JUDRO_DESIGN": str(Path(design_path).resolve()), "JUDRO_TOP": top,
                 "JUDRO_LIBERTY": str(Path(liberty_path).resolve()), "JUDRO_NETLIST": str(netlist)}
    run_tool(["yosys", "-q", "-l", str(log), "-c", str(MAP)], folder, log, variables)

    if not netlist.is_file():
        raise StaError(f"yosys wrote no netlist for {top}", log)
    cells = instances(netlist)
    if not cells:
        raise StaError(f"mapped netlist {netlist} holds no cell", log)
    unknown = set(cells) - library_cells(liberty_path)
    if unknown:
        raise StaError(f"mapped netlist {netlist} uses cells not in the library: "
                       f"{', '.join(sorted(unknown))}", log)
    return Mapped(netlist, cells)


# ----------------------------------------------------------------------------
# Path report
# ----------------------------------------------------------------------------

def _design(netlist_path, top, liberty_path):
    return {"JUDRO_NETLIST": str(Path(netlist_path).resolve()), "JUDRO_TOP": top,
            "JUDRO_LIBERTY": str(Path(liberty_path).resolve())}


def report_paths(netlist_path, top, liberty_path, folder, input_transition, output_load, sdf=None,
                 script=None, name="sta"):
    """Worst max-delay path of a mapped netlist, with its arrival in ns;
    input_transition is in s and output_load in F. sdf, when given, is the
    SDF file that OpenSTA writes for the design, and script a path script
    that reports one named path in place of the worst."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{top}_{name}.log"
    log.unlink(missing_ok=True)

    variables = dict(_design(netlist_path, top, liberty_path),
                     JUDRO_INPUT_TRANSITION=f"{input_transition * 1e9:.6g}",
                     JUDRO_OUTPUT_LOAD=f"{output_load * 1e15:.6g}")
    if sdf is not None:
        Path(sdf).unlink(missing_ok=True)
        variables["JUDRO_SDF"] = str(Path(sdf).resolve())
    if script is not None:
        variables["JUDRO_PATH"] = str(Path(script).resolve())
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(PATHS)], folder, log, variables)

    found = ARRIVAL.search(text)
    if found is None:
        raise StaError(f"OpenSTA printed no path for {top}", log)
    if sdf is not None and not Path(sdf).is_file():
        raise StaError(f"OpenSTA wrote no SDF for {top}", log)
    return Report(text, float(found.group(1)))


# ----------------------------------------------------------------------------
# SDF read-back
# ----------------------------------------------------------------------------

def read_back_sdf(netlist_path, top, liberty_path, sdf, folder):
    """Read an SDF file onto its netlist in a fresh OpenSTA; the count of
    cell arcs, every one of which must carry a delay from the file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{top}_sdf.log"
    log.unlink(missing_ok=True)
    if not Path(sdf).is_file():
        raise StaError(f"SDF file {sdf} not found")
    variables = dict(_design(netlist_path, top, liberty_path), JUDRO_SDF=str(Path(sdf).resolve()))
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SDF)], folder, log, variables)

    found = ANNOTATED.search(text)
    if found is None:
        raise StaError(f"OpenSTA printed no annotation count for {sdf}", log)
    total, annotated, missing = (int(value) for value in found.groups())
    if total == 0 or missing or annotated != total:
        raise StaError(f"{sdf}: {annotated} of {total} cell arcs annotated", log)
    return total
