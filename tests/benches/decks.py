import re
import sys
from pathlib import Path

sys.path.insert(0, "benches")
sys.path.insert(0, ".")

import glitch_hold
import holding
import performance
import spice
from invariants.liberty import parse_group, tokens

CORNER = {"name": "tt_025C_3v30", "process": "tt", "vdd": 3.3, "temp": 25}
MODELS = "sky130.lib.spice"


def netlists(cells):
    return {cell: spice.netlist(Path("cells"), cell) for cell in cells}


def pwl(deck, source):
    """(times, volts) of a pwl source of the deck"""
    found = re.search(rf"^{re.escape(source)} \S+ 0 pwl\(([^)]*)\)$", deck, re.M)
    assert found, "no pwl source %s" % source
    points = [float(word) for word in found[1].split()]
    return points[0::2], points[1::2]


def stop_time(deck):
    found = re.search(r"^tran \S+ (\S+)", deck, re.M)
    assert found, "no tran line"
    return float(found[1])


# performance table

def senses(path):
    """(cell, input) -> timing_sense of the arc to the output, from a Liberty file"""
    top, _ = parse_group(tokens(Path(path).read_text(), path) + ["}"], 0, path)
    found = {}
    for cell in [child for child in top[0][3] if child[1] == "cell"]:
        for pin in [child for child in cell[3] if child[1] == "pin"]:
            for timing in [child for child in pin[3] if child[1] == "timing"]:
                attributes = {child[1]: child[2] for child in timing[3] if child[0] == "attr"}
                if "timing_sense" in attributes:
                    found[(cell[2][0], attributes["related_pin"])] = attributes["timing_sense"]
    return found


def performance_sense():
    # each delay ends at the output edge that the Liberty's timing_sense gives
    cells = list(performance.CELLS)
    deck = performance.session(CORNER, cells)
    sense = senses("lib/zh33__tt_025C_3v30.lib")
    for cell, pin in performance.probes(cells):
        name = performance.tag(cell, pin)
        assert (cell, pin) in sense, "no timing_sense of %s %s in the Liberty" % (cell, pin)
        inverting = sense[(cell, pin)] == "negative_unate"
        for edge, follows in (("rise", "fall" if inverting else "rise"), ("fall", "rise" if inverting else "fall")):
            found = re.search(rf"^meas tran {name}_delay_{edge} trig v\(in_{name}\) \S+ {edge}=1 "
                              rf"targ v\(out_{name}\) \S+ (rise|fall)=1$", deck, re.M)
            assert found, "no delay measure of %s %s for the input's %s" % (cell, pin, edge)
            assert found[1] == follows, "%s %s: the input's %s is timed to the output's %s, where the Liberty has %s" % (
                cell, pin, edge, found[1], sense[(cell, pin)])


def performance_window():
    # the supply charge from before the input's rising edge to the end of the cycle, as long after the falling
    # edge as that follows the rising one; each edge's input charge from before the edge up to its half swing, or
    # as long after the edge as the supply's for the cells that char/cells.tcl takes over the whole swing
    cells = list(performance.CELLS)
    circuit = performance.circuit(CORNER, MODELS, netlists(cells), cells, 10e-15)
    parts = performance.charges(cells)
    deck = performance.session(CORNER, cells, parts)
    stop = stop_time(deck)
    whole = sorted(cell for cell, part in parts.items() if part == "whole")
    assert whole == ["zh33_schmitt_inv_1", "zh33_schmitt_nand2_1"], "cells over the whole swing: %s" % whole
    for cell, pin in performance.probes(cells):
        name = performance.tag(cell, pin)
        times, volts = pwl(circuit, f"va_{name}")
        top = max(volts)
        rise = max(t for t, v in zip(times, volts) if v == 0 and t < times[volts.index(top)])
        fall = max(t for t, v in zip(times, volts) if v == top)
        edges = {"rise": (rise, times[volts.index(top)]), "fall": (fall, times[-1])}
        windows = {}
        for measure, source in (("supply", "vp"), ("input_rise", "va"), ("input_fall", "va")):
            found = re.search(rf"^meas tran {name}_{measure} integ i\({source}_{name}\) from=(\S+) to=(\S+)$", deck, re.M)
            assert found, "no %s measure of %s %s" % (measure, cell, pin)
            windows[measure] = float(found[1]), float(found[2])
        start, end = windows["supply"]
        assert start < rise and end <= stop and end > edges["fall"][1] and abs(end - fall - (fall - rise)) < 1e-12, (
            "%s %s: the energy window runs from %g s to %g s, not from before %g s to %g s" % (
                cell, pin, start, end, rise, fall + fall - rise))
        for edge, (begin, done) in edges.items():
            start, end = windows[f"input_{edge}"]
            wanted = begin + (fall - rise) if parts[cell] == "whole" else (begin + done) / 2
            assert start < begin and (edge == "rise" or start > rise) and abs(end - wanted) < 1e-12 and end <= stop, (
                "%s %s: the %s edge's input charge window runs from %g s to %g s, not from before %g s to %g s" % (
                    cell, pin, edge, start, end, begin, wanted))


