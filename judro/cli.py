# ----------------------------------------------------------------------------
# cli.py  Command line of Judro
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from judro import config as config_module
from judro import extract, kit, report, rings
from judro.cache import Cache
from judro.rings import Point, RingBench


def _cells(config, names):
    if names:
        return [config.cell(name) for name in names]
    return [cell for cell in config.cells if cell.ring]


def _corners(config, names):
    if names:
        return [config.corner(name) for name in names]
    return list(config.corners)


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
    label = f"{section}_{temp:g}C_{vdd:g}V".replace("-", "n")
    return config_module.Corner(label, section, vdd, temp)


def command_rings(arguments):
    from judro.runner import run_tasks

    config = config_module.load(arguments.root)
    cells = _cells(config, arguments.cell)
    # Points given alone replace the corners of judro.toml.
    points = [_point_corner(text) for text in arguments.point or []]
    corners = _corners(config, arguments.corner) if arguments.corner or not points else []
    corners += points
    netlists = {}
    for path in arguments.netlist or []:
        for name in rings.Netlists([path]):
            netlists[name] = str(Path(path).resolve())
    tasks = []
    for cell in cells:
        for section in dict.fromkeys(corner.section for corner in corners):
            points = [(corner.vdd, corner.temp) for corner in corners if corner.section == section]
            tasks.append((str(config.root), cell.name, section, points, netlists))

    began = time.monotonic()
    task_results = run_tasks(tasks, arguments.jobs)
    elapsed = time.monotonic() - began
    results = [result for found in task_results for result in found]
    loads = sum(any(not result.get("cached", False) for result in found) for found in task_results)

    by_corner = {}
    for result in results:
        for corner in corners:
            if (corner.section, corner.vdd, corner.temp) == (result["section"], result["vdd"], result["temp"]):
                by_corner.setdefault(corner.name, []).append(result)

    print(report.rings_table(corners, by_corner))
    failed = [result for result in results if "failed" in result]
    missed = [result for result in results if "failed" not in result and result["error_ratio"] > 1]
    counts = {
        "points": len(results),
        "failed": len(failed),
        "cached": sum(1 for result in results if result.get("cached")),
        "loads": loads,
        "runs": sum(result.get("ring_runs", 0) for result in results if not result.get("cached")),
    }
    print(f"\n{counts['points']} points, {counts['failed']} failed, {counts['cached']} from the "
          f"cache, {counts['loads']} model loads, {counts['runs']} ring runs, {elapsed:.1f} s")
    for result in failed:
        print(f"FAILED {result['cell']} {result['section']} {result['vdd']} V {result['temp']} C: "
              f"{result['failed']}")
    for result in missed:
        print(f"MISSED {result['cell']} {result['section']} {result['vdd']} V {result['temp']} C: "
              f"d_stage {result['error_pct']:+.2f}% from the direct chain")

    if arguments.report:
        text = report.rings_report(config, corners, by_corner, arguments.command_line, elapsed, counts)
        Path(arguments.report).write_text(text)
        print(f"wrote {arguments.report}")
    return 1 if failed or missed else 0


# ----------------------------------------------------------------------------
# bench (signoff)
# ----------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"judro bench: {name} is not set; this command runs under signoff")
    return value


def command_bench(arguments):
    config = config_module.load(arguments.root)
    cell = config.cell(arguments.cell)
    header = Path(_environment("SIGNOFF_HEADER"))
    netlist = Path(_environment("SIGNOFF_NETLIST"))
    folder = Path(_environment("SIGNOFF_DIR"))
    point = Point(float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP")))
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"judro bench: {path} not found")

    paths = rings.netlist_paths(config, cell.name, {cell.name: netlist})
    bench = RingBench(config, cell.name, paths, f'.include "{header.resolve()}"', folder,
                      Cache(config.root / "build" / "cache"), vdd=point.vdd)
    result = bench.measure(point)
    print(report.bench_lines(result))
    return 0


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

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
    rings_parser.add_argument("--jobs", type=int, help="worker processes (default: the cores this process may use)")
    rings_parser.add_argument("--report", help="write the Markdown report here")
    rings_parser.set_defaults(run=command_rings)

    bench_parser = commands.add_parser("bench", help="one ring bench under signoff")
    bench_parser.add_argument("--cell", required=True)
    bench_parser.set_defaults(run=command_bench)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    arguments.command_line = "judro " + " ".join(argv)
    try:
        return arguments.run(arguments)
    except (config_module.ConfigError, kit.KitError, extract.ExtractError) as error:
        print(f"judro: {error}", file=sys.stderr)
        return 2
