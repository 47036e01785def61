"""Synthetic waveforms for the upset counter, in the layout of the study's wrdata files.

usage: waves.py OUT WINDOW_NS WINDOWS [NODE:START_NS:LENGTH_NS:VOLTS ...]

Every watched node sits at its correct level, outputs at the comparator's function of each window's vector, from
1 ps after the window starts, and reinforced gates' Y at VPWR. Each edit holds a node at VOLTS from START_NS for LENGTH_NS, with 1 ps edges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "study"))
import deck  # noqa: E402

VDD = 3.3
EDGE = 1e-3


def main(argv):
    out, window, windows, *edits = argv
    window, windows = float(window), int(windows)
    design = deck.read_design(deck.ROOT / "block/netlist/comparator_reinforced.v",
                              deck.ROOT / "lib/zh33__tt_025C_3v30.lib")
    outputs = {deck.node(prefix, net): net for prefix, _ in deck.VERSIONS.values() for net in deck.OUTPUTS}
    names = [item for _, item, _ in deck.watched(design)]
    held = {}
    for edit in edits:
        name, start, length, volts = edit.split(":")
        if name not in names:
            raise SystemExit(f"waves.py: no watched node {name}")
        held.setdefault(name, []).append((float(start), float(start) + float(length), float(volts)))

    times = sorted({round(k * 0.05, 6) for k in range(int(windows * window / 0.05) + 1)}
                   | {round(k * window + EDGE, 6) for k in range(1, windows)}
                   | {round(t + d, 6) for spans in held.values() for s, e, _ in spans for t in (s, e)
                      for d in (0.0, EDGE)})

    def level(name, t):
        for start, end, volts in held.get(name, []):
            if start + EDGE <= t <= end:
                return volts
        if name in outputs:
            # each window's value from 1 ps after its start, so that a window ends at its own value
            index = min(max(int((t - EDGE / 2) // window), 0), windows - 1)
            return VDD * deck.expected(deck.VECTORS[index % len(deck.VECTORS)])[outputs[name]]
        return VDD

    def value(name, t):
        # a 1 ps ramp into and out of every held span
        for start, end, volts in held.get(name, []):
            if start < t < start + EDGE:
                return level(name, start) + (volts - level(name, start)) * (t - start) / EDGE
            if end < t < end + EDGE:
                after = level(name, end + EDGE)
                return volts + (after - volts) * (t - end) / EDGE
        return level(name, t)

    with open(out, "w") as stream:
        stream.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        for t in times:
            stream.write(" ".join([f"{t * 1e-9:.9e}"] + [f"{value(name, t):.6e}" for name in names]) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
