# ----------------------------------------------------------------------------
# test_vectors.py  Sensitising vectors from Yosys's SAT solver
# ----------------------------------------------------------------------------

import itertools
from pathlib import Path

import pytest

from judro.timing import mapped, vectors
from judro.timing.mapped import PathError
from judro.timing.vectors import ONE, ZERO, Question

ROOT         = Path(__file__).resolve().parents[1]
CASES        = ROOT / "tests" / "cases"
RECONVERGENT = CASES / "paths_reconvergent.v"
FALSE        = CASES / "paths_false.v"

INV   = "sky130_fd_sc_hd__inv_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"

FUNCTIONS = {INV: "!A", NAND2: "!(A&B)", XNOR2: "!(A^B)"}


def step(instance, cell, pin, input_edge, output_edge):
    return mapped.Step(instance, cell, pin, input_edge, "Y", output_edge, 0.1, 0.04, 2.0)


def every_vector(logic, path):
    others = [bit for bit in logic.netlist.inputs if bit != path.start]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def candidates(search, count):
    """The first count candidates of the search, each refused but the last."""
    found = []
    for candidate in search:
        found.append(candidate)
        if len(found) == count:
            break
        search.refuse(f"refusal {len(found)}")
    return found


# ----------------------------------------------------------------------------
# Reconvergence
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def reconvergent():
    return mapped.Logic(mapped.read_netlist(RECONVERGENT), FUNCTIONS)


A_TO_Z_FALL = mapped.TimedPath("a", "rise", "z", "fall",
                              (step("_2_", NAND2, "A", "rise", "fall"), step("_3_", XNOR2, "A", "fall", "fall")), 0.2)


# The side input _2_/B is a ^ b and toggles with a under every vector.
def test_still_rule_refuses_a_side_input_that_moves_with_the_start(reconvergent, tmp_path):
    reasons = {mapped.blocked(reconvergent, A_TO_Z_FALL, vector, still=True)
               for vector in every_vector(reconvergent, A_TO_Z_FALL)}
    assert reasons == {"side input _2_/B moves with the start"}
    assert vectors.solve(reconvergent, [Question(A_TO_Z_FALL, still=True)], tmp_path) == [None]


# Only b = 0, c = 1 serves. With b low _2_/B rises to 1 with a and the nand2
# follows a, and with c high _3_ passes the falling y to z as a fall.
def test_free_rule_finds_the_one_vector_of_the_reconvergence(reconvergent, tmp_path):
    found = [vector for vector in every_vector(reconvergent, A_TO_Z_FALL)
             if mapped.blocked(reconvergent, A_TO_Z_FALL, vector) is None]
    assert found == [{"b": 0, "c": 1}]
    assert vectors.solve(reconvergent, [Question(A_TO_Z_FALL)], tmp_path) == [{"b": 0, "c": 1}]


# ----------------------------------------------------------------------------
# Both start edges
# ----------------------------------------------------------------------------
# b reaches z through _1_, _2_ and _3_. _2_ follows its B only with a high,
# which also makes _1_ invert b, and z then follows y inverted with c low.

B_RISE_TO_Z = mapped.TimedPath("b", "rise", "z", "fall",
                              (step("_1_", XNOR2, "B", "rise", "fall"), step("_2_", NAND2, "B", "fall", "rise"),
                               step("_3_", XNOR2, "A", "rise", "fall")), 0.3)
B_FALL_TO_Z = mapped.TimedPath("b", "fall", "z", "rise",
                              (step("_1_", XNOR2, "B", "fall", "rise"), step("_2_", NAND2, "B", "rise", "fall"),
                               step("_3_", XNOR2, "A", "fall", "rise")), 0.3)


