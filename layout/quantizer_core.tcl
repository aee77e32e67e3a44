# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/quantizer_core.tcl
# writes build/layout/{strongarm,qladder,quantizer_core}.gds from the xschem netlists in build/lvs

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.gds] {file delete $stale}

snap internal
units microns
drc off

foreach part {lib strongarm qladder} {source [file join $root layout $part.tcl]}

# core: the eight comparators in a row under the ladder, D0 to D7 from the left, each on the axis of its
# node pair's channel and comparator_clearance below the ladder; a Metal4 stub and a via3 join each
# route's end to the comparator's input column
set comparator_clearance 1.0
load quantizer_core -force
select top cell
erase *
box 0 0 0 0
getcell qladder child 0 0 parent 0 0
identify ladder
set comparator_y [expr {-$comparator_clearance - [dict get $comparator_inputs top]}]
for {set k 0} {$k < 8} {incr k} {
    set axis [lindex $comparator_axes $k]
    box 0 0 0 0
    getcell strongarm child 0 0 parent [um [expr {$axis - [dict get $comparator_inputs axis]}]] [um $comparator_y]
    identify comparator$k
    foreach net {INP INN} {
        set x [expr {$axis + [dict get $comparator_inputs $net] - [dict get $comparator_inputs axis]}]
        paint_box metal4 [expr {$x - 0.15}] [expr {-$comparator_clearance - 0.3}] [expr {$x + 0.15}] 0.45
        paint_square via3 $x 0.25 0.3
    }
}
select top cell
gds write quantizer_core.gds

quit -noprompt
