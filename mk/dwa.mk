DWA_SOURCES := rtl/dwa_cosim.sv rtl/dwa.sv

.PHONY: dwa
dwa: build/dwa/dwa_cosim.so

# vlnggen names its library after a .v source, so the SystemVerilog build comes out as .so and is renamed
build/dwa/dwa_cosim.so: $(DWA_SOURCES)
	rm -rf build/dwa && mkdir -p build/dwa
	cp $(DWA_SOURCES) build/dwa/
	cd build/dwa && ngspice vlnggen $(notdir $(DWA_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/dwa/.so $@

# gate netlist for STA, mapped on the typical library
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
dwa: build/dwa/dwa_net.v

build/dwa/dwa_net.v: rtl/dwa.sv
	@mkdir -p $(@D)
	yosys -q -l build/dwa/synth.log -p "read_slang rtl/dwa.sv; synth -top dwa -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  abc -liberty $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib; opt_clean; \
	  write_verilog -noattr $@"
