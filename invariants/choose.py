import os

from . import ToolError
from .analysis import Prover, Vectors, order, simulate
from .logic import is_nand2
from .netlist import rewrite
from .timing import arrivals

# implication types by (implicant value, implicand value), with the cell that enforces each
TYPES = {
    (0, 1): "c0y1",
    (1, 0): "c1y0",
    (1, 1): "c1y1",
    (0, 0): "c0y0",
}
VALUES = {kind: values for values, kind in TYPES.items()}
CELLS = {
    "c0y1": "zh33_rnand2_c0y1_1",
    "c1y0": "zh33_rnand2_c1y0_1",
}
# enabling edge of CTRL, and the data edges that it must precede
EDGES = {
    "c0y1": {"enable": "rise", "disable": "fall"},
    "c1y0": {"enable": "fall", "disable": "rise"},
}
# transistors against the plain NAND2, whose four devices the reinforced cell replaces
PLAIN_DEVICES = 4
DEVICES = {"zh33_rnand2_c0y1_1": 7, "zh33_rnand2_c1y0_1": 7}


def lead_figures(at, kind):
    """(enable lead, disable lead) in ns from the arrivals at A, B and CTRL"""
    edges = EDGES[kind]
    data = [at[pin] for pin in ("A", "B") if pin in at]
    if not data or "CTRL" not in at:
        raise ToolError("no arrival at %s" % " and ".join(pin for pin in ("A", "B", "CTRL") if pin not in at))
    ctrl = at["CTRL"]
    enable = min(pin[edges["enable"]][0] for pin in data) - ctrl[edges["enable"]][1]
    disable = max(pin[edges["disable"]][1] for pin in data) - ctrl[edges["disable"]][0]
    return round(enable, 4), round(disable, 4)


class Candidate:
    def __init__(self, gate, net, kind, score):
        self.gate = gate
        self.net = net
        self.kind = kind
        self.score = score
        self.refusal = None
        self.timing = None
        self.counterexample = None

    @property
    def implication(self):
        u, v = VALUES[self.kind]
        return "%s = %d => %s = %d" % (self.net, u, self.gate.output, v)


class Result:
    def __init__(self):
        self.candidates = []
        self.refuted = []
        self.chosen = []
        self.refused = []
        self.unjudged = []
        self.plain = []
        self.held = {}
        self.overhead = 0


def popcount(mask):
    return bin(mask).count("1")


def switching(design):
    """nets with a path from a primary input; the rest are driven by tie cells alone and never switch"""
    reached = set(design.inputs)
    for gate in order(design):
        if any(net in reached for net in gate.inputs.values()):
            reached.add(gate.output)
    return reached


def held_constant(design, vectors, values, plain_cells, rlimit):
    """gate -> value for every plain NAND2 whose output z3 proves constant, such as one with a tied-off input"""
    held = {}
    prover = None
    for gate in design.gates:
        if gate.cell.name not in plain_cells or values[gate.output] not in (0, vectors.ones):
            continue
        value = 1 if values[gate.output] else 0
        prover = prover or Prover(design, rlimit)
        if prover.check(prover.literal(gate.output, 1 - value)) == "unsat":
            held[gate] = value
    return held


def discover(design, vectors, values, plain_cells, held=()):
    """candidate implications onto the output of every plain NAND2 that can switch, from simulation"""
    nets = list(design.inputs) + [gate.output for gate in order(design)]
    found = []
    for gate in design.gates:
        if gate.cell.name not in plain_cells or gate in held:
            continue
        if not is_nand2(gate.tree, gate.cell.inputs):
            raise ToolError("%s is given as a plain NAND2, but %s is not !(A & B)" % (gate.cell.name, gate.name))
        output = values[gate.output]
        for net in nets:
            if net == gate.output:
                continue
            for (u, v), kind in TYPES.items():
                implicant = values[net] if u else vectors.ones & ~values[net]
                against = vectors.ones & ~output if v else output
                if implicant and not implicant & against:
                    found.append(Candidate(gate, net, kind, popcount(implicant)))
    return found


