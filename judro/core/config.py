# ----------------------------------------------------------------------------
# config.py  Reader for judro.toml
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from judro.core import kit
from judro.core.text import read_text


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class CellConfig:
    name: str
    switching: str
    high: tuple | str
    low: tuple
    role: str
    ring: bool

    @property
    def short(self):
        return self.name.split("__", 1)[-1]


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    ring: bool = True
    shipped: bool = False


# Absolute zero in degrees Celsius
ABSOLUTE_ZERO_C = -273.15


def _number(value, what, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{where}: the {what} must be a number, not {value!r}")


def check_supply(vdd, where):
    _number(vdd, "supply", where)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ConfigError(f"{where}: supply {vdd:g} V must be a finite number above 0 V")


def check_temperature(temp, where):
    _number(temp, "temperature", where)
    if not (math.isfinite(temp) and temp >= ABSOLUTE_ZERO_C):
        raise ConfigError(f"{where}: temperature {temp:g} C must be finite and not below absolute zero "
                          f"({ABSOLUTE_ZERO_C:g} C)")


def check_point(vdd, temp, where):
    """A point's supply and temperature, checked as they are read. ngspice
    takes a supply of zero or below and a temperature below absolute zero,
    and fails much later with a message that names neither."""
    check_supply(vdd, where)
    check_temperature(temp, where)


def flag_words(extrapolation):
    """The words that mark a point from its (value, reason) pairs."""
    return "extrapolated, " + " and ".join(reason for _, reason in extrapolation) if extrapolation else ""


def corner_name(section, vdd, temp):
    """A point named as the kit names its corners, such as tt_n40C_1v60."""
    # Positive temperatures take three digits and negative ones two after
    # the n, as in tt_025C_1v80 and ss_n40C_1v60.
    width = 2 if temp < 0 else 3
    degrees = f"{abs(temp):0{width}.0f}" if float(temp).is_integer() else f"{abs(temp):g}".replace(".", "p")
    volts = f"{vdd:.2f}" if round(vdd, 2) == vdd else f"{vdd:g}"
    return f"{section}_{'n' if temp < 0 else ''}{degrees}C_{volts.replace('.', 'v')}"


@dataclass(frozen=True)
class RingConfig:
    like_stages: int
    enable_cell: str
    enable_netlist: str
    enable_feedback: str
    enable_input: str
    chain_stages: int
    measured_stage: int
    startup_periods: int
    measured_periods: int
    period_margin: float
    step_per_delay: int
    stop_doublings: int
    chain_width_s: float
    chain_step_s: float
    chain_doublings: int
    slew_s: float
    error_pct: float
    error_ps: float
    added_load_f: float

    @property
    def stages(self):
        return self.like_stages + 1


@dataclass(frozen=True)
class PairConfig:
    cell: str
    model: str
    w_um: float
    l_um: float
    ramp_s: float
    settle_s: float
    step_s: float
    bound_ff: float

    def load_line(self, label, node):
        # Drain, gate, source and body; only the gate moves.
        return f"xl{label} 0 {node} 0 0 {self.model} w={self.w_um:g} l={self.l_um:g}"


@dataclass(frozen=True)
class Grid:
    """Points of one sweep: the fit grid, the held-out points and the
    temperatures outside the models' range."""
    name: str
    supplies: tuple
    temperatures: tuple
    fit_supplies: tuple
    fit_temperatures: tuple
    held_out: tuple
    extrapolated: tuple

    def points(self):
        """(vdd, temp, role) for every point, role being fit, held_out or
        extrapolated."""
        found = []
        for vdd in self.supplies:
            for temp in self.temperatures:
                fit = vdd in self.fit_supplies and temp in self.fit_temperatures
                found.append((vdd, temp, "fit" if fit else "held_out"))
        found += [(vdd, temp, "held_out") for vdd, temp in self.held_out]
        found += [(vdd, temp, "extrapolated") for vdd in self.supplies for temp in self.extrapolated]
        return found


@dataclass(frozen=True)
class SweepConfig:
    section: str
    libraries: tuple
    full: Grid
    sample: Grid

    def grid(self, name):
        return {"full": self.full, "sample": self.sample}[name]


@dataclass(frozen=True)
class LibertyConfig:
    libraries: tuple
    corners: tuple
    unshipped: tuple
    sample: tuple
    slew_min_s: float
    slew_max_s: float
    load_min_f: float
    points: int
    pin_slew_s: float
    step_per_ramp: float
    step_min_s: float
    step_max_s: float
    settle_min_s: float
    settle_doublings: int
    settled_pct: float
    maxcap_start_f: tuple
    maxcap_tolerance: float
    maxcap_iterations: int
    refine_share: float
    refine_floor_s: float
    refine_passes: int
    max_points: int
    between_checks: int
    bound_share: float
    bound_floor_s: float
    left_out: dict
    library_corners: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)

    def library_name(self, library, corner):
        return f"judro_{library}__{corner}"

    def corners_of(self, library):
        """The corners of one cell library: those the kit ships it at, then
        the unshipped points."""
        name = getattr(library, "name", library)
        if name not in self.library_corners:
            raise ConfigError(f"{name} is not a [liberty] library ({', '.join(self.libraries)})")
        return self.library_corners[name]

    def sample_of(self, library):
        """The corners of one cell library in the CI sample."""
        name = getattr(library, "name", library)
        self.corners_of(name)
        return self.samples.get(name, ())

    def corner_left_out(self, library, corner):
        """Why a whole corner of one cell library writes no library; None
        when it writes one."""
        return self.left_out.get(f"{getattr(library, 'name', library)}/{corner}")

    def left_out_reason(self, cell, corner):
        """Why a cell, named in full, or its library's whole corner is left
        out of the written library; None when it is written."""
        return self.corner_left_out(cell.split("__", 1)[0], corner) or self.left_out.get(f"{cell}/{corner}")


