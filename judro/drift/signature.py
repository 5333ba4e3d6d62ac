# ----------------------------------------------------------------------------
# signature.py  Cell signatures, baselines and their comparison
# ----------------------------------------------------------------------------

import csv
import hashlib
import io
import math
import time
from dataclasses import dataclass, replace
from pathlib import Path

from judro.core import cache as cache_module
from judro.core import config as config_module
from judro.core import kit
from judro.core.deck import Point
from judro.core.files import run_folder
from judro.core.text import read_text
from judro.liberty import arcs as arcs_module
from judro.liberty import writer as liberty
from judro.ring import report, rings
from judro.ring.sweep import ring_name


class SignatureError(Exception):
    """A baseline or limits file is missing, garbled or of another run."""


# ----------------------------------------------------------------------------
# Figures and their kinds
# ----------------------------------------------------------------------------

RING_FIGURES = ("d_ring", "d_stage", "ratio", "cs", "rsw")
KINDS        = RING_FIGURES + ("delay", "transition", "capacitance")

# Scale of each kind in the files: ps, fF and kohm
SCALE = {"d_ring": 1e-12, "d_stage": 1e-12, "ratio": 1.0, "cs": 1e-15, "rsw": 1e3,
         "delay": 1e-12, "transition": 1e-12, "capacitance": 1e-15}
UNITS_LINE = ("# times in ps, capacitances in fF, rsw in kohm; ratio is d_stage over the inv_4 ring's; "
              "arc figures at the reference point")

PREFIXES = (("cell_rise_", "delay"), ("cell_fall_", "delay"),
            ("rise_transition_", "transition"), ("fall_transition_", "transition"),
            ("rise_capacitance_", "capacitance"), ("fall_capacitance_", "capacitance"))


def kind(figure):
    if figure in RING_FIGURES:
        return figure
    for prefix, name in PREFIXES:
        if figure.startswith(prefix) and len(figure) > len(prefix):
            return name
    raise SignatureError(f"figure {figure!r} is of no known kind")


def arc_names(arcs):
    """(delay figure, transition figure, arc, output edge) of every timing
    group and output edge; a pin with two senses names each."""
    senses = {}
    for arc in arcs:
        senses.setdefault(arc.pin, []).append(arc.sense)
    names = []
    for arc in arcs:
        suffix = "" if len(senses[arc.pin]) == 1 else (
            "_pos" if arc.sense == arcs_module.POSITIVE else "_neg")
        for edge in ("rise", "fall"):
            names.append((f"cell_{edge}_{arc.pin}{suffix}", f"{edge}_transition_{arc.pin}{suffix}", arc, edge))
    return names


def pin_names(inputs):
    return [f"{edge}_capacitance_{pin}" for pin in inputs for edge in ("rise", "fall")]


def expected_figures(function, netlist_path, cell):
    """Every figure that a cell's row must hold."""
    ports = arcs_module.cell_ports(Path(netlist_path).read_text(), cell)
    inputs = arcs_module.signal_inputs(ports)
    arcs = arcs_module.cell_arcs(arcs_module.parse_function(function), inputs)
    names = [name for delay, transition, _, _ in arc_names(arcs) for name in (delay, transition)]
    return list(RING_FIGURES) + names + pin_names(inputs)


def arc_figures(arcs, inputs, runs):
    """Delay and transition of every group and output edge, both of the
    side state with the largest delay, and each input's capacitance per
    input edge, largest over the runs that switch it. The Liberty tables
    take the same delay, and the largest transition over the side states
    (writer.groups_of).

    runs maps (pin, sense, state) to both input edges of one run.
    """
    figures = {}
    for delay_name, transition_name, arc, edge in arc_names(arcs):
        input_edge = arc.input_edge(edge)
        edges = []
        for state in arc.states:
            if (arc.pin, arc.sense, state) not in runs:
                raise SignatureError(f"no run of {arc.pin} {arc.sense} at {state}")
            edges.append(runs[(arc.pin, arc.sense, state)][input_edge])
        worst = liberty.worst_state([found["delay"] for found in edges])
        figures[delay_name] = edges[worst]["delay"]
        figures[transition_name] = edges[worst]["transition"]
    for pin in inputs:
        mine = [found for (name, _, _), found in runs.items() if name == pin]
        if not mine:
            raise SignatureError(f"no run switches {pin}")
        for edge in ("rise", "fall"):
            figures[f"{edge}_capacitance_{pin}"] = max(found[edge]["capacitance"] for found in mine)
    return figures


