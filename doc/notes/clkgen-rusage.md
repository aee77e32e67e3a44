# ngspice rusage totcputime prints nothing

`rusage totcputime` in the control block printed no line in batch runs. The deck uses `rusage time`, which prints "Total analysis time".