def test_solver_vectors_pass_the_logic_screen_on_both_edges(reconvergent, tmp_path):
    found = vectors.solve(reconvergent, [Question(B_RISE_TO_Z), Question(B_FALL_TO_Z)], tmp_path)
    assert found == [{"a": 1, "c": 0}, {"a": 1, "c": 0}]
    for path, vector in zip((B_RISE_TO_Z, B_FALL_TO_Z), found):
        assert mapped.blocked(reconvergent, path, vector) is None


# ----------------------------------------------------------------------------
# Side input on the path input's net
# ----------------------------------------------------------------------------

def test_side_input_on_the_path_input_net_is_refused(tmp_path):
    netlist = mapped.Netlist("tied", ["a", "b"], ["y"], [mapped.Instance(NAND2, "_0_", {"A": "a", "B": "a", "Y": "y"})])
    logic = mapped.Logic(netlist, FUNCTIONS)
    path = mapped.TimedPath("a", "rise", "y", "fall", (step("_0_", NAND2, "A", "rise", "fall"),), 0.1)
    for level in (0, 1):
        assert "shares the net" in mapped.blocked(logic, path, {"b": level})
    assert vectors.solve(logic, [Question(path), Question(path, still=True)], tmp_path) == [None, None]


# ----------------------------------------------------------------------------
# Search in OpenSTA's order
# ----------------------------------------------------------------------------
# paths_false.v: both paths from a run through _1_, whose output never
# moves. b reaches z under the two vectors with c high and y under all four.

@pytest.fixture(scope="module")
def false_paths():
    return mapped.Logic(mapped.read_netlist(FALSE), FUNCTIONS)


A_THROUGH_NAND = mapped.TimedPath("a", "rise", "y", "fall",
                                 (step("_1_", NAND2, "A", "rise", "fall"), step("_2_", XNOR2, "A", "fall", "fall")),
                                 0.3)
A_THROUGH_INV  = mapped.TimedPath("a", "fall", "y", "fall",
                                 (step("_0_", INV, "A", "fall", "rise"), step("_1_", NAND2, "B", "rise", "fall"),
                                  step("_2_", XNOR2, "A", "fall", "fall")), 0.25)
B_TO_Z_FALL    = mapped.TimedPath("b", "rise", "z", "fall", (step("_3_", NAND2, "A", "rise", "fall"),), 0.1)
B_TO_Y_RISE    = mapped.TimedPath("b", "rise", "y", "rise", (step("_2_", XNOR2, "B", "rise", "rise"),), 0.08)

LISTED = [A_THROUGH_NAND, A_THROUGH_INV, B_TO_Z_FALL]


def test_search_passes_false_paths_to_rank_three(false_paths, tmp_path):
    search = vectors.Search(false_paths, LISTED, 10, 20, 3, tmp_path)
    first = next(iter(search))
    assert (first.rank, first.path) == (3, B_TO_Z_FALL)
    assert first.still and first.switching == ()
    assert first.vector["c"] == 1
    assert mapped.blocked(false_paths, B_TO_Z_FALL, first.vector) is None


def test_search_without_true_path_names_the_path_count(false_paths, tmp_path):
    search = vectors.Search(false_paths, LISTED, 2, 20, 3, tmp_path)
    assert list(search) == []
    assert "no path of the first 2 that OpenSTA lists is sensitised" in search.reason


def test_search_stops_at_the_solver_call_count(false_paths, tmp_path):
    search = vectors.Search(false_paths, LISTED, 10, 1, 3, tmp_path)
    assert list(search) == []
    assert "after 1 solver calls, the count of solver_calls" in search.reason
    assert search.tally.calls == 1


def test_refusal_gives_another_vector_then_the_next_rank(false_paths, tmp_path):
    search = vectors.Search(false_paths, [B_TO_Z_FALL, B_TO_Y_RISE], 10, 20, 4, tmp_path)
    found = candidates(search, 3)
    assert [candidate.rank for candidate in found] == [1, 1, 2]
    assert sorted(candidate.vector["a"] for candidate in found[:2]) == [0, 1]
    assert all(candidate.vector["c"] == 1 for candidate in found[:2])
    assert [reason for _, _, reason in search.tally.refusals] == ["refusal 1", "refusal 2"]
    assert search.reason is None


