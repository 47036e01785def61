#!/bin/sh
# the noise generator and the deck writer of the upset study, without ngspice
. tests/lib.sh

noise() {  # seed amplitude stop_ns out [more arguments]
    seed=$1 amplitude=$2 stop=$3 out=$4
    shift 4
    python3 study/noise.py --seed "$seed" --amplitude "$amplitude" --stop "$stop" --out "$out" "$@"
}

# the same seed gives the same bytes, another seed another file
noise 7 1.5 200 "$scratch/seed7.pwl" > /dev/null
noise 7 1.5 200 "$scratch/seed7_again.pwl" > /dev/null
noise 8 1.5 200 "$scratch/seed8.pwl" > /dev/null
noise 7 1.5 200 "$scratch/fine.pwl" --grid 0.1 > /dev/null
expect_pass "one seed gives byte-identical noise files" cmp "$scratch/seed7.pwl" "$scratch/seed7_again.pwl"
expect_fail "another seed gives another noise file" "differ" cmp "$scratch/seed7.pwl" "$scratch/seed8.pwl"

# one sample a step from 0 to the stop, each on its own time
on_grid() {  # file step_ns samples
    awk -v step="$2e-9" -v samples="$3" 'NR > 1 && $2 != ")" {
        index_ = NR - 2
        if ($2 - index_ * step > 1e-15 || index_ * step - $2 > 1e-15) { print "line " NR ": " $0; bad = 1; exit 1 }
        count++
    } END { if (!bad && count != samples) { print count " samples, expected " samples; exit 1 } }' "$1"
}
expect_pass "noise is sampled every 0.5 ns from 0 by default" on_grid "$scratch/seed7.pwl" 0.5 401
expect_pass "noise is sampled every 0.1 ns from 0 with --grid 0.1" on_grid "$scratch/fine.pwl" 0.1 2001

# against hand calculations at an amplitude of 1 V over 50 us. Each trap is captured for 20 / (20 + 1000) of the
# time, so about q = 2 x 1.96 % = 3.9 % of the samples lie beyond 0.6 V, where the Gaussian alone puts 0.27 %.
# The other samples are Gaussian of sigma 0.2 V, and the median of |noise| is where they hold half of all samples:
# 0.2 V x the normal quantile of 0.5 + 0.25 / (1 - q) = 0.2 x 0.706 = 0.141 V
noise 1 1 50000 "$scratch/long.pwl" > /dev/null
statistics() {  # file
    python3 - "$1" <<'PY'
import statistics, sys
values = [float(line.split()[2]) for line in open(sys.argv[1]).readlines()[1:-1]]
median = statistics.median(abs(value) for value in values)
beyond = sum(abs(value) > 0.6 for value in values) / len(values)
print(f"median |noise| {median:.4f} V, beyond 0.6 V {beyond:.2%}")
sys.exit(0 if abs(median / 0.1413 - 1) < 0.05 and 0.02 < beyond < 0.07 else 1)
PY
}
expect_pass_shown "the noise's median and telegraph share agree with the hand calculation" statistics \
    "$scratch/long.pwl"
expect_pass "a run past 10 us keeps every sample on its own time" on_grid "$scratch/long.pwl" 0.5 100001

exit_code() {  # 0 or 1 for any failure, command...
    expected=$1
    shift
    "$@" > "$scratch/exit.txt" 2>&1
    code=$?
    if [ "$expected" -eq 0 ]; then
        [ "$code" -eq 0 ] || { echo "exit code $code"; return 1; }
    else
        [ "$code" -ne 0 ] || { echo "exit code 0"; return 1; }
    fi
}
accepted() {
    exit_code 0 noise 1 0.75 10 "$scratch/low.pwl" &&
        grep -qx 'noise: 21 samples written to .*/low.pwl' "$scratch/exit.txt" || { cat "$scratch/exit.txt"; return 1; }
}
refused() {
    exit_code 1 noise 1 -0.01 10 "$scratch/negative.pwl" &&
        grep -q 'is not a level' "$scratch/exit.txt" && [ ! -e "$scratch/negative.pwl" ] ||
        { cat "$scratch/exit.txt"; return 1; }
}
expect_pass "an amplitude of 0.75 V is accepted with exit code 0" accepted
expect_pass "an amplitude of -0.01 V is refused with a non-zero exit code" refused
expect_fail "a run of no whole number of steps fails" "not a whole number" noise 1 1 10.05 "$scratch/bad.pwl"

