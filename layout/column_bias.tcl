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

# Draw a Metal2 wire 0.32 um wide between two points on one axis
proc wire {x1 y1 x2 y2} {
    plate metal2 [expr {min($x1, $x2) - 0.16}] [expr {min($y1, $y2) - 0.16}] \
        [expr {max($x1, $x2) + 0.16}] [expr {max($y1, $y2) + 0.16}]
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
#   8/4 hv_pmos     4.38   3.93     4.14 to 4.30  4.37, 4.18
#   1/1 hv_pmos     1.38   0.43     0.64 to 0.80  0.87, 0.68
#   0.75/3 hv_nmos  3.38   0.305    0.515 to 0.675  0.745, 0.555
#   2/0.45 hv_nmos  0.83   0.93     1.14 to 1.30  1.37, 1.18
set ref_pitch 4.38
set ref_fingers 18
set cas_pitch 1.38
set cas_fingers 34
set mirror_pitch 3.38
set mirror_fingers 20
set generator_offset 0.095

# Rows, from the bottom: two NMOS mirror rows facing one iref gate bus,
# with the switch to their right, then the cascode diode with its gate
# contacts down, the 28 reference rows, and two decoupling rows on vcpc
# around one gate bus. The reference rows alternate their gate contacts
# down and up, so that two rows share one vbpc bus and two rows one vdda
# tap. Each reference row is one 16-finger device with a dummy finger at
# each end, gate, source and drain on vdda. The cascode row's 32 fingers
# have their dummies on vbpc. Every reference finger belongs to the same
# diode, so a gradient only averages and no centroid is needed there.
set vss_rail 1.0
set csmp_y 1.6
set mirror_low 1.6
set mirror_high 3.35
set mirror_tap [expr {$mirror_high + 1.105}]
set switch_y $mirror_high
set cas_y 6.82
set ref_first [expr {$cas_y + 1.7}]
set tap_gap 1.03
set pair_gap 1.6
set ref_rows 28
set decap_tap_gap 4.73
set decap_pair_gap 9.0

# Columns: the vdda spine on the left, the arrays, the vbpc trunk on the right
set spine_left 0.3
set spine_right 1.3
set tie_left 1.6
set ref_centre [snap [expr {2.15 + ($ref_fingers / 2) * $ref_pitch}]]
set tie_right [expr {$ref_centre + ($ref_fingers / 2) * $ref_pitch + 0.55}]
set cell_right [snap [expr {$tie_right + 1.66}]]
set trunk_x [expr {$cell_right - 0.5}]
set vcpc_trunk_x 0.8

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

# Wire the diffusion strips of a row, one role a strip: tap runs to the
# tap on the side away from the gates, bus into the gate bus, via drops a
# Via1, and first and last tie an end strip to its dummy's gate contact
proc strips {xs roles y side tap near far} {
    set pad_edge [expr {$y + $side * $far}]
    foreach x $xs role $roles {
        switch $role {
            tap { plate metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $tap }
            bus { plate metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $pad_edge }
            via { via $x $y }
            first - last {
                plate metal1 [expr {$x - 0.13}] $tap [expr {$x + 0.13}] $pad_edge
                set inner [expr {$role eq "first" ? $x + 0.25 : $x - 0.25}]
                plate metal1 [expr {$x - 0.13}] [expr {$y + $side * $near}] $inner $pad_edge
            }
        }
    }
}

# Place the mirror rows, low row gate contacts up, high row down
row mirror_low sg13_hv_nmos $mirror_low 1 0.75 3 $mirror_fingers
row mirror_high sg13_hv_nmos $mirror_high -1 0.75 3 $mirror_fingers
set mirror_x [contacts $ref_centre $mirror_pitch $mirror_fingers]
foreach name {mirror_low mirror_high} y [list $mirror_low $mirror_high] side {1 -1} {
    expect $name D0 [lindex $mirror_x 0] $y
    expect $name G0 [expr {[lindex $mirror_x 0] + $mirror_pitch / 2.0}] [expr {$y + $side * 0.595}]
}

# Place the switch to the right of the mirror, gate contact down
set join_x [expr {[lindex $mirror_x end] + 0.8}]
set switch_x [snap [expr {$join_x + 2.33}]]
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

# The last reference row has its gate contacts up under a tap, so its bus
# covers only its own gate contacts. The first bus is shared with the
# cascode's sources.
set last_y [lindex $ref_y end]
lset buses end [list [expr {$last_y + 0.44}] [expr {$last_y + 0.80}]]
set buses [linsert $buses 0 [list [expr {$cas_y + 0.65}] [expr {$ref_first - 0.44}]]]
set middle_tap [expr {$last_y + 0.67 + 0.4 + 0.15}]
lappend taps $middle_tap

# Place the decoupling rows above that tap
set decap_low [expr {$middle_tap + $decap_tap_gap}]
set decap_high [expr {$decap_low + $decap_pair_gap}]
row decap_low sg13_hv_pmos $decap_low 1 8 4 $ref_fingers
row decap_high sg13_hv_pmos $decap_high -1 8 4 $ref_fingers
foreach name {decap_low decap_high} y [list $decap_low $decap_high] side {1 -1} {
    expect $name D0 [lindex $ref_x 0] $y
    expect $name G0 [expr {[lindex $ref_x 0] + $ref_pitch / 2.0}] [expr {$y + $side * 4.22}]
}
set top_tap [expr {$decap_high + $decap_tap_gap}]
set cell_top [snap [expr {$top_tap + 1.04}]]
lappend taps $top_tap
puts "column_bias: [expr {$ref_rows + 6}] devices placed"

# Wire the mirror. Sources go to the taps, the diode's drain into the gate
# bus, and the other drains up to Metal2. The low row holds eight sample
# units and a keep-alive unit, the high row the other keep-alive unit,
# three sample units, the diode and four sample units, so that the diode
# sits on the sample units' centroid along the rows.
set low_roles {first}
set high_roles {first}
for {set k 1} {$k < $mirror_fingers} {incr k} {
    if {$k % 2 == 1} {
        lappend low_roles tap
    } else {
        lappend low_roles via
    }
    if {$k % 2 == 1} {
        lappend high_roles tap
    } elseif {$k == 10} {
        lappend high_roles bus
    } else {
        lappend high_roles via
    }
}
lappend low_roles last
lappend high_roles last
strips $mirror_x $low_roles $mirror_low 1 [expr {$vss_rail - 0.5}] 0.515 0.675
strips $mirror_x $high_roles $mirror_high -1 $mirror_tap 0.515 0.675

# Join the end strips of the two rows, which carries vss to the high tap
foreach k [list 0 $mirror_fingers] {
    set x [lindex $mirror_x $k]
    plate metal1 [expr {$x - 0.13}] [expr {$mirror_low + 0.675}] [expr {$x + 0.13}] [expr {$mirror_high - 0.675}]
}

# Draw the iref gate bus and take it out to the left edge
set gate_left [expr {[lindex $mirror_x 1] + 0.21}]
set gate_right [expr {[lindex $mirror_x end-1] - 0.21}]
set gate_low [expr {$mirror_low + 0.515}]
set gate_high [expr {$mirror_high - 0.515}]
set iref_y [expr {($gate_low + $gate_high) / 2.0}]
plate metal1 $gate_left $gate_low $gate_right $gate_high
via [expr {$gate_left + 0.4}] $iref_y
plate metal2 0 [expr {$iref_y - 0.16}] [expr {$gate_left + 0.56}] [expr {$iref_y + 0.16}]

# Join the sample drains of both rows and take them to the switch
wire [lindex $mirror_x 2] $mirror_low [lindex $mirror_x 16] $mirror_low
wire [lindex $mirror_x 16] $mirror_low [lindex $mirror_x 16] $mirror_high
wire [lindex $mirror_x 4] $mirror_high [expr {$switch_x - 0.415}] $mirror_high
via [expr {$switch_x - 0.415}] $switch_y

# Take the low keep-alive drain out past the row end on Metal2, then up
# to vcpc on Metal1, which crosses under the sample wire to the switch
set keep_x [expr {$join_x + 0.2}]
wire [lindex $mirror_x 18] $mirror_low $keep_x $mirror_low
via $keep_x $mirror_low

# Tie the substrate under the high row
set mirror_left [expr {[lindex $mirror_x 0] - 0.5}]
set mirror_right [expr {[lindex $mirror_x end] + 0.5}]
plate hvpsd $mirror_left [expr {$mirror_tap - 0.15}] $mirror_right [expr {$mirror_tap + 0.15}]
plate hvpsc [expr {$mirror_left + 0.08}] [expr {$mirror_tap - 0.08}] [expr {$mirror_right - 0.08}] [expr {$mirror_tap + 0.08}]
plate metal1 $mirror_left [expr {$mirror_tap - 0.13}] $mirror_right [expr {$mirror_tap + 0.13}]

# Wire each reference row: drains into its bus, sources and the dummies to
# the tap on the other side
set ref_roles {first}
for {set k 1} {$k < $ref_fingers} {incr k} {
    lappend ref_roles [expr {$k % 2 == 1 ? "tap" : "bus"}]
}
lappend ref_roles last
foreach y $ref_y side $ref_side {
    strips $ref_x $ref_roles $y $side [expr {$y - $side * $tap_gap}] 0.44 0.60
}
set bus_left [expr {[lindex $ref_x 1] + 0.21}]
set bus_right [expr {[lindex $ref_x end-1] - 0.21}]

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

# Wire the decoupling rows: every strip to its tap, every gate to the bus
set decap_roles [lrepeat [expr {$ref_fingers + 1}] tap]
strips $ref_x $decap_roles $decap_low 1 $middle_tap 4.14 4.30
strips $ref_x $decap_roles $decap_high -1 $top_tap 4.14 4.30
set decap_left [expr {[lindex $ref_x 0] + 0.21}]
set decap_right [expr {[lindex $ref_x end] - 0.21}]
set decap_y [expr {($decap_low + $decap_high) / 2.0}]
plate metal1 $decap_left [expr {$decap_low + 4.14}] $decap_right [expr {$decap_high - 4.14}]

# Run vcpc along the foot of the cascode from the left trunk to the right
# edge, taking in the cascode's bus, the keep-alive drains, the switch and
# the decoupling bus
set vcpc_y [expr {([lindex $vcpc_bus 0] + [lindex $vcpc_bus 1]) / 2.0}]
wire $vcpc_trunk_x $vcpc_y [expr {$cell_right - 0.16}] $vcpc_y
via [expr {$vcpc_left + 0.4}] $vcpc_y
via [expr {$vcpc_right - 0.4}] $vcpc_y
wire [lindex $mirror_x 2] $mirror_high [lindex $mirror_x 2] $vcpc_y
plate metal1 [expr {$keep_x - 0.13}] $mirror_low [expr {$keep_x + 0.13}] $vcpc_y
via $keep_x $vcpc_y
plate metal1 [expr {$switch_x + 0.285}] $switch_y [expr {$switch_x + 0.545}] [expr {$vcpc_y + 0.16}]
via [expr {$switch_x + 0.415}] $vcpc_y
wire $vcpc_trunk_x $vcpc_y $vcpc_trunk_x $decap_y
wire $vcpc_trunk_x $decap_y [expr {$decap_left + 0.4}] $decap_y
via [expr {$decap_left + 0.4}] $decap_y

# Take the switch gate (csmp) out to the right edge
plate metal1 [expr {$switch_x - 0.205}] [expr {$csmp_y - 0.16}] [expr {$switch_x + 0.205}] [expr {$switch_y - 1.14}]
via $switch_x $csmp_y
plate metal2 $switch_x [expr {$csmp_y - 0.16}] $cell_right [expr {$csmp_y + 0.16}]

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
pin iref metal2 0 [snap [expr {$iref_y - 0.16}]] 0.4 [snap [expr {$iref_y + 0.16}]]
pin csmp metal2 $edge [snap [expr {$csmp_y - 0.16}]] $cell_right [snap [expr {$csmp_y + 0.16}]]
pin vbpc metal2 $edge [snap [expr {$bus_middle - 0.16}]] $cell_right [snap [expr {$bus_middle + 0.16}]]
pin vcpc metal2 $edge [snap [expr {$vcpc_y - 0.16}]] $cell_right [snap [expr {$vcpc_y + 0.16}]]
pin vdda metal1 0 [snap [expr {$top_tap - 0.13}]] $cell_right $cell_top
pin vss metal1 0 0 $cell_right $vss_rail
puts "column_bias: $cell_right x $cell_top um"

# Write the cell and its GDS
writeall force
gds write column_bias
quit -noprompt
