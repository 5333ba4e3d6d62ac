# ----------------------------------------------------------------------------
# rings.py  Ring oscillator bench, direct chain and ring figures
# ----------------------------------------------------------------------------

import re
import time
from pathlib import Path

from judro.core import extract, waveform
from judro.core.bench import DeckBench, measure_points, task_setting
from judro.core.deck import (GMIN_STEPS, GMIN_STEPS_RETRY, GROUND_PINS, OUTPUT_PIN, RAIL_MARGIN, SUPPLY_PINS,
                              BenchError, Netlists, number, option_command, pulse, transient)
from judro.core.files import fill_template
from judro.core.session import Session
from judro.core.text import read_text

TEMPLATE = "decks/ring.spice"

# Edges are timed at half the supply, the kit library's 50% thresholds.
THRESHOLD = 0.5

# First edge of the chain input and of the enable
START_S = 50e-12

# In a steady ring the stage delays add up to half the period exactly; a
# larger gap means an output edge was timed from the wrong input edge.
CLOSURE = 0.005


# ----------------------------------------------------------------------------
# Ring figures
# ----------------------------------------------------------------------------

def ring_figures(period, delays, idda, iddq, vdd, like_stages):
    """Figures of one ring run by equations (1) and (2) of the paper.

    delays[0] is the enable gate, delays[1:] the like stages in ring order.
    """
    stages = like_stages + 1
    if len(delays) != stages:
        raise waveform.MeasureError(f"{len(delays)} stage delays for {stages} stages")
    if period <= 0 or vdd <= 0:
        raise waveform.MeasureError("period and supply must be positive")
    closure = sum(delays) / (period / 2)
    if abs(closure - 1) > CLOSURE:
        raise waveform.MeasureError(f"stage delays add up to {closure:.4f} of half the period, "
                                    "so an edge was paired with the wrong input edge")
    d_ring = period / (2 * stages)
    corrected = period / 2 - delays[0] - delays[1] - delays[2] - delays[-1]
    d_stage = corrected / (like_stages - 3)
    frequency = 1 / period
    cs = (idda - iddq) / (stages * vdd * frequency)
    if d_stage <= 0:
        raise waveform.MeasureError(f"corrected stage delay {d_stage:.4g} s is not positive")
    if cs <= 0:
        raise waveform.MeasureError(f"switched capacitance {cs:.4g} F is not positive "
                                    f"(IDDA {idda:.4g} A, IDDQ {iddq:.4g} A)")
    return {
        "period": period,
        "d_ring": d_ring,
        "d_stage": d_stage,
        "ratio": d_ring / d_stage,
        "idda": idda,
        "iddq": iddq,
        "cs": cs,
        "rsw": d_stage / cs,
        "closure": closure,
    }


def added_load_rsw(first, second):
    """Switching resistance from two direct runs that differ only in the
    capacitance added at the measured stage's output (Figure 18(a) of the
    paper). Each argument is (added capacitance, stage delay)."""
    for capacitance, delay in (first, second):
        if not (capacitance >= 0 and delay > 0):
            raise waveform.MeasureError(f"added load {capacitance!r} F with delay {delay!r} s "
                                        "is not a valid run")
    (low_c, low_d), (high_c, high_d) = sorted((first, second))
    if high_c - low_c <= 0:
        raise waveform.MeasureError("the two runs carry the same added load")
    if high_d <= low_d:
        raise waveform.MeasureError(f"stage delay did not grow with the added load "
                                    f"({low_d:.4g} s at {low_c:.4g} F, {high_d:.4g} s at {high_c:.4g} F)")
    return (high_d - low_d) / (high_c - low_c)


