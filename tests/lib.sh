# shared by the shell tests: run a command, expect it to pass or to fail with a message

# python3 is the project's environment, where setup installs z3
PATH="$(pwd)/.venv/bin:$PATH"
export PATH

passed=0
failed=0
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# a variable's value as the Makefile sets it
setting() {  # name
    sed -n "s/^$1 := //p" Makefile
}

expect_pass() {  # name command...
    name=$1; shift
    if out=$("$@" 2>&1); then
        passed=$((passed + 1)); echo "ok   $name"
    else
        failed=$((failed + 1)); echo "FAIL $name: expected success"; echo "$out" | sed 's/^/     /'
    fi
}

# as expect_pass, with the command's lines shown either way, all but its figures and the files it wrote
expect_pass_shown() {  # name command...
    name=$1; shift
    if out=$("$@" 2>&1); then
        passed=$((passed + 1)); echo "ok   $name"
    else
        failed=$((failed + 1)); echo "FAIL $name: expected success"
    fi
    printf '%s\n' "$out" | grep -v -e ' = ' -e ' written$' | sed 's/^/     /'
}

# each line, whole, in the file
has_lines() {  # file line...
    file=$1
    shift
    for line in "$@"; do
        if ! grep -qxF -- "$line" "$file"; then
            printf 'no line "%s" in:\n' "$line"
            cat "$file"
            return 1
        fi
    done
}

expect_fail() {  # name message command...
    name=$1; message=$2; shift 2
    if out=$("$@" 2>&1); then
        failed=$((failed + 1)); echo "FAIL $name: expected a failure"
    elif ! printf '%s\n' "$out" | grep -q -- "$message"; then
        failed=$((failed + 1)); echo "FAIL $name: failed without '$message'"; echo "$out" | sed 's/^/     /'
    else
        passed=$((passed + 1)); echo "ok   $name"
    fi
}

# a command that must fail and print no figure; a printed figure turns the failure into a pass, which expect_fail reports
no_figure() {
    out=$("$@" 2> "$scratch/stderr")
    rc=$?
    cat "$scratch/stderr"
    if printf '%s\n' "$out" | grep -q ' = '; then
        printf 'printed a figure:\n%s\n' "$out"
        return 0
    fi
    return "$rc"
}

# a case that fails on the real code and stays in, counted apart from the failures: one that passes again fails
# until it leaves the list
misses=0
listed_miss() {  # name reason command...
    name=$1; reason=$2; shift 2
    if out=$("$@" 2>&1); then
        failed=$((failed + 1)); echo "FAIL $name: a listed miss passes now, so it leaves the list"
    else
        misses=$((misses + 1)); echo "MISS $name, listed: $reason"
    fi
    printf '%s\n' "$out" | sed 's/^/     /'
}

summary() {
    [ "$misses" -eq 0 ] || echo "$misses listed misses"
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ]
}