@dataclass(frozen=True)
class PathsConfig:
    library: str
    designs: tuple
    corners: tuple
    input_transition_s: float
    output_load_f: float
    step_s: float
    settle_per_arrival: float
    settle_doublings: int
    bound_pct: float
    sdf_bound_pct: float
    path_count: int
    solver_calls: int
    vectors_per_path: int
    untimed: dict = field(default_factory=dict)
    others: dict = field(default_factory=dict)

    @property
    def libraries(self):
        """library first, then every other library that [paths] times."""
        return (self.library,) + tuple(self.others)

    def _of(self, library):
        if library == self.library:
            return {"designs": self.designs, "corners": self.corners, "untimed": self.untimed}
        if library not in self.others:
            raise ConfigError(f"[paths] times no library {library} ({', '.join(self.libraries)})")
        return self.others[library]

    def designs_of(self, library):
        return self._of(library)["designs"]

    def corners_of(self, library):
        return self._of(library)["corners"]

    def untimed_of(self, library):
        """(design, corner) to the reason why no path of it is timed."""
        return self._of(library)["untimed"]


@dataclass(frozen=True)
class DriftConfig:
    libraries: tuple
    sample: dict
    reference_slew: int
    reference_load: int
    baselines: str
    matrix_reltol: tuple
    matrix_method: tuple
    matrix_steps: tuple
    step_study: tuple
    spread_factor: float
    ratio_target_pct: float
    ring_budget: float


