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

# core floorplan: the eight comparators in a row under the ladder, D0 to D7 from the left, each centred
# under its pin pair with its top edge comparator_clearance below the ladder's bottom edge; the wiring
# from the pins to the comparator inputs is not drawn yet
set comparator_clearance 1.0
load quantizer_core -force
select top cell
erase *
box 0 0 0 0
getcell strongarm child ll parent 0 0
lassign [box values] left bottom right top
set comparator_width [expr {$right - $left}]
set comparator_height [expr {$top - $bottom}]
delete
box 0 0 0 0
getcell qladder child 0 0 parent 0 0
identify ladder

# a comparator wider than the pitch would overlap its neighbours, so the odd ones then drop a row
set stagger [expr {$comparator_width + 2.0 > $comparator_pitch}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {[lindex $comparator_axes $k] - $comparator_width / 2.0}]
    set y [expr {-$comparator_clearance - $comparator_height * (1 + ($stagger && $k % 2))}]
    if {$stagger && $k % 2} {set y [expr {$y - $comparator_clearance}]}
    box 0 0 0 0
    getcell strongarm child ll parent [um $x] [um $y]
    identify comparator$k
}
select top cell
gds write quantizer_core.gds

quit -noprompt
