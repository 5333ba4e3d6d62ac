# ----------------------------------------------------------------------------
# test_sweep.py  Sweep grid, flags, playback, tracking and resume
# ----------------------------------------------------------------------------

import io
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from judro.core import bench
from judro.core import config as config_module
from judro.core.deck import Point
from judro.ring import report, sweep

import synthetic
from synthetic import FakeSession

ROOT = Path(__file__).resolve().parents[1]
INV_4 = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def test_full_grid_fits_every_second_point_with_both_ends(config):
    grid = config.sweep.full
    assert grid.fit_supplies == (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 1.95)
    assert grid.fit_temperatures == (-40, 10, 50, 100, 125)
    roles = [role for *_, role in grid.points()]
    assert (roles.count("fit"), roles.count("held_out"), roles.count("extrapolated")) == (55, 105, 20)


def test_sample_holds_out_four_points_off_the_grid(config):
    grid = config.sweep.sample
    held = [(vdd, temp) for vdd, temp, role in grid.points() if role == "held_out"]
    assert held == [(1.3, -7.5), (1.7, 50.0), (1.875, 100.0), (1.5, 112.5)]
    assert len(grid.points()) == 24


def edit(tmp_path, old, new):
    text = (ROOT / "judro.toml").read_text()
    assert old in text
    (tmp_path / "judro.toml").write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("old, new, message", [
    ("held_out     = [[1.30, -7.5]", "held_out     = [[1.40, -7.5]", "off it in both axes"),
    ("held_out     = [[1.30, -7.5]", "held_out     = [[1.30, 130]", "inside the"),
    ("temperatures = [-40, -15, 10", "temperatures = [-41, -15, 10", "outside the models"),
    ("extrapolated = [150]", "extrapolated = [125]", "inside the models"),
    ("temperatures = [-40, 25, 75, 125]", "temperatures = [-40, 25, 125]", "4 fit points"),
    ("supplies     = [1.20, 1.40", "supplies     = [1.40, 1.20", "rise strictly"),
    ("temperatures = [-40, -15, 10, 25, 50, 75, 100, 125]", "temperatures = []", "no values"),
    ("held_out     = [[1.30, -7.5]", "held_out     = [[1.4000000001, -7.5]", "off it in both axes"),
    ("held_out     = [[1.30, -7.5]", "held_out     = [[1.30, -7.5], [1.30, -7.5]", "listed twice"),
    ("supplies     = [1.20, 1.40, 1.60, 1.80, 1.95]", "supplies     = [1.20, 1.40, 1.60, 1.80, inf]", "finite"),
    ("supplies     = [1.20, 1.40", "supplies     = [1.20, nan, 1.40", "finite"),
])
def test_bad_grids_fail(tmp_path, old, new, message):
    with pytest.raises(config_module.ConfigError, match=message):
        config_module.load(edit(tmp_path, old, new))


# ----------------------------------------------------------------------------
# Extrapolation flag
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("temp, flagged", [
    (-40.0, False), (-40.001, True), (125.0, False), (125.001, True), (25.0, False), (150.0, True),
])
def test_flag_just_inside_and_outside_the_range(config, temp, flagged):
    assert config.extrapolated(temp) is flagged
    assert bool(config.flag(temp)) is flagged
    if flagged:
        assert config.flag(temp) == "extrapolated, outside the models' -40 C to 125 C"


def test_progress_line_flags_an_extrapolated_point(config):
    stream = io.StringIO()
    progress = sweep.Progress(config, 3, stream)
    progress({"cell": INV_4, "section": "tt", "vdd": 1.8, "temp": 150.0, "cached": False})
    progress({"cell": INV_4, "section": "tt", "vdd": 1.8, "temp": 125.0, "cached": True})
    progress({"cell": NAND2, "section": "tt", "vdd": 1.0, "temp": -40.0, "failed": "BenchError: short\nmore"})
    first, second, third = stream.getvalue().splitlines()
    assert "150 C (extrapolated, outside the models' -40 C to 125 C) run; done 1, failed 0, cached 0" in first
    assert "extrapolated" not in second and "; done 2, failed 0, cached 1, " in second
    assert "failed: BenchError: short; done 3, failed 1, cached 1, " in third
    assert all(re.search(r", \d+ s$", line) for line in (first, second, third))


# ----------------------------------------------------------------------------
# Playback on synthetic sweeps
# ----------------------------------------------------------------------------

def log_delay(vdd, temp):
    return -22.0 - 2.1 * vdd + 0.9 * vdd ** 2 - 0.15 * vdd ** 3 - 4.5e-3 * temp + 2.8e-3 * vdd * temp


