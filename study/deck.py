"""The versions of the comparator at transistor level, driven by one set of noise sources in one deck."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
from invariants import ToolError  # noqa: E402
from invariants.liberty import read_liberty  # noqa: E402
from invariants.netlist import read_netlist  # noqa: E402
from lead import bits, node, settle  # noqa: E402

import noise  # noqa: E402

# (A, B) of each window in turn; every input toggles, and GT, EQ and LT are each reached
VECTORS = [(0, 0), (15, 15), (15, 0), (0, 15), (5, 10), (10, 5), (9, 9), (6, 6), (8, 7), (7, 8)]

OUTPUTS = ("GT", "EQ", "LT")
LOAD = 15e-15

# every input edge is a linear ramp from rail to rail that starts this long into its window, on any noise grid, so
# that neither of its corners lands on a noise sample
EDGE_START = 0.05e-9
EDGE = 1e-9

INPUT_CELLS = {"zh33_schmitt_inv_1", "zh33_inv_1"}
REINFORCED = {"zh33_rnand2_c0y1_1", "zh33_rnand2_c1y0_1"}
NAND2 = {"zh33_nand2_1", "zh33_schmitt_nand2_1"} | REINFORCED
INVERTERS = {"zh33_inv_1", "zh33_schmitt_inv_1"}

# noise in series with every data input (V), or a current into every internal net (uA)
PLACES = ("input", "node")
# an injected current reads its waveform from a reference node at this many amperes a volt
MICROAMP = 1e-6

COUNTS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five"}


def swap(gate, inverter, nand2):
    if gate.cell.name in INVERTERS:
        return inverter
    if gate.cell.name in NAND2:
        return nand2
    return gate.cell.name


def plain(gate, first):
    return swap(gate, "zh33_inv_1", "zh33_nand2_1")


def schmitt_inputs(gate, first):
    return "zh33_schmitt_inv_1" if first else plain(gate, first)


def reinforced_gates(gate, first):
    return gate.cell.name if gate.cell.name in REINFORCED else plain(gate, first)


def reinforced(gate, first):
    return gate.cell.name


def all_schmitt(gate, first):
    return swap(gate, "zh33_schmitt_inv_1", "zh33_schmitt_nand2_1")


# version: (node prefix, cell of each gate given whether it is an input inverter)
VERSIONS = {
    "all-plain": ("p", plain),
    "Schmitt inputs only": ("s", schmitt_inputs),
    "reinforced gates only": ("g", reinforced_gates),
    "reinforced": ("r", reinforced),
    "all-Schmitt": ("f", all_schmitt),
}
PREFIXES = [prefix for prefix, _ in VERSIONS.values()]


class DeckError(Exception):
    pass


def picked(prefixes):
    """{version: (prefix, pick)} of the given prefixes, in the study's order"""
    unknown = [prefix for prefix in prefixes if prefix not in PREFIXES]
    if unknown or not prefixes or len(set(prefixes)) != len(prefixes):
        raise DeckError(f"versions {','.join(prefixes)} are not distinct prefixes out of {', '.join(PREFIXES)}")
    return {version: item for version, item in VERSIONS.items() if item[0] in prefixes}


def read_design(netlist, liberty):
    try:
        design = read_netlist(netlist, read_liberty(liberty))
    except ToolError as error:
        raise DeckError(str(error)) from None
    missing = [net for net in OUTPUTS if net not in design.outputs]
    if missing:
        raise DeckError(f"{netlist} has no output {', '.join(missing)}")
    return design


def first_stage(design):
    """the names of the gates whose input is a primary input, each an inverter"""
    found = set()
    for gate in design.gates:
        if any(net in design.inputs for net in gate.inputs.values()):
            if gate.cell.name not in INPUT_CELLS:
                raise DeckError(f"{gate.name} ({gate.cell.name}) takes a primary input and is no inverter")
            found.add(gate.name)
    return found


