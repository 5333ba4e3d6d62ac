# ----------------------------------------------------------------------------
# commands.py  judro liberty, corners, libcheck, histograms and libreport
# ----------------------------------------------------------------------------

import sys
import time
from pathlib import Path

from judro.core import config as config_module
from judro.core import extract
from judro.core.commands import git_commit
from judro.core.files import run_folder, writable, writable_file, writable_folder, write_whole
from judro.core.text import read_text
from judro.ring import report, rings


# ----------------------------------------------------------------------------
# liberty
# ----------------------------------------------------------------------------

def command_liberty(arguments):
    from judro.core.runner import run_tasks
    from judro.liberty import libreport
    from judro.liberty import writer as liberty

    config = config_module.load(arguments.root)
    setting = config.liberty
    schematic = arguments.netlists == "schematic"
    if arguments.sample and arguments.corner:
        raise config_module.ConfigError("judro liberty takes --sample or --corner, not both")
    if arguments.sample and schematic:
        raise config_module.ConfigError("judro liberty --netlists schematic runs the shipped corners, not the sample")
    written = config.stage_cells("liberty")
    cells = [config.cell(name).name for name in arguments.cell] if arguments.cell else [cell.name for cell in written]

    # Only a library that the kit ships a schematic netlist of runs on one
    if schematic and not arguments.cell:
        cells = [cell for cell in cells if config.library_of(cell).schematic is not None]
    for cell in cells:
        if config.cell(cell) not in written:
            raise config_module.ConfigError(f"{cell} is not a cell of the [liberty] libraries "
                                            f"({', '.join(setting.libraries)})")
    for name in arguments.corner or []:
        if name not in setting.corners:
            raise config_module.ConfigError(f"corner {name} is not a [liberty] corner")
        if schematic and not config.corner(name).shipped:
            raise config_module.ConfigError(f"the kit ships no library at {name} to hold the schematic netlists "
                                            "against")

    # One library of each cell library at each of its own corners, with the
    # header of the kit's corner that the library names
    libraries = config.cell_libraries(cells)
    plan = {}
    for library, own in libraries.items():
        corners_of = setting.corners_of(library)
        if arguments.sample:
            names = setting.sample_of(library)
        elif arguments.corner:
            names = [name for name in arguments.corner if name in corners_of]
            foreign = [name for name in arguments.corner if name not in corners_of]
            if foreign and arguments.cell:
                raise config_module.ConfigError(f"{', '.join(foreign)} is not a corner of {library.name} "
                                                f"({', '.join(corners_of)}), so {', '.join(own)} can't run there")
            for name in foreign:
                print(f"{library.name} has no corner {name}, so its cells are not run there")
        else:
            names = corners_of
        if schematic:
            names = [name for name in names if config.corner(name).shipped]
        plan[library] = [config.corner(name) for name in names]
    headers = {library.name: liberty.read_header(library.header.path) for library in libraries}
    for library, corners in plan.items():
        for corner in corners:
            liberty.check_library(setting, setting.library_name(library.name, corner.name), headers[library.name],
                                  corner.name)
    functions = {cell: liberty.kit_function(library.header.path, cell)
                 for library, own in libraries.items() for cell in own}
    cache = str(Path(arguments.cache).resolve()) if arguments.cache else None

    # Folders and the libraries to merge into, before any run
    default_out = config.root / "build" / "liberty" / ("schematic" if schematic else "")
    out = Path(arguments.out) if arguments.out else default_out
    folders = [out, config.root / "build" / "schematic"] if schematic else [out, out / "full"]
    writable(config.root, cache, folders)
    _merge_sources(config, libraries, plan, out, schematic)

    # The kit's schematic netlists run through the same deck, each cut into
    # a file of its own
    netlists = {cell: str(extract.schematic_netlist(config, cell, config.root / "build" / "schematic"))
                for cell in cells} if schematic else {}

    # The CI sample of every cell runs no cell that judro.toml leaves out of
    # its corner's library, because no check of CI reads it. A run of named
    # cells merges into full/, so it runs them all, else a left-out cell
    # would drop out of full/.
    started = time.monotonic()
    tasks = []
    for library, own in libraries.items():
        for corner, cell in [(corner, cell) for corner in plan[library] for cell in own]:
            reason = setting.left_out_reason(cell, corner.name)
            if arguments.sample and not arguments.cell and reason:
                print(f"NOT RUN {cell} at {_where(config, corner.name, library)}: left out ({reason})")
                continue
            keywords = {"cache": cache}
            if schematic:
                keywords.update(netlist=netlists[cell], name="schematic")
            tasks.append((liberty.liberty_task, (str(config.root), cell, corner.name, functions[cell]), keywords))
    found = run_tasks(tasks, arguments.jobs, on_point=lambda line: print(line["line"], flush=True),
                      label="judro liberty")
    elapsed = time.monotonic() - started

    failed = [result for result in found if "failed" in result]
    generator = "judro liberty (judro/liberty/writer.py, decks/arc.spice)"
    for result in failed:
        print(f"FAILED {result['cell']} at {_where(config, result['corner'], config.library_of(result['cell']))}: "
              f"{result['failed']}", file=sys.stderr)
    refused = []
    for library, own in libraries.items():
        order = config.cell_libraries(written)[library]
        merge = (own, order) if set(own) != set(order) else None
        mine = [result for result in found if result["cell"] in own]
        if schematic:
            refused += _write_schematic_libraries(config, library, plan[library], mine, out,
                                                  headers[library.name], generator, merge)
        else:
            refused += _write_libraries(config, library, plan[library], mine, out, headers[library.name],
                                        generator, merge, sample=arguments.sample)
    status = _liberty_summary(tasks, found, elapsed)
    return 1 if refused else status