def pair_figures(reference_cs, loaded_cs, cg_direct, bound_f):
    """Gate capacitance of the load nfet from the differencing pair, against
    the direct charge run; error_share is the distance over the bound."""
    if not (reference_cs > 0 and loaded_cs > 0 and cg_direct > 0 and bound_f > 0):
        raise waveform.MeasureError("pair figures need positive capacitances and bound")
    cg_ring = loaded_cs - reference_cs
    if cg_ring <= 0:
        raise waveform.MeasureError(f"loaded ring switches {loaded_cs:.4g} F, not more than the "
                                    f"reference ring's {reference_cs:.4g} F")
    error = cg_ring - cg_direct
    return {"cg_ring": cg_ring, "cg_direct": cg_direct, "cg_error": error,
            "error_share": abs(error) / bound_f}


TWIN_FIGURES = ("d_stage", "cs", "rsw")


def twin_ratios(twin, home):
    """A twin's d_stage, Cs and Rsw over those of its cell in the reference
    library, both rings at one point."""
    if (twin["section"], twin["vdd"], twin["temp"]) != (home["section"], home["vdd"], home["temp"]):
        raise waveform.MeasureError(f"{twin['cell']} and {home['cell']} ran at different points")
    ratios = {}
    for key in TWIN_FIGURES:
        if not (twin[key] > 0 and home[key] > 0):
            raise waveform.MeasureError(f"{key} of {twin['cell']} or {home['cell']} is not positive")
        ratios[key] = twin[key] / home[key]
    return ratios


def result_library(config, result):
    """The library of a ring or charge result; the charge run is the pair's
    own, so it takes the library of [pair] cell."""
    return config.library_of(config.pair.cell if result.get("charge") else result["cell"]).name


def pair_row(found, bound_f):
    """Pair figures from the reference ring, loaded ring and charge run of one
    point (keys reference, loaded and charge), or the reason there are none."""
    missing = sorted({"reference", "loaded", "charge"} - set(found))
    if missing:
        return {"failed": f"no {' or '.join(missing)} run at this point"}
    failed = [f"{name}: {result['failed']}" for name, result in found.items() if "failed" in result]
    if failed:
        return {"failed": "; ".join(failed)}
    try:
        return pair_figures(found["reference"]["cs"], found["loaded"]["cs"],
                            found["charge"]["cg_direct"], bound_f)
    except waveform.MeasureError as error:
        return {"failed": str(error)}


def stage_error(d_stage, d_direct, limit_pct, limit_ps):
    """Distance of the ring's stage delay from the direct run, as a share of
    the bound (5% or 2 ps, whichever is larger); 1 is the limit."""
    if d_direct <= 0:
        raise waveform.MeasureError("direct stage delay is not positive")
    bound = max(limit_pct / 100 * d_direct, limit_ps * 1e-12)
    return abs(d_stage - d_direct) / bound


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def stage_pins(cell, text):
    """Switching input, tied-high and tied-low inputs of one like stage."""
    ports = extract.subckt_ports(text, cell.name)
    inputs = [port for port in ports if port not in GROUND_PINS + SUPPLY_PINS + (OUTPUT_PIN,)]
    switching = extract.top_input(text, cell.name) if cell.switching == "top" else cell.switching
    low = list(cell.low)
    if cell.high == "others":
        high = [port for port in inputs if port != switching and port not in low]
    else:
        high = list(cell.high)
    named = [switching] + high + low
    if sorted(named) != sorted(inputs):
        raise BenchError(f"{cell.name}: inputs {inputs} but the configuration names {named}")
    return switching, high, low


def instance(label, cell_name, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"x{label}: no node for {missing}")
    return f"x{label} " + " ".join(nodes[port] for port in ports) + f" {cell_name}"


def like_stage(label, cell_name, ports, pins, node_in, node_out, supply):
    switching, high, low = pins
    nodes = {switching: node_in, OUTPUT_PIN: node_out}
    nodes.update({pin: supply for pin in high + list(SUPPLY_PINS)})
    nodes.update({pin: "0" for pin in low + list(GROUND_PINS)})
    return instance(label, cell_name, ports, nodes)


