# Verilator library came out as ".so"

ngspice's vlnggen script names the shared library after the first argument ending in ".v". With SystemVerilog sources only, the name is empty and the library is written as a hidden file ".so". The script also takes options meant for Verilator as its own, so --top-module cannot be passed.

Fix: mk/dwa.mk copies the sources into build/dwa, runs vlnggen there with the wrapper first (Verilator finds the top as the one module that nothing instantiates) and renames .so to dwa_cosim.so. A missing library makes the rename fail, so a Verilator error stops the build.
