"""Reading ngspice output and the limits file, and running ngspice, for the benches and studies."""

import difflib
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"\bfailed\b", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|unknown subckt|could not find|can't find|iteration limit reached|"
                   r"dc solution failed|singular matrix", re.I)


class BenchError(Exception):
    pass


def read_wave(path):
    """{vector name: [values]}, names in lower case."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    names = [name.lower() for name in lines[0][1]]
    if any(NUMBER.fullmatch(name) for name in names):
        raise BenchError(f"{path}:{lines[0][0]}: no header of vector names (write it with 'set wr_vecnames')")
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: a vector is named twice in the header (write with 'set wr_singlescale')")

    columns = [[] for _ in names]
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values where the header names {len(names)} vectors")
        for column, word in zip(columns, words):
            if not NUMBER.fullmatch(word):
                raise BenchError(f"{path}:{number}: garbled number '{word}'")
            column.append(float(word))
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two samples")
    return dict(zip(names, columns))


def vector(wave, name, path):
    if name not in wave:
        raise BenchError(f"{path} has no vector {name} (only {', '.join(wave)})")
    return wave[name]


def read_toml(path):
    try:
        import tomllib
    except ImportError:
        raise BenchError("reading a limits file needs Python 3.11 or later (tomllib)") from None
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None


def read_limits(path, bench):
    """[(spec row, figure name, min, max)] of the rows about this bench's figures."""
    table = read_toml(path)
    rows, seen = [], set()
    for row in table.get("spec", []):
        source, _, name = str(row.get("figure", "")).partition(".")
        if source != bench or (name, row.get("min"), row.get("max")) in seen:
            continue
        seen.add((name, row.get("min"), row.get("max")))
        rows.append((row.get("name", name), name, row.get("min"), row.get("max")))
    if not rows:
        raise BenchError(f"{path} holds no spec row about {bench}.*")
    return rows


def judge(values, rows, unit=""):
    """A line for each row that a figure misses; a figure that the rows name and that is absent is a miss too.
    A figure may hold several values, each judged."""
    misses = []
    suffix = f" {unit}" if unit else ""
    for row, name, low, high in rows:
        if name not in values:
            misses.append(f"{row}: no figure {name}")
            continue
        for value in values[name] if isinstance(values[name], (list, tuple)) else [values[name]]:
            if low is not None and value < low:
                misses.append(f"{row}: {name} = {value:.6f}{suffix} is below its minimum of {low:g}{suffix}")
            elif high is not None and value > high:
                misses.append(f"{row}: {name} = {value:.6f}{suffix} is above its maximum of {high:g}{suffix}")
    return misses


def report(program, values, misses):
    """Prints each figure as 'NAME = VALUE', a figure of several values once for each, then the misses; the exit code."""
    for name, value in values.items():
        for each in value if isinstance(value, (list, tuple)) else [value]:
            print(f"{name} = {each:.6f}")
    for line in misses:
        print(f"{program}: outside the limits: {line}", file=sys.stderr)
    return 1 if misses else 0


