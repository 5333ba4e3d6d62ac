# ----------------------------------------------------------------------------
# test_runner.py  Worker pool without knowledge of the tasks
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

from judro import runner

ROOT = Path(__file__).resolve().parents[1]


def square(value, progress=None):
    if progress is not None:
        progress.put({"line": f"square {value}"})
    return value * value


def test_runner_imports_no_task_module():
    code = ("import sys, judro.runner; "
            "print(sorted(name for name in sys.modules if name.startswith('judro.')))")
    found = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, check=True)
    assert found.stdout.strip() == "['judro.runner']"


def test_tasks_run_as_given_and_come_back_in_order():
    lines = []
    results = runner.run_tasks([(square, (3,)), (square, (4,), {}), (square, (5,))], jobs=2,
                               on_point=lambda item: lines.append(item["line"]))
    assert results == [9, 16, 25]
    assert sorted(lines) == ["square 3", "square 4", "square 5"]
