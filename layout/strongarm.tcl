# strongarm: preamplifier and latch pairs split for a common centroid with dummies, the two halves
# mirrored; the load resistors are interleaved segment by segment under the transistors
# the XP-XM equaliser sits on the axis, where it is its own mirror image and its XP and XM ends
# join the tracks that the latch already has in the row's channel
set strongarm_pmos {
    {mckp MCKP 1} {dp0 DUMMY {1 0.13}} {mqpa MQPA 1} {mqpb MQPB 1} {msp MSP 1} {dp1 DUMMY {1 0.13}}
    {mxp_a MXP 0.5} {mxm_a MXM 0.5} {dp2 DUMMY {2 0.5}} {minp_a MINP 0.5} {minn_a MINN 0.5}
    {mtail_a MTAIL 0.5} {dp3 DUMMY {4 0.5}} {mpinp_a MPINP 0.5} {mpinn_a MPINN 0.5} {mpt_a MPT 0.5}
    {meq MEQ 1} {mpt_b MPT 0.5} {mpinn_b MPINN 0.5} {mpinp_b MPINP 0.5} {dp4 DUMMY {4 0.5}} {mtail_b MTAIL 0.5}
    {minn_b MINN 0.5} {minp_b MINP 0.5} {dp5 DUMMY {2 0.5}} {mxm_b MXM 0.5} {mxp_b MXP 0.5}
    {dp6 DUMMY {1 0.13}} {mrbp MRBP 1} {mqbpb MQBPB 1} {mqbpa MQBPA 1} {dp7 DUMMY {1 0.13}} {mop MOP 1}
}
set strongarm_nmos {
    {mckn MCKN 1} {dn0 DUMMY {0.5 0.13}} {mqna MQNA 1} {mqnb MQNB 1} {msn MSN 1} {mrp MRP 1}
    {dn1 DUMMY {0.5 0.25}} {mnp_a MNP 0.5} {mnm_a MNM 0.5} {mnm_b MNM 0.5} {mnp_b MNP 0.5} {dn2 DUMMY {0.5 0.25}}
    {mrm MRM 1} {mrbn MRBN 1} {mqbnb MQBNB 1} {mqbna MQBNA 1} {dn3 DUMMY {0.5 0.13}} {mon MON 1}
}
set strongarm_resistors [list DUMMY]
for {set k 0} {$k < 5} {incr k} {lappend strongarm_resistors RPM RPP RPP RPM}
lappend strongarm_resistors DUMMY
# mirrored nets get mirrored neighbours in every channel: Q SB AP XP OP | OM XM AM RB QB
set strongarm_order {VDD VSS PTAIL TAIL Q SB AP XP OP OM XM AM RB QB QS QBS D LATCHB INP INN VBP LATCH}
draw_cell strongarm {VDD VSS INP INN LATCH D VBP} \
    [list [list rppd $strongarm_resistors 10] [list nmos $strongarm_nmos ptap] [list pmos $strongarm_pmos ntap]] $strongarm_order
