# strongarm: every row is an exact mirror about one vertical axis, the OP side on the left; a row is
# given by its left half from the edge inwards and the devices on the axis, and the right half is
# the mirror image with mirrored devices, whose source and drain columns are swapped

set strongarm_mirror {
    MXP MXM MINP MINN MNP MNM MRP MRM MSP MRBP MSN MRBN MQPA MQBPA MQPB MQBPB MQNA MQBNA MQNB MQBNB
    MPINP MPINN RPP RPM
    OP OM XP XM AP AM SB RB Q QB QS QBS INP INN
}
for {set k 1} {$k < 10} {incr k} {lappend strongarm_mirror RPP_$k RPM_$k}

proc mirror_of {name} {
    global strongarm_mirror
    set index [lsearch -exact $strongarm_mirror $name]
    if {$index < 0} {return $name}
    return [lindex $strongarm_mirror [expr {$index ^ 1}]]
}

proc mirrored_slots {left axis} {
    set slots [concat $left $axis]
    foreach slot [lreverse $left] {
        lassign $slot instance device fraction flip
        if {$flip eq ""} {set flip 0}
        lappend slots [list ${instance}_m [mirror_of $device] $fraction [expr {!$flip}]]
    }
    return $slots
}

# place_row from a left edge, with flipped devices; a slot is {instance device fraction flip}
proc mirrored_row {devices slots x0 y0 kind row {dry 0}} {
    set converted {}
    foreach slot $slots {
        lassign $slot instance device fraction flip
        lappend converted [list $instance $device $fraction {} $flip]
    }
    return [place_row $devices $converted $y0 $kind $row $dry 0 $x0]
}

# rppd segments in series, the left resistor chained from the left edge and its mirror from the
# right edge, so that both ends of the pair are mirror images
proc mirrored_resistor_row {devices order segments x0 y0 row {dry 0}} {
    global resistor_pitch
    set positions [dict create]
    set index 0
    foreach device $order {
        if {$device ne "DUMMY"} {dict lappend positions $device $index}
        incr index
    }
    set chain [dict create]
    dict for {device list} $positions {
        if {[llength $list] != $segments} {error "$device has [llength $list] segments, not $segments"}
        if {[lsearch -exact $order [mirror_of $device]] < [lsearch -exact $order $device]} {set list [lreverse $list]}
        set k 0
        foreach position $list {dict set chain $position [incr k]}
    }
    set extent [list 1e9 -1e9 1e9 -1e9]
    set index 0
    foreach device $order {
        set x [expr {$x0 + $index * $resistor_pitch}]
        if {$device eq "DUMMY"} {
            set bottom VSS; set top VSS
            dict for {name info} $devices {if {[dict get $info model] eq "rppd"} break}
        } else {
            set info [dict get $devices $device]
            set k [dict get $chain $index]
            lassign [dict get $info nets] plus minus
            set nodes [list $plus]
            for {set i 1} {$i < $segments} {incr i} {lappend nodes ${device}_$i}
            lappend nodes $minus
            set lower [lindex $nodes [expr {$k - 1}]]
            set upper [lindex $nodes $k]
            if {$k % 2} {set bottom $lower; set top $upper} else {set bottom $upper; set top $lower}
        }
        set values [dict get $info values]
        set w [spice_um [dict get $values w]]
        set l [snap5 [expr {[spice_um [dict get $values l]] / $segments}]]
        set height [expr {$l + 0.86}]
        if {!$dry} {
            set def [generated_def rppd w $w l $l nx 1 guard 0 bar 0]
            box 0 0 0 0
            getcell $def child ll parent [um $x] [um $y0]
            identify ${row}_$index
        }
        set centre [expr {$x + $w / 2.0}]
        add_terminal "$row.bottom" $bottom $centre [expr {$y0 + 0.19}]
        add_terminal "$row.top" $top $centre [expr {$y0 + $height - 0.19}]
        lset extent 0 [expr {min([lindex $extent 0], $x - 0.2)}]
        lset extent 1 [expr {max([lindex $extent 1], $x + $w + 0.2)}]
        lset extent 2 [expr {min([lindex $extent 2], $y0)}]
        lset extent 3 [expr {max([lindex $extent 3], $y0 + $height)}]
        incr index
    }
    return $extent
}

