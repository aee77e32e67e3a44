# qladder: the TN pair fills the left half and the TP pair the mirror image on the right, each chain in
# its own band with the capacitors in chain order from the axis outward; node j of both chains of a
# pair is joined in a channel straight above comparator j, whose two Metal3 routes run from the node
# resets at the top to the pins at the bottom edge
set comparator_pitch 32.0
# the routes land on the comparator's input columns, which the comparator drawn before sets
set pin_offset [expr {([dict get $comparator_inputs INN] - [dict get $comparator_inputs INP]) / 2.0}]
if {$pin_offset < 1.0 || $pin_offset > 1.3} {error "qladder: comparator inputs [expr {2 * $pin_offset}] um apart, routes drawn for 2.0 to 2.6 um"}
set ladder_rows 19

# MIM to MIM across a node channel and between the bands, and from the axis to C0, as the joints and plate taps need
set channel_gap 4.2
set band_gap 2.0
set axis_clearance 1.41

set ladder [read_netlist [file join $root build lvs qladder.spice] qladder]
set units [read_units [file join $root xschem schematics.py]]

# plate nets of each capacitor of each chain
set plates [dict create]
dict for {name info} $ladder {
    if {[dict get $info model] ne "cap_cmim"} continue
    if {![regexp {^(C[0-4][AB]?)(T[PN][PN])(_\d+)?$} $name -> capacitor chain]} {error "qladder: cannot read $name"}
    dict set plates $capacitor$chain [lrange [dict get $info nets] 0 1]
}

# columns of one capacitor, units spread evenly from the bottom row
proc column_counts {count columns} {
    set counts {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend counts [expr {($count * ($k + 1)) / $columns - ($count * $k) / $columns}]
    }
    return $counts
}

# distance of each channel from the axis, and the column count of each capacitor
set half_unit [expr {$unit_side / 2.0}]
set half_gap [expr {$channel_gap / 2.0}]
set channel_u {}
for {set j 0} {$j < 4} {incr j} {lappend channel_u [expr {$comparator_pitch * ($j + 0.5)}]}
set column_count [dict create]
foreach capacitor {C0 C1 C2 C3} {
    dict set column_count $capacitor [expr {([dict get $units $capacitor] + $ladder_rows - 1) / $ladder_rows}]
}
if {[dict get $units C4A] + [dict get $units C4B] > $ladder_rows - 1} {error "qladder: C4 does not fit one column"}

# inner and outer MIM edge of each capacitor: C0 abuts channel 0, the others abut the channel inside them
set span [dict create]
set width [expr {[dict get $column_count C0] * $unit_pitch - 0.6}]
set outer [expr {[lindex $channel_u 0] - $half_gap}]
dict set span C0 [list [expr {$outer - $width}] $outer]
if {$outer - $width < $axis_clearance} {error "qladder: C0 reaches the axis"}
for {set j 1} {$j < 4} {incr j} {
    set inner [expr {[lindex $channel_u [expr {$j - 1}]] + $half_gap}]
    set outer [expr {$inner + [dict get $column_count C$j] * $unit_pitch - 0.6}]
    if {$outer > [lindex $channel_u $j] - $half_gap + 1e-6} {error "qladder: C$j does not fit between its channels"}
    dict set span C$j [list $inner $outer]
}
set inner [expr {[lindex $channel_u 3] + $half_gap}]
dict set span C4 [list $inner [expr {$inner + $unit_side}]]

# reference lines outside C4: VCM, VREFN and the stepped reference, then the cell edge
set feed_u [dict create]
set u [expr {[lindex [dict get $span C4] 1] + 0.6 + 0.7}]
foreach role {VCM VREFN step} {dict set feed_u $role $u; set u [expr {$u + 0.7}]}
set edge_u [expr {$u - 0.7 + 1.0}]
set axis [snap5 $edge_u]

# band rows: the stepping chain below, the quiet chain above
set rows_height [expr {($ladder_rows - 1) * $unit_pitch}]
set band_y [dict create s [expr {1.6 + $half_unit}]]
dict set band_y q [expr {[dict get $band_y s] + $rows_height + 2 * $half_unit + $band_gap}]
set array_top [expr {[dict get $band_y q] + $rows_height + $half_unit + 0.6}]

