# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/quantizer_core.tcl
# writes build/layout/{strongarm,qladder,quantizer_core}.gds from the xschem netlists in build/xschem

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.gds] {file delete $stale}

snap internal
units microns
drc off

# geometry in um
set track_pitch 0.6
set track_width 0.3
set stub_width 0.2
set column_pitch 0.7
set device_gap 0.7
set channel_margin 0.5

proc um {value} {return "[format %.3f $value]um"}

proc box_um {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc snap5 {value} {return [expr {round($value / 0.005) * 0.005}]}

# transistors and capacitors of a netlist subcircuit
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
            } elseif {$model eq "" && [regexp {^(sg13_lv_[np]mos|cap_cmim|cparasitic)$} $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        if {$model eq "cparasitic"} {error "$cell: $name is an estimated wire load, which a drawn cell must not carry"}
        dict set devices $name [dict create model $model nets $nets values $values]
    }
    return $devices
}

proc spice_um {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {return $number}
    if {[regexp {^([0-9.eE+-]+)$} $value -> number]} {return [expr {$number * 1e6}]}
    error "cannot read length $value"
}

# one generated device definition per size, placed by its own origin
array set generated {}
proc device_def {model w l nf gate_side} {
    global generated
    set key "$model/$w/$l/$nf/$gate_side"
    if {[info exists generated($key)]} {return $generated($key)}
    set top [expr {$gate_side eq "top"}]
    box 0 0 0 0
    magic::gencell sg13g2::$model scratch w $w l $l nf $nf topc $top botc [expr {!$top}] viagate 0
    set def [instance list celldef scratch]
    select cell scratch
    delete
    set generated($key) $def
    return $def
}

# channel bookkeeping: terminals(channel) holds {net x y} of every stub end
proc add_terminal {channel net x y} {
    global terminals
    lappend terminals($channel) [list $net $x $y]
}