proc span_of {channel net} {
    global terminals
    set xs {}
    foreach terminal $terminals($channel) {
        if {[lindex $terminal 0] eq $net} {lappend xs [lindex $terminal 1]}
    }
    return $xs
}

proc columns_clash {a b} {
    global column_pitch
    lassign $a xa low_a high_a
    lassign $b xb low_b high_b
    return [expr {abs($xa - $xb) < $column_pitch - 0.001 && $low_a <= $high_b && $low_b <= $high_a}]
}

proc column_free {placed wanted} {
    foreach column $placed {
        foreach candidate $wanted {
            if {[columns_clash $column $candidate]} {return 0}
        }
    }
    return 1
}

# column positions: supplies at the fixed edges, mirrored nets as mirrored pairs, a net that is its
# own mirror image on the axis or else as a pair about it, any other net near its centre
proc mirrored_columns {needs axis supplies limit {spread {}}} {
    global column_pitch
    set placed {}
    set columns [dict create]
    foreach {net offsets} $supplies {
        foreach offset $offsets {
            foreach x [list [expr {$axis - $offset}] [expr {$axis + $offset}]] {
                lassign [dict get $needs $net] -> low high
                lappend placed [list $x $low $high]
                dict lappend columns $net $x
            }
        }
    }
    foreach {net need} $needs {
        if {[dict exists $columns $net]} continue
        lassign $need xs low high
        set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set partner [mirror_of $net]
        set symmetric 1
        foreach x $xs {
            set found 0
            foreach other $xs {if {abs($other + $x - 2 * $axis) < 0.01} {set found 1}}
            if {!$found} {set symmetric 0}
        }
        if {$partner ne $net} {
            set gap [expr {$net in $spread ? 1.5 * $column_pitch : $column_pitch / 2.0}]
            set wanted [expr {min($mean, $axis - $gap)}]
            if {$mean > $axis + 0.001} {set wanted [expr {2 * $axis - max($mean, $axis + $gap)}]}
        } elseif {$symmetric} {
            if {[column_free $placed [list [list $axis $low $high]]]} {
                lappend placed [list $axis $low $high]
                dict set columns $net [list $axis]
                continue
            }
            set wanted [expr {$axis - $column_pitch}]
            set left_xs {}
            foreach x $xs {if {$x < $axis - 0.1} {lappend left_xs $x}}
            if {[llength $left_xs]} {
                set wanted [expr {[tcl::mathfunc::min {*}$left_xs] - $column_pitch}]
            }
        } else {
            set wanted $mean
        }
        # candidates alternate about the wanted place, first outwards
        set done 0
        for {set step 0} {$step < 80} {incr step} {
            set sign [expr {$step % 2 ? 1 : -1}]
            set x [snap5 [expr {$wanted + $sign * (($step + 1) / 2) * $column_pitch}]]
            if {abs($x - $axis) > $limit} continue
            if {$partner ne $net || $symmetric} {
                if {$x > $axis - $column_pitch / 2.0} continue
                set pair [list [list $x $low $high] [list [expr {2 * $axis - $x}] $low $high]]
            } else {
                set pair [list [list $x $low $high]]
            }
            if {![column_free $placed $pair]} continue
            set placed [concat $placed $pair]
            if {$partner ne $net} {
                set left [expr {$mean < $axis + 0.001 ? $net : $partner}]
                dict set columns $left [list $x]
                dict set columns [mirror_of $left] [list [expr {2 * $axis - $x}]]
            } else {
                set xs_placed {}
                foreach column $pair {lappend xs_placed [lindex $column 0]}
                dict set columns $net $xs_placed
            }
            set done 1
            break
        }
        if {!$done} {error "strongarm: no column for $net"}
    }
    return $columns
}

