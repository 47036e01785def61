"""The committed record of a study run: one line a finished batch, so that a run can go on over several sessions."""

import hashlib
import math
import re
from pathlib import Path

import count
import deck
import noise

TITLE = "# upset study batches, appended by study/run.py as each batch ends; generated, do not edit"
HEAD = ("corner", "amplitude", "window", "batch", "seed", "target", "versions", "grid", "place", "bypass", "process")
# the first runs' heads had none of the last four, and ran on 0.1 ns with noise at the inputs, every device evaluated
# at every iteration and every version in the batch's one ngspice process
FIRST_HEAD = {"grid": "0.1", "place": "input", "bypass": "0", "process": "batch"}
FIELDS = ("number", "seed", "start", "deck", "points", "began", "ended", "commit", "ngspice")
FAILED_FIELDS = ("number", "seed", "start", "deck", "commit", "reason")


class RecordError(Exception):
    pass


def fingerprint(texts, netlists):
    """the first 16 hex digits of a SHA-256 over a batch's files and the cell netlists they include, with the work
    tree's own path taken out so that a clone elsewhere gives the same value"""
    digest = hashlib.sha256()
    for name in sorted(texts):
        digest.update(f"{name}\n".encode())
        digest.update(texts[name].replace(str(deck.ROOT), "<root>").encode())
    for path in sorted({str(path) for path, _ in netlists.values()}):
        try:
            digest.update(Path(path).read_bytes())
        except OSError as error:
            raise RecordError(f"{path} cannot be read: {error.strerror}") from None
    return digest.hexdigest()[:16]


def head_of(corner, amplitude, window, batch, seed, target, prefixes, grid, place, bypass, process):
    return {"corner": corner, "amplitude": f"{amplitude:g}", "window": f"{window * 1e9:g}", "batch": str(batch),
            "seed": str(seed), "target": str(target), "versions": ",".join(prefixes), "grid": f"{grid * 1e9:g}",
            "place": place, "bypass": str(int(bypass)), "process": process}


def check_head(head, where):
    """the run line's values, each of its own kind"""
    for key in ("batch", "seed", "target"):
        parsed(head[key], int, where, key)
    if parsed(head["amplitude"], float, where, "amplitude") < 0:
        raise RecordError(f"{where}: amplitude={head['amplitude']} is below 0")
    for key in ("window", "grid", "batch"):
        if parsed(head[key], float, where, key) <= 0:
            raise RecordError(f"{where}: {key}={head[key]} is not above 0")
    try:
        deck.picked(head["versions"].split(","))
    except deck.DeckError as error:
        raise RecordError(f"{where}: {error}") from None
    if head["bypass"] not in ("0", "1"):
        raise RecordError(f"{where}: bypass={head['bypass']} is neither 0 nor 1")
    if head["process"] not in ("batch", "version"):
        raise RecordError(f"{where}: process={head['process']} is neither batch nor version")
    if head["place"] not in deck.PLACES:
        raise RecordError(f"{where}: place={head['place']} is none of {', '.join(deck.PLACES)}")


def pairs(words, where):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value or key in found:
            raise RecordError(f"{where}: '{word}' is no single key=value")
        found[key] = value
    return found


def parsed(text, kind, where, key):
    try:
        value = kind(text)
    except ValueError:
        raise RecordError(f"{where}: {key}={text} is no {kind.__name__}") from None
    if kind is float and not math.isfinite(value):
        raise RecordError(f"{where}: {key}={text} is not finite")
    return value


