# routing grid in um
set track_pitch 0.6
set track_width 0.3
set stub_width 0.2
set column_pitch 0.7
set device_gap 0.7
set channel_margin 0.5
set resistor_pitch 1.2

# unit capacitor array: 2.66 um is the 5 nm grid's nearest square to the schematic's 2.656 um, and units
# of one plate pair sit at the minimum MIM space (MIM.b) on shared Metal5 and TopMetal1 sheets
set unit_side 2.66
set unit_pitch 3.26

proc um {value} {return "[format %.3f $value]um"}

proc box_um {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc paint_square {layer x y size} {
    paint_box $layer [expr {$x - $size / 2.0}] [expr {$y - $size / 2.0}] [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]
}

proc snap5 {value} {return [expr {round($value / 0.005) * 0.005}]}

# devices of one subcircuit of a netlist
proc read_netlist {path cell} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {set inside [expr {[lindex $words 1] eq $cell}]; continue}
        if {$head eq ".ends"} {set inside 0; continue}
        if {!$inside || ![string match x* $head]} continue
        set name [string range [lindex $words 0] 1 end]
        set values [dict create]
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } elseif {$model eq "" && [regexp {^(sg13_lv_[np]mos|cap_cmim|rppd|cparasitic)$} $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        if {$model eq "cparasitic"} {error "$cell: $name is an estimated wire load, which a drawn cell must not carry"}
        if {$model eq ""} {error "$cell: $name has a model that is not drawn here"}
        dict set devices $name [dict create model $model nets $nets values $values]
    }
    return $devices
}

proc spice_um {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {return [expr {double($number)}]}
    if {[regexp {^([0-9.eE+-]+)$} $value -> number]} {return [expr {$number * 1e6}]}
    error "cannot read length $value"
}

# unit counts of the ladder, as the schematic generator has them
proc read_units {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {UNITS = \{([^\}]*)\}} $text -> body]} {error "$path: no UNITS"}
    set units [dict create]
    foreach {-> name count} [regexp -all -inline {"(\w+)": (\d+)} $body] {dict set units $name $count}
    return $units
}

# one generated definition per size; instances are placed by the definition's origin
array set generated {}
proc generated_def {device args} {
    global generated
    set key "$device/$args"
    if {[info exists generated($key)]} {return $generated($key)}
    box 0 0 0 0
    magic::gencell sg13g2::$device scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete

    # the toolkit names a definition by a short hash of its parameters, which two sizes can share,
    # so each definition is renamed before the next one is made
    set name "${device}_[array size generated]"
    cellname rename $def $name
    set generated($key) $name
    return $name
}

proc place {def instance x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $instance
}

proc add_terminal {channel net x y} {
    global terminals
    lappend terminals($channel) [list $net $x $y]
}

proc channel_nets {channel} {
    global terminals
    set nets {}
    if {![info exists terminals($channel)]} {return $nets}
    foreach terminal $terminals($channel) {lappend nets [lindex $terminal 0]}
    return [lsort -unique $nets]
}

# a row of single-finger transistors; a slot is {instance device fraction ?x?} or {instance DUMMY {w l}}
# and a device with ng fingers becomes ng instances; returns {left right bottom top}
# flip turns the row upside down, gate contacts on the far side from the usual one
proc place_row {devices slots y0 kind row {dry 0} {flip 0} {x0 0.0}} {
    global device_gap
    set sign [expr {($kind eq "pmos") != $flip ? 1 : -1}]
    set rail [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    set x $x0
    set extent [list 1e9 -1e9 1e9 -1e9]
    set first 1
    foreach slot $slots {
        lassign $slot instance device fraction wanted swap
        if {$device eq "DUMMY"} {
            lassign $fraction w l
            set copies 1
            set drain $rail; set gate $rail; set source $rail
        } else {
            set info [dict get $devices $device]
            set values [dict get $info values]
            lassign [dict get $info nets] drain gate source
            set ng [expr {[dict exists $values ng] ? [dict get $values ng] : 1}]
            set copies [expr {max(1, int(round($ng * $fraction)))}]
            set w [snap5 [expr {double([spice_um [dict get $values w]]) * $fraction / $copies}]]
            set l [spice_um [dict get $values l]]
        }
        if {$swap ne "" && $swap} {lassign [list $source $drain] drain source}
        set pitch [expr {$l + 0.38}]
        set half [expr {$pitch / 2.0 + 0.15}]
        for {set copy 0} {$copy < $copies} {incr copy} {
            if {!$first} {set x [expr {$x + $half}]}
            if {$wanted ne "" && $copy == 0} {set x [expr {max($x, $wanted)}]}
            set x [snap5 $x]
            set name [expr {$copies > 1 ? "${instance}_$copy" : $instance}]
            if {!$dry} {
                set top_contact [expr {$sign > 0}]
                place [generated_def sg13_lv_$kind w $w l $l nf 1 topc $top_contact botc [expr {!$top_contact}] viagate 0] $name $x $y0
            }

            # diffusion centre sits 0.095 um off the origin, away from the gate contact
            set centre [expr {$y0 - $sign * 0.095}]
            set gate_y [expr {$centre + $sign * ($w / 2.0 + 0.22)}]
            set via_y [expr {$gate_y + $sign * 0.45}]
            set end_y [expr {$centre - $sign * ($w / 2.0 + 0.15)}]
            foreach column [list [expr {$x - $pitch / 2.0}] [expr {$x + $pitch / 2.0}]] net [list $drain $source] {
                if {!$dry} {paint_box metal1 [expr {$column - 0.1}] $centre [expr {$column + 0.1}] $end_y}
                add_terminal "$row.sd" $net $column $centre
            }

            # the generator's gate via sits too close to the drain via on narrow devices, so the gate
            # contact is led out in metal1 and its via1 is drawn 0.45 um further out
            if {!$dry} {
                paint_box metal1 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {$via_y + $sign * 0.15}]
                paint_square via1 $x $via_y 0.3
            }
            add_terminal "$row.gate" $gate $x $via_y

            lset extent 0 [expr {min([lindex $extent 0], $x - $half)}]
            lset extent 1 [expr {max([lindex $extent 1], $x + $half)}]
            lset extent 2 [expr {min([lindex $extent 2], $centre - $w / 2.0 - 0.15, $via_y - 0.15)}]
            lset extent 3 [expr {max([lindex $extent 3], $centre + $w / 2.0 + 0.15, $via_y + 0.15)}]
            set x [expr {$x + $half + $device_gap}]
            set first 0
        }
    }
    return $extent
}

