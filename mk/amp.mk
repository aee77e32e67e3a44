AMP_CELLS := bias ota1 ota2

# the amplifier schematics are written by their generator
$(AMP_CELLS:%=xschem/%.sch) &: xschem/generate.py
	python3 xschem/generate.py
