#!/usr/bin/env python3
import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

import spice

sys.path.insert(0, str(spice.ROOT))
from invariants import ToolError
from invariants.liberty import read_liberty
from invariants.logic import evaluate
from invariants.netlist import read_netlist

CORNER = "tt_025C_3v30"

# the invariant tool's OpenSTA setting: inputs at 0 ns with 1 ns transitions, 0.015 pF on every output.
# OpenSTA takes the transition between the Liberty's slew thresholds of 20 % and 80 %, so the linear
# ramp runs from rail to rail in 1 ns / 0.6, and its 50 % point is the launch
TRANSITION = 1e-9
SLEW = (0.2, 0.8)
LOAD = 15e-15
LAUNCH = 1.5e-9
SETTLED = 0.5e-9
STOP = LAUNCH + 2.5e-9
STEP = 5e-12

# OpenSTA's latest enabling edge of CTRL and earliest edge at A or B that it releases, as paths from a
# primary input. each vector steps that input alone and holds the others where every net of the path
# switches. a copy of the block is simulated for each distinct vector
Launch = namedtuple("Launch", "pin before after path")
GATES = {
    # no vector makes both: the earliest rise of core/_14_ needs core/_08_ already high at core/_49_
    "core/_64_": {
        "ctrl": Launch("CTRL", {"A": 0, "B": 4}, {"A": 0, "B": 0},
                       (("B[2]", "fall"), ("b_n[2]", "rise"), ("core/_06_", "fall"), ("core/_08_", "rise"))),
        "data": Launch("A", {"A": 0, "B": 8}, {"A": 8, "B": 8},
                       (("A[3]", "rise"), ("a_n[3]", "fall"), ("core/_12_", "rise"), ("core/_13_", "fall"),
                        ("core/_14_", "rise"))),
    },
    # a c1y0 gate, enabled by a falling CTRL. in OpenSTA its rising edges give a lead of 0.026 ns against 0.292 ns
    "core/_66_": {
        "ctrl": Launch("CTRL", {"A": 0, "B": 0}, {"A": 1, "B": 0}, (("A[0]", "rise"), ("a_n[0]", "fall"))),
        "data": Launch("A", {"A": 0, "B": 0}, {"A": 1, "B": 0},
                       (("A[0]", "rise"), ("a_n[0]", "fall"), ("core/_03_", "rise"), ("core/_21_", "fall"))),
    },
}

# the enabling edge of CTRL, which is also the edge of the data that it releases, by reinforced cell
ENABLE = {"zh33_rnand2_c0y1_1": ("c0y1", "rise"), "zh33_rnand2_c1y0_1": ("c1y0", "fall")}

# the larger of 20 % of OpenSTA's lead and 30 ps
RELATIVE = 0.20
ABSOLUTE = 0.030


def node(copy, net):
    return f"{copy}_{re.sub(r'[^A-Za-z0-9]', '_', net).lower()}"


def tag(gate):
    return re.sub(r"[^A-Za-z0-9]+", "_", gate).strip("_").lower()


def copies():
    """{copy: (before, after)} of every distinct vector, and {(gate, role): copy}"""
    found, where = {}, {}
    for gate, launches in GATES.items():
        for role, launch in launches.items():
            key = (tuple(sorted(launch.before.items())), tuple(sorted(launch.after.items())))
            for copy, vectors in found.items():
                if vectors == key:
                    break
            else:
                copy = f"v{len(found) + 1}"
                found[copy] = key
            where[(gate, role)] = copy
    return {copy: (dict(before), dict(after)) for copy, (before, after) in found.items()}, where


def bits(word_values, inputs):
    """{input net: 0 or 1} from the words A and B"""
    values = {}
    for net in inputs:
        found = re.fullmatch(r"([A-Za-z]+)\[(\d+)\]", net)
        if not found or found[1] not in word_values:
            raise spice.BenchError(f"the block has the input {net}, which no vector sets")
        values[net] = (word_values[found[1]] >> int(found[2])) & 1
    return values


