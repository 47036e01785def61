import re

from . import ToolError

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text, path):
    out = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ToolError("%s: cannot read Liberty text at offset %d" % (path, position))
        token = match.group(0)
        position = match.end()
        if token[0].isspace() or token.startswith(("/*", "//", "\\\n")):
            continue
        out.append(token)
    return out


def parse_group(items, index, path):
    """group or attribute statements until the closing brace; returns (children, index)"""
    children = []
    while index < len(items):
        token = items[index]
        if token == "}":
            return children, index + 1
        name = token
        index += 1
        if index >= len(items):
            break
        if items[index] == ":":
            value = items[index + 1] if index + 1 < len(items) else None
            if value is None or value in "{}();:,":
                raise ToolError("%s: attribute %s has no value" % (path, name))
            children.append(("attr", name, value.strip('"'), None))
            index += 2
            if index < len(items) and items[index] == ";":
                index += 1
            continue
        if items[index] != "(":
            raise ToolError("%s: expected '(' or ':' after %s" % (path, name))
        close = items.index(")", index)
        arguments = [item.strip('"') for item in items[index + 1:close] if item != ","]
        index = close + 1
        if index < len(items) and items[index] == "{":
            body, index = parse_group(items, index + 1, path)
            children.append(("group", name, arguments, body))
        else:
            if index < len(items) and items[index] == ";":
                index += 1
            children.append(("call", name, arguments, None))
    raise ToolError("%s: Liberty text ends inside a group" % path)


class Cell:
    def __init__(self, name):
        self.name = name
        self.inputs = []
        self.outputs = {}  # output pin -> function text, or None

    def __repr__(self):
        return "Cell(%s)" % self.name


def read_liberty(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ToolError("cannot read Liberty %s: %s" % (path, error.strerror))
    items = tokens(text, path)
    if not items or items[0] != "library":
        raise ToolError("%s: not a Liberty library" % path)
    top, _ = parse_group(items + ["}"], 0, path)
    libraries = [child for child in top if child[0] == "group" and child[1] == "library"]
    if len(libraries) != 1:
        raise ToolError("%s: expected one library group" % path)
    cells = {}
    for kind, name, arguments, body in libraries[0][3]:
        if kind != "group" or name != "cell":
            continue
        cell = Cell(arguments[0])
        for pin_kind, pin_name, pin_arguments, pin_body in body:
            if pin_kind != "group" or pin_name != "pin":
                continue
            attributes = {child[1]: child[2] for child in pin_body if child[0] == "attr"}
            direction = attributes.get("direction")
            if direction == "input":
                cell.inputs.append(pin_arguments[0])
            elif direction == "output":
                cell.outputs[pin_arguments[0]] = attributes.get("function")
            else:
                raise ToolError("%s: pin %s of %s has direction %s" % (path, pin_arguments[0], cell.name, direction))
        cells[cell.name] = cell
    if not cells:
        raise ToolError("%s: no cells" % path)
    return cells