def netlist_paths(config, cell, replacements):
    """Netlist of a ring's like stages: the committed one unless replacements
    (cell name to path) names another. The enable gate is not among them."""
    return [replacements.get(cell) or extract.netlist_path(config, cell)]


# ----------------------------------------------------------------------------
# Frozen enable gate
# ----------------------------------------------------------------------------
# Every ring's enable gate comes from a copy of the enable cell's netlist that
# judro baseline writes, so that a change to the committed netlist of that
# cell moves its own ring and no other.

FROZEN_SUFFIX = "_frozen"
FROZEN_HEADER = "* Generated by judro baseline"


def enable_path(config):
    return config.root / config.ring.enable_netlist


def frozen_text(committed_text, commit):
    """The frozen copy: one generator line, then the committed text as it is."""
    return (f"{FROZEN_HEADER} at commit {commit} from the committed netlist of the ring's enable "
            f"gate; do not edit.\n") + committed_text


def frozen_body(path, cell_name):
    """The netlist text of a frozen copy without its generator line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no frozen enable gate at {path}; judro baseline writes it")
    text = read_text(path, "frozen enable gate", BenchError)
    first, _, body = text.partition("\n")
    if not first.startswith(FROZEN_HEADER):
        raise BenchError(f"{path} does not start with the line that judro baseline writes")
    if not re.search(rf"^\.subckt\s+{re.escape(cell_name)}\s", body, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{path} holds no subcircuit {cell_name}")
    return body


def enable_subcircuit(path, cell_name):
    """The frozen enable gate renamed, so that it can sit in one deck beside
    the committed netlist of the same cell."""
    body = frozen_body(path, cell_name)
    renamed = re.sub(rf"^(\.subckt\s+){re.escape(cell_name)}(\s)", rf"\g<1>{cell_name}{FROZEN_SUFFIX}\g<2>", body,
                     flags=re.MULTILINE | re.IGNORECASE)
    renamed = re.sub(rf"^(\.ends\s+){re.escape(cell_name)}\b", rf"\g<1>{cell_name}{FROZEN_SUFFIX}", renamed,
                     flags=re.MULTILINE | re.IGNORECASE)
    return renamed


def ring_nodes(stages):
    return [f"r{k}" for k in range(stages)]


def chain_nodes(ring_config):
    return [f"c{k}" for k in range(ring_config.chain_stages + 1)]


def load_lines(pair, nodes):
    if pair is None:
        return "* none"
    return "\n".join(pair.load_line(node, node) for node in nodes)


def build_deck(config, cell, texts, enable_text, models, vdd, root, loaded=False):
    ring = config.ring
    enable = config.cell(ring.enable_cell)
    enable_name = enable.name + FROZEN_SUFFIX
    cell_ports = extract.subckt_ports(texts[cell.name], cell.name)
    enable_ports = extract.subckt_ports(enable_text, enable_name)
    pins = stage_pins(cell, texts[cell.name])

    nodes = ring_nodes(ring.stages)
    enable_nodes = {ring.enable_feedback: nodes[-1], ring.enable_input: "en", OUTPUT_PIN: nodes[0]}
    enable_nodes.update({pin: "vddr" for pin in SUPPLY_PINS})
    enable_nodes.update({pin: "0" for pin in GROUND_PINS})
    ring_lines = [instance("e", enable_name, enable_ports, enable_nodes)]
    for k in range(1, ring.stages):
        ring_lines.append(like_stage(f"r{k}", cell.name, cell_ports, pins, nodes[k - 1], nodes[k], "vddr"))

    chain = chain_nodes(ring)
    chain_lines = [like_stage("c0", cell.name, cell_ports, pins, "cin", chain[0], "vddc")]
    for k in range(1, len(chain)):
        chain_lines.append(like_stage(f"c{k}", cell.name, cell_ports, pins, chain[k - 1], chain[k], "vddc"))
    chain_lines.append(f"cadd {chain[ring.measured_stage]} 0 0")

    return fill_template(Path(root) / TEMPLATE, 
        cell=cell.name,
        variant=" with gate loads" if loaded else "",
        models=models,
        netlists="\n".join([f'.include "{path}"' for path in texts.paths] + [enable_text.strip()]),
        vdd=number(vdd),
        slew=number(ring.slew_s),
        like_stages=ring.like_stages,
        chain_stages=ring.chain_stages,
        ring="\n".join(ring_lines),
        chain="\n".join(chain_lines),
        loads=load_lines(config.pair if loaded else None, nodes + chain),
    )


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def supply_commands(vdd):
    return [f"alter vddr dc = {number(vdd)}", f"alter vddc dc = {number(vdd)}"]


def held_low(source, vdd, slew):
    return pulse(source, vdd, 1, slew, 1, 2)


def chain_commands(config, point, width, step, added=0.0):
    slew = config.ring.slew_s
    stop = START_S + 2 * (width + slew)
    return supply_commands(point.vdd) + [
        f"alter cadd = {number(added)}",
        held_low("ven", point.vdd, slew),
        pulse("vin", point.vdd, START_S, slew, width, 1),
        option_command(config, point.temp),
        transient(step, stop),
    ]


def ring_commands(config, point, stop, step):
    slew = config.ring.slew_s
    return supply_commands(point.vdd) + [
        held_low("vin", point.vdd, slew),
        pulse("ven", point.vdd, START_S, slew, 1, 2),
        option_command(config, point.temp),
        transient(step, stop),
    ]


def quiescent_commands(config, point, gmin_steps=GMIN_STEPS):
    slew = config.ring.slew_s
    return supply_commands(point.vdd) + [
        held_low("vin", point.vdd, slew),
        held_low("ven", point.vdd, slew),
        option_command(config, point.temp, gmin_steps),
        "op",
    ]


# ----------------------------------------------------------------------------
# Measurements on simulated vectors
# ----------------------------------------------------------------------------

def measure_chain(vectors, vdd, ring_config):
    measured = ring_config.measured_stage
    result = waveform.stage_delay(vectors["time"], vectors[f"v(c{measured - 1})"],
                                  vectors[f"v(c{measured})"], THRESHOLD * vdd,
                                  0.0, float(vectors["time"][-1]), name=f"chain stage {measured}")
    if result["edges"] != 1:
        raise waveform.MeasureError(f"chain stage {measured}: {result['edges']} edge pairs, one expected")
    return result


def static_state_error(levels, vdd):
    """None when the ring nodes, in ring order, sit at alternating rails with
    the enable gate's output high; else the reason."""
    if not levels or not vdd > 0:
        return "no ring node voltages"
    for k, level in enumerate(levels):
        rail = vdd if k % 2 == 0 else 0.0
        if not abs(level - rail) <= RAIL_MARGIN * vdd:
            return f"r{k} at {level:.4g} V, not at its rail of {rail:g} V"
    return None


