# ----------------------------------------------------------------------------
# drift.py  Drift of fresh signatures and its cause
# ----------------------------------------------------------------------------

import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from judro.core import config as config_module
from judro.core import deck, extract, kit
from judro.drift import signature as signature_module
from judro.drift.signature import KINDS, PREFIXES, RING_FIGURES, Setting, SignatureError, as_limits, cell_label, kind
from judro.ring import rings

NOT_RUN = "not run, cell already flagged"


# ----------------------------------------------------------------------------
# Changes
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Change:
    """What a drift run changes against judro.toml: the model section, a
    combined model file read by section, [spice] options as (key, value)
    pairs and netlists as (cell, path) pairs."""
    section: str = None
    models: str = None
    options: tuple = ()
    netlists: tuple = ()


def parse_option(config, text):
    """(key, value) of one --option KEY=VALUE, checked as judro.toml checks
    [spice]."""
    key, equals, value = text.partition("=")
    key, value = key.strip(), value.strip()
    if not equals or not key or not value:
        raise config_module.ConfigError(f"--option takes KEY=VALUE, not {text!r}")
    if key not in config.spice:
        raise config_module.ConfigError(f"--option {key}: not a key of [spice] ({', '.join(config.spice)})")
    if key != "method":
        try:
            value = float(value)
        except ValueError:
            raise config_module.ConfigError(f"--option {key}: {value!r} is not a number") from None
    config_module.spice_options(dict(config.spice, **{key: value}), f"--option {key}")
    return key, value


def setting_of(config, change):
    """The signature's own setting with the changed options."""
    own = signature_module.own_setting(config)
    options = dict(change.options)
    reltol = options.pop("reltol", own.reltol)
    method = options.pop("method", own.method)
    return Setting(reltol, method, own.steps, tuple(sorted(options.items())))


def changed_corner(config, corner, change):
    """The corner as the run sees it, and its model line; None keeps the
    section's line of the kit, so unchanged runs meet the cache."""
    section = change.section or corner.section
    if change.models:
        path = Path(change.models).resolve()
        if not path.is_file():
            raise config_module.ConfigError(f"--models {change.models}: not found")
        try:
            kit.check_section(path, section)
        except kit.KitError as error:
            raise config_module.ConfigError(f"--models: {error}") from None
        return replace(corner, section=section), f'.lib "{path}" {section}'
    if change.section:
        return replace(corner, section=section), kit.models_line(config, section)
    return corner, None


# ----------------------------------------------------------------------------
# Ratios to the reference cell
# ----------------------------------------------------------------------------

def reference_name(name, reference_row):
    """The reference cell's figure that a figure is taken over: the ring
    figure of the same name, or the reference's one figure of the same
    prefix."""
    if kind(name) in RING_FIGURES:
        return name
    prefix = next(prefix for prefix, _ in PREFIXES if name.startswith(prefix))
    found = [other for other in reference_row["figures"] if other.startswith(prefix)]
    return found[0] if len(found) == 1 else None


def normalised(row, reference_row):
    """A row whose figures are the cell's over the reference cell's. ratio
    stands as measured, and d_stage is left out, because its ratio is ratio."""
    figures, failed = {}, list(row["failed"])
    for name, value in row["figures"].items():
        if not (isinstance(value, float) and math.isfinite(value)):
            failed.append(f"{name} is {value!r}, not a number")
            continue
        if kind(name) == "ratio":
            figures[name] = value
            continue
        if kind(name) == "d_stage":
            continue
        other = reference_name(name, reference_row)
        base = reference_row["figures"].get(other) if other else None
        if not (isinstance(base, float) and math.isfinite(base) and base > 0):
            failed.append(f"{name}: the reference cell has no {other or 'figure of its kind'}")
            continue
        figures[name] = value / base
    return dict(row, figures=figures, failed=failed)


def without_ring(row):
    return dict(row, figures={name: value for name, value in row["figures"].items()
                              if kind(name) not in RING_FIGURES})


