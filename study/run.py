#!/usr/bin/env python3
import argparse
import json
import math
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

# an output has settled once it stays within this part of VPWR of its rail
SETTLED = 0.1

# the time over which an injected current rises from zero to its drawn samples
RAMP = 2e-9


class StudyError(Exception):
    pass


class Plan:
    """What a run holds fixed: corner, design, cell netlists, versions, noise grid and place, level, window, windows
    a batch, first seed and watchdog. Batch k starts at window k times the batch and takes the first seed plus k."""

    def __init__(self, args, corner, design, netlists, window):
        self.corner, self.design, self.netlists, self.window = corner, design, netlists, window
        self.prefixes, self.grid, self.place = prefixes_of(args), grid_of(args), args.place
        self.bypass, self.process = args.bypass, args.process
        self.amplitude, self.size, self.seed, self.points = args.amplitude, args.batch, args.seed, args.points

    def files(self, start, windows, seed):
        """the name, watchdog limit and {file: text} of a batch: its noise files, and the circuit and control block of
        each of its decks, one for every version or one for the batch"""
        name = f"batch_{start:05d}"
        stop = windows * self.window
        texts, noisy, injected = {}, {}, {}
        try:
            if self.place == "node":
                # the current starts from zero, since a batch stopped at its operating point on a current
                # present from the start
                for index, net in enumerate(deck.internal_nets(self.design)):
                    file = f"{name}_noise_{deck.reference(net)}.pwl"
                    texts[file] = noise.text(f"v{deck.reference(net)}", deck.reference(net), "0",
                                             noise.input_seed(seed, index), stop, self.amplitude, self.grid, RAMP)
                    injected[net] = file
            else:
                for index, net in enumerate(self.design.inputs):
                    file = f"{name}_noise_{deck.node('in', net)}.pwl"
                    clean = deck.node("in", net)
                    texts[file] = noise.text(deck.noise_name(net), clean, f"s{clean}",
                                             noise.input_seed(seed, index), stop, self.amplitude, self.grid)
                    noisy[net] = file
        except noise.NoiseError as error:
            raise StudyError(str(error)) from None
        limit = self.points * windows
        for each, prefixes in self.decks(name):
            texts[f"{each}.cir"] = deck.circuit(self.corner, self.design, self.netlists, deck.VECTORS, start, windows,
                                                self.window, noisy, prefixes, self.bypass, injected)
            texts[f"{each}.sp"] = deck.session(each, self.design, stop, limit, self.grid, prefixes, inputs=True,
                                               place=self.place)
        return name, limit, texts

    def decks(self, name):
        """[(deck name, versions)] of a batch"""
        if self.process == "version":
            return [(f"{name}_{prefix}", [prefix]) for prefix in self.prefixes]
        return [(name, self.prefixes)]

    def gather(self, work, name, start, windows, limit):
        """the counts and energies of a batch from the logs and waveforms of its decks"""
        results = [collect(work / f"{each}.log", work / f"{each}.txt", each, self.corner, self.design, start, windows,
                           self.window, limit, prefixes, self.place) for each, prefixes in self.decks(name)]
        versions = {result["version"] for result in results}
        return {"start": start, "windows": windows, "points": sum(result["points"] for result in results),
                "energy": {prefix: value for result in results for prefix, value in result["energy"].items()},
                "judged": {version: flags for result in results for version, flags in result["judged"].items()},
                "version": versions.pop() if len(versions) == 1 else "ngspice"}

    def batch_files(self, number):
        return self.files(number * self.size, self.size, self.seed + number)

    def fingerprint(self, number):
        _, _, texts = self.batch_files(number)
        return record.fingerprint(texts, self.netlists)

    def head(self, target):
        return record.head_of(self.corner["name"], self.amplitude, self.window, self.size, self.seed, target,
                              self.prefixes, self.grid, self.place, self.bypass, self.process)


