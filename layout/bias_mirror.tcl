# bias_mirror and trim_mirror layout

# Unit array, top row first. D dummy, R reference diode, B base, 0 to 4 trim
# bit. Every row reads the same both ways and the first and last rows are
# equal, so each group is mirrored about both axes and shares the array's
# centroid. The reference and base units fill the first, middle and last
# rows and the trim units the other two, so that neighbouring gates mostly
# share a net and no trim line crosses a vbp gate.
set array_map {
    DBBRBBRBBBRBBRBBD
    D434243414342434D
    DBRBRBRB0BRBRBRBD
    D434243414342434D
    DBBRBBRBBBRBBRBBD
}
array set unit_gate {D vdda R vbp B vbp 0 g0 1 g1 2 g2 3 g3 4 g4}
array set unit_drain {D vdda R vbp B ncas 0 ncas 1 ncas 2 ncas 3 ncas 4 ncas}

# PMOS row under the array, left to right: name, device, w, l, drain, gate,
# source. It shares the array's n-well.
set pmos_row {
    inv_p4 pmos 0.3 0.4 trim_b4 trim4 vdda
    pullup4 pmos 0.3 0.4 g4 trim4 vdda
    pass4 pmos 0.3 0.4 g4 trim_b4 vbp
    inv_p3 pmos 0.3 0.4 trim_b3 trim3 vdda
    pullup3 pmos 0.3 0.4 g3 trim3 vdda
    pass3 pmos 0.3 0.4 g3 trim_b3 vbp
    inv_p2 pmos 0.3 0.4 trim_b2 trim2 vdda
    pullup2 pmos 0.3 0.4 g2 trim2 vdda
    pass2 pmos 0.3 0.4 g2 trim_b2 vbp
    inv_p1 pmos 0.3 0.4 trim_b1 trim1 vdda
    pullup1 pmos 0.3 0.4 g1 trim1 vdda
    pass1 pmos 0.3 0.4 g1 trim_b1 vbp
    inv_p0 pmos 0.3 0.4 trim_b0 trim0 vdda
    pullup0 pmos 0.3 0.4 g0 trim0 vdda
    pass0 pmos 0.3 0.4 g0 trim_b0 vbp
    pdn_p pmos 0.3 0.4 pdn_b pdn vdda
    release pmos 0.3 0.4 vbp pdn_b vdda
    cas_diode pmos 1 1 vcp vcp vbp
    cascode pmos 3 1 x1 vcp ncas
}

# NMOS row along the vss rail, each device under the PMOS named last
set nmos_row {
    inv_n4 nmos 0.3 0.45 trim_b4 trim4 vss inv_p4
    inv_n3 nmos 0.3 0.45 trim_b3 trim3 vss inv_p3
    inv_n2 nmos 0.3 0.45 trim_b2 trim2 vss inv_p2
    inv_n1 nmos 0.3 0.45 trim_b1 trim1 vss inv_p1
    inv_n0 nmos 0.3 0.45 trim_b0 trim0 vss inv_p0
    pdn_n nmos 0.3 0.45 pdn_b pdn vss pdn_p
    series nmos 0.6 0.45 iref pdn_b vcp release
}

# Signal pins from top to bottom on each edge, with the peripheral row and
# band whose track carries each one out
set pins {
    trim4 left 0 gate
    trim3 left 0 gate
    trim2 left 0 gate
    trim1 left 0 gate
    trim0 left 0 gate
    iref left 0 drain
    pdn right 1 gate
    vbp right 1 drain
    vcp right 0 gate
    x1 right 0 gate
}
set port_order {iref trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss}

