# ----------------------------------------------------------------------------
# runner_sleepers.py  Pool of tasks that never end, for the signal tests
# ----------------------------------------------------------------------------
# Each task starts a sleep of its own and prints both process numbers, and
# the parent prints "running" once every worker has reported. The test then
# sends a signal to this process. With "fail FOLDER", one more task raises
# once every sleeper has begun.

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from judro.core import runner


def sleeper(index, progress=None, folder=None):
    import os

    child = subprocess.Popen(["sleep", "100000"])
    progress.put({"line": f"worker {index} {os.getpid()} {child.pid}"})
    if folder:
        (Path(folder) / f"started_{index}").touch()
    child.wait()


def failing(count, folder, progress=None):
    import time

    # Polled by count, so the failure comes once every sleeper has begun
    for _ in range(10000):
        if len(list(Path(folder).glob("started_*"))) == count:
            break
        time.sleep(0.01)
    raise ValueError("a task that fails")


def main():
    count = int(sys.argv[1])
    runner.catch_signals()
    if sys.argv[2:3] == ["fail"]:
        folder = sys.argv[3]
        runner.run_tasks([(failing, (count, folder))] + [(sleeper, (index,), {"folder": folder})
                                                          for index in range(count)],
                         jobs=count + 1, on_point=lambda item: print(item["line"], flush=True))
        return 0
    seen = []

    def show(item):
        print(item["line"], flush=True)
        seen.append(item)
        if len(seen) == count:
            print("running", flush=True)

    try:
        runner.run_tasks([(sleeper, (index,)) for index in range(count + 1)], jobs=count, on_point=show)
    except runner.Interrupted as error:
        print(f"stopped by {error}; {error.unfinished}", file=sys.stderr, flush=True)
        return error.status
    return 0


if __name__ == "__main__":
    sys.exit(main())
