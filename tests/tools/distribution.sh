#!/bin/sh
# setup and the invariant tests on a copy of the tree, with the distribution's python3 first on PATH and an empty HOME
. tests/lib.sh

system_path=/usr/local/bin:/usr/bin:/bin
tree=build/tests/distribution
rm -rf "$tree"
mkdir -p "$tree"
git ls-files -z | xargs -0 cp --parents -t "$tree"
home=$(mktemp -d)

in_tree() {
    (cd "$tree" && env -i HOME="$home" PATH="$system_path" PDK_ROOT="$PDK_ROOT" TMPDIR=/tmp "$@")
}

# the point of the test is a python3 that refuses pip installs into itself
managed() {
    python=$(PATH="$system_path" command -v python3) || { echo "no python3 on $system_path"; return 1; }
    marker=$("$python" -c 'import sysconfig; print(sysconfig.get_path("stdlib"))')/EXTERNALLY-MANAGED
    echo "$python, $marker"
    test -f "$marker"
}
expect_pass "python3 on the system path is externally managed" managed
expect_pass "setup with the distribution's python3" in_tree sh tools/setup.sh
expect_pass "the environment's python is the distribution's" \
    in_tree sh -c 'test "$(.venv/bin/python3 -c "import sys; print(sys.base_prefix)")" = "$(python3 -c "import sys; print(sys.base_prefix)")"'
expect_pass "invariant tests in the environment" in_tree sh tests/invariants/tool.sh
expect_pass "setup again keeps the environment" in_tree sh -c 'sh tools/setup.sh && test -x .venv/bin/python3'
rm -rf "$home"

summary