# trim_mirror, chosen by CELL, replaces the tables above with its own. Its
# units all have their gates on the held vbp and the trim bits select them
# in the drains, so each unit's drain runs down over the unit to a line of
# its own net beside the vbp line, and no drain pad line is needed.
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "bias_mirror"}]
set drain_band pad
set notch 0
set array_floor 0
set lifted {}
set end_straps {}
if {$cell eq "trim_mirror"} {
    set drain_band over

    # The array is wider than the peripheral rows. Stop the peripheral rows,
    # their rails and the right-hand pins at the rows' own right edge, so that
    # core_col can stand the comparator in the corner under the array. The
    # array's first tie stays at least array_floor up, clear of the vss rail
    # that core_col runs under it to the latch on the comparator.
    set notch 1
    set array_floor 17.0

    # Three rows of 21 positions between the end dummies. The middle row
    # gives two positions at each end to dummies, so it holds 19 units round
    # bit 0. The base units and bits 3 and 4 keep a quarter to a third of
    # their units in the middle row, so a gradient curved across the rows
    # moves them alike.
    set array_map {
        DB4B34B2B4B3B4B2B43B4BD
        DDB4B3B4B1B0B1B4B3B4BDD
        DB4B34B2B4B3B4B2B43B4BD
    }
    array set unit_gate {D vdda B vbp 0 vbp 1 vbp 2 vbp 3 vbp 4 vbp}
    array set unit_drain {D vdda B ncas 0 d0 1 d1 2 d2 3 d3 4 d4}

    # Peripheral rows, pins and ports as above. The sample logic ends at the
    # hold switches, and the power-down pair stands right of them, so that
    # vbp leaves on its track under pdnp, off and cas with no sample net beside it.
    # lineb stands left of holdb, whose vbpc side faces it, so that vbpc
    # needs only a short track between them.
    set pmos_row {
        invp4 pmos 0.3 0.4 trim_b4 trim4 vdda
        sw4 pmos 0.3 0.4 ncas trim_b4 d4
        invp3 pmos 0.3 0.4 trim_b3 trim3 vdda
        sw3 pmos 0.3 0.4 ncas trim_b3 d3
        invp2 pmos 0.3 0.4 trim_b2 trim2 vdda
        sw2 pmos 0.3 0.4 ncas trim_b2 d2
        invp1 pmos 0.3 0.4 trim_b1 trim1 vdda
        sw1 pmos 0.3 0.4 ncas trim_b1 d1
        invp0 pmos 0.3 0.4 trim_b0 trim0 vdda
        sw0 pmos 0.3 0.4 ncas trim_b0 d0
        nand3 pmos 0.3 0.4 sample_b smp vdda
        nand4 pmos 0.3 0.4 sample_b pdn_b vdda
        smpp pmos 0.3 0.4 sample sample_b vdda
        latep pmos 0.3 0.4 sample_late_b sample vdda
        lineb pmos 0.3 0.4 vbpc smp vbpc
        holdb pmos 0.6 0.4 vbpc sample_b vbp
        dummyb pmos 0.3 0.4 vbp sample vbp
        pdnp pmos 0.3 0.4 pdn_b pdn vdda
        off pmos 0.3 0.4 vcp pdn_b pdn
        cas pmos 3 1 x1 vcp ncas
    }

    set nmos_row {
        invn4 nmos 0.3 0.45 trim_b4 trim4 vss invp4
        invn3 nmos 0.3 0.45 trim_b3 trim3 vss invp3
        invn2 nmos 0.3 0.45 trim_b2 trim2 vss invp2
        invn1 nmos 0.3 0.45 trim_b1 trim1 vss invp1
        invn0 nmos 0.3 0.45 trim_b0 trim0 vss invp0
        pdnn nmos 0.3 0.45 pdn_b pdn vss pdnp
        nand2 nmos 0.3 0.45 nand pdn_b vss nand4
        nand1 nmos 0.3 0.45 sample_b smp nand nand3
        smpn nmos 0.3 0.45 sample sample_b vss smpp
        laten nmos 0.3 0.45 sample_late_b sample vss latep
        holdc nmos 0.6 0.45 vcp sample vcpc holdb
        dummyc nmos 0.3 0.45 vcp sample_late_b vcp dummyb
    }

    set pins {
        vbpc left 1 drain
        vcpc left 0 drain
        smp left 0 gate
        trim4 left 0 gate
        trim3 left 0 gate
        trim2 left 0 gate
        trim1 left 0 gate
        trim0 left 0 gate
        pdn right 1 gate
        vbp right 1 drain
        vcp right 0 gate
        x1 right 0 gate
    }
    set port_order {vbpc vcpc smp trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss}

    # The column lines reach the hold switches above the other wiring,
    # because the sample nets of every pixel switch at once and would kick
    # the whole column through them. vbpc runs on Metal4 over the n-well tie
    # under the array and vcpc on Metal3 over the vss rail, where no strap
    # reaches, and each drops onto a short track beside its switch. Entries
    # are net, layer of the run and the tie that it follows.
    set lifted {
        vbpc metal4 2
        vcpc metal3 0
    }

    # The vbp strap stands at the right-hand end, clear of the sample tracks
    # over the PMOS row, which it would otherwise cross
    set end_straps {vbp}
} elseif {$cell ne "bias_mirror"} {
    error "no tables for cell $cell"
}