# each half: side, the quiet and the stepping chain, the stepped reference
set halves {{-1 TNP TNN RTN} {1 TPN TPP RTP}}
proc at {side u} {global axis; return [expr {$axis + $side * $u}]}

load qladder -force
select top cell
erase *
array unset terminals
array unset tracks
array unset straps
set fixed_columns [dict create BP [expr {$axis - 0.35}] BN [expr {$axis + 0.35}]]

# capacitor groups and node joints
set groups {}
set joints {}
set vias {}
set routes {}
foreach half $halves {
    lassign $half side quiet stepping step
    foreach band {q s} chain [list $quiet $stepping] {
        set y0 [dict get $band_y $band]
        foreach capacitor {C0 C1 C2 C3} {
            lassign [dict get $span $capacitor] u1 u2
            set x1 [expr {min([at $side $u1], [at $side $u2]) + $half_unit}]
            set counts [column_counts [dict get $units $capacitor] [dict get $column_count $capacitor]]
            lassign [dict get $plates $capacitor$chain] top bottom
            lappend groups [list $top $bottom $x1 $y0 $counts]
        }
        lassign [dict get $span C4] u1 u2
        set x4 [expr {[at $side [expr {($u1 + $u2) / 2.0}]]}]
        set count_b [dict get $units C4B]
        set count_a [dict get $units C4A]
        lassign [dict get $plates C4B$chain] top bottom_b
        lassign [dict get $plates C4A$chain] - bottom_a
        lappend groups [list $top $bottom_b $x4 $y0 [list $count_b]]
        lappend groups [list $top $bottom_a $x4 [expr {$y0 + ($ladder_rows - $count_a) * $unit_pitch}] [list $count_a]]
        paint_box metal6 [expr {$x4 - $half_unit + 0.03}] [expr {$y0 - $half_unit + 0.03}] \
            [expr {$x4 + $half_unit - 0.03}] [expr {$y0 + $rows_height + $half_unit - 0.03}]

        # C4 halves to their reference lines
        foreach net [list VCM [expr {$band eq "q" ? "VREFN" : $step}]] y [list $y0 [expr {$y0 + $rows_height}]] \
                role [list VCM [expr {$band eq "q" ? "VREFN" : "step"}]] {
            set feed [at $side [dict get $feed_u $role]]
            paint_box metal5 $x4 [expr {$y - 0.25}] [expr {$feed + $side * 0.25}] [expr {$y + 0.25}]
            paint_square via4 $feed $y 0.3
            lappend vias [list $net $feed $y]
        }

        # node joints: the top plate of Cj reaches across its channel to a TopVia1 on a Metal5 tongue of
        # C(j+1), and the tongue drops to this chain's route; the quiet chain takes the outer route
        set y_via [expr {$y0 + 1.0}]
        set route_u [expr {$band eq "q" ? $pin_offset : -$pin_offset}]
        set drop_u [expr {$band eq "q" ? 0.3 : -0.3}]
        for {set j 0} {$j < 4} {incr j} {
            set uc [lindex $channel_u $j]
            set plate_edge [expr {[lindex [dict get $span C$j] 1] - 0.03}]
            if {$j < 3} {
                set via_u [expr {$uc - 0.26}]
                set tongue [list [expr {$uc - 0.57}] [expr {$uc + $half_gap - 0.6}]]
                set strip_end [expr {$uc + 0.37}]
            } else {
                set via_u $uc
                set tongue [list [expr {$uc - 0.6}] [expr {$uc + 0.6}]]
                set strip_end [expr {$uc + $half_gap + 0.03}]
            }
            paint_box metal5 [at $side [lindex $tongue 0]] [expr {$y0 - 0.5}] [at $side [lindex $tongue 1]] [expr {$y_via + 0.3}]
            paint_box metal6 [at $side $plate_edge] [expr {$y0 - 0.85}] [at $side $strip_end] [expr {$y0 + 0.85}]
            lappend joints [list [at $side $via_u] $y0]
            set drop [at $side [expr {$uc + $drop_u}]]
            set route [at $side [expr {$uc + $route_u}]]
            paint_square via4 $drop $y_via 0.3
            paint_box metal4 [expr {min($drop, $route) - 0.15}] [expr {$y_via - 0.15}] [expr {max($drop, $route) + 0.15}] [expr {$y_via + 0.15}]
            paint_square via3 $route $y_via 0.3
            dict set routes $chain$j $route
        }
    }

    # plate taps at row 0 of each band: beside the axis in the quiet band, across it in the stepping band
    set quiet_plate [lindex [dict get $plates C0$quiet] 1]
    set stepping_plate [lindex [dict get $plates C0$stepping] 1]
    set c0_edge [at $side [expr {[lindex [dict get $span C0] 0] - 0.6}]]
    set y [dict get $band_y q]
    set column [dict get $fixed_columns $quiet_plate]
    paint_box metal5 $c0_edge [expr {$y - 0.25}] [expr {$column - $side * 0.2}] [expr {$y + 0.25}]
    paint_square via4 $column $y 0.3
    lappend vias [list $quiet_plate $column $y]
    set y [expr {[dict get $band_y s] + ($side < 0 ? -0.5 : 0.5)}]
    set column [dict get $fixed_columns $stepping_plate]
    paint_box metal5 $c0_edge [expr {$y - 0.25}] [expr {$column - $side * 0.2}] [expr {$y + 0.25}]
    paint_square via4 $column $y 0.3
    lappend vias [list $stepping_plate $column $y]
}
place_array $groups $joints