@dataclass(frozen=True)
class Config:
    root: Path
    pdk: str
    libraries: dict
    models: str
    temperature_range: tuple
    spice: dict
    ring: RingConfig
    pair: PairConfig
    sweep: SweepConfig
    liberty: LibertyConfig
    cells: tuple
    corners: tuple
    paths: PathsConfig
    drift: DriftConfig
    raw: dict = field(repr=False, compare=False)

    def extrapolated(self, temp):
        low, high = self.temperature_range
        return not low <= temp <= high

    def highest_supply(self, library):
        """The highest supply of the corners that the kit ships a library
        at."""
        return max(corner.vdd for corner in self.libraries[getattr(library, "name", library)].shipped)

    def _library_names(self, libraries):
        if libraries is None:
            return [library.name for library in self.cell_libraries()]
        if isinstance(libraries, (str, kit.Library)):
            libraries = [libraries]
        return [getattr(library, "name", library) for library in libraries]

    def supply_reason(self, vdd, libraries=None):
        """Why a supply is extrapolated: it lies above the highest at which
        the kit ships one of the libraries (default: every library that
        holds a [[cell]]). Empty when it is not."""
        limits = {name: self.highest_supply(name) for name in self._library_names(libraries)}
        above = [name for name, limit in limits.items() if vdd > limit]
        if not above:
            return ""

        # Libraries whose highest supplies differ are named with their own
        if len(set(limits.values())) == 1:
            return f"above the kit's highest shipped supply of {limits[above[0]]:g} V"
        return "above the kit's highest shipped supply of " + " and ".join(
            f"{limits[name]:g} V for {name}" for name in above)

    def extrapolation(self, temp, vdd=None, libraries=None):
        """(value, reason) for a temperature outside the models' range and
        for a supply above the kit's highest shipped one."""
        found = []
        if self.extrapolated(temp):
            low, high = self.temperature_range
            found.append((f"{temp:g} C", f"outside the models' {low:g} C to {high:g} C"))
        reason = "" if vdd is None else self.supply_reason(vdd, libraries)
        if reason:
            found.append((f"{vdd:g} V", reason))
        return tuple(found)

    def flag(self, temp, vdd=None, libraries=None):
        """Words that mark a point outside the models' temperature range or
        above the kit's highest shipped supply; empty for neither."""
        return flag_words(self.extrapolation(temp, vdd, libraries))

    def cell(self, name):
        """A cell by its full name, or by its short name: the cell of the
        reference library ([pair] cell's) where that library holds one, else
        the one cell of that short name."""
        found = [cell for cell in self.cells if name in (cell.name, cell.short)]
        if len(found) > 1:
            library = next((library for library in self.libraries.values() if library.owns(self.pair.cell)), None)
            home = [cell for cell in found if library and library.owns(cell.name)]
            if len(home) != 1:
                raise ConfigError(f"cell {name} names {', '.join(cell.name for cell in found)}; give the "
                                  "full name")
            found = home
        if found:
            return found[0]
        raise ConfigError(f"cell {name} is not in judro.toml")

    def stage_cells(self, stage):
        """The cells of the libraries that a stage ([liberty], [sweep] or
        [drift]) lists, in judro.toml's order."""
        libraries = getattr(self, stage).libraries
        return tuple(cell for cell in self.cells if self.library_of(cell).name in libraries)

    def twin_of(self, cell):
        """The cell of the reference library ([pair] cell's) with the same
        short name as a cell of another library; None for a cell of the
        reference library or one without a twin there."""
        home = self.library_of(self.pair.cell)
        cell = self.cell(getattr(cell, "name", cell))
        if home.owns(cell.name):
            return None
        return next((other for other in self.cells if home.owns(other.name) and other.short == cell.short), None)

    def library_of(self, cell):
        """The library of a cell, from the library name before the __ of
        its full name."""
        name = getattr(cell, "name", cell)
        found = [library for library in self.libraries.values() if library.owns(name)]
        if len(found) != 1:
            raise ConfigError(f"cell {name}: its library {name.split('__', 1)[0]} is not a [[kit.library]] "
                              f"({', '.join(self.libraries)})")
        return found[0]

    def cell_libraries(self, cells=None):
        """The libraries of cells (default: every [[cell]]) with their cells
        in judro.toml's order, libraries in the order of [[kit.library]]."""
        names = [getattr(cell, "name", cell) for cell in (self.cells if cells is None else cells)]
        return {library: [name for name in names if library.owns(name)]
                for library in self.libraries.values() if any(library.owns(name) for name in names)}

    def ring_corners(self):
        return tuple(corner for corner in self.corners if corner.ring)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"corner {name} is not in judro.toml")

    def option_line(self):
        return " ".join(f"{key}={value}" for key, value in self.spice.items())


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

SPICE_KEYS = ("reltol", "abstol", "vntol", "gmin", "method")
METHODS    = ("gear", "trap")


def spice_options(table, where="[spice]"):
    """Simulator options checked by key; ngspice would only refuse a bad one
    when the first deck is sent."""
    for key in SPICE_KEYS:
        _require(table, key, where)
    unknown = set(table) - set(SPICE_KEYS)
    if unknown:
        raise ConfigError(f"{where}: unknown keys {sorted(unknown)}")
    for key in SPICE_KEYS[:-1]:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ConfigError(f"{where}: {key} must be a positive number, not {value!r}")
    if table["method"] not in METHODS:
        raise ConfigError(f"{where}: method must be one of {', '.join(METHODS)}, not {table['method']!r}")
    return {key: table[key] for key in SPICE_KEYS}


def _require(table, key, where):
    if key not in table:
        raise ConfigError(f"{where}: missing key '{key}'")
    return table[key]


def _axis(values, where, empty=False):
    try:
        axis = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise ConfigError(f"{where}: not a list of numbers") from None
    if not axis and not empty:
        raise ConfigError(f"{where}: no values")
    if not all(math.isfinite(value) for value in axis):
        raise ConfigError(f"{where}: values must be finite")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise ConfigError(f"{where}: values must rise strictly")
    return axis


def _every_second(axis):
    """Every second point from the first, with the last point added."""
    chosen = axis[::2]
    return chosen if chosen[-1] == axis[-1] else chosen + (axis[-1],)


def _near(value, axis):
    """True when value lies on an axis point, to a millionth of the span."""
    tolerance = 1e-6 * (axis[-1] - axis[0])
    return any(abs(value - point) <= tolerance for point in axis)


# The cubic fit needs four points on each axis.
FIT_POINTS = 4