def prefixes_of(args):
    prefixes = args.versions.split(",")
    try:
        deck.picked(prefixes)
    except deck.DeckError as error:
        raise StudyError(str(error)) from None
    return prefixes


def grid_of(args):
    if not args.grid > 0:
        raise StudyError(f"a noise grid of {args.grid} ns is not a time step")
    return args.grid * 1e-9


def window_of(args):
    grid = grid_of(args)
    window = round(args.window * 1e-9 / grid) * grid
    if window <= 0 or abs(window - args.window * 1e-9) > 1e-15:
        raise StudyError(f"a window of {args.window} ns is not a whole number of noise steps of {args.grid:g} ns")
    return window


def setup(args, simulated=True):
    """the corner, the design and, where it is simulated, each cell's netlist"""
    if args.place not in deck.PLACES:
        raise StudyError(f"no noise place {args.place}, only {', '.join(deck.PLACES)}")
    try:
        corner = spice.pick_corners(args.limits, [args.corner])[0]
        design = deck.read_design(args.block, args.liberty)
        deck.check_vectors(design, deck.VECTORS)
        cells = {cell for version in deck.cells_of(design, prefixes_of(args)).values() for cell in version.values()}
        netlists = {cell: spice.netlist(Path(args.netlists), cell) for cell in sorted(cells)} if simulated else {}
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


def read_log(log, name, stop, limit, prefixes):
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
    wanted = [f"charge_{prefix}" for prefix in prefixes]
    try:
        figures = spice.read_figures(log, "upset", ["points", "reached", *wanted])
    except spice.BenchError as error:
        raise StudyError(str(error)) from None
    if f"study: done {name}" not in text:
        raise StudyError(f"{log}: the session did not finish {name}")
    return figures


def nodes_counted(design, prefixes, place="input"):
    outputs = {deck.node(prefix, net): net for prefix in prefixes for net in deck.OUTPUTS}
    return [(version, item, kind, outputs.get(item)) for version, item, kind in deck.watched(design, prefixes, place)]


def expected(start, windows):
    return [deck.expected(deck.VECTORS[index % len(deck.VECTORS)]) for index in range(start, start + windows)]


def batch(work, plan, number, jobs=1):
    """Writes and runs batch number of the plan, its decks jobs at a time, and counts it."""
    name, limit, texts = plan.batch_files(number)
    work.mkdir(parents=True, exist_ok=True)
    for file, text in texts.items():
        (work / file).write_text(text)
    began = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        seconds = sum(pool.map(lambda each: ngspice(work, each)[1], [each for each, _ in plan.decks(name)]))
    return plan.gather(work, name, number * plan.size, plan.size, limit) | \
        {"number": number, "seed": plan.seed + number, "seconds": seconds, "began": began, "ended": time.time(),
         "deck": record.fingerprint(texts, plan.netlists)}


def collect(log, wave_path, name, corner, design, start, windows, window, limit, prefixes, place="input"):
    """the counts and energies of a batch from its log and its waveforms"""
    figures = read_log(log, name, windows * window, limit, prefixes)
    try:
        wave = spice.read_wave(wave_path)
        judged = count.judge_windows(wave, nodes_counted(design, prefixes, place), expected(start, windows), 0.0,
                                     window, corner["vdd"])
    except (spice.BenchError, count.CountError) as error:
        raise StudyError(f"{wave_path}: {error}") from None
    energy = {prefix: -corner["vdd"] * figures[f"charge_{prefix}"] for prefix in prefixes}
    found = re.search(r"(?m)^(ngspice-\S+) done", log.read_text(errors="replace"))
    return {"start": start, "windows": windows, "points": figures["points"], "energy": energy, "judged": judged,
            "version": found[1] if found else "ngspice"}


def flags_of(judged):
    """the upset and mid-level flags of a version's windows, as a record writes them"""
    return "".join("U" if upset else "." for upset, _ in judged), "".join("M" if mid else "." for _, mid in judged)