def _where(config, name, library=None):
    return report.corner_label(config.corner(name), config.flag, library)


def _write_libraries(config, library, corners, found, out, header, generator, merge=None, sample=False):
    """The written library and the library of every characterised cell of
    one cell library at each corner; merge holds the cells run and the order
    of all when a run of some cells goes into the libraries. The corners
    refused are returned."""
    from judro.liberty import libreport
    from judro.liberty import writer as liberty

    setting = config.liberty
    failed = [result for result in found if "failed" in result]

    def where(name):
        return _where(config, name, library)

    refused = []
    for corner in corners:
        extrapolation = config.extrapolation(corner.temp, corner.vdd, library)
        mine = [result for result in found if result["corner"] == corner.name and "failed" not in result]
        name = setting.library_name(library.name, corner.name)
        path = out / f"{name}.lib"

        # A corner with a failed cell keeps the libraries of the last good run.
        lost = [result["cell"] for result in failed if result["corner"] == corner.name]
        if lost:
            print(f"NOT WRITTEN {where(corner.name)}: {len(lost)} of {len(lost) + len(mine)} cells failed, "
                  f"so {path} and {out / 'full' / path.name} are left as they were", file=sys.stderr)
            continue
        # Every characterised cell, left-out ones too, goes into full/ for
        # the kit-error histograms; no check reads these as the written
        # library. The CI sample's full/ lacks the left-out cells.
        full = out / "full" / f"{name}.lib"
        every = ", every cell but the left-out ones (CI sample)" if sample else ", every cell"
        texts = {full: liberty.library_text(mine, corner, name, header, setting, generator + every, extrapolation)}
        whole = setting.corner_left_out(library, corner.name)
        if whole:
            print(f"LEFT OUT {library.name} at {where(corner.name)}: {whole}")
        else:
            written = []
            for result in mine:
                reason = setting.left_out_reason(result["cell"], corner.name)
                if reason:
                    print(f"LEFT OUT {result['cell']} at {where(corner.name)}: {reason}")
                else:
                    written.append(result)
            texts[path] = liberty.library_text(written, corner, name, header, setting, generator, extrapolation)

        # A run of some cells merges them into the corner's libraries
        if merge:
            try:
                texts = {target: _merged(target, text, *merge) for target, text in texts.items()}
            except liberty.LibertyError as error:
                print(f"NOT WRITTEN {where(corner.name)}: {error}", file=sys.stderr)
                refused.append(corner.name)
                continue
        if whole:
            path.unlink(missing_ok=True)
        full.parent.mkdir(exist_ok=True)
        for target, text in texts.items():
            write_whole(target, text)
        print(libreport.liberty_table(corner, mine, path if path in texts else "no library written",
                                      config_module.flag_words(extrapolation)))
    return refused


