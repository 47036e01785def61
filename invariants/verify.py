import z3

from . import ToolError
from .analysis import Prover, order
from .choose import CELLS, VALUES


def reinforced(design):
    """gate -> (CTRL net, implicant value, held output value) for every reinforced instance"""
    kinds = {cell: kind for kind, cell in CELLS.items()}
    out = {}
    for gate in design.gates:
        kind = kinds.get(gate.cell.name)
        if kind is None:
            continue
        if "CTRL" not in gate.inputs:
            raise ToolError("%s is a %s with no CTRL pin" % (gate.name, gate.cell.name))
        u, v = VALUES[kind]
        out[gate] = (gate.inputs["CTRL"], u, v)
    return out


def verify(original, rewritten, rlimit):
    """the proofs of the rewritten netlist; raises ToolError on the first that fails"""
    order(rewritten)
    held = reinforced(rewritten)
    prover = Prover(rewritten, rlimit)
    legal = []
    for gate, (ctrl, u, v) in sorted(held.items(), key=lambda item: item[0].name):
        # CTRL at its implicant value while the stack would drive Y to the other value
        both = z3.And(prover.terms[gate.inputs["A"]], prover.terms[gate.inputs["B"]])
        wanted = z3.Not(both) if v == 1 else both
        result = prover.check(prover.literal(ctrl, u), z3.Not(wanted))
        if result != "unsat":
            raise ToolError("%s breaks its legal condition for inputs %s" % (gate.name, vector_text(result)))
        legal.append(gate.name)
    if sorted(original.inputs) != sorted(rewritten.inputs) or original.outputs != rewritten.outputs:
        raise ToolError("the rewritten netlist has other ports than the original")
    before = Prover(original, rlimit)
    after = Prover(rewritten, rlimit, forced=held)
    miter = z3.Solver()
    miter.set("rlimit", rlimit)
    miter.add(z3.Or([before.terms[net] != after.terms[net] for net in original.outputs]))
    answer = miter.check()
    if answer == z3.sat:
        model = miter.model()
        raise ToolError("the rewritten netlist differs from the original, for inputs %s" % vector_text(
            {net: int(z3.is_true(model.eval(before.terms[net], model_completion=True))) for net in original.inputs}))
    if answer != z3.unsat:
        raise ToolError("z3 gave %s (%s) on the equivalence, which is never counted as proved"
                        % (answer, miter.reason_unknown()))
    return legal


def vector_text(vector):
    return " ".join("%s=%d" % item for item in sorted(vector.items()))