# one batch of three windows of 75 ns, written and not run: every version in one process, one process a version,
# on the 0.1 ns grid and without bypass
deck() {  # folder [more arguments]
    folder=$1
    shift
    python3 study/run.py deck --netlists cells --work "$folder" --windows 3 --window 75 --amplitude 1.5 --seed 3 "$@"
}
written() {  # folder [more arguments]
    out=$(deck "$@") || { echo "$out"; return 1; }
}
expect_pass "the deck of a batch in one process is written" written "$scratch/batch" --process batch
expect_pass "the decks of a batch of one process a version are written" written "$scratch/version"
expect_pass "the deck of a batch on the 0.1 ns grid is written" written "$scratch/fine" --grid 0.1 --process batch
expect_pass "the deck of a batch without bypass is written" written "$scratch/still" --bypass 0 --process batch
cir=$scratch/batch/batch_00000.cir

# every input edge from 0.05 ns to 1.05 ns into its window, neither corner on a noise sample
edges() {  # cir grid_ns
    python3 - "$1" "$2" <<'PY'
import math, re, sys
cir, grid, window = sys.argv[1], float(sys.argv[2]) * 1e-9, 75e-9
edges = bad = 0
for line in open(cir):
    found = re.fullmatch(r"vs\S+ \S+ 0 pwl\((.*)\)\n", line)
    if not found:
        continue
    values = [float(word) for word in found[1].split()]
    points = list(zip(values[::2], values[1::2]))[1:]
    for (t0, v0), (t1, v1) in zip(points[::2], points[1::2]):
        start = math.floor(t0 / window) * window
        sampled = [t for t in (t0, t1) if abs(t / grid - round(t / grid)) < 1e-6]
        if abs(t0 - start - 0.05e-9) > 1e-15 or abs(t1 - start - 1.05e-9) > 1e-15 or sampled or v0 == v1:
            print(f"{line.split()[0]}: an edge from {t0:.5e} s to {t1:.5e} s")
            bad += 1
        edges += 1
print(f"{edges} edges")
sys.exit(1 if bad or not edges else 0)
PY
}
expect_pass "every input edge runs from 0.05 ns to 1.05 ns into its window on the 0.5 ns grid" edges "$cir" 0.5
expect_pass "every input edge runs from 0.05 ns to 1.05 ns into its window on the 0.1 ns grid" edges \
    "$scratch/fine/batch_00000.cir" 0.1
expect_pass "eight stimulus sources and eight noise files" sh -c \
    "test \$(grep -c '^vs' $cir) -eq 8 && test \$(grep -c '^\\.include batch_00000_noise_.*\\.pwl\$' $cir) -eq 8"

# one process a version: a deck of each version's instances, loads and supply alone, all on the same noise files
own_decks() {
    python3 - "$scratch/version" <<'PY'
import re, sys
from pathlib import Path
folder = Path(sys.argv[1])
decks = sorted(path.name for path in folder.glob("*.cir"))
expected = [f"batch_00000_{prefix}.cir" for prefix in sorted("psgrf")]
noise = sorted(path.name for path in folder.glob("*.pwl"))
problems = [] if decks == expected else [f"decks {', '.join(decks)}"]
problems += [] if len(noise) == 8 else [f"noise files {', '.join(noise)}"]
for prefix in "psgrf":
    lines = (folder / f"batch_00000_{prefix}.cir").read_text().split("\n")
    included = sorted(line.split()[1] for line in lines if line.endswith(".pwl"))
    if included != noise:
        problems.append(f"{prefix} includes {', '.join(included)}")
    supplies = [line for line in lines if line.startswith("vvdd_")]
    if supplies != [f"vvdd_{prefix} vdd_{prefix} 0 3.3"]:
        problems.append(f"{prefix} has supplies {supplies}")
    instances = [line for line in lines if line.startswith("x")]
    others = [line for line in instances if not line.startswith(f"x{prefix}_")]
    others += [line for line in lines for word in line.split()
               if re.fullmatch(r"[psgrf]_\S+|vdd_[psgrf]", word) and word[0] != prefix and word != f"vdd_{prefix}"]
    if not instances or others:
        problems.append(f"{prefix} holds {len(instances)} instances and {others[:3]}")
print("\n".join(problems))
sys.exit(1 if problems else 0)
PY
}
expect_pass "one process a version writes one deck a version, each of its own version on the shared noise files" \
    own_decks
single() {
    [ "$(ls "$scratch"/batch/*.cir)" = "$cir" ] || { ls "$scratch/batch"; return 1; }
    for prefix in p s g r f; do
        grep -q "^x${prefix}_" "$cir" || { echo "no instance of $prefix"; return 1; }
    done
}
expect_pass "one process writes a single deck of all five versions" single