def _merge_sources(config, libraries, plan, out, schematic):
    """Refuse a run of some cells of a library at a corner whose written
    library, which the run would merge into, does not exist."""
    order = config.cell_libraries(config.stage_cells("liberty"))
    for library, own in libraries.items():
        if set(own) == set(order[library]):
            continue
        for corner in plan[library]:
            name = config.liberty.library_name(library.name, corner.name)
            if schematic:
                targets = [out / f"{name}.lib"]
            elif config.liberty.corner_left_out(library, corner.name):
                targets = [out / "full" / f"{name}.lib"]
            else:
                targets = [out / f"{name}.lib", out / "full" / f"{name}.lib"]
            missing = [str(target) for target in targets if not target.is_file()]
            if missing:
                raise config_module.ConfigError(
                    f"{' and '.join(missing)} {'does' if len(missing) == 1 else 'do'} not exist, so a run of "
                    f"{', '.join(own)} has nothing to merge into at {corner.name}; run every cell of the corner")


def _merged(target, text, cells, order):
    """The library at target with the run's cells merged into it."""
    from judro.liberty import writer as liberty

    if not target.is_file():
        raise liberty.LibertyError(f"{target} does not exist, so a run of {', '.join(cells)} has nothing to "
                                   "merge into; run every cell of the corner")
    return liberty.merge_library(read_text(target, "library", liberty.LibertyError), text, set(cells), order)


def _write_schematic_libraries(config, library, corners, found, out, header, generator, merge=None):
    """Libraries of the kit's schematic netlists of one cell library, every
    cell that ran, for the kit comparison alone; nothing reads them as
    written libraries. merge
    holds the cells run and the order of all when a run of some cells goes
    into the libraries; the corners refused are returned."""
    from judro.liberty import libreport
    from judro.liberty import writer as liberty

    refused = []
    # A failed cell is left out of its corner's library, which the
    # comparison then shows as missing, never filled from another run.
    for corner in corners:
        mine = [result for result in found if result["corner"] == corner.name and "failed" not in result]
        name = config.liberty.library_name(library.name, corner.name)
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
        print(libreport.liberty_table(corner, mine, path, config.flag(corner.temp, corner.vdd, library)))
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
    from judro.liberty import corners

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
    from judro.liberty import libcheck

    config = config_module.load(arguments.root)
    setting = config.liberty
    folder = Path(arguments.library_folder) if arguments.library_folder else config.root / "build" / "liberty"
    missed = 0
    libraries = config.cell_libraries(config.stage_cells("liberty"))
    runs = [(name, library) for name in arguments.corner or setting.corners for library in libraries
            if name in setting.corners_of(library) and not setting.corner_left_out(library, name)]
    writable_folder(config.root / "build" / "runs")
    for name, library in runs:
        label = report.corner_label(config.corner(name), config.flag, library)
        path = folder / f"{setting.library_name(library.name, name)}.lib"
        try:
            results = libcheck.run_checks(config.root, name, path, run_folder(config.root, f"libcheck-{name}"))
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