def settle(design, inputs):
    """{net: 0 or 1} of every net for one input vector; reinforced gates are taken at their logic function"""
    values = dict(inputs) | {label: value for label, value in design.constants.items()}
    pending = list(design.gates)
    while pending:
        waiting = []
        for gate in pending:
            if all(net in values for net in gate.inputs.values()):
                values[gate.output] = evaluate(gate.tree, {pin: values[net] for pin, net in gate.inputs.items()}, 1)
            else:
                waiting.append(gate)
        if len(waiting) == len(pending):
            raise spice.BenchError(f"{waiting[0].name} cannot be evaluated: a loop or an undriven input")
        pending = waiting
    return values


def check_paths(design):
    """{gate: cell}. Each path must run through the gates of the block to the gate's pin, and each vector
    must switch every net of its path the stated way, in logic."""
    gates = {gate.name: gate for gate in design.gates}
    cells = {}
    for name, launches in GATES.items():
        if name not in gates or gates[name].cell.name not in ENABLE:
            raise spice.BenchError(f"{design.path} has no reinforced gate {name}")
        gate = gates[name]
        kind, edge = ENABLE[gate.cell.name]
        for role, launch in launches.items():
            where = f"{name} {role} path"
            nets = [net for net, _ in launch.path]
            if nets[0] not in design.inputs:
                raise spice.BenchError(f"the {where} starts at {nets[0]}, which is no input of {design.top}")
            for source, target in zip(nets, nets[1:]):
                driver = design.driver.get(target)
                if driver is None or source not in driver.inputs.values():
                    raise spice.BenchError(f"the {where} has no gate from {source} to {target}")
            if (launch.pin == "CTRL") != (role == "ctrl") or launch.pin not in gate.inputs:
                raise spice.BenchError(f"the {where} ends at {launch.pin}, not at {'CTRL' if role == 'ctrl' else 'A or B'}")
            if gate.inputs.get(launch.pin) != nets[-1]:
                raise spice.BenchError(f"{name} {launch.pin} is on {gate.inputs.get(launch.pin)}, not on {nets[-1]}")
            if launch.path[-1][1] != edge:
                raise spice.BenchError(f"the {where} ends in a {launch.path[-1][1]}, and {kind} needs a {edge}")
            before = settle(design, bits(launch.before, design.inputs))
            after = settle(design, bits(launch.after, design.inputs))
            stepped = [net for net in design.inputs if before[net] != after[net]]
            if stepped != nets[:1]:
                raise spice.BenchError(f"the {where} vector steps {', '.join(stepped) or 'no input'}, not {nets[0]} alone")
            for net, way in launch.path:
                if (before[net], after[net]) != ((0, 1) if way == "rise" else (1, 0)):
                    raise spice.BenchError(f"the {where} vector takes {net} from {before[net]} to {after[net]}, "
                                           f"not a {way}")
        cells[name] = gate.cell.name
    return cells


def timing_paths(design):
    """[(gate, role, pins)] of each path, its pins as OpenSTA's report_checks lists them with input pins:
    each a (pin, ^ or v)"""
    marks = {"rise": "^", "fall": "v"}
    found = []
    for name, launches in GATES.items():
        for role, launch in launches.items():
            (source, way), *rest = launch.path
            pins = [(source, marks[way])]
            for net, way in rest:
                driver = design.driver[net]
                pin = [pin for pin in driver.cell.inputs if driver.inputs[pin] == source][0]
                (output, _), = driver.cell.outputs.items()
                pins += [(f"{driver.name}/{pin}", pins[-1][1]), (f"{driver.name}/{output}", marks[way])]
                source = net
            pins.append((f"{name}/{launch.pin}", pins[-1][1]))
            found.append((name, role, pins))
    return found