# Pitches and clearances (um), wires 0.26 wide on a 0.5 pitch
set unit_pitch 1.5
set device_gap 0.3
set track_pitch 0.5
set half_wire 0.13
set via_reach 0.15
set segment_gap 0.25
set min_track 0.56
set strap_pitch 0.5
set strap_clear 0.35
set array_left 2.0
set tie_space 0.4
set well_clear 1.4
set vdda_rail 1.6
set vss_rail 1.0
set spine_left 0.3
set spine_right 1.3
set lifted_edge 0.55

# Straps stand wider of a drop than of each other, so that the sample nets'
# straps do not couple onto a column line where it drops
set drop_clear 1.0

# Reach of a turned unit from its diffusion centre: its diffusion, its
# drain and source pad centres, and the span of gate vias that clears both
# pads, with the widest spacing of its gate lines
set unit_half 2.34
set pad_offset 2.19
set slot_top 1.55
set slot_bottom -1.7
set slot_step 1.0

proc um {value} { return [format %.3fum $value] }
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc terminal {name pin} {
    findlabel $name/$pin
    set corner [box values]
    return [list [snap [lindex $corner 0]] [snap [lindex $corner 1]]]
}

proc shift {name dy} {
    select cell $name
    move n [um $dy]
    select clear
}

# Draw a generator device, turned by 90 degrees if asked, and move its
# diffusion centre to (x, y)
proc place {name device w l x y turned} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$device $name w $w l $l nf 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    if {$turned} {
        select cell $name
        clockwise 90
    }
    set drain [terminal $name D]
    set source [terminal $name S]
    set dx [expr {$x - ([lindex $drain 0] + [lindex $source 0]) / 2.0}]
    set dy [expr {$y - ([lindex $drain 1] + [lindex $source 1]) / 2.0}]
    select cell $name
    move e [um $dx]
    move n [um $dy]
    select clear
}

# Height of a net's track in a band
proc track {band net} {
    global band_y track_index
    return [lindex [dict get $band_y $band] [dict get $track_index "$band $net"]]
}

# Reach of a drain contact below, and of the gate contact above, the diffusion centre
proc pad_half {w} { return [expr {max(0.08, ($w - 0.14) / 2.0)}] }
proc gate_reach {w} { return [expr {$w / 2.0 + 0.3}] }

# Sort segments into tracks, left edge first. Pins come first, one track
# each in the order given, and the others go on the first track with room.
proc pack {segments gap} {
    set tracks {}
    set order [lsort -integer -index 3 [lsearch -all -inline -not -exact -index 3 $segments -1]]
    set loose [lsort -real -index 1 [lsearch -all -inline -exact -index 3 $segments -1]]
    set placed {}
    foreach segment $order {
        lappend tracks [list [lrange $segment 1 2]]
        lappend placed [list [lindex $segment 0] [expr {[llength $tracks] - 1}]]
    }
    foreach segment $loose {
        lassign $segment net left right
        set chosen -1
        for {set index 0} {$index < [llength $tracks]} {incr index} {
            set free 1
            foreach span [lindex $tracks $index] {
                lassign $span used_left used_right
                if {$left < $used_right + $gap && $right > $used_left - $gap} { set free 0 }
            }
            if {$free} { set chosen $index; break }
        }
        if {$chosen < 0} {
            lappend tracks {}
            set chosen [expr {[llength $tracks] - 1}]
        }
        lset tracks $chosen [concat [lindex $tracks $chosen] [list [list $left $right]]]
        lappend placed [list $net $chosen]
    }
    return [list [llength $tracks] $placed]
}