def test_vectors_per_path_caps_the_refusals(false_paths, tmp_path):
    search = vectors.Search(false_paths, [B_TO_Z_FALL, B_TO_Y_RISE], 10, 20, 1, tmp_path)
    assert [candidate.rank for candidate in candidates(search, 2)] == [1, 2]


def test_candidate_without_switching_sides_is_still(false_paths, tmp_path):
    search = vectors.Search(false_paths, [B_TO_Z_FALL], 10, 20, 4, tmp_path)
    found = candidates(search, 2)
    assert [candidate.switching for candidate in found] == [(), ()]
    assert all(candidate.still for candidate in found)


def test_reconvergent_candidate_names_its_switching_side(reconvergent, tmp_path):
    search = vectors.Search(reconvergent, [A_TO_Z_FALL], 10, 20, 3, tmp_path)
    found = candidates(search, 2)
    assert len(found) == 1
    assert found[0].vector == {"b": 0, "c": 1}
    assert not found[0].still and found[0].switching == ("_2_/B",)
    assert "no path of the first 1" in search.reason and "1 vectors refused" in search.reason


# ----------------------------------------------------------------------------
# Yosys log
# ----------------------------------------------------------------------------

MODEL = r"""
SAT solving finished - model found:

  Signal Name             Dec       Hex           Bin
  --------------- ----------- --------- -------------
  \i0                       0         0             0
  \i1                       1         1             1
"""
NO_MODEL = "\nSAT solving finished - no model found.\n"


def test_log_of_two_calls_reads_back():
    assert vectors.read_answers(MODEL + NO_MODEL, [2, 2]) == [{0: 0, 1: 1}, None]


def test_log_with_fewer_verdicts_than_calls_fails():
    with pytest.raises(PathError, match="1 sat verdicts for 2 calls"):
        vectors.read_answers(MODEL, [2, 2])


def test_model_without_an_input_level_fails():
    cut = "".join(line for line in MODEL.splitlines(keepends=True) if not line.lstrip().startswith(r"\i1"))
    with pytest.raises(PathError, match="sat call 1 gave levels of 1 inputs, not 2"):
        vectors.read_answers(cut, [2])


@pytest.mark.parametrize("text", ["", MODEL.replace("model found:", "model fou")])
def test_garbled_or_empty_log_fails(text):
    with pytest.raises(PathError, match="0 sat verdicts for 1 calls"):
        vectors.read_answers(text, [2])


# ----------------------------------------------------------------------------
# Miter gates
# ----------------------------------------------------------------------------

def test_constants_fold():
    circuit = vectors.Circuit()
    x = r"\i0"
    assert circuit.gate("and", ZERO, x) == ZERO and circuit.gate("and", x, ONE) == x
    assert circuit.gate("or", x, ONE) == ONE and circuit.gate("or", ZERO, x) == x
    assert circuit.gate("xor", x, x) == ZERO and circuit.gate("xor", x, ZERO) == x
    assert circuit.gate("not", ZERO) == ONE and circuit.gate("not", ONE) == ZERO
    assert circuit.cells == []


def test_xor_with_one_is_the_inverter():
    circuit = vectors.Circuit()
    inverter = circuit.gate("not", r"\i0")
    assert circuit.gate("xor", ONE, r"\i0") == inverter
    assert circuit.gate("xor", r"\i0", ONE) == inverter
    assert len(circuit.cells) == 1


def test_equal_gates_are_shared():
    circuit = vectors.Circuit()
    first = circuit.gate("and", r"\i0", r"\i1")
    assert circuit.gate("and", r"\i1", r"\i0") == first
    assert circuit.gate("or", r"\i0", r"\i1") != first
    assert len(circuit.cells) == 2
