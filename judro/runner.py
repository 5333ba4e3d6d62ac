# ----------------------------------------------------------------------------
# runner.py  Worker processes, one session each
# ----------------------------------------------------------------------------

import multiprocessing
import os
import queue as queue_module
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait


def run_tasks(tasks, jobs=None, on_point=None):
    """tasks: (function, arguments) or (function, arguments, keywords), each
    function a module-level one that takes a progress keyword; results in
    task order. on_point, when given, is called in this process with the
    summary of every point as it finishes.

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
                futures.append(pool.submit(task[0], *task[1], **keywords))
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