def _grid(name, table, temperature_range, fit_every_second):
    where = f"[sweep.{name}]"
    supplies = _axis(_require(table, "supplies", where), f"{where} supplies")
    temperatures = _axis(_require(table, "temperatures", where), f"{where} temperatures")
    extrapolated = _axis(table.get("extrapolated", []), f"{where} extrapolated", empty=True)
    for vdd in supplies:
        check_supply(vdd, f"{where} supplies")
    for key, axis in (("temperatures", temperatures), ("extrapolated", extrapolated)):
        for temp in axis:
            check_temperature(temp, f"{where} {key}")
    low, high = temperature_range
    for temp in temperatures:
        if not low <= temp <= high:
            raise ConfigError(f"{where}: {temp:g} C lies outside the models' range; list it under extrapolated")
    for temp in extrapolated:
        if low <= temp <= high:
            raise ConfigError(f"{where}: {temp:g} C lies inside the models' range, so it is not extrapolated")
    if fit_every_second:
        fit_supplies, fit_temperatures = _every_second(supplies), _every_second(temperatures)
    else:
        fit_supplies, fit_temperatures = supplies, temperatures
    if len(fit_supplies) < FIT_POINTS or len(fit_temperatures) < FIT_POINTS:
        raise ConfigError(f"{where}: the cubic fit needs {FIT_POINTS} fit points on each axis")
    held_out = []
    for entry in table.get("held_out", []):
        if not isinstance(entry, list) or len(entry) != 2:
            raise ConfigError(f"{where}: held_out takes [vdd, temp] pairs, not {entry}")
        vdd, temp = _axis(entry[:1], f"{where} held_out")[0], _axis(entry[1:], f"{where} held_out")[0]
        check_point(vdd, temp, f"{where} held_out")
        inside = supplies[0] < vdd < supplies[-1] and temperatures[0] < temp < temperatures[-1]
        if not inside or _near(vdd, supplies) or _near(temp, temperatures):
            raise ConfigError(f"{where}: held-out point ({vdd:g} V, {temp:g} C) must lie inside the "
                              "grid and off it in both axes")
        if (vdd, temp) in held_out:
            raise ConfigError(f"{where}: held-out point ({vdd:g} V, {temp:g} C) is listed twice")
        held_out.append((vdd, temp))
    return Grid(name, supplies, temperatures, fit_supplies, fit_temperatures, tuple(held_out), extrapolated)


LIBERTY_POSITIVE = ("slew_min_s", "slew_max_s", "load_min_f", "pin_slew_s", "step_per_ramp", "step_min_s",
                    "step_max_s", "settle_min_s", "settled_pct", "maxcap_tolerance", "refine_share", "refine_floor_s",
                    "bound_share", "bound_floor_s")


def _stage_libraries(table, where, cells):
    """A stage's libraries: names of [[kit.library]] entries that hold a
    [[cell]], each once."""
    names = _require(table, "libraries", where)
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise ConfigError(f"{where}: libraries takes a list of [[kit.library]] names")
    if len(set(names)) != len(names):
        raise ConfigError(f"{where}: libraries names a library twice")
    for name in names:
        if not any(cell.startswith(f"{name}__") for cell in cells):
            raise ConfigError(f"{where}: library {name} is not a [[kit.library]] that holds a [[cell]]")
    return tuple(names)


