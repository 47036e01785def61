#!/bin/sh
# block/hvntm.py on the tap cell, the hvntm test arrangement and broken copies of both
. tests/lib.sh

hvntm() {  # gds [klayout -rd settings...]
    gds=$1
    shift
    klayout -b -r block/hvntm.py -rd gds="$gds" "$@"
}

# a cell layout written by Magic from a copy with one change
streamed() {  # name sed-script [cell]
    cell=${3:-zh33_tap_1}
    mkdir -p "$scratch/$1"
    sed "$2" "cells/$cell/$cell.mag" > "$scratch/$1/$cell.mag"
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" > "$scratch/$1.log" 2>&1 <<END
load $scratch/$1/$cell.mag
select top cell
gds write $scratch/$1.gds
quit -noprompt
END
    test -s "$scratch/$1.gds" || echo "hvntm.sh: Magic wrote no $1.gds" >&2
}
streamed tap ''
streamed band_through 's/^string MASKHINTS_HVNTM .*/string MASKHINTS_HVNTM 0 0 480 290/'
streamed notch_left 's/^string MASKHINTS_HVNTM 0 0 480 172 0 172 162 290 /string MASKHINTS_HVNTM 0 0 480 172 0 172 163 290 /'
streamed notch_right 's/ 318 172 480 290$/ 317 172 480 290/'

expect_pass "the tap's hvntm keeps tap_hvntm_clear from its p-tap" hvntm "$scratch/tap.gds" -rd cell=1
expect_fail "a band straight through the p-tap" "hvntm over a p-tap" hvntm "$scratch/band_through.gds" -rd cell=1
expect_fail "the notch 5 nm short on the left" "closer than 0.185 um to a p-tap" hvntm "$scratch/notch_left.gds" -rd cell=1
expect_fail "the notch 5 nm short on the right" "closer than 0.185 um to a p-tap" hvntm "$scratch/notch_right.gds" -rd cell=1
expect_fail "the tap's own GDS taken as a block" "hvntm shapes in the top cell zh33_tap_1" hvntm "$scratch/tap.gds"

# the test arrangement, as written and with one hvntm rectangle added to its top cell
arrangement() {
    env BLOCK_DEF=tests/cases/block_hvntm.def BLOCK_GDS="$scratch/block_hvntm.gds" \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" block/gds.tcl
}
expect_pass "the test arrangement streamed" arrangement
expect_pass "no hvntm in its top cell, and its p-taps clear" hvntm "$scratch/block_hvntm.gds"
cat > "$scratch/add.py" <<'END'
import klayout.db as db
layout = db.Layout()
layout.read(source)
top = layout.top_cells()[0]
top.shapes(layout.layer(125, 20)).insert(db.Box(2215, 3215, 2880, 3370))
layout.write(target)
END
klayout -b -r "$scratch/add.py" -rd source="$scratch/block_hvntm.gds" -rd target="$scratch/sliver.gds"
expect_fail "a sliver of hvntm in the top cell" "1 hvntm shapes in the top cell block_hvntm" hvntm "$scratch/sliver.gds"

# inputs it cannot judge
streamed fill '' zh33_fill_1
expect_fail "a fill cell, which has no p-tap" "holds no thick-oxide p-tap" hvntm "$scratch/fill.gds" -rd cell=1
expect_fail "GDS missing" "cannot read GDS" hvntm "$scratch/none.gds"
echo "not a stream" > "$scratch/garbled.gds"
expect_fail "GDS garbled" "cannot read GDS" hvntm "$scratch/garbled.gds"
expect_fail "no GDS named" "no GDS given" klayout -b -r block/hvntm.py
grep -v '^set zh33(tap_hvntm_clear)' tech/rules.tcl > "$scratch/no_clear.tcl"
expect_fail "rule table without tap_hvntm_clear" "gives tap_hvntm_clear 0 times" \
    hvntm "$scratch/tap.gds" -rd cell=1 -rd rules="$scratch/no_clear.tcl"
sed 's/^set zh33(tap_hvntm_clear) .*/set zh33(tap_hvntm_clear) wide/' tech/rules.tcl > "$scratch/garbled_clear.tcl"
expect_fail "tap_hvntm_clear not a number" "is not a number" \
    hvntm "$scratch/tap.gds" -rd cell=1 -rd rules="$scratch/garbled_clear.tcl"
summary
