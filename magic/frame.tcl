# the row frame of a cell layout (size, rails, rail contacts, n-well, mask hints) against tech/rules.tcl

proc frame_units {um} {
    set units [expr {$um / 0.005}]
    if {abs($units - round($units)) > 1e-6} { error "$um um is off the 0.005 um grid" }
    return [expr {int(round($units))}]
}

proc frame_read {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set layer ""
    set shapes {}
    set properties {}
    set scale ""
    set labels {}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} { set scale "$a $b" }
        if {[regexp {^<< (\w+) >>$} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        } elseif {$layer eq "properties" && [regexp {^string (\S+) (.*)$} $line -> key value]} {
            dict set properties $key $value
        } elseif {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> on x1 y1 x2 y2 name]} {
            set label [list $on $x1 $y1 $x2 $y2 $name]
        } elseif {[regexp {^port \d+ \S+ (\S+)} $line -> use] && [info exists label]} {
            lappend labels [concat $label $use]
            unset label
        }
    }
    if {$scale ne "1 2"} { error "$path: magscale is '$scale', the frame check needs 1 2" }
    return [list $shapes $properties $labels]
}

proc frame_expect {width kind {ptap {}}} {
    global zh33
    set height [frame_units $zh33(row_height)]
    set hvi [frame_units $zh33(hvi_overhang)]
    set hints [dict create MASKHINTS_HVI [list [expr {-$hvi}] [expr {-$hvi}] [expr {$width + $hvi}] [expr {$height + $hvi}]]]
    if {$kind eq "tap"} {
        set bottom [frame_units $zh33(tap_bottom_band)]
        set top [expr {$height - [frame_units $zh33(tap_top_band)]}]
        set swap [frame_units $zh33(tap_swap_y)]
        dict set hints MASKHINTS_NSDM [list 0 0 $width $bottom 0 $swap $width $top]
        dict set hints MASKHINTS_PSDM [list 0 $bottom $width $swap 0 $top $width $height]
        # the band runs to both sides, with a notch that keeps it tap_hvntm_clear from the p-tap
        set band [frame_units $zh33(hvntm_top)]
        set clear [frame_units $zh33(tap_hvntm_clear)]
        lassign $ptap px1 py1 px2 py2
        set nx1 [expr {$px1 - $clear}]
        set ny1 [expr {$py1 - $clear}]
        set nx2 [expr {$px2 + $clear}]
        set ny2 [expr {$py2 + $clear}]
        set hvntm [list 0 0 $width $ny1 0 $ny1 $nx1 $band $nx2 $ny1 $width $band]
        if {$ny2 < $band} { lappend hvntm $nx1 $ny2 $nx2 $band }
        dict set hints MASKHINTS_HVNTM $hvntm
    } else {
        set edge [frame_units $zh33(implant_edge)]
        dict set hints MASKHINTS_NSDM [list 0 0 $width $edge]
        dict set hints MASKHINTS_PSDM [list 0 $edge $width $height]
        dict set hints MASKHINTS_HVNTM [list 0 0 $width [frame_units $zh33(hvntm_top)]]
    }
    return $hints
}