def performance_load():
    # a load capacitor on each output at 10 fF, and none at 0
    cells = ["zh33_inv_1", "zh33_nand2_1"]
    for load, expected in ((10e-15, ["cload_inv_1_a out_inv_1_a 0 1e-14", "cload_nand2_1_a out_nand2_1_a 0 1e-14",
                                      "cload_nand2_1_b out_nand2_1_b 0 1e-14"]), (0, [])):
        circuit = performance.circuit(CORNER, MODELS, netlists(cells), cells, load)
        found = [line for line in circuit.split("\n") if line.lower().startswith("c")]
        assert found == expected, "at %g F: %s" % (load, found)


# glitch hold study

def hold_variants(holds):
    variants = []
    for cell, prefix, hold in glitch_hold.HELD:
        if hold in holds:
            path, ports = spice.netlist(Path("cells"), cell)
            variants.append((prefix, cell, path, ports, hold))
    return variants


def hold_sources():
    # every glitch node that an instance reads has its source, and the low glitch's sources are there when a
    # variant holds Y low against it (a high hold), as in the twin's sizing study, and only then
    for holds in (("low",), ("high",), ("low", "high")):
        deck = glitch_hold.circuit(CORNER, MODELS, hold_variants(holds), glitch_hold.WIDTHS)
        driven = set(re.findall(r"^vglitch\S* (\S+) 0 pwl", deck, re.M))
        read = {node for line in deck.split("\n") if line.startswith("x") for node in line.split()[1:-1]
                if node.startswith("glitch")}
        low = {node for node in driven if node.startswith("glitch_low_")}
        assert read and read <= driven, "variants of %s holds: sources of %s, instances reading %s" % (
            " and ".join(holds), sorted(driven), sorted(read))
        assert bool(low) == ("high" in holds), "variants of %s holds: low glitch sources %s" % (" and ".join(holds), sorted(low))


def hold_run_length():
    # the run ends after the trailing edge of the longest glitch and every measure, and within 5 ns of that
    # edge, the widths in either order
    variants = hold_variants(("low", "high"))
    holds = [(prefix, hold) for _, prefix, hold in glitch_hold.HELD]
    for widths in (glitch_hold.WIDTHS, tuple(reversed(glitch_hold.WIDTHS))):
        circuit = glitch_hold.circuit(CORNER, MODELS, variants, widths)
        deck = glitch_hold.session(CORNER, holds, widths)
        stop = stop_time(deck)
        last = max(pwl(circuit, source)[0][-1] for source in re.findall(r"^(vglitch\S*) ", circuit, re.M))
        times = [float(value) for value in re.findall(r"\b(?:to|at)=(\S+)", deck)]
        assert times, "no measures"
        assert last <= stop <= last + 5e-9 and max(times) <= stop, (
            "widths %s: the run ends at %g s, the last glitch at %g s, the last measure at %g s" % (
                ",".join(width for width, _ in widths), stop, last, max(times)))


def hold_windows():
    # each measure runs from the glitch's leading edge to the start of its trailing edge, where Y is found, and
    # takes the lowest Y of a hold of Y high (a low hold) and the highest of a high hold
    variants = hold_variants(("low", "high"))
    holds = [(prefix, hold) for _, prefix, hold in glitch_hold.HELD]
    circuit = glitch_hold.circuit(CORNER, MODELS, variants, glitch_hold.WIDTHS)
    deck = glitch_hold.session(CORNER, holds, glitch_hold.WIDTHS)
    for prefix, hold in holds:
        for width, _ in glitch_hold.WIDTHS:
            times, _ = pwl(circuit, f"vglitch_{width}")
            leading, trailing = times[1], times[3]
            for pin, _ in glitch_hold.INPUTS:
                figure = f"{prefix}{pin}_{width}"
                extreme = {"low": "min", "high": "max"}[hold]
                window = re.search(rf"^meas tran {figure}_{hold} {extreme} v\(y_{figure}\) from=(\S+) to=(\S+)$", deck, re.M)
                found = re.search(rf"^meas tran {figure}_end find v\(y_{figure}\) at=(\S+)$", deck, re.M)
                assert window and found, "no measures of %s" % figure
                start, end, at = float(window[1]), float(window[2]), float(found[1])
                assert abs(start - leading) < 1e-12 and abs(end - trailing) < 1e-12 and abs(at - trailing) < 1e-12, (
                    "%s: window %g to %g s and Y at %g s, where the glitch's edges start at %g and %g s" % (
                        figure, start, end, at, leading, trailing))



