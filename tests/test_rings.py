# ----------------------------------------------------------------------------
# test_rings.py  Ring figures, deck building and run limits
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from judro.core import config as config_module
from judro.core.deck import BenchError, GMIN_STEPS, GMIN_STEPS_RETRY, Netlists, Point
from judro.core.waveform import MeasureError
from judro.ring import rings

import synthetic
from synthetic import FakeSession, bench

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


# ----------------------------------------------------------------------------
# Figures against hand calculations
# ----------------------------------------------------------------------------

def test_figures_of_measured_inv_4_point_by_hand():
    # Period and stage delays of the inv_4 ring at tt, 1.80 V, 25 C, as
    # measured by judro rings; the expected values are worked out below.
    period = 1565.2409e-12
    delays = [80.41, 56.92, 38.69] + [34.25] * 17 + [24.40]
    delays = [value * 1e-12 for value in delays]
    idda, iddq, vdd = 363.14e-6, 0.0649e-9, 1.8
    figures = rings.ring_figures(period, delays, idda, iddq, vdd, 20)

    # d_ring = 1565.2409 / 42 = 37.2676 ps
    assert figures["d_ring"] == pytest.approx(37.2676e-12, abs=1e-16)
    # d_stage = (782.6205 - 80.41 - 56.92 - 38.69 - 24.40) / 17 = 34.2471 ps
    assert figures["d_stage"] == pytest.approx(34.2471e-12, abs=1e-16)
    # Cs = (363.14 uA - 0.0000649 uA) * 1565.2409 ps / (21 * 1.8 V) = 15.0371 fF
    assert figures["cs"] == pytest.approx(15.0371e-15, rel=1e-5)
    # Rsw = 34.2471 ps / 15.0371 fF = 2.2775 kohm
    assert figures["rsw"] == pytest.approx(2277.5, rel=1e-4)


@pytest.mark.parametrize("rise_like, fall_like", [(36e-12, 24e-12), (24e-12, 36e-12)])
def test_ring_measurement_on_synthetic_ring(config, rise_like, fall_like):
    ring = config.ring
    stages = ring.stages
    rise = [70e-12, 50e-12, 40e-12] + [rise_like] * (stages - 4) + [20e-12]
    fall = [60e-12, 45e-12, 33e-12] + [fall_like] * (stages - 4) + [16e-12]
    period = sum(rise) + sum(fall)
    vectors = synthetic.ring(rise, fall, 1.8, 50e-12, 50e-12 + 7.5 * period, 300e-6, 1e-9, period)

    measured, delays, idda = rings.measure_ring(vectors, 1.8, 50e-12 + 2 * period, ring)
    figures = rings.ring_figures(measured, delays, idda, 1e-9, 1.8, ring.like_stages)

    assert measured == pytest.approx(period, rel=1e-9)
    expected = [(r + f) / 2 for r, f in zip(rise, fall)]
    assert delays == pytest.approx(expected, abs=1e-16)
    assert figures["d_ring"] == pytest.approx(period / (2 * stages), rel=1e-9)
    assert figures["d_stage"] == pytest.approx((rise_like + fall_like) / 2, rel=1e-9)
    assert idda == pytest.approx(300e-6, rel=1e-6)
    assert figures["cs"] == pytest.approx((300e-6 - 1e-9) * period / (stages * 1.8), rel=1e-6)
    assert figures["closure"] == pytest.approx(1.0, abs=1e-9)


def test_figures_reject_wrong_stage_count_and_signs():
    delays = [30e-12] * 21
    period = 2 * sum(delays)
    with pytest.raises(MeasureError):
        rings.ring_figures(period, delays[:-1], 1e-4, 1e-9, 1.8, 20)
    with pytest.raises(MeasureError):
        rings.ring_figures(period, delays, 1e-9, 1e-4, 1.8, 20)
    with pytest.raises(MeasureError):
        rings.ring_figures(-period, delays, 1e-4, 1e-9, 1.8, 20)