# cells of each version
cells() {  # prefix cell expected
    got=$(grep -c "^x$1_.* $2\$" "$cir")
    [ "$got" -eq "$3" ] || { echo "$got of $2 in version $1, expected $3"; return 1; }
}
none() {  # prefix pattern
    ! grep "^x$1_.* zh33_\($2\)" "$cir"
}
expect_pass "all-plain has plain inverters at its inputs" cells p zh33_inv_1 21
expect_pass "all-plain has no Schmitt or reinforced cell" none p 'schmitt\|rnand2'
expect_pass "Schmitt inputs only has its eight Schmitt inverters" cells s zh33_schmitt_inv_1 8
expect_pass "Schmitt inputs only has a plain core" none s 'schmitt_nand2\|rnand2'
expect_pass "reinforced gates only has plain inverters" cells g zh33_inv_1 21
expect_pass "reinforced gates only keeps the block's three c0y1 gates" cells g zh33_rnand2_c0y1_1 3
expect_pass "reinforced gates only keeps the block's two c1y0 gates" cells g zh33_rnand2_c1y0_1 2
expect_pass "reinforced gates only has no Schmitt cell" none g schmitt
expect_pass "reinforced keeps the block's three c0y1 gates" cells r zh33_rnand2_c0y1_1 3
expect_pass "reinforced keeps the block's two c1y0 gates" cells r zh33_rnand2_c1y0_1 2
expect_pass "all-Schmitt has every inverter a Schmitt inverter" cells f zh33_schmitt_inv_1 21
expect_pass "all-Schmitt has every NAND2 a Schmitt NAND2" cells f zh33_schmitt_nand2_1 27
expect_pass "all-Schmitt leaves the NOR2 gates plain" cells f zh33_nor2_1 2
expect_pass "each version has its own supply" sh -c "test \$(grep -c '^vvdd_[psgrf] vdd_[psgrf] 0 3.3\$' $cir) -eq 5"

# the node on a pin of an instance, by the port order of the cell's netlist
on_pin() {  # cir instance pin node
    python3 - "$@" <<'PY'
import sys
from pathlib import Path
sys.path.insert(0, "study")
import deck
cir, instance, pin, expected = sys.argv[1:]
words, = [line.split() for line in open(cir) if line.split()[:1] == [instance]]
_, ports = deck.spice.netlist(Path("cells"), words[-1])
got = dict(zip(ports, words[1:-1]))[pin]
if got != expected:
    print(f"{pin} of {instance} on {got}, expected {expected}")
    sys.exit(1)
PY
}
# core/_64_ takes CTRL from core/_08_, as the block does
expect_pass "CTRL of core/_64_ is on core/_08_ in the reinforced version" on_pin "$cir" xr_core__64_ CTRL r_core__08_
expect_pass "CTRL of core/_64_ is on core/_08_ in reinforced gates only" on_pin "$cir" xg_core__64_ CTRL g_core__08_

