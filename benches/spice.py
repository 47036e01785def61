"""Reading ngspice output and the limits file, and running one ngspice session, for the benches and studies."""

import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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
    # this folder's start-up file is the only user one that ngspice can find
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset rndseed=1\nset numdgt=10\n")
    environment = os.environ | {"HOME": str(work), "SPICE_USERINIT_DIR": str(work), "OMP_NUM_THREADS": "1"}
    log = work / "ngspice.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck], cwd=work, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error.strerror}") from None

    text = log.read_text(errors="replace")
    for number, line in enumerate(text.split("\n"), 1):
        if ERROR.search(line):
            raise BenchError(f"{log}:{number}: ngspice reports: {line.strip()}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log}")

    # the kit's own start-up file sets ngbehavior=hsa, under which a DC sweep of a Schmitt gate jumps between branches
    if "Compatibility modes selected" in text or text.count("No compatibility mode selected") < len(names):
        raise BenchError(f"{log}: ngspice did not run every circuit without a compatibility mode")
    for name in names:
        if f"study: done {name}" not in text:
            raise BenchError(f"{log}: the session did not finish {name}")
    version = re.search(r"(?m)^ngspice-(\S+) done", text)
    return f"ngspice-{version[1]}" if version else "ngspice"


def provenance(script, argv, version, written=None):
    """The run that made a table. Changes to the file being written, which is where the table goes, do not count."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD")
    target = Path(written).resolve() if written else None
    others = [f":(exclude){target.relative_to(ROOT)}"] if target and target.is_relative_to(ROOT) else []
    changed = commit is not None and bool(git("status", "--porcelain", "--", ".", *others))
    where = "outside a git work tree" if commit is None else f"at commit {commit}" + ", with uncommitted changes" * changed
    return f"Made with {version} by ``{shlex.join(['python3', script, *argv])}`` {where}."


def write_between(path, begin, end, text):
    """Puts text between the one pair of marker lines in path."""
    try:
        old = path.read_text()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error.strerror}") from None
    lines = old.split("\n")
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise BenchError(f"{path} needs exactly one pair of marker lines:\n{begin}\n{end}")
    new = lines[:lines.index(begin) + 1] + ["", *text.rstrip("\n").split("\n"), ""] + lines[lines.index(end):]
    path.write_text("\n".join(new))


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
