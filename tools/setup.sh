#!/bin/sh
# installs what the build and the tests use, where it is missing
set -eu

missing=""
for pair in make:make tclsh:tcl ngspice:ngspice magic:magic netgen:netgen-lvs klayout:klayout yosys:yosys iverilog:iverilog python3:python3 patch:patch; do
    command -v "${pair%%:*}" >/dev/null 2>&1 || missing="$missing ${pair#*:}"
done
echo 'package require json; exit 0' | tclsh >/dev/null 2>&1 || missing="$missing tcllib"
if command -v python3 >/dev/null 2>&1 && ! python3 -c 'import ensurepip, venv' >/dev/null 2>&1; then
    missing="$missing python3-venv"
fi
if [ -n "$missing" ]; then
    echo "setup: installing$missing"
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $missing
fi

# python packages from PyPI go into the project's own environment, because a distribution's
# python3 refuses pip installs into itself (PEP 668)
venv=.venv
if ! "$venv/bin/python3" -c 'import sys' >/dev/null 2>&1; then
    rm -rf "$venv"
    python3 -m venv "$venv"
fi
"$venv/bin/python3" -m pip install --quiet --disable-pip-version-check -r invariants/requirements.txt -r study/requirements.txt
"$venv/bin/python3" -c 'import z3' || { echo "setup: z3 does not import in $venv" >&2; exit 1; }
"$venv/bin/python3" -c 'import matplotlib' || { echo "setup: matplotlib does not import in $venv" >&2; exit 1; }

if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: the sign-off command 'signoff' is not on PATH; it is a tool of this machine, not of the project" >&2
    exit 1
fi
for tool in sta openroad; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH; it is a tool of this machine, not a Debian package" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "setup: PDK_ROOT must point at the kits and hold sky130A" >&2
    exit 1
fi
echo "setup: tools and kit present, python $("$venv/bin/python3" -c 'import sys; print(sys.version.split()[0])') in $venv"