# every pin on a tie cell's net sits on its own version's rail, and the net is no node
tied() {  # cir...
    python3 - "$@" <<'PY'
import sys
from pathlib import Path
sys.path.insert(0, "study")
import deck
design = deck.read_design("block/netlist/comparator_reinforced.v", "lib/zh33__tt_025C_3v30.lib")
ties = {gate.output: gate.tree[1] for gate in design.gates if gate.tree[0] == "const"}
problems, checked = [], 0
for cir in sys.argv[1:]:
    text = Path(cir).read_text()
    instances = {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("x")}
    for prefix in deck.PREFIXES:
        if f"\nvvdd_{prefix} " not in text:
            continue
        for gate in design.gates:
            if gate.tree[0] == "const":
                continue
            words = instances[f"x{deck.node(prefix, gate.name)}"]
            _, ports = deck.spice.netlist(Path("cells"), words[-1])
            nodes = dict(zip(ports, words[1:-1]))
            for pin, net in gate.inputs.items():
                if net in ties:
                    rail = f"vdd_{prefix}" if ties[net] else "0"
                    checked += 1
                    if nodes[pin] != rail:
                        problems.append(f"{cir}: {pin} of {gate.name} in {prefix} on {nodes[pin]}, not {rail}")
    for net in ties:
        name = deck.node("x", net)[2:]
        if name in text:
            problems.append(f"{cir}: {name} is a node")
print(f"{checked} tied pins in {len(sys.argv) - 1} decks, tie nets {', '.join(sorted(ties))}")
print("\n".join(problems))
sys.exit(1 if problems or not checked else 0)
PY
}
expect_pass "every tied net is its own version's rail in one deck of all five" tied "$cir"
expect_pass "every tied net is its own version's rail in the deck of each version" tied "$scratch"/version/*.cir

expect_pass "bypass 1 lets ngspice skip settled devices" grep -qx '.option method=gear bypass=1' "$cir"
expect_pass "bypass 0 evaluates every device" grep -qx '.option method=gear' "$scratch/still/batch_00000.cir"

# the deck of the first runs' batch 0, which their records' fingerprints were taken from. The fingerprint takes in
# the cells' netlists and the PDK's path, so a change to either changes it as well
fingerprint() {  # folder [more arguments]
    folder=$1
    shift
    python3 study/run.py deck --netlists cells --work "$folder" --corner tt_025C_3v30 --amplitude 1.5 --window 75 \
        --windows 5 --seed 1 "$@" | sed -n 's/.*, fingerprint \([0-9a-f]*\)$/\1/p'
}
first=$(cat tests/cases/study_first_fingerprint.txt)
same() {
    got=$(fingerprint "$scratch/first" --grid 0.1 --versions p,s,r,f --bypass 0 --process batch)
    [ "$got" = "$first" ] || { echo "fingerprint '$got', recorded $first"; return 1; }
}
other() {  # [more arguments]
    got=$(fingerprint "$scratch/other" "$@")
    [ -n "$got" ] && [ "$got" != "$first" ] || { echo "fingerprint '$got'"; return 1; }
}
expect_pass "the first runs' deck is written again with its fingerprint" same
expect_pass "another grid gives another fingerprint" other --grid 0.5 --versions p,s,r,f --bypass 0 --process batch
expect_pass "bypass gives another fingerprint" other --grid 0.1 --versions p,s,r,f --bypass 1 --process batch
expect_pass "one process a version gives another fingerprint" other --grid 0.1 --versions p,s,r,f --bypass 0 \
    --process version
expect_pass "five versions give another fingerprint" other --grid 0.1 --versions p,s,g,r,f --bypass 0 --process batch

# node noise: a current into every internal net of every version, from one reference source a net that every
# version's deck includes, and clean inputs
node=$scratch/node
node_deck() {  # folder seed
    python3 study/run.py deck --netlists cells --place node --work "$1" --windows 1 --window 75 --amplitude 150 \
        --seed "$2" > "$1.txt" 2>&1 || cat "$1.txt"
}
node_deck "$node" 3
node_deck "$scratch/node_other" 4
injected() {
    python3 - "$node" <<'PY'
import re, sys
from pathlib import Path
sys.path.insert(0, "study")
import deck
folder = Path(sys.argv[1])
design = deck.read_design("block/netlist/comparator_reinforced.v", "lib/zh33__tt_025C_3v30.lib")
nets = deck.internal_nets(design)
bad = []
if len(nets) != 50:
    bad.append(f"{len(nets)} internal nets, the block has 50")
if set(nets) & (set(design.inputs) | set(design.outputs)):
    bad.append("a primary input or output is among the internal nets")
files = {path.name for path in folder.glob("batch_00000_noise_*.pwl")}
wanted = {f"batch_00000_noise_{deck.reference(net)}.pwl" for net in nets}
if files != wanted:
    bad.append(f"noise files {sorted(files ^ wanted)[:3]} differ from one a net")
for prefix in deck.PREFIXES:
    text = (folder / f"batch_00000_{prefix}.cir").read_text()
    sources = re.findall(r"(?m)^g(\S+) 0 (\S+) (\S+) 0 1e-06$", text)
    got = {(node, reference) for _, node, reference in sources}
    expected = {(deck.node(prefix, net), deck.reference(net)) for net in nets}
    if got != expected or len(sources) != len(nets):
        bad.append(f"{prefix}: {len(sources)} current sources, not one at each of its internal nets from its reference")
    if set(re.findall(r"(?m)^\.include (batch_00000_noise_\S+)$", text)) != wanted:
        bad.append(f"{prefix}: the deck does not include every net's noise file")
    if re.search(r"(?m)^vnin_|noise_in_", text):
        bad.append(f"{prefix}: an input carries noise")
    if any(node.startswith("in_") or node.split("_", 1)[1] in ("gt", "eq", "lt") for _, node, _ in sources):
        bad.append(f"{prefix}: a current source at a primary input or output")
print("\n".join(bad))
sys.exit(bool(bad))
PY
}
expect_pass "node noise has one source at every internal net of every version and none at an input or output" injected
expect_pass "one reference file a net serves every version" sh -c \
    "test \$(grep -h '^\.include batch_00000_noise_nn_core__08_\.pwl\$' $node/batch_00000_?.cir | wc -l) -eq 5"
expect_fail "another seed gives another node current" "differ" cmp "$node/batch_00000_noise_nn_core__08_.pwl" \
    "$scratch/node_other/batch_00000_noise_nn_core__08_.pwl"
node_again() {
    node_deck "$scratch/node_again" 3
    cmp "$node/batch_00000_noise_nn_core__08_.pwl" "$scratch/node_again/batch_00000_noise_nn_core__08_.pwl"
}
expect_pass "one seed gives the same node current" node_again

# the current starts from 0 A and reaches its drawn samples 2 ns in, four samples of 0.5 ns later
ramp() {
    python3 - "$node/batch_00000_noise_nn_core__08_.pwl" <<'PY'
import sys
sys.path.insert(0, "study")
import deck, noise
design = deck.read_design("block/netlist/comparator_reinforced.v", "lib/zh33__tt_025C_3v30.lib")
index = [deck.reference(net) for net in deck.internal_nets(design)].index("nn_core__08_")
lines = open(sys.argv[1]).read().split("\n")
values = [float(line.split()[2]) for line in lines[1:] if line.startswith("+ ") and len(line.split()) == 3]
drawn = noise.samples(noise.input_seed(3, index), len(values), 150, 5e-10)
ok = values[0] == 0.0 and abs(values[2] - drawn[2] * 0.5) < 1e-4 and all(abs(a - b) < 1e-4 for a, b in
                                                                          zip(values[4:], drawn[4:]))
print(f"first samples {values[:5]}, drawn {[round(value, 5) for value in drawn[:5]]}")
sys.exit(not ok)
PY
}
expect_pass "the injected current ramps up from zero over 2 ns" ramp

# the reinforced gates' nets are watched for mid-level pulses in every version under node noise, and only in the
# versions with reinforced gates under input noise
watched() {  # folder prefixes_expected_to_watch
    python3 - "$@" <<'PY'
import sys
from pathlib import Path
sys.path.insert(0, "study")
import deck
folder, watching = Path(sys.argv[1]), sys.argv[2].split(",")
design = deck.read_design("block/netlist/comparator_reinforced.v", "lib/zh33__tt_025C_3v30.lib")
nets = [gate.output for gate in design.gates if gate.cell.name in deck.REINFORCED]
bad = []
for prefix in deck.PREFIXES:
    line = next(line for line in (folder / f"batch_00000_{prefix}.sp").read_text().split("\n") if line.startswith("wrdata"))
    held = [net for net in nets if f" v({deck.node(prefix, net)})" in line]
    if held != (nets if prefix in watching else []):
        bad.append(f"{prefix} watches {held}")
print("\n".join(bad))
sys.exit(len(nets) != 5 or bool(bad))
PY
}
expect_pass "under node noise the five reinforced gates' nets are watched in all five versions" \
    watched "$node" p,s,g,r,f
python3 study/run.py deck --netlists cells --work "$scratch/input_watch" --windows 1 --window 75 --amplitude 1.5 \
    > /dev/null 2>&1
expect_pass "under input noise they are watched in the versions that have reinforced gates" \
    watched "$scratch/input_watch" g,r

expect_fail "a window of no whole number of 0.1 ns steps fails" "not a whole number of noise steps of 0.1 ns" \
    python3 study/run.py deck --netlists cells --work "$scratch/bad" --windows 1 --window 75.05 --grid 0.1
expect_fail "a window of no whole number of 0.5 ns steps fails" "not a whole number of noise steps of 0.5 ns" \
    python3 study/run.py deck --netlists cells --work "$scratch/bad" --windows 1 --window 75.25
expect_fail "an unknown corner fails" "has no corner nokit_025C_3v30" \
    python3 study/run.py deck --netlists cells --work "$scratch/bad" --windows 1 --corner nokit_025C_3v30
expect_fail "an unknown version prefix fails" "versions p,x are not distinct prefixes" \
    python3 study/run.py deck --netlists cells --work "$scratch/bad" --windows 1 --versions p,x
expect_fail "a noise place other than input or node fails" "no noise place output" \
    python3 study/run.py deck --netlists cells --work "$scratch/bad" --windows 1 --place output
expect_fail "a grid of 0 fails" "a noise grid of 0.0 ns is not a time step" \
    python3 study/run.py deck --netlists cells --work "$scratch/bad" --windows 1 --grid 0

summary