# Find the nearest x to centre for a vertical Metal3 line over bands low to
# high, clear of the given vias and of every strap or drop that shares a band
proc free_column {centre xs low high} {
    global straps strap_span drops drop_span strap_clear strap_pitch drop_clear
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        set candidate [snap [expr {$centre + $offset}]]
        set free 1
        foreach x $xs {
            if {abs($candidate - $x) < $strap_clear} { set free 0 }
        }
        dict for {other span} $strap_span {
            lassign $span other_low other_high
            if {$other_low <= $high && $other_high >= $low &&
                abs($candidate - [dict get $straps $other]) < $strap_pitch} { set free 0 }
        }
        dict for {other span} $drop_span {
            lassign $span other_low other_high
            if {$other_low <= $high && $other_high >= $low &&
                abs($candidate - [dict get $drops $other]) < $drop_clear} { set free 0 }
        }
        if {$free} { return $candidate }
    }
    return ""
}

# Start from an empty cell, not from the last run's output
file delete -force $cell.mag
load $cell -silent
box values 0 0 0 0

# Lay out the rows, bottom first: NMOS, PMOS, then the array. Each entry is
# name, device, w, l, drain, gate, source, x.
set rows {}
set row_kind {}
set x [expr {$array_left + 0.4}]
set devices {}
set pmos_x {}
foreach {name device w l drain gate source} $pmos_row {
    set length [expr {$l + 0.68}]
    set x [expr {$x + $length / 2.0}]
    lappend devices [list $name $device $w $l $drain $gate $source [snap $x]]
    dict set pmos_x $name [snap $x]
    set x [expr {$x + $length / 2.0 + $device_gap}]
}
set nmos {}
foreach {name device w l drain gate source under} $nmos_row {
    lappend nmos [list $name $device $w $l $drain $gate $source [dict get $pmos_x $under]]
}
lappend rows $nmos $devices
lappend row_kind flat flat
set peripheral_right [expr {$x - $device_gap}]
set columns [string length [lindex $array_map 0]]
set array_right [expr {$array_left + $columns * $unit_pitch}]
foreach line [lreverse $array_map] {
    set devices {}
    set column 0
    foreach letter [split $line ""] {
        set name unit_[expr {[llength $rows] - 2}]_$column
        lappend devices [list $name pmos 0.6 4 $unit_drain($letter) $unit_gate($letter) vdda \
            [expr {$array_left + ($column + 0.5) * $unit_pitch}]]
        incr column
    }
    lappend rows $devices
    lappend row_kind array
}

# Put the vss rail under the NMOS row and a vdda tie under every other row
set tie_net [list vss]
foreach devices [lrange $rows 1 end] { lappend tie_net vdda }
lappend tie_net vdda

# Place every device at its x, each row at a provisional height for now,
# because Magic drops a cell placed exactly on an identical copy
set count 0
set provisional {}
foreach devices $rows kind $row_kind {
    set y [expr {[llength $provisional] * 10.0}]
    foreach device $devices {
        lassign $device name type w l drain gate source x
        place $name $type $w $l $x $y [expr {$kind eq "array"}]
        incr count
    }
    lappend provisional $y
}
puts "$cell: $count devices in [llength $rows] rows"

# Collect the terminals that need a track. A flat row sends its gates up to
# the band over it and its drains and sources down to the band under it. An
# array row carries its gate lines across the units and ncas over the drain
# pads. Supplies go straight to the tie of their side.
set bands {}
set stubs {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    if {[lindex $row_kind $row] eq "flat"} {
        lappend bands "$row drain" "$row gate"
    } else {
        lappend bands "$row over" "$row pad"
    }
    foreach device [lindex $rows $row] {
        lassign $device name type w l drain gate source
        if {[lindex $row_kind $row] eq "flat"} {
            foreach pin {D G S} net [list $drain $gate $source] {
                if {$pin eq "D" && $drain eq $gate} { continue }
                set tie [expr {$pin eq "G" ? $row + 1 : $row}]
                if {$net eq [lindex $tie_net $tie]} { continue }
                set band [expr {$pin eq "G" ? "$row gate" : "$row drain"}]
                lappend stubs [list $band $net [lindex [terminal $name $pin] 0] $name $pin]
            }
        } elseif {$gate ne "vdda"} {
            lappend stubs [list "$row over" $gate [lindex [terminal $name G] 0] $name G]
            if {$drain ne $gate} {
                lappend stubs [list "$row $drain_band" $drain [lindex [terminal $name D] 0] $name D]
            }
        }
    }
}
set rank 0
foreach {net edge row band} $pins {
    dict set pin_band $net "$row $band"
    dict set pin_edge $net $edge
    dict set pin_rank $net $rank
    incr rank
}

