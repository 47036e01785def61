#!/usr/bin/env python3
import argparse
import sys

from spice import BenchError, judge, read_limits, read_wave, report, vector

INPUT = "v(glitch)"
EDGE = 0.01

# figure prefix, the output vector for the glitch on each input, and whether the figure is the worse
# input's alone or holds both inputs' values
GATES = (
    ("rnand2_c0y1", {"a": "v(c0y1_a_y)", "b": "v(c0y1_b_y)"}, "worse"),
    ("nand2", {"a": "v(plain_a_y)", "b": "v(plain_b_y)"}, "each"),
)


def crossings(times, inputs, level):
    """(time, rising) of every crossing of level, by linear interpolation."""
    found = []
    for k in range(1, len(inputs)):
        if (inputs[k - 1] > level) != (inputs[k] > level):
            fraction = (level - inputs[k - 1]) / (inputs[k] - inputs[k - 1])
            found.append((times[k - 1] + fraction * (times[k] - times[k - 1]), inputs[k] > level))
    return found


def window(times, inputs, vdd, path):
    """From the start of the glitch's leading edge to the start of its trailing edge: the input's
    first rise 1% above 0 V and its last fall 1% below VPWR. The trailing edge itself is left out,
    because it couples a plain gate's output below ground."""
    if inputs[0] > EDGE * vdd:
        raise BenchError(f"{path}: the glitch input starts at {inputs[0]:g} V, not at 0 V")
    low, high = crossings(times, inputs, EDGE * vdd), crossings(times, inputs, (1 - EDGE) * vdd)
    for found, level in ((low, EDGE * vdd), (high, (1 - EDGE) * vdd)):
        if [rising for _, rising in found] != [True, False]:
            raise BenchError(f"{path}: the glitch input crosses {level:g} V {len(found)} times, "
                             "where one glitch from 0 V to VPWR and back crosses it once up and once down")
    return low[0][0], high[1][0]


def lowest(times, values, start, end):
    """The least value from start to end, the ends taken by linear interpolation."""
    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                span = times[k] - times[k - 1]
                return values[k] if span == 0 else values[k - 1] + (t - times[k - 1]) / span * (values[k] - values[k - 1])
        return values[-1]

    inside = [value for t, value in zip(times, values) if start <= t <= end]
    return min(inside + [at(start), at(end)])


def figures(path, vdd):
    """Lowest Y over VPWR from the glitch's leading edge to its trailing edge, for each gate and input.

    The reinforced gate is given at its worse input. The plain gate's figure holds both inputs' values,
    so that each is judged: the glitch on either input must take it below half the supply."""
    wave = read_wave(path)
    times = next(iter(wave.values()))
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: the first column is not a rising time scale")
    start, end = window(times, vector(wave, INPUT, path), vdd, path)

    values = {}
    for prefix, outputs, taken in GATES:
        each = {pin: lowest(times, vector(wave, name, path), start, end) / vdd for pin, name in outputs.items()}
        for pin, value in each.items():
            values[f"{prefix}_{pin}_low_frac"] = value
        values[f"{prefix}_low_frac"] = min(each.values()) if taken == "worse" else list(each.values())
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
