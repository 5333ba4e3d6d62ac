# ----------------------------------------------------------------------------
# test_charge.py  Gate charge integral, deck and bench limits
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from judro.core import config as config_module
from judro.core import runner
from judro.core.cache import Cache
from judro.core.deck import Point, option_command
from judro.core.session import SimulationError
from judro.core.waveform import MeasureError
from judro.ring import charge

import realmodels
from synthetic import SessionStub

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUB = f'.include "{CASES / "models_stub.spice"}"'


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT)


# ----------------------------------------------------------------------------
# Integral against hand calculations
# ----------------------------------------------------------------------------

def test_constant_current_by_hand():
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, 2e-6)
    # 2 uA over 1.5 to 7.25 ns: 2e-6 * 5.75e-9 = 11.5 fC
    assert charge.gate_charge(time, current, 1.5e-9, 7.25e-9) == pytest.approx(11.5e-15, rel=1e-12)
    # Whole run: 2e-6 * 10e-9 = 20 fC
    assert charge.gate_charge(time, current, 0, 10e-9) == pytest.approx(20e-15, rel=1e-12)


def test_window_cut_inside_sample_intervals():
    # 1 uA/ns ramp sampled every 1 ns, window 0.5 to 2.5 ns:
    # 1e3 A/s * (2.5^2 - 0.5^2) / 2 * 1e-18 s^2 = 3 fC
    time = np.arange(5) * 1e-9
    current = 1e3 * time
    assert charge.gate_charge(time, current, 0.5e-9, 2.5e-9) == pytest.approx(3e-15, rel=1e-12)


def test_window_inside_one_sample_interval():
    # Current from 0 to 4 uA over 0 to 2 ns, window 0.5 to 1.5 ns: the mean
    # current is 2 uA, so 2e-6 * 1e-9 = 2 fC.
    time = np.array([0, 2e-9, 4e-9])
    current = np.array([0, 4e-6, 4e-6])
    assert charge.gate_charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(2e-15, rel=1e-12)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

TIME = np.linspace(0, 1e-9, 11)
CURRENT = np.full(11, 1e-6)


@pytest.mark.parametrize("time, current, start, stop", [
    (None, CURRENT, 0, 1e-9),
    (TIME, None, 0, 1e-9),
    (np.array([]), np.array([]), 0, 1e-9),
    (TIME, CURRENT[:-1], 0, 1e-9),
    (TIME, np.where(np.arange(11) == 5, np.nan, CURRENT), 0, 1e-9),
    (np.where(np.arange(11) == 5, np.inf, TIME), CURRENT, 0, 1e-9),
    (TIME[::-1], CURRENT, 0, 1e-9),
    (np.where(np.arange(11) == 6, TIME[5], TIME), CURRENT, 0, 1e-9),
    (TIME, CURRENT, -0.1e-9, 0.5e-9),
    (TIME, CURRENT, 0.5e-9, 1.1e-9),
    (TIME, CURRENT, 0.6e-9, 0.4e-9),
    (TIME, CURRENT, np.nan, 0.5e-9),
], ids=["no time", "no current", "empty", "unequal", "nan current", "inf time",
        "reversed time", "repeated time", "start before", "stop after", "stop before start",
        "nan window"])
def test_garbled_input_fails(time, current, start, stop):
    with pytest.raises(MeasureError):
        charge.gate_charge(time, current, start, stop)


def test_window_on_the_data_ends_passes_and_just_past_fails():
    assert charge.gate_charge(TIME, CURRENT, 0, 1e-9) == pytest.approx(1e-15, rel=1e-12)
    with pytest.raises(MeasureError, match="outside"):
        charge.gate_charge(TIME, CURRENT, 0, 1e-9 * (1 + 1e-12))
    with pytest.raises(MeasureError, match="outside"):
        charge.gate_charge(TIME, CURRENT, -1e-21, 1e-9)


def test_settling_limit():
    # 6 fC over a 1 ns ramp is 6 uA on average, so at most 6 nA may remain.
    limit = charge.SETTLED * 6e-15 / 1e-9
    charge.check_settled(np.array([6e-6, 0.999 * limit]), 6e-15, 1e-9)
    charge.check_settled(np.array([6e-6, -0.999 * limit]), 6e-15, 1e-9)
    with pytest.raises(MeasureError, match="not settled"):
        charge.check_settled(np.array([6e-6, 1.001 * limit]), 6e-15, 1e-9)
    with pytest.raises(MeasureError, match="not positive"):
        charge.check_settled(np.array([-6e-6, 0.0]), -6e-15, 1e-9)


# ----------------------------------------------------------------------------
# Deck and commands
# ----------------------------------------------------------------------------

def test_deck_holds_the_device_and_the_gate_source(config):
    deck = charge.build_deck(config, STUB, config.pair.load_line("q", "gate"), 1.8, ROOT)
    lines = deck.splitlines()
    assert lines[0] == "* Judro gate charge bench"
    assert "xlq 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert [line.split()[:3] for line in lines if line.startswith("vgate")] == [["vgate", "gate", "0"]]
    assert STUB in lines
    assert "${" not in deck


