# column_bias layout

# Take the drawing procedures shared by the blocks
source [file join [file dirname [info script]] draw.tcl]

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

# Paint a rectangle snapped to the 5 nm grid
proc plate {layer x1 y1 x2 y2} {
    rect $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# Drop a Via1 centred at x y with a 0.32 um pad on Metal1 and Metal2
proc via {x y} {
    foreach layer {metal1 metal2} {
        plate $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    plate via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stop if a generator terminal is not where the geometry below assumes
proc expect {name terminal x y} {
    findlabel $name/$terminal
    lassign [box values] found_x found_y
    if {abs($found_x - $x) > 0.006 || abs($found_y - $y) > 0.006} {
        error "$name/$terminal at $found_x $found_y, expected [snap $x] [snap $y]"
    }
}

# Start from an empty cell
file delete -force column_bias.mag
load column_bias -silent
cellname delete (UNNAMED)
select top cell

# Every device has its gate contacts on one side only and no generator
# vias. Each finger gets its own gate contact across its length, and the
# gate contacts of a row are joined by a Metal1 bus laid over them.
set plain {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

# The generator takes w per finger, while the SPICE model takes the total
# w with ng fingers. A row of 16 fingers of 0.6 um is therefore w 0.6 nf 18
# here, dummies included, and w=9.6u ng=16 in the schematic. LVS adds the
# widths of the parallel fingers and drops the shorted dummies.

# Generator geometry from the diffusion centre (um): finger pitch, half
# height of the diffusion contact, gate contact span on its side, and the
# poly reach on the gate contact side and on the other side. The
# generator's origin lies 0.095 um above the diffusion centre.
#   device          pitch  contact  gate contact  poly
#   0.6/4 hv_pmos   4.38   0.23     0.44 to 0.60  0.67, 0.48
#   1/1 hv_pmos     1.38   0.43     0.64 to 0.80  0.87, 0.68
#   2/0.45 hv_nmos  0.83   0.93     1.14 to 1.30  1.37, 1.18
set ref_pitch 4.38
set ref_fingers 18
set cas_pitch 1.38
set cas_fingers 34
set generator_offset 0.095

# Rows, from the bottom: the switch, the cascode diode with its gate
# contacts down, then the 28 reference rows. The reference rows alternate
# their gate contacts down and up, so that two rows share one vbpc bus
# and two rows one vdda tap. Each row is one 16-finger device with a dummy
# finger at each end, gate, source and drain on vdda. The cascode row's
# 32 fingers have their dummies on vbpc. Every reference finger belongs to
# the same diode, so a gradient only averages and no centroid is needed.
set vss_rail 1.0
set smp_y 1.6
set switch_y 3.2
set cas_y 6.4
set ref_first [expr {$cas_y + 1.7}]
set tap_gap 1.03
set pair_gap 1.6
set ref_rows 28

# Columns: the vdda spine on the left, the array, the vbpc trunk on the right
set spine_left 0.3
set spine_right 1.3
set tie_left 1.6
set ref_centre [snap [expr {2.15 + ($ref_fingers / 2) * $ref_pitch}]]
set tie_right [expr {$ref_centre + ($ref_fingers / 2) * $ref_pitch + 0.55}]
set cell_right [snap [expr {$tie_right + 1.66}]]
set trunk_x [expr {$cell_right - 0.5}]
set switch_x [snap [expr {$ref_centre + 20.0}]]

# Centres of the diffusion contacts of a row
proc contacts {centre pitch fingers} {
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {$centre + ($k - $fingers / 2.0) * $pitch}]
    }
    return $xs
}

# Place a device with its diffusion centre at y, gate contacts up (1) or down (-1)
proc row {name type y side w l nf} {
    global plain generator_offset ref_centre
    if {$side > 0} {
        device $name $type $ref_centre [snap [expr {$y + $generator_offset}]] 0 w $w l $l nf $nf {*}$plain
    } else {
        device $name $type $ref_centre [snap [expr {$y - $generator_offset}]] v w $w l $l nf $nf {*}$plain
    }
}

# Place the switch, drain on the left, gate contact down
device sw sg13_hv_nmos $switch_x [snap [expr {$switch_y - $generator_offset}]] v w 2 l 0.45 nf 1 {*}$plain
expect sw G $switch_x [expr {$switch_y - 1.22}]

# Place the cascode diode and the reference rows
row cas sg13_hv_pmos $cas_y -1 1 1 $cas_fingers
set cas_x [contacts $ref_centre $cas_pitch $cas_fingers]
expect cas D0 [lindex $cas_x 0] $cas_y
set ref_x [contacts $ref_centre $ref_pitch $ref_fingers]
set ref_y {}
set ref_side {}
set taps {}
set buses {}
set y $ref_first
set side -1
for {set index 1} {$index <= $ref_rows} {incr index} {
    row ref$index sg13_hv_pmos $y $side 0.6 4 $ref_fingers
    expect ref$index D0 [lindex $ref_x 0] $y
    expect ref$index G0 [expr {[lindex $ref_x 0] + $ref_pitch / 2.0}] [expr {$y + $side * 0.52}]
    lappend ref_y $y
    lappend ref_side $side
    if {$side < 0} {
        lappend taps [expr {$y + $tap_gap}]
        set y [expr {$y + 2 * $tap_gap}]
    } else {
        lappend buses [list [expr {$y + 0.44}] [expr {$y + $pair_gap - 0.44}]]
        set y [expr {$y + $pair_gap}]
    }
    set side [expr {-$side}]
}
puts "column_bias: [expr {$ref_rows + 2}] devices placed"

# The last row has its gate contacts up under the top rail, so its bus
# covers only its own gate contacts. The first bus is shared with the
# cascode's sources.
set last_y [lindex $ref_y end]
lset buses end [list [expr {$last_y + 0.44}] [expr {$last_y + 0.80}]]
set buses [linsert $buses 0 [list [expr {$cas_y + 0.65}] [expr {$ref_first - 0.44}]]]
set top_tap [expr {$last_y + 0.67 + 0.4 + 0.15}]
set cell_top [snap [expr {$top_tap + 1.04}]]
lappend taps $top_tap

# Wire each reference row: drains into its bus, sources and the dummies to
# the tap on the other side
set bus_left [expr {[lindex $ref_x 1] + 0.21}]
set bus_right [expr {[lindex $ref_x end-1] - 0.21}]
foreach y $ref_y side $ref_side {
    set tap [expr {$y - $side * $tap_gap}]
    set pad_edge [expr {$y + $side * 0.60}]
    for {set k 0} {$k <= $ref_fingers} {incr k} {
        set x [lindex $ref_x $k]
        if {$k == 0 || $k == $ref_fingers} {
            plate metal1 [expr {$x - 0.13}] $tap [expr {$x + 0.13}] $pad_edge
            set inner [expr {$k == 0 ? $x + 0.25 : $x - 0.25}]
            plate metal1 [expr {$x - 0.13}] [expr {$y + $side * 0.44}] $inner $pad_edge
        } elseif {$k % 2 == 1} {
            plate metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $tap
        } else {
            plate metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $pad_edge
        }
    }
}

# Wire the cascode: drains down into the vcpc bus, sources and the dummies up into the first bus
set vcpc_bus [list [expr {$cas_y - 1.0}] [expr {$cas_y - 0.64}]]
set first_bus [lindex $buses 0]
for {set k 0} {$k <= $cas_fingers} {incr k} {
    set x [lindex $cas_x $k]
    set up [expr {[lindex $first_bus 0] + 0.2}]
    if {$k == 0 || $k == $cas_fingers} {
        plate metal1 [expr {$x - 0.13}] [expr {$cas_y - 0.80}] [expr {$x + 0.13}] $up
        set inner [expr {$k == 0 ? $x + 0.25 : $x - 0.25}]
        plate metal1 [expr {$x - 0.13}] [expr {$cas_y - 0.80}] $inner [expr {$cas_y - 0.64}]
    } elseif {$k % 2 == 1} {
        plate metal1 [expr {$x - 0.13}] $cas_y [expr {$x + 0.13}] $up
    } else {
        plate metal1 [expr {$x - 0.13}] $cas_y [expr {$x + 0.13}] [expr {$cas_y - 0.80}]
    }
}
set vcpc_left [expr {[lindex $cas_x 1] + 0.21}]
set vcpc_right [expr {[lindex $cas_x end-1] - 0.21}]
plate metal1 $vcpc_left [lindex $vcpc_bus 0] $vcpc_right [lindex $vcpc_bus 1]

# Draw the vbpc buses and join them on the trunk at the right
set via_x [expr {$bus_right - 0.4}]
foreach bus $buses {
    lassign $bus low high
    plate metal1 $bus_left $low $bus_right $high
    set middle [expr {($low + $high) / 2.0}]
    via $via_x $middle
    plate metal2 $via_x [expr {$middle - 0.16}] [expr {$trunk_x + 0.16}] [expr {$middle + 0.16}]
}
set trunk_low [expr {([lindex $buses 0 0] + [lindex $buses 0 1]) / 2.0 - 0.16}]
set trunk_high [expr {([lindex $buses end 0] + [lindex $buses end 1]) / 2.0 + 0.16}]
plate metal2 [expr {$trunk_x - 0.16}] $trunk_low [expr {$trunk_x + 0.16}] $trunk_high

# Take the switch source up into the vcpc bus and vcpc out to the right edge
plate metal1 [expr {$switch_x + 0.285}] $switch_y [expr {$switch_x + 0.545}] [expr {[lindex $vcpc_bus 0] + 0.2}]
set vcpc_y [expr {([lindex $vcpc_bus 0] + [lindex $vcpc_bus 1]) / 2.0}]
via [expr {$vcpc_right - 0.4}] $vcpc_y
plate metal2 [expr {$vcpc_right - 0.4}] [expr {$vcpc_y - 0.16}] $cell_right [expr {$vcpc_y + 0.16}]

# Take the switch drain (iref) and gate (smp) out to the right edge
via [expr {$switch_x - 0.415}] $switch_y
plate metal2 [expr {$switch_x - 0.415}] [expr {$switch_y - 0.16}] $cell_right [expr {$switch_y + 0.16}]
plate metal1 [expr {$switch_x - 0.205}] [expr {$smp_y - 0.16}] [expr {$switch_x + 0.205}] [expr {$switch_y - 1.14}]
via $switch_x $smp_y
plate metal2 $switch_x [expr {$smp_y - 0.16}] $cell_right [expr {$smp_y + 0.16}]

# Draw the n-well taps with their rails, the vdda spine and the top rail
foreach tap $taps {
    plate hvnsd $tie_left [expr {$tap - 0.15}] $tie_right [expr {$tap + 0.15}]
    plate hvnsc [expr {$tie_left + 0.07}] [expr {$tap - 0.08}] [expr {$tie_right - 0.07}] [expr {$tap + 0.08}]
    plate metal1 $spine_left [expr {$tap - 0.13}] $tie_right [expr {$tap + 0.13}]
}
plate metal1 $spine_left [expr {[lindex $taps 0] - 0.13}] $spine_right $cell_top
plate metal1 0 [expr {$top_tap - 0.13}] $cell_right $cell_top

# Tie the substrate under the vss rail
plate metal1 0 0 $cell_right $vss_rail
plate hvpsd 0.5 0.27 [expr {$cell_right - 0.5}] 0.59
plate hvpsc 0.58 0.35 [expr {$cell_right - 0.58}] 0.51

# Cover the PMOS rows and the taps with one n-well
plate nwell [expr {$tie_left - 0.62}] [expr {$cas_y - 1.12}] [expr {$tie_right + 0.62}] $cell_top

# Label the ports in the schematic's order
set edge [expr {$cell_right - 0.4}]
set bus_middle [expr {([lindex $buses end 0] + [lindex $buses end 1]) / 2.0}]
pin iref metal2 $edge [snap [expr {$switch_y - 0.16}]] $cell_right [snap [expr {$switch_y + 0.16}]]
pin smp metal2 $edge [snap [expr {$smp_y - 0.16}]] $cell_right [snap [expr {$smp_y + 0.16}]]
pin vbpc metal2 $edge [snap [expr {$bus_middle - 0.16}]] $cell_right [snap [expr {$bus_middle + 0.16}]]
pin vcpc metal2 $edge [snap [expr {$vcpc_y - 0.16}]] $cell_right [snap [expr {$vcpc_y + 0.16}]]
pin vdda metal1 0 [snap [expr {$top_tap - 0.13}]] $cell_right $cell_top
pin vss metal1 0 0 $cell_right $vss_rail
puts "column_bias: $cell_right x $cell_top um"

# Write the cell and its GDS
writeall force
gds write column_bias
quit -noprompt