def summarise(plan, results, began, argv, made_at):
    windows = sum(result["windows"] for result in results)
    versions = {}
    for version, (prefix, _) in deck.picked(plan.prefixes).items():
        judged = [flag for result in results for flag in result["judged"][version]]
        flags, mids = flags_of(judged)
        low, high = count.clopper_pearson(flags.count("U"), windows)
        versions[version] = {"upsets": flags.count("U"), "rate": flags.count("U") / windows, "low": low, "high": high,
                             "mid": mids.count("M"),
                             "energy": sum(result["energy"][prefix] for result in results) / windows,
                             "flags": flags, "mids": mids}
    return {"corner": plan.corner["name"], "amplitude": plan.amplitude,
            "sigma": noise.SIGMA_PER_AMPLITUDE * plan.amplitude, "tau_on": noise.TAU_ON, "tau_off": noise.TAU_OFF,
            "window": plan.window, "windows": windows, "grid": plan.grid, "place": plan.place, "bypass": plan.bypass,
            "process": plan.process,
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


def run_deck(args, argv):
    """writes one batch of windows from --start without running it"""
    corner, design, netlists = setup(args)
    plan = Plan(args, corner, design, netlists, window_of(args))
    name, limit, texts = plan.files(args.start, args.windows, args.seed)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    for file, text in texts.items():
        (work / file).write_text(text)
    print(f"study: {', '.join(f'{each}.cir' for each, _ in plan.decks(name))} and their .sp in {work} written, at "
          f"most {limit} time points each, fingerprint {record.fingerprint(texts, netlists)}")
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


def check_recorded(recorded, numbers, plan, path):
    """every recorded batch of the run must come from the deck that this tree writes for it"""
    stale = []
    for number in numbers:
        entry = recorded.get(number)
        if entry is None:
            continue
        if entry["failed"]:
            raise StudyError(f"batch {number} (seed {entry['seed']}) failed when it ran: {entry['reason']}")
        if plan.fingerprint(number) != entry["deck"]:
            stale.append(str(number))
    if stale:
        raise StudyError(f"batches {', '.join(stale)} of {path} were run from another deck: the deck writer, "
                         f"the noise or the cell netlists have changed since, so the record cannot be extended")


def same_as_recorded(result, entry, prefixes):
    """the windows of a batch run again, against its record line"""
    differ = []
    for version, (prefix, _) in deck.picked(prefixes).items():
        again = flags_of(result["judged"][version])
        if again != (entry[f"upset_{prefix}"], entry[f"mid_{prefix}"]):
            differ.append(f"{version} {again[0]} {again[1]} against {entry[f'upset_{prefix}']} "
                          f"{entry[f'mid_{prefix}']}")
        # the record keeps seven digits of each energy
        energy, kept = result["energy"][prefix], entry[f"energy_{prefix}"]
        if abs(energy - kept) > 1e-6 * abs(kept):
            differ.append(f"{version} {energy:.6e} J against {kept:.6e} J")
    return differ


def read_settled(path, plan):
    """The problems of a run's window against the noiseless run at its corner, grid and window: every version's
    wrong-side time must stay within count.MARGIN of the allowance, and no window may be an upset."""
    try:
        summary = json.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{path} cannot be read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is no summary: {error}") from None
    try:
        if (summary["corner"], round(summary["grid"] * 1e12), round(summary["window"] * 1e12)) != \
                (plan.corner["name"], round(plan.grid * 1e12), round(plan.window * 1e12)):
            raise StudyError(f"{path} is the noiseless run of {summary['corner']} on {summary['grid'] * 1e9:g} ns with "
                             f"{summary['window'] * 1e9:g} ns windows, not of this run")
        settling = summary["settling"]
        missing = [version for version in deck.picked(plan.prefixes) if version not in settling]
        if missing:
            raise StudyError(f"{path} holds no noiseless loop of {', '.join(missing)}")
        return count.window_misses({version: settling[version]["wrong"] for version in deck.picked(plan.prefixes)},
                                   {version: settling[version]["upsets"] for version in deck.picked(plan.prefixes)},
                                   plan.window)
    except (KeyError, TypeError) as error:
        raise StudyError(f"{path} is no summary of a noiseless run: {error}") from None
    except count.CountError as error:
        raise StudyError(f"{path}: {error}") from None


def run_study(args, argv):
    """The batches of a run, side by side. With a record, batches recorded already are not run again unless
    --rerun names them, and every batch is recorded as it ends, so that a stopped run goes on where it stopped."""
    corner, design, netlists = setup(args)
    if args.windows % args.batch:
        raise StudyError(f"{args.windows} windows are not a whole number of batches of {args.batch}")
    plan = Plan(args, corner, design, netlists, window_of(args))
    if args.settled:
        misses = read_settled(args.settled, plan)
        if misses:
            raise StudyError(f"windows of {plan.window * 1e9:g} ns are too short at {corner['name']}: "
                             + "; ".join(misses))
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    began, made_at = time.monotonic(), commit_id()
    numbers = range(args.windows // args.batch)
    again = numbers_of(args.rerun, len(numbers))
    recorded = {}
    if args.record:
        try:
            recorded = record.open_run(args.record, plan.head(args.windows))
            check_recorded(recorded, numbers, plan, args.record)
        except record.RecordError as error:
            raise StudyError(str(error)) from None
    elif again:
        raise StudyError("--rerun compares batches with a record, and no --record is given")
    missing = [number for number in again if number not in recorded]
    if missing:
        raise StudyError(f"batches {', '.join(map(str, missing))} are not recorded, so they cannot be run again")
    todo = [number for number in numbers if number not in recorded or number in again]
    if args.first:
        todo = [number for number in todo if number < args.first]
    if args.record:
        print(f"study: {len(todo)} of {len(numbers)} batches to run, {len(recorded)} recorded in {args.record}")

    # fewer batches than jobs run the decks of each batch side by side
    inner = max(1, args.jobs // max(1, len(todo)))
    results, failures = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(batch, work / f"b{number:03d}", plan, number, inner): number for number in todo}
        for future in as_completed(futures):
            number = futures[future]
            try:
                result = future.result()
            except StudyError as error:
                failures.append(f"batch {number} (seed {args.seed + number}): {error}")
                if args.record and number not in recorded:
                    record.append(args.record, record.failed_line(number, args.seed + number, number * args.batch,
                                                                  plan.fingerprint(number), made_at, str(error)))
                continue
            if number in recorded:
                differ = same_as_recorded(result, recorded[number], plan.prefixes)
                if differ:
                    failures.append(f"batch {number} (seed {args.seed + number}) run again differs from its record: "
                                    + "; ".join(differ))
                else:
                    print(f"study: batch {number} run again gives its recorded windows")
                continue
            results.append(result)
            if args.record:
                record.append(args.record, record.line_of(result, result["deck"], made_at, plan.prefixes))
    for line in failures:
        print(f"study: {line}", file=sys.stderr)
    if failures:
        raise StudyError(f"{len(failures)} of {len(todo)} batches failed")

    if args.record:
        try:
            summary = record.summary(args.record, None if args.first else args.windows)
        except record.RecordError as error:
            raise StudyError(str(error)) from None
    else:
        results.sort(key=lambda result: result["number"])
        summary = summarise(plan, results, began, argv, commit())
    return finish(work, plan, summary)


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
    plan = Plan(args, corner, design, netlists, window_of(args))
    work = Path(args.work).resolve()
    recorded = {}
    if args.record:
        try:
            recorded = record.open_run(args.record, plan.head(args.windows))
        except record.RecordError as error:
            raise StudyError(str(error)) from None
    results, first, last = [], None, None
    for number, start in enumerate(range(0, args.windows, args.batch)):
        if number in recorded:
            continue
        folder, name = work / f"b{number:03d}", f"batch_{start:05d}"
        # a batch has finished once every deck of it has written its waveforms, timed from the first deck written
        try:
            decks = [each for each, _ in plan.decks(name)]
            began = min((folder / f"{each}.sp").stat().st_mtime for each in decks)
            ended = max((folder / f"{each}.txt").stat().st_mtime for each in decks)
        except OSError:
            if args.record:
                continue
            raise StudyError(f"batch {number} ({folder}) has not finished") from None
        result = plan.gather(folder, name, start, args.batch, args.points * args.batch)
        result |= {"number": number, "seed": args.seed + number, "seconds": ended - began, "began": began,
                   "ended": ended}
        if args.record:
            _, _, texts = plan.batch_files(number)
            try:
                found = {file: (folder / file).read_text() for file in texts}
            except OSError as error:
                raise StudyError(f"batch {number}: {error.filename} cannot be read: {error.strerror}") from None
            deck_id = record.fingerprint(texts, netlists)
            if record.fingerprint(found, netlists) != deck_id:
                raise StudyError(f"batch {number} in {folder} was run from another deck than this tree writes")
            record.append(args.record, record.line_of(result, deck_id, args.made_at, plan.prefixes))
            print(f"study: batch {number} added to {args.record}")
        results.append(result)
        first, last = min(first or began, began), max(last or ended, ended)
    if args.record:
        try:
            summary = record.summary(args.record)
        except record.RecordError as error:
            raise StudyError(str(error)) from None
    else:
        summary = summarise(plan, results, time.monotonic(), argv, args.made_at)
        summary["wall_seconds"] = last - first
    return finish(work, plan, summary)


def finish(work, plan, summary):
    work.mkdir(parents=True, exist_ok=True)
    (work / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    lines = []
    for index in range(summary["windows"]):
        a, b = deck.VECTORS[index % len(deck.VECTORS)]
        flags = " ".join(figures["flags"][index] + figures["mids"][index] for figures in summary["versions"].values())
        lines.append(f"{index} {a} {b} {flags}")
    (work / "windows.txt").write_text("window A B " + " ".join(plan.prefixes) + "\n" + "\n".join(lines) + "\n")
    done = f" of {summary['target']}" if "target" in summary else ""
    # node noise is a current into the internal nets, which passes through the supplies
    noise, through = ((f"node noise {plan.amplitude:g} uA", " through the supplies, injected current included")
                      if plan.place == "node" else (f"telegraph amplitude {plan.amplitude:g} V", ""))
    print(f"study: {plan.corner['name']}, {noise}, {summary['windows']}{done} "
          f"windows of {plan.window * 1e9:g} ns in {summary['batches']} batches, {summary['wall_seconds']:.0f} s")
    for version, figures in summary["versions"].items():
        print(f"study: {version}: {figures['upsets']} upsets, {figures['rate']:.2%} ({figures['low']:.2%} to "
              f"{figures['high']:.2%}), {figures['mid']} mid-level windows, {figures['energy'] * 1e12:.3f} pJ a "
              f"window{through}")
    for line in summary.get("failures", []):
        print(f"study: failed, and outside these windows: {line}")
    key = f"{plan.corner['name']}_{plan.amplitude:g}".replace(".", "p")
    for version, (prefix, _) in deck.picked(plan.prefixes).items():
        print(f"{key}_{prefix}_upsets = {summary['versions'][version]['upsets']}")
    return 0


def run_settle(args, argv):
    """One loop of the vector list without noise at the run's window and grid: each version's settling time, its
    longest time on the wrong side of VPWR/2 from a window's start, and the windows that alone makes upsets. With
    --wave and --log, a joint deck's waveforms written already are read again."""
    corner, design, netlists = setup(args, simulated=not args.wave)
    window = window_of(args)
    grid = grid_of(args)
    prefixes = prefixes_of(args)
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    made_at = commit()
    windows = len(deck.VECTORS)
    stop = windows * window
    limit = args.points * windows
    if args.wave and args.log:
        # the run's time is the one between its files, its commit the one given
        log, seconds = Path(args.log), None
        deck_file = log.with_suffix(".sp")
        if deck_file.is_file() and Path(args.wave).is_file():
            seconds = Path(args.wave).stat().st_mtime - deck_file.stat().st_mtime
        made_at = args.made_at or made_at
        charges = read_log(log, log.stem, stop, limit, prefixes)
        waves = [(Path(args.wave), prefixes)]
    elif args.wave or args.log:
        raise StudyError("settle takes both --wave and --log, or neither")
    else:
        decks = [(f"settle_{prefix}", [prefix]) for prefix in prefixes] if args.process == "version" \
            else [("settle", prefixes)]
        for name, some in decks:
            (work / f"{name}.cir").write_text(deck.circuit(corner, design, netlists, deck.VECTORS, 0, windows, window,
                                                           {}, some, bool(args.bypass)))
            (work / f"{name}.sp").write_text(deck.session(name, design, stop, limit, grid, some, place=args.place))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            seconds = sum(pool.map(lambda item: ngspice(work, item[0])[1], decks))
        charges = {}
        for name, some in decks:
            charges |= read_log(work / f"{name}.log", name, stop, limit, some)
        waves = [(work / f"{name}.txt", some) for name, some in decks]
    vdd = corner["vdd"]
    found, wrong, upsets = {}, {}, {}
    for wave_path, some in waves:
        try:
            wave = spice.read_wave(wave_path)
            times = spice.vector(wave, "time", wave_path)
            judged = count.judge_windows(wave, nodes_counted(design, some, args.place), expected(0, windows), 0.0,
                                         window, vdd)
            for version, (prefix, _) in deck.picked(some).items():
                upsets[version] = sum(upset for upset, _ in judged[version])
                worst = (-float("inf"), None)
                wrong[version] = []
                for index, outputs in enumerate(expected(0, windows)):
                    t0 = index * window
                    longest = 0.0
                    for net, value in outputs.items():
                        values = spice.vector(wave, f"v({deck.node(prefix, net)})", wave_path)
                        band = (0.0 - vdd, SETTLED * vdd) if value == 0 else ((1 - SETTLED) * vdd, 2 * vdd)
                        settled = count.settling(times, values, t0, t0 + window, *band)
                        settled -= deck.EDGE_START + deck.EDGE / 2
                        where = f"{net} at A = {deck.VECTORS[index][0]}, B = {deck.VECTORS[index][1]}"
                        worst = max(worst, (settled, where), key=lambda item: item[0])
                        longest = max(longest, count.wrong_time(times, values, t0, t0 + window, vdd / 2, value == 1))
                    wrong[version].append(longest)
                # an output that settles before its input's 50 % point counts as settled at once
                found[version] = (max(worst[0], 0.0), worst[1])
        except (spice.BenchError, count.CountError) as error:
            raise StudyError(f"{wave_path}: {error}") from None
    summary = {"corner": corner["name"], "grid": grid, "window": window, "bypass": bool(args.bypass),
               "process": args.process, "seconds": seconds, "commit": made_at,
               "settling": {version: {"time": value, "where": where, "wrong": wrong[version],
                                      "upsets": upsets[version],
                                      "energy": -vdd * charges[f"charge_{deck.VERSIONS[version][0]}"] / windows}
                            for version, (value, where) in found.items()},
               "command": ["python3", "study/run.py", *argv]}
    (work / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    for version, (value, where) in found.items():
        print(f"study: {version} settles within {value * 1e9:.3f} ns at {corner['name']} (slowest: {where}), "
              f"at most {max(wrong[version]) * 1e9:.3f} ns on the wrong side, {upsets[version]} of {windows} windows "
              f"upset")
    shortest = max(max(values) for values in wrong.values()) / (count.MARGIN * count.WRONG)
    print(f"study: the shortest window that holds every version within {count.MARGIN:.0%} of the allowance is "
          f"{shortest * 1e9:.2f} ns")
    for version, (prefix, _) in deck.picked(prefixes).items():
        print(f"{corner['name']}_{prefix}_settling_ns = {found[version][0] * 1e9:.4f}")
        print(f"{corner['name']}_{prefix}_noiseless_upsets = {upsets[version]}")
    return 0


def run_count(args, argv):
    """counts one batch that has run already, from its log and waveforms"""
    corner, design, _ = setup(args, simulated=False)
    if not args.wave or not args.log:
        raise StudyError("count needs --wave and --log")
    prefixes = prefixes_of(args)
    window = args.window * 1e-9
    result = collect(Path(args.log), Path(args.wave), args.name, corner, design, args.start, args.windows, window,
                     args.points * args.windows, prefixes, args.place)
    for offset in range(args.windows):
        print(f"window {args.start + offset}: " + ", ".join(
            f"{version} {'upset' if result['judged'][version][offset][0] else 'held'}"
            + (" mid-level" if result['judged'][version][offset][1] else "") for version in result["judged"]))
    for version, (prefix, _) in deck.picked(prefixes).items():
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


def run_size(args, argv):
    """the windows a run needs for the power asked in the pair it is for, from its pilot's record"""
    try:
        summary = record.summary(args.pilot)
        first, second = args.pair.split(",")
        versions = {prefix: version for version, (prefix, _) in deck.picked([first, second]).items()}
        flags = [summary["versions"][versions[prefix]]["flags"] for prefix in (first, second)]
    except (record.RecordError, deck.DeckError, ValueError, KeyError) as error:
        raise StudyError(f"{args.pilot}, pair {args.pair}: {error}") from None
    only_first = sum(x == "U" and y == "." for x, y in zip(*flags))
    only_second = sum(x == "." and y == "U" for x, y in zip(*flags))
    windows = summary["windows"]
    fraction = (only_first + only_second) / windows
    try:
        step = math.lcm(len(deck.VECTORS), args.batch)
        needed = count.windows_for_power(fraction, args.split, args.alpha, args.power, step)
    except count.CountError as error:
        raise StudyError(str(error)) from None
    print(f"study: the pilot of {windows} windows has {only_first} windows in which only {versions[first]} upset and "
          f"{only_second} in which only {versions[second]} did, d = {fraction:.2%}")
    print(f"study: {needed} windows give {count.sign_power(needed, fraction, args.split, args.alpha):.1%} power at "
          f"p < {args.alpha:g} for a split of {args.split:g} to 1")
    print(f"windows = {needed}")
    return 0


def run_cost(args, argv):
    """the ngspice time a window of two runs of the same batch, and the second's over the first's"""
    if len(args.run) != 2:
        raise StudyError("cost compares two runs, given by --run twice")
    summaries = []
    for folder in args.run:
        path = Path(folder) / "summary.json"
        try:
            summaries.append(json.loads(path.read_text()))
        except OSError as error:
            raise StudyError(f"{path} cannot be read: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise StudyError(f"{path} is no summary: {error}") from None
    try:
        first, second = ((summary["seeds"], summary["windows"], summary["corner"]) for summary in summaries)
        if first != second:
            raise StudyError(f"{args.run[0]} and {args.run[1]} are not the same batch: seeds, windows and corner "
                             f"{first} against {second}")
        each = [summary["batch_seconds"] / summary["windows"] for summary in summaries]
        for folder, summary, seconds in zip(args.run, summaries, each):
            print(f"study: {folder}: {len(summary['versions'])} versions on {summary['grid'] * 1e9:g} ns, "
                  f"{seconds:.1f} s of ngspice a window, {summary['points'] / summary['windows']:.0f} time points")
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise StudyError(f"a summary of {', '.join(args.run)} is garbled: {error}") from None
    print(f"cost_ratio = {each[1] / each[0]:.4f}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="study/run.py", description="upset study of the comparator in ngspice")
    parser.add_argument("mode", choices=("run", "settle", "count", "interval", "deck", "collect", "size",
                                                      "cost"))
    parser.add_argument("--corner", default="tt_025C_3v30")
    parser.add_argument("--amplitude", type=float, default=0.0, help="telegraph amplitude, V")
    parser.add_argument("--window", type=float, default=20.0, help="window, ns")
    parser.add_argument("--windows", type=int, default=10)
    parser.add_argument("--batch", type=int, default=10, help="windows a batch")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first batch; batch k takes seed + k")
    parser.add_argument("--grid", type=float, default=noise.GRID * 1e9, help="noise grid and transient step, ns")
    parser.add_argument("--bypass", type=int, choices=(0, 1), default=1,
                        help="1: ngspice skips a device whose terminal voltages have not moved")
    parser.add_argument("--process", choices=("version", "batch"), default="version",
                        help="one ngspice process a version of each batch, or one for the whole batch")
    parser.add_argument("--place", default="input", help="where the noise enters: " + ", ".join(deck.PLACES))
    parser.add_argument("--versions", default=",".join(deck.PREFIXES),
                        help="versions by prefix: " + ", ".join(f"{prefix} {version}"
                                                               for version, (prefix, _) in deck.VERSIONS.items()))
    parser.add_argument("--jobs", type=int, default=1, help="batches run at once, one ngspice process each")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--block", default="block/netlist/comparator_reinforced.v")
    parser.add_argument("--liberty", default="lib/zh33__tt_025C_3v30.lib", help="Liberty that gives the cell functions")
    parser.add_argument("--limits", default="signoff/zh33.limits.toml")
    parser.add_argument("--work", default="build/study/run")
    parser.add_argument("--points", type=int, default=POINTS_PER_WINDOW, help="watchdog, time points a window")
    parser.add_argument("--upsets", type=int, default=0, help="interval: upsets counted in --windows")
    parser.add_argument("--start", type=int, default=0, help="count, deck: the batch's first window")
    parser.add_argument("--name", default="batch_00000", help="count: the batch's name in its log")
    parser.add_argument("--wave", help="count, settle: waveforms written already")
    parser.add_argument("--log", help="count, settle: the ngspice log of those waveforms")
    parser.add_argument("--made-at", help="collect: the commit that the run was started at")
    parser.add_argument("--record", help="run, collect: the run's record of finished batches, created when missing")
    parser.add_argument("--rerun", help="run: recorded batches to run again and compare with the record, as 3,7")
    parser.add_argument("--first", type=int, default=0, help="run: only batches below this number, this time")
    parser.add_argument("--settled", help="run: the noiseless run at this run's corner, grid and window")
    parser.add_argument("--pilot", help="size: the pilot's record")
    parser.add_argument("--run", action="append", default=[], help="cost: a run's folder, twice")
    parser.add_argument("--pair", default="p,s", help="size: the pair the run is for, by prefix")
    parser.add_argument("--split", type=float, default=2.0, help="size: the split of one-sided windows to detect")
    parser.add_argument("--alpha", type=float, default=0.01, help="size: the sign test's level")
    parser.add_argument("--power", type=float, default=0.8, help="size: the power asked")
    args = parser.parse_args(argv)
    try:
        modes = {"settle": run_settle, "count": run_count, "run": run_study, "interval": run_interval, "deck": run_deck,
                 "collect": run_collect, "size": run_size, "cost": run_cost}
        return modes[args.mode](args, argv)
    except StudyError as error:
        for line in str(error).split("\n"):
            print(f"study: {line}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
