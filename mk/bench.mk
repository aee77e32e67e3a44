# INT2's sampling network as INT1's load in ota1_psrr
all: build/spice/int2_load.spice
build/spice/int2_load.spice: spice/int2.spice tools/int2_load.py
	@mkdir -p $(@D)
	python3 tools/int2_load.py $< $@
