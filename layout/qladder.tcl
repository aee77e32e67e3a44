# qladder: test and input switches mirrored, P side on the left; node reset switches in their own
# row under the array, each under its node's columns, with P2D kept two channels from the nodes
set ladder [read_netlist [file join $root build lvs qladder.spice] qladder]
set units [read_units [file join $root xschem schematics.py]]
set columns [ladder_columns $ladder $units $unit_rows]

array unset terminals
place_array $columns 0 1
set node_x [dict create]
foreach terminal $terminals(array) {
    lassign $terminal net x
    if {[regexp {^T[PN][PN][0-3]$} $net]} {dict lappend node_x $net $x}
}
array unset terminals

set reset_slots {}
foreach node [lsort [dict keys $node_x]] {
    set xs [dict get $node_x $node]
    set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    lappend reset_slots [list mr$node MR$node 1 $mean]
}
set reset_slots [lsort -real -index 3 $reset_slots]

set ladder_pmos {
    {mqpp MQPP 1} {mipp MIPP 1} {mspp MSPP 1} {mvpp MVPP 1} {mkprtp MKPRTP 1} {mhrtp MHRTP 1} {mtestp MTESTP 1}
    {mhrtn MHRTN 1} {mkprtn MKPRTN 1} {mvnp MVNP 1} {msnp MSNP 1} {minp MINP 1} {mqnp MQNP 1}
}
set ladder_nmos {
    {mqpn MQPN 1} {mipn MIPN 1} {mspn MSPN 1} {mvpn MVPN 1} {mknrtp MKNRTP 1} {mlkrtp MLKRTP 1} {mldrtp MLDRTP 1}
    {mlrtp MLRTP 1} {mtestn MTESTN 1} {mlrtn MLRTN 1}
    {mldrtn MLDRTN 1} {mlkrtn MLKRTN 1} {mknrtn MKNRTN 1} {mvnn MVNN 1} {msnn MSNN 1} {minn MINN 1} {mqnn MQNN 1}
}
set ladder_order {VDD VSS VREFN TPP0 TPN0 TPP1 TPN1 TPP2 TPN2 TPP3 TPN3 TNP0 TNN0 TNP1 TNN1 TNP2 TNN2 TNP3 TNN3}
# node tracks in compared pairs, which may couple freely, with a VREFN shield between pairs
set array_order {
    VREFN SHIELD:VREFN TPP0 TPN0 SHIELD:VREFN TPP1 TPN1 SHIELD:VREFN TPP2 TPN2 SHIELD:VREFN TPP3 TPN3
    SHIELD:VREFN TNP0 TNN0 SHIELD:VREFN TNP1 TNN1 SHIELD:VREFN TNP2 TNN2 SHIELD:VREFN TNP3 TNN3 SHIELD:VREFN
    BP BN VCM RTP RTN VREFP
}
set ladder_ports {VDD VSS QP QN INP INN VREFP VREFN VCM P1 P1B P2D P2DB TEST
    TPP0 TPN0 TPP1 TPN1 TPP2 TPN2 TPP3 TPN3 TNP0 TNN0 TNP1 TNN1 TNP2 TNN2 TNP3 TNN3}
draw_cell qladder $ladder_ports [list [list nmos $ladder_nmos ptap] [list pmos $ladder_pmos ntap] [list nmos $reset_slots ptap]] \
    $ladder_order [list $columns $array_order]
