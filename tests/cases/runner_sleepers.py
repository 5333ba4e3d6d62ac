# ----------------------------------------------------------------------------
# runner_sleepers.py  Pool of tasks that never end, for the signal tests
# ----------------------------------------------------------------------------
# Each task starts a sleep of its own and prints both process numbers, and
# the parent prints "running" once every worker has reported. The test then
# sends a signal to this process.

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from judro import runner  # noqa: E402


def sleeper(index, progress=None):
    import os

    child = subprocess.Popen(["sleep", "100000"])
    progress.put({"line": f"worker {index} {os.getpid()} {child.pid}"})
    child.wait()


def main():
    count = int(sys.argv[1])
    runner.catch_signals()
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
