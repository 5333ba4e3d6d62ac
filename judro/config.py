# ----------------------------------------------------------------------------
# config.py  Reader for judro.toml
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path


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
class Config:
    root: Path
    pdk: str
    library: str
    models: str
    spice: dict
    ring: RingConfig
    pair: PairConfig
    cells: tuple
    corners: tuple
    raw: dict = field(repr=False, compare=False)

    def cell(self, name):
        for cell in self.cells:
            if name in (cell.name, cell.short):
                return cell
        raise ConfigError(f"cell {name} is not in judro.toml")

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


def _require(table, key, where):
    if key not in table:
        raise ConfigError(f"{where}: missing key '{key}'")
    return table[key]


def load(root="."):
    root = Path(root).resolve()
    path = root / "judro.toml"
    if not path.is_file():
        raise ConfigError(f"{path} not found")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error

    kit = _require(raw, "kit", "judro.toml")
    spice = _require(raw, "spice", "judro.toml")
    for key in SPICE_KEYS:
        _require(spice, key, "[spice]")
    unknown = set(spice) - set(SPICE_KEYS)
    if unknown:
        raise ConfigError(f"[spice]: unknown keys {sorted(unknown)}")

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

    corners = []
    for entry in _require(raw, "corner", "judro.toml"):
        corners.append(Corner(
            name=_require(entry, "name", "[[corner]]"),
            section=_require(entry, "section", "[[corner]]"),
            vdd=float(_require(entry, "vdd", "[[corner]]")),
            temp=float(_require(entry, "temp", "[[corner]]")),
        ))

    return Config(
        root=root,
        pdk=_require(kit, "pdk", "[kit]"),
        library=_require(kit, "library", "[kit]"),
        models=_require(kit, "models", "[kit]"),
        spice={key: spice[key] for key in SPICE_KEYS},
        ring=ring,
        pair=pair,
        cells=tuple(cells),
        corners=tuple(corners),
        raw=raw,
    )
