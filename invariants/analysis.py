import random

import z3

from . import ToolError
from .logic import evaluate, to_z3


def order(design):
    """gates in an order where every gate follows its drivers, CTRL pins included"""
    placed = []
    state = {}
    for start in design.gates:
        if start in state:
            continue
        stack = [(start, False)]
        while stack:
            gate, done = stack.pop()
            if done:
                state[gate] = "placed"
                placed.append(gate)
                continue
            if state.get(gate) == "placed":
                continue
            state[gate] = "open"
            stack.append((gate, True))
            for net in gate.inputs.values():
                driver = design.driver.get(net)
                if driver is None:
                    continue
                if state.get(driver) == "open":
                    raise ToolError("combinational loop through %s and %s" % (net, gate.name))
                if driver not in state:
                    stack.append((driver, False))
    return placed


class Vectors:
    def __init__(self, design, count=None, seed=1):
        """every input vector where count is None, else count vectors drawn with a fixed seed"""
        inputs = design.inputs
        if count is None:
            if len(inputs) > 16:
                raise ToolError("%d inputs are too many for exhaustive simulation; give a vector count" % len(inputs))
            self.count = 1 << len(inputs)
            self.masks = {}
            for index, net in enumerate(inputs):
                block = (1 << (1 << index)) - 1
                period = block << (1 << index)
                mask = 0
                for start in range(0, self.count, 2 << index):
                    mask |= period << start
                self.masks[net] = mask
            self.exhaustive = True
        else:
            if count < 1:
                raise ToolError("the vector count must be at least 1")
            self.count = count
            generator = random.Random(seed)
            self.masks = {net: generator.getrandbits(count) for net in inputs}
            self.exhaustive = False
        self.ones = (1 << self.count) - 1

    def vector(self, index):
        return {net: (mask >> index) & 1 for net, mask in self.masks.items()}


def simulate(design, vectors, gates=None):
    values = dict(vectors.masks)
    for label, value in design.constants.items():
        values[label] = vectors.ones if value else 0
    for gate in gates or order(design):
        values[gate.output] = evaluate(gate.tree, {pin: values[net] for pin, net in gate.inputs.items()}, vectors.ones)
    return values


class Prover:
    """z3 over the primary inputs, with every gate output as an expression of its inputs"""

    def __init__(self, design, rlimit, forced=None):
        self.design = design
        self.solver = z3.Solver()
        self.solver.set("rlimit", rlimit)
        self.terms = {net: z3.Bool("in:" + net) for net in design.inputs}
        for label, value in design.constants.items():
            self.terms[label] = z3.BoolVal(bool(value))
        forced = forced or {}
        for gate in order(design):
            term = to_z3(gate.tree, {pin: self.terms[net] for pin, net in gate.inputs.items()}, z3)
            if gate in forced:
                # a reinforced gate with its pass device holding Y while CTRL is at the implicant value
                net, ctrl_value, held = forced[gate]
                active = self.terms[net] if ctrl_value else z3.Not(self.terms[net])
                term = z3.If(active, z3.BoolVal(bool(held)), term)
            self.terms[gate.output] = term

    def literal(self, net, value):
        return self.terms[net] if value else z3.Not(self.terms[net])

    def check(self, *literals):
        """'unsat', or the input vector that satisfies the literals"""
        result = self.solver.check(*literals)
        if result == z3.unsat:
            return "unsat"
        if result == z3.sat:
            model = self.solver.model()
            return {net: int(z3.is_true(model.eval(self.terms[net], model_completion=True)))
                    for net in self.design.inputs}
        raise ToolError("z3 gave %s (%s), which is never counted as proved" % (result, self.solver.reason_unknown()))

    def implication(self, a, u, b, v):
        """'proved', or a counterexample vector for a = u => b = v"""
        result = self.check(self.literal(a, u), self.literal(b, 1 - v))
        return "proved" if result == "unsat" else result