@pytest.mark.parametrize("scale, passes", [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_delays_must_add_up_to_half_the_period(scale, passes):
    delays = [40e-12] * 21
    period = 2 * sum(delays) * scale
    if passes:
        rings.ring_figures(period, delays, 1e-4, 1e-9, 1.8, 20)
    else:
        with pytest.raises(MeasureError, match="half the period"):
            rings.ring_figures(period, delays, 1e-4, 1e-9, 1.8, 20)


# ----------------------------------------------------------------------------
# Added-load Rsw and the differencing pair
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_added_load_rsw_by_hand_in_both_orders(order):
    # 34.00 ps bare and 45.40 ps with 5 fF added: 11.40 ps / 5 fF = 2.28 kohm
    runs = [(0.0, 34.00e-12), (5e-15, 45.40e-12)][::order]
    assert rings.added_load_rsw(*runs) == pytest.approx(2280.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_added_load_rsw_with_two_unequal_loads(order):
    # 2 fF and 7 fF: (52.0 - 40.0) ps / 5 fF = 2.4 kohm
    runs = [(2e-15, 40.0e-12), (7e-15, 52.0e-12)][::order]
    assert rings.added_load_rsw(*runs) == pytest.approx(2400.0, rel=1e-9)


@pytest.mark.parametrize("runs", [
    [(5e-15, 34e-12), (5e-15, 40e-12)],          # same load twice
    [(0.0, 34e-12), (5e-15, 34e-12)],            # no growth
    [(0.0, 34e-12), (5e-15, 30e-12)],            # delay fell with the load
    [(0.0, 0.0), (5e-15, 40e-12)],               # no delay
    [(-1e-15, 34e-12), (5e-15, 40e-12)],         # negative load
    [(0.0, float("nan")), (5e-15, 40e-12)],      # garbled delay
])
def test_added_load_rsw_rejects_bad_runs(runs):
    with pytest.raises(MeasureError):
        rings.added_load_rsw(*runs)


def test_pair_figures_by_hand():
    # 21.37 fF loaded less 15.04 fF reference = 6.33 fF, 6.31 fF direct
    found = rings.pair_figures(15.04e-15, 21.37e-15, 6.31e-15, 0.3e-15)
    assert found["cg_ring"] == pytest.approx(6.33e-15, rel=1e-9)
    assert found["cg_error"] == pytest.approx(0.02e-15, rel=1e-6)
    assert found["error_share"] == pytest.approx(0.02 / 0.3, rel=1e-6)


@pytest.mark.parametrize("direct, inside", [(6.04e-15, True), (6.02e-15, False),
                                            (6.62e-15, True), (6.64e-15, False)])
def test_pair_bound_just_inside_and_past(direct, inside):
    # Cg ring is 6.33 fF and the bound 0.3 fF, in both directions
    found = rings.pair_figures(15.04e-15, 21.37e-15, direct, 0.3e-15)
    assert (found["error_share"] <= 1) == inside


@pytest.mark.parametrize("reference, loaded, direct", [
    (15e-15, 15e-15, 6e-15),        # the load added nothing
    (21e-15, 15e-15, 6e-15),        # the rings swapped
    (0.0, 21e-15, 6e-15),
    (15e-15, 21e-15, 0.0),
    (15e-15, float("nan"), 6e-15),
])
def test_pair_figures_reject_bad_inputs(reference, loaded, direct):
    with pytest.raises(MeasureError):
        rings.pair_figures(reference, loaded, direct, 0.3e-15)


def test_bench_reports_added_load_rsw(config, tmp_path):
    session = FakeSession(config.ring, period=2e-9)
    result = bench(config, tmp_path, session).measure(Point(1.8, 25))
    assert result["rsw_added"] == pytest.approx(FakeSession.RESISTANCE, rel=1e-6)
    assert result["d_added"] - result["d_direct"] == pytest.approx(
        FakeSession.RESISTANCE * config.ring.added_load_f, rel=1e-6)
    assert result["rsw_ratio"] == pytest.approx(result["rsw"] / FakeSession.RESISTANCE, rel=1e-9)


# ----------------------------------------------------------------------------
# Error bound
# ----------------------------------------------------------------------------

def test_error_bound_uses_the_larger_of_percent_and_picoseconds():
    # 100 ps: 5% is 5 ps, larger than 2 ps.
    assert rings.stage_error(104.9e-12, 100e-12, 5, 2) == pytest.approx(0.98)
    assert rings.stage_error(95.1e-12, 100e-12, 5, 2) == pytest.approx(0.98)
    # 20 ps: 5% is 1 ps, so 2 ps holds.
    assert rings.stage_error(21.9e-12, 20e-12, 5, 2) == pytest.approx(0.95)
    assert rings.stage_error(18.1e-12, 20e-12, 5, 2) == pytest.approx(0.95)


def test_error_just_past_the_bound():
    assert rings.stage_error(105.1e-12, 100e-12, 5, 2) > 1
    assert rings.stage_error(17.9e-12, 20e-12, 5, 2) > 1


def test_error_needs_a_positive_direct_delay():
    with pytest.raises(MeasureError):
        rings.stage_error(1e-12, 0.0, 5, 2)


# ----------------------------------------------------------------------------
# Stage pins and deck
# ----------------------------------------------------------------------------

def test_nand4_top_input_drives_the_stage(config):
    text = (ROOT / "netlists/extracted/sky130_fd_sc_hd__nand4_1.spice").read_text()
    switching, high, low = rings.stage_pins(config.cell("nand4_1"), text)
    assert switching == "A"
    assert sorted(high) == ["B", "C", "D"]
    assert low == []


def test_configuration_that_misses_an_input_fails(config):
    text = (ROOT / "netlists/extracted/sky130_fd_sc_hd__o21ai_2.spice").read_text()
    cell = config_module.CellConfig("sky130_fd_sc_hd__o21ai_2", "A1", ("B1",), (), "test", True)
    with pytest.raises(BenchError):
        rings.stage_pins(cell, text)


def frozen(config):
    return rings.enable_subcircuit(rings.enable_path(config), config.ring.enable_cell)


def test_ring_deck_structure(config, tmp_path):
    paths = [ROOT / f"netlists/extracted/{name}.spice"
             for name in ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1")]
    texts = Netlists(paths)
    deck = rings.build_deck(config, config.cell("inv_4"), texts, frozen(config), ".include models.spice", 1.8, ROOT)
    instances = [line.split() for line in deck.splitlines() if line.startswith("x")]
    enable = [words for words in instances if words[-1] == "sky130_fd_sc_hd__nand2_1_frozen"]
    like = [words for words in instances if words[0].startswith("xr")]
    chain = [words for words in instances if words[0].startswith("xc")]
    assert len(enable) == 1 and len(like) == 20 and len(chain) == 6
    # nand2_1 ports: A B VGND VNB VPB VPWR Y
    assert enable[0][1:8] == ["r20", "en", "0", "0", "vddr", "vddr", "r0"]
    # inv_4 ports: A VGND VNB VPB VPWR Y
    assert like[0][1:7] == ["r0", "0", "0", "vddr", "vddr", "r1"]
    assert chain[0][1:7] == ["cin", "0", "0", "vddc", "vddc", "c0"]
    assert deck.splitlines()[0].startswith("* Judro ring bench")


def test_loaded_deck_puts_one_gate_on_every_stage_output(config):
    paths = [ROOT / f"netlists/extracted/{name}.spice"
             for name in ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1")]
    texts = Netlists(paths)
    plain = rings.build_deck(config, config.cell("inv_4"), texts, frozen(config), "", 1.8, ROOT)
    loaded = rings.build_deck(config, config.cell("inv_4"), texts, frozen(config), "", 1.8, ROOT, loaded=True)
    loads = [line.split() for line in loaded.splitlines() if line.startswith("xl")]
    gates = sorted(words[2] for words in loads)
    expected = [f"r{k}" for k in range(config.ring.stages)]
    expected += [f"c{k}" for k in range(config.ring.chain_stages + 1)]
    assert gates == sorted(expected)
    assert all(words[1] == words[3] == words[4] == "0" for words in loads)
    assert all(words[5:] == ["sky130_fd_pr__nfet_01v8", "w=1", "l=1"] for words in loads)
    assert not [line for line in plain.splitlines() if line.startswith("xl")]
    added = [line for line in plain.splitlines() if line.startswith("cadd")]
    assert added == [f"cadd c{config.ring.measured_stage} 0 0"]


def test_gate_loads_on_another_cell_fail(config, tmp_path):
    paths = [ROOT / f"netlists/extracted/{name}.spice"
             for name in ("sky130_fd_sc_hd__nand2_1",)]
    with pytest.raises(BenchError, match="gate loads"):
        rings.RingBench(config, "nand2_1", paths, "", tmp_path, None, version="test", loaded=True)


# ----------------------------------------------------------------------------
# Run limits by count
# ----------------------------------------------------------------------------

# The chain gives 34 ps, so the period estimate is 2 * 21 * 34 ps * 1.15 =
# 1.642 ns. The start-up ends at 3.33 ns and the stop times of the three
# tries are 11.55, 23.05 and 46.05 ns. Five rising edges after the start-up
# need at most 3.33 ns plus five periods.

def test_ring_needing_two_doublings_passes(config, tmp_path):
    # 3.33 + 5 * 8 = 43.3 ns: past the second stop time, inside the third
    session = FakeSession(config.ring, period=8e-9)
    result = bench(config, tmp_path, session).measure(Point(1.8, 25))
    assert result["ring_runs"] == 3
    assert result["period"] == pytest.approx(8e-9, rel=1e-9)


def test_ring_short_after_two_doublings_fails(config, tmp_path):
    # 3.33 + 4 * 11 = 47.3 ns: four periods alone pass the third stop time
    session = FakeSession(config.ring, period=11e-9)
    with pytest.raises(BenchError, match="after 2 doublings"):
        bench(config, tmp_path, session).measure(Point(1.8, 25))
    assert session.trans == 1 + 3


# The chain's third stage sees both input edges once the pulse width W exceeds
# 2 (rise + fall) - 40 ps, here 3.4 D - 40 ps, and W doubles from 1 ns up to
# 64 ns on the sixth and last doubling.

def test_chain_passing_on_its_last_doubling(config, tmp_path):
    session = FakeSession(config.ring, period=2e-9, chain_delay=15e-9)
    found = bench(config, tmp_path, session).chain(Point(1.8, 25))
    assert found["chain_runs"] == config.ring.chain_doublings + 1
    assert found["d_direct"] == pytest.approx(0.85 * 15e-9, rel=1e-9)


def test_chain_short_after_its_last_doubling(config, tmp_path):
    session = FakeSession(config.ring, period=2e-9, chain_delay=20e-9)
    with pytest.raises(BenchError, match="after 6 doublings"):
        bench(config, tmp_path, session).chain(Point(1.8, 25))


def test_chain_without_edges_fails_after_its_doublings(config, tmp_path):
    session = FakeSession(config.ring, period=2e-9, chain_edges=False)
    with pytest.raises(BenchError, match="chain"):
        bench(config, tmp_path, session).measure(Point(1.8, 25))
    assert session.trans == config.ring.chain_doublings + 1


def test_wrong_temperature_in_force_fails(config, tmp_path):
    session = FakeSession(config.ring, period=2e-9)
    session.analysis = lambda commands: (setattr(session, "last", commands), ([], 27.0))[1]
    with pytest.raises(Exception, match="27"):
        bench(config, tmp_path, session).measure(Point(1.8, 25))


# ----------------------------------------------------------------------------
# Operating point with the enable low
# ----------------------------------------------------------------------------

def rails(count=21, vdd=1.8):
    return [vdd if k % 2 == 0 else 0.0 for k in range(count)]


def test_static_state_at_alternating_rails_passes():
    assert rings.static_state_error(rails(), 1.8) is None


@pytest.mark.parametrize("node, level, passes", [
    (20, 1.8 - 0.0899, True), (20, 1.8 - 0.0901, False), (7, 0.0899, True), (7, 0.0901, False),
    (0, 0.0, False), (20, float("nan"), False),
])
def test_static_state_just_inside_and_past_the_margin(node, level, passes):
    levels = rails()
    levels[node] = level
    assert (rings.static_state_error(levels, 1.8) is None) is passes


@pytest.mark.parametrize("levels, vdd", [([], 1.8), (rails(), 0.0), (rails(), float("nan"))])
def test_static_state_without_values_fails(levels, vdd):
    assert rings.static_state_error(levels, vdd) is not None


def test_wrong_operating_point_is_tried_again_with_spice3_stepping(config, tmp_path):
    session = FakeSession(config.ring, period=2e-9, wrong_state=(GMIN_STEPS,))
    result = bench(config, tmp_path, session).measure(Point(1.8, 25))
    assert session.ops == [GMIN_STEPS, GMIN_STEPS_RETRY]
    assert result["iddq"] == pytest.approx(FakeSession.IDDQ)
    assert result["iddq_gmin_steps"] == GMIN_STEPS_RETRY


def test_operating_point_wrong_after_the_retry_fails(config, tmp_path):
    session = FakeSession(config.ring, period=2e-9, wrong_state=(GMIN_STEPS, GMIN_STEPS_RETRY))
    with pytest.raises(BenchError, match="r20 at 0 V, not at its rail of 1.8 V, with gminsteps 1 and 10"):
        bench(config, tmp_path, session).measure(Point(1.8, 25))


def test_every_option_command_sends_the_gmin_steps(config):
    point = Point(1.8, 25)
    commands = (rings.chain_commands(config, point, 1e-9, 2e-12) + rings.ring_commands(config, point, 1e-8, 1e-11)
                + rings.quiescent_commands(config, point))
    options = [text for text in commands if text.startswith("option")]
    assert len(options) == 3 and all(" gminsteps=1 " in text for text in options)
    assert " gminsteps=10 " in rings.quiescent_commands(config, point, GMIN_STEPS_RETRY)[-2]


# ----------------------------------------------------------------------------
# Frozen enable gate
# ----------------------------------------------------------------------------

NAND2 = "sky130_fd_sc_hd__nand2_1"
CAPACITOR = "C0 A B 0.05096f"


def scaled_capacitors(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C") and words[-1].endswith("f"):
            words[-1] = f"{float(words[-1][:-1]) * 1000:g}f"
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def deck_parts(bench):
    text = bench.deck.read_text()
    enable = [line.split()[-1] for line in text.splitlines() if line.startswith("xe ")]
    like = {line.split()[-1] for line in text.splitlines() if line.startswith("xr")}
    includes = [line.split()[1].strip('"') for line in text.splitlines() if line.startswith(".include")]
    return text, enable, like, includes


@pytest.mark.parametrize("cell", ["inv_4", "nand2_1"])
def test_enable_gate_comes_from_the_frozen_copy_with_a_replacement(config, tmp_path, cell):
    replacement = tmp_path / "nand2_1_slow.spice"
    replacement.write_text(scaled_capacitors((ROOT / f"netlists/extracted/{NAND2}.spice").read_text()))
    paths = rings.netlist_paths(config, config.cell(cell).name, {NAND2: str(replacement)})
    bench = rings.RingBench(config, cell, paths, "", tmp_path / "run", None, version="test")
    text, enable, like, includes = deck_parts(bench)
    assert enable == [NAND2 + "_frozen"]
    assert f".subckt {NAND2}_frozen A B VGND VNB VPB VPWR Y" in text
    assert CAPACITOR in text
    if cell == "nand2_1":
        assert like == {NAND2} and includes == [str(replacement.resolve())]
        assert "C0 A B 50.96f" in replacement.read_text()
    else:
        assert str(replacement.resolve()) not in includes


def project_with_changed_nand2_1(tmp_path):
    root = tmp_path / "project"
    (root / "netlists" / "extracted").mkdir(parents=True)
    (root / "baselines").mkdir()
    (root / "judro.toml").write_text((ROOT / "judro.toml").read_text())
    (root / "decks").symlink_to(ROOT / "decks")
    for path in (ROOT / "netlists" / "extracted").glob("*.spice"):
        text = path.read_text()
        (root / "netlists" / "extracted" / path.name).write_text(
            scaled_capacitors(text) if path.stem == NAND2 else text)
    frozen_file = ROOT / config_module.load(ROOT).ring.enable_netlist
    (root / "baselines" / frozen_file.name).write_text(frozen_file.read_text())
    return root


@pytest.mark.parametrize("cell", ["inv_4", "nand2_1"])
def test_enable_gate_stays_frozen_when_the_committed_nand2_1_changes(tmp_path, cell):
    root = project_with_changed_nand2_1(tmp_path)
    config = config_module.load(root)
    paths = rings.netlist_paths(config, config.cell(cell).name, {})
    bench = rings.RingBench(config, cell, paths, "", tmp_path / "run", None, version="test")
    text, enable, like, includes = deck_parts(bench)
    assert enable == [NAND2 + "_frozen"] and CAPACITOR in text
    if cell == "nand2_1":
        assert includes == [str(root / "netlists" / "extracted" / f"{NAND2}.spice")]
        assert "C0 A B 50.96f" in Path(includes[0]).read_text()


@pytest.mark.parametrize("change, message", [
    (None, "no frozen enable gate"),
    (lambda text: text.partition("\n")[2], "does not start with the line"),
    (lambda text: text.replace(NAND2, "sky130_fd_sc_hd__nand3_1"), "holds no subcircuit"),
])
def test_missing_or_garbled_frozen_enable_gate_fails(config, tmp_path, change, message):
    path = tmp_path / "frozen.spice"
    if change:
        path.write_text(change(rings.enable_path(config).read_text()))
    paths = rings.netlist_paths(config, config.cell("inv_4").name, {})
    with pytest.raises(BenchError, match=message):
        rings.RingBench(config, "inv_4", paths, "", tmp_path / "run", None, version="test", enable=path)