def growth(base_row, fresh_row):
    """Largest ratio of a fresh arc delay to its baseline."""
    found = [fresh_row["figures"][name] / value for name, value in base_row["figures"].items()
             if kind(name) == "delay" and name in fresh_row["figures"] and value > 0]
    return max(found, default=1.0)


# ----------------------------------------------------------------------------
# Attribution
# ----------------------------------------------------------------------------

@dataclass
class Verdict:
    """What a drift run found: the flagged cells in the order of judro.toml
    with their reasons, every compared item, the ratio moves listed as
    information when the reference moved, the reference's differing fields,
    and the cells whose ring was not run."""
    cells: list
    reference: str
    reference_moved: bool = False
    flagged: dict = field(default_factory=dict)
    items: list = field(default_factory=list)
    information: list = field(default_factory=list)
    changed: list = field(default_factory=list)
    cell_changes: dict = field(default_factory=dict)
    skipped: list = field(default_factory=list)

    def closing_line(self):
        names = [cell for cell in self.cells if cell in self.flagged]
        return f"flagged {len(names)} cells: {', '.join(names) if names else 'none'}"


def _reasons(items, problems):
    reasons = [f"{item['figure']} {item['move_pct']:+.3f}% (limit {item['limit_pct']:.3g}%)"
               for item in items if not item["passed"]]
    return reasons + list(problems)


def _row_of(rows, cell):
    return next((row for row in rows if row["cell"] == cell), None)


def judge_reference(base_rows, fresh_rows, reference, limits):
    """Items and reasons of the reference cell, in absolute figures."""
    base, fresh = _row_of(base_rows, reference), _row_of(fresh_rows, reference)
    if base is None:
        raise SignatureError(f"the baseline holds no row of {reference}")
    if fresh is None:
        return [], [f"{reference}: not measured"]
    items, problems = signature_module.compare([base], [fresh], limits)
    return items, _reasons(items, [problem.split(": ", 1)[-1] for problem in problems])


def judge_others(base_rows, fresh_rows, reference, limits, cells, skipped=()):
    """Items and reasons of every other cell, each figure over the
    reference cell's; a skipped cell is judged on its arcs and pins."""
    base_ref, fresh_ref = _row_of(base_rows, reference), _row_of(fresh_rows, reference)
    items, reasons = [], {}
    for cell in cells:
        if cell == reference:
            continue
        base, fresh = _row_of(base_rows, cell), _row_of(fresh_rows, cell)
        if base is None:
            reasons[cell] = ["not in the baseline"]
            continue
        if fresh is None:
            reasons[cell] = ["not measured"]
            continue
        if cell in skipped:
            base, fresh = without_ring(base), without_ring(fresh)
        mine, problems = signature_module.compare([normalised(base, base_ref)], [normalised(fresh, fresh_ref)],
                                                  limits)
        items += mine
        found = _reasons(mine, [problem.split(": ", 1)[-1] for problem in problems])
        if found:
            reasons[cell] = found
    return items, reasons