# tracks of one channel, nearest the row first; a mirrored pair shares a track when its two spans
# are apart (0.51 um leaves the Metal3 space at the track ends), and a pair that crosses swaps its
# order from one crossing to the next; OP and OM, and AP and AM, cross between two tracks of the
# channel's supply (the inner one named SUPPLY@k here), so that both see the same neighbours, and
# any other crossing pair has its supply between its two tracks
proc pack_channel {channel spans priority} {
    global crossings
    # the clock and its complement, and the tail against the clock that drives it, move in
    # opposite directions at the latch edge and are kept off neighbouring tracks
    set apart {{LATCH LATCHB} {LATCHB TAIL}}
    set nets [dict keys $spans]
    set ordered {}
    foreach net $priority {if {[lsearch -exact $nets $net] >= 0} {lappend ordered $net}}
    foreach net [lsort $nets] {if {[lsearch -exact $ordered $net] < 0} {lappend ordered $net}}
    set crossing {}
    set supplies {}
    set groups {}
    set seen {}
    foreach net $ordered {
        if {[lsearch -exact $seen $net] >= 0} continue
        lappend seen $net
        set partner [mirror_of $net]
        if {$net in {VDD VSS}} {
            lappend supplies [list $net]
            continue
        }
        if {$partner eq $net || ![dict exists $spans $partner]} {
            lappend groups [list $net]
            continue
        }
        lappend seen $partner
        lassign [dict get $spans $net] a1 a2
        lassign [dict get $spans $partner] b1 b2
        if {$a2 + 0.51 <= $b1 || $b2 + 0.51 <= $a1} {
            lappend groups [list $net $partner]
            continue
        }
        set key [lsort [list $net $partner]]
        if {![info exists crossings($key)]} {set crossings($key) 0}
        if {$crossings($key) % 2} {
            lappend crossing [list $partner] [list $net]
        } else {
            lappend crossing [list $net] [list $partner]
        }
        incr crossings($key)
    }
    set occupied [dict create]
    set assigned [dict create]
    set floor 0
    if {[llength $crossing] && [llength $supplies] && [lindex $crossing 0] ni {OP OM AP AM}} {
        lassign $crossing first second
        set crossing [list $first $supplies $second]
        set supplies {}
    }
    if {[llength $crossing] && [llength $supplies]} {
        set supply [lindex $supplies 0 0]
        set track 0
        set shield 0
        set names {}
        foreach {first second} $crossing {lappend names "$supply@[incr shield]" $first $second}
        lappend names $supply
        foreach name $names {
            if {[string match $supply* $name]} {dict set spans $name [dict get $spans $supply]}
            dict lappend occupied $track [concat [dict get $spans $name] $name]
            dict set assigned $name $track
            incr track
        }
        set crossing {}
        set supplies [lrange $supplies 1 end]
        set floor $track
    }
    if {[llength $crossing]} {set order [concat $crossing $supplies $groups]} else {set order [concat $groups $supplies]}
    foreach group $order {
        for {set track $floor} {1} {incr track} {
            set fits 1
            foreach net $group {
                lassign [dict get $spans $net] x1 x2
                if {[dict exists $occupied $track]} {
                    foreach used [dict get $occupied $track] {
                        lassign $used u1 u2 partner
                        set gap [expr {$partner eq [mirror_of $net] ? 0.51 : 0.9}]
                        if {!($x2 + $gap <= $u1 || $u2 + $gap <= $x1)} {set fits 0}
                    }
                }
                foreach next [list [expr {$track - 1}] [expr {$track + 1}]] {
                    if {![dict exists $occupied $next]} continue
                    foreach used [dict get $occupied $next] {
                        lassign $used u1 u2 other
                        if {[lsort [list $net $other]] ni $apart} continue
                        if {!($x2 <= $u1 || $u2 <= $x1)} {set fits 0}
                    }
                }
            }
            if {$fits} break
        }
        foreach net $group {
            dict lappend occupied $track [concat [dict get $spans $net] $net]
            dict set assigned $net $track
        }
        if {[llength $crossing]} {set floor [expr {$track + 1}]}
        if {$group eq [lindex $crossing end]} {set crossing {}; set floor 0}
    }
    set count 0
    dict for {net track} $assigned {set count [expr {max($count, $track + 1)}]}
    return [list $spans $assigned $count]
}

