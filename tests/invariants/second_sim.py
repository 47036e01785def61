import glob
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, ".")

from invariants.analysis import Vectors, simulate
from invariants.choose import VALUES, discover, prove_all
from invariants.liberty import read_liberty
from invariants.netlist import read_netlist

# the tool's implications against Icarus Verilog running the cells' own models over every input vector
netlist = sys.argv[1]
drawn = int(sys.argv[2])
cells = read_liberty("lib/zh33__tt_025C_3v30.lib")
design = read_netlist(netlist, cells)
# every net that something drives; Yosys leaves declared bits that logic optimisation emptied, such as
# chain_gt[0] of the core, and Icarus shows those as z
nets = sorted(net for net in design.local if net in design.inputs or net in design.driver or net in design.constants)


def reference(net):
    path, bit = next(iter(sorted(design.local[net].items(), key=lambda item: item[0].count("/"))))
    name, index = bit
    text = name if re.fullmatch(r"[A-Za-z_]\w*", name) else "\\" + name + " "
    scope = "dut." + "".join(part + "." for part in path.split("/") if part)
    return scope + text + ("" if index is None else "[%d]" % index)


ports = {}
for net in design.inputs:
    ports.setdefault(net.split("[")[0], []).append(net)
lines = ["`timescale 1ns / 1ps", "module bench;"]
count = len(design.inputs)
lines.append("  reg [%d:0] vector;" % (count - 1))
connections = []
for port, bits in ports.items():
    indices = [design.inputs.index(bit) for bit in bits]
    if bits[0] == port:
        connections.append(".%s(vector[%d])" % (port, indices[0]))
    else:
        ordered = sorted(zip(bits, indices), key=lambda item: -int(item[0].split("[")[1][:-1]))
        connections.append(".%s({%s})" % (port, ", ".join("vector[%d]" % index for _, index in ordered)))
lines.append("  %s dut (%s);" % (design.top, ", ".join(connections)))
lines.append("  integer k;")
lines.append("  initial begin")
lines.append("    for (k = 0; k < %d; k = k + 1) begin" % (1 << count))
lines.append("      vector = k;")
lines.append("      #20;")
lines.append('      $display("%s", k, %s);' % ("%0d " + "%b" * len(nets), ", ".join(reference(net) for net in nets)))
lines.append("    end")
lines.append("    $finish;")
lines.append("  end")
lines.append("endmodule")

work = tempfile.mkdtemp()
bench = os.path.join(work, "bench.v")
with open(bench, "w") as handle:
    handle.write("\n".join(lines) + "\n")
models = sorted(glob.glob("cells/*/*.v"))
compiled = os.path.join(work, "bench.vvp")
subprocess.run(["iverilog", "-g2012", "-o", compiled, bench, netlist] + models, check=True)
run = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True, check=True)
dump = {}
for line in run.stdout.splitlines():
    if re.fullmatch(r"\d+ [01]+", line):
        index, bits = line.split()
        dump[int(index)] = dict(zip(nets, (int(bit) for bit in bits)))
assert len(dump) == 1 << count, "Icarus gave %d vectors of %d" % (len(dump), 1 << count)

# the tool's own simulator against Icarus, net by net
every = Vectors(design)
values = simulate(design, every)
for net in nets:
    mask = sum(dump[k][net] << k for k in range(every.count))
    assert mask == values[net], "the simulators disagree on %s" % net

# implications from a small draw, so that some are false: each proved one holds at every vector,
# each refuted one fails at its counterexample
vectors = Vectors(design, drawn, 1)
found = discover(design, vectors, simulate(design, vectors), {"zh33_nand2_1", "zh33_schmitt_nand2_1"})
proved, refuted = prove_all(design, found, 2000000)
for candidate in proved:
    u, v = VALUES[candidate.kind]
    bad = [k for k in dump if dump[k][candidate.net] == u and dump[k][candidate.gate.output] != v]
    assert not bad, "%s is proved but fails at vector %d" % (candidate.implication, bad[0])
for candidate in refuted:
    u, v = VALUES[candidate.kind]
    k = sum(candidate.counterexample[net] << design.inputs.index(net) for net in design.inputs)
    assert dump[k][candidate.net] == u and dump[k][candidate.gate.output] != v, \
        "%s is refuted by a vector where it holds" % candidate.implication
assert proved and refuted, "the draw gave %d proved and %d refuted" % (len(proved), len(refuted))
print("%d nets agree over %d vectors; %d proved and %d refuted implications checked"
      % (len(nets), every.count, len(proved), len(refuted)))