def results(grid, errors=None, cell=INV_4, loaded=False, failed=()):
    """Ring results on a smooth delay; errors maps a point to the direct
    chain's relative offset, and failed lists points whose run failed."""
    errors = errors or {}
    table = {}
    for vdd, temp, role in grid.points():
        if (vdd, temp) in failed:
            table[(vdd, temp)] = {"cell": cell, "loaded": loaded, "vdd": vdd, "temp": temp,
                                  "failed": "BenchError: no edges", "role": role}
            continue
        delay = math.exp(log_delay(vdd, temp))
        table[(vdd, temp)] = {"cell": cell, "loaded": loaded, "vdd": vdd, "temp": temp, "role": role,
                              "d_stage": delay, "d_direct": delay * (1 + errors.get((vdd, temp), 0.0)),
                              "cs": 15e-15 if not loaded else 21e-15}
    return table


def test_playback_on_a_smooth_sweep_by_hand(config):
    grid = config.sweep.sample
    # The chain reads 2% and 3% below the ring at two held-out points.
    played = sweep.playback(config, grid, results(grid, {(1.7, 50.0): -0.02, (1.875, 100.0): -0.03}))
    worst = played["worst_ring"]
    assert (worst["vdd"], worst["temp"]) == (1.875, 100.0)
    assert worst["ring_pct"] == pytest.approx(100 * (1 / 0.97 - 1), rel=1e-9)
    assert worst["ring_share"] == pytest.approx((1 / 0.97 - 1) / 0.05, rel=1e-9)
    # The fit is exact on this delay, so its worst error is the chain's offset.
    assert played["worst_fit"]["fit_share"] == pytest.approx(worst["ring_share"], rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.02, 0.03), (0.03, 0.02)])
def test_worst_held_out_point_in_both_orders(config, first, second):
    grid = config.sweep.sample
    played = sweep.playback(config, grid, results(grid, {(1.3, -7.5): -first, (1.5, 112.5): -second}))
    expected = (1.3, -7.5) if first > second else (1.5, 112.5)
    assert (played["worst_ring"]["vdd"], played["worst_ring"]["temp"]) == expected


@pytest.mark.parametrize("values", [(1.0, 2.0, 1.5), (2.0, 1.0, 1.5), (1.5, 1.0, 2.0)])
def test_worst_picks_the_largest_in_any_order(values):
    points = [{"share": value, "k": k} for k, value in enumerate(values)]
    assert sweep.worst(points, "share")["share"] == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        sweep.worst([], "share")


def test_held_out_error_just_past_the_bound(config):
    grid = config.sweep.sample
    inside = sweep.playback(config, grid, results(grid, {(1.7, 50.0): -0.0475}))
    past = sweep.playback(config, grid, results(grid, {(1.7, 50.0): -0.0477}))
    assert inside["worst_ring"]["ring_share"] < 1 < past["worst_ring"]["ring_share"]
    analysis = {"rings": ["inv_4"], "playback": {"inv_4": past}}
    assert [reason.split()[0] for _, reason in sweep.misses(analysis)] == ["ring", "fit"]
    assert sweep.misses({"rings": ["inv_4"], "playback": {"inv_4": inside}}) == []


@pytest.mark.parametrize("key, value", [("d_direct", float("nan")), ("d_stage", float("inf")),
                                        ("d_direct", 0.0), ("d_stage", None)])
def test_garbled_held_out_figure_fails_the_playback(config, key, value):
    grid = config.sweep.sample
    table = results(grid, {(1.7, 50.0): -0.2})
    table[(1.3, -7.5)][key] = value
    played = sweep.playback(config, grid, table)
    assert played["failed"].startswith(f"held-out point failed: 1.3 V, -7.5 C: {key} is")
    assert "worst_ring" not in played


def test_worst_refuses_a_value_that_is_not_finite():
    with pytest.raises(ValueError, match="not finite"):
        sweep.worst([{"share": float("nan")}, {"share": 2.0}], "share")


def test_failed_fit_point_gives_no_fit(config):
    grid = config.sweep.sample
    played = sweep.playback(config, grid, results(grid, failed=[(1.6, 25.0)]))
    assert "fit" not in played
    assert played["failed"] == "fit point failed, so no fit: 1.6 V, 25 C: BenchError: no edges"


def test_failed_held_out_point_is_reported_not_filled(config):
    grid = config.sweep.sample
    played = sweep.playback(config, grid, results(grid, failed=[(1.5, 112.5)]))
    assert played["failed"] == "held-out point failed: 1.5 V, 112.5 C: BenchError: no edges"
    assert "worst_ring" not in played
    assert [point for point in played["points"] if "failed" in point][0]["vdd"] == 1.5