def _liberty(table, corners, cells, libraries):
    where = "[liberty]"
    table = dict(table)
    names = _stage_libraries(table, where, cells)
    left_out = table.pop("left_out", {})
    samples = table.pop("sample", {})
    if not isinstance(samples, dict):
        raise ConfigError(f"{where}: sample is a table of corner lists by library, as [liberty.sample]")
    if "header" in table:
        raise ConfigError(f"{where}: header is not typed here; each [[kit.library]] names its own")
    if "corners" in table:
        raise ConfigError(f"{where}: corners is not typed; every shipped corner is written, and unshipped "
                          "names the other points")
    unshipped = table.get("unshipped", [])
    if not (isinstance(unshipped, list) and all(isinstance(name, str) for name in unshipped)):
        raise ConfigError(f"{where}: unshipped takes a list of corner names")
    for name in unshipped:
        corner = next((corner for corner in corners if corner.name == name), None)
        if corner is None:
            raise ConfigError(f"{where}: unshipped corner {name} is not a [[corner]]")
        if corner.shipped:
            raise ConfigError(f"{where}: unshipped corner {name} is shipped by the kit")
    if len(set(unshipped)) != len(unshipped):
        raise ConfigError(f"{where}: unshipped names a corner twice")

    # Each library is written at the corners the kit ships it at and at the
    # unshipped points; a corner that only another library ships is not its.
    library_corners = {}
    for name in names:
        own = {corner.name for corner in libraries[name].shipped}
        library_corners[name] = tuple(corner.name for corner in corners if corner.shipped and corner.name in own) \
            + tuple(unshipped)
    every = tuple(corner.name for corner in corners
                  if any(corner.name in found for found in library_corners.values()))
    try:
        setting = LibertyConfig(left_out=dict(left_out), **dict(table, libraries=names, corners=every,
                                unshipped=tuple(unshipped), sample=(), library_corners=library_corners,
                                maxcap_start_f=tuple(table.get("maxcap_start_f", ()))))
    except TypeError as error:
        raise ConfigError(f"{where}: {error}") from error
    for key in LIBERTY_POSITIVE:
        value = getattr(setting, key)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ConfigError(f"{where}: {key} must be a positive number")
    if not setting.slew_min_s < setting.pin_slew_s <= setting.slew_max_s:
        raise ConfigError(f"{where}: pin_slew_s must lie on the slew axis")
    if setting.step_min_s > setting.step_max_s:
        raise ConfigError(f"{where}: step_min_s is larger than step_max_s")
    if not (isinstance(setting.points, int) and setting.points >= 2):
        raise ConfigError(f"{where}: points must be an integer of at least 2")
    if not (isinstance(setting.max_points, int) and setting.max_points >= setting.points):
        raise ConfigError(f"{where}: max_points must be an integer no smaller than points")
    if not (isinstance(setting.between_checks, int) and setting.between_checks >= 0):
        raise ConfigError(f"{where}: between_checks must be an integer of 0 or more")
    if not (isinstance(setting.refine_passes, int) and setting.refine_passes >= 0):
        raise ConfigError(f"{where}: refine_passes must be an integer of 0 or more")
    for key in ("settle_doublings", "maxcap_iterations"):
        if not (isinstance(getattr(setting, key), int) and getattr(setting, key) >= 1):
            raise ConfigError(f"{where}: {key} must be a positive integer")
    low_high = _axis(setting.maxcap_start_f, f"{where} maxcap_start_f")
    if len(low_high) != 2 or low_high[0] <= 0:
        raise ConfigError(f"{where}: maxcap_start_f takes two rising positive loads")

    # Left-out cells and corners, each of its own library's corners
    for key, reason in setting.left_out.items():
        owner, _, corner = key.rpartition("/")
        library = owner.split("__", 1)[0]
        if library not in names or (owner != library and owner not in cells) or "/" in owner \
                or corner not in library_corners[library] or not isinstance(reason, str) or not reason.strip():
            raise ConfigError(f"{where}: left_out takes \"CELL/CORNER\" or \"LIBRARY/CORNER\" = \"reason\", with "
                              f"the cell named in full as in [[cell]] and a corner of its library, not {key!r}")

    # CI sample, by library
    unknown = sorted(set(samples) - set(names))
    if unknown:
        raise ConfigError(f"{where}: sample names {unknown[0]}, which is not a [liberty] library")
    for name in names:
        listed = samples.get(name)
        if not (isinstance(listed, list) and listed and all(isinstance(corner, str) for corner in listed)):
            raise ConfigError(f"{where}: sample takes a list of corner names for {name}")
        if len(set(listed)) != len(listed):
            raise ConfigError(f"{where}: sample names a corner of {name} twice")
        for corner in listed:
            if corner not in library_corners[name]:
                raise ConfigError(f"{where}: sample corner {corner} is not a corner of {name}")
            reason = setting.corner_left_out(name, corner)
            if reason:
                raise ConfigError(f"{where}: sample corner {corner} of {name} has no library ({reason})")
        setting.samples[name] = tuple(listed)
    sampled = {corner for listed in setting.samples.values() for corner in listed}
    return replace(setting, sample=tuple(name for name in every if name in sampled))


PATHS_POSITIVE = ("input_transition_s", "output_load_f", "step_s", "settle_per_arrival", "bound_pct",
                  "sdf_bound_pct")


def _paths_of(library, designs, corners, liberty, where, untimed=None):
    """Checked designs, corners and untimed pairs of one library of
    [paths]."""
    if not designs or not all(isinstance(name, str) and name.isidentifier() for name in designs):
        raise ConfigError(f"{where}: designs takes the names of designs/NAME.v")
    if len(set(designs)) != len(designs):
        raise ConfigError(f"{where}: designs names a design twice")
    for name in corners:
        if name not in liberty.corners_of(library):
            raise ConfigError(f"{where}: corner {name} is not a [liberty] corner of {library}")
        reason = liberty.corner_left_out(library, name)
        if reason:
            raise ConfigError(f"{where}: corner {name} has no library ({reason})")
    if not corners:
        raise ConfigError(f"{where}: corners is empty")
    return {"designs": tuple(designs), "corners": tuple(corners),
            "untimed": _untimed(untimed or {}, designs, corners, where)}


def _untimed(table, designs, corners, where):
    """Pairs of "DESIGN/CORNER" = "reason" whose vector search finds no
    sensitised path."""
    if not isinstance(table, dict):
        raise ConfigError(f"{where}: untimed takes \"DESIGN/CORNER\" = \"reason\" entries")
    found = {}
    for key, reason in table.items():
        design, _, corner = key.partition("/")
        if design not in designs or corner not in corners:
            raise ConfigError(f"{where}: untimed {key} names no design and corner of its designs and corners")
        if not (isinstance(reason, str) and reason.strip()):
            raise ConfigError(f"{where}: untimed {key} needs its reason")
        found[(design, corner)] = reason
    return found


