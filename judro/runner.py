# ----------------------------------------------------------------------------
# runner.py  Worker processes, one session each
# ----------------------------------------------------------------------------

import multiprocessing
import os
import queue as queue_module
import traceback
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from judro import config as config_module
from judro import kit
from judro.cache import Cache
from judro.rings import Point, RingBench, netlist_paths


def models_line(config, section):
    path = kit.model_file(config.pdk, config.models)
    kit.check_section(path, section)
    return f'.lib "{path}" {section}'


def _measure_points(make_bench, points, section, identity, progress=None):
    results = []
    bench = None
    for vdd, temp in points:
        try:
            if bench is None:
                bench = make_bench()
            result = bench.measure(Point(vdd, temp))
        except Exception as error:
            result = {"vdd": vdd, "temp": temp, "failed": f"{type(error).__name__}: {error}",
                      "trace": traceback.format_exc(limit=3)}
        result.update(identity, section=section)
        results.append(result)
        if progress is not None:
            progress.put({key: result.get(key) for key in ("cell", "loaded", "charge", "section",
                                                           "vdd", "temp", "cached", "failed")})
    return results


def _setting(config, section, models, folder, cache, name):
    models = models or models_line(config, section)
    folder = Path(folder) if folder else config.root / "build" / "runs" / f"{name}-{section}"
    cache = Cache(Path(cache) if cache else config.root / "build" / "cache")
    return models, folder, cache


def ring_task(root, cell, section, points, netlists=None, loaded=False, models=None,
              folder=None, cache=None, added=True, progress=None):
    """Measure one cell's ring at the points of one model section.

    netlists maps a cell name to a netlist used in place of the committed one,
    and models, folder and cache replace the section's model line, the run
    folder and the cache folder. added=False leaves out the added-load chain,
    and progress is a queue that gets a line for every point.
    """
    config = config_module.load(root)
    cell = config.cell(cell)
    name = f"ring-{cell.short}" + ("-loaded" if loaded else "")
    models, folder, cache = _setting(config, section, models, folder, cache, name)
    paths = netlist_paths(config, cell.name, netlists or {})

    def make_bench():
        return RingBench(config, cell.name, paths, models, folder, cache, loaded=loaded, added=added)

    return _measure_points(make_bench, points, section, {"cell": cell.name, "loaded": loaded}, progress)


def charge_task(root, section, points, models=None, folder=None, cache=None, progress=None):
    """Direct gate charge of the pair's load nfet at the points of one section."""
    from judro.charge import ChargeBench

    config = config_module.load(root)
    models, folder, cache = _setting(config, section, models, folder, cache, "charge")

    def make_bench():
        return ChargeBench(config, models, folder, cache)

    return _measure_points(make_bench, points, section, {"cell": config.pair.model, "charge": True},
                           progress)


def arcs_task(*arguments, **keywords):
    from judro.liberty import liberty_task
    return liberty_task(*arguments, **keywords)


def path_task(*arguments, **keywords):
    from judro.paths import path_task as task
    return task(*arguments, **keywords)


TASKS = {"ring": ring_task, "charge": charge_task, "liberty": arcs_task, "path": path_task}


def run_tasks(tasks, jobs=None, on_point=None):
    """tasks: (kind, arguments) or (kind, arguments, keywords) with kind a key
    of TASKS; results in task order. on_point, when given, is called in this
    process with the summary of every point as it finishes.

    Every task runs in a fresh process, because a second deck loaded into one
    libngspice loads the models ever more slowly (8 s, then 22 s, then 39 s
    for the same ring deck).
    """
    jobs = min(jobs or len(os.sched_getaffinity(0)), len(tasks)) or 1
    context = multiprocessing.get_context("spawn")
    manager = context.Manager() if on_point else None
    progress = manager.Queue() if manager else None

    def drain():
        while progress is not None:
            try:
                on_point(progress.get_nowait())
            except queue_module.Empty:
                return

    try:
        with ProcessPoolExecutor(max_workers=jobs, mp_context=context, max_tasks_per_child=1) as pool:
            futures = []
            for task in tasks:
                keywords = dict(task[2]) if len(task) > 2 else {}
                if progress is not None:
                    keywords["progress"] = progress
                futures.append(pool.submit(TASKS[task[0]], *task[1], **keywords))
            pending = set(futures)
            while pending:
                _, pending = wait(pending, timeout=1.0, return_when=FIRST_COMPLETED)
                drain()
            drain()
            return [future.result() for future in futures]
    finally:
        if manager:
            manager.shutdown()


def isolated(function, *arguments, **keywords):
    """Run one module-level function in a fresh process and return its result."""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        return pool.submit(function, *arguments, **keywords).result()
