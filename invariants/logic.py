import re

from . import ToolError

EXPRESSION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'()&|*+^])")


def parse_function(text, pins, where):
    """Liberty function text -> tree of ('pin', name), ('const', v), ('not', x), ('and'|'or'|'xor', x, y)"""
    items = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            raise ToolError("%s: cannot read function %r" % (where, text))
        items.append(match.group(1))
        position = match.end()
    # juxtaposition is AND in Liberty
    spaced = []
    for item in items:
        if spaced and (item[0].isalnum() or item in "(!") and (spaced[-1][0].isalnum() or spaced[-1] in ")'"):
            spaced.append("&")
        spaced.append(item)
    state = {"at": 0}

    def peek():
        return spaced[state["at"]] if state["at"] < len(spaced) else None

    def take():
        state["at"] += 1
        return spaced[state["at"] - 1]

    def binary(next_level, operators, name):
        def level():
            left = next_level()
            while peek() in operators:
                take()
                left = (name, left, next_level())
            return left
        return level

    def unary():
        item = peek()
        if item is None:
            raise ToolError("%s: function %r ends early" % (where, text))
        take()
        if item == "!":
            node = ("not", unary())
        elif item == "(":
            node = either()
            if peek() != ")":
                raise ToolError("%s: unbalanced parentheses in %r" % (where, text))
            take()
        elif item in ("0", "1"):
            node = ("const", int(item))
        elif item in pins:
            node = ("pin", item)
        else:
            raise ToolError("%s: function %r names %s, which is not an input" % (where, text, item))
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    conjunction = binary(unary, ("&", "*"), "and")
    exclusive = binary(conjunction, ("^",), "xor")
    either = binary(exclusive, ("|", "+"), "or")
    tree = either()
    if peek() is not None:
        raise ToolError("%s: cannot read function %r" % (where, text))
    return tree


def evaluate(tree, values, ones):
    """bit-parallel evaluation: values maps pin -> int mask, ones is the all-ones mask"""
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return ones if tree[1] else 0
    if kind == "not":
        return ones & ~evaluate(tree[1], values, ones)
    left = evaluate(tree[1], values, ones)
    right = evaluate(tree[2], values, ones)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def to_z3(tree, values, z3):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return z3.BoolVal(bool(tree[1]))
    if kind == "not":
        return z3.Not(to_z3(tree[1], values, z3))
    left = to_z3(tree[1], values, z3)
    right = to_z3(tree[2], values, z3)
    if kind == "and":
        return z3.And(left, right)
    if kind == "or":
        return z3.Or(left, right)
    return z3.Xor(left, right)


def is_nand2(tree, pins):
    """true when the tree is the NAND of two distinct inputs, in either order"""
    if len(pins) != 2:
        return False
    values = {pins[0]: 0b1010, pins[1]: 0b1100}
    return evaluate(tree, values, 0b1111) == 0b0111