proc frame_check {path} {
    global zh33
    lassign [frame_read $path] shapes properties labels
    set problems {}
    foreach key {FIXED_BBOX LEFclass LEFsite} {
        if {![dict exists $properties $key]} { error "$path has no $key property" }
    }
    lassign [dict get $properties FIXED_BBOX] x1 y1 width height
    set site [frame_units $zh33(site_width)]
    if {$x1 != 0 || $y1 != 0} { lappend problems "origin is not at the lower left" }
    if {$height != [frame_units $zh33(row_height)]} { lappend problems "height $height is not the row's" }
    if {$width <= 0 || $width % $site} { lappend problems "width $width is not a whole number of sites" }
    if {[dict get $properties LEFsite] ne "zh33_site"} { lappend problems "LEFsite is not zh33_site" }
    set kind logic
    if {[string match *WELLTAP* [dict get $properties LEFclass]]} { set kind tap }
    if {[string match *SPACER* [dict get $properties LEFclass]]} { set kind fill }

    # rails, centred on the bottom and top edges
    foreach {layer half} [list metal1 [frame_units [expr {$zh33(rail_width) / 2}]] \
            locali [frame_units [expr {$zh33(li_rail_width) / 2}]]] {
        set have [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
        foreach y [list 0 $height] {
            set rail [list 0 [expr {$y - $half}] $width [expr {$y + $half}]]
            if {$rail ni $have} { lappend problems "no $layer rail $rail" }
        }
    }

    # rail contacts on the shared grid and nowhere else on the rails
    set have [expr {[dict exists $shapes viali] ? [dict get $shapes viali] : {}}]
    set x0 [frame_units $zh33(rail_contact_x0)]
    set pitch [frame_units $zh33(rail_contact_pitch)]
    set want {}
    for {set x $x0} {$x < $width} {incr x $pitch} {
        foreach y [list 0 $height] { lappend want [list [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]] }
    }
    foreach box $want {
        if {$box ni $have} { lappend problems "no rail contact $box" }
    }
    foreach box $have {
        lassign $box cx1 cy1 cx2 cy2
        if {($cy1 < 0 && $cy2 > 0) || ($cy1 < $height && $cy2 > $height)} {
            if {$box ni $want} { lappend problems "rail contact $box is off the grid" }
        }
    }

    # n-well across the whole cell from the rule's edge, past both sides and the top
    set overhang [frame_units $zh33(nwell_overhang)]
    set well [list [expr {-$overhang}] [frame_units $zh33(nwell_edge)] [expr {$width + $overhang}] [expr {$height + $overhang}]]
    if {![dict exists $shapes nwell] || [dict get $shapes nwell] ne [list $well]} {
        lappend problems "n-well is not the single rectangle $well"
    }

    # device diffusion inside the row's bands
    set inset [frame_units $zh33(diff_inset)]
    set ntop [frame_units $zh33(ndiff_top)]
    set pbottom [frame_units $zh33(pdiff_bottom)]
    dict for {layer boxes} $shapes {
        if {![string match mv* $layer] || ![regexp {diff|mos} $layer]} { continue }
        foreach box $boxes {
            lassign $box bx1 by1 bx2 by2
            if {$bx1 < $inset || $bx2 > $width - $inset} { lappend problems "$layer $box is within diff_inset of a side" }
            if {[regexp {^mvn(diff|mos)} $layer] && $by2 > $ntop} { lappend problems "$layer $box rises above ndiff_top" }
            if {[regexp {^mvp(diff|mos)} $layer] && $by1 < $pbottom} { lappend problems "$layer $box falls below pdiff_bottom" }
        }
    }

    # the tap's p-tap far enough in for the hvntm beside its cut, and high enough for Magic's regrown hvntm
    if {$kind eq "tap" && [dict exists $shapes mvpsubdiff]} {
        set inset [frame_units $zh33(tap_ptap_inset)]
        set bottom [frame_units $zh33(tap_ptap_bottom)]
        foreach box [dict get $shapes mvpsubdiff] {
            lassign $box bx1 by1 bx2 by2
            if {$bx1 < $inset || $bx2 > $width - $inset} { lappend problems "p-tap $box is within tap_ptap_inset of a side" }
            if {$by1 < $bottom} { lappend problems "p-tap $box starts below tap_ptap_bottom" }
        }
    }

    # each signal pin label is an mcon-sized box on a pin track crossing, inside one li1 shape
    set x0 [frame_units $zh33(pin_x0)]
    set xpitch [frame_units $zh33(pin_x_pitch)]
    set y0 [frame_units $zh33(pin_y0)]
    set ypitch [frame_units $zh33(pin_y_pitch)]
    set li [expr {[dict exists $shapes locali] ? [dict get $shapes locali] : {}}]
    foreach label $labels {
        lassign $label on lx1 ly1 lx2 ly2 name use
        if {$use ne "signal"} { continue }
        set cx [expr {($lx1 + $lx2) / 2.0}]
        set cy [expr {($ly1 + $ly2) / 2.0}]
        if {$on ne "locali" || $lx2 - $lx1 != 34 || $ly2 - $ly1 != 34
                || fmod($cx - $x0, $xpitch) != 0 || fmod($cy - $y0, $ypitch) != 0} {
            lappend problems "pin $name label is not an mcon box on li1 at a pin track crossing"
            continue
        }
        set inside 0
        foreach box $li {
            lassign $box bx1 by1 bx2 by2
            if {$bx1 <= $lx1 && $by1 <= $ly1 && $bx2 >= $lx2 && $by2 >= $ly2} { set inside 1 }
        }
        if {!$inside} { lappend problems "pin $name label is not inside one li1 shape" }
    }

    # mask hints, and no hint the table does not give
    set ptap {}
    if {$kind eq "tap"} {
        if {![dict exists $shapes mvpsubdiff] || [llength [dict get $shapes mvpsubdiff]] != 1} {
            error "$path: a tap cell needs exactly one p-tap rectangle"
        }
        set ptap [lindex [dict get $shapes mvpsubdiff] 0]
    }
    set expect [frame_expect $width $kind $ptap]
    dict for {key box} $expect {
        if {![dict exists $properties $key]} {
            lappend problems "no $key"
        } elseif {[dict get $properties $key] ne $box} {
            lappend problems "$key is '[dict get $properties $key]', the rule table gives '$box'"
        }
    }
    foreach key [dict keys $properties MASKHINTS_*] {
        if {![dict exists $expect $key]} { lappend problems "$key is not in the rule table" }
    }
    if {[llength $problems]} { error "$path: [join $problems {; }]" }
    return ok
}