# node resets in a row above the array, one finger a chain under its channel: the left finger's drain
# and the right finger's source land on the two routes, their VREFN sides meet between them
set reset_devices $ladder
set reset_slots {}
foreach half $halves {
    lassign $half side quiet stepping
    foreach j {0 1 2 3} {
        set uc [lindex $channel_u $j]
        set pair [expr {$side < 0 ? [list $quiet $stepping] : [list $stepping $quiet]}]
        set left [lindex $pair 0]
        set right [lindex $pair 1]
        set x [at $side $uc]
        lappend reset_slots [list mr$left$j MR$left$j 1 [expr {$x - $pin_offset + 0.255}]]
        lassign [dict get $ladder MR$right$j nets] drain gate source body
        dict set reset_devices MR$right$j nets [list $source $gate $drain $body]
        lappend reset_slots [list mr$right$j MR$right$j 1 [expr {$x + $pin_offset - 0.255}]]
    }
}
set reset_slots [lsort -real -index 3 $reset_slots]
set width [spice_um [dict get [dict get $ladder MR${quiet}0] values w]]
set reset_bottom [expr {$array_top + 1.5}]
set y0 [snap5 [expr {$reset_bottom + $width / 2.0 + 0.15 + 0.095}]]
set reset_extent [place_row $reset_devices $reset_slots $y0 nmos reset 0 1]
set route_top [expr {$reset_bottom - 0.3}]
set gate_top [lindex $reset_extent 3]
set p2d_y [snap5 [expr {$gate_top + 0.65}]]
set vrefn_y [expr {$p2d_y + $track_pitch}]
set vcm_y [expr {$vrefn_y + $track_pitch}]
foreach terminal $terminals(reset.sd) {
    lassign $terminal net x y
    if {$net eq "VREFN"} {
        paint_box metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$route_top - 0.1}]
    } else {
        paint_box metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $route_top
        paint_square via2 $x $route_top 0.3
        if {abs($x - [dict get $routes $net]) > 0.01} {error "qladder: reset of $net misses its route"}
    }
}
foreach half $halves {
    lassign $half side
    foreach uc $channel_u {
        set x [at $side $uc]
        paint_box metal2 [expr {$x - $pin_offset + 0.41}] [expr {$route_top - 0.3}] [expr {$x + $pin_offset - 0.41}] [expr {$route_top - 0.1}]
        paint_box metal2 [expr {$x - 0.1}] [expr {$route_top - 0.3}] [expr {$x + 0.1}] $vrefn_y
        paint_square via2 $x $vrefn_y 0.3
    }
}
set gate_xs {}
foreach terminal $terminals(reset.gate) {
    lassign $terminal net x y
    paint_box metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $p2d_y
    paint_square via2 $x $p2d_y 0.3
    lappend gate_xs $x
}

# node routes, pins at the bottom edge
dict for {node x} $routes {
    paint_box metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$route_top + 0.15}]
}

