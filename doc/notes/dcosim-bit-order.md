# DWA selected the wrong units in d_cosim

The first loop smoke run of the DWA (code 3 held, P1 clocking) selected units 0, 2, 3 and 4 and the pointer never moved. d_cosim maps the first node of an instance's input or output vector to the top bit of the Verilog port, so the list [rstn p1 d0 .. d7] put D7 on the reset bit and RSTN inside the code.

Fix: benches/dwa_loop.inc lists both vectors top bit first ([d7 .. d0 p1 rstn] and [s7 .. s0]). The same run then selected units 0 to 2, 3 to 5, 6, 7 and 0, and 1 to 3 over four cycles, which is the rotation of a code of three.
