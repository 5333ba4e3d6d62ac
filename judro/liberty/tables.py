# ----------------------------------------------------------------------------
# tables.py  Lookup of the pin capacitances and timing tables of a written
#            library
# ----------------------------------------------------------------------------

from pathlib import Path

from judro.core.deck import OUTPUT_PIN
from judro.core.text import read_text
from judro.liberty import writer as liberty_module


class TablesError(Exception):
    pass


class Tables:
    """Pin capacitances and timing tables of the cells of one library."""

    def __init__(self, path):
        text = read_text(path, "library", TablesError)
        try:
            self.library = liberty_module.parse(text).one("library")
        except liberty_module.LibertyError as error:
            raise TablesError(f"{path}: {error}") from None
        self.time_unit = liberty_module.unit_scale(self.library.attributes["time_unit"], "s")
        units = [arguments for name, arguments in self.library.complex if name == "capacitive_load_unit"]
        if len(units) != 1:
            raise TablesError(f"{path}: no capacitive_load_unit")
        self.capacitance_unit = float(units[0][0]) * {"ff": 1e-15, "pf": 1e-12}[units[0][1].lower()]
        self.templates = {group.arguments[0]: group for group in self.library.find("lu_table_template")}

    def cell(self, name):
        try:
            return self.library.one("cell", name)
        except liberty_module.LibertyError as error:
            raise TablesError(str(error)) from None

    def capacitance(self, cell, pin, edge):
        group = self.cell(cell).one("pin", pin)
        key = f"{edge}_capacitance"
        value = group.attributes.get(key, group.attributes.get("capacitance"))
        if value is None:
            raise TablesError(f"{cell}/{pin} has no capacitance")
        return float(value) * self.capacitance_unit

    def groups(self, cell, pin):
        return [group for group in self.cell(cell).one("pin", OUTPUT_PIN).find("timing")
                if group.attributes.get("related_pin") == pin]

    def timing(self, cell, pin, sense=None):
        """The timing group of an input, of one sense where given; a
        non-unate input has two, and is refused without a sense."""
        found = [group for group in self.groups(cell, pin)
                 if sense is None or group.attributes.get("timing_sense") == sense]
        if len(found) != 1:
            raise TablesError(f"{cell} {pin} -> {OUTPUT_PIN} has {len(found)} timing groups"
                           + (f" of sense {sense}" if sense else "") + ", not one")
        return found[0]

    def lookup(self, timing, kind, slew, load):
        """One table of a timing group at slew (s) and load (F), in s."""
        group = timing.one(kind)
        template = self.templates.get(group.arguments[0])
        if template is None or template.attributes.get("variable_1") != "input_net_transition":
            raise TablesError(f"{kind}: template {group.arguments[0]} does not index input_net_transition first")
        try:
            table = liberty_module.Table.from_group(self._indexed(group, template))
            value = table.at(slew / self.time_unit, load / self.capacitance_unit)
        except liberty_module.LibertyError as error:
            raise TablesError(f"{kind}: {error}") from None
        return value * self.time_unit

    @staticmethod
    def _indexed(group, template):
        """The table with the template's indices where it gives none."""
        given = {name for name, _ in group.complex}
        extra = [(name, arguments) for name, arguments in template.complex
                 if name in ("index_1", "index_2") and name not in given]
        if not extra:
            return group
        return liberty_module.Group(group.kind, group.arguments, group.attributes, group.complex + extra, group.groups)

    def delay(self, cell, pin, edge, slew, load):
        """cell_rise or cell_fall of one arc at slew (s) and load (F), in s."""
        try:
            return self.lookup(self.timing(cell, pin), f"cell_{edge}", slew, load)
        except TablesError as error:
            raise TablesError(f"{cell} {pin} {error}") from None
