# ----------------------------------------------------------------------------
# runner.py  Worker processes, one session each
# ----------------------------------------------------------------------------

import multiprocessing
import os
import queue as queue_module
import signal
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait


class Interrupted(BaseException):
    """SIGTERM or SIGINT reached the command; unfinished says what was left."""

    def __init__(self, number, unfinished=None):
        super().__init__(signal.Signals(number).name)
        self.number = number
        self.unfinished = unfinished

    @property
    def status(self):
        return 128 + self.number


def _interrupt(number, frame):
    raise Interrupted(number)


def catch_signals():
    """Turn SIGTERM and SIGINT into Interrupted in this process, so that
    every pool and child process is ended on the way out."""
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, _interrupt)


def _hold_signals():
    # A second signal during the clean-up would cut it short, so the rest
    # are ignored; the command is on its way out.
    try:
        for number in (signal.SIGTERM, signal.SIGINT):
            signal.signal(number, signal.SIG_IGN)
    except ValueError:
        pass


def _worker_start():
    # Each worker leads its own process group, which the parent ends whole,
    # so a tool that a worker started goes with it; the parent alone answers
    # SIGTERM and SIGINT.
    os.setpgrp()
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, signal.SIG_DFL)


def _kill(process):
    for kill in (os.killpg, os.kill):
        try:
            kill(process.pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass


def _end_workers(pool):
    """Kill every worker with its process group and reap it. A worker that
    has not reached its own group yet is killed alone. The pool's thread
    sees the pool broken and ends, and shutdown() then drops the table of
    workers, so the table is held to reap any worker started meanwhile."""
    table = getattr(pool, "_processes", None) or {}
    ended = list(table.values())
    for process in ended:
        _kill(process)
    pool.shutdown(wait=True, cancel_futures=True)
    for process in list(table.values()):
        if process not in ended:
            _kill(process)
            ended.append(process)
    for process in ended:
        process.join()


def run_tasks(tasks, jobs=None, on_point=None, label=None):
    """tasks: (function, arguments) or (function, arguments, keywords), each
    function a module-level one that takes a progress keyword; results in
    task order. on_point, when given, is called in this process with the
    summary of every point as it finishes. label, when given, heads a line
    printed as each task ends with the count done of the total and the time
    since the first task began.

    Every task runs in a fresh process, because a second deck loaded into one
    libngspice loads the models ever more slowly (8 s, then 22 s, then 39 s
    for the same ring deck). An Interrupted on the way ends every worker and
    its children and says how many tasks were left unfinished.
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

    started = time.monotonic()
    pool = ProcessPoolExecutor(max_workers=jobs, mp_context=context, max_tasks_per_child=1,
                               initializer=_worker_start)
    futures = []
    try:
        for task in tasks:
            keywords = dict(task[2]) if len(task) > 2 else {}
            if progress is not None:
                keywords["progress"] = progress
            futures.append(pool.submit(task[0], *task[1], **keywords))
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, timeout=1.0, return_when=FIRST_COMPLETED)
            drain()

            # A task that raised ends the run at once, and the others with it
            for future in finished:
                future.result()
            if label and finished:
                print(f"{label}: {len(futures) - len(pending)} of {len(futures)} tasks done, "
                      f"{time.monotonic() - started:.0f} s", flush=True)
        drain()
        results = [future.result() for future in futures]
    except BaseException as error:
        if isinstance(error, Interrupted):
            _hold_signals()
        _end_workers(pool)
        if isinstance(error, Interrupted):
            done = sum(1 for future in futures if future.done() and not future.cancelled()
                       and future.exception() is None)
            error.unfinished = f"{len(tasks) - done} of {len(tasks)} tasks unfinished, their results not kept"
        raise
    finally:
        if manager:
            manager.shutdown()
    pool.shutdown(wait=True)
    return results


def isolated(function, *arguments, **keywords):
    """Run one module-level function in a fresh process and return its result."""
    return run_tasks([(function, arguments, keywords)], jobs=1)[0]
