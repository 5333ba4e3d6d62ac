# ----------------------------------------------------------------------------
# test_arcs.py  Functions, arcs, edge figures and grid refinement
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from judro.core import waveform
from judro.liberty import arcs
from judro.liberty.arcs import NEGATIVE, POSITIVE, LogicError

THRESHOLDS = arcs.Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                             slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2,
                             slew_upper_fall=0.8, derate=1.0)


# ----------------------------------------------------------------------------
# Function strings
# ----------------------------------------------------------------------------

def truth(text, pins):
    tree = arcs.parse_function(text)
    return [arcs.evaluate(tree, dict(zip(pins, levels)))
            for levels in [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]]


def test_kit_functions_read_as_their_logic():
    pins = ("A", "B", "C")
    assert truth("(!A) | (!B)", pins) == [1 - (a & b) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert truth("(!A&!B) | (A&B)", pins) == [1 - (a ^ b) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert truth("A B + C'", pins) == [(a & b) | (1 - c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]


def test_precedence_is_not_then_xor_then_and_then_or():
    pins = ("A", "B", "C")
    assert truth("A | B & C", pins) == [a | (b & c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert truth("A & B ^ C", pins) == [a & (b ^ c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert truth("!A ^ B", pins) == [(1 - a) ^ b for a in (0, 1) for b in (0, 1) for c in (0, 1)]


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A | B)", "A $ B", "!", "A | | B"])
def test_garbled_functions_fail(text):
    with pytest.raises(LogicError):
        arcs.parse_function(text)


def test_function_on_a_pin_without_level_fails():
    with pytest.raises(LogicError, match="no level"):
        arcs.evaluate(arcs.parse_function("A & Z"), {"A": 1})


# ----------------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------------

def test_nand2_has_one_negative_arc_per_input():
    found = arcs.cell_arcs(arcs.parse_function("(!A) | (!B)"), ["A", "B"])
    assert [(arc.pin, arc.sense, arc.states, arc.when()) for arc in found] == [
        ("A", NEGATIVE, ((("B", 1),),), None), ("B", NEGATIVE, ((("A", 1),),), None)]


def test_o21ai_b1_has_three_side_states():
    found = arcs.cell_arcs(arcs.parse_function("(!A1&!A2) | (!B1)"), ["A1", "A2", "B1"])
    b1 = [arc for arc in found if arc.pin == "B1"]
    assert len(b1) == 1 and b1[0].sense == NEGATIVE and not b1[0].conditional
    assert b1[0].states == ((("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)), (("A1", 1), ("A2", 1)))


def test_non_unate_inputs_get_a_group_per_sense_with_when():
    xnor = arcs.cell_arcs(arcs.parse_function("(!A&!B) | (A&B)"), ["A", "B"])
    assert [(arc.pin, arc.sense, arc.when()) for arc in xnor] == [
        ("A", NEGATIVE, "!B"), ("A", POSITIVE, "B"), ("B", NEGATIVE, "!A"), ("B", POSITIVE, "A")]
    mux = arcs.cell_arcs(arcs.parse_function("(!A0&!S) | (!A1&S)"), ["A0", "A1", "S"])
    select = {arc.sense: arc.when() for arc in mux if arc.pin == "S"}
    assert select == {NEGATIVE: "!A0&A1", POSITIVE: "A0&!A1"}


def test_output_edge_follows_the_sense():
    negative = arcs.Arc("A", NEGATIVE, ((),), False)
    positive = arcs.Arc("A", POSITIVE, ((),), False)
    assert (negative.output_edge("rise"), negative.output_edge("fall")) == ("fall", "rise")
    assert (positive.output_edge("rise"), positive.output_edge("fall")) == ("rise", "fall")


def test_input_that_never_reaches_the_output_fails():
    with pytest.raises(LogicError, match="never reaches"):
        arcs.cell_arcs(arcs.parse_function("!A"), ["A", "B"])
    with pytest.raises(LogicError, match="not inputs"):
        arcs.cell_arcs(arcs.parse_function("!(A & C)"), ["A", "B"])


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

def test_ramp_span_by_hand():
    # 20% to 80% is 0.6 of the swing, so a 100 ps slew ramps 0 to 100% in 166.67 ps
    assert THRESHOLDS.ramp(100e-12, "rise") == pytest.approx(100e-12 / 0.6, rel=1e-12)
    other = arcs.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.3, 0.7, 0.5)
    assert other.ramp(100e-12, "rise") == pytest.approx(100e-12 * 0.5 / 0.8, rel=1e-12)
    assert other.ramp(100e-12, "fall") == pytest.approx(100e-12 * 0.5 / 0.4, rel=1e-12)


def test_ramp_crosses_its_thresholds_one_slew_apart():
    slew, vdd = 80e-12, 1.8
    ramp = THRESHOLDS.ramp(slew, "rise")
    time = np.linspace(0, 1e-9, 20001)
    value = np.clip((time - 100e-12) / ramp, 0, 1) * vdd
    low = waveform.crossings(time, value, 0.2 * vdd, "rise")[0]
    high = waveform.crossings(time, value, 0.8 * vdd, "rise")[0]
    assert high - low == pytest.approx(slew, rel=1e-6)


# ----------------------------------------------------------------------------
# Edge figures on synthetic waveforms
# ----------------------------------------------------------------------------

def synthetic_edge(delay, transition, input_edge="rise", output_edge="fall", vdd=1.8, settle=2e-9,
                   charge=3e-15, energy=0.0, load=0.0):
    """An input ramp of 50 ps and an output ramp whose 20% to 80% span is
    transition, 50% to 50% apart by delay; the supply and input currents are
    rectangles carrying known charges."""
    time = np.linspace(0, 100e-12 + settle, 40001)
    ramp_in = 50e-12
    start_in = 50e-12
    rising = np.clip((time - start_in) / ramp_in, 0, 1)
    vin = vdd * (rising if input_edge == "rise" else 1 - rising)
    full = transition / 0.6
    start_out = start_in + ramp_in / 2 + delay - full / 2
    share = np.clip((time - start_out) / full, 0, 1)
    vout = vdd * (share if output_edge == "rise" else 1 - share)
    pulse = (time >= start_in) & (time < start_in + 100e-12)
    sign = 1 if input_edge == "rise" else -1
    pin = np.where(pulse, sign * charge / 100e-12, 0.0)
    supplied = energy / vdd + (load * vdd if output_edge == "rise" else 0.0)
    supply = np.where(pulse, supplied / 100e-12, 0.0) + 1e-12
    return time, vin, vout, supply, pin


@pytest.mark.parametrize("input_edge, output_edge", [("rise", "fall"), ("fall", "rise"), ("rise", "rise"),
                                                     ("fall", "fall")])
def test_edge_figures_of_known_edges(input_edge, output_edge):
    time, vin, vout, supply, pin = synthetic_edge(70e-12, 120e-12, input_edge, output_edge,
                                                  energy=5e-15, load=4e-15)
    found = arcs.edge_figures(time, vin, vout, supply, pin, (0.0, float(time[-1])), 1.8, THRESHOLDS,
                              input_edge, output_edge, 4e-15, 0.01)
    assert found["delay"] == pytest.approx(70e-12, abs=1e-15)
    assert found["transition"] == pytest.approx(120e-12, abs=1e-15)
    assert found["energy"] == pytest.approx(5e-15, rel=1e-3)
    assert found["capacitance"] == pytest.approx(3e-15 / 1.8, rel=1e-3)


def test_unsettled_output_asks_for_a_longer_run():
    time, vin, vout, supply, pin = synthetic_edge(70e-12, 120e-12, settle=0.1e-9)
    with pytest.raises(waveform.ShortRun):
        arcs.edge_figures(time, vin, vout, supply, pin, (0.0, float(time[-1])), 1.8, THRESHOLDS,
                          "rise", "fall", 0.0, 0.01)


def test_glitch_and_wrong_sense_fail():
    time, vin, vout, supply, pin = synthetic_edge(70e-12, 120e-12)
    glitch = vout.copy()
    glitch[(time > 400e-12) & (time < 450e-12)] = 1.8
    with pytest.raises(waveform.MeasureError, match="times"):
        arcs.edge_figures(time, vin, glitch, supply, pin, (0.0, float(time[-1])), 1.8, THRESHOLDS,
                          "rise", "fall", 0.0, 0.01)
    with pytest.raises(waveform.MeasureError):
        arcs.edge_figures(time, vin, vout, supply, pin, (0.0, float(time[-1])), 1.8, THRESHOLDS,
                          "rise", "rise", 0.0, 0.01)


def test_input_charge_of_the_wrong_sign_fails():
    time, vin, vout, supply, pin = synthetic_edge(70e-12, 120e-12)
    with pytest.raises(waveform.MeasureError, match="wrong sign"):
        arcs.edge_figures(time, vin, vout, supply, -pin, (0.0, float(time[-1])), 1.8, THRESHOLDS,
                          "rise", "fall", 0.0, 0.01)


def test_missing_or_garbled_vectors_fail():
    time, vin, vout, supply, pin = synthetic_edge(70e-12, 120e-12)
    bad = vout.copy()
    bad[100] = math.nan
    for arguments in ((time, None, vout), (time, vin, bad), (time[:-1], vin, vout)):
        with pytest.raises(waveform.MeasureError):
            arcs.edge_figures(*arguments, supply, pin, (0.0, float(time[-1])), 1.8, THRESHOLDS,
                              "rise", "fall", 0.0, 0.01)


# ----------------------------------------------------------------------------
# max_capacitance search
# ----------------------------------------------------------------------------

def test_max_capacitance_of_a_linear_transition():
    # 20 ps plus 10 ps per fF reaches 1.5 ns at 148 fF
    load, value, calls = arcs.max_capacitance(lambda c: 20e-12 + 10e-12 * c / 1e-15, 1.5e-9, 5e-15, 50e-15,
                                              0.002, 12)
    assert load == pytest.approx(148e-15, rel=0.003)
    assert abs(value - 1.5e-9) <= 0.002 * 1.5e-9
    assert calls <= 6


def test_max_capacitance_of_a_bent_transition():
    def transition(c):
        return 30e-12 + 4e-12 * (c / 1e-15) ** 1.3
    load, value, _ = arcs.max_capacitance(transition, 1.5e-9, 5e-15, 50e-15, 0.002, 12)
    assert abs(value - 1.5e-9) <= 0.002 * 1.5e-9
    assert load == pytest.approx(((1.5e-9 - 30e-12) / 4e-12) ** (1 / 1.3) * 1e-15, rel=0.003)


def test_max_capacitance_limits_fail():
    with pytest.raises(waveform.MeasureError, match="already reaches"):
        arcs.max_capacitance(lambda c: 1.6e-9, 1.5e-9, 5e-15, 50e-15, 0.002, 12)
    with pytest.raises(waveform.MeasureError, match="stays below"):
        arcs.max_capacitance(lambda c: 1e-12, 1.5e-9, 5e-15, 50e-15, 0.002, 3)
    with pytest.raises(waveform.MeasureError, match="not"):
        arcs.max_capacitance(lambda c: math.nan, 1.5e-9, 5e-15, 50e-15, 0.002, 12)
    with pytest.raises(ValueError):
        arcs.max_capacitance(lambda c: c, 1.5e-9, 50e-15, 5e-15, 0.002, 12)


# ----------------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------------

def test_straight_and_gently_bent_rows_need_no_point():
    axis = [1, 2, 4, 8, 16]
    assert arcs.coarse_intervals(axis, [3 * x + 5 for x in axis], 0.025, 1e-12) == {}
    assert arcs.coarse_intervals(axis, [100 + 0.001 * x * x for x in axis], 0.025, 1e-12) == {}


def test_bend_marks_its_interval():
    axis = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [10.0, 10.0, 10.0, 10.0, 30.0, 90.0]
    found = arcs.coarse_intervals(axis, values, 0.025, 1e-12)
    assert 4 in found and found[4] > 1
    assert 0 not in found


def test_floor_keeps_small_values_off_the_list():
    axis = [1.0, 2.0, 3.0, 4.0]
    values = [1e-12, 1.2e-12, 2e-12, 4e-12]
    assert arcs.coarse_intervals(axis, values, 0.025, 1e-12) == {}
    assert arcs.coarse_intervals(axis, values, 0.025, 1e-15) != {}


@pytest.mark.parametrize("axis, values", [([1, 2, 3], [1, 2, 3]), ([1, 3, 2, 4], [1, 2, 3, 4]),
                                          ([1, 2, 3, 4], [1, 2, math.nan, 4]), ([1, 2, 3, 4], [1, 2, 3])])
def test_refinement_input_garbled(axis, values):
    with pytest.raises(ValueError):
        arcs.coarse_intervals(axis, values, 0.025, 1e-12)


def test_max_capacitance_tolerance_just_met_and_missed():
    # A step in the transition leaves no load within the tolerance
    def step(c):
        return 1.4e-9 if c < 100e-15 else 1.6e-9
    with pytest.raises(waveform.MeasureError, match="no load within"):
        arcs.max_capacitance(step, 1.5e-9, 5e-15, 200e-15, 0.002, 12)
    load, value, _ = arcs.max_capacitance(lambda c: 1.5e-9 * 1.0019 * c / 100e-15, 1.5e-9, 5e-15, 200e-15,
                                          0.002, 12)
    assert abs(value / 1.5e-9 - 1) <= 0.002


def test_input_edge_of_each_sense():
    negative = arcs.Arc("A", NEGATIVE, ((),), False)
    positive = arcs.Arc("A", POSITIVE, ((),), False)
    assert (negative.input_edge("rise"), negative.input_edge("fall")) == ("fall", "rise")
    assert (positive.input_edge("rise"), positive.input_edge("fall")) == ("rise", "fall")


# ----------------------------------------------------------------------------
# Step of an arc run
# ----------------------------------------------------------------------------

class ArcSessionStub:
    """Answers an arc run of an inverter with an output of fixed transition,
    whatever the step, and keeps the step of every tran."""

    log_path = "fake.log"

    def __init__(self, transition, vdd=1.8):
        # the output ramp starts after the input's 50% crossing
        self.transition, self.delay, self.vdd = transition, 30e-12 + transition, vdd
        self.steps, self.pulses = [], []
        self.last = None

    def load(self, deck):
        pass

    def command(self, text):
        return []

    def analysis(self, commands):
        self.last = " ".join(commands)
        self.pulses.append(re.search(r"alter @va\[pulse\] = (\[[^]]*\])", self.last).group(1))
        tran = commands[-1].split()
        self.steps.append(float(tran[1]))
        return [], float(re.search(r"temp=(\S+)", self.last).group(1))

    def vectors(self, names):
        pulse = re.search(r"alter @va\[pulse\] = \[ (\S+) (\S+) (\S+) (\S+) \S+ 1 2 \]", self.last)
        first, last, start, ramp = (float(value) for value in pulse.groups())
        stop = float(self.last.split()[-3])
        time = np.linspace(0, stop, 200001)
        share = np.clip((time - start) / ramp, 0, 1)
        vin = first + (last - first) * share
        full = self.transition / 0.6
        switch = np.clip((time - (start + ramp / 2 + self.delay - full / 2)) / full, 0, 1)
        vout = self.vdd - first + (first - last) * switch
        ramping = (time >= start) & (time < start + ramp)
        rising = last > first
        pin = np.where(ramping, -1e-6 if rising else 1e-6, 0.0)
        supply = np.where(ramping & (not rising), -20e-6, 0.0) - 1e-12
        found = {"time": time, "v(a)": vin, "v(y)": vout, "vpwr#branch": supply, "va#branch": pin}
        return {name: found[name] for name in names}


def arc_bench(transition):
    from pathlib import Path

    from judro.core import config as config_module

    root = Path(__file__).resolve().parents[1]
    config = config_module.load(root)
    session = ArcSessionStub(transition)
    netlist = root / "netlists" / "extracted" / "sky130_fd_sc_hd__inv_4.spice"
    bench = arcs.ArcBench(config, "sky130_fd_sc_hd__inv_4", netlist, "", "/tmp/judro-arc-step", None, THRESHOLDS,
                          arcs.parse_function("!A"), session_factory=lambda folder: session, version="test")
    return bench, session


# At an 85.6 ps slew the ramp lasts 142.7 ps, so the ramp sets a 7.13 ps step,
# which an output transition of 20 times that just allows.
RAMP_STEP = 85.6e-12 / 0.6 / 20


@pytest.mark.parametrize("transition, runs", [(15e-12, 2), (20 * RAMP_STEP * 0.999, 2),
                                              (20 * RAMP_STEP * 1.001, 1), (300e-12, 1)])
def test_run_faster_than_its_step_is_run_again_with_the_output_step(transition, runs):
    from judro.core.deck import Point

    bench, session = arc_bench(transition)
    found = bench.edges(Point(1.8, 25.0), "A", (), 85.6e-12, 0.5e-15, 2e-9)

    # Each edge is a transient of its own, the input rising first
    assert len(session.steps) == 2 * runs and found["transients"] == 2 * runs
    for first in (0, runs):
        assert session.steps[first] == pytest.approx(RAMP_STEP, rel=1e-5)
        if runs == 2:
            assert session.steps[first + 1] == pytest.approx(max(transition / 20, 2e-12), rel=1e-5)
    assert session.pulses[0].startswith("[ 0 1.8 ") and session.pulses[-1].startswith("[ 1.8 0 ")
    for edge in ("rise", "fall"):
        assert found[edge]["transition"] == pytest.approx(transition, rel=1e-3)


# ----------------------------------------------------------------------------
# Short last step
# ----------------------------------------------------------------------------

class ShortLastStepStub(ArcSessionStub):
    """Fails the first transients with "Timestep too small" at the time that
    failures gives for each, the stop time itself where it gives None."""

    def __init__(self, transition, failures):
        super().__init__(transition)
        self.failures = list(failures)
        self.stops = []

    def analysis(self, commands):
        from judro.core.session import SimulationError

        tran = commands[-1].split()
        self.stops.append(tran[2])
        if self.failures:
            time = self.failures.pop(0)
            self.last = " ".join(commands)
            raise SimulationError(f"ngspice: '{commands[-1]}' failed: doAnalyses: TRAN:  Timestep too small; "
                                  f"time = {time or tran[2]}, timestep = 2.5e-24: trouble with node \"va#branch\"")
        return super().analysis(commands)


def short_step_bench(failures):
    bench, _ = arc_bench(300e-12)
    session = ShortLastStepStub(300e-12, failures)
    bench.session_factory = lambda folder: session
    bench.session = None
    return bench, session


def test_run_ended_at_its_stop_time_goes_once_more_on_whole_steps():
    from judro.core.deck import Point

    bench, session = short_step_bench([None])
    found = bench.edges(Point(1.8, 25.0), "A", (), 85.6e-12, 0.5e-15, 2e-9)
    assert len(session.stops) == 3 and found["transients"] == 3
    first, second = (float(stop) for stop in session.stops[:2])
    step = session.steps[0]
    assert second >= first and second - first < step
    assert second / step == pytest.approx(round(second / step), abs=1e-6)
    assert first / step != pytest.approx(round(first / step), abs=1e-6)


@pytest.mark.parametrize("failures", [["1e-09"], [None, None]])
def test_run_ended_before_its_stop_or_twice_fails(failures):
    from judro.core.deck import Point
    from judro.core.session import SimulationError

    bench, session = short_step_bench(failures)
    with pytest.raises(SimulationError, match="Timestep too small"):
        bench.edges(Point(1.8, 25.0), "A", (), 85.6e-12, 0.5e-15, 2e-9)
    assert len(session.stops) == len(failures)


@pytest.mark.parametrize("message, stop, expected", [
    ("Timestep too small; time = 6.65601e-09, timestep = 2.5e-24", 6.65601e-09, True),
    ("Timestep too small; time = 6.65601e-09, timestep = 2.5e-24", 6.65602e-09 * (1 + 1e-6), False),
    ("Timestep too small; time = 6.6e-09, timestep = 2.5e-24", 6.65601e-09, False),
    ("Timestep too small; time = 6.65.6e-09, timestep = 2.5e-24", 6.65601e-09, False),
    ("trouble with node vs#branch", 6.65601e-09, False),
])
def test_failure_at_the_stop_time_is_recognised(message, stop, expected):
    assert arcs.ends_at_stop(message, stop) is expected


# ----------------------------------------------------------------------------
# max_capacitance below the usual bracket
# ----------------------------------------------------------------------------

def slow_input(c):
    # 1.45 ns of the slow input's own ramp plus 20 ps per fF reaches 1.5 ns
    # at 2.5 fF, under the 5 fF start of the bracket
    return 1.45e-9 + 20e-12 * c / 1e-15


def test_max_capacitance_under_the_bracket_halves_down_to_the_floor():
    load, value, _ = arcs.max_capacitance(slow_input, 1.5e-9, 5e-15, 50e-15, 0.002, 12, floor=0.5e-15)
    assert load == pytest.approx(2.5e-15, rel=0.003)
    assert abs(value - 1.5e-9) <= 0.002 * 1.5e-9


def test_max_capacitance_just_over_the_floor_is_found():
    # reaches 1.5 ns at 0.55 fF, just over the 0.5 fF floor
    load, _, _ = arcs.max_capacitance(lambda c: 1.489e-9 + 20e-12 * c / 1e-15, 1.5e-9, 5e-15, 50e-15, 0.002, 12,
                                      floor=0.5e-15)
    assert load == pytest.approx(0.55e-15, rel=0.01)


def test_max_capacitance_past_the_target_at_the_floor_fails():
    # reaches 1.5 ns at 0.45 fF, just under the 0.5 fF floor
    with pytest.raises(waveform.MeasureError, match="at 5e-16 F already reaches"):
        arcs.max_capacitance(lambda c: 1.491e-9 + 20e-12 * c / 1e-15, 1.5e-9, 5e-15, 50e-15, 0.002, 12,
                             floor=0.5e-15)


def test_max_capacitance_without_a_floor_keeps_its_bracket():
    with pytest.raises(waveform.MeasureError, match="at 5e-15 F already reaches"):
        arcs.max_capacitance(slow_input, 1.5e-9, 5e-15, 50e-15, 0.002, 12)


@pytest.mark.parametrize("floor", [0.0, -1e-15, 6e-15])
def test_garbled_max_capacitance_floor_fails(floor):
    with pytest.raises(ValueError, match="floor"):
        arcs.max_capacitance(slow_input, 1.5e-9, 5e-15, 50e-15, 0.002, 12, floor=floor)