# holding current

def holding_cases():
    # every vector at the rails that gives each state, only the legal ones of the reinforced cells
    counts = {}
    for case in holding.cases(list(holding.CELLS)):
        counts[(case.cell, case.state)] = counts.get((case.cell, case.state), 0) + 1
    expected = {("zh33_inv_1", "high"): 1, ("zh33_inv_1", "low"): 1, ("zh33_nand2_1", "high"): 3, ("zh33_nand2_1", "low"): 1,
                ("zh33_nor2_1", "high"): 1, ("zh33_nor2_1", "low"): 3, ("zh33_buf_2", "high"): 1, ("zh33_buf_2", "low"): 1,
                ("zh33_rnand2_c0y1_1", "high"): 6, ("zh33_rnand2_c0y1_1", "low"): 1, ("zh33_rnand2_c0y1_1", "guard"): 1,
                ("zh33_rnand2_c1y0_1", "high"): 3, ("zh33_rnand2_c1y0_1", "low"): 2, ("zh33_rnand2_c1y0_1", "guard"): 1}
    for key, count in expected.items():
        assert counts.get(key) == count, "%s %s: %s vectors, not %d" % (*key, counts.get(key), count)
    guards = {case.cell: (case.vector, case.rail) for case in holding.cases(list(holding.CELLS)) if case.state == "guard"}
    assert guards["zh33_rnand2_c0y1_1"] == ({"A": 1, "B": 1, "CTRL": 0}, "high"), guards
    assert guards["zh33_rnand2_c1y0_1"] == ({"A": 0, "B": 0, "CTRL": 1}, "low"), guards


def holding_sweep():
    # the swept node runs from 0 to one step past VPWR/2 in 1 mV, and each output follows it from its own rail
    chosen = holding.cases(list(holding.CELLS))
    deck = holding.session(CORNER, chosen)
    found = re.search(r"^dc vsweep (\S+) (\S+) (\S+)$", deck, re.M)
    assert found, "no dc line"
    start, stop, step = (float(word) for word in found.groups())
    assert start == 0 and abs(step - 0.001) < 1e-12 and abs(stop - (CORNER["vdd"] / 2 + step)) < 1e-9, found[0]
    circuit = holding.circuit(CORNER, MODELS, netlists(holding.CELLS), chosen)
    for case in chosen:
        follow = "vpwr sweep" if case.rail == "high" else "sweep 0"
        assert re.search(rf"^e{case.tag} drive_{case.tag} 0 {follow} 1$", circuit, re.M), "%s does not follow from its rail" % case.tag
        sign = "-" if case.rail == "high" else ""
        assert f"let {case.tag}_current = vecmax({sign}i(vsense_{case.tag}))" in deck, "%s: current of the wrong sign" % case.tag


def holding_lone():
    # the inverter's own device sizes, at |Vgs| = VPWR and |Vds| = VPWR/2 with the bulk on the source
    path = netlists(["zh33_inv_1"])["zh33_inv_1"][0]
    sizes = {state: holding.device_size(path, state) for state in holding.LONE}
    assert sizes == {"high": (1.5, 0.5), "low": (0.75, 0.5)}, sizes
    deck = holding.lone_circuit(CORNER, MODELS, sizes)
    assert "vpfet drain_pfet 0 1.65\nxpfet drain_pfet 0 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5" in deck, deck
    assert "vnfet drain_nfet 0 1.65\nxnfet drain_nfet vpwr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5" in deck, deck


if __name__ == "__main__":
    try:
        globals()[sys.argv[1]]()
    except (AssertionError, spice.BenchError) as error:
        print("%s: %s" % (sys.argv[1], error))
        sys.exit(1)
