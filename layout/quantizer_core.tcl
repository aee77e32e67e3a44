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

# core floorplan: the ladder with the eight comparators in a row under its switch rows, D0 to D7
# from the left; the wiring between the cells is not drawn yet
load quantizer_core -force
select top cell
erase *
box 0 0 0 0
getcell qladder child ll parent 0 0
identify ladder
set x 0.0
for {set k 0} {$k < 8} {incr k} {
    box 0 0 0 0
    getcell strongarm child ul parent [um $x] -10um
    identify comparator$k
    lassign [box values] left bottom right top
    set x [expr {$x + $right - $left + 4.0}]
}
select top cell
gds write quantizer_core.gds

quit -noprompt
