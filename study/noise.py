"""Seeded input noise for the upset study, written as PWL files that ngspice includes.

Each input gets white Gaussian noise sampled on a fixed grid, plus the random-telegraph noise of two traps of
opposite sign. The same seed gives byte-identical files, which ngspice's trnoise cannot promise."""

import math
import random
import sys
from pathlib import Path

# the paper's 10 mV of Gaussian noise against 50 mV of telegraph amplitude
SIGMA_PER_AMPLITUDE = 0.2

# mean time a trap stays captured and stays empty, s
TAU_ON = 20e-9
TAU_OFF = 1e-6

# the first runs' grid, and the grid of every run after them: noise coupled from a gate driver's switching node
# has edges of a nanosecond or more, and the finer grid cost three times the time points
FIRST_GRID = 1e-10
GRID = 5e-10


class NoiseError(Exception):
    pass


def samples(seed, count, amplitude, step, tau_on=TAU_ON, tau_off=TAU_OFF):
    """[volts] at 0, step, 2 step ...: Gaussian of sigma SIGMA_PER_AMPLITUDE times amplitude, plus amplitude times
    the difference of two telegraph states, each trap starting empty"""
    if count < 2:
        raise NoiseError(f"{count} noise samples, at least 2 are needed")
    if amplitude < 0 or not math.isfinite(amplitude):
        raise NoiseError(f"the telegraph amplitude {amplitude} V is not a level")
    capture, release = step / tau_off, step / tau_on
    if not (0 < capture < 1 and 0 < release < 1):
        raise NoiseError(f"a step of {step:g} s is too long for dwell times of {tau_on:g} s and {tau_off:g} s")

    draw = random.Random(seed)
    sigma = SIGMA_PER_AMPLITUDE * amplitude
    up = down = 0
    values = []
    for _ in range(count):
        values.append(sigma * draw.gauss(0.0, 1.0) + amplitude * (up - down))
        up = (draw.random() < capture) if not up else (draw.random() >= release)
        down = (draw.random() < capture) if not down else (draw.random() >= release)
    return values


def stamp(time, step):
    """a sample's time in five digits where they give it exactly, as every batch so far has it, else in ten"""
    text = f"{time:.4e}"
    return text if abs(float(text) - time) < step * 1e-6 else f"{time:.9e}"


def pwl_lines(name, plus, minus, values, step):
    """a voltage source of the samples, one point a line, at whole multiples of the step"""
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {stamp(index * step, step)} {value:.5f}" for index, value in enumerate(values)]
    return lines + ["+ )"]


def text(name, plus, minus, seed, stop, amplitude, step, ramp=0.0):
    """the file of one noise source from 0 to stop, its samples scaled up from 0 over the first ramp seconds"""
    count = int(round(stop / step)) + 1
    if abs((count - 1) * step - stop) > step * 1e-6:
        raise NoiseError(f"the run of {stop:g} s is not a whole number of {step:g} s steps")
    values = samples(seed, count, amplitude, step)
    if ramp > 0:
        values = [value * min(1.0, index * step / ramp) if index else 0.0 for index, value in enumerate(values)]
    return "\n".join(pwl_lines(name, plus, minus, values, step)) + "\n"


def write(path, name, plus, minus, seed, stop, amplitude, step):
    Path(path).write_text(text(name, plus, minus, seed, stop, amplitude, step))
    return int(round(stop / step)) + 1


def input_seed(seed, index):
    """the seed of the index-th input's noise in a batch of the given seed"""
    return seed * 1000 + index


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="study/noise.py", description="one input's noise source as a PWL file")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="telegraph amplitude, V")
    parser.add_argument("--stop", type=float, required=True, help="end of the run, ns")
    parser.add_argument("--grid", type=float, default=GRID * 1e9, help="time between samples, ns")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        count = write(args.out, "vnoise", "plus", "minus", args.seed, args.stop * 1e-9, args.amplitude,
                      args.grid * 1e-9)
    except (NoiseError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"noise: {count} samples written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
