import argparse
import os
import sys

from . import ToolError
from .choose import choose
from .liberty import read_liberty
from .netlist import read_netlist
from .report import doc_table, report, write_between
from .verify import verify


def corner_path(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError("give CORNER=PATH")
    corner, path = text.split("=", 1)
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m invariants")
    parser.add_argument("netlist")
    parser.add_argument("--top")
    parser.add_argument("--liberty", type=corner_path, action="append", required=True,
                        help="CORNER=PATH; the first gives the cell functions")
    parser.add_argument("--plain", action="append", required=True, help="a cell that stands for the plain NAND2")
    parser.add_argument("--overhead", type=int, required=True, help="transistors that the rewrites may add")
    parser.add_argument("--margin", type=float, required=True, help="ns by which CTRL's enabling edge must lead")
    parser.add_argument("--vectors", type=int, help="random vectors in place of every input vector")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--rlimit", type=int, default=2000000, help="z3 resource count for each query")
    parser.add_argument("--slew", type=float, default=1.0, help="input transition, ns")
    parser.add_argument("--load", type=float, default=0.015, help="output load, pF")
    parser.add_argument("--out", required=True, help="reinforced netlist")
    parser.add_argument("--report", required=True)
    parser.add_argument("--work", default="build/invariants")
    parser.add_argument("--doc", help="RST file whose chosen-gates table is rewritten")
    options = parser.parse_args(argv)
    if options.overhead < 0:
        parser.error("--overhead must not be negative")
    if options.margin < 0:
        parser.error("--margin must not be negative")
    try:
        libraries = dict(options.liberty)
        if len(libraries) != len(options.liberty):
            raise ToolError("a corner is given twice")
        cells = None
        for corner, path in libraries.items():
            found = read_liberty(path)
            if cells is not None and sorted(found) != sorted(cells):
                raise ToolError("%s holds other cells than %s" % (path, options.liberty[0][1]))
            cells = cells or found
        options.cells = cells
        options.libraries = libraries
        design = read_netlist(options.netlist, cells, options.top)
        result = choose(design, libraries, options)
        os.makedirs(options.work, exist_ok=True)
        written = os.path.join(options.work, "rewritten.v")
        with open(written, "w") as handle:
            handle.write(result.text)
        rewritten = read_netlist(written, cells, design.top)
        legal = verify(design, rewritten, options.rlimit)
        text = report(design, result, options, list(libraries), legal)
        if options.doc:
            write_between(options.doc, doc_table(result, options, list(libraries)))
    except ToolError as error:
        print("invariants: error: %s" % error, file=sys.stderr)
        return 1
    netlist = "// reinforced by python3 -m invariants from %s, see %s\n" % (options.netlist, options.report)
    for path, content in ((options.out, netlist + result.text), (options.report, text)):
        directory = os.path.dirname(path)
        if directory:
            os.makedirs(directory, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(content)
    print("invariants: %d gates reinforced, %d transistors, report in %s"
          % (len(result.chosen), result.overhead, options.report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