# ----------------------------------------------------------------------------
# Simulator settings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    """reltol, integration method, steps per estimated stage delay and any
    other [spice] options as (key, value) pairs."""
    reltol: float
    method: str
    steps: int
    others: tuple = ()

    def label(self):
        extra = "".join(f", {key} {value:g}" for key, value in self.others)
        return f"reltol {self.reltol:g}, {self.method}, 1/{self.steps}{extra}"

    def plain(self):
        return [self.reltol, self.method, self.steps] + ([self.others] if self.others else [])


def own_setting(config):
    return Setting(config.spice["reltol"], config.spice["method"], config.ring.step_per_delay)


def matrix(config):
    drift = config.drift
    return [Setting(reltol, method, steps) for reltol in drift.matrix_reltol
            for method in drift.matrix_method for steps in drift.matrix_steps]


def configured(config, setting):
    """config with one setting's options and steps. The arc deck's step scales
    with the ring's from the signature's own, so twice the steps per stage
    delay halves both, and the own setting leaves the arc deck as judro
    liberty runs it."""
    spice = dict(config.spice, reltol=setting.reltol, method=setting.method, **dict(setting.others))
    ring = replace(config.ring, step_per_delay=setting.steps)
    scale = setting.steps / config.ring.step_per_delay
    arcs = config.liberty
    if scale != 1:
        arcs = replace(arcs, step_per_ramp=arcs.step_per_ramp * scale, step_min_s=arcs.step_min_s / scale,
                       step_max_s=arcs.step_max_s / scale)
    return replace(config, spice=spice, ring=ring, liberty=arcs)


def reference_point(config):
    """Slew and load of every arc figure, on every cell's Liberty grid."""
    setting = config.liberty
    slews = liberty.axis(setting.slew_min_s, setting.slew_max_s, setting.points)
    return slews[config.drift.reference_slew - 1], setting.load_min_f


def bench_settings(config):
    """The ring and arc deck settings that a figure depends on besides the
    simulator options."""
    ring, arcs = config.ring, config.liberty
    slew, load = reference_point(config)
    found = {f"ring_{key}": getattr(ring, key) for key in (
        "like_stages", "enable_cell", "enable_feedback", "enable_input", "chain_stages", "measured_stage",
        "startup_periods", "measured_periods", "period_margin", "step_per_delay", "stop_doublings",
        "chain_width_s", "chain_step_s", "chain_doublings", "slew_s")}
    found.update({f"arc_{key}": getattr(arcs, key) for key in (
        "step_per_ramp", "step_min_s", "step_max_s", "settle_min_s", "settle_doublings", "settled_pct")})
    found.update(reference_slew_s=float(f"{slew:.6g}"), reference_load_f=load)
    found.update(template_digests(config))
    return found


def template_digests(config):
    return {f"{name}_deck_sha256": hashlib.sha256((config.root / template).read_bytes()).hexdigest()
            for name, template in (("ring", rings.TEMPLATE), ("arc", arcs_module.TEMPLATE))}


# ----------------------------------------------------------------------------
# Tasks
# ----------------------------------------------------------------------------
# Options and steps travel in the commands of every run, so one deck and one
# session serve every setting.

def _cache(config, cache):
    return cache_module.Cache(Path(cache) if cache else config.root / "build" / "cache")


