"""Upset and mid-level windows from the written waveforms, and the Clopper-Pearson interval of a rate."""

import bisect
import math

# an output is wrong when it sits on the wrong side of half VPWR for more than this part of a window
WRONG = 0.10
# a mid-level pulse lies between these parts of VPWR for longer than MID_TIME
MID = (0.2, 0.8)
MID_TIME = 1e-9
# a run's window holds every version's noiseless wrong-side time within this part of the allowance
MARGIN = 0.8
# the longest run that a size is looked for up to, windows
LONGEST = 100000


class CountError(Exception):
    pass


def clip(times, values, t0, t1):
    """the samples inside [t0, t1], with the waveform interpolated at both ends"""
    # a femtosecond of rounding in the window's ends is not a short waveform
    t0 = times[0] if times[0] - 1e-15 <= t0 < times[0] else t0
    t1 = times[-1] if times[-1] < t1 <= times[-1] + 1e-15 else t1
    if t0 < times[0] or t1 > times[-1]:
        raise CountError(f"the waveform runs from {times[0]:.4e} s to {times[-1]:.4e} s and does not cover "
                         f"{t0:.4e} s to {t1:.4e} s")

    def at(t):
        i = bisect.bisect_right(times, t)
        if i >= len(times):
            return values[-1]
        if i == 0:
            return values[0]
        ta, tb = times[i - 1], times[i]
        return values[i - 1] + (values[i] - values[i - 1]) * (t - ta) / (tb - ta) if tb > ta else values[i]

    first, last = bisect.bisect_right(times, t0), bisect.bisect_left(times, t1)
    return [t0, *times[first:last], t1], [at(t0), *values[first:last], at(t1)]


def inside(va, vb, low, high):
    """the part (s0, s1) of a linear segment from va to vb that lies strictly between low and high, or None"""
    if va == vb:
        return (0.0, 1.0) if low < va < high else None
    s_low, s_high = (low - va) / (vb - va), (high - va) / (vb - va)
    s0, s1 = max(0.0, min(s_low, s_high)), min(1.0, max(s_low, s_high))
    return (s0, s1) if s1 > s0 else None


def wrong_time(times, values, t0, t1, threshold, right_high):
    """seconds in [t0, t1] on the wrong side of threshold"""
    ts, vs = clip(times, values, t0, t1)
    low, high = (-math.inf, threshold) if right_high else (threshold, math.inf)
    total = 0.0
    for ta, tb, va, vb in zip(ts, ts[1:], vs, vs[1:]):
        part = inside(va, vb, low, high)
        if part:
            total += (part[1] - part[0]) * (tb - ta)
    return total


def longest_between(times, values, t0, t1, low, high):
    """the longest unbroken time in [t0, t1] that the waveform spends between low and high"""
    ts, vs = clip(times, values, t0, t1)
    longest = run = 0.0
    open_run = False
    for ta, tb, va, vb in zip(ts, ts[1:], vs, vs[1:]):
        part = inside(va, vb, low, high)
        if part is None:
            open_run = False
            continue
        length = (part[1] - part[0]) * (tb - ta)
        run = run + length if open_run and part[0] == 0.0 else length
        longest = max(longest, run)
        open_run = part[1] == 1.0
    return longest


def judge_windows(wave, nodes, expected, start, window, vdd):
    """{version: [(upset, mid-level)] a window}.

    wave is {vector name: [values]} with a 'time' vector, nodes [(version, node, kind, output)] with kind 'output'
    (output naming the comparator output) or 'reinforced', expected [{output: 0 or 1}] a window from start."""
    if "time" not in wave:
        raise CountError("the waveform has no time vector")
    times = wave["time"]
    if any(tb < ta for ta, tb in zip(times, times[1:])):
        raise CountError("the waveform's time falls between two samples")
    stop = start + window * len(expected)
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise CountError(f"the waveform ends at {times[-1]:.4e} s, short of the last window's end {stop:.4e} s")
    versions = []
    for version, *_ in nodes:
        if version not in versions:
            versions.append(version)
    result = {version: [] for version in versions}
    for index, outputs in enumerate(expected):
        t0, t1 = start + index * window, start + (index + 1) * window
        upset = {version: False for version in versions}
        mid = {version: False for version in versions}
        for version, name, kind, output in nodes:
            key = f"v({name})"
            if key not in wave:
                raise CountError(f"the waveform has no vector {key}")
            values = wave[key]
            if kind == "output":
                wrong = wrong_time(times, values, t0, t1, vdd / 2, outputs[output] == 1)
                upset[version] = upset[version] or wrong > WRONG * window
            elif kind != "reinforced":
                raise CountError(f"{name} is watched as '{kind}', neither an output nor a reinforced gate's Y")
            pulse = longest_between(times, values, t0, t1, MID[0] * vdd, MID[1] * vdd)
            mid[version] = mid[version] or pulse > MID_TIME
        for version in versions:
            result[version].append((upset[version], mid[version]))
    return result