def prove_all(design, found, rlimit):
    prover = Prover(design, rlimit)
    proved, refuted = [], []
    for candidate in found:
        u, v = VALUES[candidate.kind]
        result = prover.implication(candidate.net, u, candidate.gate.output, v)
        if result == "proved":
            proved.append(candidate)
        else:
            candidate.counterexample = result
            refuted.append(candidate)
    return proved, refuted


def fanout(design, net, ctrl_edges):
    """every net reached from net through gate inputs and CTRL pins"""
    readers = {}
    for gate in design.gates:
        for source in gate.inputs.values():
            readers.setdefault(source, []).append(gate.output)
    for gate, source in ctrl_edges.items():
        readers.setdefault(source, []).append(gate.output)
    seen = {net}
    stack = [net]
    while stack:
        for target in readers.get(stack.pop(), []):
            if target not in seen:
                seen.add(target)
                stack.append(target)
    return seen


def depths(design):
    """gates between each net and the nearest primary output"""
    depth = {net: 0 for net in design.outputs}
    changed = True
    while changed:
        changed = False
        for gate in design.gates:
            for source in gate.inputs.values():
                if gate.output in depth and depth.get(source, 1 << 30) > depth[gate.output] + 1:
                    depth[source] = depth[gate.output] + 1
                    changed = True
    return depth


class Chooser:
    def __init__(self, design, libraries, options):
        self.design = design
        self.libraries = libraries
        self.options = options
        self.accepted = {}  # gate -> candidate
        self.runs = 0
        self.switching = switching(design)

    def changes(self, extra=None):
        out = {}
        for gate, candidate in list(self.accepted.items()) + ([extra] if extra else []):
            out[gate] = (CELLS[candidate.kind], {"CTRL": candidate.net})
        return out

    def time(self, candidates, trial=None):
        """leads of each candidate at each corner, timed with every accepted rewrite and the trial one"""
        # a pin on a net that never switches has no arrival, and no edge to lead or follow
        timed = {}
        for candidate in candidates:
            nets = {"A": candidate.gate.inputs["A"], "B": candidate.gate.inputs["B"], "CTRL": candidate.net}
            timed[candidate] = [pin for pin, net in nets.items() if net in self.switching]
        pins = [candidate.gate.name + "/" + pin for candidate in candidates for pin in timed[candidate]]
        text = rewrite(self.design, self.changes((trial.gate, trial) if trial else None))
        self.runs += 1
        work = os.path.join(self.options.work, "sta")
        found = arrivals(text, self.design.top, self.libraries, pins, work, self.options.slew, self.options.load)
        leads = {}
        for candidate in candidates:
            base = candidate.gate.name + "/"
            try:
                leads[candidate] = {corner: lead_figures({pin: at[base + pin] for pin in timed[candidate]}, candidate.kind)
                                    for corner, at in found.items()}
            except ToolError as error:
                raise ToolError("%s: %s" % (candidate.gate.name, error))
        return leads

    def fits(self, leads):
        return all(enable >= self.options.margin - 1e-9 for enable, _ in leads.values())