def _note(progress, what, setting, result, ran):
    if progress is not None:
        status = f"failed: {result['failed']}" if "failed" in result else ("cached" if result.get("cached") else ran)
        progress.put({"line": f"{what} {setting.label()}: {status}"})


def ring_task(root, cell, corner, settings, netlists=None, models=None, folder=None, cache=None,
              enable=None, progress=None):
    """One cell's ring at one corner under each setting."""
    config = config_module.load(root)
    corner = config.corner(corner)
    cell = config.cell(cell)
    models = models or kit.models_line(config, corner.section)
    label = ring_name(config, cell.name)
    folder = Path(folder) if folder else run_folder(config.root, f"signature-ring-{label}-{corner.name}")
    paths = rings.netlist_paths(config, cell.name, netlists or {})
    found = {"cell": cell.name, "corner": corner.name, "netlists": [str(path) for path in paths], "runs": []}
    bench = None
    for setting in settings:
        setting = Setting(*setting)
        try:
            if bench is None:
                bench = rings.RingBench(config, cell.name, paths, models, folder, _cache(config, cache),
                                        added=False, enable=enable)
                found.update(ngspice=bench.base["ngspice"], enable=str(bench.enable))
            bench.config = configured(config, setting)
            result = bench.measure(Point(corner.vdd, corner.temp))
        except Exception as error:
            result = {"failed": f"{type(error).__name__}: {error}"}
        result["setting"] = setting.plain()
        found["runs"].append(result)
        _note(progress, f"ring {label} {corner.name}", setting, result, "run")
    return found


def arc_task(root, cell, corner, function, settings, netlist=None, models=None, folder=None, cache=None,
             header_path=None, progress=None):
    """One cell's arcs and pins at the reference point under each setting,
    on the deck that judro liberty builds."""
    config = config_module.load(root)
    corner = config.corner(corner)
    label = ring_name(config, config.cell(cell).name)
    slew, load = reference_point(config)
    point = Point(corner.vdd, corner.temp)
    found = {"cell": cell, "corner": corner.name, "runs": []}
    bench = None
    for setting in settings:
        setting = Setting(*setting)
        try:
            if bench is None:
                header = liberty.read_header(header_path or liberty.kit_library(config, cell))
                folder = folder or run_folder(config.root, f"signature-arcs-{label}-{corner.name}")
                bench = liberty.arc_bench(config, cell, corner, function, header, models, folder, cache, netlist)
                found.update(ngspice=bench.base["ngspice"], netlist=str(bench.netlist))
            own = configured(config, setting)
            bench.config, bench.setting = own, own.liberty
            before = bench.transients
            runs = {(arc.pin, arc.sense, state): bench.edges(point, arc.pin, state, slew, load,
                                                             config.liberty.settle_min_s)
                    for arc in bench.arcs for state in arc.states}
            result = {"figures": arc_figures(bench.arcs, bench.inputs, runs),
                      "transients": bench.transients - before,
                      "cached": all(run["cached"] for run in runs.values())}
        except Exception as error:
            result = {"failed": f"{type(error).__name__}: {error}"}
        result["setting"] = setting.plain()
        found["runs"].append(result)
        _note(progress, f"arcs {label} {corner.name}", setting, result, f"{result.get('transients')} transients")
    return found


def tasks(config, corner, cells, settings, functions, ring_settings=None, netlists=None, models=None,
          cache=None, runs=None, enable=None):
    """A ring task and an arc task per cell; ring_settings, when given,
    replaces settings for the rings."""
    root = str(config.root)
    plain = [setting.plain() for setting in settings]
    ring_plain = [setting.plain() for setting in ring_settings or settings]
    runs = Path(runs) if runs else None
    found = []
    for cell in cells:
        label = ring_name(config, cell)
        ring_folder = str(runs / f"ring-{label}-{corner.name}") if runs else None
        arc_folder = str(runs / f"arcs-{label}-{corner.name}") if runs else None
        found.append((ring_task, (root, cell, corner.name, ring_plain),
                      {"netlists": netlists, "models": models, "folder": ring_folder, "cache": cache,
                       "enable": enable}))
        found.append((arc_task, (root, cell, corner.name, functions[cell], plain),
                      {"netlist": (netlists or {}).get(cell), "models": models, "folder": arc_folder,
                       "cache": cache}))
    return found


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

