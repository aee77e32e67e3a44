# code to sel through the DWA gates, the path between the latch edge and P2D
read_liberty $env(DWA_LIBERTY)
read_verilog $env(DWA_NETLIST)
link_design dwa

create_clock -name p1 -period 39.0625 [get_ports clk]
set_input_delay 0 -clock p1 [get_ports {code[*]}]
set_output_delay 0 -clock p1 [get_ports {sel[*]}]

# comparator buffer edge in, one unit's gates and the route out
set_input_transition 0.1 [get_ports {code[*]}]
set_load 0.03 [get_ports {sel[*]}]
set_timing_derate -late 1.05

report_checks -path_delay max -from [get_ports {code[*]}] -to [get_ports {sel[*]}] -format full -digits 4