# row of transistors: slots are {instance device fraction}; dummies are {instance DUMMY w l}
proc place_row {cell devices slots x0 y0 kind row {dry 0}} {
    global device_gap
    set gate_side [expr {$kind eq "pmos" ? "top" : "bottom"}]
    set sign [expr {$kind eq "pmos" ? 1 : -1}]
    set model sg13_lv_$kind
    set rail [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    set x $x0
    set extent [list 1e9 -1e9 1e9 -1e9]
    set first 1
    foreach slot $slots {
        lassign $slot instance device fraction
        if {$device eq "DUMMY"} {
            lassign $fraction w l
            set nf 1
            set drain $rail; set gate $rail; set source $rail
        } else {
            set info [dict get $devices $device]
            set values [dict get $info values]
            lassign [dict get $info nets] drain gate source
            set ng [expr {[dict exists $values ng] ? [dict get $values ng] : 1}]
            set total [expr {[spice_um [dict get $values w]] * $fraction}]
            set l [spice_um [dict get $values l]]
            set nf [expr {max(1, int(round($ng * $fraction)))}]
            set w [snap5 [expr {$total / $nf}]]
        }
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        if {!$first} {set x [expr {$x + $half}]}
        set x [snap5 $x]
        if {!$dry} {
            set def [device_def $model $w $l $nf $gate_side]
            box 0 0 0 0
            getcell $def child 0 0 parent [um $x] [um $y0]
            identify $instance
        }

        # diffusion centre sits 0.095 um off the origin, away from the gate contacts
        set centre [expr {$y0 - $sign * 0.095}]
        set gate_y [expr {$centre + $sign * ($w / 2.0 + 0.22)}]
        set via_y [expr {$gate_y + $sign * 0.45}]
        set end_y [expr {$centre - $sign * ($w / 2.0 + 0.15)}]
        for {set k 0} {$k <= $nf} {incr k} {
            set column [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            if {!$dry} {paint_box metal1 [expr {$column - 0.1}] $centre [expr {$column + 0.1}] $end_y}
            add_terminal "$row.sd" $net $column $centre
        }

        # the generator's gate via sits too close to the drain via on narrow devices, so the gate
        # contact is led out in metal1 and its via1 is drawn 0.45 um further out
        for {set k 0} {$k < $nf} {incr k} {
            set column [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            if {!$dry} {
                paint_box metal1 [expr {$column - 0.1}] $gate_y [expr {$column + 0.1}] [expr {$via_y + $sign * 0.15}]
                paint_box via1 [expr {$column - 0.15}] [expr {$via_y - 0.15}] [expr {$column + 0.15}] [expr {$via_y + 0.15}]
            }
            add_terminal "$row.gate" $gate $column $via_y
        }
        set top [expr {max($centre + $w / 2.0 + 0.15, $via_y + 0.15)}]
        set bottom [expr {min($centre - $w / 2.0 - 0.15, $via_y - 0.15)}]
        lset extent 0 [expr {min([lindex $extent 0], $x - $half)}]
        lset extent 1 [expr {max([lindex $extent 1], $x + $half)}]
        lset extent 2 [expr {min([lindex $extent 2], $bottom)}]
        lset extent 3 [expr {max([lindex $extent 3], $top)}]
        set x [expr {$x + $half + $device_gap}]
        set first 0
    }
    return $extent
}

# one M3 track per net in a channel, stubs in M2 from each terminal with a via2 on the track
proc route_channel {channel nets_order y_start direction} {
    global terminals track_pitch track_width stub_width tracks
    set nets {}
    foreach terminal $terminals($channel) {
        set net [lindex $terminal 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set ordered {}
    foreach net $nets_order {if {[lsearch -exact $nets $net] >= 0} {lappend ordered $net}}
    foreach net [lsort $nets] {if {[lsearch -exact $ordered $net] < 0} {lappend ordered $net}}
    set index 0
    foreach net $ordered {
        set y [snap5 [expr {$y_start + $direction * ($index * $track_pitch + $track_width / 2.0)}]]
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
        incr index
    }
    return [expr {$y_start + $direction * max(1, [llength $ordered]) * $track_pitch}]
}

# tap strip in M1, joined to its rail's column by a via stack
proc tap_strip {kind net x1 y1 x2 y2} {
    global straps
    if {$kind eq "ntap"} {
        paint_box nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        paint_box ntap $x1 $y1 $x2 $y2
        paint_box ntapc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    } else {
        paint_box ptap $x1 $y1 $x2 $y2
        paint_box ptapc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    lappend straps($net) [list [expr {($y1 + $y2) / 2.0}] $x1 $x2]
}

# vertical M4 column for each net with more than one track or a strap, at the mean of its terminals
proc route_columns {symmetric_pairs} {
    global tracks straps column_pitch track_width
    set wanted {}
    foreach net [array names tracks] {
        set spans $tracks($net)
        if {[info exists straps($net)]} {set spans [concat $spans $straps($net)]}
        if {[llength $spans] < 2} continue
        set sum 0.0
        foreach span $spans {set sum [expr {$sum + ([lindex $span 1] + [lindex $span 2]) / 2.0}]}
        lappend wanted [list $net [expr {$sum / [llength $spans]}]]
    }
    set placed {}
    set columns [dict create]
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set x [snap5 $x]
        foreach other $placed {
            if {abs($x - $other) < $column_pitch} {set x [snap5 [expr {$other + $column_pitch}]]}
        }
        lappend placed $x
        dict set columns $net $x
    }
    dict for {net x} $columns {
        set spans $tracks($net)
        set ys {}
        foreach span $spans {
            lassign $span y x1 x2
            lappend ys $y
            paint_box metal3 [expr {min($x1, $x) - $track_width / 2}] [expr {$y - $track_width / 2}] [expr {max($x2, $x) + $track_width / 2}] [expr {$y + $track_width / 2}]
            paint_box via3 [expr {$x - $track_width / 2}] [expr {$y - $track_width / 2}] [expr {$x + $track_width / 2}] [expr {$y + $track_width / 2}]
        }
        if {[info exists straps($net)]} {
            foreach strap $straps($net) {
                lassign $strap y
                lappend ys $y
                foreach layer {via1 via2 via3} {
                    paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                }
            }
        }
        paint_box metal4 [expr {$x - $track_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - $track_width / 2}] \
            [expr {$x + $track_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + $track_width / 2}]
    }
    foreach net [array names tracks] {
        if {[dict exists $columns $net]} continue
        foreach span $tracks($net) {
            lassign $span y x1 x2
            paint_box metal3 [expr {$x1 - $track_width / 2}] [expr {$y - $track_width / 2}] [expr {$x2 + $track_width / 2}] [expr {$y + $track_width / 2}]
        }
    }
    return $columns
}

# port labels on the net's column, else on its first track
proc label_ports {ports columns} {
    global tracks track_width
    set number 1
    foreach net $ports {
        if {[dict exists $columns $net]} {
            set x [dict get $columns $net]
            set y [lindex $tracks($net) 0 0]
            set layer metal4
        } elseif {[info exists tracks($net)]} {
            lassign [lindex $tracks($net) 0] y x1 x2
            set x $x1
            set layer metal3
        } else {
            error "port $net has no wire"
        }
        box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net c $layer
        port make $number
        incr number
    }
}

# transistor cell: pmos row over nmos row, channels above and below each
proc transistor_cell {cell ports pmos_slots nmos_slots net_order} {
    global root terminals tracks straps channel_margin track_pitch
    array unset terminals
    array unset tracks
    array unset straps
    set devices [read_netlist [file join $root build xschem $cell.spice] $cell]
    load $cell -force
    select top cell
    erase *

    set used {}
    foreach slot [concat $pmos_slots $nmos_slots] {lappend used [lindex $slot 1]}
    dict for {name info} $devices {
        if {[lsearch -exact $used $name] < 0} {error "$cell: $name is not placed"}
    }

    set nmos [place_row $cell $devices $nmos_slots 0 0 nmos n]
    set nsd_start [expr {[lindex $nmos 3] + $channel_margin}]
    set nsd_end [route_channel n.sd $net_order $nsd_start 1]
    set ngate_end [route_channel n.gate $net_order [expr {[lindex $nmos 2] - $channel_margin}] -1]

    # pmos origin chosen so that its own channel clears the nmos channel by 1 um
    set probe [place_row $cell $devices $pmos_slots 0 0 pmos probe 1]
    set nets {}
    foreach terminal $terminals(probe.sd) {lappend nets [lindex $terminal 0]}
    set height [expr {[llength [lsort -unique $nets]] * $track_pitch + 2 * $channel_margin + 1.0}]
    array unset terminals probe.*
    set offset [expr {$nsd_end + $height - [lindex $probe 2]}]
    set pmos [place_row $cell $devices $pmos_slots 0 [snap5 $offset] pmos p]
    set psd_end [route_channel p.sd $net_order [expr {[lindex $pmos 2] - $channel_margin}] -1]
    set pgate_end [route_channel p.gate $net_order [expr {[lindex $pmos 3] + $channel_margin}] 1]

    set left [expr {min([lindex $nmos 0], [lindex $pmos 0])}]
    set right [expr {max([lindex $nmos 1], [lindex $pmos 1])}]
    paint_box nwell [expr {$left - 0.6}] [expr {[lindex $pmos 2] - 0.5}] [expr {$right + 0.6}] [expr {$pgate_end + 0.6}]
    tap_strip ntap VDD $left [expr {$pgate_end + 0.2}] $right [expr {$pgate_end + 0.7}]
    tap_strip ptap VSS $left [expr {$ngate_end - 0.7}] $right [expr {$ngate_end - 0.2}]

    set columns [route_columns {}]
    label_ports $ports $columns
    select top cell
    gds write $cell.gds
}

# strongarm: input and cross-coupled pairs split for a common centroid, the two halves mirrored
set strongarm_pmos {
    {mckp MCKP 1} {dp0 DUMMY {1 0.13}} {mqpa MQPA 1} {mqpb MQPB 1} {msp MSP 1} {dp1 DUMMY {1 0.13}}
    {mxp_a MXP 0.5} {mxm_a MXM 0.5} {dp2 DUMMY {2 0.5}} {minp_a MINP 0.5} {minn_a MINN 0.5}
    {mtail_a MTAIL 0.5} {mtail_b MTAIL 0.5}
    {minn_b MINN 0.5} {minp_b MINP 0.5} {dp3 DUMMY {2 0.5}} {mxm_b MXM 0.5} {mxp_b MXP 0.5}
    {dp4 DUMMY {1 0.13}} {mrbp MRBP 1} {mqbpb MQBPB 1} {mqbpa MQBPA 1} {dp5 DUMMY {1 0.13}} {mop MOP 1}
}
set strongarm_nmos {
    {mckn MCKN 1} {dn0 DUMMY {0.5 0.13}} {mqna MQNA 1} {mqnb MQNB 1} {msn MSN 1} {mrp MRP 1}
    {dn1 DUMMY {0.5 0.25}} {mnp_a MNP 0.5} {mnm_a MNM 0.5} {mnm_b MNM 0.5} {mnp_b MNP 0.5} {dn2 DUMMY {0.5 0.25}}
    {mrm MRM 1} {mrbn MRBN 1} {mqbnb MQBNB 1} {mqbna MQBNA 1} {dn3 DUMMY {0.5 0.13}} {mon MON 1}
}
set strongarm_order {VDD VSS TAIL XP XM OP OM LATCHB SB RB QS QBS Q QB D INP INN LATCH}

transistor_cell strongarm {VDD VSS INP INN LATCH D} $strongarm_pmos $strongarm_nmos $strongarm_order
quit -noprompt
