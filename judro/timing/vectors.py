# ----------------------------------------------------------------------------
# vectors.py  Sensitising vectors of timed paths from Yosys's SAT solver
# ----------------------------------------------------------------------------
# The start input of a path switches and every other design input holds one
# level of a vector. The vector sensitises the path when, in the cells'
# Liberty functions, every path net ends at the edge that OpenSTA reports
# and every side input of a path cell ends at a level under which the cell's
# output follows its path input. A side input may switch on the way, as it
# does where it fans out from the start; the ngspice run then judges that it
# settles before the path input switches (judro/timing/paths.py).
#
# Each question is one RTLIL module, a miter of two copies of the mapped
# netlist (the start low in one and high in the other) that share the other
# inputs, and one call of Yosys's sat on its output ok. A question with still
# side inputs asks in addition that every side input of every path cell
# holds one level in both copies.

import re
from dataclasses import dataclass, field
from pathlib import Path

from judro.core.deck import OUTPUT_PIN
from judro.timing.mapped import CONSTANTS, PathError, blocked, edge_levels, path_nets, side_pins

VERDICT = re.compile(r"^SAT solving finished - (model found:|no model found\.)\s*$", re.MULTILINE)
LEVEL   = re.compile(r"^\s*\\(i\d+)\s+(\d+)\s+[0-9a-fA-F]+\s+([01])\s*$")

# The first batch asks about one path, each further batch twice as many, up
# to this many, so a design whose longest path is true costs two calls, the
# second for a vector with still side inputs.
BATCH_LIMIT = 128


@dataclass
class Question:
    """One solver call: does a vector sensitise the path?"""
    path: object
    still: bool = False
    refused: tuple = ()      # vectors, as dicts, that the answer must differ from


@dataclass
class Candidate:
    rank: int                # 1 for OpenSTA's longest path
    path: object
    vector: dict
    still: bool              # every side input holds still
    switching: tuple = ()    # side inputs, instance/pin, that switch


@dataclass
class Tally:
    calls: int = 0
    refusals: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Miter
# ----------------------------------------------------------------------------

ZERO, ONE = "1'0", "1'1"
GATE = {"not": "$_NOT_", "and": "$_AND_", "or": "$_OR_", "xor": "$_XOR_"}


class Circuit:
    """Gates of one RTLIL module, with constants folded and equal gates
    shared."""

    def __init__(self):
        self.cells = []
        self.shared = {}

    def gate(self, kind, *inputs):
        if kind == "not":
            (a,) = inputs
            if a in (ZERO, ONE):
                return ONE if a == ZERO else ZERO
        else:
            a, b = inputs
            if kind == "and":
                if ZERO in inputs:
                    return ZERO
                if a == ONE or a == b:
                    return b
                if b == ONE:
                    return a
            elif kind == "or":
                if ONE in inputs:
                    return ONE
                if a == ZERO or a == b:
                    return b
                if b == ZERO:
                    return a
            elif kind == "xor":
                if a == b:
                    return ZERO
                if ZERO in inputs:
                    return b if a == ZERO else a
                if ONE in inputs:
                    return self.gate("not", b if a == ONE else a)
            else:
                raise PathError(f"no gate {kind}")
            inputs = tuple(sorted(inputs))
        key = (kind,) + inputs
        if key not in self.shared:
            self.shared[key] = f"\\g{len(self.cells)}"
            self.cells.append((kind, inputs, self.shared[key]))
        return self.shared[key]

    def function(self, tree, names):
        """Output of a Liberty function tree with its pins on the signals of
        names."""
        kind = tree[0]
        if kind == "pin":
            if tree[1] not in names:
                raise PathError(f"function uses pin {tree[1]}, which has no net")
            return names[tree[1]]
        if kind == "const":
            return ONE if tree[1] else ZERO
        if kind == "not":
            return self.gate("not", self.function(tree[1], names))
        return self.gate(kind, self.function(tree[1], names), self.function(tree[2], names))

    def all(self, signals):
        found = ONE
        for signal in signals:
            found = self.gate("and", found, signal)
        return found

    def rtlil(self, module, inputs, output, comments=()):
        lines = [f"# {line}" for line in comments] + [f"module \\{module}"]
        lines += [f"  wire input {k + 1} \\i{k}" for k in range(inputs)]
        lines.append(f"  wire output {inputs + 1} \\{output[0]}")
        lines += [f"  wire {name}" for _, _, name in self.cells]
        for k, (kind, pins, name) in enumerate(self.cells):
            lines.append(f"  cell {GATE[kind]} \\c{k}")
            lines += [f"    connect \\{pin} {signal}" for pin, signal in zip("AB", pins)]
            lines += [f"    connect \\Y {name}", "  end"]
        lines += [f"  connect \\{output[0]} {output[1]}", "end"]
        return "\n".join(lines) + "\n"


