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

# broken copies of the inverter layout, each with one change
inverter=cells/zh33_inv_1/zh33_inv_1.mag
broken() {  # name sed-script [layout]
    source=${3:-$inverter}
    sed "$2" "$source" > "$scratch/$1.mag"
    cmp -s "$source" "$scratch/$1.mag" && echo "frame.sh: the $1 copy is unchanged" >&2
}
broken psdm_hint_off 's/^string MASKHINTS_PSDM 0 290 288 814$/string MASKHINTS_PSDM 0 291 288 814/'
broken rail_contact_off_grid 's/^rect 127 -17 161 17$/rect 129 -17 163 17/'
broken nwell_low 's/^rect -38 290 326 852$/rect -38 280 326 852/'
broken width_off_site 's/^string FIXED_BBOX 0 0 288 814$/string FIXED_BBOX 0 0 278 814/'
broken no_magscale '/^magscale/d'
broken no_hvntm_hint '/^string MASKHINTS_HVNTM/d'
broken extra_hint 's/^string MASKHINTS_HVNTM 0 0 288 290$/&\nstring MASKHINTS_LVTN 0 0 288 290/'
broken rail_narrow 's/^rect 0 766 288 862$/rect 0 768 288 862/'
broken pdiff_low 's/^<< mvpmos >>$/&\nrect 94 370 194 380/'
broken diff_at_side 's/^rect 38 68 94 218$/rect 36 68 94 218/'
broken pin_off_track 's/^flabel locali s 31 242 65 276 \(.*\) A$/flabel locali s 31 250 65 284 \1 A/'
broken pin_off_li 's/^flabel locali s 223 316 257 350 \(.*\) Y$/flabel locali s 127 390 161 424 \1 Y/'

expect_fail "psdm hint 5 nm off" "MASKHINTS_PSDM is '0 291 288 814'" check "$scratch/psdm_hint_off.mag"
expect_fail "rail contact off the shared grid" "off the grid" check "$scratch/rail_contact_off_grid.mag"
expect_fail "n-well edge below the table's" "n-well is not" check "$scratch/nwell_low.mag"
expect_fail "width not a whole number of sites" "not a whole number of sites" check "$scratch/width_off_site.mag"
expect_fail "no magscale line" "magscale" check "$scratch/no_magscale.mag"
expect_fail "hvntm hint missing" "no MASKHINTS_HVNTM" check "$scratch/no_hvntm_hint.mag"
expect_fail "hint the table does not give" "MASKHINTS_LVTN is not in the rule table" check "$scratch/extra_hint.mag"
expect_fail "VPWR rail 10 nm narrow" "no metal1 rail" check "$scratch/rail_narrow.mag"
expect_fail "p-diffusion under pdiff_bottom" "falls below pdiff_bottom" check "$scratch/pdiff_low.mag"
expect_fail "n-diffusion 10 nm inside diff_inset" "within diff_inset" check "$scratch/diff_at_side.mag"
expect_fail "pin label 40 nm off its track" "pin A label is not an mcon box" check "$scratch/pin_off_track.mag"
expect_fail "pin label off its li1 shape" "pin Y label is not inside one li1 shape" check "$scratch/pin_off_li.mag"
expect_fail "layout missing" "cannot read" check "$scratch/no_such_cell.mag"

# the fill cell's hvntm band and the tap's notch, p-tap inset and height
tap=cells/zh33_tap_1/zh33_tap_1.mag
broken fill_overhang 's/^string MASKHINTS_HVNTM 0 0 96 290$/string MASKHINTS_HVNTM -22 0 118 290/' cells/zh33_fill_1/zh33_fill_1.mag
broken tap_band_through 's/^string MASKHINTS_HVNTM .*/string MASKHINTS_HVNTM 0 0 480 290/' $tap
broken tap_band_low 's/^string MASKHINTS_HVNTM .*/string MASKHINTS_HVNTM 0 0 480 140/' $tap
broken tap_notch_narrow 's/^string MASKHINTS_HVNTM 0 0 480 172 0 172 162 290 318 172 480 290$/string MASKHINTS_HVNTM 0 0 480 172 0 172 162 290 317 172 480 290/' $tap
broken tap_two_ptaps 's/^rect 199 209 281 264$/&\nrect 199 150 281 160/' $tap
broken ptap_left 's/^rect 199 209 281 264$/rect 176 209 281 264/' $tap
broken ptap_right 's/^rect 199 209 281 264$/rect 199 209 304 264/' $tap
broken ptap_low 's/^rect 199 209 281 264$/rect 199 208 281 264/' $tap
expect_fail "fill hvntm band past its sides" "MASKHINTS_HVNTM is '-22 0 118 290'" check "$scratch/fill_overhang.mag"
expect_fail "tap hvntm band straight through the p-tap" "MASKHINTS_HVNTM is '0 0 480 290'" check "$scratch/tap_band_through.mag"
expect_fail "tap hvntm band only along VGND" "MASKHINTS_HVNTM is '0 0 480 140'" check "$scratch/tap_band_low.mag"
expect_fail "tap notch 5 nm short of tap_hvntm_clear" "the rule table gives '0 0 480 172 0 172 162 290 318 172 480 290'" \
    check "$scratch/tap_notch_narrow.mag"
expect_fail "tap with two p-taps" "exactly one p-tap" check "$scratch/tap_two_ptaps.mag"
expect_fail "tap p-tap 5 nm inside the inset on the left" "within tap_ptap_inset" check "$scratch/ptap_left.mag"
expect_fail "tap p-tap 5 nm inside the inset on the right" "within tap_ptap_inset" check "$scratch/ptap_right.mag"
expect_fail "tap p-tap starting 5 nm below tap_ptap_bottom" "starts below tap_ptap_bottom" check "$scratch/ptap_low.mag"

summary