def _paths(table, liberty):
    where = "[paths]"

    # A subtable named for another [liberty] library gives its own designs
    # and corners
    untimed = table.get("untimed", {})
    others = {key: value for key, value in table.items() if isinstance(value, dict) and key != "untimed"}
    table = {key: value for key, value in table.items() if key not in others and key != "untimed"}
    try:
        setting = PathsConfig(**dict(table, designs=tuple(table.get("designs", ())),
                                     corners=tuple(table.get("corners", ()))))
    except TypeError as error:
        raise ConfigError(f"{where}: {error}") from error
    for key in PATHS_POSITIVE:
        value = getattr(setting, key)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ConfigError(f"{where}: {key} must be a positive number")
    if not (isinstance(setting.settle_doublings, int) and setting.settle_doublings >= 0):
        raise ConfigError(f"{where}: settle_doublings must be an integer of 0 or more")
    for key in ("path_count", "solver_calls", "vectors_per_path"):
        value = getattr(setting, key)
        if not (isinstance(value, int) and not isinstance(value, bool) and value >= 1):
            raise ConfigError(f"{where}: {key} must be an integer of 1 or more")
    if setting.library not in liberty.libraries:
        raise ConfigError(f"{where}: library must name one of the [liberty] libraries "
                          f"({', '.join(liberty.libraries)}), not {setting.library!r}")
    own = _paths_of(setting.library, setting.designs, setting.corners, liberty, where, untimed)

    found = {}
    for library, subtable in others.items():
        inside = f"[paths.{library}]"
        if library not in liberty.libraries or library == setting.library:
            raise ConfigError(f"{inside}: names no other [liberty] library ({', '.join(liberty.libraries)})")
        unknown = sorted(set(subtable) - {"designs", "corners", "untimed"})
        if unknown:
            raise ConfigError(f"{inside}: unknown key '{unknown[0]}'; it takes designs, corners and untimed")
        designs, corners = (_require(subtable, key, inside) for key in ("designs", "corners"))
        if not (isinstance(designs, list) and isinstance(corners, list)):
            raise ConfigError(f"{inside}: designs and corners take lists of names")
        found[library] = _paths_of(library, designs, corners, liberty, inside, subtable.get("untimed"))
    return replace(setting, untimed=own["untimed"], others=found)


def _drift_sample(table, libraries, corners):
    """The CI sample: for every library of [drift], the ring corners at
    which CI measures its cells."""
    where = "[drift.sample]"
    if not isinstance(table, dict):
        raise ConfigError(f"{where}: takes one list of ring corners per [drift] library")
    ring = [corner.name for corner in corners if corner.ring]
    for library, names in table.items():
        if library not in libraries:
            raise ConfigError(f"{where}: {library} is not one of the [drift] libraries ({', '.join(libraries)})")
        if not (isinstance(names, list) and names and all(isinstance(name, str) for name in names)):
            raise ConfigError(f"{where}: {library} takes a list of one or more ring corners")
        if len(set(names)) != len(names):
            raise ConfigError(f"{where}: {library} names a corner twice")
        for name in names:
            if not any(corner.name == name for corner in corners):
                raise ConfigError(f"{where}: {library}: corner {name} is not a [[corner]]")
            if name not in ring:
                raise ConfigError(f"{where}: {library}: corner {name} is not a ring corner ({', '.join(ring)})")
    missing = [library for library in libraries if library not in table]
    if missing:
        raise ConfigError(f"{where}: no corners for {', '.join(missing)}, a library of [drift]")
    return {library: tuple(table[library]) for library in libraries}