def command_histograms(arguments):
    from judro.liberty import corners as corner_files
    from judro.liberty import histograms

    config = config_module.load(arguments.root)
    folder = Path(arguments.folder) if arguments.folder else config.root / "build" / "signoff" / "kit_error"
    if arguments.report:
        writable_file(arguments.report)
    if arguments.plot:
        writable_folder(config.root / "build" / "reports")
    schematic = None
    if not arguments.no_schematic:
        schematic = (Path(arguments.schematic) if arguments.schematic
                     else config.root / "build" / "signoff" / "kit_error_schematic")
    schematic_run = f"`signoff run {arguments.schematic_config} --only reference`"

    # The first [liberty] library's run is --run, and each other library's
    # lies beside it under the suffix of its generated files
    libraries = list(config.cell_libraries(config.stage_cells("liberty")))
    setting = Path(arguments.config)
    runs = []
    for library in libraries:
        end = corner_files.suffix(config, library)
        runs.append((library.name, folder.parent / f"{folder.name}{end}",
                     setting.with_name(f"{setting.stem}{end}{setting.suffix}").as_posix()))

    # Corners in judro.toml's order, the kit's own, not the files' names
    order = {name: place for place, name in enumerate(corner.name for corner in config.corners)}

    def ordered(entries):
        return sorted(entries, key=lambda entry: order.get(entry["corner"], len(order)))

    try:
        finding = histograms.read_finding(arguments.report) if arguments.report else None
        commit = git_commit(config.root)
        rows, items, run_lines = [], [], []
        for library, run, setting_file in runs:
            found_rows, found_items, version = _library_run(histograms, library, run, setting_file)
            rows += found_rows
            items += found_items
            run_lines.append(f"`signoff run {setting_file} --only reference,arcs` (signoff {version}) on the "
                             f"{library} libraries of every cell that `judro liberty` wrote from the extracted "
                             f"netlists, at commit {commit}")
        rows, items = ordered(rows), ordered(items)

        # Extracted runs alone
        if schematic is None:
            text = histograms.report_text(rows, items, run_lines, finding=finding)

        # The schematic run from its own folder beside them
        else:
            if not schematic.is_dir():
                raise histograms.HistogramError(f"schematic run: {schematic}: no such folder (make it with "
                                                f"{schematic_run}, or pass --no-schematic)")
            try:
                schematic_rows = ordered(histograms.read_reference(schematic / "models"))
            except histograms.HistogramError as error:
                raise histograms.HistogramError(f"schematic run: {error}") from None
            names = dict.fromkeys(row["corner"] for row in rows + schematic_rows)
            settings = histograms.corner_settings(config, names)

            # Only the version is read from the schematic run's report.json,
            # which a run with --only reference may not write.
            if (schematic / "report.json").exists():
                schematic_version = histograms.signoff_version(schematic / "report.json") or "of unknown version"
            else:
                schematic_version = "of unknown version, no report.json"
            held = ", ".join(histograms.libraries_of(schematic_rows))
            run_lines.append(f"{schematic_run} (signoff {schematic_version}) on the {held} libraries that "
                             f"`judro liberty --netlists schematic` wrote from the kit's schematic netlists, at "
                             f"commit {commit}")
            text = histograms.report_text(rows, items, run_lines, schematic_rows, settings, finding)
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


def _library_run(histograms, library, folder, setting_file):
    """Reference rows, arcs items and signoff version of one library's run.
    A missing folder, or one that holds a cell of another library, fails."""
    try:
        if not folder.is_dir():
            raise histograms.HistogramError(f"{folder}: no such folder (make it with `signoff run {setting_file} "
                                            "--only reference,arcs`)")
        items = histograms.read_arcs(folder / "report.json")
        version = histograms.signoff_version(folder / "report.json") or "of unknown version"
        rows = histograms.read_reference(folder / "models")
        foreign = sorted({entry["cell"] for entry in rows + items if histograms.library_of(entry["cell"]) != library})
        if foreign:
            raise histograms.HistogramError(f"{folder} holds {', '.join(foreign)}, not a cell of {library}")
    except histograms.HistogramError as error:
        raise histograms.HistogramError(f"{library} run: {error}") from None
    return rows, items, version


# ----------------------------------------------------------------------------
# libreport
# ----------------------------------------------------------------------------