def choose(design, libraries, options):
    cells = options.cells
    usable = {kind: cell for kind, cell in CELLS.items() if cell in cells}
    plain_cells = set(options.plain)
    for name in plain_cells:
        if name not in cells:
            raise ToolError("plain NAND2 cell %s is not in the Liberty" % name)
    result = Result()
    vectors = Vectors(design, options.vectors, options.seed)
    result.vectors = vectors
    gates = order(design)
    values = simulate(design, vectors, gates)
    result.held = held_constant(design, vectors, values, plain_cells, options.rlimit)
    found = discover(design, vectors, values, plain_cells, result.held)
    proved, refuted = prove_all(design, found, options.rlimit)
    if vectors.exhaustive and refuted:
        raise ToolError("z3 refuted %s, which every input vector upholds" % refuted[0].implication)
    result.candidates = proved
    result.refuted = refuted
    result.usable = usable

    by_gate = {}
    for candidate in proved:
        by_gate.setdefault(candidate.gate, []).append(candidate)
    for items in by_gate.values():
        items.sort(key=lambda c: (-c.score, c.kind, c.net))

    depth = depths(design)
    primary = set(design.inputs)

    def best(gate):
        scores = [c.score for c in by_gate.get(gate, []) if c.kind in usable]
        return max(scores) if scores else 0

    ranked = sorted(by_gate, key=lambda g: (depth.get(g.output, 1 << 30), -best(g), g.name))
    rewritable = [g for g in design.gates if g.cell.name in plain_cells and g not in result.held]
    ranked += sorted([g for g in rewritable if g not in by_gate], key=lambda g: g.name)

    chooser = Chooser(design, libraries, options)
    judged = set()
    follow = None
    while True:
        if follow is not None and follow not in judged:
            gate = follow
        else:
            remaining = [g for g in ranked if g not in judged]
            if not remaining:
                break
            gate = remaining[0]
        follow = None
        cheapest = min((DEVICES[cell] for cell in usable.values()), default=None)
        if cheapest is None or result.overhead + cheapest - PLAIN_DEVICES > options.overhead:
            result.unjudged = [g for g in ranked if g not in judged]
            break
        judged.add(gate)
        ctrl_edges = {g: c.net for g, c in chooser.accepted.items()}
        cone = fanout(design, gate.output, ctrl_edges)
        plain_cone = fanout(design, gate.output, {})
        picked = None
        for candidate in by_gate.get(gate, []):
            if candidate.kind not in usable:
                candidate.refusal = "type"
                continue
            if candidate.net in primary:
                candidate.refusal = "primary input"
                continue
            if gate.path not in design.local.get(candidate.net, {}):
                candidate.refusal = "outside the gate's module"
                continue
            if candidate.net in gate.inputs.values():
                candidate.refusal = "own input"
                continue
            if candidate.net in plain_cone:
                candidate.refusal = "fan-out"
                continue
            if candidate.net in cone:
                candidate.refusal = "loop"
                candidate.loop_through = sorted(
                    other.name for other, net in ctrl_edges.items()
                    if net in cone and candidate.net in fanout(design, other.output, ctrl_edges))
                result.refused.append(candidate)
                continue
            if result.overhead + DEVICES[usable[candidate.kind]] - PLAIN_DEVICES > options.overhead:
                candidate.refusal = "overhead"
                continue
            leads = chooser.time([candidate], trial=candidate)[candidate]
            candidate.timing = leads
            if not chooser.fits(leads):
                candidate.refusal = "timing"
                result.refused.append(candidate)
                continue
            picked = candidate
            break
        if picked is None:
            result.plain.append(gate)
            continue
        chooser.accepted[gate] = picked
        result.overhead += DEVICES[usable[picked.kind]] - PLAIN_DEVICES
        driver = design.driver.get(picked.net)
        if driver is not None and driver.cell.name in plain_cells:
            follow = driver

    # every accepted gate timed again in the final netlist; a gate that lost its margin goes back to plain
    while chooser.accepted:
        leads = chooser.time(list(chooser.accepted.values()))
        late = [c for c, figures in leads.items() if not chooser.fits(figures)]
        for candidate, figures in leads.items():
            candidate.timing = figures
        if not late:
            break
        for candidate in late:
            candidate.refusal = "timing in the final netlist"
            result.refused.append(candidate)
            del chooser.accepted[candidate.gate]
            result.overhead -= DEVICES[usable[candidate.kind]] - PLAIN_DEVICES
            result.plain.append(candidate.gate)

    result.chosen = sorted(chooser.accepted.values(), key=lambda c: c.gate.name)
    result.sta_runs = chooser.runs
    result.text = rewrite(design, chooser.changes())
    return result
