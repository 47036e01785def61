import sys

import z3

sys.path.insert(0, ".")

from invariants import ToolError
from invariants.analysis import Prover, Vectors, simulate
from invariants.choose import discover, fanout, held_constant, lead_figures, prove_all
from invariants.liberty import read_liberty
from invariants.netlist import read_netlist
from invariants.verify import verify

CELLS = read_liberty("lib/zh33__tt_025C_3v30.lib")
PLAIN = {"zh33_schmitt_nand2_1"}


def load(name):
    return read_netlist("tests/cases/invariants_%s.v" % name, CELLS)


def find(candidates, net, kind, output):
    return [c for c in candidates if c.net == net and c.kind == kind and c.gate.output == output]


def refuted_one_vector():
    design = load("and4")
    every = Vectors(design)
    assert not find(discover(design, every, simulate(design, every), PLAIN), "a", "c1y1", "y")
    drawn = Vectors(design, 4, 1)
    assert all(any(drawn.vector(k)[net] == 0 for net in "abcd") for k in range(drawn.count)), "the draw holds 1111"
    found = find(discover(design, drawn, simulate(design, drawn), PLAIN), "a", "c1y1", "y")
    assert found, "a = 1 => y = 1 is not a candidate of the draw"
    proved, refuted = prove_all(design, found, 100000)
    assert not proved and refuted[0].counterexample == {"a": 1, "b": 1, "c": 1, "d": 1}, refuted
    # the counterexample, simulated, breaks the implication
    one = Vectors(design, 1, 1)
    one.masks = {net: refuted[0].counterexample[net] for net in design.inputs}
    values = simulate(design, one)
    assert values["a"] == 1 and values["y"] == 0


def lead_both_orders():
    early = {"rise": (1.0, 1.2), "fall": (0.8, 2.5)}
    late = {"rise": (3.0, 3.4), "fall": (1.5, 4.0)}
    ctrl = {"rise": (0.4, 0.6), "fall": (0.3, 0.5)}
    for first, second in ((early, late), (late, early)):
        enable, disable = lead_figures({"A": first, "B": second, "CTRL": ctrl}, "c0y1")
        # earliest data rise less the latest CTRL rise; latest data fall less the earliest CTRL fall
        assert (enable, disable) == (0.4, 3.7), (enable, disable)
        enable, disable = lead_figures({"A": first, "B": second, "CTRL": ctrl}, "c1y0")
        assert (enable, disable) == (0.3, 3.0), (enable, disable)


def lead_one_data_pin():
    early = {"rise": (1.0, 1.2), "fall": (0.8, 2.5)}
    late = {"rise": (3.0, 3.4), "fall": (1.5, 4.0)}
    ctrl = {"rise": (0.4, 0.6), "fall": (0.3, 0.5)}
    # a tied-off data pin has no arrival, and the other pin alone sets both leads
    assert lead_figures({"A": late, "CTRL": ctrl}, "c0y1") == (2.4, 3.7)
    assert lead_figures({"B": early, "CTRL": ctrl}, "c0y1") == (0.4, 2.2)
    assert lead_figures({"B": early, "CTRL": ctrl}, "c1y0") == (0.3, 0.8)
    expect_error(lambda: lead_figures({"CTRL": ctrl}, "c0y1"), "no arrival at A and B")
    expect_error(lambda: lead_figures({"A": early, "B": late}, "c1y0"), "no arrival at CTRL")


def held_by_tie():
    design = load("tied")
    every = Vectors(design)
    values = simulate(design, every)
    held = held_constant(design, every, values, PLAIN, 100000)
    assert {gate.instance.name: value for gate, value in held.items()} == {"nheld": 1}, held
    found = discover(design, every, values, PLAIN, held)
    assert not [c for c in found if c.gate.output == "y1"], "a held gate got candidates"
    assert find(found, "ci", "c0y1", "y2")


def loop_single_legal():
    design = load("loop")
    gate = {g.instance.name: g for g in design.gates}
    assert "c2" not in fanout(design, "y2", {})
    assert "c1" not in fanout(design, "y1", {})
    assert "c2" in fanout(design, "y2", {gate["ny1"]: "c1"})


def expect_error(function, message):
    try:
        function()
    except ToolError as error:
        assert message in str(error), error
        return
    raise AssertionError("no error")


def verify_loop():
    expect_error(lambda: verify(load("loop"), load("loop_both"), 100000), "combinational loop")


def verify_illegal():
    expect_error(lambda: verify(load("late"), load("late_illegal"), 100000), "breaks its legal condition")


def verify_unequal():
    expect_error(lambda: verify(load("late"), load("late_unequal"), 100000), "differs from the original")


def verify_output_renamed():
    expect_error(lambda: verify(load("early"), load("early_renamed"), 100000), "other ports than the original")


def verify_output_missing():
    expect_error(lambda: verify(load("early"), load("early_no_output"), 100000), "other ports than the original")


def verify_good():
    assert verify(load("early"), load("early_reinforced"), 100000) == ["ny"]


def constants_agree():
    design = load("const")
    every = Vectors(design)
    values = simulate(design, every)
    prover = Prover(design, 100000)
    for k in range(every.count):
        fixed = [(z3.Bool("in:" + net), z3.BoolVal(bool(value))) for net, value in every.vector(k).items()]
        for net, term in prover.terms.items():
            solved = int(z3.is_true(z3.simplify(z3.substitute(term, *fixed))))
            assert (values[net] >> k) & 1 == solved, "%s in vector %d: simulated %d, z3 %d" % (net, k, (values[net] >> k) & 1, solved)
    assert values["y1"] == values["a"], "y1 is not a"


def prover_unknown():
    design = load("and4")
    expect_error(lambda: Prover(design, 1).implication("a", 1, "y", 1), "never counted as proved")


if __name__ == "__main__":
    try:
        globals()[sys.argv[1]]()
    except (AssertionError, ToolError) as error:
        print("%s: %s" % (sys.argv[1], error))
        sys.exit(1)