def expected(vector):
    a, b = vector
    return {"GT": int(a > b), "EQ": int(a == b), "LT": int(a < b)}


def check_vectors(design, vectors):
    """Every vector must give the comparator's function in the netlist's own logic, and every input must toggle
    somewhere in the loop."""
    toggled = set()
    for index, vector in enumerate(vectors):
        values = settle(design, bits({"A": vector[0], "B": vector[1]}, design.inputs))
        got = {net: values[net] for net in OUTPUTS}
        if got != expected(vector):
            raise DeckError(f"A = {vector[0]}, B = {vector[1]} gives {got} in {design.path}")
        before = bits({"A": vectors[index - 1][0], "B": vectors[index - 1][1]}, design.inputs)
        toggled |= {net for net, value in bits({"A": vector[0], "B": vector[1]}, design.inputs).items()
                    if value != before[net]}
    idle = [net for net in design.inputs if net not in toggled]
    if idle:
        raise DeckError(f"the vector list never toggles {', '.join(idle)}")
    reached = {net for vector in vectors for net, value in expected(vector).items() if value}
    if reached != set(OUTPUTS):
        raise DeckError(f"the vector list never reaches {', '.join(sorted(set(OUTPUTS) - reached))}")


def cells_of(design, prefixes=PREFIXES):
    """{version: {gate: cell}}, tie cells left out"""
    first = first_stage(design)
    return {version: {gate.name: pick(gate, gate.name in first) for gate in design.gates if gate.tree[0] != "const"}
            for version, (_, pick) in picked(prefixes).items()}


def stimulus(net, design, vectors, start, windows, window, vdd):
    """the clean PWL of one input over the windows start ... start + windows - 1 of the loop"""
    def level(index):
        vector = vectors[index % len(vectors)]
        return bits({"A": vector[0], "B": vector[1]}, design.inputs)[net] * vdd

    points = [(0.0, level(start - 1))]
    for offset in range(windows):
        low, high = level(start + offset - 1), level(start + offset)
        if low != high:
            t0 = offset * window + EDGE_START
            points += [(t0, low), (t0 + EDGE, high)]
    return " ".join(f"{t:.5e} {v:g}" for t, v in points)


def internal_nets(design):
    """every net that a gate drives and another gate reads, primary inputs and outputs and tied nets left out"""
    read = {net for gate in design.gates for net in gate.inputs.values()}
    return [gate.output for gate in design.gates if gate.tree[0] != "const" and gate.output in read
            and gate.output not in design.outputs and gate.output not in design.inputs]


