#!/usr/bin/env python3
import argparse
import sys

from spice import BenchError as ThresholdError, judge, read_limits, read_wave, report, vector

INPUT = "v(in)"

# figure prefix and output vector of each swept input
OUTPUTS = (
    ("inv", "v(inv_y)"),
    ("schmitt_inv", "v(schmitt_y)"),
    ("schmitt_nand2_a", "v(nand2_a_y)"),
    ("schmitt_nand2_b", "v(nand2_b_y)"),
)

def crossing(inputs, outputs, level, upward, what):
    """Input level at which the output crosses level, which it must do exactly once and against the input."""
    direction = "upward" if upward else "downward"
    for before, after in zip(inputs, inputs[1:]):
        if (after < before) if upward else (after > before):
            raise ThresholdError(f"{what}: the {direction} input turns back ({before:g} V, then {after:g} V)")

    found = []
    for k in range(1, len(outputs)):
        high_before, high_after = outputs[k - 1] > level, outputs[k] > level
        if high_before != high_after:
            fraction = (level - outputs[k - 1]) / (outputs[k] - outputs[k - 1])
            found.append((inputs[k - 1] + fraction * (inputs[k] - inputs[k - 1]), high_after))

    if not found:
        raise ThresholdError(f"{what}: the output never crosses {level:g} V on the {direction} input")
    if len(found) > 1:
        places = ", ".join(f"{value:.4f}" for value, _ in found[:6])
        raise ThresholdError(f"{what}: the output crosses {level:g} V {len(found)} times on the {direction} input (at {places} V)")
    value, rises = found[0]
    if rises == upward:
        raise ThresholdError(f"{what}: the output {'rises' if rises else 'falls'} through {level:g} V on the {direction} input, "
                             "the wrong sense for an inverting gate")
    return value


def thresholds(parts, vdd):
    """{prefix: (VT+, VT-)} from {output: ((upward inputs, outputs), (downward inputs, outputs))}. Every failure is reported."""
    found, problems = {}, []
    for prefix, name in OUTPUTS:
        pair = []
        for (inputs, values), upward in zip(parts[name], (True, False)):
            try:
                pair.append(crossing(inputs, values, vdd / 2, upward, f"{prefix} {name}"))
            except ThresholdError as error:
                problems.append(str(error))
        found[prefix] = tuple(pair)
    if problems:
        raise ThresholdError("\n".join(problems))
    return found


def ramp_parts(path):
    """A transient of every output against v(in), split at the input's peak, which belongs to both halves."""
    wave = read_wave(path)
    inputs = vector(wave, INPUT, path)
    outputs = {name: vector(wave, name, path) for _, name in OUTPUTS}
    peak = inputs.index(max(inputs))
    if peak == 0 or peak == len(inputs) - 1:
        raise ThresholdError(f"{path}: the input peaks at its {'first' if peak == 0 else 'last'} sample, so it does not rise and fall")
    return {name: ((inputs[:peak + 1], values[:peak + 1]), (inputs[peak:], values[peak:])) for name, values in outputs.items()}


def sweep_parts(paths):
    """DC sweeps, each of one or more outputs against the swept source (the scale, v-sweep).

    Each output needs exactly one upward and one downward sweep among the files."""
    found = {name: ([], []) for _, name in OUTPUTS}
    for path in paths:
        wave = read_wave(path)
        scale = next(iter(wave))
        if scale != "v-sweep":
            raise ThresholdError(f"{path} is not a DC sweep of a voltage source: its scale is {scale}, not v-sweep")
        inputs = wave[scale]
        if inputs[-1] == inputs[0]:
            raise ThresholdError(f"{path}: the swept source ends where it starts ({inputs[0]:g} V)")
        held = [name for _, name in OUTPUTS if name in wave]
        if not held:
            raise ThresholdError(f"{path} has none of the vectors {', '.join(name for _, name in OUTPUTS)} (only {', '.join(wave)})")
        for name in held:
            found[name][inputs[-1] < inputs[0]].append((path, (inputs, wave[name])))

    parts = {}
    for _, name in OUTPUTS:
        for sweeps, direction in zip(found[name], ("upward", "downward")):
            if len(sweeps) != 1:
                where = f" ({', '.join(path for path, _ in sweeps)})" if sweeps else ""
                raise ThresholdError(f"{len(sweeps)} {direction} sweeps of {name}{where}, where exactly one is needed")
        parts[name] = tuple(sweeps[0][1] for sweeps in found[name])
    return parts


def figures(found):
    """Figures by name, the NAND2 taken at its worse input, then each input's own."""
    values = {}
    for prefix, (rise, fall) in found.items():
        values[prefix] = {"vt_rise_v": rise, "vt_fall_v": fall, "hysteresis_v": rise - fall}
    a, b = values.pop("schmitt_nand2_a"), values.pop("schmitt_nand2_b")
    values["schmitt_nand2"] = {
        "vt_rise_v": max(a["vt_rise_v"], b["vt_rise_v"]),
        "vt_fall_v": min(a["vt_fall_v"], b["vt_fall_v"]),
        "hysteresis_v": min(a["hysteresis_v"], b["hysteresis_v"]),
    }
    values["schmitt_nand2_a"], values["schmitt_nand2_b"] = a, b
    return {f"{prefix}_{name}": value for prefix, named in values.items() for name, value in named.items()}


def main(argv):
    parser = argparse.ArgumentParser(prog="thresholds.py", description="input thresholds from ngspice wrdata files")
    parser.add_argument("--vdd", type=float, required=True, help="VPWR in volts; the thresholds are taken at half of it")
    parser.add_argument("--limits", help="judge the figures against this limits file's spec rows")
    parser.add_argument("kind", choices=("ramp", "sweep"), help="ramp: one transient; sweep: DC sweeps up and down")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    if args.kind == "ramp" and len(args.files) != 1:
        parser.error("ramp takes one file")
    if not args.vdd > 0:
        parser.error("--vdd must be above 0")

    try:
        parts = ramp_parts(*args.files) if args.kind == "ramp" else sweep_parts(args.files)
        values = figures(thresholds(parts, args.vdd))
        misses = judge(values, read_limits(args.limits, "thresholds"), "V") if args.limits else []
    except ThresholdError as error:
        for line in str(error).split("\n"):
            print(f"thresholds: {line}", file=sys.stderr)
        return 1
    return report("thresholds", values, misses)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