class Miter:
    """Two copies of one mapped netlist around one start input, one with the
    start low and one with it high, sharing the other inputs i0, i1 and on
    in netlist order. Only the cone of the nets that a question names is
    built."""

    def __init__(self, logic, start):
        netlist = logic.netlist
        if start not in netlist.inputs:
            raise PathError(f"the path starts at {start}, which is not an input bit")
        starts = [bit for bit in netlist.inputs if netlist.net(bit) == netlist.net(start)]
        if len(starts) > 1:
            raise PathError(f"inputs {', '.join(starts)} share one net")
        self.logic = logic
        self.start = start
        self.others = [bit for bit in netlist.inputs if bit != start]
        self.inputs = {netlist.net(bit): f"\\i{k}" for k, bit in enumerate(self.others)}
        self.by_name = {instance.name: instance for instance in netlist.instances}

    def signal(self, circuit, net, high, known):
        """The net in the copy with the start at level high."""
        if (net, high) in known:
            return known[(net, high)]
        netlist = self.logic.netlist
        if net in CONSTANTS.values():
            return ONE if net == CONSTANTS["1"] else ZERO
        if net == netlist.net(self.start):
            return ONE if high else ZERO
        if net in self.inputs:
            return self.inputs[net]
        instance = self.logic.driver.get(net)
        if instance is None:
            raise PathError(f"net {net} has no driver")
        names = {pin: self.signal(circuit, other, high, known)
                 for pin, other in instance.pins.items() if pin != OUTPUT_PIN}
        known[(net, high)] = circuit.function(self.logic.trees[instance.kind], names)
        return known[(net, high)]

    def module(self, name, question):
        """RTLIL of a module whose output ok is high when the inputs
        sensitise the question's path."""
        path = question.path
        circuit, known = Circuit(), {}
        before, after = (True, False) if path.start_edge == "fall" else (False, True)

        def level(net, high):
            return self.signal(circuit, net, high, known)

        nets = path_nets(self.logic.netlist, path)
        terms = []
        for step, into, net in zip(path.steps, nets, nets[1:]):
            instance = self.by_name[step.instance]
            sides = side_pins(instance, step)
            if into in sides.values():
                terms.append(ZERO)
                break
            rises = step.output_edge == "rise"
            terms += [circuit.gate("not", level(net, before)) if rises else level(net, before),
                      level(net, after) if rises else circuit.gate("not", level(net, after))]
            names = {pin: level(side, after) for pin, side in sides.items()}
            tree = self.logic.trees[instance.kind]
            terms.append(circuit.gate("xor", circuit.function(tree, dict(names, **{step.input_pin: ZERO})),
                                      circuit.function(tree, dict(names, **{step.input_pin: ONE}))))
            if question.still:
                terms += [circuit.gate("not", circuit.gate("xor", level(side, before), level(side, after)))
                          for side in sides.values()]
        for vector in question.refused:
            same = circuit.all(f"\\i{k}" if vector[bit] else circuit.gate("not", f"\\i{k}")
                               for k, bit in enumerate(self.others))
            terms.append(circuit.gate("not", same))
        ok = circuit.all(terms)
        comments = [f"Generated by judro/timing/vectors.py: sensitisation of {path.start} {path.start_edge} -> "
                    f"{path.end} {path.end_edge}, {len(path.steps)} cells" + (", still side inputs" if question.still
                                                                               else ""),
                    "inputs: " + " ".join(f"i{k}={bit}" for k, bit in enumerate(self.others))]
        return circuit.rtlil(name, len(self.others), ("ok", ok), comments)


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

def read_answers(text, counts):
    """The vector of each sat call in a Yosys log, None where no model was
    found; counts gives the number of inputs of each call in order."""
    found = list(VERDICT.finditer(text))
    if len(found) != len(counts):
        raise PathError(f"yosys printed {len(found)} sat verdicts for {len(counts)} calls")
    answers = []
    for k, (match, count) in enumerate(zip(found, counts)):
        if match.group(1).startswith("no model"):
            answers.append(None)
            continue
        end = found[k + 1].start() if k + 1 < len(found) else len(text)
        levels = {}
        for line in text[match.end():end].splitlines():
            row = LEVEL.match(line)
            if row:
                levels[int(row.group(1)[1:])] = int(row.group(3))
        if sorted(levels) != list(range(count)):
            raise PathError(f"sat call {k + 1} gave levels of {len(levels)} inputs, not {count}")
        answers.append(levels)
    return answers