def read(path):
    """(head, {number: batch}) of a record, failing on any line it does not parse"""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise RecordError(f"{path} cannot be read: {error.strerror}") from None
    if lines[0] != TITLE:
        raise RecordError(f"{path}:1: the record's title line is missing")
    head, batches = None, {}
    for index, line in enumerate(lines[1:], 2):
        where = f"{path}:{index}"
        if not line.strip():
            continue
        kind, _, rest = line.partition(" ")
        if kind == "run":
            if head is not None:
                raise RecordError(f"{where}: a second run line")
            head = pairs(rest.split(), where)
            if not set(FIRST_HEAD) & set(head):
                head |= FIRST_HEAD
            if sorted(head) != sorted(HEAD):
                raise RecordError(f"{where}: the run line holds {', '.join(sorted(head))}, "
                                  f"not {', '.join(sorted(HEAD))}")
            check_head(head, where)
            continue
        if head is None:
            raise RecordError(f"{where}: a batch before the run line")
        if kind == "batch":
            batch = read_batch(rest, head, where)
        elif kind == "failed":
            text, _, reason = rest.partition(" reason=")
            batch = pairs(text.split(), where) | {"reason": reason}
            if sorted(batch) != sorted(FAILED_FIELDS) or not reason:
                raise RecordError(f"{where}: a failed batch holds {', '.join(FAILED_FIELDS)}, reason last")
            batch["failed"] = True
        else:
            raise RecordError(f"{where}: a line that is no run, batch or failed line")
        for key in ("number", "seed", "start"):
            batch[key] = parsed(batch[key], int, where, key)
        size = int(head["batch"])
        if batch["seed"] != int(head["seed"]) + batch["number"] or batch["start"] != size * batch["number"]:
            raise RecordError(f"{where}: batch {batch['number']} has seed {batch['seed']} and start {batch['start']}, "
                              f"not {int(head['seed']) + batch['number']} and {size * batch['number']}")
        if batch["number"] in batches:
            raise RecordError(f"{where}: batch {batch['number']} is recorded twice")
        batches[batch["number"]] = batch
    if head is None:
        raise RecordError(f"{path}: no run line")
    return head, batches


def read_batch(rest, head, where):
    prefixes = head["versions"].split(",")
    wanted = [*FIELDS, *(f"{kind}_{prefix}" for prefix in prefixes for kind in ("upset", "mid", "energy"))]
    batch = pairs(rest.split(), where)
    if sorted(batch) != sorted(wanted):
        extra, missing = sorted(set(batch) - set(wanted)), sorted(set(wanted) - set(batch))
        raise RecordError(f"{where}: a batch line " + "; ".join(
            part for part in (f"lacks {', '.join(missing)}" if missing else "",
                              f"has no field {', '.join(extra)}" if extra else "") if part))
    size = parsed(head["batch"], int, where, "batch")
    for prefix in prefixes:
        for kind, mark in (("upset", "U"), ("mid", "M")):
            flags = batch[f"{kind}_{prefix}"]
            if len(flags) != size or set(flags) - {mark, "."}:
                raise RecordError(f"{where}: {kind}_{prefix}={flags} is not {size} flags of '{mark}' or '.'")
        batch[f"energy_{prefix}"] = parsed(batch[f"energy_{prefix}"], float, where, f"energy_{prefix}")
    for key in ("points", "began", "ended"):
        batch[key] = parsed(batch[key], float, where, key)
    if batch["ended"] < batch["began"]:
        raise RecordError(f"{where}: the batch ended before it began")
    if not re.fullmatch(r"[0-9a-f]{16}", batch["deck"]):
        raise RecordError(f"{where}: deck={batch['deck']} is no fingerprint of 16 hex digits")
    batch["failed"] = False
    return batch


def open_run(path, head):
    """the batches recorded so far, after the run line is checked against the run asked for; a new record is
    started with that run line"""
    path = Path(path)
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{TITLE}\nrun " + " ".join(f"{key}={head[key]}" for key in HEAD) + "\n")
        return {}
    found, batches = read(path)
    differ = [f"{key} {found[key]} in the record, {head[key]} asked" for key in HEAD if found[key] != head[key]]
    if differ:
        raise RecordError(f"{path} is another run: " + ", ".join(differ))
    return batches


def line_of(result, deck_id, commit, prefixes):
    """the record line of a finished batch"""
    words = [f"number={result['number']}", f"seed={result['seed']}", f"start={result['start']}", f"deck={deck_id}",
             f"points={result['points']:.0f}", f"began={result['began']:.1f}", f"ended={result['ended']:.1f}",
             f"commit={commit}", f"ngspice={result['version']}"]
    for version, (prefix, _) in deck.picked(prefixes).items():
        flags = result["judged"][version]
        words += [f"upset_{prefix}=" + "".join("U" if upset else "." for upset, _ in flags),
                  f"mid_{prefix}=" + "".join("M" if mid else "." for _, mid in flags),
                  f"energy_{prefix}={result['energy'][prefix]:.6e}"]
    return "batch " + " ".join(words)


