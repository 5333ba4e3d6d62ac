# ----------------------------------------------------------------------------
# cli.py  Command line of Judro
# ----------------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from judro import config as config_module
from judro import extract, kit, report, rings
from judro.cache import Cache
from judro.charge import charge_task
from judro.files import TemplateError, write_whole
from judro.rings import Point, RingBench


def _cells(config, names):
    if names:
        return [config.cell(name) for name in names]
    return [cell for cell in config.cells if cell.ring]


def _corners(config, names):
    if names:
        return [config.corner(name) for name in names]
    return list(config.ring_corners())


# ----------------------------------------------------------------------------
# extract
# ----------------------------------------------------------------------------

def command_extract(arguments):
    config = config_module.load(arguments.root)
    cells = [cell.name for cell in config.cells]
    work = config.root / "build" / "mag"
    differences = extract.extract(config, cells, config.root / "netlists" / "extracted", work,
                                  check=arguments.check)
    if arguments.check:
        for difference in differences:
            print(difference)
        if differences:
            print(f"extraction differs from the committed netlists in {len(differences)} cells")
            return 1
        print(f"extraction of {len(cells)} cells equals the committed netlists")
    else:
        print(f"extracted {len(cells)} cells into netlists/extracted/")
    return 0


# ----------------------------------------------------------------------------
# rings
# ----------------------------------------------------------------------------

def _point_corner(text):
    try:
        section, vdd, temp = text.split(":")
        vdd, temp = float(vdd), float(temp)
    except ValueError:
        raise config_module.ConfigError(f"--point takes SECTION:VDD:TEMP, not {text}") from None
    return config_module.Corner(config_module.corner_name(section, vdd, temp), section, vdd, temp)


def _replacements(config, paths):
    """Cell name to replacement netlist; a file that replaces no cell of
    judro.toml is an error, because the committed netlist would run instead."""
    known = {cell.name for cell in config.cells}
    netlists = {}
    for path in paths:
        try:
            found = [name for name in rings.Netlists([path]) if name in known]
        except rings.BenchError as error:
            raise config_module.ConfigError(f"--netlist: {error}") from None
        if not found:
            raise config_module.ConfigError(f"--netlist {path}: holds no subcircuit of a cell in judro.toml")
        for name in found:
            netlists[name] = str(Path(path).resolve())
    return netlists


def _key(result):
    return (result["section"], result["vdd"], result["temp"])


def _pair_rows(config, corners, results):
    """Cg of the differencing pair per corner from the reference ring, the
    loaded ring and the charge run."""
    rows = {}
    for corner in corners:
        key = (corner.section, corner.vdd, corner.temp)
        found = {}
        for result in results:
            if _key(result) != key:
                continue
            if result.get("charge"):
                found["charge"] = result
            elif result["cell"] == config.pair.cell:
                found["loaded" if result.get("loaded") else "reference"] = result
        rows[corner.name] = rings.pair_row(found, config.pair.bound_ff * 1e-15)
    return rows


def command_rings(arguments):
    from judro.runner import run_tasks

    config = config_module.load(arguments.root)
    cells = _cells(config, arguments.cell)
    # Points given alone replace the corners of judro.toml.
    points = [_point_corner(text) for text in arguments.point or []]
    corners = _corners(config, arguments.corner) if arguments.corner or not points else []
    corners += points
    netlists = _replacements(config, arguments.netlist or [])
    root = str(config.root)
    pair = config.pair.cell in {cell.name for cell in cells} and not arguments.no_pair
    tasks = []
    for section in dict.fromkeys(corner.section for corner in corners):
        section_points = [(corner.vdd, corner.temp) for corner in corners if corner.section == section]
        for cell in cells:
            tasks.append((rings.ring_task, (root, cell.name, section, section_points, netlists)))
        if pair:
            tasks.append((rings.ring_task, (root, config.pair.cell, section, section_points, netlists, True)))
            tasks.append((charge_task, (root, section, section_points)))

    began = time.monotonic()
    task_results = run_tasks(tasks, arguments.jobs)
    elapsed = time.monotonic() - began
    results = [result for found in task_results for result in found]
    loads = sum(any(not result.get("cached", False) for result in found) for found in task_results)

    ring_results = [result for result in results if not result.get("charge")]
    by_corner = {}
    for result in ring_results:
        for corner in corners:
            if (corner.section, corner.vdd, corner.temp) == _key(result):
                by_corner.setdefault(corner.name, []).append(result)
    pair_rows = _pair_rows(config, corners, results) if pair else {}

    print(report.rings_table(corners, by_corner, config.flag))
    if pair:
        print()
        print(report.pair_table(corners, pair_rows, config.flag))
    failed = [result for result in results if "failed" in result]
    missed = [result for result in ring_results if "failed" not in result and result["error_ratio"] > 1]
    pair_failed = {name: row for name, row in pair_rows.items() if "failed" in row or row["error_share"] > 1}
    counts = {
        "points": len(ring_results),
        "failed": len(failed),
        "cached": sum(1 for result in ring_results if result.get("cached")),
        "loads": loads,
        "runs": sum(result.get("ring_runs", 0) for result in results if not result.get("cached")),
    }
    print(f"\n{counts['points']} ring points, {counts['failed']} failed, {counts['cached']} from the "
          f"cache, {counts['loads']} model loads, {counts['runs']} ring runs, {elapsed:.1f} s")
    def where(result):
        flag = config.flag(result["temp"])
        return (f"{result['section']} {result['vdd']} V {result['temp']} C" + (f" ({flag})" if flag else ""))

    for result in failed:
        print(f"FAILED {result['cell']} {where(result)}: {result['failed']}")
    for result in missed:
        print(f"MISSED {report.cell_label(result)} {where(result)}: "
              f"d_stage {result['error_pct']:+.2f}% from the direct chain")
    for name, row in pair_failed.items():
        reason = row.get("failed") or f"Cg {row['cg_error'] * 1e15:+.3f} fF from the charge run"
        print(f"MISSED differencing pair {name}: {reason}")

    if arguments.report:
        hand = _hand_check(config, arguments) if pair and not arguments.netlist else None
        text = report.rings_report(config, corners, by_corner, pair_rows, hand,
                                   arguments.command_line, elapsed, counts)
        write_whole(Path(arguments.report), text)
        print(f"wrote {arguments.report}")
    return 1 if failed or missed or pair_failed else 0


def _hand_check(config, arguments):
    """Hand sum of inv_4's switched capacitance at tt, 1.80 V, 25 C."""
    from judro import handcheck
    cell = config.pair.cell
    bench = RingBench(config, cell, rings.netlist_paths(config, cell, {}), kit.models_line(config, "tt"),
                      config.root / "build" / "runs" / "handcheck-tt", Cache(config.root / "build" / "cache"))
    found = handcheck.hand_check(bench, Point(1.8, 25.0))
    found["section"] = "tt"
    return found


