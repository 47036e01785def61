import re

from . import ToolError
from .logic import parse_function

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=\#])
""", re.S | re.X)


class Token:
    def __init__(self, kind, text, start, end, line):
        self.kind = kind
        self.text = text
        self.start = start
        self.end = end
        self.line = line


def lex(text, path):
    out = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ToolError("%s:%d: cannot read %r" % (path, line, text[position:position + 20]))
        kind = match.lastgroup
        value = match.group(0)
        if kind not in ("space", "comment"):
            if kind == "escaped":
                value = value[1:]
                kind = "name"
            out.append(Token(kind, value, match.start(), match.end(), line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return out


class Instance:
    def __init__(self, cell, name, line):
        self.cell = cell
        self.name = name
        self.line = line
        self.pins = {}  # pin -> list of bits, most significant first
        self.cell_span = None
        self.last_end = None


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.nets = {}  # name -> (kind, msb, lsb) with msb None for a scalar
        self.instances = []
        self.assigns = []


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.items = lex(text, path)
        self.at = 0

    def fail(self, message):
        line = self.items[min(self.at, len(self.items) - 1)].line if self.items else 0
        raise ToolError("%s:%d: %s" % (self.path, line, message))

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            self.fail("netlist ends early")
        if expected is not None and token.text != expected:
            self.fail("expected %r, found %r" % (expected, token.text))
        self.at += 1
        return token

    def name(self):
        token = self.take()
        if token.kind != "name":
            self.fail("expected a name, found %r" % token.text)
        return token.text

    def number(self):
        token = self.take()
        if token.kind != "number" or not token.text.isdigit():
            self.fail("expected a number, found %r" % token.text)
        return int(token.text)

    def modules(self):
        found = {}
        while self.peek() is not None:
            if self.take().text != "module":
                self.at -= 1
                self.fail("expected 'module'")
            module = self.module()
            if module.name in found:
                self.fail("module %s is defined twice" % module.name)
            found[module.name] = module
        if not found:
            raise ToolError("%s: no module" % self.path)
        return found

    def module(self):
        module = Module(self.name())
        if self.peek() is not None and self.peek().text == "(":
            self.take("(")
            while self.peek().text != ")":
                module.ports.append(self.name())
                if self.peek().text == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            token = self.peek()
            if token is None:
                self.fail("module %s has no endmodule" % module.name)
            if token.text == "endmodule":
                self.take()
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.assign(module)
            elif token.kind == "name":
                module.instances.append(self.instance(module))
            else:
                self.fail("cannot read %r" % token.text)
        for port in module.ports:
            if port not in module.nets or module.nets[port][0] == "wire":
                self.fail("port %s of %s has no direction" % (port, module.name))
        return module

    def declaration(self, module):
        kind = self.take().text
        if kind == "inout":
            self.fail("inout ports are not supported")
        if kind != "wire" and self.peek().text == "wire":
            self.take()
        msb = lsb = None
        if self.peek().text == "[":
            self.take("[")
            msb = self.number()
            self.take(":")
            lsb = self.number()
            self.take("]")
        while True:
            name = self.name()
            known = module.nets.get(name)
            if known is not None and known[0] != "wire" and kind == "wire":
                if known[1:] != (msb, lsb):
                    self.fail("%s is declared with two widths" % name)
            elif known is not None and not (known[0] == "wire" and kind != "wire"):
                self.fail("%s is declared twice" % name)
            else:
                module.nets[name] = (kind, msb, lsb)
            if self.peek().text == ",":
                self.take(",")
                continue
            self.take(";")
            break

    def bits(self, module):
        """an expression as a list of bits, most significant first"""
        token = self.peek()
        if token.text == "{":
            self.take("{")
            out = []
            while True:
                out += self.bits(module)
                if self.peek().text == ",":
                    self.take(",")
                    continue
                self.take("}")
                return out
        if token.kind == "number":
            self.take()
            match = re.fullmatch(r"(\d+)'([bBhHdD])([0-9a-fA-F_]+)", token.text)
            if not match:
                self.fail("constant %s must be sized and hold no x or z" % token.text)
            width = int(match.group(1))
            value = int(match.group(3).replace("_", ""), {"b": 2, "h": 16, "d": 10}[match.group(2).lower()])
            return [("const", (value >> index) & 1) for index in reversed(range(width))]
        name = self.name()
        if name not in module.nets:
            self.fail("%s is not declared in %s" % (name, module.name))
        _, msb, lsb = module.nets[name]
        if self.peek() is not None and self.peek().text == "[":
            self.take("[")
            high = self.number()
            low = high
            if self.peek().text == ":":
                self.take(":")
                low = self.number()
            self.take("]")
            if msb is None or not (min(msb, lsb) <= min(high, low) and max(high, low) <= max(msb, lsb)):
                self.fail("%s[%d] is outside its declaration" % (name, high))
            step = 1 if low >= high else -1
            return [(name, index) for index in range(high, low + step, step)]
        return declared_bits(name, msb, lsb)

    def assign(self, module):
        self.take("assign")
        while True:
            left = self.bits(module)
            self.take("=")
            right = self.bits(module)
            if len(left) != len(right):
                self.fail("assign of %d bits to %d bits" % (len(right), len(left)))
            module.assigns.append((left, right))
            if self.peek().text == ",":
                self.take(",")
                continue
            self.take(";")
            break

    def instance(self, module):
        cell_token = self.take()
        if self.peek().text == "#":
            self.fail("parameters on instance of %s are not supported" % cell_token.text)
        instance = Instance(cell_token.text, self.name(), cell_token.line)
        instance.cell_span = (cell_token.start, cell_token.end)
        self.take("(")
        while self.peek().text != ")":
            if self.peek().text != ".":
                self.fail("instance %s must connect its pins by name" % instance.name)
            self.take(".")
            pin = self.name()
            if pin in instance.pins:
                self.fail("pin %s of %s is connected twice" % (pin, instance.name))
            self.take("(")
            instance.pins[pin] = [] if self.peek().text == ")" else self.bits(module)
            instance.last_end = self.take(")").end
            if self.peek().text == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return instance


class Gate:
    def __init__(self, path, instance, module, cell, tree, inputs, output):
        self.path = path
        self.instance = instance
        self.module = module
        self.cell = cell
        self.tree = tree
        self.inputs = inputs  # pin -> net
        self.output = output

    @property
    def name(self):
        return self.path + self.instance.name


class Design:
    def __init__(self, path, text, modules, top):
        self.path = path
        self.text = text
        self.modules = modules
        self.top = top
        self.gates = []
        self.inputs = []
        self.outputs = []
        self.constants = {}
        self.local = {}  # net -> {instance path: local bit}
        self.driver = {}  # net -> gate


def declared_bits(name, msb, lsb):
    """the bits of a declared net, most significant first"""
    if msb is None:
        return [(name, None)]
    step = 1 if lsb >= msb else -1
    return [(name, index) for index in range(msb, lsb + step, step)]


def verilog_bit(bit):
    name, index = bit
    text = name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else "\\" + name + " "
    return text if index is None else "%s[%d]" % (text, index)


def read_netlist(path, cells, top=None):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ToolError("cannot read netlist %s: %s" % (path, error.strerror))
    modules = Parser(text, path).modules()
    if top is None:
        used = {instance.cell for module in modules.values() for instance in module.instances}
        tops = [name for name in modules if name not in used]
        if len(tops) != 1:
            raise ToolError("%s: cannot tell the top module among %s" % (path, ", ".join(sorted(tops))))
        top = tops[0]
    if top not in modules:
        raise ToolError("%s: no module %s" % (path, top))
    return flatten(Design(path, text, modules, top), cells)


def flatten(design, cells):
    parent = {}

    def find(key):
        while parent.setdefault(key, key) != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    def union(first, second):
        first, second = find(first), find(second)
        if first != second:
            parent[max(first, second)] = min(first, second)

    def key(path, bit):
        if bit[0] == "const":
            return ("const", bit[1])
        return (path, bit)

    placed = []
    instantiated = {}

    def walk(module, path):
        for net, (kind, msb, lsb) in module.nets.items():
            for bit in declared_bits(net, msb, lsb):
                find(key(path, bit))
        for left, right in module.assigns:
            for first, second in zip(left, right):
                union(key(path, first), key(path, second))
        for instance in module.instances:
            if instance.cell in design.modules:
                child = design.modules[instance.cell]
                instantiated[child.name] = instantiated.get(child.name, 0) + 1
                if instantiated[child.name] > 1:
                    raise ToolError("%s: module %s is instantiated more than once, and the tool rewrites modules in place"
                                    % (design.path, child.name))
                child_path = path + instance.name + "/"
                for pin, bits in instance.pins.items():
                    if pin not in child.ports:
                        raise ToolError("%s:%d: %s has no port %s" % (design.path, instance.line, child.name, pin))
                    port_bits = declared_bits(pin, *child.nets[pin][1:])
                    if bits and len(bits) != len(port_bits):
                        raise ToolError("%s:%d: port %s of %s takes %d bits, given %d"
                                        % (design.path, instance.line, pin, instance.name, len(port_bits), len(bits)))
                    for outer, inner in zip(bits, port_bits):
                        union(key(path, outer), key(child_path, inner))
                walk(child, child_path)
            elif instance.cell in cells:
                for bits in instance.pins.values():
                    for bit in bits:
                        find(key(path, bit))
                placed.append((path, module, instance))
            else:
                raise ToolError("%s:%d: unknown cell %s (instance %s): not in the Liberty and not a module of the netlist"
                                % (design.path, instance.line, instance.cell, instance.name))

    top = design.modules[design.top]
    walk(top, "")

    def rank(member):
        if member[0] == "const":
            return (0,)
        path, bit = member
        return (1, path.count("/"), path, bit[0], -1 if bit[1] is None else bit[1])

    classes = {}
    for member in list(parent):
        classes.setdefault(find(member), []).append(member)
    name_of = {}
    for root, members in classes.items():
        members.sort(key=rank)
        best = members[0]
        if best[0] == "const":
            label = "1'b%d" % best[1]
            design.constants[label] = best[1]
            if any(other[0] == "const" and other[1] != best[1] for other in members):
                raise ToolError("%s: a net is tied to both 0 and 1" % design.path)
        else:
            path, bit = best
            label = path + (bit[0] if bit[1] is None else "%s[%d]" % bit)
        name_of[root] = label
        local = design.local.setdefault(label, {})
        for member in members:
            if member[0] != "const":
                local.setdefault(member[0], member[1])

    def net(path, bit):
        return name_of[find(key(path, bit))]

    for port in top.ports:
        kind, msb, lsb = top.nets[port]
        bits = declared_bits(port, msb, lsb)
        target = design.inputs if kind == "input" else design.outputs
        target += [net("", bit) for bit in reversed(bits)]

    for path, module, instance in placed:
        cell = cells[instance.cell]
        where = "%s:%d: %s" % (design.path, instance.line, instance.name)
        for pin, bits in instance.pins.items():
            if pin not in cell.inputs and pin not in cell.outputs:
                raise ToolError("%s: cell %s has no pin %s" % (where, cell.name, pin))
            if len(bits) > 1:
                raise ToolError("%s: pin %s takes one bit, given %d" % (where, pin, len(bits)))
        if len(cell.outputs) != 1:
            raise ToolError("%s: cell %s has %d outputs, and the tool reads single-output cells only"
                            % (where, cell.name, len(cell.outputs)))
        (output_pin, function), = cell.outputs.items()
        if function is None:
            raise ToolError("%s: output %s of cell %s has no function" % (where, output_pin, cell.name))
        inputs = {}
        for pin in cell.inputs:
            if not instance.pins.get(pin):
                raise ToolError("%s: input %s is not connected" % (where, pin))
            inputs[pin] = net(path, instance.pins[pin][0])
        if instance.pins.get(output_pin):
            output = net(path, instance.pins[output_pin][0])
        else:
            output = path + instance.name + "/" + output_pin
            design.local[output] = {}
        tree = parse_function(function, cell.inputs, "%s %s" % (cell.name, output_pin))
        gate = Gate(path, instance, module, cell, tree, inputs, output)
        if output in design.driver or output in design.inputs or output in design.constants:
            raise ToolError("%s: net %s has more than one driver" % (where, output))
        design.driver[output] = gate
        design.gates.append(gate)

    for gate in design.gates:
        for pin, source in gate.inputs.items():
            if source not in design.driver and source not in design.inputs and source not in design.constants:
                raise ToolError("%s: input %s of %s is not driven" % (design.path, pin, gate.name))
    for output in design.outputs:
        if output not in design.driver and output not in design.inputs and output not in design.constants:
            raise ToolError("%s: output %s is not driven" % (design.path, output))
    if not design.inputs:
        raise ToolError("%s: the top module %s has no input" % (design.path, design.top))
    return design


def rewrite(design, changes):
    """netlist text with gates rewritten; changes maps gate -> (new cell, {pin: net})"""
    edits = []
    for gate, (cell, extra) in changes.items():
        start, end = gate.instance.cell_span
        edits.append((start, end, cell))
        added = ""
        for pin, net in sorted(extra.items()):
            local = design.local.get(net, {}).get(gate.path)
            if local is None:
                raise ToolError("net %s cannot be reached inside %s, where %s sits" % (net, gate.module.name, gate.name))
            added += ",\n    .%s(%s)" % (pin, verilog_bit(local))
        edits.append((gate.instance.last_end, gate.instance.last_end, added))
    text = design.text
    for start, end, replacement in sorted(edits, reverse=True):
        text = text[:start] + replacement + text[end:]
    return text
