# ----------------------------------------------------------------------------
# commands.py  judro paths
# ----------------------------------------------------------------------------

import json
import os
import sys
import time
from pathlib import Path

from judro.core import config as config_module
from judro.core.commands import signoff_variable, signoff_files, replacements
from judro.core.files import writable, write_whole
from judro.ring import report


# ----------------------------------------------------------------------------
# paths
# ----------------------------------------------------------------------------

# The start of the vector search's refusal when no listed path is sensitised
UNSENSITISED = "PathError: no path of the first"

def sample_paths_corners(config, library=None):
    """The corners of [paths] of one library, by default the [paths]
    library, whose libraries CI writes."""
    library = library or config.paths.library
    sampled = config.liberty.sample_of(library)
    found = [name for name in config.paths.corners_of(library) if name in sampled]
    if not found:
        raise config_module.ConfigError(f"no corner of {paths_table(config, library)} is in the [liberty] sample")
    return found


def paths_table(config, library):
    """The table of judro.toml that lists one library's designs and corners."""
    return "[paths]" if library == config.paths.library else f"[paths.{library}]"


def command_paths(arguments):
    import hashlib

    from judro.core.runner import run_tasks
    from judro.liberty import libreport
    from judro.timing import mapped, paths

    config = config_module.load(arguments.root)
    setting = config.paths
    library = arguments.library or setting.library
    own_designs, own_corners = setting.designs_of(library), setting.corners_of(library)
    designs = arguments.design or list(own_designs)
    for design in designs:
        if design not in own_designs:
            raise config_module.ConfigError(f"design {design} is not in {paths_table(config, library)} designs")
    if arguments.sample and arguments.corner:
        raise config_module.ConfigError("judro paths takes --sample or --corner, not both")
    names = sample_paths_corners(config, library) if arguments.sample else arguments.corner or own_corners
    corners = [config.corner(name) for name in names]
    for corner in corners:
        if corner.name not in own_corners:
            raise config_module.ConfigError(f"corner {corner.name} is not in {paths_table(config, library)} corners")
    libraries = Path(arguments.libraries) if arguments.libraries else config.root / "build" / "liberty"

    # Another library's runs go beside the [paths] library's, so that neither
    # overwrites the other's paths.json. The ngspice sessions of a folder
    # given run in it, and otherwise each in a run folder of its own.
    own = config.root / "build" / "paths"
    if library != setting.library:
        own = own / library
    given = arguments.folder or os.environ.get("SIGNOFF_DIR")
    folder = Path(given or own).resolve()
    cache = str(Path(arguments.cache).resolve()) if arguments.cache else None
    writable(config.root, cache, [folder])

    # Under signoff its own model header and its netlist of the bench's cell
    # serve every run, with the temperature and supply set at each corner.
    # signoff runs the bench once at each corner of its rows, so each run
    # times the corners of the model section that signoff gave.
    models, netlists = None, {}
    if os.environ.get("SIGNOFF_NETLIST"):
        header, netlist, _ = signoff_files("paths")
        process = signoff_variable("SIGNOFF_PROCESS")
        corners = [corner for corner in corners if corner.section == process]
        if not corners:
            raise config_module.ConfigError(f"signoff gave the {process} models, and no corner of "
                                            f"{', '.join(names)} lies in the {process} section")
        models = f'.include "{header.resolve()}"'
        netlists = replacements(config, [netlist])
    started = time.monotonic()

    # Mapping, OpenSTA and sensitisation
    prepared, failed = [], []
    for design in designs:
        for corner in corners:
            written = libraries / f"{config.liberty.library_name(library, corner.name)}.lib"
            try:
                if not written.is_file():
                    raise mapped.PathError(f"library {written} not found")
                found = paths.prepare(config, design, corner, [written], folder / design / corner.name)
            except Exception as error:
                failed.append((design, corner, f"{type(error).__name__}: {error}"))
                continue
            found.update(design=design, section=corner.section)
            prepared.append(found)

    # Vector search and ngspice, one session for each distinct netlist and
    # model section
    for item in prepared:
        for line in item["warnings"]:
            print(f"{item['design']} at {item['corner']}: yosys warning, accepted (doc/method.rst 6.6): {line}")
    groups = {}
    for item in prepared:
        text = Path(item["netlist"]).read_text()
        key = (item["design"], hashlib.sha256(text.encode()).hexdigest(), item["section"], repr(item["thresholds"]))
        groups.setdefault(key, []).append(item)
    tasks = []
    for k, (key, items) in enumerate(groups.items()):
        runs = [{name: item[name] for name in ("corner", "libraries", "folder", "mapped", "paths")} for item in items]
        session_folder = str(folder / key[0] / f"spice-{key[2]}-{k}") if given else None
        tasks.append((paths.path_task, (str(config.root), items[0]["netlist"], key[2], items[0]["thresholds"], runs),
                      {"cache": cache, "folder": session_folder, "models": models, "netlists": netlists}))
    found = run_tasks(tasks, arguments.jobs, on_point=lambda line: print(line["line"], flush=True),
                      label="judro paths") if tasks else []
    measured = {}
    for (key, items), results in zip(groups.items(), found):
        for item, result in zip(items, results):
            measured[(item["design"], item["corner"])] = result
    elapsed = time.monotonic() - started

    # Rows and figures. A pair that [paths] lists as untimed may end in the
    # search's refusal; timed, it is held to the bound and its listing is
    # stale.
    untimed_pairs = setting.untimed_of(library)
    rows, untimed, stale = [], [], []
    for item in prepared:
        corner = config.corner(item["corner"])
        result = measured[(item["design"], item["corner"])]
        listed = untimed_pairs.get((item["design"], corner.name))
        if "failed" in result:
            if listed and result["failed"].startswith(UNSENSITISED):
                untimed.append({"design": item["design"], "corner": corner.name, "reason": result["failed"],
                                "listed": listed})
            else:
                failed.append((item["design"], corner, result["failed"]))
            continue
        if listed:
            stale.append((item["design"], corner))
        path, own, spice = result["path"], result["own"], result["arrival"]
        rows.append({"design": item["design"], "corner": corner.name,
                     "flag": config.flag(corner.temp, corner.vdd, library),
                     "start": f"{path.start} {path.start_edge}", "end": f"{path.end} {path.end_edge}",
                     "cells": len(path.steps), "rank": result["rank"], "listed": len(item["paths"]),
                     "longest_ps": result["longest_ps"], "solver_calls": result["solver_calls"],
                     "refusals": result["refusals"], "still": result["still"], "switching": result["switching"],
                     "sta_ps": own.arrival * 1e3, "spice_ps": spice * 1e12,
                     "error_pct": 100 * (own.arrival * 1e-9 - spice) / spice,
                     "graph_ps": path.arrival * 1e3, "graph_error_pct": 100 * (path.arrival * 1e-9 - spice) / spice,
                     "sdf_instance": f"{item['sdf']['instance']}/{item['sdf']['pin']} ({item['sdf']['cell']})",
                     "sdf_error_pct": 100 * item["sdf"]["worst"], "sdf_arcs": item["sdf_arcs"],
                     "vector": "".join(str(result["vector"][bit]) for bit in sorted(result["vector"])),
                     "step_ps": [1e12 * value for value in result["times"]],
                     "step_sta_ps": [1e3 * (sum(step.delay for step in own.steps[:k + 1]))
                                     for k in range(len(own.steps))]})
    write_whole(folder / "paths.json", json.dumps({"rows": rows, "failed": [
        {"design": design, "corner": corner.name, "reason": reason} for design, corner, reason in failed],
        "untimed": untimed, "seconds": elapsed}, indent=1) + "\n")

    print(libreport.paths_table(rows))
    for item in untimed:
        print(f"UNTIMED {item['design']} at {item['corner']}: {item['reason']} (listed in "
              f"{paths_table(config, library)} untimed)")
    for design, corner in stale:
        print(f"STALE {design} at {corner.name}: timed, and {paths_table(config, library)} untimed still lists "
              "it; take it off that list", file=sys.stderr)
    for design, corner, reason in failed:
        print(f"FAILED {design} at {report.corner_label(corner, config.flag, library)}: {reason}", file=sys.stderr)
    missed = [row for row in rows if abs(row["error_pct"]) > setting.bound_pct
              or row["sdf_error_pct"] > setting.sdf_bound_pct]
    for row in missed:
        print(f"MISSED {row['design']} at {row['corner']}: path {row['error_pct']:+.2f}% "
              f"(bound {setting.bound_pct:g}%), SDF lookup {row['sdf_error_pct']:.3f}% "
              f"(bound {setting.sdf_bound_pct:g}%)")
    if rows and not failed:
        print(report.figure_lines([
            ("path_error_pct", max(abs(row["error_pct"]) for row in rows)),
            ("sdf_error_pct", max(row["sdf_error_pct"] for row in rows)),
            ("graph_error_pct", max(abs(row["graph_error_pct"]) for row in rows)),
            ("corners_timed", len(rows)),
        ]))
        for row in rows:
            name = f"{row['design']}_{row['corner']}"
            print(report.figure_lines([(f"error_pct_{name}", row["error_pct"]),
                                       (f"sta_ps_{name}", row["sta_ps"]),
                                       (f"spice_ps_{name}", row["spice_ps"]),
                                       (f"rank_{name}", row["rank"]),
                                       (f"solver_calls_{name}", row["solver_calls"])]))
    print(f"{len(rows)} paths timed, {len(untimed)} listed as untimed, {len(failed)} failed, {len(tasks)} sessions, "
          f"{elapsed:.0f} s")
    return 1 if failed or missed or stale or not rows else 0