def circuit(corner, design, netlists, vectors, start, windows, window, noisy, prefixes=PREFIXES, bypass=False,
            injected=None):
    """The circuit of one batch. noisy names the PWL file of each input's noise source, or is empty for clean
    inputs, and injected the PWL file of each internal net's current, in uA a volt of its reference node, which
    every version takes into its own copy of that net. With bypass, ngspice skips the evaluation of a device
    whose terminal voltages have not moved."""
    vdd = corner["vdd"]
    versions = picked(prefixes)
    title = (f"{COUNTS[len(versions)]} versions" if len(versions) > 1 else next(iter(versions)))
    lines = [f"* upset study, {title} of {design.top} at {corner['name']}, windows {start} to {start + windows - 1}",
             f".lib {spice.models()} {corner['process']}",
             *(f".include {path}" for path in sorted({path for path, _ in netlists.values()})),
             f".temp {corner['temp']}",
             # the default Sparse solver: with klu one noisy trial batch stopped at 306.4 ns on a timestep too
             # small at the reinforced version's supply, where Sparse ran through, and trap stopped it at 4 ns
             ".option method=gear" + " bypass=1" * bypass, ""]
    for net in design.inputs:
        clean = node("in", net)
        if noisy:
            lines.append(f"vs{clean} s{clean} 0 pwl({stimulus(net, design, vectors, start, windows, window, vdd)})")
            lines.append(f".include {noisy[net]}")
        else:
            lines.append(f"vs{clean} {clean} 0 pwl({stimulus(net, design, vectors, start, windows, window, vdd)})")

    for net in injected or {}:
        lines.append(f".include {injected[net]}")

    for version, cells in cells_of(design, prefixes).items():
        prefix = versions[version][0]
        supply = f"vdd_{prefix}"
        lines += ["", f"* {version}", f"v{supply} {supply} 0 {vdd}"]

        def place(net):
            if net in design.inputs:
                return node("in", net)
            if net in design.constants:
                return supply if design.constants[net] else "0"
            driver = design.driver.get(net)
            if driver is not None and driver.tree[0] == "const":
                return supply if driver.tree[1] else "0"
            return node(prefix, net)

        for gate in design.gates:
            if gate.tree[0] == "const":
                continue
            cell = cells[gate.name]
            path, ports = netlists[cell]
            (output, _), = gate.cell.outputs.items()
            pins = {pin: net for pin, net in gate.inputs.items() if cell in REINFORCED or pin != "CTRL"}
            nodes = {pin.upper(): place(net) for pin, net in pins.items()}
            nodes |= {output.upper(): place(gate.output), "VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}
            lines.append(spice.instance(node(prefix, gate.name), cell, ports, nodes, path))
        for net in OUTPUTS:
            lines.append(f"c{node(prefix, net)} {place(net)} 0 {LOAD:g}")
        for net in injected or {}:
            lines.append(f"g{node(prefix, net)} 0 {place(net)} {reference(net)} 0 {MICROAMP:g}")
    return "\n".join(lines + ["", ".end"]) + "\n"


def noise_name(net):
    return f"vn{node('in', net)}"


def reference(net):
    """the node whose voltage gives the current injected into an internal net"""
    return node("nn", net)


def watched(design, prefixes=PREFIXES, place="input"):
    """[(version, node, kind)] of every node the counter reads: the outputs of each version and the Y of each
    reinforced gate. Under node noise the nets of the block's reinforced gates are watched in every version."""
    cells = cells_of(design, prefixes)
    block = {gate.name: gate.cell.name for gate in design.gates}
    found = []
    for version, (prefix, _) in picked(prefixes).items():
        found += [(version, node(prefix, net), "output") for net in OUTPUTS]
        found += [(version, node(prefix, gate.output), "reinforced") for gate in design.gates
                  if gate.tree[0] != "const" and (cells[version][gate.name] in REINFORCED
                                                  or place == "node" and block[gate.name] in REINFORCED)]
    return found


def session(name, design, stop, points, step, prefixes=PREFIXES, inputs=False, place="input"):
    """The control block: a transient to stop on the noise grid step that may take at most points time points,
    every watched node written out with each supply's current (and with inputs, every input), each supply's
    charge, and the last time reached."""
    versions = picked(prefixes)
    nodes = " ".join(f"v({item})" for _, item, _ in watched(design, prefixes, place))
    nodes += "".join(f" i(vvdd_{prefix})" for prefix, _ in versions.values())
    if inputs:
        nodes += "".join(f" v({node('in', net)})" for net in design.inputs)
    lines = [f"* upset study batch {name}", ".control", "set wr_singlescale", "set wr_vecnames",
             f"source {name}.cir", f"stop after {points}", f"tran {step:g} {stop:g}",
             "let points = length(time)", "let reached = time[length(time) - 1]",
             "echo \"upset: points = $&points\"", "echo \"upset: reached = $&reached\""]
    lines.append(f"wrdata {name}.txt {nodes}")
    for prefix, _ in versions.values():
        lines += [f"meas tran charge_{prefix} integ i(vvdd_{prefix}) from=0 to={stop:g}",
                  f"echo \"upset: charge_{prefix} = $&charge_{prefix}\""]
    lines += [f"echo study: done {name}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