# the track of each net of a channel in order, as {net slot}, and the count of tracks; SHIELD:NET in the
# order adds a track of NET across the whole channel; with pack, nets whose spans (widened to
# net_hulls, where their columns will fall) lie apart share a track
proc track_slots {channel order {pack 0}} {
    global terminals net_hulls
    set nets [channel_nets $channel]
    set ordered {}
    foreach net $order {
        if {[string match SHIELD:* $net] || [lsearch -exact $nets $net] >= 0} {lappend ordered $net}
    }
    foreach net $nets {if {[lsearch -exact $ordered $net] < 0} {lappend ordered $net}}
    set slots {}
    set occupied {}
    foreach net $ordered {
        set slot [llength $occupied]
        set interval {-1e9 1e9}
        if {$pack && ![string match SHIELD:* $net]} {
            set xs {}
            foreach terminal $terminals($channel) {if {[lindex $terminal 0] eq $net} {lappend xs [lindex $terminal 1]}}
            if {[info exists net_hulls] && [dict exists $net_hulls $net]} {lappend xs {*}[dict get $net_hulls $net]}
            set interval [list [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]]
            for {set slot 0} {$slot < [llength $occupied]} {incr slot} {
                set free 1
                foreach other [lindex $occupied $slot] {
                    if {[lindex $interval 0] < [lindex $other 1] && [lindex $interval 1] > [lindex $other 0]} {set free 0; break}
                }
                if {$free} break
            }
        }
        if {$slot == [llength $occupied]} {lappend occupied {}}
        lset occupied $slot [concat [lindex $occupied $slot] [list $interval]]
        lappend slots [list $net $slot]
    }
    return [list $slots [llength $occupied]]
}

# one M3 track per net in a channel (track_slots), an M2 stub from each terminal with a via2 on the track
proc route_channel {channel order y_start direction {pack 0}} {
    global terminals track_pitch track_width stub_width tracks
    set left 1e9; set right -1e9
    foreach terminal $terminals($channel) {
        set left [expr {min($left, [lindex $terminal 1])}]
        set right [expr {max($right, [lindex $terminal 1])}]
    }
    lassign [track_slots $channel $order $pack] slots count
    foreach item $slots {
        lassign $item net slot
        set y [snap5 [expr {$y_start + $direction * ($slot * $track_pitch + $track_width / 2.0)}]]
        if {[regsub {^SHIELD:} $net {} shield]} {
            lappend tracks($shield) [list $y $left $right]
            continue
        }
        set xs {}
        foreach terminal $terminals($channel) {
            lassign $terminal name x y_terminal
            if {$name ne $net} continue
            lappend xs $x
            paint_box metal2 [expr {$x - $stub_width / 2}] $y_terminal [expr {$x + $stub_width / 2}] [expr {$y + $direction * $track_width / 2}]
            paint_box via2 [expr {$x - $stub_width / 2}] [expr {$y - $track_width / 2}] [expr {$x + $stub_width / 2}] [expr {$y + $track_width / 2}]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.5)}]
        lappend tracks($net) [list $y $x1 $x2]
    }
    return [expr {$y_start + $direction * max(1, $count) * $track_pitch}]
}

# tap strips are drawn across the cell once its width is known, and join their rail's column
proc tap_strip {net y} {
    global straps
    lappend straps($net) [list $y 0 0]
}