# P2D, VREFN and VCM over the reset row; VREFN and VCM run on to the reference lines at both ends
set left_end [at -1 [dict get $feed_u VREFN]]
set right_end [at 1 [dict get $feed_u VREFN]]
set tracks(P2D) [list [list $p2d_y [tcl::mathfunc::min {*}$gate_xs] [tcl::mathfunc::max {*}$gate_xs]]]
set tracks(VREFN) [list [list $vrefn_y $left_end $right_end]]
set tracks(VCM) [list [list $vcm_y [at -1 [dict get $feed_u VCM]] [at 1 [dict get $feed_u VCM]]]]
foreach side {-1 1} {
    foreach role {VCM VREFN} y [list $vcm_y $vrefn_y] {
        set x [at $side [dict get $feed_u $role]]
        paint_square via3 $x $y 0.3
        dict set fixed_columns end$role$side $x
    }
}
foreach via $vias {
    lassign $via net x y
    if {$net eq "VCM" || $net eq "VREFN"} {
        set top [expr {$net eq "VCM" ? $vcm_y : $vrefn_y}]
        paint_box metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    } else {
        lappend tracks($net) [list $y [expr {$x < $axis ? $x - 0.5 : $x}] [expr {$x < $axis ? $x : $x + 0.5}]]
    }
}
foreach half $halves {
    lassign $half side - - step
    dict set fixed_columns $step [at $side [dict get $feed_u step]]
}
tap_strip VSS [expr {$vcm_y + 0.9}]

# plate, test and reference switches in one band of nmos and pmos groups side by side, the P side
# left of the axis and the N side mirrored on the right, each reference's switches at its own end;
# the nmos gates share the lower channel with the pmos drains, and the other way round above
proc group_width {devices slots kind} {
    set slots [lmap slot $slots {list {*}$slot 1}]
    set extent [place_row $devices $slots 0 $kind probe 1]
    array unset ::terminals probe.*
    return [expr {[lindex $extent 1] - [lindex $extent 0]}]
}
set left_edge [at -1 $edge_u]
set right_edge [at 1 $edge_u]
set group_gap 2.5
set finger_half 0.405
set switch_groups {}
set x [expr {$left_edge + 1.0}]
foreach {kind slots} {
    nmos {{mlrtn MLRTN} {mknrtn MKNRTN} {mlkrtn MLKRTN} {mldrtn MLDRTN}}
    pmos {{mhrtn MHRTN} {mkprtn MKPRTN}}
} {
    lappend switch_groups [list $kind $slots $x]
    set x [expr {$x + [group_width $ladder $slots $kind] + $group_gap}]
}
set x [expr {$right_edge - 1.0}]
foreach {kind slots} {
    nmos {{mldrtp MLDRTP} {mlkrtp MLKRTP} {mknrtp MKNRTP} {mlrtp MLRTP}}
    pmos {{mkprtp MKPRTP} {mhrtp MHRTP}}
} {
    set width [group_width $ladder $slots $kind]
    set x [expr {$x - $width}]
    lappend switch_groups [list $kind $slots [expr {$x + $finger_half + ($kind eq "pmos" ? 0.185 : 0)}]]
    set x [expr {$x - $group_gap}]
}
lappend switch_groups [list nmos {{mtestn MTESTN}} $axis]
set x [expr {$axis - 1.51}]
foreach {kind slots} {
    nmos {{mqpn MQPN} {mipn MIPN} {mspn MSPN} {mvpn MVPN}}
    pmos {{mtestp MTESTP} {mqpp MQPP} {mipp MIPP} {mspp MSPP} {mvpp MVPP}}
} {
    set width [group_width $ladder $slots $kind]
    lappend switch_groups [list $kind $slots [expr {$x - $width + 2 * $finger_half}]]
    set x [expr {$x - $width - $group_gap}]
}
set x [expr {$axis + 1.51}]
foreach {kind slots} {
    nmos {{mvnn MVNN} {msnn MSNN} {minn MINN} {mqnn MQNN}}
    pmos {{mvnp MVNP} {msnp MSNP} {minp MINP} {mqnp MQNP}}
} {
    set width [group_width $ladder $slots $kind]
    lappend switch_groups [list $kind $slots $x]
    set x [expr {$x + $width + $group_gap}]
}

