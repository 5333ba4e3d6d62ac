# ----------------------------------------------------------------------------
# runner.py  Worker processes, one session each
# ----------------------------------------------------------------------------

import multiprocessing
import os
import traceback
from concurrent.futures import ProcessPoolExecutor

from judro import config as config_module
from judro import kit
from judro.cache import Cache
from judro.rings import Point, RingBench, netlist_paths


def models_line(config, section):
    path = kit.model_file(config.pdk, config.models)
    kit.check_section(path, section)
    return f'.lib "{path}" {section}'


def ring_task(root, cell, section, points, netlists=None):
    """Measure one cell's ring at the points of one model section.

    netlists maps a cell name to a netlist used in place of the committed one.
    """
    config = config_module.load(root)
    cell = config.cell(cell)
    folder = config.root / "build" / "runs" / f"ring-{cell.short}-{section}"
    paths = netlist_paths(config, cell.name, netlists or {})
    results = []
    bench = None
    for vdd, temp in points:
        point = Point(vdd, temp)
        try:
            if bench is None:
                bench = RingBench(config, cell.name, paths, models_line(config, section), folder,
                                  Cache(config.root / "build" / "cache"), vdd=vdd)
            result = bench.measure(point)
        except Exception as error:
            result = {"cell": cell.name, "vdd": vdd, "temp": temp,
                      "failed": f"{type(error).__name__}: {error}",
                      "trace": traceback.format_exc(limit=3)}
        result["section"] = section
        results.append(result)
    return results


def run_tasks(tasks, jobs=None):
    """tasks: (root, cell, section, points, netlists); results in task order."""
    jobs = min(jobs or len(os.sched_getaffinity(0)), len(tasks)) or 1
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(ring_task, *task) for task in tasks]
        return [future.result() for future in futures]
