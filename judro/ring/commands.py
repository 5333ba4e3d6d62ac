# ----------------------------------------------------------------------------
# commands.py  judro rings, bench, sweep, benchmark and playback
# ----------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

from judro.core import config as config_module
from judro.core import kit
from judro.core.cache import Cache
from judro.core.commands import cells_named, corners_named, signoff_variable, signoff_files, replacements
from judro.core.deck import Point
from judro.core.files import new_folder, run_folder, writable, writable_file, writable_folder, write_whole
from judro.ring import report, rings
from judro.ring.charge import charge_task
from judro.ring.rings import RingBench


# ----------------------------------------------------------------------------
# rings
# ----------------------------------------------------------------------------

def _point_corner(text):
    try:
        section, vdd, temp = text.split(":")
        vdd, temp = float(vdd), float(temp)
    except ValueError:
        raise config_module.ConfigError(f"--point takes SECTION:VDD:TEMP, not {text}") from None
    if section not in kit.SECTIONS:
        raise config_module.ConfigError(f"--point {text}: unknown model section {section!r} "
                                        f"({', '.join(kit.SECTIONS)})")
    config_module.check_point(vdd, temp, f"--point {text}")
    return config_module.Corner(config_module.corner_name(section, vdd, temp), section, vdd, temp)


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
    from judro.core.runner import run_tasks

    config = config_module.load(arguments.root)
    cells = cells_named(config, arguments.cell)
    # Points given alone replace the corners of judro.toml.
    points = [_point_corner(text) for text in arguments.point or []]
    corners = corners_named(config, arguments.corner) if arguments.corner or not points else []
    corners += points
    writable(config.root, files=[Path(arguments.report) if arguments.report else None])
    root = str(config.root)
    pair = config.pair.cell in {cell.name for cell in cells} and not arguments.no_pair
    netlists = replacements(config, arguments.netlist or [], dict.fromkeys(cell.name for cell in cells))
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

    home = config.library_of(config.pair.cell).name
    print(report.rings_table(corners, by_corner, config.flag, home))
    if pair:
        print()
        print(report.pair_table(corners, pair_rows, config.flag, home))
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
        flag = config.flag(result["temp"], result["vdd"], rings.result_library(config, result))
        return (f"{result['section']} {result['vdd']} V {result['temp']} C" + (f" ({flag})" if flag else ""))

    for result in failed:
        print(f"FAILED {result['cell']} {where(result)}: {result['failed']}")
    for result in missed:
        print(f"MISSED {report.cell_label(result, home)} {where(result)}: "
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
    from judro.ring import handcheck
    cell = config.pair.cell
    bench = RingBench(config, cell, rings.netlist_paths(config, cell, {}), kit.models_line(config, "tt"),
                      run_folder(config.root, "handcheck-tt"), Cache(config.root / "build" / "cache"))
    found = handcheck.hand_check(bench, Point(1.8, 25.0))
    found["section"] = "tt"
    return found


# ----------------------------------------------------------------------------
# bench (signoff)
# ----------------------------------------------------------------------------

def command_bench(arguments):
    config = config_module.load(arguments.root)
    cell = config.cell(config.pair.cell if arguments.pair else arguments.cell)
    vdd, temp = signoff_variable("SIGNOFF_VDD"), signoff_variable("SIGNOFF_TEMP")
    where = f"SIGNOFF_VDD={vdd}, SIGNOFF_TEMP={temp}"
    try:
        point = Point(float(vdd), float(temp))
    except ValueError:
        raise config_module.ConfigError(f"{where}: both must be numbers") from None
    config_module.check_point(point.vdd, point.temp, where)
    header, netlist, folder = signoff_files("bench")

    models = f'.include "{header.resolve()}"'
    cache = config.root / "build" / "cache"
    writable(config.root, folders=[folder])
    if not arguments.pair:
        paths = rings.netlist_paths(config, cell.name, {cell.name: netlist})
        result = RingBench(config, cell.name, paths, models, folder, Cache(cache), vdd=point.vdd).measure(point)
        print(report.bench_lines(result))
        return 0

    from judro.core.runner import run_tasks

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
    swept = config.stage_cells("sweep")
    cells = [config.cell(name) for name in names] if names else [cell for cell in swept if cell.ring]
    for cell in cells:
        if cell not in swept:
            raise config_module.ConfigError(f"{cell.name} is not a cell of the [sweep] libraries "
                                            f"({', '.join(config.sweep.libraries)})")
    reference = config.cell(config.pair.cell)
    return cells if reference in cells else [reference] + cells


def _tracking_files(config, arguments):
    """The folder of the heat maps and the tracking report, when asked."""
    if not arguments.report:
        return [], []
    return [config.root / "build" / "reports"], [Path(arguments.report)]


def _write_tracking(config, grid, found, analysis, counts, arguments):
    text = report.tracking_report(config, grid, found, analysis, counts, arguments.command_line)
    write_whole(Path(arguments.report), text)
    print(f"wrote {arguments.report}")
    for path in report.heat_maps(config, grid, found, analysis, config.root / "build" / "reports"):
        print(f"wrote {path.relative_to(config.root)}")


def command_sweep(arguments):
    from judro.ring import sweep

    config = config_module.load(arguments.root)
    grid = config.sweep.grid("sample" if arguments.sample else "full")
    cells = _sweep_cells(config, arguments.cell)
    writable(config.root, arguments.cache, *_tracking_files(config, arguments))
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
    from judro.ring import sweep

    config = config_module.load(arguments.root)
    grid = config.sweep.grid("sample" if arguments.sample else "full")
    cells = _sweep_cells(config, None)

    # A folder of its own, so that the cold run starts from an empty cache
    # even beside another benchmark
    folders, report_files = _tracking_files(config, arguments)
    for path in folders:
        writable_folder(path)
    for path in report_files:
        writable_file(path)
    folder = new_folder(config.root / "build" / "benchmark", "benchmark")
    cache, runs = str(folder / "cache"), str(folder / "runs")
    print(f"benchmark: cache and runs in {folder}")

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
    from judro.ring import sweep

    config = config_module.load(arguments.root)
    grid = config.sweep.grid("sample")
    cell = config.cell(arguments.cell)
    header, netlist, folder = signoff_files("playback")
    process = signoff_variable("SIGNOFF_PROCESS")
    if process != config.sweep.section:
        raise SystemExit(f"judro playback: the sweep runs on the {config.sweep.section} section, "
                         f"and signoff gave {process}")
    writable(config.root, folders=[folder])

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
    print(report.playback_lines(analysis, sweep.ring_name(config, cell.name)))
    return 0