def read_corners(path):
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise BenchError(f"{path} holds no [[corner]]")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise BenchError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
        if corner["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise BenchError(f"{path}: corner {corner['name']} has the unknown process {corner['process']}")
    return corners


def read_figures(log, tag, wanted):
    """{name: value} of the 'TAG: NAME = VALUE' lines of an ngspice log, each given once as a number, with
    every wanted name present; a failed measure or an ngspice error stops it."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{log} cannot be read: {error.strerror}") from None
    result = re.compile(rf"^{re.escape(tag)}: (\S+) = (\S+)\s*$")
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        if FAILED.search(line) or ERROR.search(line):
            raise BenchError(f"{log}:{number}: ngspice reports: {line.strip()}")
        if not line.startswith(f"{tag}:"):
            continue
        match = result.match(line)
        if not match or not NUMBER.fullmatch(match[2]):
            raise BenchError(f"{log}:{number}: cannot read '{line.strip()}'")
        if match[1] in found:
            raise BenchError(f"{log}:{number}: {match[1]} is given twice")
        found[match[1]] = float(match[2])
    if not found:
        raise BenchError(f"{log} holds no figures")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{log}: no {', '.join(missing)}")
    return found


def pick_corners(path, names):
    """The corners of the limits file named, in the order given."""
    known = {corner["name"]: corner for corner in read_corners(path)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"{path} has no corner {', '.join(unknown)}")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BenchError(f"the corner {', '.join(twice)} is named twice")
    return [known[name] for name in names]


def netlist(folder, cell):
    """The file and the port order of a cell, as build/extracted/CELL.spice or cells/CELL/CELL.spice lay it out."""
    for path in (folder / f"{cell}.spice", folder / cell / f"{cell}.spice"):
        if path.is_file():
            break
    else:
        raise BenchError(f"no netlist for {cell} in {folder}")
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", path.read_text())
    if not found:
        raise BenchError(f"{path} has no .subckt line for {cell}")
    return path.resolve(), found[1].split()


def instance(name, cell, ports, nodes, path):
    """An instance line that ties each port by name, in the netlist's own port order."""
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise BenchError(f"{path}: {cell} has the port {unknown[0]}, which the study does not drive")
    return f"x{name} {' '.join(nodes[port.upper()] for port in ports)} {cell}"


def models():
    pdk = os.environ.get("PDK_ROOT", "")
    path = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not pdk or not path.is_file():
        raise BenchError("PDK_ROOT must point at the kits and hold sky130A")
    return path


def run_session(work, deck, names):
    """Runs work/deck in one ngspice process with one thread; every name must echo 'study: done NAME'.
    Returns the ngspice version."""
    return run_decks(work, [deck], names)


def run_decks(work, decks, names):
    """Runs each deck of work in its own ngspice process with one thread, one after the other, into one log;
    every name must echo 'study: done NAME'. Returns the ngspice version."""
    log = work / "ngspice.log"
    log.write_text("")
    for deck in decks:
        code = ngspice(work, deck, log, BENCH_INIT, append=True)
        if code != 0:
            break

    text = log.read_text(errors="replace")
    for number, line in enumerate(text.split("\n"), 1):
        if ERROR.search(line):
            raise BenchError(f"{log}:{number}: ngspice reports: {line.strip()}")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {deck}, see {log}")

    # the kit's own start-up file sets ngbehavior=hsa, under which a DC sweep of a Schmitt gate jumps between branches
    if "Compatibility modes selected" in text or text.count("No compatibility mode selected") < len(names):
        raise BenchError(f"{log}: ngspice did not run every circuit without a compatibility mode")
    for name in names:
        if f"study: done {name}" not in text:
            raise BenchError(f"{log}: the session did not finish {name}")
    version = re.search(r"(?m)^ngspice-(\S+) done", text)
    return f"ngspice-{version[1]}" if version else "ngspice"


def head(excluded=()):
    """HEAD's short hash, or None outside a git work tree, and whether the tree differs from it outside the
    excluded paths"""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD")
    changed = commit is not None and bool(git("status", "--porcelain", "--", ".",
                                              *(f":(exclude){path}" for path in excluded)))
    return commit, changed


def provenance(script, argv, version, written=None):
    """The run that made a table. Changes to the file being written, which is where the table goes, do not count."""
    target = Path(written).resolve() if written else None
    commit, changed = head([target.relative_to(ROOT)] if target and target.is_relative_to(ROOT) else [])
    where = "outside a git work tree" if commit is None else f"at commit {commit}" + ", with uncommitted changes" * changed
    return f"Made with {version} by ``{shlex.join(['python3', script, *argv])}`` {where}."


# the characteriser's start-up file, so that a bench reads the kit as the Liberty does
CHARACTERISER_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
# the sweep benches' own, without the kit's compatibility mode
BENCH_INIT = "set num_threads=1\nset ng_nomodcheck\nset rndseed=1\nset numdgt=10\n"


def ngspice(work, deck, log, init=CHARACTERISER_INIT, append=False):
    """runs work/deck in one ngspice process of one thread with its own start-up file, into log; its exit code"""
    # this folder's start-up file is the only user one that ngspice can find
    (work / ".spiceinit").write_text(init)
    environment = os.environ | {"HOME": str(work), "SPICE_USERINIT_DIR": str(work), "OMP_NUM_THREADS": "1"}
    try:
        with open(log, "a" if append else "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck], cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error.strerror}") from None
    return done.returncode


def between(path, begin, end):
    """The lines of path and the places of its one pair of marker lines."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error.strerror}") from None
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise BenchError(f"{path} needs exactly one pair of marker lines:\n{begin}\n{end}")
    return lines, lines.index(begin), lines.index(end)


def write_between(path, begin, end, text):
    """Puts text between the one pair of marker lines in path."""
    lines, first, last = between(path, begin, end)
    new = lines[:first + 1] + ["", *text.rstrip("\n").split("\n"), ""] + lines[last:]
    path.write_text("\n".join(new))


def list_tables(lines, where):
    """[(head lines, rows)] of the list-tables in lines, a row being a list of cells and a cell a list of lines,
    its first without the bullet."""
    tables = []
    for line in lines:
        rows = tables[-1][1] if tables else None
        if line.startswith(".. list-table::"):
            tables.append(([line], []))
        elif rows == [] and line.startswith("   :"):
            tables[-1][0].append(line)
        elif rows is not None and line.startswith("   * - "):
            rows.append([[line[7:]]])
        elif rows and line.startswith("     - "):
            rows[-1].append([line[7:]])
        elif rows and line.startswith("       "):
            rows[-1][-1].append(line)
        else:
            raise BenchError(f"{where}: cannot read the table line '{line}'")
    return tables


def table_lines(head, rows):
    lines = list(head)
    for row in rows:
        for index, (first, *more) in enumerate(row):
            lines += [("   * - " if index == 0 else "     - ") + first, *more]
    return lines


def pick(tables, others, keys=None):
    """The tables without the rows and columns of the corners not run: a body row whose Corner cell names one
    goes, as does a column headed by one, and with keys, a body row whose first cell is not a key.
    Returns the tables, the corners that went and the first cells of the other rows that went, in order."""
    picked, corners, firsts = [], [], []
    for head, rows in tables:
        if not rows:
            picked.append((head, rows))
            continue
        header = [cell[0] for cell in rows[0]]
        kept = [index for index, name in enumerate(header) if name not in others]
        corners += [name for name in header if name in others]
        corner = header.index("Corner") if "Corner" in header else None
        body = []
        for row in rows[1:]:
            if corner is not None and corner < len(row) and row[corner][0] in others:
                corners.append(row[corner][0])
            elif keys is not None and row[0][0] not in keys:
                firsts.append(row[0][0])
            else:
                body.append(row)
        picked.append((head, [[row[index] for index in kept if index < len(row)] for row in [rows[0], *body]]))
    return picked, list(dict.fromkeys(corners)), list(dict.fromkeys(firsts))


def hold_against(program, datasheet, begin, end, text, names, others, keys=None, key_name="rows"):
    """Compares the table just made with the committed one between the markers, cut to the corners run (and
    with keys, to the rows whose first cell is a key); the exit code."""
    try:
        lines, first, last = between(Path(datasheet), begin, end)
        committed = [line for line in lines[first + 1:last] if line.strip() and not line.startswith("Made with ")]
        picked, corners, firsts = pick(list_tables(committed, datasheet), others, keys)
        fresh = list_tables([line for line in text.split("\n") if line.strip()], "this run")
    except BenchError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    held = [line for table in picked for line in table_lines(*table)]
    made = [line for table in fresh for line in table_lines(*table)]
    run = ", ".join(names)
    if held != made:
        print(f"{program}: the table in {datasheet} differs from this run at {run}", file=sys.stderr)
        if len(picked) != len(fresh):
            print(f"{program}: {datasheet} holds {len(picked)} tables, this run {len(fresh)}", file=sys.stderr)
        for number, (old, new) in enumerate(zip(picked, fresh), 1):
            if len(old[1]) != len(new[1]):
                print(f"{program}: table {number} has {len(old[1]) - 1} rows of these corners in {datasheet}, "
                      f"{len(new[1]) - 1} in this run", file=sys.stderr)
        for line in difflib.unified_diff(held, made, datasheet, "this run", lineterm="", n=1):
            print(line, file=sys.stderr)
        return 1
    print(f"{program}: the table in {datasheet} equals this run at {run}")
    left = ([f"corners {', '.join(corners)}"] if corners else []) + ([f"{key_name} {', '.join(firsts)}"] if firsts else [])
    if left:
        print(f"{program}: not run here, so not compared: {' and '.join(left)}")
    return 0


def keep_table(program, work, text, results):
    """Writes work/table.rst and prints every figure as 'CORNER NAME = VALUE'."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "table.rst").write_text(text)
    for corner, values in results.items():
        for name, value in values.items():
            print(f"{corner} {name} = {value:.6f}")
    print(f"{program}: {work / 'table.rst'} written")


def into_datasheet(program, argv, version, datasheet, begin, end, text):
    """Puts the table, under the line that names its run, between the markers of the datasheet; the exit code."""
    try:
        write_between(Path(datasheet), begin, end,
                      provenance(f"benches/{program}.py", argv, version, datasheet) + "\n\n" + text)
    except BenchError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print(f"{program}: table written into {datasheet}")
    return 0