FIELDS     = ("cell", "corner", "section", "vdd", "temp", "reference_slew_ps", "reference_load_ff")
PROVENANCE = ("options", "models_sha256", "netlist_sha256", "enable_sha256", "ring_deck_sha256",
              "arc_deck_sha256", "ngspice")


def models_digest(config, section, models_file=None):
    """SHA-256 of the resolved model text of one section."""
    if models_file:
        return cache_module.resolved_digest(models_file, section)
    return cache_module.resolved_digest(kit.model_file(config.pdk, config.models), section)


def _run_of(found, setting):
    for run in found["runs"]:
        if Setting(*run["setting"]) == setting:
            return run
    return {"failed": f"no run under {setting.label()}"}


def rows(config, corner, cells, results, setting, models_file=None):
    """One row per cell from the task results of one corner, under one
    setting; failed figures are left out and their reasons kept."""
    by_cell = {}
    for found in results:
        by_cell.setdefault(found["cell"], {})["ring" if "netlists" in found else "arcs"] = found
    slew, load = reference_point(config)
    digests = template_digests(config)
    options = configured(config, setting).option_line()
    models = models_digest(config, corner.section, models_file)
    reference = config.pair.cell

    def ring_of(cell):
        found = by_cell.get(cell, {}).get("ring")
        return _run_of(found, setting) if found else {"failed": "no ring task"}

    out = []
    for cell in cells:
        found = by_cell.get(cell, {})
        row = {"cell": cell, "corner": corner.name, "section": corner.section, "vdd": corner.vdd,
               "temp": corner.temp, "reference_slew": slew, "reference_load": load, "options": options,
               "models_sha256": models, "ngspice": "", "netlist_sha256": "", "enable_sha256": "",
               "figures": {}, "failed": []}
        row.update(digests)
        ring = ring_of(cell)
        if "failed" in ring:
            row["failed"].append(f"ring: {ring['failed']}")
        else:
            row["figures"].update({name: ring[name] for name in ("d_ring", "d_stage", "cs", "rsw")})
            base = ring_of(reference)
            if "failed" in base:
                row["failed"].append(f"ratio: {reference} ring: {base['failed']}")
            else:
                row["figures"]["ratio"] = ring["d_stage"] / base["d_stage"]
        if "ring" in found:
            row["ngspice"] = found["ring"].get("ngspice", "")
            row["netlist_sha256"] = cache_module.resolved_digest(found["ring"]["netlists"][0])
            if found["ring"].get("enable"):
                row["enable_sha256"] = cache_module.resolved_digest(found["ring"]["enable"])
        arcs = _run_of(found["arcs"], setting) if "arcs" in found else {"failed": "no arc task"}
        if "failed" in arcs:
            row["failed"].append(f"arcs: {arcs['failed']}")
        else:
            row["figures"].update(arcs["figures"])
            row["ngspice"] = row["ngspice"] or found["arcs"].get("ngspice", "")
        if not row["netlist_sha256"] and found.get("arcs", {}).get("netlist"):
            row["netlist_sha256"] = cache_module.resolved_digest(found["arcs"]["netlist"])
        out.append(row)
    return out


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def figure_columns(row_list):
    """Ring figures first, then every other figure in order of first
    appearance."""
    names = [name for row in row_list for name in row["figures"]]
    return list(dict.fromkeys([name for name in RING_FIGURES if name in names] + names))


def _format(name, value):
    return f"{value / SCALE[kind(name)]:.6g}"