# Drop each lifted net onto the terminal nearest the middle of its
# terminals, ahead of the straps, so that they keep clear of it
set drops {}
set drop_span {}
foreach {net layer tie} $lifted {
    set band [dict get $pin_band $net]
    set xs {}
    foreach stub $stubs {
        lassign $stub stub_band stub_net x
        if {$stub_band eq $band && $stub_net eq $net} { lappend xs $x }
    }
    set centre [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set drop [lindex $xs 0]
    foreach x $xs {
        if {abs($x - $centre) < abs($drop - $centre)} { set drop $x }
    }
    set index [lsearch $bands $band]
    dict set drops $net $drop
    dict set drop_span $net [list $index $index]
}

# Give a Metal3 strap to every net that reaches more than one band, near
# its peripheral terminals, clear of other straps and of its own vias
set straps {}
set strap_span {}
set nets {}
foreach stub $stubs { if {[lindex $stub 1] ni $nets} { lappend nets [lindex $stub 1] } }
foreach net $nets {
    set used {}
    set xs {}
    set near {}
    foreach stub $stubs {
        lassign $stub band stub_net x
        if {$stub_net ne $net} { continue }
        if {$band ni $used} { lappend used $band }
        lappend xs $x
        if {[lindex $band 1] in {drain gate}} { lappend near $x }
    }
    if {[dict exists $pin_band $net] && [dict get $pin_band $net] ni $used} {
        lappend used [dict get $pin_band $net]
    }
    if {[llength $used] < 2} { continue }
    set indices [lmap band $used { lsearch $bands $band }]
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    if {[llength $near] == 0} { set near $xs }
    set centre [expr {[tcl::mathop::+ {*}$near] / double([llength $near])}]
    if {$net in $end_straps} { set centre [expr {$peripheral_right + 0.5}] }
    set candidate [free_column $centre $xs $low $high]
    if {$candidate eq ""} { error "no room for the strap of $net" }
    dict set straps $net $candidate
    dict set strap_span $net [list $low $high]
}

# Find the cell's right edge, past the ties, the n-well and every strap
set tie_left [expr {$array_left - 0.4}]
set tie_right [expr {max($array_right, $peripheral_right) + 0.4}]
set cell_right [expr {$tie_right + 0.8}]
dict for {net x} $straps { set cell_right [expr {max($cell_right, $x + 0.5)}] }
set cell_right [snap $cell_right]

# Bring the right-hand pins out at the peripheral rows' edge in a notched cell
set pin_right $cell_right
set peripheral_tie_right $tie_right
if {$notch} {
    set peripheral_tie_right [expr {$peripheral_right + 0.4}]
    set pin_right [expr {$peripheral_tie_right + 0.8}]
    dict for {net x} $straps { set pin_right [expr {max($pin_right, $x + 0.5)}] }
    set pin_right [snap $pin_right]
}

# Make one segment for each net in each band, from its terminals to its
# strap and, for a pin, to the cell edge, and pack each band's segments
set track_count {}
set track_index {}
set segment_span {}
foreach band $bands {
    set segments {}
    set band_nets {}
    foreach stub $stubs {
        if {[lindex $stub 0] eq $band && [lindex $stub 1] ni $band_nets} {
            lappend band_nets [lindex $stub 1]
        }
    }
    dict for {net pin} $pin_band {
        if {$pin eq $band && $net ni $band_nets} { lappend band_nets $net }
    }
    foreach net $band_nets {
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 0] eq $band && [lindex $stub 1] eq $net} { lappend xs [lindex $stub 2] }
        }
        if {[dict exists $straps $net]} { lappend xs [dict get $straps $net] }
        if {[dict exists $drops $net]} { lappend xs [dict get $drops $net] }
        set left [expr {[tcl::mathfunc::min {*}$xs] - $via_reach}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $via_reach}]
        set rank -1
        if {[dict exists $pin_band $net] && [dict get $pin_band $net] eq $band} {
            # A lifted net reaches its pin along its run, not along this track
            set edge [dict get $pin_edge $net]
            if {[dict exists $drops $net]} { set edge none }
            if {$edge eq "left"} { set left 0 } elseif {$edge eq "right"} { set right $pin_right }
            set rank [dict get $pin_rank $net]
            if {[lindex $band 1] eq "gate"} { set rank [expr {100 - $rank}] }
        }
        # Lengthen a lone via's track to the minimum Metal2 area
        set short [expr {$min_track - ($right - $left)}]
        if {$short > 0} {
            set left [expr {$left - $short / 2.0}]
            set right [expr {$right + $short / 2.0}]
        }
        lappend segments [list $net $left $right $rank]
        dict set segment_span "$band $net" [list $left $right]
    }
    lassign [pack $segments [expr {2 * $via_reach + $segment_gap}]] count placed
    dict set track_count $band $count
    foreach entry $placed {
        dict set track_index "$band [lindex $entry 0]" [lindex $entry 1]
    }
}