def circuit(corner, models, design, netlists):
    vdd = corner["vdd"]
    ramp = TRANSITION / (SLEW[1] - SLEW[0])
    lines = [f"* enable leads of {', '.join(GATES)} at {corner['name']}",
             f".lib {models} {corner['process']}",
             *(f".include {path}" for path in sorted({path for path, _ in netlists.values()})),
             f".temp {corner['temp']}",
             ".option seed=1 method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
             f"vpwr vpwr 0 {vdd}"]
    rails = {1: "vpwr", 0: "0"}
    for copy, (before_words, after_words) in copies()[0].items():
        before = bits(before_words, design.inputs)
        after = bits(after_words, design.inputs)
        names = {}
        for net in [*design.inputs, *design.driver]:
            name = node(copy, net)
            if names.setdefault(name, net) != net:
                raise spice.BenchError(f"the nets {names[name]} and {net} would share the node {name}")
        lines += ["", f"* block stepped from A = {before_words['A']}, B = {before_words['B']} "
                      f"to A = {after_words['A']}, B = {after_words['B']}"]
        for net in design.inputs:
            low, high = before[net] * vdd, after[net] * vdd
            if low == high:
                lines.append(f"v{node(copy, net)} {node(copy, net)} 0 {low:g}")
            else:
                lines.append(f"v{node(copy, net)} {node(copy, net)} 0 pwl(0 {low:g} {LAUNCH - ramp / 2:.6g} {low:g} "
                             f"{LAUNCH + ramp / 2:.6g} {high:g})")

        def place(net):
            if net in design.constants:
                return rails[design.constants[net]]
            driver = design.driver.get(net)
            if driver is not None and driver.tree[0] == "const":
                return rails[driver.tree[1]]
            return node(copy, net)

        for gate in design.gates:
            # a tie cell's net is held at its level directly
            if gate.tree[0] == "const":
                continue
            path, ports = netlists[gate.cell.name]
            (output, _), = gate.cell.outputs.items()
            nodes = {pin.upper(): place(net) for pin, net in gate.inputs.items()}
            nodes |= {output.upper(): place(gate.output), "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
            lines.append(spice.instance(node(copy, gate.name), gate.cell.name, ports, nodes, path))
        for net in design.outputs:
            lines.append(f"c{node(copy, net)} {place(net)} 0 {LOAD:g}")
    return "\n".join(lines + ["", ".end"]) + "\n"


def measures():
    """[(measure, gate, role, copy, net, way)] of every net on every path"""
    where = copies()[1]
    return [(f"{tag(gate)}_{role}_{index}", gate, role, where[(gate, role)], net, way)
            for gate, launches in GATES.items() for role, launch in launches.items()
            for index, (net, way) in enumerate(launch.path)]


def session(corner):
    """ngspice's own measure lines: each net's first crossing of half VPWR its stated way, its level before the
    launch and at the end, and its time between the slew thresholds"""
    mid = corner["vdd"] / 2
    lines = [f"* enable leads of {', '.join(GATES)}, one session", ".control", f"source {corner['name']}.cir",
             f"tran 1p {STOP:g} 0 {STEP:g}"]
    for name, _, _, copy, net, way in measures():
        first, second = (SLEW if way == "rise" else SLEW[::-1])
        lines += [f"meas tran {name}_cross when v({node(copy, net)})={mid:g} {way}=1",
                  f"meas tran {name}_start find v({node(copy, net)}) at={SETTLED:g}",
                  f"meas tran {name}_end find v({node(copy, net)}) at={STOP:g}",
                  f"meas tran {name}_slew trig v({node(copy, net)}) val={first * corner['vdd']:g} {way}=1 "
                  f"targ v({node(copy, net)}) val={second * corner['vdd']:g} {way}=1"]
        lines += [f"echo \"lead: {name}_{kind} = $&{name}_{kind}\"" for kind in ("cross", "start", "end", "slew")]
    lines += ["destroy all", "remcirc", f"echo study: done {corner['name']}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def run(work, corner):
    log = work / "ngspice.log"
    code = spice.ngspice(work, "study.sp", log)
    if code != 0:
        raise spice.BenchError(f"ngspice exited with {code}, see {log}")
    if f"study: done {corner}" not in log.read_text(errors="replace"):
        raise spice.BenchError(f"{log}: the session did not finish {corner}")
    return log


def read_log(log):
    """{measure: value} of every wanted measure, each given once as a number."""
    wanted = [f"{name}_{kind}" for name, *_ in measures() for kind in ("cross", "start", "end", "slew")]
    return spice.read_figures(log, "lead", wanted)


def slews(found):
    """{gate: {role: [time in ns between the slew thresholds of each net]}}"""
    result = {}
    for name, gate, role, *_ in measures():
        result.setdefault(gate, {}).setdefault(role, []).append(found[f"{name}_slew"] * 1e9)
    return result


def arrivals(found, vdd):
    """{gate: {role: [(net, way, arrival in ns)]}}, each net's crossing after its launching input's, every
    net having swung from within 10 % of one rail to within 10 % of the other"""
    result = {}
    for name, gate, role, _, net, way in measures():
        if name.endswith("_0") and abs(found[f"{name}_slew"] / TRANSITION - 1) > 0.01:
            raise spice.BenchError(f"{gate} {role} path: {net} takes {found[f'{name}_slew'] * 1e9:.4f} ns from "
                                   f"{SLEW[0]:.0%} to {SLEW[1]:.0%}, not {TRANSITION * 1e9:g} ns")
        start, end = found[f"{name}_start"], found[f"{name}_end"]
        low, high = (start, end) if way == "rise" else (end, start)
        if not (low < 0.1 * vdd and high > 0.9 * vdd):
            raise spice.BenchError(f"{gate} {role} path: {net} goes from {start:.3f} V to {end:.3f} V, not a full {way}")
        steps = result.setdefault(gate, {}).setdefault(role, [])
        arrival = (found[f"{name}_cross"] - found[f"{tag(gate)}_{role}_0_cross"]) * 1e9
        if steps and arrival <= 0:
            raise spice.BenchError(f"{gate} {role} path: {net} crosses half VPWR {-arrival:.4f} ns before the launch")
        steps.append((net, way, arrival))
    return result


def reported_lead(path, gate, ctrl, corner):
    """OpenSTA's enable lead in ns of the gate at the corner, from the chosen gates of the invariant report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise spice.BenchError(f"{path} cannot be read: {error.strerror}") from None
    lines = text.split("\n")
    corners = [line for line in lines if line.startswith("liberty: ")]
    if len(corners) != 1:
        raise spice.BenchError(f"{path} has no single liberty line")
    named = [item.split()[0] for item in corners[0].removeprefix("liberty: ").split(", ")]
    if corner not in named:
        raise spice.BenchError(f"{path} gives no leads at {corner}, only at {', '.join(named)}")
    setting = f"timing: OpenSTA, inputs at 0 ns with {TRANSITION * 1e9:g} ns transitions, outputs loaded with {LOAD * 1e12:g} pF"
    if setting not in lines:
        raise spice.BenchError(f"{path} has no line '{setting}', which the bench simulates")
    heads = [number for number, line in enumerate(lines) if re.fullmatch(r"chosen gates \(\d+\)", line)]
    if len(heads) != 1:
        raise spice.BenchError(f"{path} has no single list of chosen gates")
    if heads[0] + 1 >= len(lines) or lines[heads[0] + 1].split()[:2] != ["gate", "cell"]:
        raise spice.BenchError(f"{path}: the chosen gates have no column heads")
    rows = []
    for line in lines[heads[0] + 2:]:
        if not re.match(r"  \S+ +c[01]y[01] ", line):
            break
        rows.append(line)
    found = [line for line in rows if line.split()[0] == gate]
    if len(found) != 1:
        raise spice.BenchError(f"{path} lists {gate} {len(found)} times among the chosen gates")
    words = found[0].split()
    # gate, kind, implication (5 words), score, "z3 unsat", then an enable and a disable lead at each corner
    pattern = [gate, r"c[01]y[01]", r"\S+", "=", "[01]", "=>", r"\S+", "=", "[01]", r"\d+/\d+", "z3", "unsat"]
    if len(words) != len(pattern) + 2 * len(named) or not all(re.fullmatch(p, w) for p, w in zip(pattern, words)):
        raise spice.BenchError(f"{path}: cannot read '{found[0].strip()}'")
    if words[2] != ctrl:
        raise spice.BenchError(f"{path} puts CTRL of {gate} on {words[2]}, the bench on {ctrl}")
    text = words[len(pattern) + named.index(corner)]
    if not spice.NUMBER.fullmatch(text):
        raise spice.BenchError(f"{path}: the enable lead '{text}' of {gate} is not a number")
    return float(text), words[1]


def compare(gate, simulated, reported):
    """(line, agrees) with the larger of the relative and the absolute limit"""
    limit = max(RELATIVE * abs(reported), ABSOLUTE)
    off = simulated - reported
    far = abs(off) > limit
    line = (f"{gate} enable lead at {CORNER}: ngspice {simulated:.4f} ns, OpenSTA {reported:.3f} ns, {off:+.4f} ns "
            f"(limit {limit:.4f} ns){', too far' if far else ''}")
    return line, not far


def main(argv):
    parser = argparse.ArgumentParser(prog="lead.py", description=f"enable leads of {', '.join(GATES)} at {CORNER} in "
                                                                 f"ngspice, on the extracted cells")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice (default build/extracted)")
    parser.add_argument("--block", default="block/netlist/comparator_reinforced.v", help="reinforced netlist")
    parser.add_argument("--liberty", default=f"lib/zh33__{CORNER}.lib", help="Liberty that gives the cell functions")
    parser.add_argument("--limits", default="signoff/zh33.limits.toml")
    parser.add_argument("--work", default="build/lead", help="run folder")
    parser.add_argument("--log", help="read the figures from this session log instead of running ngspice")
    parser.add_argument("--report", help="invariant report whose enable leads are compared")
    parser.add_argument("--paths", action="store_true", help="print each path as OpenSTA lists it, and stop")
    args = parser.parse_args(argv)
    work = Path(args.work)

    try:
        corners = {corner["name"]: corner for corner in spice.read_corners(args.limits)}
        if CORNER not in corners:
            raise spice.BenchError(f"{args.limits} has no corner {CORNER}")
        corner = corners[CORNER]
        reported = {}
        if args.report:
            reported = {gate: reported_lead(args.report, gate, launches["ctrl"].path[-1][0], CORNER)
                        for gate, launches in GATES.items()}
        if args.paths or not args.log:
            try:
                design = read_netlist(args.block, read_liberty(args.liberty))
            except ToolError as error:
                raise spice.BenchError(str(error)) from None
            for gate, cell in check_paths(design).items():
                if gate in reported and reported[gate][1] != ENABLE[cell][0]:
                    raise spice.BenchError(f"{args.report} gives {gate} as {reported[gate][1]}, {args.block} as {cell}")
        if args.paths:
            for gate, role, pins in timing_paths(design):
                print(f"{gate} {role}: " + " ".join(f"{pin} {mark}" for pin, mark in pins))
            return 0
        if args.log:
            log = Path(args.log)
        else:
            netlists = {cell: spice.netlist(Path(args.netlists), cell)
                        for cell in sorted({gate.cell.name for gate in design.gates if gate.tree[0] != "const"})}
            models = spice.models()
            work.mkdir(parents=True, exist_ok=True)
            (work / f"{CORNER}.cir").write_text(circuit(corner, models, design, netlists))
            (work / "study.sp").write_text(session(corner))
            log = run(work.resolve(), CORNER)
        timed = arrivals(read_log(log), corner["vdd"])
    except spice.BenchError as error:
        for line in str(error).split("\n"):
            print(f"lead: {line}", file=sys.stderr)
        return 1

    agree = True
    for gate, paths in timed.items():
        for role, steps in paths.items():
            print(f"lead: {gate} {role} path " + ", ".join(f"{net} {way} {arrival:.4f}" for net, way, arrival in steps)
                  + " ns")
        ctrl, data = paths["ctrl"][-1][2], paths["data"][-1][2]
        print(f"{tag(gate)}_ctrl_arrival_ns = {ctrl:.6f}")
        print(f"{tag(gate)}_data_arrival_ns = {data:.6f}")
        print(f"{tag(gate)}_enable_lead_ns = {data - ctrl:.6f}")
        if gate in reported:
            line, agrees = compare(gate, data - ctrl, reported[gate][0])
            print(line)
            agree = agree and agrees
    if not agree:
        print(f"lead: ngspice and {args.report} disagree on an enable lead", file=sys.stderr)
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