def csv_text(row_list, first_line, columns=None):
    """A signature file: its generator line, the units line, then one row
    per cell."""
    columns = columns or figure_columns(row_list)
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(FIELDS + tuple(columns) + PROVENANCE)
    for row in row_list:
        line = [row["cell"], row["corner"], row["section"], f"{row['vdd']:g}", f"{row['temp']:g}",
                f"{row['reference_slew'] / 1e-12:.6g}", f"{row['reference_load'] / 1e-15:.6g}"]
        line += [_format(name, row["figures"][name]) if name in row["figures"] else "" for name in columns]
        line += [row[name] for name in PROVENANCE]
        writer.writerow(line)
    return f"# {first_line}\n{UNITS_LINE}\n" + out.getvalue()


def _number(where, name, text):
    try:
        value = float(text)
    except ValueError:
        raise SignatureError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SignatureError(f"{where}: {name} is {text!r}")
    return value


def read_csv(path, corner, config, generator="judro baseline"):
    """Rows of a signature file of one corner; a missing or garbled file, one
    of another corner or one measured at another reference point fails."""
    path = Path(path)
    if not path.is_file():
        raise SignatureError(f"{path} not found; judro baseline writes it")
    lines = read_text(path, "signature file", SignatureError).splitlines()
    if not lines or not lines[0].startswith(f"# Generated by {generator}"):
        raise SignatureError(f"{path}: the first line does not say that {generator} generated it")
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.reader(body)
    try:
        header = next(reader)
    except StopIteration:
        raise SignatureError(f"{path}: no header row") from None
    missing = [name for name in FIELDS + PROVENANCE if name not in header]
    if missing:
        raise SignatureError(f"{path}: columns {missing} are missing")
    columns = [name for name in header if name not in FIELDS + PROVENANCE]
    for name in columns:
        kind(name)
    slew, load = reference_point(config)
    found = []
    for number, values in enumerate(reader, start=2 + len(lines) - len(body)):
        where = f"{path} line {number}"
        if len(values) != len(header):
            raise SignatureError(f"{where}: {len(values)} fields, {len(header)} expected")
        record = dict(zip(header, values))
        if record["corner"] != corner.name:
            raise SignatureError(f"{where}: a row of corner {record['corner']}, not {corner.name}")
        row = {"cell": record["cell"], "corner": record["corner"], "section": record["section"],
               "vdd": _number(where, "vdd", record["vdd"]), "temp": _number(where, "temp", record["temp"]),
               "reference_slew": _number(where, "reference_slew_ps", record["reference_slew_ps"]) * 1e-12,
               "reference_load": _number(where, "reference_load_ff", record["reference_load_ff"]) * 1e-15,
               "figures": {}, "failed": []}
        row.update({name: record[name] for name in PROVENANCE})
        for name in columns:
            if record[name] != "":
                row["figures"][name] = _number(where, name, record[name]) * SCALE[kind(name)]
        if not (math.isclose(row["reference_slew"], slew, rel_tol=1e-5)
                and math.isclose(row["reference_load"], load, rel_tol=1e-5)):
            raise SignatureError(f"{where}: measured at {row['reference_slew'] / 1e-12:.6g} ps and "
                                 f"{row['reference_load'] / 1e-15:.6g} fF, not at the reference point "
                                 f"{slew / 1e-12:.6g} ps and {load / 1e-15:.6g} fF")
        if row["cell"] in {other["cell"] for other in found}:
            raise SignatureError(f"{where}: cell {row['cell']} has a second row")
        found.append(row)
    if not found:
        raise SignatureError(f"{path}: no rows")
    return found


def read_baseline(config, corner):
    """The baseline rows of one corner; a baseline without a row for every
    cell of judro.toml, or with a row of another cell, fails."""
    path = config.root / config.drift.baselines / f"{corner.name}.csv"
    rows = read_csv(path, corner, config)
    held = {row["cell"] for row in rows}
    named = [cell.name for cell in config.stage_cells("drift")]
    missing = [name for name in named if name not in held]
    if missing:
        raise SignatureError(f"{path}: no row of {', '.join(missing)}, which judro.toml names")
    stray = sorted(held - set(named))
    if stray:
        raise SignatureError(f"{path}: rows of {', '.join(stray)}, which judro.toml does not name")
    return rows


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