def measure_ring(vectors, vdd, start, ring_config):
    stages = ring_config.stages
    nodes = ring_nodes(stages)
    time = vectors["time"]
    level = THRESHOLD * vdd
    reference = nodes[stages // 2]
    period, first, last = waveform.period(time, vectors[f"v({reference})"], level, start,
                                          ring_config.measured_periods, name=reference)
    delays = []
    for k in range(stages):
        source = nodes[k - 1] if k else nodes[-1]
        found = waveform.stage_delay(time, vectors[f"v({source})"], vectors[f"v({nodes[k]})"],
                                     level, first, last, name=f"ring stage {k}")
        delays.append(found["delay"])
    supply = -vectors["vddr#branch"]
    idda = waveform.mean_value(time, supply, first, last, name="ring supply current")
    return period, delays, idda


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Fields of a whole cache entry of each run
CHAIN_FIELDS = (("d_direct", "d_direct_rise", "d_direct_fall", "chain_runs", "chain_commands"),)
RING_FIELDS  = (("period", "d_ring", "d_stage", "ratio", "idda", "iddq", "cs", "rsw", "closure", "stage_delays",
                 "ring_runs", "ring_stop", "ring_step", "temp_in_force", "iddq_gmin_steps", "ring_points",
                 "ring_seconds"),)


class RingBench(DeckBench):
    """The ring and chain deck of one cell and model section, in one session.

    added=False leaves out the chain run with the added load and its Rsw.
    """

    def __init__(self, config, cell, paths, models, folder, cache, vdd=1.8,
                 session_factory=Session, version=None, loaded=False, added=True, enable=None):
        self.cell = config.cell(cell)
        self.loaded = loaded
        self.added = added
        if loaded and self.cell.name != config.pair.cell:
            raise BenchError(f"gate loads belong on the {config.pair.cell} ring, not {self.cell.name}")
        self.texts = Netlists(paths)
        if self.cell.name not in self.texts:
            raise BenchError(f"no netlist holds {self.cell.name}")
        self.enable = Path(enable) if enable else enable_path(config)
        enable_text = enable_subcircuit(self.enable, config.ring.enable_cell)
        deck = build_deck(config, self.cell, self.texts, enable_text, models, vdd, config.root, loaded)
        nodes = ring_nodes(config.ring.stages) + chain_nodes(config.ring)
        save = "save " + " ".join(f"v({node})" for node in nodes) + " vddr#branch"
        super().__init__(config, folder, cache, "ring.spice", deck, save, __file__,
                         session_factory, version)

    # ------------------------------------------------------------------------
    # Direct chain
    # ------------------------------------------------------------------------

    def chain(self, point, added=0.0):
        ring = self.config.ring
        first = chain_commands(self.config, point, ring.chain_width_s, ring.chain_step_s, added)

        def compute():
            width, step = ring.chain_width_s, ring.chain_step_s
            for attempt in range(ring.chain_doublings + 1):
                commands = chain_commands(self.config, point, width, step, added)
                self._run(commands, point)
                vectors = self.session.vectors(["time", f"v(c{ring.measured_stage - 1})",
                                                f"v(c{ring.measured_stage})"])
                try:
                    found = measure_chain(vectors, point.vdd, ring)
                    return {"d_direct": found["delay"], "d_direct_rise": found["rise"],
                            "d_direct_fall": found["fall"], "chain_runs": attempt + 1,
                            "chain_commands": commands}
                except waveform.ShortRun as error:
                    reason = str(error)
                width, step = 2 * width, 2 * step
            raise BenchError(f"{self.cell.name} chain at {point.label()}: {reason} after "
                             f"{ring.chain_doublings} doublings (log: {self.session.log_path})")

        return self._cached(first, compute, CHAIN_FIELDS)

    # ------------------------------------------------------------------------
    # Ring
    # ------------------------------------------------------------------------

    def _quiescent(self, point):
        """IDDQ from the operating point with the enable low, and the gmin
        steps that reached the static state."""
        nodes = ring_nodes(self.config.ring.stages)
        for steps in (GMIN_STEPS, GMIN_STEPS_RETRY):
            self._run(quiescent_commands(self.config, point, steps), point)
            vectors = self.session.vectors(["vddr#branch"] + [f"v({node})" for node in nodes])
            reason = static_state_error([float(vectors[f"v({node})"][0]) for node in nodes], point.vdd)
            if reason is None:
                return -float(vectors["vddr#branch"][0]), steps
        raise BenchError(f"{self.cell.name} operating point at {point.label()} with the enable low: "
                         f"{reason}, with gminsteps {GMIN_STEPS} and {GMIN_STEPS_RETRY} "
                         f"(log: {self.session.log_path})")

    def measure(self, point):
        ring = self.config.ring
        direct = self.chain(point)
        estimate = 2 * ring.stages * direct["d_direct"] * ring.period_margin
        periods = ring.startup_periods + ring.measured_periods
        step = direct["d_direct"] / ring.step_per_delay
        # One period more than asked, because the first measured edge can come
        # up to a period after the start-up time.
        stop = START_S + (periods + 1) * estimate
        start = START_S + ring.startup_periods * estimate
        first = ring_commands(self.config, point, stop, step) + ["|"] + quiescent_commands(self.config, point)

        def compute():
            nonlocal stop
            nodes = ring_nodes(ring.stages)
            seconds = 0.0
            for attempt in range(ring.stop_doublings + 1):
                commands = ring_commands(self.config, point, stop, step)
                began = time.monotonic()
                temp = self._run(commands, point)
                seconds += time.monotonic() - began
                vectors = self.session.vectors(["time", "vddr#branch"] + [f"v({node})" for node in nodes])
                try:
                    period, delays, idda = measure_ring(vectors, point.vdd, start, ring)
                    break
                except waveform.ShortRun as error:
                    reason = str(error)
                stop = START_S + (stop - START_S) * 2
            else:
                raise BenchError(f"{self.cell.name} ring at {point.label()}: {reason} after "
                                 f"{ring.stop_doublings} doublings (log: {self.session.log_path})")
            iddq, gmin_steps = self._quiescent(point)
            figures = ring_figures(period, delays, idda, iddq, point.vdd, ring.like_stages)
            figures.update({"stage_delays": delays, "ring_runs": attempt + 1, "ring_stop": stop,
                            "ring_step": step, "temp_in_force": temp, "iddq_gmin_steps": gmin_steps,
                            "ring_points": len(vectors["time"]), "ring_seconds": seconds})
            return figures

        figures = self._cached(first, compute, RING_FIELDS)
        result = {"cell": self.cell.name, "loaded": self.loaded, "vdd": point.vdd, "temp": point.temp}
        result.update({key: direct[key] for key in ("d_direct", "d_direct_rise", "d_direct_fall", "chain_runs")})
        result.update({key: value for key, value in figures.items() if key != "cached"})
        result["cached"] = figures["cached"] and direct["cached"]
        if self.added:
            added = self.chain(point, ring.added_load_f)
            result["cached"] = result["cached"] and added["cached"]
            result["added_load"] = ring.added_load_f
            result["d_added"] = added["d_direct"]
            result["rsw_added"] = added_load_rsw((0.0, direct["d_direct"]), (ring.added_load_f, added["d_direct"]))
            result["rsw_ratio"] = result["rsw"] / result["rsw_added"]
        result["error_ratio"] = stage_error(result["d_stage"], result["d_direct"],
                                            ring.error_pct, ring.error_ps)
        result["error_pct"] = 100 * (result["d_stage"] - result["d_direct"]) / result["d_direct"]
        return result


# ----------------------------------------------------------------------------
# Task
# ----------------------------------------------------------------------------

def ring_task(root, cell, section, points, netlists=None, loaded=False, models=None,
              folder=None, cache=None, added=True, progress=None, name=None):
    """Measure one cell's ring at the points of one model section.

    netlists maps a cell name to a netlist used in place of the committed one,
    and models, folder and cache replace the section's model line, the run
    folder and the cache folder. name heads the new run folder made when no
    folder is given. added=False leaves out the added-load chain, and
    progress is a queue that gets a line for every point.
    """
    from judro.core import config as config_module

    config = config_module.load(root)
    cell = config.cell(cell)
    name = name or f"ring-{cell.short}" + ("-loaded" if loaded else "")
    models, folder, cache = task_setting(config, section, models, folder, cache, name)
    paths = netlist_paths(config, cell.name, netlists or {})

    def make_bench():
        return RingBench(config, cell.name, paths, models, folder, cache, loaded=loaded, added=added)

    return measure_points(make_bench, points, section, {"cell": cell.name, "loaded": loaded}, progress)
