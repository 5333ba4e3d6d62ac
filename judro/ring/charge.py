# ----------------------------------------------------------------------------
# charge.py  Gate charge bench for the differencing pair
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from judro.core import waveform
from judro.core.bench import DeckBench, measure_points, task_setting
from judro.core.deck import number, option_command, pulse, transient
from judro.core.files import fill_template
from judro.core.session import Session

TEMPLATE = "decks/nfet_charge.spice"
SOURCE   = "vgate"
SAVE     = f"save v(gate) {SOURCE}#branch"

# Flat time before the ramp starts
FLAT_S = 50e-12

# The gate current left at the end of the settle time must stay below this
# share of the mean ramp current. A larger rest means leakage or a settle
# time too short, and either one would be counted as gate charge.
SETTLED = 1e-3

# The last time point of a run may miss the stop time by rounding.
STOP_ROUNDING = 1e-6


# ----------------------------------------------------------------------------
# Charge on sampled current
# ----------------------------------------------------------------------------

def gate_charge(time, current, start, stop, name="gate current"):
    """Trapezoidal integral of current from start to stop, with both ends
    interpolated into their sample intervals."""
    time, current = waveform.checked(time, current, name)
    if not (np.isfinite(start) and np.isfinite(stop)) or not time[0] <= start < stop <= time[-1]:
        raise waveform.MeasureError(f"{name}: window {start:.4g} to {stop:.4g} s lies outside "
                                    f"the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return float(np.trapezoid(samples, grid))


def check_settled(current, charge, ramp, name="gate current"):
    """Fail unless the last current sample has died down after the ramp."""
    if charge <= 0:
        raise waveform.MeasureError(f"{name}: gate charge {charge:.4g} C is not positive")
    rest = abs(float(current[-1]))
    limit = SETTLED * charge / ramp
    if not rest <= limit:
        raise waveform.MeasureError(f"{name}: {rest:.4g} A left at the end of the run, "
                                    f"more than {limit:.4g} A, so the gate has not settled")


# ----------------------------------------------------------------------------
# Deck and commands
# ----------------------------------------------------------------------------

def build_deck(config, models, device_line, vdd, root):
    return fill_template(Path(root) / TEMPLATE, models=models, device=device_line, vdd=number(vdd))


def stop_time(config):
    return FLAT_S + config.pair.ramp_s + config.pair.settle_s


def charge_commands(config, point):
    pair = config.pair
    return [
        pulse(SOURCE, point.vdd, FLAT_S, pair.ramp_s, 1, 2),
        option_command(config, point.temp),
        transient(pair.step_s, stop_time(config)),
    ]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Fields of a whole cache entry
CHARGE_FIELDS = (("charge", "cg_direct", "temp_in_force", "rest_current"),)


class ChargeBench(DeckBench):
    """One device's gate ramp deck for one model section, in one session."""

    def __init__(self, config, models, folder, cache, vdd=1.8, device_line=None,
                 session_factory=Session, version=None):
        self.device_line = device_line or config.pair.load_line("q", "gate")
        deck = build_deck(config, models, self.device_line, vdd, config.root)
        super().__init__(config, folder, cache, "nfet_charge.spice", deck, SAVE, __file__,
                         session_factory, version)

    def measure(self, point):
        pair = self.config.pair
        commands = charge_commands(self.config, point)
        found = self._cached(commands, lambda: self._compute(commands, point), CHARGE_FIELDS)
        result = {"device": self.device_line, "vdd": point.vdd, "temp": point.temp,
                  "ramp_s": pair.ramp_s, "settle_s": pair.settle_s, "step_s": pair.step_s}
        result.update(found)
        return result

    def _compute(self, commands, point):
        temp = self._run(commands, point)
        vectors = self.session.vectors(["time", "v(gate)", f"{SOURCE}#branch"])
        time, gate = vectors["time"], vectors["v(gate)"]
        where = f"gate charge at {point.label()}"

        # The run must end on the stop time and the gate on the supply, to
        # catch a run cut short or an alter that did not take.
        stop = stop_time(self.config)
        end = float(time[-1]) if len(time) else 0.0
        if abs(end - stop) > STOP_ROUNDING * stop:
            raise waveform.MeasureError(f"{where}: run ends at {end:.4g} s, not at {stop:.4g} s")
        swing = float(gate[-1] - gate[0])
        if abs(swing - point.vdd) > 1e-6 * point.vdd:
            raise waveform.MeasureError(f"{where}: gate moved by {swing:.6g} V, not {point.vdd:.6g} V")

        # The source's branch current flows into its + terminal, so the
        # charge delivered into the gate is minus its integral.
        current = -vectors[f"{SOURCE}#branch"]
        charge = gate_charge(time, current, float(time[0]), float(time[-1]), name=where)
        check_settled(current, charge, self.config.pair.ramp_s, name=where)
        return {"charge": charge, "cg_direct": charge / point.vdd, "temp_in_force": temp,
                "rest_current": float(current[-1])}


# ----------------------------------------------------------------------------
# Task
# ----------------------------------------------------------------------------

def charge_task(root, section, points, models=None, folder=None, cache=None, progress=None, name="charge"):
    """Direct gate charge of the pair's load nfet at the points of one section."""
    from judro.core import config as config_module

    config = config_module.load(root)
    models, folder, cache = task_setting(config, section, models, folder, cache, name)

    def make_bench():
        return ChargeBench(config, models, folder, cache)

    return measure_points(make_bench, points, section, {"cell": config.pair.model, "charge": True},
                          progress)
