#!/bin/sh
# cell layouts against the rule table's row frame
. tests/lib.sh

check() {
    tclsh <<END
source tech/rules.tcl
source magic/frame.tcl
if {[catch {frame_check $1} message]} { puts stderr \$message; exit 1 }
END
}

for mag in cells/*/*.mag; do
    expect_pass "$mag keeps the row frame" check "$mag"
done

expect_fail "psdm hint 5 nm off" "MASKHINTS_PSDM is '0 291 288 814'" check tests/cases/frame_psdm_hint_off.mag
expect_fail "rail contact off the shared grid" "off the grid" check tests/cases/frame_rail_contact_off_grid.mag
expect_fail "n-well edge below the table's" "n-well is not" check tests/cases/frame_nwell_low.mag
expect_fail "width not a whole number of sites" "not a whole number of sites" check tests/cases/frame_width_off_site.mag
expect_fail "no magscale line" "magscale" check tests/cases/frame_no_magscale.mag
expect_fail "hvntm hint missing" "no MASKHINTS_HVNTM" check tests/cases/frame_no_hvntm_hint.mag
expect_fail "hint the table does not give" "MASKHINTS_LVTN is not in the rule table" check tests/cases/frame_extra_hint.mag
expect_fail "VPWR rail 10 nm narrow" "no metal1 rail" check tests/cases/frame_rail_narrow.mag
expect_fail "p-diffusion under pdiff_bottom" "falls below pdiff_bottom" check tests/cases/frame_pdiff_low.mag
expect_fail "n-diffusion 10 nm inside diff_inset" "within diff_inset" check tests/cases/frame_diff_at_side.mag
expect_fail "pin label 40 nm off its track" "pin A label is not an mcon box" check tests/cases/frame_pin_off_track.mag
expect_fail "pin label off its li1 shape" "pin Y label is not inside one li1 shape" check tests/cases/frame_pin_off_li.mag
expect_fail "layout missing" "cannot read" check tests/cases/no_such_cell.mag

summary