# ----------------------------------------------------------------------------
# bench (signoff)
# ----------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"judro: {name} is not set; this command runs under signoff")
    return value


def _signoff_files(command):
    """The header, netlist and run folder that signoff gives a bench."""
    header = Path(_environment("SIGNOFF_HEADER"))
    netlist = Path(_environment("SIGNOFF_NETLIST"))
    folder = Path(_environment("SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"judro {command}: {path} not found")
    return header, netlist, folder


def command_bench(arguments):
    config = config_module.load(arguments.root)
    cell = config.cell(config.pair.cell if arguments.pair else arguments.cell)
    header, netlist, folder = _signoff_files("bench")
    point = Point(float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP")))

    models = f'.include "{header.resolve()}"'
    cache = config.root / "build" / "cache"
    if not arguments.pair:
        paths = rings.netlist_paths(config, cell.name, {cell.name: netlist})
        result = RingBench(config, cell.name, paths, models, folder, Cache(cache), vdd=point.vdd).measure(point)
        print(report.bench_lines(result))
        return 0

    from judro.runner import run_tasks

    # The three decks run in their own processes, in parallel.
    root = str(config.root)
    points = [(point.vdd, point.temp)]
    common = {"models": models, "cache": str(cache)}
    found = run_tasks([
        (rings.ring_task, (root, cell.name, "signoff", points, {cell.name: str(netlist)}),
         dict(common, folder=str(folder / "reference"))),
        (rings.ring_task, (root, cell.name, "signoff", points, {cell.name: str(netlist)}, True),
         dict(common, folder=str(folder / "loaded"))),
        (charge_task, (root, "signoff", points), dict(common, folder=str(folder / "charge"))),
    ])
    reference, loaded, direct = (results[0] for results in found)
    failed = [f"{result['cell']}: {result['failed']}" for result in (reference, loaded, direct)
              if "failed" in result]
    if failed:
        raise SystemExit("judro bench --pair: " + "; ".join(failed))
    figures = rings.pair_figures(reference["cs"], loaded["cs"], direct["cg_direct"],
                                 config.pair.bound_ff * 1e-15)
    print(report.pair_bench_lines(reference, loaded, figures))
    return 0


# ----------------------------------------------------------------------------
# sweep, benchmark and playback
# ----------------------------------------------------------------------------

def _sweep_cells(config, names):
    # The reference ring always runs, because every ratio needs it.
    cells = _cells(config, names)
    reference = config.cell(config.pair.cell)
    return cells if reference in cells else [reference] + cells


def _write_tracking(config, grid, found, analysis, counts, arguments):
    text = report.tracking_report(config, grid, found, analysis, counts, arguments.command_line)
    write_whole(Path(arguments.report), text)
    print(f"wrote {arguments.report}")
    for path in report.heat_maps(config, grid, found, analysis, config.root / "build" / "reports"):
        print(f"wrote {path.relative_to(config.root)}")


def command_sweep(arguments):
    from judro import sweep

    config = config_module.load(arguments.root)
    grid = config.sweep.grid("sample" if arguments.sample else "full")
    cells = _sweep_cells(config, arguments.cell)
    found, counts = sweep.run(config, grid, cells, arguments.jobs, arguments.cache)
    analysis = sweep.analyse(config, grid, found)
    print(report.tracking_summary(config, grid, analysis, counts))
    missed = sweep.misses(analysis)
    for name, reason in missed:
        print(f"MISSED {name}: {reason}")
    if arguments.report:
        _write_tracking(config, grid, found, analysis, counts, arguments)
    return 1 if counts["failed"] or missed else 0


def command_benchmark(arguments):
    import shutil

    from judro import sweep

    config = config_module.load(arguments.root)
    grid = config.sweep.grid("sample" if arguments.sample else "full")
    cells = _sweep_cells(config, None)
    folder = config.root / "build" / "benchmark"
    shutil.rmtree(folder, ignore_errors=True)
    cache, runs = str(folder / "cache"), str(folder / "runs")

    found, cold = sweep.run(config, grid, cells, arguments.jobs, cache, runs)
    _, warm = sweep.run(config, grid, cells, arguments.jobs, cache, runs)
    rings_count = len(sweep.ring_list(config, cells))
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    transients = cold["ring_runs"] + cold["chain_runs"]
    print(f"benchmark: {grid.name} grid, {rings_count} rings and the charge run at {len(grid.points())} "
          f"points, {jobs} jobs")
    print(f"whole sweep          {cold['elapsed']:8.1f} s  ({cold['elapsed'] / 60:.1f} min)")
    print(f"ring runs            {cold['ring_runs']:8d}    ({cold['ring_runs'] / cold['elapsed'] * 60:.1f} per minute)")
    print(f"chain runs           {cold['chain_runs']:8d}    ({transients} transients in all)")
    print(f"model loads          {cold['loads']:8d}")
    print(f"failed points        {cold['failed']:8d}")
    print(f"cached rerun         {warm['elapsed']:8.1f} s  ({warm['cached']} of {warm['points']} points from the cache)")
    if arguments.report:
        analysis = sweep.analyse(config, grid, found)
        _write_tracking(config, grid, found, analysis, cold, arguments)
    if warm["cached"] != warm["points"] - warm["failed"]:
        print("benchmark: the rerun missed the cache")
        return 1
    return 1 if cold["failed"] else 0


def command_playback(arguments):
    from judro import sweep

    config = config_module.load(arguments.root)
    grid = config.sweep.grid("sample")
    cell = config.cell(arguments.cell)
    header, netlist, folder = _signoff_files("playback")
    process = _environment("SIGNOFF_PROCESS")
    if process != config.sweep.section:
        raise SystemExit(f"judro playback: the sweep runs on the {config.sweep.section} section, "
                         f"and signoff gave {process}")

    # The header's temperature and supply are replaced at every point. A
    # ring alone on more cores than rings is split into sessions that share
    # its points, because it would otherwise hold one core for the whole run.
    models = f'.include "{header.resolve()}"'
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    parts = max(1, jobs // len(sweep.tasks(config, grid, [cell])))
    found, counts = sweep.run(config, grid, [cell], jobs, str(config.root / "build" / "cache"),
                              folder, models=models, netlists={cell.name: str(netlist.resolve())}, parts=parts)
    analysis = sweep.analyse(config, grid, found)
    failed = [(name, played["failed"]) for name, played in analysis["playback"].items() if "failed" in played]
    pair = analysis["pair"]
    if pair:
        failed += [("pair", row["failed"]) for row in pair.values() if "failed" in row]
    if counts["failed"] or failed:
        for name, reason in failed:
            print(f"judro playback: {name}: {reason}", file=sys.stderr)
        return 1
    print(report.playback_lines(analysis, sweep.ring_name(cell.name)))
    return 0


# ----------------------------------------------------------------------------
# liberty
# ----------------------------------------------------------------------------

def command_liberty(arguments):
    from judro import liberty
    from judro.runner import run_tasks

    config = config_module.load(arguments.root)
    setting = config.liberty
    schematic = arguments.netlists == "schematic"
    if arguments.sample and arguments.corner:
        raise config_module.ConfigError("judro liberty takes --sample or --corner, not both")
    if arguments.sample and schematic:
        raise config_module.ConfigError("judro liberty --netlists schematic runs the shipped corners, not the sample")
    default = [name for name in setting.corners if config.corner(name).shipped] if schematic else setting.corners
    names = setting.sample if arguments.sample else arguments.corner or default
    corners = [config.corner(name) for name in names]
    for corner in corners:
        if corner.name not in setting.corners:
            raise config_module.ConfigError(f"corner {corner.name} is not a [liberty] corner")
        if schematic and not corner.shipped:
            raise config_module.ConfigError(f"the kit ships no library at {corner.name} to hold the schematic "
                                            "netlists against")
    cells = [config.cell(name).name for name in arguments.cell] if arguments.cell else [
        cell.name for cell in config.cells]
    header_path = liberty.kit_library(config)
    header = liberty.read_header(header_path)
    functions = {cell: liberty.kit_function(header_path, cell) for cell in cells}
    cache = str(Path(arguments.cache).resolve()) if arguments.cache else None

    # The kit's schematic netlists run through the same deck, each cut into
    # a file of its own
    netlists = {cell: str(extract.schematic_netlist(config, cell, config.root / "build" / "schematic"))
                for cell in cells} if schematic else {}

    started = time.monotonic()
    tasks = []
    for corner in corners:
        for cell in cells:
            keywords = {"cache": cache}
            if schematic:
                folder = config.root / "build" / "runs" / f"schematic-{config.cell(cell).short}-{corner.name}"
                keywords.update(netlist=netlists[cell], folder=str(folder))
            tasks.append((liberty.liberty_task, (str(config.root), cell, corner.name, functions[cell]), keywords))
    found = run_tasks(tasks, arguments.jobs, on_point=lambda line: print(line["line"], flush=True),
                      label="judro liberty")
    elapsed = time.monotonic() - started

    default_out = config.root / "build" / "liberty" / ("schematic" if schematic else "")
    out = Path(arguments.out) if arguments.out else default_out
    out.mkdir(parents=True, exist_ok=True)
    failed = [result for result in found if "failed" in result]
    generator = "judro liberty (judro/liberty.py, decks/arc.spice)"

    def where(name):
        return report.corner_label(config.corner(name), config.flag)

    for result in failed:
        print(f"FAILED {result['cell']} at {where(result['corner'])}: {result['failed']}", file=sys.stderr)
    order = [cell.name for cell in config.cells]
    some = set(cells) != set(order)
    refused = []
    if schematic:
        refused = _write_schematic_libraries(config, corners, found, out, header, generator,
                                             (cells, order) if some else None)
        status = _liberty_summary(tasks, found, elapsed)
        return 1 if refused else status
    for corner in corners:
        flag = config.flag(corner.temp)
        mine = [result for result in found if result["corner"] == corner.name and "failed" not in result]
        name = setting.library_name(config.library, corner.name)
        path = out / f"{name}.lib"

        # A corner with a failed cell keeps the libraries of the last good run.
        lost = [result["cell"] for result in failed if result["corner"] == corner.name]
        if lost:
            print(f"NOT WRITTEN {where(corner.name)}: {len(lost)} of {len(lost) + len(mine)} cells failed, "
                  f"so {path} and {out / 'full' / path.name} are left as they were", file=sys.stderr)
            continue
        # Every characterised cell, left-out ones too, goes into full/ for
        # the kit-error histograms; no check reads these as the written
        # library.
        full = out / "full" / f"{name}.lib"
        texts = {full: liberty.library_text(mine, corner, name, header, setting, generator + ", every cell", flag)}
        if corner.name in setting.left_out:
            print(f"LEFT OUT {where(corner.name)}: {setting.left_out[corner.name]}")
        else:
            written = []
            for result in mine:
                reason = setting.left_out_reason(config.cell(result["cell"]).short, corner.name)
                if reason:
                    print(f"LEFT OUT {result['cell']} at {where(corner.name)}: {reason}")
                else:
                    written.append(result)
            texts[path] = liberty.library_text(written, corner, name, header, setting, generator, flag)

        # A run of some cells merges them into the corner's libraries
        if some:
            try:
                texts = {target: _merged(target, text, cells, order) for target, text in texts.items()}
            except liberty.LibertyError as error:
                print(f"NOT WRITTEN {where(corner.name)}: {error}", file=sys.stderr)
                refused.append(corner.name)
                continue
        if corner.name in setting.left_out:
            path.unlink(missing_ok=True)
        full.parent.mkdir(exist_ok=True)
        for target, text in texts.items():
            write_whole(target, text)
        print(report.liberty_table(corner, mine, path if path in texts else "no library written", flag))
    status = _liberty_summary(tasks, found, elapsed)
    return 1 if refused else status


def _merged(target, text, cells, order):
    """The library at target with the run's cells merged into it."""
    from judro import liberty

    if not target.is_file():
        raise liberty.LibertyError(f"{target} does not exist, so a run of {', '.join(cells)} has nothing to "
                                   "merge into; run every cell of the corner")
    return liberty.merge_library(target.read_text(), text, set(cells), order)


def _write_schematic_libraries(config, corners, found, out, header, generator, merge=None):
    """Libraries of the kit's schematic netlists, every cell that ran, for
    the kit comparison alone; nothing reads them as written libraries. merge
    holds the cells run and the order of all when a run of some cells goes
    into the libraries; the corners refused are returned."""
    from judro import liberty

    refused = []
    # A failed cell is left out of its corner's library, which the
    # comparison then shows as missing, never filled from another run.
    for corner in corners:
        mine = [result for result in found if result["corner"] == corner.name and "failed" not in result]
        name = config.liberty.library_name(config.library, corner.name)
        path = out / f"{name}.lib"
        lost = [result["cell"] for result in found if result["corner"] == corner.name and "failed" in result]
        if not mine and not merge:
            path.unlink(missing_ok=True)
            print(f"NOT WRITTEN {corner.name}: every cell failed on the schematic netlists", file=sys.stderr)
            continue
        words = "every cell" if not lost else "every cell but " + ", ".join(lost) + ", which failed"
        text = liberty.library_text(mine, corner, name, header, config.liberty,
                                    f"{generator} on the kit's schematic netlists, {words}")
        if merge:
            try:
                text = _merged(path, text, *merge)
            except liberty.LibertyError as error:
                print(f"NOT WRITTEN {corner.name}: {error}", file=sys.stderr)
                refused.append(corner.name)
                continue
        write_whole(path, text)
        for cell in lost:
            print(f"LEFT OUT {cell} at {corner.name}: its run failed on the schematic netlists", file=sys.stderr)
        print(report.liberty_table(corner, mine, path, config.flag(corner.temp)))
    return refused


def _liberty_summary(tasks, found, elapsed):
    transients = sum(result.get("transients", 0) for result in found)
    loads = sum(result.get("model_loads", 0) for result in found)
    print(f"{len(tasks)} cell runs, {transients} transients, {loads} model loads, {elapsed:.0f} s")
    return 1 if any("failed" in result for result in found) else 0


# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------

def command_corners(arguments):
    from judro import corners

    config = config_module.load(arguments.root)
    if arguments.write:
        for path in corners.write(config):
            print(f"wrote {path}")
        return 0
    print(corners.table(config))
    stale = corners.stale_files(config)
    for path in stale:
        print(f"STALE {path}: run judro corners --write", file=sys.stderr)
    return 1 if stale else 0


# ----------------------------------------------------------------------------
# libcheck
# ----------------------------------------------------------------------------

def command_libcheck(arguments):
    from judro import libcheck

    config = config_module.load(arguments.root)
    setting = config.liberty
    names = arguments.corner or [name for name in setting.corners if name not in setting.left_out]
    folder = Path(arguments.library_folder) if arguments.library_folder else config.root / "build" / "liberty"
    missed = 0
    for name in names:
        label = report.corner_label(config.corner(name), config.flag)
        path = folder / f"{setting.library_name(config.library, name)}.lib"
        try:
            results = libcheck.run_checks(config.root, name, path, config.root / "build" / "libcheck" / name)
        except libcheck.LibcheckError as error:
            print(f"FAILED {label}: {error}", file=sys.stderr)
            missed += 1
            continue
        for result in results:
            verdict = "pass" if result["passed"] else "MISS"
            print(f"{label} {result['name']:16} {result['cell']:26} {result['error_pct']:+8.3f}% "
                  f"(bound {result['bound_pct']:g}%) {verdict}  {result['point']}")
            missed += not result["passed"]
    return 1 if missed else 0


# ----------------------------------------------------------------------------
# histograms
# ----------------------------------------------------------------------------

def _commit(root):
    found = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                           capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if found.returncode or dirty.returncode:
        raise SystemExit(f"judro: git cannot name the commit of {root}")
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def _commit_or_copy(root):
    """The commit with the files changed since, or a plain statement for a
    copy outside git, such as the copy that signoff plants a fault in."""
    try:
        commit = _commit(root)
    except SystemExit:
        return "a copy outside git"
    changed = subprocess.run(["git", "-C", str(root), "diff", "--name-only", "HEAD"], capture_output=True, text=True)
    files = changed.stdout.split()
    if not files:
        return "commit " + commit
    return "commit " + commit.split()[0] + " with uncommitted changes to " + ", ".join(files)


def command_histograms(arguments):
    from judro import histograms

    config = config_module.load(arguments.root)
    folder = Path(arguments.folder) if arguments.folder else config.root / "build" / "signoff" / "kit_error"
    schematic = None
    if not arguments.no_schematic:
        schematic = (Path(arguments.schematic) if arguments.schematic
                     else config.root / "build" / "signoff" / "kit_error_schematic")
    extracted_run = f"`signoff run {arguments.config} --only reference,arcs`"
    schematic_run = f"`signoff run {arguments.schematic_config} --only reference`"

    # Corners in judro.toml's order, the kit's own, not the files' names
    order = {name: place for place, name in enumerate(corner.name for corner in config.corners)}

    def ordered(entries):
        return sorted(entries, key=lambda entry: order.get(entry["corner"], len(order)))

    try:
        items = ordered(histograms.read_arcs(folder / "report.json"))
        version = histograms.signoff_version(folder / "report.json") or "of unknown version"
        finding = histograms.read_finding(arguments.report) if arguments.report else None

        # Extracted run alone
        if schematic is None:
            rows = ordered(histograms.read_reference(folder / "models"))
            run_line = (f"{extracted_run} (signoff {version}) on the libraries that `judro liberty` wrote "
                        f"at commit {_commit(config.root)}")
            text = histograms.report_text(rows, items, run_line, finding=finding)

        # Both runs, each from its own folder
        else:
            if not schematic.is_dir():
                raise histograms.HistogramError(f"schematic run: {schematic}: no such folder (make it with "
                                                f"{schematic_run}, or pass --no-schematic)")
            runs = {run: ordered(found) for run, found in
                    histograms.read_runs(folder / "models", schematic / "models").items()}
            rows = runs["extracted"]
            names = dict.fromkeys(row["corner"] for run in runs.values() for row in run)
            settings = histograms.corner_settings(config, names)

            # Only the version is read from the schematic run's report.json,
            # which a run with --only reference may not write.
            if (schematic / "report.json").exists():
                schematic_version = histograms.signoff_version(schematic / "report.json") or "of unknown version"
            else:
                schematic_version = "of unknown version, no report.json"
            run_line = (f"{extracted_run} (signoff {version}) on the libraries that `judro liberty` wrote from "
                        f"the extracted netlists, and {schematic_run} (signoff {schematic_version}) on those it "
                        f"wrote from the kit's schematic netlists, at commit {_commit(config.root)}")
            text = histograms.report_text(rows, items, run_line, runs["schematic"], settings, finding)
    except histograms.HistogramError as error:
        print(f"judro histograms: {error}", file=sys.stderr)
        return 1

    if finding is None:
        print(f"judro histograms: no section {histograms.FINDING!r} to keep, so the report says that the "
              "finding is not written yet", file=sys.stderr)
    if arguments.report:
        write_whole(Path(arguments.report), text)
        print(f"wrote {arguments.report}")
    else:
        print(text)
    if arguments.plot:
        for path in histograms.plot(rows, config.root / "build" / "reports"):
            print(f"wrote {path}")
    return 0


# ----------------------------------------------------------------------------
# paths
# ----------------------------------------------------------------------------

def sample_paths_corners(config):
    """The corners of [paths] whose libraries CI writes."""
    found = [name for name in config.paths.corners if name in config.liberty.sample]
    if not found:
        raise config_module.ConfigError("no corner of [paths] is in the [liberty] sample")
    return found


def command_paths(arguments):
    import hashlib

    from judro import paths
    from judro.runner import run_tasks

    config = config_module.load(arguments.root)
    setting = config.paths
    designs = arguments.design or list(setting.designs)
    for design in designs:
        if design not in setting.designs:
            raise config_module.ConfigError(f"design {design} is not in [paths] designs")
    if arguments.sample and arguments.corner:
        raise config_module.ConfigError("judro paths takes --sample or --corner, not both")
    names = sample_paths_corners(config) if arguments.sample else arguments.corner or setting.corners
    corners = [config.corner(name) for name in names]
    for corner in corners:
        if corner.name not in setting.corners:
            raise config_module.ConfigError(f"corner {corner.name} is not in [paths] corners")
    libraries = Path(arguments.libraries) if arguments.libraries else config.root / "build" / "liberty"
    default = os.environ.get("SIGNOFF_DIR") or config.root / "build" / "paths"
    folder = Path(arguments.folder or default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cache = str(Path(arguments.cache).resolve()) if arguments.cache else None

    # Under signoff its own model header and its netlist of the bench's cell
    # serve every run, with the temperature and supply set at each corner.
    models, netlists = None, {}
    if os.environ.get("SIGNOFF_NETLIST"):
        header, netlist, _ = _signoff_files("paths")
        process = _environment("SIGNOFF_PROCESS")
        others = sorted({corner.section for corner in corners} - {process})
        if others:
            raise SystemExit(f"judro paths: signoff gave the {process} models, and corners need {', '.join(others)}")
        models = f'.include "{header.resolve()}"'
        netlists = _replacements(config, [netlist])
    started = time.monotonic()

    # Mapping, OpenSTA and sensitisation
    prepared, failed = [], []
    for design in designs:
        for corner in corners:
            library = libraries / f"{config.liberty.library_name(config.library, corner.name)}.lib"
            try:
                if not library.is_file():
                    raise paths.PathError(f"library {library} not found")
                found = paths.prepare(config, design, corner, library, folder / design / corner.name)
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
        runs = [{name: item[name] for name in ("corner", "library", "folder", "mapped", "paths")} for item in items]
        run_folder = folder / key[0] / f"spice-{key[2]}-{k}"
        tasks.append((paths.path_task, (str(config.root), items[0]["netlist"], key[2], items[0]["thresholds"], runs),
                      {"cache": cache, "folder": str(run_folder), "models": models, "netlists": netlists}))
    found = run_tasks(tasks, arguments.jobs, on_point=lambda line: print(line["line"], flush=True),
                      label="judro paths") if tasks else []
    measured = {}
    for (key, items), results in zip(groups.items(), found):
        for item, result in zip(items, results):
            measured[(item["design"], item["corner"])] = result
    elapsed = time.monotonic() - started

    # Rows and figures
    rows = []
    for item in prepared:
        corner = config.corner(item["corner"])
        result = measured[(item["design"], item["corner"])]
        if "failed" in result:
            failed.append((item["design"], corner, result["failed"]))
            continue
        path, own, spice = result["path"], result["own"], result["arrival"]
        rows.append({"design": item["design"], "corner": corner.name, "flag": config.flag(corner.temp),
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
        "seconds": elapsed}, indent=1) + "\n")

    print(report.paths_table(rows))
    for design, corner, reason in failed:
        print(f"FAILED {design} at {report.corner_label(corner, config.flag)}: {reason}", file=sys.stderr)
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
    print(f"{len(rows)} paths timed, {len(failed)} failed, {len(tasks)} sessions, {elapsed:.0f} s")
    return 1 if failed or missed or not rows else 0


# ----------------------------------------------------------------------------
# libreport
# ----------------------------------------------------------------------------

def command_libreport(arguments):
    from judro import histograms, libreport
    from judro.runner import run_tasks

    config = config_module.load(arguments.root)
    folder = Path(arguments.signoff) if arguments.signoff else config.root / "build" / "signoff" / "judro"
    libraries = Path(arguments.libraries) if arguments.libraries else config.root / "build" / "liberty"
    files = arguments.paths or sorted(str(path) for path in folder.glob("spec/paths_*/*/paths.json"))
    try:
        version = json.loads((folder / "report.json").read_text()).get("version", "of unknown version")
        worst = libreport.worst_arcs(folder / "report.json")
        medians = libreport.kit_medians(folder / "report.json")
        paths = libreport.path_rows(files)
        cell_medians = histograms.read_cell_medians((config.root / "reports" / "kit_error.md").read_text())
    except (libreport.ReportError, histograms.HistogramError, OSError, ValueError) as error:
        print(f"judro libreport: {error}", file=sys.stderr)
        return 1

    # Rings at the ring corners, through the cache that judro rings fills
    corners = list(config.ring_corners())
    root = str(config.root)
    tasks = [(rings.ring_task, (root, cell.name, section, [(corner.vdd, corner.temp) for corner in corners
                                                  if corner.section == section]))
             for section in dict.fromkeys(corner.section for corner in corners)
             for cell in config.cells if cell.ring]
    results = [result for found in run_tasks(tasks, arguments.jobs) for result in found]
    ties = libreport.ring_ties(config, results, libraries)

    commit = _commit(config.root)
    run_lines = [f"`signoff run signoff/{folder.name}.toml` (signoff {version}) on the libraries that `judro liberty` "
                 f"wrote at commit {commit}, with the timed paths of its paths_* benches",
                 f"`judro rings` at {', '.join(corner.name for corner in corners)} at commit {commit}, "
                 f"{len(results)} ring points"]
    run_lines.append("reports/kit_error.md for the medians of the compass")
    try:
        text = libreport.report_text(config, libraries, worst, medians, paths, ties, run_lines, cell_medians)
    except libreport.ReportError as error:
        print(f"judro libreport: {error}", file=sys.stderr)
        return 1
    write_whole(Path(arguments.report), text)
    print(f"wrote {arguments.report}")
    failed = [row for row in ties if "failed" in row]
    for row in failed:
        print(f"FAILED ring tie {row['cell']} at {row['corner']}: {row['failed']}", file=sys.stderr)
    return 1 if failed else 0


# ----------------------------------------------------------------------------
# signature and baseline
# ----------------------------------------------------------------------------

def _signature_cells(config, names):
    # The reference ring always runs, because every ratio needs it.
    cells = [config.cell(name).name for name in names] if names else [cell.name for cell in config.cells]
    reference = config.cell(config.pair.cell).name
    return cells if reference in cells else [reference] + cells


def _functions(config, cells):
    from judro import liberty

    header_path = liberty.kit_library(config)
    return {cell: liberty.kit_function(header_path, cell) for cell in cells}


def _measure_signatures(config, arguments, corners, enable=None):
    from judro import signature

    cells = _signature_cells(config, getattr(arguments, "cell", None))
    functions = _functions(config, cells)
    found, counts = signature.measure(config, corners, cells, functions, arguments.jobs, enable=enable,
                                      on_line=lambda item: print(item["line"], flush=True))
    labels = ", ".join(report.corner_label(corner, config.flag) for corner in corners)
    print(f"signature at {labels}: {len(cells)} cells, {counts['ring_runs']} ring runs, "
          f"{counts['transients']} arc transients, {counts['seconds']:.0f} s")
    return found


def command_signature(arguments):
    from judro import repeatability, signature

    config = config_module.load(arguments.root)
    corners = _corners(config, arguments.corner)
    try:
        limits = repeatability.read_limits(config.root / config.drift.baselines / "limits.toml", config)
        baselines = {corner.name: signature.read_baseline(config, corner) for corner in corners}
    except signature.SignatureError as error:
        print(f"judro signature: {error}", file=sys.stderr)
        return 2
    found = _measure_signatures(config, arguments, corners)

    out = Path(arguments.out) if arguments.out else config.root / "build" / "signature"
    out.mkdir(parents=True, exist_ok=True)
    commit = _commit(config.root)
    status = 0
    for corner in corners:
        rows = found[corner.name]
        path = out / f"{corner.name}.csv"
        write_whole(path, signature.csv_text(rows, f"Generated by judro signature (judro/signature.py) at commit "
                                                  f"{commit}; do not edit."))
        measured = {row["cell"] for row in rows}
        base = [row for row in baselines[corner.name] if not arguments.cell or row["cell"] in measured]
        items, problems = signature.compare(base, rows, limits)
        print(report.signature_table(corner, items, limits, config.flag))
        for row in rows:
            base_row = next((other for other in base if other["cell"] == row["cell"]), None)
            changed = signature.changed_fields(base_row, row) if base_row else []
            if changed:
                print(f"NOTE {row['cell']} at {corner.name}: differs from its baseline in " + ", ".join(changed))
        for problem in problems:
            print(f"FAILED {corner.name} {problem}", file=sys.stderr)
        missed = [item for item in items if not item["passed"]]
        for item in missed:
            print(f"MISSED {item['cell']} {item['figure']} at {corner.name}: {item['move_pct']:+.3f}% "
                  f"(limit {item['limit_pct']:.3g}%)")
        print(f"wrote {path}; {len(items)} figures compared, {len(missed)} past their limits, "
              f"{len(problems)} problems")
        status = 1 if missed or problems else status
    return status


def command_drift(arguments):
    from judro import drift, repeatability, signature

    config = config_module.load(arguments.root)
    corners = _corners(config, arguments.corner)
    options = tuple(drift.parse_option(config, text) for text in arguments.option or [])
    netlists = _replacements(config, arguments.netlist or [])
    if arguments.section:
        kit.models_line(config, arguments.section)
    change = drift.Change(arguments.section, arguments.models, options, tuple(sorted(netlists.items())))
    try:
        limits = repeatability.read_limits(config.root / config.drift.baselines / "limits.toml", config)
        baselines = {corner.name: signature.read_baseline(config, corner) for corner in corners}
        note = drift.enable_note(config)
    except signature.SignatureError as error:
        print(f"judro drift: {error}", file=sys.stderr)
        return 2
    functions = _functions(config, [cell.name for cell in config.cells])
    commit = _commit_or_copy(config.root)
    asked = " ".join(["judro drift"] + [f"--corner {corner.name}" for corner in corners]
                     + ([f"--section {change.section}"] if change.section else [])
                     + ([f"--models {change.models}"] if change.models else [])
                     + [f"--option {text}" for text in arguments.option or []]
                     + [f"--netlist {path}" for path in arguments.netlist or []])

    cache = str(Path(arguments.cache).resolve()) if arguments.cache else None
    out = Path(arguments.out) if arguments.out else config.root / "build" / "drift"
    out.mkdir(parents=True, exist_ok=True)
    try:
        found, seconds = drift.run(config, corners, change, functions, limits, baselines, arguments.jobs, cache,
                                   on_line=lambda item: print(item["line"], flush=True))
    except signature.SignatureError as error:
        print(f"judro drift: {error}", file=sys.stderr)
        return 2
    text, flagged = [], 0
    for corner in corners:
        rows, verdict, counts = found[corner.name]
        run_line = (f"Run: `{asked}` at {commit}, against baselines/{corner.name}.csv under "
                    f"baselines/limits.toml; {counts['ring_runs']} ring runs and {counts['transients']} arc "
                    f"transients outside the cache here, {seconds:.0f} s for the {len(corners)} "
                    f"corner{'s' if len(corners) > 1 else ''} of the run.")
        lines = drift.report_lines(verdict, limits, report.corner_label(corner, config.flag), run_line,
                                   [note] if note else [])
        print("\n".join(lines), flush=True)
        text += lines + [""]
        path = out / f"{corner.name}.csv"
        write_whole(path, signature.csv_text(rows, f"Generated by judro drift (judro/drift.py) at {commit}: "
                                                  f"`{asked}`; do not edit."))
        print(f"wrote {path}")
        flagged += len(verdict.flagged)
    if arguments.report:
        write_whole(Path(arguments.report),
                    f"<!-- Generated by judro drift (judro/drift.py) at {commit}; do not edit. -->\n\n"
                    + "\n".join(text))
        print(f"wrote {arguments.report}")
    return 1 if flagged else 0


def command_baseline(arguments):
    from judro import signature

    config = config_module.load(arguments.root)
    corners = _corners(config, arguments.corner)
    commit = _commit(config.root)

    # The new frozen enable gate serves the runs from build/ and replaces the
    # committed one only when every run has passed.
    frozen = rings.enable_path(config)
    fresh = config.root / "build" / "baseline" / frozen.name
    fresh.parent.mkdir(parents=True, exist_ok=True)
    write_whole(fresh, rings.frozen_text(extract.netlist_path(config, config.ring.enable_cell).read_text(), commit))

    found = _measure_signatures(config, arguments, corners, enable=fresh)
    failed = [(corner, row["cell"], reason) for corner, rows in found.items() for row in rows
              for reason in row["failed"]]
    for corner, cell, reason in failed:
        print(f"FAILED {cell} at {corner}: {reason}", file=sys.stderr)
    if failed:
        print("judro baseline: nothing written, because runs failed", file=sys.stderr)
        return 1
    frozen.parent.mkdir(parents=True, exist_ok=True)
    write_whole(frozen, fresh.read_text())
    print(f"wrote {frozen.relative_to(config.root)}")
    for corner in corners:
        path = config.root / config.drift.baselines / f"{corner.name}.csv"
        write_whole(path, signature.csv_text(found[corner.name], f"Generated by judro baseline (judro/signature.py) "
                                                                  f"at commit {commit}; do not edit."))
        print(f"wrote {path.relative_to(config.root)}")
    return 0


def command_repeatability(arguments):
    from judro import repeatability, signature

    config = config_module.load(arguments.root)
    corners = _corners(config, arguments.corner)
    cells = _signature_cells(config, arguments.cell)
    functions = _functions(config, cells)
    commit = _commit(config.root)

    # A narrowed study is a trial, so its files stay in build/. The whole
    # study sets the drift limits, so it runs on a committed tree that a
    # later run can repeat.
    whole = not (arguments.corner or arguments.cell)
    if whole and not arguments.limits and commit.endswith("with uncommitted changes"):
        print(f"judro repeatability: the tree at {commit}; the whole study writes "
              f"{config.drift.baselines}/limits.toml and runs on a committed tree only", file=sys.stderr)
        return 2
    folder = config.root / "build" / "repeatability"
    limits_path = Path(arguments.limits) if arguments.limits else (
        config.root / config.drift.baselines / "limits.toml" if whole else folder / "limits.toml")
    report_path = Path(arguments.report) if arguments.report else (
        config.root / "reports" / "repeatability.md" if whole else folder / "repeatability.md")

    rows_by_setting, steps, counts = repeatability.run(config, corners, cells, functions, arguments.jobs,
                                                       on_line=lambda item: print(item["line"], flush=True))
    for reason in counts["failed"]:
        print(f"FAILED {reason}", file=sys.stderr)
    if counts["failed"]:
        print("judro repeatability: nothing written, because runs failed", file=sys.stderr)
        return 1
    matrix = signature.matrix(config)
    base = signature.own_setting(config)
    loosened = signature.Setting(max(config.drift.matrix_reltol), base.method, base.steps)
    try:
        compared = repeatability.compared_rows(rows_by_setting, config.cell(config.pair.cell).name)
        spreads = repeatability.figure_spreads(compared, matrix)
        found = repeatability.limits(spreads, config.drift.spread_factor)
        moves = repeatability.column_moves(compared, loosened, base, found)
        step_table = repeatability.step_rows(config, steps, corners, cells)
    except (repeatability.StudyError, signature.SignatureError) as error:
        print(f"judro repeatability: {error}", file=sys.stderr)
        return 1

    run = {"command": arguments.command_line, "commit": commit, "corners": [corner.name for corner in corners],
           "factor": config.drift.spread_factor, "report": str(report_path.relative_to(config.root))
           if report_path.is_relative_to(config.root) else str(report_path)}
    version = next(iter(rows_by_setting.values()))[0]["ngspice"]
    line = f"`{arguments.command_line}` at commit {commit} ({version}, {len(os.sched_getaffinity(0))} cores)"
    for path in (limits_path, report_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(limits_path, repeatability.limits_text(found, matrix, signature.bench_settings(config), run))
    write_whole(report_path, repeatability.report_text(config, spreads, found, moves, step_table, line, counts,
                                                       loosened, base))
    for name, item in found.items():
        worst = item["worst"]
        print(f"{name:12} limit {item['limit_pct']:8.3f}%  worst spread {100 * worst['spread']:.3f}% "
              f"({worst['cell']} {worst['corner']} {worst['figure']})")
    print(f"wrote {limits_path} and {report_path}; {counts['seconds']:.0f} s")
    miss = repeatability.target_miss(found, config.drift.ratio_target_pct)
    if miss is not None:
        print(f"MISSED ratio limit {found['ratio']['limit_pct']:.3f}%, {miss:.3f} points over the target of "
              f"{config.drift.ratio_target_pct:g}%")
        return 1
    return 0


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

JOBS = "worker processes (default: the cores this process may use)"


def parser():
    top = argparse.ArgumentParser(prog="judro")
    top.add_argument("--root", default=".", help="project root holding judro.toml")
    commands = top.add_subparsers(dest="command", required=True)

    extract_parser = commands.add_parser("extract", help="extract the cells with Magic")
    extract_parser.add_argument("--check", action="store_true",
                                help="compare with the committed netlists instead of writing")
    extract_parser.set_defaults(run=command_extract)

    rings_parser = commands.add_parser("rings", help="ring benches at the corners of judro.toml")
    rings_parser.add_argument("--cell", action="append", help="cell (default: every ring cell)")
    rings_parser.add_argument("--corner", action="append", help="corner (default: all)")
    rings_parser.add_argument("--point", action="append", metavar="SECTION:VDD:TEMP",
                              help="a point outside the corners, such as ss:1.8:25")
    rings_parser.add_argument("--netlist", action="append", metavar="FILE",
                              help="use this netlist in place of the committed one of its cell")
    rings_parser.add_argument("--jobs", type=int, help=JOBS)
    rings_parser.add_argument("--no-pair", action="store_true",
                              help="leave out the differencing pair and its charge run")
    rings_parser.add_argument("--report", help="write the Markdown report here")
    rings_parser.set_defaults(run=command_rings)

    sweep_parser = commands.add_parser("sweep", help="supply and temperature sweep of every ring")
    sweep_parser.add_argument("--sample", action="store_true", help="the CI sample instead of the full grid")
    sweep_parser.add_argument("--cell", action="append", help="cell (default: every ring cell)")
    sweep_parser.add_argument("--jobs", type=int, help=JOBS)
    sweep_parser.add_argument("--cache", help="cache folder (default: build/cache)")
    sweep_parser.add_argument("--report", help="write the tracking report here")
    sweep_parser.set_defaults(run=command_sweep)

    benchmark_parser = commands.add_parser("benchmark", help="time the whole sweep from an empty cache")
    benchmark_parser.add_argument("--sample", action="store_true", help="the CI sample instead of the full grid")
    benchmark_parser.add_argument("--jobs", type=int, help=JOBS)
    benchmark_parser.add_argument("--report", help="write the tracking report of the timed run here")
    benchmark_parser.set_defaults(run=command_benchmark)

    playback_parser = commands.add_parser("playback", help="held-out playback of the CI sample under signoff")
    playback_parser.add_argument("--cell", required=True, help="the cell whose netlist signoff gives")
    playback_parser.add_argument("--jobs", type=int, help=JOBS)
    playback_parser.set_defaults(run=command_playback)

    liberty_parser = commands.add_parser("liberty", help="Liberty of the cells at the [liberty] corners")
    liberty_parser.add_argument("--corner", action="append", help="corner (default: every [liberty] corner)")
    liberty_parser.add_argument("--sample", action="store_true", help="the corners of the [liberty] sample (CI)")
    liberty_parser.add_argument("--cell", action="append", help="cell (default: every cell)")
    liberty_parser.add_argument("--jobs", type=int, help=JOBS)
    liberty_parser.add_argument("--cache", help="cache folder (default: build/cache)")
    liberty_parser.add_argument("--out", help="folder of the written libraries (default: build/liberty, "
                                "and build/liberty/schematic for the schematic netlists)")
    liberty_parser.add_argument("--netlists", choices=("extracted", "schematic"), default="extracted",
                                help="the committed extracted netlists, or the kit's schematic netlists at the "
                                "shipped corners, for the kit comparison alone")
    liberty_parser.set_defaults(run=command_liberty)

    corners_parser = commands.add_parser("corners", help="the corners and the sign-off files generated from them")
    corners_parser.add_argument("--write", action="store_true",
                                help="write signoff/kit_error.toml, kit_error_schematic.toml and "
                                "liberty_all_corners.toml")
    corners_parser.set_defaults(run=command_corners)

    libcheck_parser = commands.add_parser("libcheck", help="second runs of max_capacitance, leakage and energy")
    libcheck_parser.add_argument("--corner", action="append", help="corner (default: every written library)")
    libcheck_parser.add_argument("--libraries", dest="library_folder",
                                 help="folder of the written libraries (default: build/liberty)")
    libcheck_parser.set_defaults(run=command_libcheck)

    histograms_parser = commands.add_parser("histograms", help="kit-error report from a signoff run")
    histograms_parser.add_argument("--run", dest="folder", help="signoff's output folder (default: build/signoff/kit_error)")
    histograms_parser.add_argument("--config", default="signoff/kit_error.toml",
                                   help="the configuration that the run used, for the report's run line")
    schematic_choice = histograms_parser.add_mutually_exclusive_group()
    schematic_choice.add_argument("--schematic", metavar="FOLDER",
                                  help="signoff's output folder of the schematic netlists "
                                       "(default: build/signoff/kit_error_schematic)")
    schematic_choice.add_argument("--no-schematic", action="store_true",
                                  help="leave out the section on the schematic netlists")
    histograms_parser.add_argument("--schematic-config", default="signoff/kit_error_schematic.toml",
                                   help="the configuration of the schematic run, for the report's run line")
    histograms_parser.add_argument("--report", help="write the Markdown report here, keeping its last section")
    histograms_parser.add_argument("--plot", action="store_true", help="also draw PNGs under build/reports/")
    histograms_parser.set_defaults(run=command_histograms)

    paths_parser = commands.add_parser("paths", help="timed paths of the mapped designs against ngspice")
    paths_parser.add_argument("--design", action="append", help="design (default: every [paths] design)")
    paths_parser.add_argument("--corner", action="append", help="corner (default: every [paths] corner)")
    paths_parser.add_argument("--sample", action="store_true",
                              help="the [paths] corners of the [liberty] sample (CI)")
    paths_parser.add_argument("--libraries", help="folder of the written libraries (default: build/liberty)")
    paths_parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/paths)")
    paths_parser.add_argument("--cache", help="cache folder (default: build/cache)")
    paths_parser.add_argument("--jobs", type=int, help=JOBS)
    paths_parser.set_defaults(run=command_paths)

    libreport_parser = commands.add_parser("libreport", help="Liberty report from a signoff run")
    libreport_parser.add_argument("--signoff", help="signoff's output folder, named as its configuration "
                                  "(default: build/signoff/judro)")
    libreport_parser.add_argument("--libraries", help="folder of the written libraries (default: build/liberty)")
    libreport_parser.add_argument("--paths", action="append", metavar="FILE",
                                  help="paths.json of a judro paths run (default: those of signoff's benches)")
    libreport_parser.add_argument("--jobs", type=int, help=JOBS)
    libreport_parser.add_argument("--report", default="reports/liberty.md", help="write the report here")
    libreport_parser.set_defaults(run=command_libreport)

    signature_parser = commands.add_parser("signature", help="signatures against the committed baselines")
    signature_parser.add_argument("--corner", action="append", help="corner (default: every ring corner)")
    signature_parser.add_argument("--cell", action="append", help="cell (default: every cell; inv_4 always runs)")
    signature_parser.add_argument("--jobs", type=int, help=JOBS)
    signature_parser.add_argument("--out", help="folder of the fresh signatures (default: build/signature)")
    signature_parser.set_defaults(run=command_signature)

    drift_parser = commands.add_parser("drift", help="which cell moved from its baseline, and why")
    drift_parser.add_argument("--corner", action="append", help="corner (default: every ring corner)")
    drift_parser.add_argument("--section", help="model section in place of the corner's")
    drift_parser.add_argument("--models", help="combined model file in place of the kit's, read by section")
    drift_parser.add_argument("--option", action="append", metavar="KEY=VALUE", help="a [spice] option changed")
    drift_parser.add_argument("--netlist", action="append", metavar="FILE",
                              help="netlist in place of its cell's committed one")
    drift_parser.add_argument("--jobs", type=int, help=JOBS)
    drift_parser.add_argument("--cache", help="cache folder (default: build/cache)")
    drift_parser.add_argument("--report", help="write the Markdown report here")
    drift_parser.add_argument("--out", help="folder of the fresh signatures (default: build/drift)")
    drift_parser.set_defaults(run=command_drift)

    baseline_parser = commands.add_parser("baseline", help="write the baselines and the frozen enable gate")
    baseline_parser.add_argument("--corner", action="append", help="corner (default: every ring corner)")
    baseline_parser.add_argument("--jobs", type=int, help=JOBS)
    baseline_parser.set_defaults(run=command_baseline)

    study_parser = commands.add_parser("repeatability", help="option-matrix study that sets the drift limits")
    study_parser.add_argument("--corner", action="append", help="corner (default: every ring corner)")
    study_parser.add_argument("--cell", action="append", help="cell (default: every cell; inv_4 always runs)")
    study_parser.add_argument("--jobs", type=int, help=JOBS)
    study_parser.add_argument("--limits", help="limits file (default: baselines/limits.toml)")
    study_parser.add_argument("--report", help="report (default: reports/repeatability.md)")
    study_parser.set_defaults(run=command_repeatability)

    bench_parser = commands.add_parser("bench", help="one ring bench under signoff")
    choice = bench_parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--cell", help="the cell's ring")
    choice.add_argument("--pair", action="store_true", help="the differencing pair and its charge run")
    bench_parser.set_defaults(run=command_bench)
    return top


def main(argv=None):
    from judro import cache as cache_module
    from judro.runner import Interrupted, catch_signals

    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    arguments.command_line = "judro " + " ".join(argv)
    cache = Path(getattr(arguments, "cache", None) or Path(arguments.root).resolve() / "build" / "cache")
    mark = cache_module.damage_mark(cache)
    catch_signals()
    try:
        return arguments.run(arguments)
    except (config_module.ConfigError, kit.KitError, extract.ExtractError, TemplateError) as error:
        print(f"judro: {error}", file=sys.stderr)
        return 2
    except Interrupted as error:
        print(f"judro: stopped by {error}; " + (error.unfinished or "the step under way was left unfinished")
              + "; every file written is whole", file=sys.stderr)
        return error.status
    finally:
        damaged = cache_module.damaged_since(cache, mark)
        if damaged:
            print(f"judro: {len(damaged)} damaged cache entries were run again: "
                  + ", ".join(f"{entry} ({reason})" for entry, reason in damaged), flush=True)