def test_commands_send_the_options_before_the_run(config):
    commands = charge.charge_commands(config, Point(1.6, -40))
    pair = config.pair
    assert commands[0] == (f"alter @vgate[pulse] = [ 0 1.6 {charge.FLAT_S:g} {pair.ramp_s:g} "
                           f"{pair.ramp_s:g} 1 2 ]")
    assert commands[1] == option_command(config, -40)
    assert commands[1].endswith("temp=-40")
    stop = charge.FLAT_S + pair.ramp_s + pair.settle_s
    assert commands[2] == f"tran {pair.step_s:g} {stop:.6g} 0 {pair.step_s:g}"


# ----------------------------------------------------------------------------
# Linear capacitor through ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.8, 1.2])
def test_capacitor_read_back(config, tmp_path, vdd):
    bench = charge.ChargeBench(config, STUB, tmp_path / "run", Cache(tmp_path / "cache"),
                               device_line="cq gate 0 6f")
    found = bench.measure(Point(vdd, 25))
    assert found["cg_direct"] == pytest.approx(6e-15, rel=0.01)
    assert found["charge"] == pytest.approx(6e-15 * vdd, rel=0.01)
    assert found["temp_in_force"] == 25
    assert not found["cached"]

    again = charge.ChargeBench(config, STUB, tmp_path / "again", Cache(tmp_path / "cache"),
                               device_line="cq gate 0 6f").measure(Point(vdd, 25))
    assert again["cached"]
    assert again["cg_direct"] == found["cg_direct"]


def test_other_capacitor_misses_the_cache(config, tmp_path):
    cache = Cache(tmp_path / "cache")
    first = charge.ChargeBench(config, STUB, tmp_path / "first", cache, device_line="cq gate 0 6f")
    first.measure(Point(1.8, 25))
    second = charge.ChargeBench(config, STUB, tmp_path / "second", cache, device_line="cq gate 0 7f")
    found = second.measure(Point(1.8, 25))
    assert not found["cached"]
    assert found["cg_direct"] == pytest.approx(7e-15, rel=0.01)


# ----------------------------------------------------------------------------
# Bench limits on a simulated capacitor
# ----------------------------------------------------------------------------

class FakeSession(SessionStub):
    """Answers each run with the current of an ideal capacitor on the gate."""

    def __init__(self, capacitance=6e-15, temp_offset=0.0, swing=1.0, end=1.0, sign=1.0):
        self.capacitance = capacitance
        self.temp_offset = temp_offset
        self.swing = swing
        self.end = end
        self.sign = sign

    def analysis(self, commands):
        lines, temp = super().analysis(commands)
        return lines, temp + self.temp_offset

    def vectors(self, names):
        words = re.search(r"= \[(.*)\]", self.last[0]).group(1).split()
        vdd, delay, ramp = (float(word) for word in words[1:4])
        step, stop = (float(word) for word in self.last[-1].split()[1:3])
        time = np.linspace(0, stop * self.end, int(round(stop / step)) + 1)
        gate = self.swing * vdd * np.clip((time - delay) / ramp, 0, 1)
        slope = np.where((time > delay) & (time < delay + ramp), self.swing * vdd / ramp, 0.0)
        return {"time": time, "v(gate)": gate, "vgate#branch": -self.sign * self.capacitance * slope}


def fake_bench(config, tmp_path, session):
    return charge.ChargeBench(config, STUB, tmp_path, None, session_factory=lambda folder: session,
                              version="test")


def test_fake_capacitor_passes(config, tmp_path):
    found = fake_bench(config, tmp_path, FakeSession()).measure(Point(1.8, 25))
    assert found["cg_direct"] == pytest.approx(6e-15, rel=1e-3)


def test_wrong_temperature_in_force_fails(config, tmp_path):
    with pytest.raises(SimulationError, match="27"):
        fake_bench(config, tmp_path, FakeSession(temp_offset=2)).measure(Point(1.8, 25))


def test_gate_short_of_the_supply_fails(config, tmp_path):
    with pytest.raises(MeasureError, match="gate moved"):
        fake_bench(config, tmp_path, FakeSession(swing=0.99)).measure(Point(1.8, 25))


def test_run_ending_early_fails(config, tmp_path):
    with pytest.raises(MeasureError, match="run ends"):
        fake_bench(config, tmp_path, FakeSession(end=0.99)).measure(Point(1.8, 25))


def test_reversed_current_fails(config, tmp_path):
    with pytest.raises(MeasureError, match="not positive"):
        fake_bench(config, tmp_path, FakeSession(sign=-1)).measure(Point(1.8, 25))


# ----------------------------------------------------------------------------
# nfet on the kit models
# ----------------------------------------------------------------------------

def test_nfet_gate_capacitance_at_tt(tmp_path):
    # The only test here that loads the kit models, about 8 s. A one-off
    # 1 MHz AC run that integrated Cgg from 0 to 1.80 V in 5 mV steps gave
    # 6.332 fF on the same models; it is not kept as a test.
    settings = ((1e-9, 2e-12), (0.5e-9, 4e-12), (2e-9, 1e-12))
    found = runner.isolated(realmodels.nfet_charges, str(ROOT), str(tmp_path), 1.8, 25.0, settings)
    assert found[0] == pytest.approx(6.331e-15, abs=0.005e-15)
    assert max(found) - min(found) < 0.02e-15
