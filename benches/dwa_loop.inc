* DWA logic in the loop: D0..D7, P1 and RSTN in, SEL0..SEL7 out
* the logic runs in d_cosim (Verilator build of rtl/dwa.sv), bridged with 10 ps and 50 ps edges

adwain [rstn p1 d0 d1 d2 d3 d4 d5 d6 d7] [dwa_rstn dwa_clk dwa_d0 dwa_d1 dwa_d2 dwa_d3 dwa_d4 dwa_d5 dwa_d6 dwa_d7] dwa_sense
.model dwa_sense adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)

* d_cosim maps the first node of a vector to its top bit
adwa [dwa_d7 dwa_d6 dwa_d5 dwa_d4 dwa_d3 dwa_d2 dwa_d1 dwa_d0 dwa_clk dwa_rstn]
+ [dwa_s7 dwa_s6 dwa_s5 dwa_s4 dwa_s3 dwa_s2 dwa_s1 dwa_s0] dwa_logic
.model dwa_logic d_cosim simulation="$ROOT/build/dwa/dwa_cosim.so"

* the output stage is a transistor inverter per line, as a standard cell's would be,
* so the bridge drives its input with inverted levels
adwaout [dwa_s0 dwa_s1 dwa_s2 dwa_s3 dwa_s4 dwa_s5 dwa_s6 dwa_s7]
+ [dwa_b0 dwa_b1 dwa_b2 dwa_b3 dwa_b4 dwa_b5 dwa_b6 dwa_b7] dwa_drive
.model dwa_drive dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)

.subckt dwa_buffer in out vdd
* 1u/2u: about the drive of a small standard-cell output into one unit's SEL load
xmn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* route from the logic to the unit
xcw out 0 cparasitic C=10f
.ends dwa_buffer

xdwab0 dwa_b0 sel0 vdd dwa_buffer
xdwab1 dwa_b1 sel1 vdd dwa_buffer
xdwab2 dwa_b2 sel2 vdd dwa_buffer
xdwab3 dwa_b3 sel3 vdd dwa_buffer
xdwab4 dwa_b4 sel4 vdd dwa_buffer
xdwab5 dwa_b5 sel5 vdd dwa_buffer
xdwab6 dwa_b6 sel6 vdd dwa_buffer
xdwab7 dwa_b7 sel7 vdd dwa_buffer

* logic input pins and routing on the comparator outputs
xcwd0 d0 0 cparasitic C=5f
xcwd1 d1 0 cparasitic C=5f
xcwd2 d2 0 cparasitic C=5f
xcwd3 d3 0 cparasitic C=5f
xcwd4 d4 0 cparasitic C=5f
xcwd5 d5 0 cparasitic C=5f
xcwd6 d6 0 cparasitic C=5f
xcwd7 d7 0 cparasitic C=5f
