#!/usr/bin/env python3
import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import count
import deck
import noise
import record
from deck import spice

# a batch whose transient needs more time points than this a simulated window is stopped and fails
POINTS_PER_WINDOW = 10000

# a window of the settling run, long enough for the slowest version at the slowest corner
SETTLE_WINDOW = 20e-9
# an output has settled once it stays within this part of VPWR of its rail
SETTLED = 0.1


class StudyError(Exception):
    pass


def setup(args, simulated=True):
    """the corner, the design and, where it is simulated, each cell's netlist"""
    try:
        corner = spice.pick_corners(args.limits, [args.corner])[0]
        design = deck.read_design(args.block, args.liberty)
        deck.check_vectors(design, deck.VECTORS)
        cells = {cell for version in deck.cells_of(design).values() for cell in version.values()} if simulated else []
        netlists = {cell: spice.netlist(Path(args.netlists), cell) for cell in sorted(cells)}
    except (spice.BenchError, deck.DeckError) as error:
        raise StudyError(str(error)) from None
    return corner, design, netlists


def ngspice(work, name):
    """runs work/name.sp in one ngspice process of one thread; the log and the seconds it took"""
    log = work / f"{name}.log"
    began = time.monotonic()
    try:
        code = spice.ngspice(work, f"{name}.sp", log)
    except spice.BenchError as error:
        raise StudyError(str(error)) from None
    seconds = time.monotonic() - began
    if code != 0:
        raise StudyError(f"ngspice exited with {code}, see {log}")
    return log, seconds