def test_missing_held_out_point_fails(config):
    grid = config.sweep.sample
    table = results(grid)
    del table[(1.3, -7.5)]
    assert "no run at 1.3 V, -7.5 C" in sweep.playback(config, grid, table)["failed"]


# ----------------------------------------------------------------------------
# Tracking report
# ----------------------------------------------------------------------------

def synthetic_sweep(config, grid, failed=()):
    found = {"rings": {"inv_4": results(grid), "nand2_1": results(grid, cell=NAND2, failed=failed),
                       "inv_4_loaded": results(grid, loaded=True)},
             "charge": {}}
    for vdd, temp, _ in grid.points():
        found["charge"][(vdd, temp)] = {"charge": True, "vdd": vdd, "temp": temp, "cg_direct": 6.1e-15}
    for key, value in found["rings"]["nand2_1"].items():
        if "d_stage" in value:
            value["d_stage"] *= 1.7
            value["d_direct"] *= 1.7
    return found


def test_ratios_and_pair_over_the_grid(config):
    grid = config.sweep.sample
    found = synthetic_sweep(config, grid, failed=[(1.4, 25.0)])
    analysis = sweep.analyse(config, grid, found)
    assert analysis["ratios"]["nand2_1"][(1.6, 75.0)] == pytest.approx(1.7)
    assert analysis["ratios"]["nand2_1"][(1.4, 25.0)] is None
    pair = analysis["pair"][(1.8, 25.0)]
    assert pair["cg_ring"] == pytest.approx(6e-15) and pair["cg_error"] == pytest.approx(-0.1e-15)
    assert "failed" in analysis["inversion"]["nand2_1"]
    assert analysis["rings"] == ["inv_4", "nand2_1", "inv_4_loaded"]


def test_pair_point_without_its_charge_run_fails(config):
    grid = config.sweep.sample
    found = synthetic_sweep(config, grid)
    del found["charge"][(1.2, -40.0)]
    rows = sweep.pair_over(config, grid, found)
    assert rows[(1.2, -40.0)] == {"failed": "no charge run at this point"}


def test_report_marks_failures_and_extrapolated_columns(config):
    grid = replace(config.sweep.sample, extrapolated=(150.0,))
    found = synthetic_sweep(config, grid, failed=[(1.4, 25.0)])
    analysis = sweep.analyse(config, grid, found)
    counts = {"points": 87, "failed": 1, "cached": 0, "loads": 4, "ring_runs": 80, "chain_runs": 90,
              "elapsed": 12.0}
    text = report.tracking_report(config, grid, found, analysis, counts, "judro sweep --sample")
    for heading in ("## 1. Reference ring", "## 2. Delay over the reference", "## 3. Temperature inversion",
                    "## 4. Held-out playback", "## 5. Differencing pair", "## 7. Failed runs"):
        assert heading in text
    assert "150 C (extrapolated)" in text
    assert "- nand2_1 at 1.4 V, 25 C: BenchError: no edges" in text
    assert "- nand2_1 at 1.8 V, 150 C (extrapolated" not in text
    assert "| failed |" in text or "| failed " in text


# ----------------------------------------------------------------------------
# Twins over their hd cells
# ----------------------------------------------------------------------------
# The twin is slower at low supply and faster at high temperature, or the
# reverse, so a ratio taken the wrong way up or with its axes swapped gives
# other values at the corners and the opposite trend.

TWIN = "sky130_fd_sc_hdll__nand2_1"


def twin_factor(vdd, temp, sense):
    return 1 + sense * (0.1 * (1.95 - vdd) - 0.001 * (temp - 25))


def twin_sweep(config, grid, sense):
    found = synthetic_sweep(config, grid)
    found["rings"]["nand2_1_hdll"] = results(grid, cell=TWIN)
    for (vdd, temp), value in found["rings"]["nand2_1_hdll"].items():
        value["d_stage"] = found["rings"]["nand2_1"][(vdd, temp)]["d_stage"] * twin_factor(vdd, temp, sense)
        value["d_direct"] = value["d_stage"]
    return found


