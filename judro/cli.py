# ----------------------------------------------------------------------------
# cli.py  Command line of Judro: the parser, one verb a task, whose bodies
#         live in each stage's commands.py
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from judro.core import config as config_module
from judro.core import extract, kit
from judro.core.commands import command_extract
from judro.core.files import TemplateError, WriteError
from judro.drift.commands import command_baseline, command_drift, command_repeatability, command_signature
from judro.liberty.commands import (command_corners, command_histograms, command_libcheck, command_liberty,
                                    command_libreport)
from judro.ring.commands import command_bench, command_benchmark, command_playback, command_rings, command_sweep
from judro.timing.commands import command_paths


# ----------------------------------------------------------------------------
# Parser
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

    histograms_parser = commands.add_parser("histograms", help="kit-error report from the signoff runs")
    histograms_parser.add_argument("--run", dest="folder",
                                   help="signoff's output folder of the first [liberty] library (default: "
                                        "build/signoff/kit_error); each other library's run is read from the "
                                        "folder beside it with its suffix, such as kit_error_hdll")
    histograms_parser.add_argument("--config", default="signoff/kit_error.toml",
                                   help="the configuration of the first library's run, for the report's run "
                                        "lines; each other library's takes its suffix")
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
    paths_parser.add_argument("--library", help="cell library timed (default: [paths] library)")
    paths_parser.add_argument("--libraries", help="folder of the written libraries (default: build/liberty)")
    paths_parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR, else build/paths)")
    paths_parser.add_argument("--cache", help="cache folder (default: build/cache)")
    paths_parser.add_argument("--jobs", type=int, help=JOBS)
    paths_parser.set_defaults(run=command_paths)

    libreport_parser = commands.add_parser("libreport", help="Liberty report from the signoff runs")
    libreport_parser.add_argument("--signoff", help="signoff's output folder of the first [liberty] library, named "
                                  "as its configuration (default: build/signoff/judro); each other library's run "
                                  "is read from the folder beside it with its suffix, such as judro_hdll")
    libreport_parser.add_argument("--libraries", help="folder of the written libraries (default: build/liberty)")
    libreport_parser.add_argument("--paths", action="append", metavar="FILE",
                                  help="paths.json of a judro paths run (default: those of signoff's benches)")
    libreport_parser.add_argument("--jobs", type=int, help=JOBS)
    libreport_parser.add_argument("--report", default="reports/liberty.md", help="write the report here")
    libreport_parser.set_defaults(run=command_libreport)

    signature_parser = commands.add_parser("signature", help="signatures against the committed baselines")
    signature_where = signature_parser.add_mutually_exclusive_group()
    signature_where.add_argument("--corner", action="append", help="corner (default: every ring corner)")
    signature_where.add_argument("--sample", action="store_true", help="the corners of [drift.sample] (CI)")
    signature_parser.add_argument("--library", help="the cells of one [drift] library (inv_4 always runs)")
    signature_parser.add_argument("--cell", action="append", help="cell (default: every cell; inv_4 always runs)")
    signature_parser.add_argument("--jobs", type=int, help=JOBS)
    signature_parser.add_argument("--out", help="folder of the fresh signatures (default: build/signature)")
    signature_parser.set_defaults(run=command_signature)

    drift_parser = commands.add_parser("drift", help="which cell moved from its baseline, and why")
    drift_where = drift_parser.add_mutually_exclusive_group()
    drift_where.add_argument("--corner", action="append", help="corner (default: every ring corner)")
    drift_where.add_argument("--sample", action="store_true", help="the corners of [drift.sample] (CI)")
    drift_parser.add_argument("--library", help="the cells of one [drift] library (inv_4 always runs)")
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
    from judro.core import cache as cache_module
    from judro.core.runner import Interrupted, catch_signals

    argv = sys.argv[1:] if argv is None else argv
    arguments = parser().parse_args(argv)
    arguments.command_line = "judro " + " ".join(argv)
    cache = Path(getattr(arguments, "cache", None) or Path(arguments.root).resolve() / "build" / "cache")
    mark = cache_module.damage_mark(cache)
    catch_signals()
    try:
        return arguments.run(arguments)
    except (config_module.ConfigError, kit.KitError, extract.ExtractError, TemplateError, WriteError) as error:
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