def _drift(table, spice, ring, liberty, cells, corners):
    where = "[drift]"
    table = dict(table)
    table["libraries"] = _stage_libraries(table, where, cells)
    table["sample"] = _drift_sample(_require(table, "sample", where), table["libraries"], corners)
    for key in ("matrix_reltol", "matrix_method", "matrix_steps", "step_study"):
        table[key] = tuple(_require(table, key, where))
    try:
        setting = DriftConfig(**table)
    except TypeError as error:
        raise ConfigError(f"{where}: {error}") from error
    if not (isinstance(setting.reference_slew, int) and 1 <= setting.reference_slew <= liberty.points):
        raise ConfigError(f"{where}: reference_slew must be a slew of the Liberty grid, 1 to {liberty.points}")
    if setting.reference_load != 1:
        raise ConfigError(f"{where}: reference_load must be 1, because only the first load is on every cell's grid")
    for value in setting.matrix_reltol:
        spice_options(dict(spice, reltol=value), f"{where} matrix_reltol")
    for value in setting.matrix_method:
        spice_options(dict(spice, method=value), f"{where} matrix_method")
    for key in ("matrix_steps", "step_study"):
        values = getattr(setting, key)
        if not values or not all(isinstance(value, int) and value > 0 for value in values):
            raise ConfigError(f"{where}: {key} takes positive whole numbers of steps per stage delay")
    for key in ("matrix_reltol", "matrix_method", "matrix_steps", "step_study"):
        if len(set(getattr(setting, key))) != len(getattr(setting, key)):
            raise ConfigError(f"{where}: {key} lists a value twice")
    if (spice["reltol"] not in setting.matrix_reltol or spice["method"] not in setting.matrix_method
            or ring.step_per_delay not in setting.matrix_steps):
        raise ConfigError(f"{where}: the matrix must hold the signature's own reltol, method and the ring "
                          "bench's step")
    for key in ("spread_factor", "ratio_target_pct"):
        value = getattr(setting, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"{where}: {key} must be a positive number")
    value = setting.ring_budget
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 1):
        raise ConfigError(f"{where}: ring_budget must be a number larger than 1")
    if not setting.baselines or not isinstance(setting.baselines, str):
        raise ConfigError(f"{where}: baselines names the folder of the baselines")
    return setting


CORNER_KEYS = ("name", "section", "vdd", "temp", "ring")


def _shipped(libraries):
    """The corners that the libraries ship, each named once, in the order
    of the first library that ships it; one name must mean one point."""
    found = {}
    for library in libraries:
        for corner in library.shipped:
            check_point(corner.vdd, corner.temp, f"{corner.path}: corner {corner.name}")
            other = found.setdefault(corner.name, corner)
            if (other.section, other.vdd, other.temp) != (corner.section, corner.vdd, corner.temp):
                raise ConfigError(f"corner {corner.name} is {other.section}, {other.vdd:g} V, {other.temp:g} C in "
                                  f"{other.path} and {corner.section}, {corner.vdd:g} V, {corner.temp:g} C in "
                                  f"{corner.path}")
    return list(found.values())


def _cell_names(raw, libraries):
    """Each [[cell]], [ring] enable_cell and [pair] cell named in full, of a
    listed library and a subcircuit of its CDL."""
    named = [(f"[[cell]] {entry.get('name')}", entry.get("name")) for entry in raw.get("cell", [])]
    named += [("[ring] enable_cell", raw.get("ring", {}).get("enable_cell")),
              ("[pair] cell", raw.get("pair", {}).get("cell"))]
    for where, name in named:
        if not isinstance(name, str) or "__" not in name:
            raise ConfigError(f"{where}: a cell is named in full, as LIBRARY__CELL, not {name!r}")
        prefix = name.split("__", 1)[0]
        if prefix not in libraries:
            raise ConfigError(f"{where}: library {prefix} is not a [[kit.library]] ({', '.join(libraries)})")
        library = libraries[prefix]
        if name not in library.subcircuits():
            raise ConfigError(f"{where}: {name} is not a subcircuit of the cdl {library.cdl}")
    listed = [name for _, name in named[:-2]]
    twice = sorted({name for name in listed if listed.count(name) > 1})
    if twice:
        raise ConfigError(f"[[cell]] {twice[0]}: listed twice")


def _corners(entries, shipped):
    """Every corner that the kit ships a library for, in the kit's order,
    then the other [[corner]] entries in theirs. A shipped corner takes its
    section, supply and temperature from the kit; only the other points type
    them, and a shipped corner not listed runs no ring bench."""
    from_kit = {corner.name: corner for corner in shipped}
    corners = []
    for entry in entries:
        name = _require(entry, "name", "[[corner]]")
        where = f"[[corner]] {name}"
        unknown = set(entry) - set(CORNER_KEYS)
        if unknown:
            raise ConfigError(f"{where}: unknown keys {sorted(unknown)}")
        if not isinstance(entry.get("ring", True), bool):
            raise ConfigError(f"{where}: ring must be true or false")
        if any(corner.name == name for corner in corners):
            raise ConfigError(f"{where}: listed twice")
        if name in from_kit:
            typed = [key for key in ("section", "vdd", "temp") if key in entry]
            if typed:
                raise ConfigError(f"{where}: the kit ships this corner, so {', '.join(typed)} come from its "
                                  "library and are not typed")
            found = from_kit[name]
            corners.append(Corner(name, found.section, found.vdd, found.temp, entry.get("ring", True), True))
            continue
        section = _require(entry, "section", where)
        if section not in kit.SECTIONS:
            raise ConfigError(f"{where}: unknown model section {section!r}")
        vdd, temp = _require(entry, "vdd", where), _require(entry, "temp", where)
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in (vdd, temp)):
            raise ConfigError(f"{where}: vdd and temp must be numbers")
        vdd, temp = float(vdd), float(temp)
        check_point(vdd, temp, where)
        if name != corner_name(section, vdd, temp):
            raise ConfigError(f"{where}: {section}, {vdd:g} V and {temp:g} C are named "
                              f"{corner_name(section, vdd, temp)}")
        corners.append(Corner(name, section, vdd, temp, entry.get("ring", True)))
    listed = {corner.name: corner for corner in corners}
    kit_order = [listed.get(found.name) or Corner(found.name, found.section, found.vdd, found.temp, False, True)
                 for found in shipped]
    return kit_order + [corner for corner in corners if not corner.shipped]


