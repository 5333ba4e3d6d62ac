# ----------------------------------------------------------------------------
# deck.py  Deck helpers that every bench shares: pins, points, numbers,
#          options and sources
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from judro.core import extract
from judro.core.text import read_text

GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")
OUTPUT_PIN = "Y"

# A ring held still sits at alternating rails, so a node further than this
# share of the supply from its rail marks an operating point that is no
# solution.
RAIL_MARGIN = 0.05

# ngspice's gmin steps: 1 is its dynamic stepping, and more select SPICE3's
# stepping followed by source stepping. At inv_4, 1.65 V, 100 C the dynamic
# stepping reported success on a state whose last stage pulled 466 uA into a
# node held at ground, so a wrong state is tried once more with the second.
GMIN_STEPS = 1
GMIN_STEPS_RETRY = 10


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    vdd: float
    temp: float

    def label(self):
        return f"{self.vdd:.3f} V, {self.temp:g} C"


def number(value):
    return f"{value:.6g}"


class Netlists(dict):
    """Cell name to netlist text, with the files to include in order."""

    def __init__(self, paths):
        super().__init__()
        self.paths = [Path(path).resolve() for path in paths]
        for path in self.paths:
            self._read(path, ())

    def _read(self, path, stack):
        if path in stack:
            raise BenchError(f"{path} includes itself")
        if not path.is_file():
            raise BenchError(f"netlist {path} not found")
        text = read_text(path, "netlist", BenchError)
        for line in extract.join_continuations(text):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                self[words[1]] = text
            elif len(words) > 1 and words[0].lower() in (".include", ".inc"):
                self._read((path.parent / words[1].strip("\"'")).resolve(), stack + (path,))


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def option_command(config, temp, gmin_steps=GMIN_STEPS):
    """The option set sent before every analysis.

    gminsteps is sent every time, because a retry's value would stay.
    noopiter makes every operating point, the transient's own included,
    start with gmin stepping from a zero solution. ngspice's source stepping
    leaves gmin on every matrix diagonal, and only gmin stepping takes it
    off, so an op that converged at once solved with whatever an earlier
    op had left: nand4_1's leakage at ss, -40 C read 77.7 fW instead of
    10.5 fW after another state had stepped its sources, and the o21ai_2
    chain at ss, -40 C and reltol 1e-5 found its op or failed by what the
    session had run before.
    """
    return f"option {config.option_line()} gminsteps={gmin_steps} noopiter temp={number(temp)}"


def pulse(source, vdd, delay, slew, width, period):
    return (f"alter @{source}[pulse] = [ 0 {number(vdd)} {number(delay)} {number(slew)} "
            f"{number(slew)} {number(width)} {number(period)} ]")


def transient(step, stop):
    return f"tran {number(step)} {number(stop)} 0 {number(step)}"
