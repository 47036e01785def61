from .choose import CELLS, TYPES, fanout


def lead_text(figures, corners, index):
    return " ".join("%.3f" % figures[corner][index] for corner in corners)


def report(design, result, options, corners, legal):
    usable = result.usable
    lines = []
    put = lines.append
    put("implications and reinforced gates of %s (%s)" % (design.top, options.netlist))
    put("")
    put("liberty: %s" % ", ".join("%s %s" % (corner, path) for corner, path in options.libraries.items()))
    vectors = result.vectors
    if vectors.exhaustive:
        put("vectors: %d, every input vector of %d inputs" % (vectors.count, len(design.inputs)))
    else:
        put("vectors: %d drawn with seed %d from %d inputs" % (vectors.count, options.seed, len(design.inputs)))
    put("plain NAND2 cells: %s" % ", ".join(sorted(options.plain)))
    put("timing: OpenSTA, inputs at 0 ns with %g ns transitions, outputs loaded with %g pF" % (options.slew, options.load))
    put("enabling margin: %.3f ns" % options.margin)
    put("overhead: %d transistors used of %d allowed" % (result.overhead, options.overhead))
    put("")
    counts = {kind: 0 for kind in TYPES.values()}
    for candidate in result.candidates:
        counts[candidate.kind] += 1
    put("candidates from simulation: %d, proved by z3: %d, refuted: %d"
        % (len(result.candidates) + len(result.refuted), len(result.candidates), len(result.refuted)))
    for kind in TYPES.values():
        cell = CELLS.get(kind)
        if kind in usable:
            state = "used through %s" % cell
        elif cell:
            state = "%s is not in the Liberty" % cell
        else:
            state = "no cell of this type in this release"
        put("  %s: %d proved (%s)" % (kind, counts[kind], state))
    put("")

    put("chosen gates (%d)" % len(result.chosen))
    put("  %-12s %-12s %-34s %-11s %-20s %-15s %s" % ("gate", "cell", "implication", "score", "proved",
                                                     "enable lead", "disable lead"))
    for candidate in result.chosen:
        put("  %-12s %-12s %-34s %-11s %-20s %-15s %s" % (
            candidate.gate.name, candidate.kind, candidate.implication,
            "%d/%d" % (candidate.score, vectors.count), "z3 unsat", lead_text(candidate.timing, corners, 0),
            lead_text(candidate.timing, corners, 1)))
    put("  leads in ns at %s; an enable lead is the time by which CTRL's enabling edge precedes the earliest"
        % " and ".join(corners))
    put("  data edge it releases, and a positive disable lead is the time by which its disabling edge can")
    put("  precede the latest data edge, lifting Y early")
    put("")
    early = [c for c in result.chosen if max(c.timing[corner][1] for corner in corners) > 0]
    put("disabling edge ahead of the data (%d)" % len(early))
    for candidate in sorted(early, key=lambda c: -max(c.timing[corner][1] for corner in corners)):
        put("  %-12s worst lead %.3f ns" % (candidate.gate.name, max(candidate.timing[corner][1] for corner in corners)))
    put("")

    timing = [c for c in result.refused if c.refusal.startswith("timing")]
    put("refused for a late enabling edge (%d)" % len(timing))
    for candidate in timing:
        put("  %-12s %-34s enable lead %s (%s)" % (candidate.gate.name, candidate.implication,
                                                    lead_text(candidate.timing, corners, 0), candidate.refusal))
    put("")
    loops = [c for c in result.refused if c.refusal == "loop"]
    put("refused for a loop through CTRL (%d)" % len(loops))
    for candidate in loops:
        put("  %-12s %-34s through CTRL of %s" % (candidate.gate.name, candidate.implication,
                                                  ", ".join(candidate.loop_through)))
    put("")
    put("gates left plain after judging (%d): %s" % (len(result.plain), " ".join(sorted(g.name for g in result.plain))))
    put("gates not judged, their output held constant (%d): %s"
        % (len(result.held), " ".join("%s = %d" % (g.name, v) for g, v in sorted(result.held.items(), key=lambda item: item[0].name))))
    put("gates not judged, the overhead being spent (%d): %s"
        % (len(result.unjudged), " ".join(sorted(g.name for g in result.unjudged))))
    put("")

    unused = {}
    primary = set(design.inputs)
    cones = {}
    for candidate in result.candidates:
        if candidate.kind in usable:
            continue
        gate = candidate.gate
        if gate not in cones:
            cones[gate] = fanout(design, gate.output, {})
        if candidate.net in primary or candidate.net in gate.inputs.values() or candidate.net in cones[gate]:
            continue
        unused.setdefault(candidate.kind, []).append(candidate)
    for kind in TYPES.values():
        if kind in usable:
            continue
        items = unused.get(kind, [])
        cell = CELLS.get(kind, "no cell")
        if cell == "no cell":
            continue
        put("unused %s implications, for want of %s (%d)" % (kind, cell, len(items)))
        for candidate in sorted(items, key=lambda c: (c.gate.name, -c.score, c.net)):
            put("  %-12s %-34s %d/%d" % (candidate.gate.name, candidate.implication, candidate.score, vectors.count))
    put("")
    put("refuted by z3 (%d)" % len(result.refuted))
    for candidate in result.refuted:
        vector = " ".join("%s=%d" % (net, candidate.counterexample[net]) for net in design.inputs)
        put("  %-12s %-34s fails at %s" % (candidate.gate.name, candidate.implication, vector))
    put("")
    put("proofs of the rewritten netlist")
    put("  legal inputs hold at every reinforced gate: %s" % (" ".join(legal) if legal else "none placed"))
    put("  no combinational loop with CTRL pins counted as inputs")
    put("  equal to the original at every output, reinforced gates modelled with CTRL holding Y")
    put("  OpenSTA runs: %d" % result.sta_runs)
    return "\n".join(lines) + "\n"


BEGIN = ".. chosen gates begin"
END = ".. chosen gates end"


def doc_table(result, options, corners):
    """the chosen gates as an RST table, for the lines between the markers"""
    rows = [("gate", "implication", "score", "enable lead (ns)", "worst disable lead (ns)")]
    for candidate in result.chosen:
        rows.append((candidate.gate.name, candidate.implication.replace("=>", "⇒"),
                     "%d/%d" % (candidate.score, result.vectors.count),
                     " / ".join("%.3f" % candidate.timing[corner][0] for corner in corners),
                     "%.3f" % max(candidate.timing[corner][1] for corner in corners)))
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    lines.append("")
    lines.append("%d gates, %d transistors over the plain NAND2s, enabling margin %.3f ns, leads at %s."
                 % (len(result.chosen), result.overhead, options.margin, " / ".join(corners)))
    return lines


def write_between(path, lines):
    from . import ToolError
    try:
        with open(path) as handle:
            text = handle.read().split("\n")
    except OSError as error:
        raise ToolError("cannot read %s: %s" % (path, error.strerror))
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ToolError("%s must hold the lines %r and %r once each, in that order" % (path, BEGIN, END))
    start, stop = text.index(BEGIN), text.index(END)
    text = text[:start + 1] + [""] + lines + [""] + text[stop:]
    with open(path, "w") as handle:
        handle.write("\n".join(text))
