# xschem printed Tcl_AppInit errors while netlisting

`make -j4 netlists` printed "Tcl_AppInit() error: can not execute .../xschemrc" for five of the seven leaves, each pointing at a missing file under the sky130A kit, although the netlists were written. The kit's xschemrc builds its paths from the environment variable PDK, which on this machine names sky130A.

Fix: the Makefile's netlist rule runs xschem with PDK=ihp-sg13g2, and the same build then ran without the error.
