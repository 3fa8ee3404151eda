# core and core_col layout

# Draw a rectangle of one layer, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

# Draw a Manhattan path through a list of points, each leg one rectangle
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Drop a via centred at x y with a 0.32 um pad on the metal below and above
proc via {cut x y} {
    array set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach layer $pads($cut) {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a block with its lower-left corner at x y and return its bounding box
proc place {instance cell orient x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell $orient
    identify $instance
    return [box values]
}

# Return the box of a block's pin label, in the top cell's um
proc pin {instance name} {
    findlabel $instance/$name
    return [box values]
}

# Return the centre of a pin
proc mid {instance name} {
    lassign [pin $instance $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Label a net on a rectangle of metal, as a port when asked
proc tag {name layer box {port 0}} {
    rect $layer {*}$box
    label $name c $layer
    if {$port} { port make }
}

# Pick the cell from CELL. core_col takes trim_mirror, with the column
# lines and smp in place of iref, adds dark_source with its vdk and vddk
# lines, and is otherwise drawn as core.
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "core"}]
if {$cell eq "core"} {
    set mirror bias_mirror
    set mirror_ports {iref trim4 trim3 trim2 trim1 trim0}
} elseif {$cell eq "core_col"} {
    set mirror trim_mirror
    set mirror_ports {smp vbpc vcpc vdk vddk trim4 trim3 trim2 trim1 trim0}
} else {
    error "no floorplan for cell $cell"
}

# Start from an empty cell and read the blocks from this folder
file delete -force $cell.mag
load $cell -silent
cellname delete (UNNAMED)

# Place the mirror at the origin and the comparator across a routing
# channel to its right, so that both sets of x1, vcp and vbp pins face it.
# The channel starts at the mirror's right-hand pins, not at its outline,
# because trim_mirror brings them out short of its wider array and so
# leaves room for the comparator under the array.
set channel 1.9
lassign [place xbias $mirror 0 0 0] - - mirror_right
lassign [pin xbias x1] - - bias_right
lassign [place xcomp comparator 0 [expr {$bias_right + $channel}] 0] comp_left - comp_right comp_top

# Turn pd_reset and stop_latch by 180 and stand them on the comparator, so
# that their vdda rails face its vdda rail. The latch is aligned to the
# comparator's right edge and lifted by 0.2 um, because the thick-oxide
# markers of the two n-well taps would otherwise be 0.77 um apart (TGO.e).
set latch_gap 0.2
set latch_bottom [expr {$comp_top + $latch_gap}]
place xreset pd_reset 180 [expr {$comp_left + 1.0}] $comp_top
lassign [place xlatch stop_latch 180 0 $latch_bottom] - - latch_width latch_top
select cell xlatch
move e [format %.3fum [expr {$comp_right - $latch_width}]]
select clear
lassign [pin xlatch vdda] latch_left

# Close the gap under the latch with its vdda rail and n-well
rect metal1 $latch_left $comp_top $comp_right $latch_bottom
rect nwell $latch_left $comp_top $comp_right $latch_bottom

# Read the pin centres
foreach {instance names} {
    xbias {x1 vcp vbp pdn}
    xcomp {vin x1 vcp vbp pdn out}
    xreset {pd}
    xlatch {set_n pdn}
} {
    foreach name $names {
        lassign [mid $instance $name] x y
        set px($instance.$name) $x
        set py($instance.$name) $y
    }
}

# Set the routing columns: the jogs of x1, vcp and vbp and the pd riser in
# the channel, and the out and pdn risers right of the comparator
set jog [expr {$bias_right + 0.5}]
set pd_column [expr {$bias_right + 1.3}]
set pdn_drop [expr {$bias_right + 0.35}]
set out_column [expr {$comp_right + 0.5}]
set pdn_column [expr {$comp_right + 1.45}]
set latch_drop [expr {$latch_left - 0.45}]
set pdn_track $py(xbias.pdn)

# Signal wires
#   net    layer   width  path (x y ...)
set wires [list \
    x1     metal2  0.26   [list $px(xbias.x1) $py(xbias.x1) $jog $py(xbias.x1) \
                                $jog $py(xcomp.x1) $px(xcomp.x1) $py(xcomp.x1)] \
    vcp    metal2  0.26   [list $px(xbias.vcp) $py(xbias.vcp) $jog $py(xbias.vcp) \
                                $jog $py(xcomp.vcp) $px(xcomp.vcp) $py(xcomp.vcp)] \
    vbp    metal2  0.26   [list $px(xbias.vbp) $py(xbias.vbp) $jog $py(xbias.vbp) \
                                $jog $py(xcomp.vbp) $px(xcomp.vbp) $py(xcomp.vbp)] \
    pd     metal2  0.32   [list $px(xreset.pd) $py(xreset.pd) $pd_column $py(xreset.pd)] \
    pd     metal3  0.3    [list $pd_column $py(xreset.pd) $pd_column $py(xcomp.vin)] \
    pd     metal2  0.32   [list $pd_column $py(xcomp.vin) $px(xcomp.vin) $py(xcomp.vin)] \
    out    metal1  0.28   [list $px(xcomp.out) $py(xcomp.out) $out_column $py(xcomp.out)] \
    out    metal2  0.32   [list $out_column $py(xcomp.out) $out_column $py(xlatch.set_n) \
                                $px(xlatch.set_n) $py(xlatch.set_n)] \
    pdn    metal2  0.32   [list $px(xcomp.pdn) $py(xcomp.pdn) $pdn_column $py(xcomp.pdn)] \
    pdn    metal3  0.3    [list $pdn_column $py(xcomp.pdn) $pdn_column $pdn_track \
                                $pdn_drop $pdn_track] \
    pdn    metal2  0.32   [list $px(xbias.pdn) $pdn_track $pdn_drop $pdn_track] \
    pdn    metal3  0.3    [list $latch_drop $pdn_track $latch_drop $py(xlatch.pdn)] \
    pdn    metal2  0.32   [list $latch_drop $py(xlatch.pdn) $px(xlatch.pdn) $py(xlatch.pdn)] \
]

# Vias at the layer changes
#   cut    x             y
set vias [list \
    via2   $pd_column    $py(xreset.pd) \
    via2   $pd_column    $py(xcomp.vin) \
    via1   $out_column   $py(xcomp.out) \
    via2   $pdn_column   $py(xcomp.pdn) \
    via2   $pdn_drop     $pdn_track \
    via2   $latch_drop   $py(xlatch.pdn) \
]

# Draw the wires and vias
foreach {net layer width points} $wires {
    path $layer $width $points
}
foreach {cut x y} $vias {
    via $cut $x $y
}

# Join vss along the bottom, and bring it up the channel to the rails of
# the two turned blocks, which now lie on their top edges
lassign [pin xcomp vss] - vss_bottom - vss_top
lassign [pin xreset vss] reset_left reset_vss_bottom - reset_vss_top
lassign [pin xlatch vss] - latch_vss_bottom - latch_vss_top
set vss_left [expr {$bias_right + 0.2}]
set vss_right [expr {$bias_right + 0.8}]
rect metal1 $bias_right $vss_bottom $comp_left $vss_top
rect metal1 $vss_left $vss_bottom $vss_right $latch_vss_top
rect metal1 $vss_left $reset_vss_bottom $reset_left $reset_vss_top
rect metal1 $vss_left $latch_vss_bottom $latch_left $latch_vss_top

# Join vdda from the comparator and latch rails up the right side to the
# mirror's top rail, which runs on to the cell's right edge
lassign [pin xcomp vdda] - vdda_bottom
lassign [pin xlatch vdda] - - - latch_vdda_top
lassign [pin xbias vdda] - rail_bottom - rail_top
set strap_left [expr {$comp_right + 0.3}]
set strap_right [expr {$comp_right + 1.1}]
set core_right [expr {$pdn_column + 0.3}]

# Widen core_col for the vddk and vdk lines right of the pdn riser, where
# they cross none of the comparator's or latch's wires
if {$cell eq "core_col"} {
    set line_width 0.3
    set vddk_line [expr {$core_right + 0.15}]
    set vdk_line [expr {$vddk_line + 0.6}]
    set core_right [expr {$vdk_line + 0.4}]
}

rect metal1 $comp_right $vdda_bottom $strap_left $latch_vdda_top
rect metal1 $strap_left $vdda_bottom $strap_right $rail_top
rect metal1 $bias_right $rail_bottom $core_right $rail_top

if {$cell eq "core_col"} {
    # Place dark_source above the latch, mirrored so that its pd pin faces
    # the channel beside the mirror. 2.3 um from the mirror's outline keeps
    # the vddk well 1.8 um from the mirror's vdda well (NW.b1).
    set dark_x [expr {$mirror_right + 2.3}]
    set dark_y [expr {$latch_top + 1.05}]
    lassign [place xdark dark_source h $dark_x $dark_y] - - - dark_top

    # Run pd down the channel and under the pdn track on Metal2, then over
    # the top of pd_reset to its pd pin. The run keeps 1.5 um from rst_pd,
    # whose edge would otherwise couple into pd as reset opens.
    set dark_column [expr {$mirror_right + 0.8}]
    set dark_track [expr {$py(xreset.pd) + 1.3}]
    set dark_drop [expr {$px(xreset.pd) - 1.0}]
    lassign [mid xdark pd] x y
    path metal2 0.32 [list $x $y $dark_column $y $dark_column $dark_track \
                           $dark_drop $dark_track $dark_drop $py(xreset.pd)]

    # Take vddk off the Metal1 pin and across the vdda strap on Metal2
    lassign [pin xdark vddk] - vddk_bottom vddk_right vddk_top
    set y [expr {($vddk_bottom + $vddk_top) / 2.0}]
    set x [expr {$vddk_right + 0.35}]
    rect metal1 [expr {$vddk_right - 0.2}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    via via1 $x $y
    path metal2 0.32 [list $x $y $vddk_line $y]
    set drops [list $vddk_line $y]

    # Lift vdk over the cell to its own track
    set vdk_track [expr {$dark_top + 0.45}]
    lassign [mid xdark vdk] x y
    path metal2 0.32 [list $x $y $x $vdk_track $vdk_line $vdk_track]
    lappend drops $vdk_line $vdk_track

    # Drop each line's via stack, with a Metal3 pad for the minimum area
    foreach {x y} $drops {
        via via2 $x $y
        via via3 $x $y
        rect metal3 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    }
    foreach name {vddk vdk} x [list $vddk_line $vdk_line] {
        set box($name) [list [expr {$x - $line_width / 2.0}] 0 [expr {$x + $line_width / 2.0}] $rail_top]
    }
}

# Label the ports in the schematic's order, each on its block's pin
tag pd metal2 [pin xreset pd] 1
tag rst_pd metal2 [pin xreset rst] 1
tag rst_latch metal2 [pin xlatch rst] 1
foreach name $mirror_ports {
    if {$name in {vdk vddk}} {
        tag $name metal4 $box($name) 1
    } else {
        tag $name metal2 [pin xbias $name] 1
    }
}
tag done metal2 [pin xlatch done] 1
tag vdda metal1 [list $bias_right $rail_bottom $core_right $rail_top] 1
tag vss metal1 [list $bias_right $vss_bottom $comp_left $vss_top] 1

# Label the inner nets on their channel wires, for probes
set half 0.13
tag x1 metal2 [list [expr {$jog - $half}] $py(xcomp.x1) [expr {$jog + $half}] $py(xbias.x1)]
tag vbp metal2 [list [expr {$jog - $half}] $py(xcomp.vbp) [expr {$jog + $half}] $py(xbias.vbp)]
tag vcp metal2 [list [expr {$jog - $half}] $py(xbias.vcp) [expr {$jog + $half}] $py(xcomp.vcp)]
tag out metal2 [list [expr {$out_column - 0.16}] $py(xcomp.out) [expr {$out_column + 0.16}] $py(xlatch.set_n)]
tag pdn metal3 [list [expr {$pdn_column - 0.15}] $py(xcomp.pdn) [expr {$pdn_column + 0.15}] $pdn_track]

# Write only the top cell, so the blocks' files stay as they were built,
# and the whole hierarchy to GDS
select top cell
puts "$cell: [box values] (um)"
save $cell
gds write $cell
quit -noprompt