def solve(logic, questions, folder, name="sat"):
    """One Yosys run that asks every question; the vector of each, as a dict
    of the other inputs, or None where none sensitises the path."""
    from judro.timing import sta

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    miters, script, counts = {}, [], []
    for k, question in enumerate(questions):
        start = question.path.start
        if start not in miters:
            miters[start] = Miter(logic, start)
        # One file and one fresh design a question: each call then costs the
        # same, where a design of many modules slows every pass
        (folder / f"{name}_{k}.il").write_text(miters[start].module(f"judro_sat_{k}", question))
        script += ["design -reset", f"read_rtlil {name}_{k}.il", f"sat -set ok 1 -show-inputs judro_sat_{k}"]
        counts.append(len(miters[start].others))
    (folder / f"{name}.ys").write_text("\n".join(script) + "\n")
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    sta.run_tool(["yosys", "-q", "-l", str(log), "-s", f"{name}.ys"], folder, log, {})
    sta.log_warnings(log)
    answers = read_answers(log.read_text(), counts)
    return [None if levels is None else {bit: levels[k] for k, bit in enumerate(miters[question.path.start].others)}
            for question, levels in zip(questions, answers)]


def switching_sides(logic, path, vector):
    """Side inputs of the path's cells, as instance/pin, that the start's
    edge moves under the vector."""
    before, after = edge_levels(logic, path, vector)
    by_name = {instance.name: instance for instance in logic.netlist.instances}
    return tuple(f"{step.instance}/{pin}" for step in path.steps
                 for pin, side in side_pins(by_name[step.instance], step).items() if before[side] != after[side])


def checked(logic, question, vector):
    """The solver's vector, held to the logic simulation of judro/timing/mapped.py."""
    reason = blocked(logic, question.path, vector, still=question.still)
    if reason is not None:
        raise PathError(f"the solver's vector {vector} fails the logic screen: {reason}")
    if any(all(vector[bit] == old[bit] for bit in vector) for old in question.refused):
        raise PathError(f"the solver gave the refused vector {vector} again")
    return vector


# ----------------------------------------------------------------------------
# Search in OpenSTA's order
# ----------------------------------------------------------------------------

class Search:
    """Sensitised paths in OpenSTA's order, each with its solver's vector.

    Iterating yields candidates; refuse() after a candidate records why the
    ngspice run or the retiming turned it down, and the next candidate is
    then another vector of the same path, with the refused ones excluded,
    until vectors_per_path were refused, and after that the next path. The
    search stops after path_count paths or solver_calls calls."""

    def __init__(self, logic, paths, path_count, solver_calls, vectors_per_path, folder):
        if not paths:
            raise PathError("OpenSTA listed no path")
        self.logic = logic
        self.paths = list(paths)[:path_count]
        self.solver_calls = solver_calls
        self.vectors_per_path = vectors_per_path
        self.folder = Path(folder)
        self.tally = Tally()
        self.runs = 0
        self.reason = None
        self._refused = None

    def _ask(self, questions):
        if self.tally.calls + len(questions) > self.solver_calls:
            questions = questions[:self.solver_calls - self.tally.calls]
        if not questions:
            return []
        self.runs += 1
        answers = solve(self.logic, questions, self.folder, name=f"sat{self.runs}")
        self.tally.calls += len(questions)
        return [None if vector is None else checked(self.logic, question, vector)
                for question, vector in zip(questions, answers)]

    def refuse(self, reason):
        if self._refused is None:
            raise PathError("refuse() follows no candidate")
        self._refused.append(reason)

    def __iter__(self):
        rank, batch = 0, 1
        known = {}
        while rank < len(self.paths):
            if rank not in known:
                wanted = list(range(rank, min(rank + batch, len(self.paths))))
                answers = self._ask([Question(self.paths[k]) for k in wanted])
                if not answers:
                    self.reason = self._stopped(rank)
                    return
                known.update(zip(wanted, answers))
                batch = min(2 * batch, BATCH_LIMIT)
            if rank not in known:
                self.reason = self._stopped(rank)
                return
            if known[rank] is not None:
                yield from self._vectors(rank, self.paths[rank], known[rank])
                if self.reason:
                    return
            rank += 1
        self.reason = (f"no path of the first {len(self.paths)} that OpenSTA lists is sensitised "
                       f"({self.tally.calls} solver calls, {len(self.tally.refusals)} vectors refused)")

    def _stopped(self, rank):
        return (f"the search stopped at path {rank + 1} after {self.tally.calls} solver calls, "
                f"the count of solver_calls")

    def _vectors(self, rank, path, free):
        """Candidates of one path: a vector with still side inputs when one
        exists, else the free one; after each refusal another one."""
        refused = []
        still = self._ask([Question(path, still=True)])
        if not still:
            self.reason = self._stopped(rank)
            return
        vector = still[0] if still[0] is not None else free
        while vector is not None:
            self._refused = []
            moving = switching_sides(self.logic, path, vector)
            yield Candidate(rank + 1, path, vector, not moving, moving)
            reasons, self._refused = self._refused, None
            if not reasons:
                return
            self.tally.refusals.append((rank + 1, dict(vector), reasons[0]))
            refused.append(vector)
            if len(refused) >= self.vectors_per_path:
                return
            answer = self._ask([Question(path, refused=tuple(refused))])
            if not answer:
                self.reason = self._stopped(rank)
                return
            vector = answer[0]