# the comparator's rows, bottom up: {name kind left-half axis} or {strap NET}
proc draw_strongarm {cell ports stack resistor_order priority} {
    global root terminals channel_margin track_pitch track_width stub_width crossings
    array unset terminals
    array unset crossings
    set devices [read_netlist [file join $root build lvs $cell.spice] $cell]
    load $cell -force
    select top cell
    erase *

    set used {}
    foreach item $stack {
        lassign $item name kind left axis
        if {$kind eq "rppd"} {set used [concat $used $resistor_order]; continue}
        if {$name eq "strap"} continue
        foreach slot [mirrored_slots $left $axis] {lappend used [lindex $slot 1]}
    }
    dict for {name info} $devices {
        if {[lsearch -exact $used $name] < 0} {error "$cell: $name is not placed"}
    }

    # the resistor row sets the axis; the transistor rows are centred on it
    set probe [mirrored_resistor_row $devices $resistor_order 10 0 0 probe 1]
    set axis [expr {([lindex $probe 0] + [lindex $probe 1]) / 2.0}]
    set left_edge [lindex $probe 0]
    set right_edge [lindex $probe 1]
    array unset terminals
    set channels {}
    set placement [dict create]
    foreach item $stack {
        lassign $item name kind left axis_slots
        if {$name eq "strap"} {
            lappend channels [list strap $kind]
            continue
        }
        if {$kind eq "rppd"} {
            set extent [mirrored_resistor_row $devices $resistor_order 10 0 0 $name 1]
            dict set placement $name [list 0 $extent]
            lappend channels $name.bottom $name.top
            continue
        }
        set slots [mirrored_slots $left $axis_slots]
        set probe [mirrored_row $devices $slots 0 0 $kind probe 1]
        array unset terminals probe.*
        set x0 [snap5 [expr {$axis - ([lindex $probe 0] + [lindex $probe 1]) / 2.0}]]
        set extent [mirrored_row $devices $slots $x0 0 $kind $name 1]
        dict set placement $name [list $x0 $extent]
        set left_edge [expr {min($left_edge, [lindex $extent 0])}]
        set right_edge [expr {max($right_edge, [lindex $extent 1])}]
        if {$kind eq "pmos"} {lappend channels $name.sd $name.gate} else {lappend channels $name.gate $name.sd}
    }
    set left_edge [expr {$left_edge - 0.6}]
    set right_edge [expr {$right_edge + 0.6}]

    # channels each net visits, and its columns
    set needs [dict create]
    set index 0
    foreach channel $channels {
        if {[lindex $channel 0] eq "strap"} {
            set nets [list [lindex $channel 1]]
        } else {
            set nets [channel_nets $channel]
        }
        foreach net $nets {
            if {[dict exists $needs $net]} {
                lassign [dict get $needs $net] xs low high
                set high $index
            } else {
                set xs {}; set low $index; set high $index
            }
            if {[lindex $channel 0] ne "strap"} {set xs [concat $xs [span_of $channel $net]]}
            dict set needs $net [list $xs $low $high]
        }
        incr index
    }
    set last [expr {[llength $channels] - 1}]
    foreach net {INP INN} {dict set needs $net [lreplace [dict get $needs $net] 2 2 $last]}
    dict set needs D [lreplace [dict get $needs D] 1 1 0]
    set wanted [dict create]
    foreach net [concat {VSS VDD LATCHB LATCH} $priority] {
        if {![dict exists $needs $net]} continue
        lassign [dict get $needs $net] xs low high
        if {$high > $low || [lsearch {INP INN D} $net] >= 0} {dict set wanted $net [dict get $needs $net]}
    }
    set half [expr {($right_edge - $left_edge) / 2.0}]
    # the input pins stand 2.1 um apart, which keeps their coupling low and leaves room for the
    # routes that arrive from above
    set columns [mirrored_columns $wanted $axis [list VSS [list [expr {$half - 0.5}]] VDD [list [expr {$half - 1.2}]]] \
        [expr {$half - 0.4}] {INP INN}]

    # tracks of every channel
    set layout [dict create]
    foreach channel $channels {
        if {[lindex $channel 0] eq "strap"} continue
        set spans [dict create]
        foreach net [channel_nets $channel] {
            set xs [span_of $channel $net]
            if {[dict exists $columns $net]} {set xs [concat $xs [dict get $columns $net]]}
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.5)}]
            dict set spans $net [list $x1 $x2]
        }
        dict set layout $channel [pack_channel $channel $spans $priority]
    }

    # rows and straps from the bottom
    set cursor 0.0
    set straps [dict create]
    set track_ys [dict create]
    set index 0
    set nwells {}
    foreach item $stack {
        lassign $item name kind left axis_slots
        if {$name eq "strap"} {
            set y [expr {$cursor + 0.65}]
            dict lappend straps $kind $y
            set tap [expr {$kind eq "VDD" ? "ntap" : "ptap"}]
            paint_box $tap $left_edge [expr {$y - 0.25}] $right_edge [expr {$y + 0.25}]
            paint_box ${tap}c [expr {$left_edge + 0.1}] [expr {$y - 0.15}] [expr {$right_edge - 0.1}] [expr {$y + 0.15}]
            paint_box metal3 $left_edge [expr {$y - $track_width / 2}] $right_edge [expr {$y + $track_width / 2}]
            if {$kind eq "VDD"} {
                paint_box nwell [expr {$left_edge - 0.4}] [expr {$y - 0.65}] [expr {$right_edge + 0.4}] [expr {$y + 0.65}]
                foreach well $nwells {
                    lassign $well x1 y1 x2
                    paint_box nwell $x1 $y1 $x2 $y
                }
                set nwells {}
            }
            set cursor [expr {$y + 0.65 + 0.3}]
            incr index
            continue
        }
        lassign [dict get $placement $name] x0 extent
        if {$kind eq "rppd"} {
            set below $name.bottom; set above $name.top
        } elseif {$kind eq "pmos"} {
            set below $name.sd; set above $name.gate
        } else {
            set below $name.gate; set above $name.sd
        }
        set height_below [expr {max(1, [lindex [dict get $layout $below] 2]) * $track_pitch}]
        set y0 [snap5 [expr {$cursor + $height_below + 2 * $channel_margin - [lindex $extent 2]}]]
        array unset terminals $name.*
        if {$kind eq "rppd"} {
            set extent [mirrored_resistor_row $devices $resistor_order 10 0 $y0 $name]
        } else {
            set extent [mirrored_row $devices [mirrored_slots $left $axis_slots] $x0 $y0 $kind $name]
        }
        foreach channel [list $below $above] start [list [expr {[lindex $extent 2] - $channel_margin}] [expr {[lindex $extent 3] + $channel_margin}]] direction {-1 1} {
            lassign [dict get $layout $channel] spans assigned count
            dict for {net track} $assigned {
                set y [snap5 [expr {$start + $direction * ($track * $track_pitch + $track_width / 2.0)}]]
                foreach terminal $terminals($channel) {
                    lassign $terminal terminal_net x terminal_y
                    if {$terminal_net ne $net} continue
                    paint_box metal2 [expr {$x - $stub_width / 2}] $terminal_y [expr {$x + $stub_width / 2}] [expr {$y + $direction * $track_width / 2}]
                    paint_box via2 [expr {$x - $stub_width / 2}] [expr {$y - $track_width / 2}] [expr {$x + $stub_width / 2}] [expr {$y + $track_width / 2}]
                }
                lassign [dict get $spans $net] x1 x2
                paint_box metal3 [expr {$x1 - $track_width / 2}] [expr {$y - $track_width / 2}] [expr {$x2 + $track_width / 2}] [expr {$y + $track_width / 2}]
                set net [lindex [split $net @] 0]
                dict lappend track_ys $net $y
                if {[dict exists $columns $net]} {
                    foreach x [dict get $columns $net] {paint_square via3 $x $y $track_width}
                }
            }
        }
        set cursor [expr {[lindex $extent 3] + $channel_margin + max(1, [lindex [dict get $layout $above] 2]) * $track_pitch + 0.3}]
        if {$kind eq "pmos"} {
            lappend nwells [list [expr {[lindex $extent 0] - 0.6}] [expr {[lindex $extent 2] - 0.5}] [expr {[lindex $extent 1] + 0.6}]]
        }
    }
    set top [expr {$cursor - 0.3}]

    # columns, with via stacks onto the tap strips
    dict for {net xs} $columns {
        set ys [expr {[dict exists $track_ys $net] ? [dict get $track_ys $net] : {}}]
        if {[dict exists $straps $net]} {
            foreach y [dict get $straps $net] {
                lappend ys $y
                foreach x $xs {foreach layer {via1 via2 via3} {paint_square $layer $x $y 0.4}}
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $track_width / 2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $track_width / 2}]
        if {$net eq "D"} {set y1 0}
        if {$net in {INP INN}} {set y2 $top}
        foreach x $xs {paint_box metal4 [expr {$x - $track_width / 2}] $y1 [expr {$x + $track_width / 2}] $y2}
    }

    # pins: inputs on the top edge, D on the bottom edge, supplies on their outer rails
    set number 1
    foreach net $ports {
        if {$net in {INP INN}} {
            set x [lindex [dict get $columns $net] 0]; set y [expr {$top - 0.15}]; set layer metal4
        } elseif {$net eq "D"} {
            set x [lindex [dict get $columns $net] 0]; set y 0.15; set layer metal4
        } elseif {$net eq "VDD"} {
            set x $axis; set y [lindex [dict get $straps VDD] end]; set layer metal3
        } elseif {$net eq "VSS"} {
            set x $axis; set y [lindex [dict get $straps VSS] 0]; set layer metal3
        } elseif {[dict exists $columns $net]} {
            set x [lindex [dict get $columns $net] 0]; set y [lindex [dict get $track_ys $net] 0]; set layer metal4
        } else {
            foreach channel $channels {
                if {[lindex $channel 0] eq "strap"} continue
                lassign [dict get $layout $channel] spans
                if {[dict exists $spans $net]} {set x [lindex [dict get $spans $net] 0]}
            }
            set y [lindex [dict get $track_ys $net] 0]
            set layer metal3
        }
        box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net c $layer
        port make $number
        incr number
    }
    select top cell
    gds write $cell.gds
    # the ladder's routes and the floorplan meet the inputs here
    set ::comparator_inputs [dict create axis $axis top $top INP [dict get $columns INP] INN [dict get $columns INN]]
    puts "strongarm: axis $axis, edges $left_edge $right_edge, top $top, INP [dict get $columns INP], INN [dict get $columns INN]"
}