proc place_switches {y0 dry} {
    global ladder switch_groups
    set extents {}
    set index 0
    foreach group $switch_groups {
        lassign $group kind slots x
        set slots [lmap slot $slots {list {*}$slot 1}]
        lset slots 0 3 $x
        lappend extents [list $kind [place_row $ladder $slots $y0 $kind g$index $dry]]
        incr index
    }
    return $extents
}
proc merge_channels {extents} {
    global terminals
    array unset terminals switch.*
    set terminals(switch.lower) {}
    set terminals(switch.upper) {}
    set index 0
    foreach item $extents {
        set kind [lindex $item 0]
        set lower [expr {$kind eq "pmos" ? "sd" : "gate"}]
        set upper [expr {$kind eq "pmos" ? "gate" : "sd"}]
        lappend terminals(switch.lower) {*}$terminals(g$index.$lower)
        lappend terminals(switch.upper) {*}$terminals(g$index.$upper)
        array unset terminals g$index.*
        incr index
    }
}
set switch_order {VDD VSS VREFN VCM VREFP SP SN BP BN QP QN INP INN P1 P1B P2D P2DB TEST TESTB RTN RTP
    KRTN KRTP HRTN HRTP}

# where each net's column can fall, so that channels share tracks only between nets that stay apart
set net_hulls [dict create]
proc widen_hull {net args} {
    global net_hulls
    set xs $args
    if {[dict exists $net_hulls $net]} {lappend xs {*}[dict get $net_hulls $net]}
    dict set net_hulls $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set probe [place_switches 0 1]
merge_channels $probe
foreach channel {switch.lower switch.upper} {
    foreach terminal $terminals($channel) {widen_hull [lindex $terminal 0] [lindex $terminal 1]}
}
foreach net [array names tracks] {
    foreach span $tracks($net) {widen_hull $net [lindex $span 1] [lindex $span 2]}
}
dict for {net x} $fixed_columns {widen_hull $net $x}
set lower_height [expr {max(1, [lindex [track_slots switch.lower $switch_order 1] 1]) * $track_pitch}]
set bottom [tcl::mathfunc::min {*}[lmap item $probe {lindex $item 1 2}]]
array unset terminals switch.*

set cursor [expr {$vcm_y + 1.9}]
tap_strip VSS [expr {$cursor + 0.45}]
set cursor [expr {$cursor + 1.0}]
set y0 [snap5 [expr {$cursor + $lower_height + 2 * $channel_margin - $bottom}]]
set extents [place_switches $y0 0]
merge_channels $extents
set bottom [tcl::mathfunc::min {*}[lmap item $extents {lindex $item 1 2}]]
set top [tcl::mathfunc::max {*}[lmap item $extents {lindex $item 1 3}]]
route_channel switch.lower $switch_order [expr {$bottom - $channel_margin}] -1 1
set cursor [route_channel switch.upper $switch_order [expr {$top + $channel_margin}] 1 1]
foreach item $extents {
    lassign $item kind extent
    if {$kind ne "pmos"} continue
    paint_box nwell [expr {[lindex $extent 0] - 0.6}] [expr {[lindex $extent 2] - 0.5}] [expr {[lindex $extent 1] + 0.6}] [expr {$cursor + 0.5}]
}
tap_strip VDD [expr {$cursor + 0.45}]

draw_tap_strips $left_edge $right_edge

set columns [route_columns]
label_ports {VDD VSS QP QN INP INN VREFP VREFN VCM P1 P1B P2D P2DB TEST} $columns
set number 15
foreach node {TPP0 TPN0 TPP1 TPN1 TPP2 TPN2 TPP3 TPN3 TNP0 TNN0 TNP1 TNN1 TNP2 TNN2 TNP3 TNN3} {
    set x [dict get $routes $node]
    box_um [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2
    label $node s metal3
    port make $number
    incr number
}

# comparator j sits under its node pair, its INP pin left and INN right of its axis
set comparator_axes {}
foreach j {3 2 1 0} {lappend comparator_axes [at -1 [lindex $channel_u $j]]}
foreach j {0 1 2 3} {lappend comparator_axes [at 1 [lindex $channel_u $j]]}
select top cell
gds write qladder.gds
