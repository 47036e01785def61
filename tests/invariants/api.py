import os
import sys
import tempfile
from types import SimpleNamespace

import z3

sys.path.insert(0, ".")

from invariants import ToolError
from invariants import choose as choosing
from invariants.analysis import Prover, Vectors, simulate
from invariants.choose import CELLS as REINFORCED
from invariants.choose import Candidate, Result, choose, discover, fanout, held_constant, lead_figures, prove_all
from invariants.liberty import parse_group, read_liberty, tokens
from invariants.netlist import read_netlist
from invariants.report import BEGIN, END, doc_table, report, write_between
from invariants.timing import read_arrivals
from invariants.verify import verify

CELLS = read_liberty("lib/zh33__tt_025C_3v30.lib")
PLAIN = {"zh33_schmitt_nand2_1"}
LIBRARIES = {"tt_025C_3v30": "lib/zh33__tt_025C_3v30.lib", "ss_125C_3v30": "lib/zh33__ss_125C_3v30.lib"}


def load(name):
    return read_netlist("tests/cases/invariants_%s.v" % name, CELLS)


def options(name, **given):
    values = {"netlist": "tests/cases/invariants_%s.v" % name, "libraries": LIBRARIES, "cells": CELLS,
              "plain": sorted(PLAIN), "overhead": 30, "margin": 0.0, "vectors": None, "seed": 1, "rlimit": 100000,
              "slew": 1.0, "load": 0.015, "work": None}
    values.update(given)
    return SimpleNamespace(**values)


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


# the report and the document table, on gates of pair_ab chosen with given disable leads

def chosen_report(disable):
    """report and document table of pair_ab with g_a and g_b chosen, disable = {gate: (tt lead, ss lead)}"""
    design = load("pair_ab")
    gates = {gate.name: gate for gate in design.gates}
    result = Result()
    result.vectors = Vectors(design)
    result.usable = dict(REINFORCED)
    result.sta_runs = 0
    for name in sorted(disable):
        candidate = Candidate(gates[name], "ab", "c0y1", 12)
        candidate.timing = {corner: (0.5, lead) for corner, lead in zip(LIBRARIES, disable[name])}
        result.chosen.append(candidate)
    given = options("pair_ab")
    return report(design, result, given, list(LIBRARIES), []), doc_table(result, given, list(LIBRARIES))


def section(text, title):
    lines = text.split("\n")
    start = [k for k, line in enumerate(lines) if line.startswith(title)][0]
    end = lines.index("", start)
    return lines[start:end]


def report_early_order():
    # the worst lead is the larger of the two corners, at tt for one gate and at ss for the other, each way round
    for disable, first, second in (({"g_a": (0.2, -0.1), "g_b": (-0.4, 0.5)}, "g_b", "g_a"),
                                   ({"g_a": (-0.4, 0.5), "g_b": (0.2, -0.1)}, "g_a", "g_b")):
        text, table = chosen_report(disable)
        early = section(text, "disabling edge ahead of the data")
        expected = ["disabling edge ahead of the data (2)", "  %-12s worst lead 0.500 ns" % first,
                    "  %-12s worst lead 0.200 ns" % second]
        assert early == expected, early
        worst = {row.split()[0]: row.split()[-1] for row in table if row.startswith("g_")}
        assert worst == {first: "0.500", second: "0.200"}, table


def report_early_zero():
    # a largest lead of exactly 0 is not early, one of 0.001 is
    for disable, early_gate in (({"g_a": (0.0, -0.2), "g_b": (-0.3, 0.001)}, "g_b"),
                                ({"g_a": (0.001, -0.3), "g_b": (-0.2, 0.0)}, "g_a")):
        text, _ = chosen_report(disable)
        early = section(text, "disabling edge ahead of the data")
        assert early == ["disabling edge ahead of the data (1)", "  %-12s worst lead 0.001 ns" % early_gate], early


def doc_markers():
    table = ["new table"]
    cases = {
        "good": [BEGIN, "old table", END, "after"],
        "begin twice": [BEGIN, BEGIN, "old table", END],
        "end twice": [BEGIN, "old table", END, END],
        "no begin": ["old table", END],
        "no end": [BEGIN, "old table"],
        "reversed": [END, "old table", BEGIN],
    }
    with tempfile.TemporaryDirectory() as folder:
        for name, lines in cases.items():
            path = os.path.join(folder, name.replace(" ", "_") + ".rst")
            with open(path, "w") as handle:
                handle.write("\n".join(["Title", ""] + lines))
            if name == "good":
                write_between(path, table)
                with open(path) as handle:
                    written = handle.read().split("\n")
                assert written == ["Title", "", BEGIN, "", "new table", "", END, "after"], written
                continue
            expect_error(lambda: write_between(path, table), "must hold the lines")
            with open(path) as handle:
                assert handle.read().split("\n") == ["Title", ""] + lines, "%s: the file was changed" % name


# the choice without a usable reinforced cell: z3 and no OpenSTA

def choose_without(name, missing, overhead=30):
    design = load(name)
    cells = {cell: value for cell, value in CELLS.items() if cell not in missing}
    with tempfile.TemporaryDirectory() as work:
        given = options(name, cells=cells, overhead=overhead, work=work)
        result = choose(design, LIBRARIES, given)
        return design, result, report(design, result, given, list(LIBRARIES), [])


def choose_no_usable():
    design, result, text = choose_without("loop", set(REINFORCED.values()))
    plain = sorted(gate.name for gate in design.gates if gate.cell.name in PLAIN)
    assert not result.chosen and not result.plain and result.sta_runs == 0, result.chosen
    assert sorted(gate.name for gate in result.unjudged) == plain, result.unjudged
    assert "gates not judged, the overhead being spent (6): %s" % " ".join(plain) in text.split("\n"), text