# Stack bands, rows and ties from the bottom up
set y [expr {$vss_rail + 0.1}]
set tie_y [list [expr {$vss_rail / 2.0}]]
set row_y {}
set band_y {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set devices [lindex $rows $row]
    if {[lindex $row_kind $row] eq "array"} {
        set centre [snap [expr {[lindex $tie_y end] + 0.15 + $tie_space + $unit_half}]]
        lappend row_y $centre
        set count [dict get $track_count "$row over"]
        set step [expr {$count > 1 ? min($slot_step, ($slot_top - $slot_bottom) / ($count - 1)) : 0}]
        if {$count > 1 && $step < $track_pitch} { error "row $row needs $count gate lines" }
        set middle [expr {$centre + ($slot_top + $slot_bottom) / 2.0}]
        set ys {}
        for {set index 0} {$index < $count} {incr index} {
            lappend ys [snap [expr {$middle + ($count - 1 - 2 * $index) * $step / 2.0}]]
        }
        dict set band_y "$row over" $ys
        dict set band_y "$row pad" [list [expr {$centre + $pad_offset}]]
        if {$row < [llength $rows] - 1} {
            lappend tie_y [snap [expr {$centre + $unit_half + $tie_space + 0.15}]]
        } else {
            set rail_bottom [snap [expr {$centre + $pad_offset + $half_wire + 0.25}]]
            lappend tie_y [expr {$rail_bottom + $vdda_rail / 2.0}]
        }
        continue
    }
    set pad 0.0
    set reach 0.0
    set half_width 0.0
    foreach device $devices {
        set pad [expr {max($pad, [pad_half [lindex $device 2]])}]
        set reach [expr {max($reach, [gate_reach [lindex $device 2]])}]
        set half_width [expr {max($half_width, [lindex $device 2] / 2.0)}]
    }
    set y [expr {$y + 0.4}]
    set ys {}
    for {set index 0} {$index < [dict get $track_count "$row drain"]} {incr index} {
        set ys [linsert $ys 0 $y]
        set y [expr {$y + $track_pitch}]
    }
    dict set band_y "$row drain" $ys
    set y [snap [expr {$y - $track_pitch + 0.45 + $pad}]]
    lappend row_y $y
    set bottom_row_top [expr {$y + $half_width}]
    set y [expr {$y + $reach + 0.3}]
    set ys {}
    for {set index 0} {$index < [dict get $track_count "$row gate"]} {incr index} {
        lappend ys $y
        set y [expr {$y + $track_pitch}]
    }
    dict set band_y "$row gate" $ys
    set y [expr {$y - $track_pitch + 0.15 + 0.35}]
    if {$row == 0} {
        # Keep the n-well edge under this tie clear of the NMOS diffusion
        set y [expr {max($y, $bottom_row_top + $well_clear)}]
    } else {
        set y [expr {max($y, $array_floor - 0.15)}]
    }
    lappend tie_y [snap [expr {$y + 0.15}]]
    set y [expr {$y + 0.3 + 0.35}]
}
set cell_top [snap [expr {$rail_bottom + $vdda_rail}]]

# Move every row to its height
foreach devices $rows centre $row_y y $provisional {
    foreach device $devices { shift [lindex $device 0] [expr {$centre - $y}] }
}