class Limits(dict):
    """The limit in percent of each figure kind, and the own limits of a
    library whose cells spread wider in a kind than those of the reference
    library, as {library: {kind: limit}}."""

    def __init__(self, kinds, libraries=None):
        super().__init__(kinds)
        self.libraries = {library: dict(found) for library, found in (libraries or {}).items() if found}

    def of(self, cell, name):
        """The limit of a figure kind for a cell named in full."""
        return self.libraries.get(cell.split("__", 1)[0], {}).get(name, self[name])

    def heading(self, name):
        own = [f"{library.rsplit('_', 1)[-1]} {found[name]:.3g}%" for library, found in self.libraries.items()
               if name in found]
        return f"{name} ({', '.join([f'{self[name]:.3g}%'] + own)})"


def as_limits(limits):
    return limits if isinstance(limits, Limits) else Limits(limits)


def cell_label(cell, reference):
    """A cell's short name in tables, with its library's last word where it
    is not of the reference cell's library, such as nand2_1 (hdll)."""
    return report.cell_label({"cell": cell}, reference.split("__", 1)[0])


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def move_pct(base, fresh):
    if not base > 0:
        raise SignatureError(f"baseline value {base!r} is not positive")
    return 100.0 * (fresh / base - 1.0)


def compare(base_rows, fresh_rows, limits):
    """Every figure's move from the baseline against the limit of its kind,
    and the problems that stop a figure from being compared."""
    limits = as_limits(limits)
    fresh_by_cell = {row["cell"]: row for row in fresh_rows}
    items, problems = [], []
    for base in base_rows:
        cell = base["cell"]
        fresh = fresh_by_cell.get(cell)
        if fresh is None:
            problems.append(f"{cell}: not measured")
            continue
        problems += [f"{cell}: {reason}" for reason in fresh["failed"]]
        for name in dict.fromkeys(list(base["figures"]) + list(fresh["figures"])):
            if name not in fresh["figures"]:
                if not fresh["failed"]:
                    problems.append(f"{cell}: {name} is missing from the run")
                continue
            if name not in base["figures"]:
                problems.append(f"{cell}: {name} is not in the baseline")
                continue
            limit = limits.of(cell, kind(name))
            move = move_pct(base["figures"][name], fresh["figures"][name])
            items.append({"cell": cell, "figure": name, "kind": kind(name), "base": base["figures"][name],
                          "fresh": fresh["figures"][name], "move_pct": move, "limit_pct": limit,
                          "passed": abs(move) <= limit})
    known = {row["cell"] for row in base_rows}
    problems += [f"{row['cell']}: not in the baseline" for row in fresh_rows if row["cell"] not in known]
    return items, problems


def changed_fields(base, fresh):
    """What a fresh row depended on that differs from the baseline's, as
    'name old -> new'."""
    found = []
    for name in ("section", "vdd", "temp"):
        if str(base[name]) != str(fresh[name]) and not (
                isinstance(base[name], float) and math.isclose(base[name], float(fresh[name]), abs_tol=1e-12)):
            found.append(f"{name} {_shown(base[name])} -> {_shown(fresh[name])}")
    old, new = _options(base["options"]), _options(fresh["options"])
    for key in dict.fromkeys(list(old) + list(new)):
        if old.get(key) != new.get(key):
            found.append(f"option {key} {old.get(key, 'unset')} -> {new.get(key, 'unset')}")
    for name in PROVENANCE[1:]:
        if base[name] != fresh[name]:
            label = name.replace("_sha256", "")
            found.append(f"{label} {_short(base[name])} -> {_short(fresh[name])}")
    return found