def binomial_cdf(k, n, p):
    """P(X <= k) for X of n trials at p"""
    if k < 0:
        return 0.0
    if k >= n:
        return 1.0
    if p <= 0.0:
        return 1.0
    if p >= 1.0:
        return 0.0
    logs = [math.lgamma(n + 1) - math.lgamma(i + 1) - math.lgamma(n - i + 1) + i * math.log(p)
            + (n - i) * math.log1p(-p) for i in range(k + 1)]
    top = max(logs)
    return min(1.0, math.exp(top) * sum(math.exp(value - top) for value in logs))


def clopper_pearson(k, n, confidence=0.95):
    """the exact two-sided interval (low, high) of a rate from k events in n trials"""
    if n < 1 or not 0 <= k <= n:
        raise CountError(f"{k} upsets in {n} windows is not a count")
    tail = (1 - confidence) / 2

    def solve(target, rising):
        low, high = 0.0, 1.0
        for _ in range(200):
            middle = (low + high) / 2
            if (target(middle) > tail) == rising:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    # the lower bound has P(X >= k) = tail, the upper P(X <= k) = tail
    lower = 0.0 if k == 0 else solve(lambda p: 1 - binomial_cdf(k - 1, n, p), True)
    upper = 1.0 if k == n else solve(lambda p: binomial_cdf(k, n, p), False)
    return lower, upper


def settling(times, values, t0, t1, low, high):
    """the time after t0 from which the waveform stays within [low, high] up to t1; it must end there"""
    ts, vs = clip(times, values, t0, t1)
    if not low <= vs[-1] <= high:
        raise CountError(f"the waveform ends its window at {vs[-1]:.4f} V, outside {low:.4f} V to {high:.4f} V")
    for i in range(len(ts) - 1, 0, -1):
        va, vb = vs[i - 1], vs[i]
        if not low <= va <= high:
            edge = high if va > high else low
            return ts[i - 1] + (ts[i] - ts[i - 1]) * (edge - va) / (vb - va) - t0
    return 0.0


def sign_test(first_only, second_only):
    """the exact two-sided p of as uneven a split of the discordant windows, each side at one half"""
    if first_only < 0 or second_only < 0:
        raise CountError(f"{first_only} and {second_only} windows are not counts")
    total = first_only + second_only
    if total == 0:
        return 1.0
    return min(1.0, 2 * binomial_cdf(min(first_only, second_only), total, 0.5))


def window_misses(wrong, upsets, window):
    """Why a window is too short for a run, from the noiseless run at that window: {version: [wrong-side time of
    each window]} and {version: upsets}. Empty when every version stays within MARGIN of the allowance."""
    if not wrong:
        raise CountError("the noiseless run holds no version")
    misses = []
    for version, times in wrong.items():
        if not times:
            raise CountError(f"the noiseless run gives {version} no wrong-side times")
        worst = max(times)
        if worst > MARGIN * WRONG * window:
            misses.append(f"{version} spends {worst * 1e9:.2f} ns on the wrong side without noise, over "
                          f"{MARGIN:.0%} of the {WRONG * window * 1e9:g} ns allowance")
        if upsets.get(version, 0):
            misses.append(f"{version} upsets {upsets[version]} windows without noise")
    return misses


def binomial_pmf(k, n, p):
    if p <= 0.0:
        return float(k == 0)
    if p >= 1.0:
        return float(k == n)
    return math.exp(math.lgamma(n + 1) - math.lgamma(k + 1) - math.lgamma(n - k + 1) + k * math.log(p)
                    + (n - k) * math.log1p(-p))


def sign_power(windows, fraction, split, alpha):
    """The chance that the exact two-sided sign test reaches p < alpha over the given windows, when a fraction of
    them are one-sided and those split split to 1 between the two versions."""
    if windows < 1 or not 0 < fraction <= 1 or not split > 0 or not 0 < alpha < 1:
        raise CountError(f"{windows} windows, d = {fraction}, a split of {split} and p < {alpha} are no sizing")
    share = split / (1 + split)
    power = 0.0
    for total in range(windows + 1):
        weight = binomial_pmf(total, windows, fraction)
        if weight < 1e-15:
            continue
        # the largest count on the smaller side that the test rejects, if any
        edge = -1
        while edge + 1 <= total // 2 and sign_test(edge + 1, total - edge - 1) < alpha:
            edge += 1
        if edge < 0:
            continue
        reject = binomial_cdf(edge, total, share) + 1 - binomial_cdf(total - edge - 1, total, share)
        power += weight * min(reject, 1.0)
    return power


def windows_for_power(fraction, split, alpha, power, step):
    """the smallest whole number of steps of windows whose sign test reaches the power asked"""
    if fraction <= 0:
        raise CountError("the pilot has no window in which only one version of the pair upset, so no size follows")
    windows = step
    while sign_power(windows, fraction, split, alpha) < power:
        windows += step
        if windows > LONGEST:
            raise CountError(f"more than {LONGEST} windows are needed for {power:.0%} power at d = {fraction:.2%}")
    return windows


def split_interval(first_only, second_only, confidence=0.95):
    """the exact interval of the ratio of one version's one-sided windows to the other's, from the Clopper-Pearson
    interval of the first's share of them; None where the share reaches 1"""
    total = first_only + second_only
    if total == 0:
        return 0.0, None
    low, high = clopper_pearson(first_only, total, confidence)
    return low / (1 - low), (high / (1 - high) if high < 1 else None)