@pytest.mark.parametrize("sense", [1, -1])
def test_twin_over_its_cell_in_both_senses(config, sense):
    grid = config.sweep.sample
    analysis = sweep.analyse(config, grid, twin_sweep(config, grid, sense))
    twin = analysis["twins"]["nand2_1_hdll"]
    assert twin["home"] == "nand2_1" and list(analysis["twins"]) == ["nand2_1_hdll"]
    assert twin["ratios"][(1.2, -40.0)] == pytest.approx(1 + sense * 0.14)
    assert twin["ratios"][(1.95, 125.0)] == pytest.approx(1 - sense * 0.1)
    assert analysis["ratios"]["nand2_1_hdll"][(1.2, -40.0)] == pytest.approx(1.7 * (1 + sense * 0.14))
    trend = sweep.twin_trend(grid, [twin["ratios"]])
    assert (trend["low_supply"] > trend["high_supply"]) is (sense > 0)
    assert (trend["hot"] < trend["cold"]) is (sense > 0)
    text = "\n".join(report.twins_section(config, grid, analysis))
    assert ("grows toward low supply" in text) is (sense > 0)
    assert ("shrinks toward high temperature" in text) is (sense > 0)
    slower = sum(twin_factor(vdd, temp, sense) > 1 for vdd in grid.supplies for temp in grid.temperatures)
    assert slower == (11 if sense > 0 else 8) and trend["slower"] == slower
    assert f"slower than their cells at {slower} of the 20 pairs of a twin and one of the 20 grid points" in text
    row = next(line for line in text.splitlines() if line.startswith("| nand2_1_hdll |"))
    assert row.split(" | ")[2] == f"{1 + sense * 0.14:.3f}"


def test_twin_points_are_the_corners_and_the_centre(config):
    assert sweep.twin_points(config.sweep.sample) == [(1.2, -40.0), (1.2, 125.0), (1.95, -40.0), (1.95, 125.0),
                                                      (1.6, 75.0)]


def test_twin_trend_counts_the_slower_points_in_both_orders(config):
    grid = config.sweep.sample
    faster = {(vdd, temp): 0.9 for vdd in grid.supplies for temp in grid.temperatures}
    slower = {(vdd, temp): 1.1 for vdd in grid.supplies for temp in grid.temperatures}
    for rows in ([faster, slower], [slower, faster]):
        trend = sweep.twin_trend(grid, rows)
        assert (trend["slower"], trend["points"]) == (20, 40)
        assert (trend["least"], trend["greatest"]) == (0.9, 1.1)


def test_twin_trend_with_a_missing_ratio_fails(config):
    grid = config.sweep.sample
    rows = {(vdd, temp): 1.1 for vdd in grid.supplies for temp in grid.temperatures}
    rows[(1.4, 25.0)] = None
    with pytest.raises(ValueError, match="missing"):
        sweep.twin_trend(grid, [rows])


@pytest.mark.parametrize("flip, inside", [(1.94, True), (1.96, False)])
def test_twin_inversion_just_inside_and_just_outside_the_range(config, flip, inside):
    grid = config.sweep.sample
    table = {}
    for vdd, temp, role in grid.points():
        delay = 60e-12 * (1 + 0.002 * (flip - vdd) * (temp - 25))
        table[(vdd, temp)] = {"cell": TWIN, "vdd": vdd, "temp": temp, "role": role, "d_stage": delay,
                              "d_direct": delay}
    found = sweep.inversion_of(grid, table)
    if inside:
        assert found["inversions"] == [pytest.approx(flip)]
        assert found["text"] == f"{flip:.3f} V"
    else:
        assert found["inversions"] == [] and found["unresolved"] == []
        assert found["text"] == "no inversion between 1.20 V and 1.95 V"


def test_playback_lines_for_signoff(config):
    grid = config.sweep.sample
    found = synthetic_sweep(config, grid)
    lines = report.playback_lines(sweep.analyse(config, grid, found), "inv_4").splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:4] == ["ring_error", "ring_error_pct", "fit_error", "fit_error_pct"]
    assert names[4:8] == ["nand2_1_ring_error", "nand2_1_ring_error_pct", "nand2_1_fit_error", "nand2_1_fit_error_pct"]
    assert names[8] == "loaded_ring_error"
    assert lines[-1] == "pair_cg_error_ff = 0.1"


# ----------------------------------------------------------------------------
# Interrupted sweep
# ----------------------------------------------------------------------------

class Interrupted(FakeSession):
    """Stops the process, as Ctrl-C would, on the given ring transient."""

    def __init__(self, ring_config, stop_at):
        super().__init__(ring_config, period=2e-9)
        self.stop_at = stop_at

    def analysis(self, commands):
        if commands[-1].startswith("tran") and self.trans + 1 == self.stop_at:
            raise KeyboardInterrupt
        return super().analysis(commands)