def command_libreport(arguments):
    from judro.core.runner import run_tasks
    from judro.liberty import corners as corner_files
    from judro.liberty import histograms, libreport

    config = config_module.load(arguments.root)
    setting = config.liberty
    folder = Path(arguments.signoff) if arguments.signoff else config.root / "build" / "signoff" / "judro"
    libraries = Path(arguments.libraries) if arguments.libraries else config.root / "build" / "liberty"
    cell_libraries = list(config.cell_libraries(config.stage_cells("liberty")))
    for path in arguments.paths or []:
        if not Path(path).exists():
            raise config_module.ConfigError(f"--paths {path} does not exist")
        if not Path(path).is_file():
            raise config_module.ConfigError(f"--paths {path} is not a file")
    writable(config.root, files=[Path(arguments.report)])

    # The first [liberty] library's run is --signoff, and each other
    # library's lies beside it under the suffix of its generated files
    runs = {}
    try:
        for library in cell_libraries:
            place = folder.parent / f"{folder.name}{corner_files.suffix(config, library)}"
            try:
                runs[library.name] = libreport.read_run(place / "report.json", library.name)
            except libreport.ReportError as error:
                raise libreport.ReportError(f"{library.name} run: {error}") from None
            runs[library.name].update(name=place.name, folder=place)
        # Timed paths of each library that [paths] times, from its own run
        paths = {}
        for name in config.paths.libraries:
            if name not in runs:
                raise libreport.ReportError(f"[paths] times {name}, which is not a [liberty] library")
            found = sorted(str(path) for path in runs[name]["folder"].glob("spec/paths_*/*/paths.json"))
            if name == config.paths.library and arguments.paths:
                found = arguments.paths
            paths[name] = libreport.path_rows(found)
        cell_medians = histograms.read_cell_medians((config.root / "reports" / "kit_error.md").read_text())
    except (libreport.ReportError, histograms.HistogramError, OSError, ValueError) as error:
        print(f"judro libreport: {error}", file=sys.stderr)
        return 1

    # Rings at the ring corners of each cell's library, through the cache
    # that judro rings fills
    corners = list(config.ring_corners())
    root = str(config.root)
    tasks = []
    for section in dict.fromkeys(corner.section for corner in corners):
        for cell in config.stage_cells("liberty"):
            own = setting.corners_of(config.library_of(cell))
            points = [(corner.vdd, corner.temp) for corner in corners if corner.section == section and corner.name in own]
            if cell.ring and points:
                tasks.append((rings.ring_task, (root, cell.name, section, points)))
    results = [result for found in run_tasks(tasks, arguments.jobs) for result in found]
    ties = libreport.ring_ties(config, results, libraries)

    commit = git_commit(config.root)
    run_lines = []
    for library in cell_libraries:
        paths_words = ", with the timed paths of its paths_* benches" if library.name == config.paths.library else ""
        run_lines.append(f"{libreport.run_words(runs[library.name])} on the {library.name} libraries that "
                         f"`judro liberty` wrote at commit {commit}{paths_words}")
    held = ", ".join(f"{sum(histograms.library_of(result['cell']) == library.name for result in results)} of "
                     f"{library.name}" for library in cell_libraries)
    run_lines.append(f"`judro rings` at {', '.join(corner.name for corner in corners)} at commit {commit}, "
                     f"{len(results)} ring points ({held})")
    run_lines.append("reports/kit_error.md for the medians of the compass")
    try:
        text = libreport.report_text(config, libraries, runs, paths, ties, run_lines, cell_medians)
    except libreport.ReportError as error:
        print(f"judro libreport: {error}", file=sys.stderr)
        return 1
    write_whole(Path(arguments.report), text)
    print(f"wrote {arguments.report}")
    failed = [row for row in ties if "failed" in row]
    for row in failed:
        print(f"FAILED ring tie {row['cell']} at {row['corner']}: {row['failed']}", file=sys.stderr)
    return 1 if failed else 0