# Run a stub from every flat-row terminal to its track, or to the tie of its supply
for {set row 0} {$row < 2} {incr row} {
    foreach device [lindex $rows $row] {
        lassign $device name type w l drain gate source
        if {$drain eq $gate} {
            lassign [terminal $name D] drain_x drain_y
            lassign [terminal $name G] gate_x gate_y
            rect metal1 [expr {$drain_x - $half_wire}] $drain_y [expr {$drain_x + $half_wire}] [expr {$gate_y + 0.08}]
            rect metal1 [expr {$drain_x - $half_wire}] [expr {$gate_y - 0.08}] $gate_x [expr {$gate_y + 0.08}]
        }
        foreach pin {D G S} net [list $drain $gate $source] {
            if {$pin eq "D" && $drain eq $gate} { continue }
            lassign [terminal $name $pin] x y
            set tie [expr {$pin eq "G" ? $row + 1 : $row}]
            set band [expr {$pin eq "G" ? "$row gate" : "$row drain"}]
            if {$net eq [lindex $tie_net $tie]} {
                set end [lindex $tie_y $tie]
            } else {
                set end [track $band $net]
                via via1 $x $end
            }
            if {$end > $y} {
                rect metal1 [expr {$x - $half_wire}] $y [expr {$x + $half_wire}] [expr {$end + $via_reach}]
            } else {
                rect metal1 [expr {$x - $half_wire}] [expr {$end - $via_reach}] [expr {$x + $half_wire}] $y
            }
        }
    }
}

# Wire the array units: a via from each gate to its line, a via from each
# drain pad to ncas, the diode and dummy joins, and every source to its tie
for {set row 2} {$row < [llength $rows]} {incr row} {
    foreach device [lindex $rows $row] {
        lassign $device name type w l drain gate source
        lassign [terminal $name D] drain_x drain_y
        lassign [terminal $name G] gate_x gate_y
        lassign [terminal $name S] source_x source_y
        if {$drain eq $gate} {
            rect metal1 [expr {$drain_x - 0.23}] [expr {$drain_y - 0.29}] [expr {$gate_x + 0.08}] [expr {$drain_y + 0.13}]
        } else {
            set end [track "$row $drain_band" $drain]
            via via1 $drain_x $end
            if {$drain_band eq "over"} {
                rect metal1 [expr {$drain_x - $half_wire}] [expr {$end - $via_reach}] \
                    [expr {$drain_x + $half_wire}] $drain_y
            }
        }
        if {$gate eq "vdda"} {
            rect metal1 [expr {$source_x - 0.23}] [expr {$source_y - 0.13}] [expr {$gate_x + 0.08}] [expr {$source_y + 0.29}]
        } else {
            set end [track "$row over" $gate]
            rect metal1 [expr {$gate_x - $half_wire}] [expr {$end - $via_reach}] [expr {$gate_x + $half_wire}] [expr {$end + $via_reach}]
            via via1 $gate_x $end
        }
        rect metal1 [expr {$source_x - $half_wire}] [expr {[lindex $tie_y $row] - $half_wire}] \
            [expr {$source_x + $half_wire}] $source_y
    }
}

# Draw every segment, with a via onto its net's strap
dict for {key span} $segment_span {
    lassign $key row kind net
    lassign $span left right
    set y [track "$row $kind" $net]
    rect metal2 $left [expr {$y - $half_wire}] $right [expr {$y + $half_wire}]
    if {[dict exists $straps $net]} { via via2 [dict get $straps $net] $y }
}

# Join each net's segments with its strap
dict for {net x} $straps {
    set ys {}
    dict for {key span} $segment_span {
        if {[lindex $key 2] eq $net} { lappend ys [track [lrange $key 0 1] $net] }
    }
    rect metal3 [expr {$x - $half_wire}] [expr {[tcl::mathfunc::min {*}$ys] - $via_reach}] \
        [expr {$x + $half_wire}] [expr {[tcl::mathfunc::max {*}$ys] + $via_reach}]
}

