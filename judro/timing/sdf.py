# ----------------------------------------------------------------------------
# sdf.py  SDF delays against a lookup of the Liberty tables
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from judro.core.deck import OUTPUT_PIN
from judro.core.text import read_text
from judro.liberty.tables import Tables, TablesError

TIMESCALE = re.compile(r"\(\s*TIMESCALE\s+(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*\)")
CELL = re.compile(r"\(\s*CELL\s*\(\s*CELLTYPE\s+\"([^\"]+)\"\s*\)\s*\(\s*INSTANCE\s*([^)\s]*)\s*\)(.*?)(?=\(\s*CELL\s*\(|\Z)",
                  re.DOTALL)
IOPATH = re.compile(r"\(\s*IOPATH\s+(\S+)\s+(\S+)\s*((?:\(\s*[-0-9.:]*\s*\)\s*)+)\)")
TRIPLE = re.compile(r"\(\s*([-0-9.:]*)\s*\)")
SCALE = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}


class SdfError(Exception):
    pass


# ----------------------------------------------------------------------------
# SDF file
# ----------------------------------------------------------------------------

def read_iopaths(path):
    """IOPATH delays of an SDF file in seconds, as {(instance, from, to):
    [(rise, fall), ...]} with one pair per IOPATH line; each delay is the
    triple's largest value."""
    path = Path(path)
    if not path.is_file():
        raise SdfError(f"SDF file {path} not found")
    text = read_text(path, "SDF file", SdfError)
    scale = TIMESCALE.search(text)
    if not scale:
        raise SdfError(f"{path.name}: no TIMESCALE")
    unit = float(scale.group(1)) * SCALE[scale.group(2)]
    found = {}
    for cell, instance, body in CELL.findall(text):
        for source, target, triples in IOPATH.findall(body):
            values = []
            for triple in TRIPLE.findall(triples):
                numbers = [float(value) for value in triple.split(":") if value.strip()]
                if not numbers:
                    raise SdfError(f"{path.name}: {instance} {source} {target} has an empty delay")
                values.append(max(numbers) * unit)
            if len(values) != 2:
                raise SdfError(f"{path.name}: {instance} {source} {target} has {len(values)} delays, "
                               "not a rise and a fall")
            found.setdefault((instance, source, target), []).append(tuple(values))
    if not found:
        raise SdfError(f"{path.name}: no IOPATH entry")
    return found


# ----------------------------------------------------------------------------
# Tables of several libraries
# ----------------------------------------------------------------------------

class LibraryTables:
    """The tables of one or more libraries, each cell looked up in the one
    library that holds it. A cell in none of them, or in two, fails as an
    SdfError, which the search for a lookup does not pass over."""

    def __init__(self, paths):
        paths = [Path(path) for path in paths]
        if not paths:
            raise SdfError("no library given for the lookup")
        self.names = ", ".join(path.name for path in paths)
        self.owners = {}
        for path in paths:
            if not path.is_file():
                raise SdfError(f"library {path} not found")
            try:
                tables = Tables(path)
            except TablesError as error:
                raise SdfError(str(error)) from None
            for group in tables.library.find("cell"):
                name = group.arguments[0]
                if name in self.owners:
                    raise SdfError(f"cell {name} is in more than one of {self.names}")
                self.owners[name] = tables

    def of(self, cell):
        if cell not in self.owners:
            raise SdfError(f"cell {cell} not found in {self.names}")
        return self.owners[cell]

    def capacitance(self, cell, pin, edge):
        return self.of(cell).capacitance(cell, pin, edge)

    def timing(self, cell, pin, sense=None):
        return self.of(cell).timing(cell, pin, sense)

    def delay(self, cell, pin, edge, slew, load):
        return self.of(cell).delay(cell, pin, edge, slew, load)


# ----------------------------------------------------------------------------
# Loads and lookup
# ----------------------------------------------------------------------------

def net_load(netlist, tables, net, edge, port_load):
    """Capacitance on a net for one output edge: the pins it drives, and the
    port load where it is an output."""
    total = 0.0
    for instance in netlist.instances:
        for pin, other in instance.pins.items():
            if other == net and pin != OUTPUT_PIN:
                total += tables.capacitance(instance.kind, pin, edge)
    if net in {netlist.net(bit) for bit in netlist.outputs}:
        total += port_load
    return total


def first_lookup(netlist, tables):
    """The first instance, in netlist order, with an input driven by a
    design input through a one-group arc: (instance, pin)."""
    inputs = {netlist.net(bit) for bit in netlist.inputs}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if pin == OUTPUT_PIN or net not in inputs:
                continue
            try:
                tables.timing(instance.kind, pin)
            except TablesError:
                continue
            return instance, pin
    raise SdfError("no instance has an input port on a one-group arc")


def check_iopath(netlist, tables, iopaths, input_transition, port_load, choice=None):
    """One IOPATH's rise and fall against a lookup of the tables at the input
    transition and the net's load; the worst share of error."""
    instance, pin = choice or first_lookup(netlist, tables)
    entries = iopaths.get((instance.name, pin, OUTPUT_PIN))
    if not entries or len(entries) != 1:
        raise SdfError(f"SDF holds {len(entries or [])} IOPATH lines for {instance.name} {pin}, not one")
    net = instance.pins[OUTPUT_PIN]
    rows = []
    for k, edge in enumerate(("rise", "fall")):
        load = net_load(netlist, tables, net, edge, port_load)
        expected = tables.delay(instance.kind, pin, edge, input_transition, load)
        written = entries[0][k]
        if not expected > 0:
            raise SdfError(f"{instance.name} {pin} {edge}: table gives {expected:.4g} s")
        rows.append({"edge": edge, "load": load, "table": expected, "sdf": written,
                     "error": (written - expected) / expected})
    return {"instance": instance.name, "cell": instance.kind, "pin": pin, "rows": rows,
            "worst": max(abs(row["error"]) for row in rows)}

