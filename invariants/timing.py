import os
import re
import subprocess

from . import ToolError

ARRIVAL = re.compile(r"^\(\S+ [\^v]\) r (\S+):(\S+) f (\S+):(\S+)$")


def sta_name(text):
    return re.sub(r"([\[\]\\])", r"\\\1", text)


def arrivals(netlist_text, top, libraries, pins, work, slew, load):
    """arrival (min, max) in ns of the rise and fall at each pin, for each corner in libraries"""
    os.makedirs(work, exist_ok=True)
    netlist = os.path.join(work, "timed.v")
    with open(netlist, "w") as handle:
        handle.write(netlist_text)
    lines = ["define_corners %s" % " ".join(libraries)]
    for corner, path in libraries.items():
        lines.append("read_liberty -corner %s {%s}" % (corner, os.path.abspath(path)))
    lines += [
        "read_verilog {%s}" % os.path.abspath(netlist),
        "link_design {%s}" % top,
        "create_clock -name virtual -period 1000",
        "set_input_delay 0 -clock virtual [all_inputs]",
        "set_input_transition %g [all_inputs]" % slew,
        "set_load %g [all_outputs]" % load,
    ]
    for pin in pins:
        for corner in libraries:
            lines.append("puts {pin %s %s}" % (corner, pin))
            lines.append("report_arrival -scene %s -digits 4 {%s}" % (corner, sta_name(pin)))
    lines.append("puts {end of arrivals}")
    script = os.path.abspath(os.path.join(work, "arrivals.tcl"))
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    try:
        run = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", script], capture_output=True, text=True,
                             cwd=work, timeout=600)
    except FileNotFoundError:
        raise ToolError("OpenSTA (sta) is not on PATH")
    except subprocess.TimeoutExpired:
        raise ToolError("OpenSTA did not finish in 600 s")
    with open(os.path.join(work, "sta.out"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ToolError("OpenSTA failed (exit %d), see %s: %s"
                        % (run.returncode, os.path.join(work, "sta.out"), (run.stderr or run.stdout).strip()[-400:]))
    try:
        return read_arrivals(run.stdout, list(libraries), pins)
    except ToolError as error:
        raise ToolError("%s, see %s" % (error, os.path.join(work, "sta.out")))


def read_arrivals(text, corners, pins):
    """{corner: {pin: {"rise": (min, max), "fall": (min, max)}}} from OpenSTA's output of the script above: a line
    'pin CORNER PIN' and its arrival line for each pin and corner, then 'end of arrivals'"""
    found = {}
    current = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == "end of arrivals":
            ended = True
            break
        words = line.split(" ", 2)
        if words[0] == "pin" and len(words) == 3:
            current = (words[1], words[2])
            continue
        if current is None:
            raise ToolError("cannot read OpenSTA's line %r before the first pin" % line)
        match = ARRIVAL.match(line)
        if not match:
            raise ToolError("cannot read OpenSTA's line %r after pin %s at %s" % (line, current[1], current[0]))
        if current in found:
            raise ToolError("OpenSTA gave %s two arrivals at %s" % (current[1], current[0]))
        values = [float(value) for value in match.groups()]
        found[current] = {"rise": (values[0], values[1]), "fall": (values[2], values[3])}
    if not ended:
        place = "after pin %s at %s" % (current[1], current[0]) if current else "before the first pin"
        raise ToolError("OpenSTA's output ends %s, without the line 'end of arrivals'" % place)
    result = {corner: {} for corner in corners}
    for pin in pins:
        for corner in corners:
            if (corner, pin) not in found:
                raise ToolError("OpenSTA gave no arrival at %s at %s" % (pin, corner))
            result[corner][pin] = found[(corner, pin)]
    return result