def _shown(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def _short(value):
    return value[:12] if len(value) == 64 else value


def _options(line):
    found = {}
    for word in line.split():
        key, _, value = word.partition("=")
        found[key] = value
    return found


# ----------------------------------------------------------------------------
# Signatures of several corners
# ----------------------------------------------------------------------------

def plan(config, corners, names=None, library=None, sample=False):
    """(corner, cells) of every corner that a run measures, with the
    reference cell first in each list and the others in judro.toml's order.
    The cells are those of the [drift] libraries, narrowed to the cells
    named, to one library and, with sample, to the libraries whose
    [drift.sample] entry lists the corner. A corner where none of them is
    left runs nothing, the reference included."""
    drift = config.drift
    reference = config.cell(config.pair.cell).name
    signed = [cell.name for cell in config.stage_cells("drift")]
    if library is not None and library not in drift.libraries:
        raise config_module.ConfigError(f"--library {library}: not one of the [drift] libraries "
                                        f"({', '.join(drift.libraries)})")
    chosen = signed
    if names:
        chosen = [config.cell(name).name for name in names]
        for cell in chosen:
            if cell not in signed:
                raise config_module.ConfigError(f"{cell} is not a cell of the [drift] libraries "
                                                f"({', '.join(drift.libraries)})")
            if library is not None and config.library_of(cell).name != library:
                raise config_module.ConfigError(f"{cell} is not a cell of --library {library}")
    found = []
    for corner in corners:
        cells = [cell for cell in signed if cell in chosen
                 and (library is None or config.library_of(cell).name == library)
                 and (not sample or corner.name in drift.sample[config.library_of(cell).name])]
        if cells:
            found.append((corner, [reference] + [cell for cell in cells if cell != reference]))
    if not found:
        raise config_module.ConfigError("the run measures no cell at any corner")
    return found


def measure(config, corner_cells, functions, jobs=None, cache=None, runs=None, on_line=None, enable=None):
    """Signature rows of each corner of a plan, (corner, cells) pairs, under
    the signature's own setting, in one pool of workers, with the run's
    counts."""
    from judro.core.runner import run_tasks

    setting = own_setting(config)
    started = time.monotonic()
    task_list = []
    for corner, cells in corner_cells:
        task_list += tasks(config, corner, cells, [setting], functions, cache=cache, runs=runs,
                           enable=str(enable) if enable else None)
    results = run_tasks(task_list, jobs, on_point=on_line, label="judro signature")
    found = {corner.name: rows(config, corner, cells, [result for result in results
                                                       if result["corner"] == corner.name], setting)
             for corner, cells in corner_cells}
    counts = {"seconds": time.monotonic() - started,
              "ring_runs": sum(run.get("ring_runs", 0) for result in results for run in result["runs"]
                               if not run.get("cached", True)),
              "transients": sum(run.get("transients", 0) for result in results for run in result["runs"])}
    return found, counts


# ----------------------------------------------------------------------------
# Signatures
# ----------------------------------------------------------------------------

def signature_table(corner, items, limits, reference, flag=None):
    """Each cell's largest move of every figure kind from its baseline, in
    percent, under the kind's limit."""
    limits = as_limits(limits)
    cells = list(dict.fromkeys(item["cell"] for item in items))
    header = ["cell"] + [limits.heading(name) for name in KINDS]
    lines = [f"Signature at {report.corner_label(corner, flag)} against its baseline, largest move in percent "
             "(limit in the heading)",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in cells:
        row = [cell_label(cell, reference)]
        for name in KINDS:
            mine = [item for item in items if item["cell"] == cell and item["kind"] == name]
            if not mine:
                row.append("-")
                continue
            worst = max(mine, key=lambda item: (abs(item["move_pct"]), item["figure"]))
            row.append(f"{worst['move_pct']:+.3f}" + ("" if worst["passed"] else " MISS"))
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)