# tap strips run from left to right once the cell's width is known
proc draw_tap_strips {left right} {
    global straps
    foreach net {VDD VSS} {
        if {![info exists straps($net)]} continue
        set spans {}
        foreach strap $straps($net) {
            set y [lindex $strap 0]
            lappend spans [list $y $left $right]
            paint_box [expr {$net eq "VDD" ? "ntap" : "ptap"}] $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
            paint_box [expr {$net eq "VDD" ? "ntapc" : "ptapc"}] [expr {$left + 0.1}] [expr {$y - 0.15}] [expr {$right - 0.1}] [expr {$y + 0.15}]
            if {$net eq "VDD"} {paint_box nwell [expr {$left - 0.4}] [expr {$y - 0.65}] [expr {$right + 0.4}] [expr {$y + 0.65}]}
        }
        set straps($net) $spans
    }
}

# an M4 column for each net with more than one track or a strap, at the mean of its spans; a net in
# fixed_columns gets its column at the given x even with one track, and no column comes near those
proc route_columns {} {
    global tracks straps column_pitch track_width fixed_columns
    if {![info exists fixed_columns]} {set fixed_columns [dict create]}
    set wanted {}
    foreach net [array names tracks] {
        if {[dict exists $fixed_columns $net]} continue
        set spans $tracks($net)
        if {[info exists straps($net)]} {set spans [concat $spans $straps($net)]}
        if {[llength $spans] < 2} continue
        set sum 0.0
        foreach span $spans {set sum [expr {$sum + ([lindex $span 1] + [lindex $span 2]) / 2.0}]}
        lappend wanted [list $net [expr {$sum / [llength $spans]}]]
    }
    set placed [dict values $fixed_columns]
    set columns $fixed_columns
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set x [snap5 $x]
        foreach other $placed {
            if {abs($x - $other) < $column_pitch} {set x [snap5 [expr {$other + $column_pitch}]]}
        }
        lappend placed $x
        dict set columns $net $x
    }
    foreach net [array names tracks] {
        set column [expr {[dict exists $columns $net] ? [dict get $columns $net] : ""}]
        set ys {}
        foreach span $tracks($net) {
            lassign $span y x1 x2
            if {$column ne ""} {
                set x1 [expr {min($x1, $column)}]
                set x2 [expr {max($x2, $column)}]
                paint_square via3 $column $y $track_width
            }
            paint_box metal3 [expr {$x1 - $track_width / 2}] [expr {$y - $track_width / 2}] [expr {$x2 + $track_width / 2}] [expr {$y + $track_width / 2}]
            lappend ys $y
        }
        if {$column eq ""} continue
        if {[info exists straps($net)]} {
            foreach strap $straps($net) {
                set y [lindex $strap 0]
                lappend ys $y
                foreach layer {via1 via2 via3} {paint_square $layer $column $y 0.4}
            }
        }
        paint_box metal4 [expr {$column - $track_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - $track_width / 2}] \
            [expr {$column + $track_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + $track_width / 2}]
    }
    return $columns
}

# port labels on the net's column, else on its first track
proc label_ports {ports columns} {
    global tracks
    set number 1
    foreach net $ports {
        if {![info exists tracks($net)]} {error "port $net has no wire"}
        lassign [lindex $tracks($net) 0] y x1 x2
        if {[dict exists $columns $net]} {
            set x [dict get $columns $net]
            set layer metal4
        } else {
            set x $x1
            set layer metal3
        }
        box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net c $layer
        port make $number
        incr number
    }
}

# capacitor array: each group is {top bottom x y columns}, a block of unit columns from its lower left
# unit centre (x, y), columns listing the units of each column from the bottom, with one Metal5 sheet
# (bottom net) and one TopMetal1 sheet (top net) over the whole block; each joint {x y} is the TopVia1
# from a top plate sheet down to the Metal5 of the net's next capacitor
proc place_array {groups joints} {
    global unit_side unit_pitch
    set def [generated_def cap_cmim w $unit_side l $unit_side]
    set half [expr {$unit_side / 2.0}]
    set extents {}
    set number 0
    foreach group $groups {
        lassign $group top bottom x0 y0 columns
        set height [tcl::mathfunc::max {*}$columns]
        for {set column 0} {$column < [llength $columns]} {incr column} {
            set x [expr {$x0 + $column * $unit_pitch}]
            for {set row 0} {$row < [lindex $columns $column]} {incr row} {
                place $def unit_${number}_${column}_$row $x [expr {$y0 + $row * $unit_pitch}]
            }
        }
        set x1 [expr {$x0 - $half}]
        set y1 [expr {$y0 - $half}]
        set x2 [expr {$x0 + ([llength $columns] - 1) * $unit_pitch + $half}]
        set y2 [expr {$y0 + ($height - 1) * $unit_pitch + $half}]
        paint_box metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
        paint_box metal6 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
        lappend extents [list $x1 $y1 $x2 $y2]
        incr number
    }

    # the TopVia1 sits on Metal5 outside every capacitor, so MIM.d does not apply
    set number 0
    foreach joint $joints {
        lassign $joint x y
        paint_square via5 $x $y 0.62
        incr number
    }
    return $extents
}
