# ----------------------------------------------------------------------------
# test_runner.py  Worker pool without knowledge of the tasks
# ----------------------------------------------------------------------------

import signal
import subprocess
import sys
from pathlib import Path

import pytest

from judro.core import runner

ROOT = Path(__file__).resolve().parents[1]


def square(value, progress=None):
    if progress is not None:
        progress.put({"line": f"square {value}"})
    return value * value


def test_runner_imports_no_task_module():
    code = ("import sys, judro.core.runner; "
            "print(sorted(name for name in sys.modules if name.startswith('judro.')))")
    found = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, check=True)
    assert found.stdout.strip() == "['judro.core', 'judro.core.runner']"


def test_tasks_run_as_given_and_come_back_in_order():
    lines = []
    results = runner.run_tasks([(square, (3,)), (square, (4,), {}), (square, (5,))], jobs=2,
                               on_point=lambda item: lines.append(item["line"]))
    assert results == [9, 16, 25]
    assert sorted(lines) == ["square 3", "square 4", "square 5"]


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------
# Two workers each start a sleep and one task waits in the queue. The parent
# gets the signal once both workers have reported, and must end every
# worker and sleep before it exits. Lines are read by count, never by time.

SLEEPERS = ROOT / "tests" / "cases" / "runner_sleepers.py"


def alive(pid):
    """Whether a process exists and is not a zombie."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, IndexError):
        return False
    return state != "Z"


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_signal_ends_every_worker_and_its_children(number):
    parent = subprocess.Popen([sys.executable, str(SLEEPERS), "2"], stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, cwd=ROOT)
    pids = []
    for line in parent.stdout:
        if line.strip() == "running":
            break
        _, _, worker, child = line.split()
        pids += [int(worker), int(child)]
    assert len(pids) == 4
    assert all(alive(pid) for pid in pids)

    parent.send_signal(number)
    status = parent.wait()
    assert status == 128 + number
    assert f"stopped by {signal.Signals(number).name}" in parent.stderr.read()
    assert not [pid for pid in pids if alive(pid)]


def test_signal_reports_the_unfinished_tasks():
    parent = subprocess.Popen([sys.executable, str(SLEEPERS), "2"], stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, cwd=ROOT)
    for line in parent.stdout:
        if line.strip() == "running":
            break
    parent.send_signal(signal.SIGTERM)
    assert parent.wait() == 143
    assert "stopped by SIGTERM; 3 of 3 tasks unfinished, their results not kept" in parent.stderr.read()


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def test_progress_line_counts_tasks_done(capsys):
    runner.run_tasks([(square, (2,)), (square, (3,))], jobs=1, label="judro test")
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("judro test:")]
    assert [line.split(",")[0] for line in lines][-1] == "judro test: 2 of 2 tasks done"
    assert all(line.endswith(" s") for line in lines)


def test_no_progress_line_without_a_label(capsys):
    assert runner.run_tasks([(square, (2,))], jobs=1) == [4]
    assert "tasks done" not in capsys.readouterr().out


def test_task_that_raises_ends_the_run_and_every_worker(tmp_path):
    found = subprocess.run([sys.executable, str(SLEEPERS), "2", "fail", str(tmp_path)], capture_output=True,
                           text=True, cwd=ROOT)
    assert found.returncode == 1
    assert found.stderr.rstrip().endswith("ValueError: a task that fails")
    assert "Exception in thread" not in found.stderr
    pids = [int(word) for line in found.stdout.splitlines() if line.startswith("worker") for word in line.split()[2:]]
    assert len(pids) == 4
    assert not [pid for pid in pids if alive(pid)]
