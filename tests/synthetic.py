# ----------------------------------------------------------------------------
# synthetic.py  Piecewise-linear ring and chain waveforms for tests
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from judro.core.cache import Cache
from judro.ring import rings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

STEP = 0.25e-12
RAMP = 4e-12


def edge_times(rise, fall, start, stop):
    """Crossing times of every ring node; node 0 falls first at start.

    rise[k] and fall[k] are the delays of stage k to a rising and a falling
    output, and stage k is driven by node k-1 (node N-1 for stage 0).
    """
    stages = len(rise)
    events = {k: [] for k in range(stages)}
    moment, node, level = start, 0, "fall"
    while moment < stop:
        events[node].append((moment, level))
        node = (node + 1) % stages
        level = "rise" if level == "fall" else "fall"
        moment += rise[node] if level == "rise" else fall[node]
    return events


def trace(time, crossings, vdd, initial_high):
    value = np.full_like(time, vdd if initial_high else 0.0)
    for moment, level in crossings:
        ramp = np.clip((time - (moment - RAMP / 2)) / RAMP, 0.0, 1.0)
        value = ramp * (vdd if level == "rise" else 0.0) + (1 - ramp) * value
    return value


def ring(rise, fall, vdd, start, stop, idda_mean, iddq, period):
    time = np.arange(0.0, stop, STEP)
    events = edge_times(rise, fall, start, stop)
    vectors = {"time": time}
    for node, crossings in events.items():
        high = not crossings or crossings[0][1] == "fall"
        vectors[f"v(r{node})"] = trace(time, crossings, vdd, high)
    ripple = (idda_mean - iddq) * (1 + np.sin(2 * np.pi * time / period))
    vectors["vddr#branch"] = -(iddq + ripple)
    return vectors


def chain(rise, fall, vdd, stages, start, width, stop, measured=None, extra=0.0):
    """Chain nodes c0..c<stages>; c0 is the shaping stage output, and stage
    measured is slower by extra on both edges."""
    time = np.arange(0.0, stop, STEP)
    vectors = {"time": time}
    input_edges = [(start, "rise"), (start + width, "fall")]
    previous = input_edges
    for k in range(stages + 1):
        crossings = []
        slower = extra if k == measured else 0.0
        for moment, level in previous:
            out = "fall" if level == "rise" else "rise"
            crossings.append((moment + (rise if out == "rise" else fall) + slower, out))
        high = crossings[0][1] == "fall"
        vectors[f"v(c{k})"] = trace(time, crossings, vdd, high)
        previous = crossings
    return vectors


# ----------------------------------------------------------------------------
# Ring bench on a fake session
# ----------------------------------------------------------------------------

class SessionStub:
    """A session that runs nothing; analysis() keeps the commands and gives
    back the temperature they asked for."""

    log_path = "fake.log"
    last = None

    def load(self, deck):
        pass

    def command(self, text):
        return []

    def analysis(self, commands):
        self.last = commands
        return [], float(re.search(r"temp=(\S+)", " ".join(commands)).group(1))


class FakeSession(SessionStub):
    """Answers tran runs with synthetic waveforms of a ring with a set period.

    A capacitance added at the chain's measured stage slows both of its
    edges by RESISTANCE times that capacitance. The operating point holds
    the ring at alternating rails, except with the gmin steps listed in
    wrong_state, where the last node sits at ground and the supply carries
    466 uA.
    """

    RESISTANCE = 2e3
    IDDQ = 1e-9

    def __init__(self, ring_config, period, chain_edges=True, chain_delay=None, wrong_state=()):
        self.ring = ring_config
        self.period = period
        self.chain_edges = chain_edges
        self.chain_delay = chain_delay
        self.wrong_state = wrong_state
        self.trans = 0
        self.ops = []

    def analysis(self, commands):
        if commands[-1].startswith("tran"):
            self.trans += 1
        return super().analysis(commands)

    def vectors(self, names):
        stages = self.ring.stages
        if self.last[-1] == "op":
            steps = int(re.search(r"gminsteps=(\d+)", " ".join(self.last)).group(1))
            self.ops.append(steps)
            vdd = float(re.search(r"alter vddr dc = (\S+)", " ".join(self.last)).group(1))
            levels = [vdd if k % 2 == 0 else 0.0 for k in range(stages)]
            current = self.IDDQ
            if steps in self.wrong_state:
                levels[-1], current = 0.0, 466e-6
            found = {f"v(r{k})": np.array([level]) for k, level in enumerate(levels)}
            found["vddr#branch"] = np.array([-current])
            return found
        stop = float(self.last[-1].split()[2])
        added = [float(text.split()[-1]) for text in self.last if text.startswith("alter cadd")]
        extra = self.RESISTANCE * added[0] if added else 0.0
        if "v(c2)" in names and self.chain_delay:
            width = float(next(text for text in self.last if "@vin" in text).split()[-3])
            return chain(self.chain_delay, 0.7 * self.chain_delay, 1.8,
                                   self.ring.chain_stages, 50e-12, width, stop,
                                   measured=self.ring.measured_stage, extra=extra)
        if "v(c2)" in names:
            return chain(40e-12, 28e-12, 1.8, self.ring.chain_stages, 50e-12, 500e-12,
                                   stop if self.chain_edges else 40e-12,
                                   measured=self.ring.measured_stage, extra=extra)
        stage = self.period / (2 * stages)
        return ring([1.2 * stage] * stages, [0.8 * stage] * stages, 1.8, 50e-12, stop,
                              100e-6, 1e-9, self.period)


def bench(config, tmp_path, session):
    paths = [ROOT / f"netlists/extracted/{name}.spice"
             for name in ("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1")]
    models = CASES / "models_stub.spice"
    return rings.RingBench(config, "inv_4", paths, f'.include "{models}"', tmp_path,
                           Cache(tmp_path / "cache"), session_factory=lambda folder: session,
                           version="test")
