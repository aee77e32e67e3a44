AMP_CELLS := bias ota1 ota2

# the amplifier schematics are written by their generator
$(AMP_CELLS:%=xschem/%.sch) &: xschem/generate.py
	python3 xschem/generate.py
# dac_unit schematic is written from its device list
xschem/dac_unit.sch: xschem/dac_unit.cell tools/schgen.py
	python3 tools/schgen.py $< $@