def read_log(log, name, stop, limit):
    """{figure: value} of a batch, failing when its watchdog stopped it"""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"{log} cannot be read: {error.strerror}") from None
    # an error of the transient itself comes first; after a watchdog stop the measures fail as well
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("upset: "):
            break
        if spice.ERROR.search(line):
            raise StudyError(f"{log}:{number}: ngspice reports: {line.strip()}")
    found = {key: re.findall(rf"(?m)^upset: {key} = (\S+)\s*$", text) for key in ("points", "reached")}
    if any(len(values) != 1 or not spice.NUMBER.fullmatch(values[0]) for values in found.values()):
        raise StudyError(f"{log}: no single count of time points and time reached")
    points, reached = (float(found[key][0]) for key in ("points", "reached"))
    if reached < stop * (1 - 1e-9) and points >= limit:
        raise StudyError(f"{log}: the watchdog stopped the transient after {points:.0f} time points (the limit is "
                         f"{limit}) at {reached * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    if reached < stop * (1 - 1e-9):
        raise StudyError(f"{log}: the transient ended at {reached * 1e9:.3f} ns of {stop * 1e9:.3f} ns after "
                         f"{points:.0f} time points, under the watchdog's limit of {limit}")
    wanted = [f"charge_{prefix}" for prefix, _ in deck.VERSIONS.values()]
    try:
        figures = spice.read_figures(log, "upset", ["points", "reached", *wanted])
    except spice.BenchError as error:
        raise StudyError(str(error)) from None
    if f"study: done {name}" not in text:
        raise StudyError(f"{log}: the session did not finish {name}")
    return figures


def nodes_counted(design):
    outputs = {deck.node(prefix, net): net for prefix, _ in deck.VERSIONS.values() for net in deck.OUTPUTS}
    return [(version, item, kind, outputs.get(item)) for version, item, kind in deck.watched(design)]


def expected(start, windows):
    return [deck.expected(deck.VECTORS[index % len(deck.VECTORS)]) for index in range(start, start + windows)]


def batch(work, corner, design, netlists, number, start, windows, window, seed, amplitude, points):
    """Writes and runs batch number, windows start ... start + windows - 1 with the given noise seed, and counts it."""
    name, limit, texts = batch_files(corner, design, netlists, start, windows, window, seed, amplitude, points)
    work.mkdir(parents=True, exist_ok=True)
    for file, text in texts.items():
        (work / file).write_text(text)
    began = time.time()
    log, seconds = ngspice(work, name)
    return collect(log, work / f"{name}.txt", name, corner, design, start, windows, window, limit) | \
        {"number": number, "seed": seed, "seconds": seconds, "began": began, "ended": time.time(),
         "deck": record.fingerprint(texts, netlists)}


def batch_files(corner, design, netlists, start, windows, window, seed, amplitude, points):
    """the name, watchdog limit and {file: text} of a batch: its noise files, circuit and control block"""
    name = f"batch_{start:05d}"
    stop = windows * window
    texts, noisy = {}, {}
    for index, net in enumerate(design.inputs):
        file = f"{name}_noise_{deck.node('in', net)}.pwl"
        clean = deck.node("in", net)
        texts[file] = noise.text(deck.noise_name(net), clean, f"s{clean}", noise.input_seed(seed, index), stop,
                                 amplitude)
        noisy[net] = file
    limit = points * windows
    texts[f"{name}.cir"] = deck.circuit(corner, design, netlists, deck.VECTORS, start, windows, window, noisy)
    texts[f"{name}.sp"] = deck.session(name, design, stop, limit, inputs=True)
    return name, limit, texts


def collect(log, wave_path, name, corner, design, start, windows, window, limit):
    """the counts and energies of a batch from its log and its waveforms"""
    figures = read_log(log, name, windows * window, limit)
    try:
        wave = spice.read_wave(wave_path)
        judged = count.judge_windows(wave, nodes_counted(design), expected(start, windows), 0.0, window,
                                     corner["vdd"])
    except (spice.BenchError, count.CountError) as error:
        raise StudyError(f"{wave_path}: {error}") from None
    energy = {prefix: -corner["vdd"] * figures[f"charge_{prefix}"] for prefix, _ in deck.VERSIONS.values()}
    found = re.search(r"(?m)^(ngspice-\S+) done", log.read_text(errors="replace"))
    return {"start": start, "windows": windows, "points": figures["points"], "energy": energy, "judged": judged,
            "version": found[1] if found else "ngspice"}


def summarise(corner, amplitude, window, results, began, argv, made_at):
    windows = sum(result["windows"] for result in results)
    versions = {}
    for version, (prefix, _) in deck.VERSIONS.items():
        flags = [flag for result in results for flag in result["judged"][version]]
        upsets = sum(upset for upset, _ in flags)
        low, high = count.clopper_pearson(upsets, windows)
        versions[version] = {"upsets": upsets, "rate": upsets / windows, "low": low, "high": high,
                             "mid": sum(mid for _, mid in flags),
                             "energy": sum(result["energy"][prefix] for result in results) / windows,
                             "flags": "".join("U" if upset else "." for upset, _ in flags),
                             "mids": "".join("M" if mid else "." for _, mid in flags)}
    return {"corner": corner["name"], "amplitude": amplitude, "sigma": noise.SIGMA_PER_AMPLITUDE * amplitude,
            "tau_on": noise.TAU_ON, "tau_off": noise.TAU_OFF, "window": window, "windows": windows,
            "batches": len(results), "versions": versions, "points": sum(result["points"] for result in results),
            "batch_seconds": sum(result["seconds"] for result in results), "wall_seconds": time.monotonic() - began,
            "seeds": [result["seed"] for result in results], "command": ["python3", "study/run.py", *argv],
            "commit": made_at, "ngspice": ngspice_version(results)}


def commit_id():
    """HEAD's short hash, with -dirty when the work tree differs from it outside the study's records"""
    head, changed = spice.head(["study/records"])
    if head is None:
        return "none"
    return head + "-dirty" * changed


def commit():
    found = commit_id()
    if found == "none":
        return "outside a git work tree"
    return found.replace("-dirty", ", with uncommitted changes")


def ngspice_version(results):
    versions = {result.get("version") for result in results}
    return versions.pop() if len(versions) == 1 else "ngspice"


def window_of(args):
    window = round(args.window * 1e-9 / noise.STEP) * noise.STEP
    if window <= 0 or abs(window - args.window * 1e-9) > 1e-15:
        raise StudyError(f"a window of {args.window} ns is not a whole number of noise steps")
    return window


def run_deck(args, argv):
    """writes one batch of windows from --start without running it"""
    corner, design, netlists = setup(args)
    name, limit, texts = batch_files(corner, design, netlists, args.start, args.windows, window_of(args), args.seed,
                                     args.amplitude, args.points)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    for file, text in texts.items():
        (work / file).write_text(text)
    print(f"study: {work / name}.cir and .sp written, at most {limit} time points")
    return 0


def numbers_of(text, batches):
    try:
        picked = sorted({int(word) for word in text.split(",")}) if text else []
    except ValueError:
        raise StudyError(f"--rerun {text} is no list of batch numbers") from None
    outside = [number for number in picked if not 0 <= number < batches]
    if outside:
        raise StudyError(f"the run has batches 0 to {batches - 1}, not {', '.join(map(str, outside))}")
    return picked


def check_recorded(recorded, numbers, corner, design, netlists, args, window):
    """every recorded batch of the run must come from the deck that this tree writes for it"""
    stale = []
    for number in numbers:
        entry = recorded.get(number)
        if entry is None:
            continue
        if entry["failed"]:
            raise StudyError(f"batch {number} (seed {entry['seed']}) failed when it ran: {entry['reason']}")
        _, _, texts = batch_files(corner, design, netlists, number * args.batch, args.batch, window,
                                  args.seed + number, args.amplitude, args.points)
        if record.fingerprint(texts, netlists) != entry["deck"]:
            stale.append(str(number))
    if stale:
        raise StudyError(f"batches {', '.join(stale)} of {args.record} were run from another deck: the deck writer, "
                         f"the noise or the cell netlists have changed since, so the record cannot be extended")


def same_as_recorded(result, entry):
    """the windows of a batch run again, against its record line"""
    differ = []
    for version, (prefix, _) in deck.VERSIONS.items():
        flags = result["judged"][version]
        again = ("".join("U" if upset else "." for upset, _ in flags), "".join("M" if mid else "." for _, mid in flags))
        if again != (entry[f"upset_{prefix}"], entry[f"mid_{prefix}"]):
            differ.append(f"{version} {again[0]} {again[1]} against {entry[f'upset_{prefix}']} "
                          f"{entry[f'mid_{prefix}']}")
        # the record keeps seven digits of each energy
        energy, kept = result["energy"][prefix], entry[f"energy_{prefix}"]
        if abs(energy - kept) > 1e-6 * abs(kept):
            differ.append(f"{version} {energy:.6e} J against {kept:.6e} J")
    return differ


def run_study(args, argv):
    """The batches of a run, side by side. With a record, batches recorded already are not run again unless
    --rerun names them, and every batch is recorded as it ends, so that a stopped run goes on where it stopped."""
    corner, design, netlists = setup(args)
    if args.windows % args.batch:
        raise StudyError(f"{args.windows} windows are not a whole number of batches of {args.batch}")
    window = window_of(args)
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    began, made_at = time.monotonic(), commit_id()
    numbers = range(args.windows // args.batch)
    again = numbers_of(args.rerun, len(numbers))
    recorded = {}
    if args.record:
        if args.versions:
            raise StudyError("a record holds every version, and --versions is for a pilot without one")
        try:
            recorded = record.open_run(args.record, record.head_of(corner["name"], args.amplitude, window,
                                                                   args.batch, args.seed, args.windows))
            check_recorded(recorded, numbers, corner, design, netlists, args, window)
        except record.RecordError as error:
            raise StudyError(str(error)) from None
    elif again:
        raise StudyError("--rerun compares batches with a record, and no --record is given")
    missing = [number for number in again if number not in recorded]
    if missing:
        raise StudyError(f"batches {', '.join(map(str, missing))} are not recorded, so they cannot be run again")
    todo = [number for number in numbers if number not in recorded or number in again]
    if args.record:
        print(f"study: {len(todo)} of {len(numbers)} batches to run, {len(recorded)} recorded in {args.record}")

    results, failures = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(batch, work / f"b{number:03d}", corner, design, netlists, number, number * args.batch,
                               args.batch, window, args.seed + number, args.amplitude, args.points): number
                   for number in todo}
        for future in as_completed(futures):
            number = futures[future]
            try:
                result = future.result()
            except StudyError as error:
                failures.append(f"batch {number} (seed {args.seed + number}): {error}")
                if args.record and number not in recorded:
                    _, _, texts = batch_files(corner, design, netlists, number * args.batch, args.batch, window,
                                              args.seed + number, args.amplitude, args.points)
                    record.append(args.record, record.failed_line(number, args.seed + number, number * args.batch,
                                                                  record.fingerprint(texts, netlists), made_at,
                                                                  str(error)))
                continue
            if number in recorded:
                differ = same_as_recorded(result, recorded[number])
                if differ:
                    failures.append(f"batch {number} (seed {args.seed + number}) run again differs from its record: "
                                    + "; ".join(differ))
                else:
                    print(f"study: batch {number} run again gives its recorded windows")
                continue
            results.append(result)
            if args.record:
                record.append(args.record, record.line_of(result, result["deck"], made_at))
    for line in failures:
        print(f"study: {line}", file=sys.stderr)
    if failures:
        raise StudyError(f"{len(failures)} of {len(todo)} batches failed")

    if args.record:
        try:
            summary = record.summary(args.record, args.windows)
        except record.RecordError as error:
            raise StudyError(str(error)) from None
    else:
        results.sort(key=lambda result: result["number"])
        summary = summarise(corner, args.amplitude, window, results, began, argv, commit())
    return finish(work, corner, args, window, summary)


def run_collect(args, argv):
    """The batches that a stopped run had finished in --work, up to --windows. Without a record, every batch of
    that many windows must have finished and they are summed, each timed between its files. With a record, the
    finished batches not yet in it are added, once their files are checked against the deck that this tree
    writes for them, and the record's longest run of batches from batch 0 is summed."""
    corner, design, netlists = setup(args, simulated=bool(args.record))
    if args.windows % args.batch:
        raise StudyError(f"{args.windows} windows are not a whole number of batches of {args.batch}")
    if not args.made_at:
        raise StudyError("collect needs --made-at, the commit that the run was started at")
    window = window_of(args)
    work = Path(args.work).resolve()
    recorded = {}
    if args.record:
        try:
            recorded = record.open_run(args.record, record.head_of(corner["name"], args.amplitude, window, args.batch,
                                                                   args.seed, args.windows))
        except record.RecordError as error:
            raise StudyError(str(error)) from None
    results, first, last = [], None, None
    for number, start in enumerate(range(0, args.windows, args.batch)):
        if number in recorded:
            continue
        folder, name = work / f"b{number:03d}", f"batch_{start:05d}"
        try:
            began, ended = (folder / f"{name}.sp").stat().st_mtime, (folder / f"{name}.txt").stat().st_mtime
        except OSError:
            if args.record:
                continue
            raise StudyError(f"batch {number} ({folder}) has not finished") from None
        result = collect(folder / f"{name}.log", folder / f"{name}.txt", name, corner, design, start, args.batch,
                         window, args.points * args.batch)
        result |= {"number": number, "seed": args.seed + number, "seconds": ended - began, "began": began,
                   "ended": ended}
        if args.record:
            _, _, texts = batch_files(corner, design, netlists, start, args.batch, window, args.seed + number,
                                      args.amplitude, args.points)
            try:
                found = {file: (folder / file).read_text() for file in texts}
            except OSError as error:
                raise StudyError(f"batch {number}: {error.filename} cannot be read: {error.strerror}") from None
            deck_id = record.fingerprint(texts, netlists)
            if record.fingerprint(found, netlists) != deck_id:
                raise StudyError(f"batch {number} in {folder} was run from another deck than this tree writes")
            record.append(args.record, record.line_of(result, deck_id, args.made_at))
            print(f"study: batch {number} added to {args.record}")
        results.append(result)
        first, last = min(first or began, began), max(last or ended, ended)
    if args.record:
        try:
            summary = record.summary(args.record)
        except record.RecordError as error:
            raise StudyError(str(error)) from None
    else:
        summary = summarise(corner, args.amplitude, window, results, time.monotonic(), argv, args.made_at)
        summary["wall_seconds"] = last - first
    return finish(work, corner, args, window, summary)


def finish(work, corner, args, window, summary):
    (work / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    lines = []
    for index in range(summary["windows"]):
        a, b = deck.VECTORS[index % len(deck.VECTORS)]
        flags = " ".join(figures["flags"][index] + figures["mids"][index] for figures in summary["versions"].values())
        lines.append(f"{index} {a} {b} {flags}")
    (work / "windows.txt").write_text("window A B " + " ".join(prefix for prefix, _ in deck.VERSIONS.values())
                                      + "\n" + "\n".join(lines) + "\n")
    done = f" of {summary['target']}" if "target" in summary else ""
    print(f"study: {corner['name']}, telegraph amplitude {args.amplitude:g} V, {summary['windows']}{done} windows of "
          f"{window * 1e9:g} ns in {summary['batches']} batches, {summary['wall_seconds']:.0f} s")
    for version, figures in summary["versions"].items():
        print(f"study: {version}: {figures['upsets']} upsets, {figures['rate']:.2%} ({figures['low']:.2%} to "
              f"{figures['high']:.2%}), {figures['mid']} mid-level windows, {figures['energy'] * 1e12:.3f} pJ a window")
    for line in summary.get("failures", []):
        print(f"study: failed, and outside these windows: {line}")
    key = f"{corner['name']}_{args.amplitude:g}".replace(".", "p")
    for version, (prefix, _) in deck.VERSIONS.items():
        print(f"{key}_{prefix}_upsets = {summary['versions'][version]['upsets']}")
    return 0


def run_settle(args, argv):
    """one loop of the vector list without noise, each window SETTLE_WINDOW long"""
    corner, design, netlists = setup(args, simulated=not args.wave)
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    made_at = commit()
    name = "settle"
    windows = len(deck.VECTORS)
    stop = windows * SETTLE_WINDOW
    limit = args.points * windows
    wave_path = Path(args.wave) if args.wave else work / f"{name}.txt"
    if args.wave and args.log:
        # waveforms read again: the run's time is the one between its files, its commit the one given
        log, seconds = Path(args.log), None
        deck_file = log.with_suffix(".sp")
        if deck_file.is_file() and wave_path.is_file():
            seconds = wave_path.stat().st_mtime - deck_file.stat().st_mtime
        made_at = args.made_at or made_at
    elif args.wave or args.log:
        raise StudyError("settle takes both --wave and --log, or neither")
    else:
        (work / f"{name}.cir").write_text(deck.circuit(corner, design, netlists, deck.VECTORS, 0, windows,
                                                       SETTLE_WINDOW, {}))
        (work / f"{name}.sp").write_text(deck.session(name, design, stop, limit))
        log, seconds = ngspice(work, name)
    read_log(log, name, stop, limit)
    vdd = corner["vdd"]
    found, wrong = {}, {}
    try:
        wave = spice.read_wave(wave_path)
        times = spice.vector(wave, "time", wave_path)
        for version, (prefix, _) in deck.VERSIONS.items():
            worst = (-float("inf"), None)
            wrong[version] = []
            for index, outputs in enumerate(expected(0, windows)):
                t0 = index * SETTLE_WINDOW
                longest = 0.0
                for net, value in outputs.items():
                    values = spice.vector(wave, f"v({deck.node(prefix, net)})", wave_path)
                    band = (0.0 - vdd, SETTLED * vdd) if value == 0 else ((1 - SETTLED) * vdd, 2 * vdd)
                    settled = count.settling(times, values, t0, t0 + SETTLE_WINDOW, *band)
                    settled -= deck.EDGE_START + deck.EDGE / 2
                    worst = max(worst, (settled, f"{net} at A = {deck.VECTORS[index][0]}, B = {deck.VECTORS[index][1]}"),
                                key=lambda item: item[0])
                    longest = max(longest, count.wrong_time(times, values, t0, t0 + SETTLE_WINDOW, vdd / 2, value == 1))
                wrong[version].append(longest)
            # an output that settles before its input's 50 % point counts as settled at once
            found[version] = (max(worst[0], 0.0), worst[1])
    except (spice.BenchError, count.CountError) as error:
        raise StudyError(f"{wave_path}: {error}") from None
    # the wrong side is counted from the window's start, as the upset counter does
    summary = {"corner": corner["name"], "seconds": seconds, "commit": made_at,
               "settling": {version: {"time": value, "where": where, "wrong": wrong[version]}
                            for version, (value, where) in found.items()},
               "command": ["python3", "study/run.py", *argv]}
    (work / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    for version, (value, where) in found.items():
        print(f"study: {version} settles within {value * 1e9:.3f} ns at {corner['name']} (slowest: {where}), "
              f"at most {max(wrong[version]) * 1e9:.3f} ns on the wrong side")
    for version, (prefix, _) in deck.VERSIONS.items():
        print(f"{corner['name']}_{prefix}_settling_ns = {found[version][0] * 1e9:.4f}")
    return 0


def run_count(args, argv):
    """counts one batch that has run already, from its log and waveforms"""
    corner, design, _ = setup(args, simulated=False)
    if not args.wave or not args.log:
        raise StudyError("count needs --wave and --log")
    window = args.window * 1e-9
    result = collect(Path(args.log), Path(args.wave), args.name, corner, design, args.start, args.windows, window,
                     args.points * args.windows)
    for offset in range(args.windows):
        print(f"window {args.start + offset}: " + ", ".join(
            f"{version} {'upset' if result['judged'][version][offset][0] else 'held'}"
            + (" mid-level" if result['judged'][version][offset][1] else "") for version in deck.VERSIONS))
    for version, (prefix, _) in deck.VERSIONS.items():
        flags = result["judged"][version]
        print(f"{prefix}_upsets = {sum(upset for upset, _ in flags)}")
        print(f"{prefix}_mid = {sum(mid for _, mid in flags)}")
        print(f"{prefix}_energy_pj = {result['energy'][prefix] / args.windows * 1e12:.6f}")
    return 0


def run_interval(args, argv):
    try:
        low, high = count.clopper_pearson(args.upsets, args.windows)
    except count.CountError as error:
        raise StudyError(str(error)) from None
    print(f"{low:.3%} to {high:.3%}".replace("%", " %"))
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="study/run.py", description="upset study of the comparator in ngspice")
    parser.add_argument("mode", choices=("run", "settle", "count", "interval", "deck", "collect"))
    parser.add_argument("--corner", default="tt_025C_3v30")
    parser.add_argument("--amplitude", type=float, default=0.0, help="telegraph amplitude, V")
    parser.add_argument("--window", type=float, default=32.0, help="window, ns")
    parser.add_argument("--windows", type=int, default=10)
    parser.add_argument("--batch", type=int, default=10, help="windows a batch")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first batch; batch k takes seed + k")
    parser.add_argument("--jobs", type=int, default=1, help="batches run at once, one ngspice process each")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--block", default="block/netlist/comparator_reinforced.v")
    parser.add_argument("--liberty", default="lib/zh33__tt_025C_3v30.lib", help="Liberty that gives the cell functions")
    parser.add_argument("--limits", default="signoff/zh33.limits.toml")
    parser.add_argument("--work", default="build/study/run")
    parser.add_argument("--points", type=int, default=POINTS_PER_WINDOW, help="watchdog, time points a window")
    parser.add_argument("--upsets", type=int, default=0, help="interval: upsets counted in --windows")
    parser.add_argument("--start", type=int, default=0, help="count: the batch's first window")
    parser.add_argument("--name", default="batch_00000", help="count: the batch's name in its log")
    parser.add_argument("--wave", help="count, settle: waveforms written already")
    parser.add_argument("--log", help="count, settle: the ngspice log of those waveforms")
    parser.add_argument("--made-at", help="collect: the commit that the run was started at")
    parser.add_argument("--record", help="run, collect: the run's record of finished batches, created when missing")
    parser.add_argument("--rerun", help="run: recorded batches to run again and compare with the record, as 3,7")
    parser.add_argument("--versions", help="only these versions, by prefix (a pilot): "
                                           + ", ".join(f"{prefix} {version}" for version, (prefix, _) in deck.VERSIONS.items()))
    args = parser.parse_args(argv)
    if args.versions:
        picked = args.versions.split(",")
        unknown = [prefix for prefix in picked if prefix not in [prefix for prefix, _ in deck.VERSIONS.values()]]
        if unknown:
            print(f"study: no version {', '.join(unknown)}", file=sys.stderr)
            return 1
        deck.VERSIONS = {version: item for version, item in deck.VERSIONS.items() if item[0] in picked}
    try:
        modes = {"settle": run_settle, "count": run_count, "run": run_study, "interval": run_interval, "deck": run_deck,
                 "collect": run_collect}
        return modes[args.mode](args, argv)
    except StudyError as error:
        for line in str(error).split("\n"):
            print(f"study: {line}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