def decide(cells, reference, base_rows, fresh_rows, limits, skipped=()):
    """The verdict of one corner. When the reference moves past a limit it
    is flagged alone, and the other cells' moves are information."""
    verdict = Verdict(cells=list(cells), reference=reference, skipped=list(skipped))
    reference_items, reference_reasons = judge_reference(base_rows, fresh_rows, reference, limits)
    verdict.items += reference_items
    others, reasons = judge_others(base_rows, fresh_rows, reference, limits, cells, skipped)
    base, fresh = _row_of(base_rows, reference), _row_of(fresh_rows, reference)
    if fresh is not None:
        verdict.changed = signature_module.changed_fields(base, fresh)
    for cell in cells:
        base_row, fresh_row = _row_of(base_rows, cell), _row_of(fresh_rows, cell)
        if cell != reference and base_row is not None and fresh_row is not None:
            # A field that the run did not record, such as the enable gate of
            # a ring not run, is no change.
            recorded = dict(fresh_row, **{name: base_row[name] for name in signature_module.PROVENANCE
                                          if not fresh_row.get(name)})
            verdict.cell_changes[cell] = [text for text in signature_module.changed_fields(base_row, recorded)
                                          if text not in verdict.changed]
    if reference_reasons:
        verdict.reference_moved = True
        verdict.flagged[reference] = reference_reasons
        verdict.information = others
        return verdict
    verdict.items += others
    verdict.flagged.update(reasons)
    return verdict


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _tasks(config, corner, cells, setting, functions, change, models, cache, parts):
    """Ring and arc tasks of the cells under one setting; parts holds
    "ring", "arcs" or both."""
    root = str(config.root)
    netlists = dict(change.netlists)
    plain = [setting.plain()]
    found = []
    for cell in cells:
        if "ring" in parts:
            found.append((signature_module.ring_task, (root, cell, corner.name, plain),
                          {"netlists": netlists or None, "models": models, "cache": cache}))
        if "arcs" in parts:
            found.append((signature_module.arc_task, (root, cell, corner.name, functions[cell], plain),
                          {"netlist": netlists.get(cell), "models": models, "cache": cache}))
    return found


def run(config, corner_cells, change, functions, limits, baselines, jobs=None, cache=None, on_line=None):
    """Fresh rows and the verdict of every corner of a plan, (corner, cells)
    pairs, measured in the order that attribution needs, every corner in one
    pool at each step. The reference cell runs in full, with the others'
    arcs, before anything is decided. When it holds, a cell whose arc delay
    grew past the ring budget keeps its ring unrun. Returns {corner: (rows,
    verdict, counts)} and the seconds."""
    from judro.core.runner import run_tasks

    started = time.monotonic()
    reference = config.cell(config.pair.cell).name
    corners = [corner for corner, _ in corner_cells]
    cells = {corner.name: [reference] + [cell for cell in names if cell != reference]
             for corner, names in corner_cells}
    others = {name: found[1:] for name, found in cells.items()}
    setting = setting_of(config, change)
    seen = {corner.name: changed_corner(config, corner, change) for corner in corners}
    results = []

    def rows_now(corner, names):
        mine = [found for found in results if found["corner"] == corner.name]
        return signature_module.rows(config, seen[corner.name][0], names, mine, setting,
                                     models_file=change.models)

    def step(plan):
        task_list = [task for corner, names, parts in plan
                     for task in _tasks(config, corner, names, setting, functions, change, seen[corner.name][1],
                                        cache, parts)]
        if task_list:
            results.extend(run_tasks(task_list, jobs, on_point=on_line, label="judro drift"))

    # The reference in full and the others' arcs, which both outcomes need,
    # then the rings that the reference's verdict leaves to run
    step([(corner, [reference], ("ring", "arcs")) for corner in corners]
         + [(corner, others[corner.name], ("arcs",)) for corner in corners])
    skipped = {}
    for corner in corners:
        base_rows = baselines[corner.name]
        _, reference_reasons = judge_reference(base_rows, rows_now(corner, [reference]), reference, limits)
        skipped[corner.name] = [] if reference_reasons else [
            row["cell"] for row in rows_now(corner, others[corner.name])
            if _row_of(base_rows, row["cell"]) is not None
            and growth(_row_of(base_rows, row["cell"]), row) > config.drift.ring_budget]
    step([(corner, [cell for cell in others[corner.name] if cell not in skipped[corner.name]], ("ring",))
          for corner in corners])

    found = {}
    for corner in corners:
        fresh_rows = rows_now(corner, cells[corner.name])
        for row in fresh_rows:
            if row["cell"] in skipped[corner.name]:
                row["failed"] = [reason for reason in row["failed"] if not reason.startswith("ring:")]
                row["ring"] = NOT_RUN
        verdict = decide(cells[corner.name], reference, baselines[corner.name], fresh_rows, limits,
                         skipped[corner.name])
        runs = [run for result in results if result["corner"] == corner.name for run in result["runs"]]
        counts = {"ring_runs": sum(run.get("ring_runs", 0) for run in runs if not run.get("cached", True)),
                  "transients": sum(run.get("transients", 0) for run in runs)}
        found[corner.name] = (fresh_rows, verdict, counts)
    return found, time.monotonic() - started