def report_unused_filter():
    # y1 = !(a4 & b4) = !(a & b), and c1 = 0 => y1 = 1 with c1 = !(p & y2), p = !(a & b). a and b are primary
    # inputs, a4 and b4 the gate's own inputs and c2 = !(q & y1) is in its fan-out, so of these only c1 is listed,
    # beside a2 and b2, the copies of a and b halfway along the chains
    _, result, text = choose_without("loop", set(REINFORCED.values()))
    proved = {c.net for c in result.candidates if c.gate.name == "ny1" and c.kind == "c0y1"}
    assert proved == {"a", "b", "a2", "a4", "b2", "b4", "c1", "c2"}, proved
    unused = section(text, "unused c0y1 implications")
    listed = [line.split()[1] for line in unused[1:] if line.split()[0] == "ny1"]
    assert listed == ["c1", "a2", "b2"], unused


def choose_cheapest(devices, missing, expected):
    saved = dict(choosing.DEVICES)
    choosing.DEVICES.update(devices)
    try:
        _, result, _ = choose_without("pair_ab", missing, overhead=3)
    finally:
        choosing.DEVICES.clear()
        choosing.DEVICES.update(saved)
    judged = {"chosen": [(c.gate.name, c.implication) for c in result.chosen],
              "plain": sorted(g.name for g in result.plain), "unjudged": sorted(g.name for g in result.unjudged)}
    assert judged == expected, judged


def overhead_cheapest_usable():
    # 3 transistors to spend: a reinforced cell of 7 devices fits over the plain NAND2's 4, one of 9 does not.
    # the device counts are set here, since both cells of this release have 7
    c0y1, c1y0 = REINFORCED["c0y1"], REINFORCED["c1y0"]
    choose_cheapest({c0y1: 7, c1y0: 9}, set(),
                    {"chosen": [("g_a", "ab = 0 => y1 = 1")], "plain": [], "unjudged": ["g_b", "nab"]})
    choose_cheapest({c0y1: 9, c1y0: 7}, set(),
                    {"chosen": [("g_a", "ab = 1 => y1 = 0")], "plain": [], "unjudged": ["g_b", "nab"]})
    # the cheaper cell missing from the Liberty
    choose_cheapest({c0y1: 9, c1y0: 7}, {c1y0}, {"chosen": [], "plain": [], "unjudged": ["g_a", "g_b", "nab"]})


# OpenSTA's output for the first timing of ny in invariants_early.v, and copies with one fault each

def arrival_text(change=None):
    with open("tests/cases/timing_arrivals.txt") as handle:
        lines = handle.read().split("\n")
    return "\n".join(change(lines) if change else lines)


def read_early(text):
    return read_arrivals(text, list(LIBRARIES), ["ny/A", "ny/B", "ny/CTRL"])


def arrivals_good():
    found = read_early(arrival_text())
    assert found["ss_125C_3v30"]["ny/CTRL"] == {"rise": (1.2835, 1.3539), "fall": (1.2003, 1.2614)}, found
    assert found["tt_025C_3v30"]["ny/B"] == {"rise": (1.8893, 1.8893), "fall": (1.995, 1.995)}, found


def arrivals_outside():
    # a line after the arrival of ny/B at tt_025C_3v30, and one before the first pin
    after = lambda lines: lines[:6] + ["Warning: a line between the blocks"] + lines[6:]
    expect_error(lambda: read_early(arrival_text(after)),
                 "cannot read OpenSTA's line 'Warning: a line between the blocks' after pin ny/B at tt_025C_3v30")
    before = lambda lines: ["Warning: a line before the blocks"] + lines
    expect_error(lambda: read_early(arrival_text(before)), "'Warning: a line before the blocks' before the first pin")


def arrivals_no_end():
    cut = lambda lines: [line for line in lines if line != "end of arrivals"]
    expect_error(lambda: read_early(arrival_text(cut)),
                 "ends after pin ny/CTRL at ss_125C_3v30, without the line 'end of arrivals'")
    # the last block cut off with the end marker
    short = lambda lines: lines[:8]
    expect_error(lambda: read_early(arrival_text(short)),
                 "ends after pin ny/B at ss_125C_3v30, without the line 'end of arrivals'")


def arrivals_twice():
    # a second arrival line in the block of ny/B at tt_025C_3v30, and its block given again
    line = lambda lines: lines[:6] + [lines[5]] + lines[6:]
    expect_error(lambda: read_early(arrival_text(line)), "OpenSTA gave ny/B two arrivals at tt_025C_3v30")
    block = lambda lines: lines[:6] + lines[4:6] + lines[6:]
    expect_error(lambda: read_early(arrival_text(block)), "OpenSTA gave ny/B two arrivals at tt_025C_3v30")


# Liberty

def liberty_direction():
    expect_error(lambda: read_liberty("tests/cases/liberty_direction.lib"),
                 "pin B of zh33_nand2_1 has direction inout")


def liberty_line_end():
    # attributes without a semicolon, the value ending the line, before a pin's end and before another attribute
    cell = read_liberty("tests/cases/liberty_line_end.lib")["zh33_nand2_1"]
    assert (cell.inputs, cell.outputs) == (["A", "B"], {"Y": "!(A & B)"}), (cell.inputs, cell.outputs)
    # a colon that ends the text
    expect_error(lambda: parse_group(tokens("direction :", "cut.lib"), 0, "cut.lib"), "attribute direction has no value")


if __name__ == "__main__":
    try:
        globals()[sys.argv[1]]()
    except (AssertionError, ToolError) as error:
        print("%s: %s" % (sys.argv[1], error))
        sys.exit(1)