# Draw each lifted net from its pin to its run over the tie, along the run,
# and back to its track at its drop. A Metal4 run gets a Metal3 pad under
# each stacked via, for the minimum Metal3 area.
foreach {net layer tie} $lifted {
    set y [track [dict get $pin_band $net] $net]
    set run_y [lindex $tie_y $tie]
    set drop [dict get $drops $net]
    set low [expr {min($y, $run_y)}]
    set high [expr {max($y, $run_y)}]
    set edge_end [expr {$lifted_edge + $via_reach}]

    # Check that no other track on this height runs into the pin
    dict for {key span} $segment_span {
        if {[lindex $key 2] ne $net && [lrange $key 0 1] eq [dict get $pin_band $net] &&
            [track [lrange $key 0 1] [lindex $key 2]] == $y &&
            [lindex $span 0] < $edge_end + $segment_gap} {
            error "[lindex $key 2] runs into the pin of $net"
        }
    }

    # Draw the pin, a riser at each end and the run between them
    rect metal2 0 [expr {$y - $half_wire}] $edge_end [expr {$y + $half_wire}]
    foreach x [list $lifted_edge $drop] {
        via via2 $x $y
        if {$layer eq "metal4"} {
            via via3 $x $y
            rect metal3 [expr {$x - $half_wire}] [expr {$y - 0.3}] [expr {$x + $half_wire}] [expr {$y + 0.3}]
        }
        set bottom [expr {$low - ($low == $y ? $via_reach : $half_wire)}]
        set top [expr {$high + ($high == $y ? $via_reach : $half_wire)}]
        rect $layer [expr {$x - $half_wire}] $bottom [expr {$x + $half_wire}] $top
    }
    rect $layer [expr {$lifted_edge - $half_wire}] [expr {$run_y - $half_wire}] \
        [expr {$drop + $half_wire}] [expr {$run_y + $half_wire}]
}

# Draw the ties, the rails and the vdda spine on the left
for {set index 0} {$index < [llength $tie_y]} {incr index} {
    set y [lindex $tie_y $index]
    if {[lindex $tie_net $index] eq "vss"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    # The first two ties serve the peripheral rows only
    set right [expr {$index < 2 ? $peripheral_tie_right : $tie_right}]
    rect $diffusion $tie_left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect $contact [expr {$tie_left + 0.07}] [expr {$y - 0.08}] [expr {$right - 0.07}] [expr {$y + 0.08}]
    rect metal1 $spine_left [expr {$y - $half_wire}] $right [expr {$y + $half_wire}]
}
set rail_middle [lindex $tie_y end]
rect metal1 0 0 $pin_right $vss_rail
rect metal2 0 0 $pin_right $vss_rail
rect via1 0.4 [expr {$vss_rail / 2.0 - 0.1}] [expr {$pin_right - 0.4}] [expr {$vss_rail / 2.0 + 0.1}]
rect metal1 0 $rail_bottom $cell_right $cell_top
rect metal2 0 $rail_bottom $cell_right $cell_top
rect via1 0.4 [expr {$rail_middle - 0.1}] [expr {$cell_right - 0.4}] [expr {$rail_middle + 0.1}]
rect metal1 $spine_left [expr {[lindex $tie_y 1] - $half_wire}] $spine_right $cell_top

# Cover the PMOS row, the array and the vdda ties with n-well
if {$notch} {
    rect nwell [expr {$tie_left - 0.62}] [expr {[lindex $tie_y 1] - 0.77}] \
        [expr {$peripheral_tie_right + 0.62}] [lindex $tie_y 2]
    rect nwell [expr {$tie_left - 0.62}] [expr {[lindex $tie_y 2] - 0.77}] \
        [expr {$tie_right + 0.62}] $cell_top
} else {
    rect nwell [expr {$tie_left - 0.62}] [expr {[lindex $tie_y 1] - 0.77}] \
        [expr {$tie_right + 0.62}] $cell_top
}

# Label the ports in schematic order
foreach net $port_order {
    if {$net eq "vdda"} {
        box values [um 0] [um $rail_bottom] [um $cell_right] [um $cell_top]
    } elseif {$net eq "vss"} {
        box values [um 0] [um 0] [um $pin_right] [um $vss_rail]
    } else {
        set band [dict get $pin_band $net]
        set y [track $band $net]
        if {[dict get $pin_edge $net] eq "left"} {
            set x 0
        } else {
            set x [expr {$pin_right - 0.26}]
        }
        box values [um $x] [um [expr {$y - $half_wire}]] [um [expr {$x + 0.26}]] [um [expr {$y + $half_wire}]]
    }
    label $net c metal2
    select area label
    port make
    select clear
    puts "pin $net: [box values] (um)"
}

# Write the cell and its devices
select top cell
puts "$cell: [box values] (um)"
cellname delete (UNNAMED)
writeall force
gds write $cell
quit -noprompt
