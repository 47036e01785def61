#!/usr/bin/env python3
import argparse
import sys

from spice import BenchError, judge, read_limits, read_wave, report, vector

EDGE = 0.01

# each glitch input and whether it rests at 0 V and rises, or rests at VPWR and falls
GLITCHES = {"v(glitch)": "rising", "v(glitch_low)": "falling"}

# figure prefix, the glitch input, the output vector for the glitch on each input, whether the figure is the
# lowest or the highest Y, and whether it is the worse input's alone or holds both inputs' values
GATES = (
    ("rnand2_c0y1", "v(glitch)", {"a": "v(c0y1_a_y)", "b": "v(c0y1_b_y)"}, "low", "worse"),
    ("nand2", "v(glitch)", {"a": "v(plain_a_y)", "b": "v(plain_b_y)"}, "low", "each"),
    ("rnand2_c1y0", "v(glitch_low)", {"a": "v(c1y0_a_y)", "b": "v(c1y0_b_y)"}, "high", "worse"),
)
PICK = {"low": min, "high": max}


def crossings(times, inputs, level):
    """(time, rising) of every crossing of level, by linear interpolation."""
    found = []
    for k in range(1, len(inputs)):
        if (inputs[k - 1] > level) != (inputs[k] > level):
            fraction = (level - inputs[k - 1]) / (inputs[k] - inputs[k - 1])
            found.append((times[k - 1] + fraction * (times[k] - times[k - 1]), inputs[k] > level))
    return found


def window(times, inputs, vdd, path, name, sense):
    """From the start of the glitch's leading edge to the start of its trailing edge. A rising glitch
    starts with the input's first rise 1% above 0 V and ends with its last fall 1% below VPWR, and a
    falling one the other way round. The trailing edge itself is left out, because it couples a plain
    gate's output past the rail."""
    low_level, high_level = EDGE * vdd, (1 - EDGE) * vdd
    if sense == "rising" and inputs[0] > low_level:
        raise BenchError(f"{path}: the glitch input {name} starts at {inputs[0]:g} V, not at 0 V")
    if sense == "falling" and inputs[0] < high_level:
        raise BenchError(f"{path}: the glitch input {name} starts at {inputs[0]:g} V, not at VPWR")
    low, high = crossings(times, inputs, low_level), crossings(times, inputs, high_level)
    order = [True, False] if sense == "rising" else [False, True]
    for found, level in ((low, low_level), (high, high_level)):
        if [rising for _, rising in found] != order:
            raise BenchError(f"{path}: the glitch input {name} crosses {level:g} V {len(found)} times, "
                             f"where one {sense} glitch between 0 V and VPWR crosses it once each way")
    return (low[0][0], high[1][0]) if sense == "rising" else (high[0][0], low[1][0])


def extreme(times, values, start, end, pick):
    """The least or greatest value (pick is min or max) from start to end, the ends taken by linear interpolation."""
    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                span = times[k] - times[k - 1]
                return values[k] if span == 0 else values[k - 1] + (t - times[k - 1]) / span * (values[k] - values[k - 1])
        return values[-1]

    inside = [value for t, value in zip(times, values) if start <= t <= end]
    return pick(inside + [at(start), at(end)])


def figures(path, vdd):
    """Lowest or highest Y over VPWR from the glitch's leading edge to its trailing edge, for each gate and input.

    A reinforced gate is given at its worse input, the lower for the c0y1 cell and the higher for the twin.
    The plain gate's figure holds both inputs' values, so that each is judged: the glitch on either input
    must take it below half the supply."""
    wave = read_wave(path)
    times = next(iter(wave.values()))
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: the first column is not a rising time scale")
    windows = {name: window(times, vector(wave, name, path), vdd, path, name, sense) for name, sense in GLITCHES.items()}

    values = {}
    for prefix, glitch, outputs, kind, taken in GATES:
        start, end = windows[glitch]
        each = {pin: extreme(times, vector(wave, name, path), start, end, PICK[kind]) / vdd for pin, name in outputs.items()}
        for pin, value in each.items():
            values[f"{prefix}_{pin}_{kind}_frac"] = value
        values[f"{prefix}_{kind}_frac"] = PICK[kind](each.values()) if taken == "worse" else list(each.values())
    return values


def main(argv):
    parser = argparse.ArgumentParser(prog="glitch.py", description="glitch figures from the ngspice wrdata file of benches/glitch.sp")
    parser.add_argument("--vdd", type=float, required=True, help="VPWR in volts")
    parser.add_argument("--limits", help="judge the figures against this limits file's spec rows")
    parser.add_argument("file")
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        parser.error("--vdd must be above 0")

    try:
        values = figures(args.file, args.vdd)
        misses = judge(values, read_limits(args.limits, "glitch")) if args.limits else []
    except BenchError as error:
        print(f"glitch: {error}", file=sys.stderr)
        return 1
    return report("glitch", values, misses)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