def test_interrupted_sweep_resumes_from_the_cache(config, tmp_path):
    points = [(1.8, 25.0), (1.6, 25.0), (1.4, 25.0)]

    def measure(session):
        def make_bench():
            bench = synthetic.bench(config, tmp_path, session)
            bench.added = False
            return bench
        return bench.measure_points(make_bench, points, "tt", {"cell": INV_4})

    # Each point runs the chain and then the ring, so the fifth transient is
    # the third point's chain.
    with pytest.raises(KeyboardInterrupt):
        measure(Interrupted(config.ring, stop_at=5))
    again = FakeSession(config.ring, period=2e-9)
    found = measure(again)
    assert [result["cached"] for result in found] == [True, True, False]
    assert again.trans == 2
    assert all("failed" not in result for result in found)


def test_point_that_fails_is_reported_with_its_reason(config, tmp_path):
    session = FakeSession(config.ring, period=2e-9, chain_edges=False)

    def make_bench():
        return synthetic.bench(config, tmp_path, session)

    found = bench.measure_points(make_bench, [(1.8, 25.0)], "tt", {"cell": INV_4})
    assert found[0]["failed"].startswith("BenchError: sky130_fd_sc_hd__inv_4 chain at 1.800 V, 25 C")
    assert "d_stage" not in found[0]
    assert Point(1.8, 25.0).label() in found[0]["failed"]


COUNTS = {"points": 96, "failed": 0, "cached": 0, "loads": 4, "ring_runs": 72, "chain_runs": 80, "elapsed": 9.0}


def test_missed_ring_has_no_zero_slope_column(config):
    grid = config.sweep.sample
    found = synthetic_sweep(config, grid)
    found["rings"]["nand2_1"][(1.7, 50.0)]["d_direct"] *= 0.9
    analysis = sweep.analyse(config, grid, found)
    assert [name for name, _ in sweep.misses(analysis)] == ["nand2_1", "nand2_1"]
    assert "nand2_1" not in analysis["zero_slope"] and "inv_4" in analysis["zero_slope"]
    text = report.tracking_report(config, grid, found, analysis, COUNTS, "judro sweep --sample")
    zero_table = text.split("dd/dT is zero.")[1].split("## 4.")[0]
    assert "nand2_1" not in zero_table
    assert "- nand2_1: ring d_stage +11.11% from the direct chain at 1.7 V, 50 C" in text


def test_pair_summary_leaves_out_extrapolated_points(config):
    grid = replace(config.sweep.sample, extrapolated=(150.0,))
    found = synthetic_sweep(config, grid)
    found["charge"][(1.2, 150.0)]["cg_direct"] = 7.0e-15
    found["charge"][(1.4, 150.0)] = {"charge": True, "vdd": 1.4, "temp": 150.0, "failed": "BenchError: x"}
    analysis = sweep.analyse(config, grid, found)
    text = report.tracking_report(config, grid, found, analysis, COUNTS, "judro sweep --sample")
    assert "largest difference is -0.100 fF at" in text
    assert "between 6.100 and 6.100 fF" in text
    assert "- charge run at 1.4 V, 150 C (extrapolated, outside the models' -40 C to 125 C): BenchError: x" in text


def test_playback_lines_refuse_a_failed_ring(config):
    grid = config.sweep.sample
    found = synthetic_sweep(config, grid, failed=[(1.6, 25.0)])
    with pytest.raises(ValueError, match="nand2_1: fit point failed"):
        report.playback_lines(sweep.analyse(config, grid, found), "inv_4")


@pytest.mark.parametrize("cached, said", [(96, True), (95, False)])
def test_report_says_when_every_result_came_from_the_cache(config, cached, said):
    grid = config.sweep.sample
    found = synthetic_sweep(config, grid)
    text = report.tracking_report(config, grid, found, sweep.analyse(config, grid, found),
                                  dict(COUNTS, cached=cached), "judro sweep --sample")
    assert ("Every result came from the cache" in text) is said


@pytest.mark.parametrize("parts", [1, 2, 3, 100])
def test_split_ring_tasks_share_the_points_of_the_sample(config, tmp_path, parts):
    grid = config.sweep.grid("sample")
    cell = config.cell("sky130_fd_sc_hd__o21ai_2")
    found = sweep.tasks(config, grid, [cell], runs=tmp_path, parts=parts)
    points = [(vdd, temp) for vdd, temp, _ in grid.points()]
    shares = [task[1][3] for task in found]
    assert len(found) == min(parts, len(points))
    assert sorted(point for share in shares for point in share) == sorted(points)
    assert all(share for share in shares) and len({task[2]["folder"] for task in found}) == len(found)