# dummies close every row and match the length of their neighbours
set strongarm_stack {
    {strap VSS}
    {sr_n nmos {{dn_sr DUMMY {0.5 0.13}} {mqna MQNA 1} {mqnb MQNB 1}} {{mon MON 1}}}
    {sr_p pmos {{dp_sr DUMMY {1 0.13}} {mqpa MQPA 1} {mqpb MQPB 1}} {{mop MOP 1}}}
    {strap VDD}
    {strap VSS}
    {latch_n nmos {{dn_latch DUMMY {0.5 0.13}} {mckn MCKN 0.5} {msn MSN 1} {mrp MRP 1 1} {mnp MNP 1}} {}}
    {latch_p pmos {{dp_latch DUMMY {1 0.13}} {mckp MCKP 0.5} {msp MSP 1} {mtail MTAIL 0.5 1} {minn MINN 1 1} {mxp MXP 1 1}} {{meq MEQ 1}}}
    {strap VDD}
    {loads rppd}
    {pre_a pmos {{dp_pre_a DUMMY {2 0.5}} {mpt_a MPT 0.25} {mpinp_a MPINP 0.25} {mpinn_a MPINN 0.25}} {}}
    {strap VDD}
    {pre_b pmos {{dp_pre_b DUMMY {2 0.5}} {mpt_b MPT 0.25} {mpinn_b MPINN 0.25} {mpinp_b MPINP 0.25}} {}}
    {strap VDD}
}

# segments of the two loads, exact mirror images with a common centroid: RPM takes positions
# 0 3 5 7 8 9 13 15 17 18 of twenty, whose mean is the centre
set strongarm_resistors [list DUMMY]
foreach position {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19} {
    lappend strongarm_resistors [expr {$position in {0 3 5 7 8 9 13 15 17 18} ? "RPM" : "RPP"}]
}
lappend strongarm_resistors DUMMY

set strongarm_priority {OP OM XP XM Q QB SB RB QS QBS AM AP INP INN TAIL PTAIL LATCHB LATCH VBP D}
for {set k 1} {$k < 10} {incr k} {lappend strongarm_priority RPM_$k RPP_$k}
lappend strongarm_priority VDD VSS
draw_strongarm strongarm {VDD VSS INP INN LATCH D VBP} $strongarm_stack $strongarm_resistors $strongarm_priority