def failed_line(number, seed, start, deck_id, commit, reason):
    return (f"failed number={number} seed={seed} start={start} deck={deck_id} commit={commit} reason="
            + " ".join(reason.split()))


def append(path, line):
    with open(path, "a") as stream:
        stream.write(line + "\n")


def union(intervals):
    """the time covered by at least one of the intervals"""
    total, reach = 0.0, -math.inf
    for began, ended in sorted(intervals):
        if ended > reach:
            total += ended - max(began, reach)
            reach = ended
    return total


def summary(path, windows=None):
    """The counts of the first windows of a record, or of its longest run of batches from batch 0 when windows is
    not given. A batch inside those windows that failed or has not run fails it."""
    head, batches = read(path)
    size, target = int(head["batch"]), int(head["target"])
    if windows is None:
        needed = 0
        while needed in batches and not batches[needed]["failed"]:
            needed += 1
    else:
        if windows % size:
            raise RecordError(f"{windows} windows are not a whole number of batches of {size}")
        needed = windows // size
    picked = []
    for index in range(needed):
        batch = batches.get(index)
        if batch is None:
            raise RecordError(f"{path}: batch {index} has not run")
        if batch["failed"]:
            raise RecordError(f"{path}: batch {index} failed: {batch['reason']}")
        picked.append(batch)
    if not picked:
        raise RecordError(f"{path}: no batch from batch 0 on has finished")
    failures = [f"batch {number} (seed {batch['seed']}): {batch['reason']}"
                for number, batch in sorted(batches.items()) if batch["failed"]]
    total = len(picked) * size
    versions = {}
    for version, (prefix, _) in deck.picked(head["versions"].split(",")).items():
        flags = "".join(batch[f"upset_{prefix}"] for batch in picked)
        mids = "".join(batch[f"mid_{prefix}"] for batch in picked)
        upsets = flags.count("U")
        low, high = count.clopper_pearson(upsets, total)
        versions[version] = {"upsets": upsets, "rate": upsets / total, "low": low, "high": high,
                             "mid": mids.count("M"), "flags": flags, "mids": mids,
                             "energy": sum(batch[f"energy_{prefix}"] for batch in picked) / total}
    amplitude, window = float(head["amplitude"]), float(head["window"]) * 1e-9
    commits = sorted({batch["commit"] for batch in picked})
    command = ["python3", "study/run.py", "run", "--record", str(path), "--corner", head["corner"], "--amplitude",
               head["amplitude"], "--window", head["window"], "--batch", head["batch"], "--seed", head["seed"],
               "--windows", head["target"], "--grid", head["grid"], "--versions", head["versions"], "--place",
               head["place"], "--bypass", head["bypass"], "--process", head["process"]]
    return {"corner": head["corner"], "amplitude": amplitude, "sigma": noise.SIGMA_PER_AMPLITUDE * amplitude,
            "tau_on": noise.TAU_ON, "tau_off": noise.TAU_OFF, "window": window, "windows": total,
            "target": target, "batches": len(picked), "versions": versions,
            "points": sum(batch["points"] for batch in picked),
            "batch_seconds": sum(batch["ended"] - batch["began"] for batch in picked),
            "wall_seconds": union([(batch["began"], batch["ended"]) for batch in picked]),
            "seeds": [batch["seed"] for batch in picked], "command": command,
            "commit": ", ".join(commit.replace("-dirty", ", with uncommitted changes") for commit in commits),
            "ngspice": ", ".join(sorted({batch["ngspice"] for batch in picked})), "failures": failures,
            "record": str(path), "grid": float(head["grid"]) * 1e-9, "place": head["place"],
            "bypass": head["bypass"] == "1", "process": head["process"]}