def enable_note(config):
    """A line when the frozen enable gate differs from the committed netlist
    of the enable cell; a missing or garbled frozen copy fails."""
    cell = config.ring.enable_cell
    frozen = rings.enable_path(config)
    try:
        body = rings.frozen_body(frozen, cell)
    except deck.BenchError as error:
        raise SignatureError(str(error)) from None
    if body != extract.netlist_path(config, cell).read_text():
        return (f"the frozen enable gate ({frozen.relative_to(config.root)}) differs from the committed "
                f"{cell} netlist, and every ring's enable gate is the frozen copy")
    return None


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _worst(items, cell, name):
    mine = [item for item in items if item["cell"] == cell and item["kind"] == name]
    if not mine:
        return None
    return max(mine, key=lambda item: (abs(item["move_pct"]), item["figure"]))


def moves_table(items, cells, limits, reference, skipped=(), marked=True):
    """Each cell's largest move of every figure kind, in percent, under the
    kind's limit; marked adds MISS past the limit."""
    header = ["cell"] + [as_limits(limits).heading(name) for name in KINDS]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in cells:
        row = [cell_label(cell, reference)]
        for name in KINDS:
            worst = _worst(items, cell, name)
            if worst is None:
                row.append(NOT_RUN if cell in skipped and name in RING_FIGURES else "-")
                continue
            row.append(f"{worst['move_pct']:+.3f}" + ("" if worst["passed"] or not marked else " MISS"))
        lines.append("| " + " | ".join(row) + " |")
    return lines


def report_lines(verdict, limits, corner_label, run_line, notes=()):
    """The drift report: what ran, notes, one line per flagged cell, the
    table of moves and the closing line."""
    lines = [f"# Drift at {corner_label}", "", run_line, ""]
    name = verdict.reference.split("__", 1)[-1]
    if verdict.changed:
        lines.append(f"The {name} row differs from its baseline in " + ", ".join(verdict.changed) + ".")
    else:
        lines.append(f"The {name} row differs from its baseline in no recorded field.")
    lines += [f"Note: {note}." for note in notes]
    lines.append("")
    for cell in verdict.cells:
        if cell not in verdict.flagged:
            continue
        if cell == verdict.reference:
            cause = (" (moved with " + ", ".join(verdict.changed) + ")" if verdict.changed
                     else " (unexplained: no recorded field differs)")
        else:
            own = verdict.cell_changes.get(cell)
            cause = " (moved with " + ", ".join(own) + ")" if own else ""
        lines.append(f"FLAGGED {cell}{cause}: " + "; ".join(verdict.flagged[cell]))
    if verdict.flagged:
        lines.append("")
    lines.append(f"The table gives the largest move of each figure kind in percent, with the limit in the "
                 f"heading. {name} is compared in absolute figures and every other cell over {name}."
                 + (" A second limit in a heading is the own limit of the library it names, which holds for "
                    "that library's cells." if as_limits(limits).libraries else ""))
    lines.append("")
    lines += moves_table(verdict.items, verdict.cells if not verdict.reference_moved else [verdict.reference],
                         limits, verdict.reference, verdict.skipped)
    if verdict.reference_moved:
        lines += ["", f"The other cells moved as follows over the moved {name}. These moves are information "
                      "and flag no cell.", ""]
        lines += moves_table(verdict.information, verdict.cells[1:], limits, verdict.reference, verdict.skipped,
                             marked=False)
    lines += ["", verdict.closing_line()]
    return lines