def load(root="."):
    root = Path(root).resolve()
    path = root / "judro.toml"
    if not path.is_file():
        raise ConfigError(f"{path} not found")
    try:
        raw = tomllib.loads(read_text(path, "configuration", ConfigError))
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error

    kit_table = _require(raw, "kit", "judro.toml")
    unknown = set(kit_table) - {"pdk", "models", "temperature_range", "library"}
    if unknown:
        raise ConfigError(f"[kit]: unknown keys {sorted(unknown)}")
    kit.model_file(_require(kit_table, "pdk", "[kit]"), _require(kit_table, "models", "[kit]"))
    try:
        libraries = kit.read_libraries(_require(kit_table, "library", "[kit]"))
    except kit.KitError as error:
        raise ConfigError(str(error)) from None
    _cell_names(raw, libraries)
    cell_names = {entry.get("name") for entry in raw.get("cell", [])}
    spice = spice_options(_require(raw, "spice", "judro.toml"))

    ring_table = _require(raw, "ring", "judro.toml")
    try:
        ring = RingConfig(**ring_table)
    except TypeError as error:
        raise ConfigError(f"[ring]: {error}") from error
    if ring.like_stages % 2:
        raise ConfigError("[ring]: like_stages must be even, so the ring inverts")
    if not 1 < ring.measured_stage < ring.chain_stages:
        raise ConfigError("[ring]: measured_stage must lie inside the chain")
    if ring.added_load_f <= 0:
        raise ConfigError("[ring]: added_load_f must be positive")

    try:
        pair = PairConfig(**_require(raw, "pair", "judro.toml"))
    except TypeError as error:
        raise ConfigError(f"[pair]: {error}") from error
    for key in ("w_um", "l_um", "ramp_s", "settle_s", "step_s", "bound_ff"):
        if not getattr(pair, key) > 0:
            raise ConfigError(f"[pair]: {key} must be positive")

    temperature_range = _axis(_require(kit_table, "temperature_range", "[kit]"), "[kit] temperature_range")
    if len(temperature_range) != 2:
        raise ConfigError("[kit] temperature_range takes the lowest and highest temperature")
    sweep_table = _require(raw, "sweep", "judro.toml")
    sweep = SweepConfig(
        section=_require(sweep_table, "section", "[sweep]"),
        libraries=_stage_libraries(sweep_table, "[sweep]", cell_names),
        full=_grid("full", _require(sweep_table, "full", "[sweep]"), temperature_range, True),
        sample=_grid("sample", _require(sweep_table, "sample", "[sweep]"), temperature_range, False),
    )

    cells = []
    for entry in _require(raw, "cell", "judro.toml"):
        high = entry.get("high", [])
        cells.append(CellConfig(
            name=_require(entry, "name", "[[cell]]"),
            switching=_require(entry, "switching", "[[cell]]"),
            high=high if isinstance(high, str) else tuple(high),
            low=tuple(entry.get("low", [])),
            role=entry.get("role", "test"),
            ring=bool(entry.get("ring", False)),
        ))

    # The corners that the libraries of the cells ship; a library without a
    # cell is read and checked, and adds none.
    holding = [library for library in libraries.values()
               if any(library.owns(cell.name) for cell in cells)]
    corners = _corners(_require(raw, "corner", "judro.toml"), _shipped(holding))
    liberty = _liberty(_require(raw, "liberty", "judro.toml"), corners, cell_names, libraries)
    paths = _paths(_require(raw, "paths", "judro.toml"), liberty)
    drift = _drift(_require(raw, "drift", "judro.toml"), spice, ring, liberty, cell_names, corners)

    return Config(
        root=root,
        pdk=_require(kit_table, "pdk", "[kit]"),
        libraries=libraries,
        models=_require(kit_table, "models", "[kit]"),
        temperature_range=temperature_range,
        spice=spice,
        ring=ring,
        pair=pair,
        sweep=sweep,
        liberty=liberty,
        cells=tuple(cells),
        corners=tuple(corners),
        paths=paths,
        drift=drift,
        raw=raw,
    )
