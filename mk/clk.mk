# clkgen schematic is generated; edit xschem/clkgen.py, not the .sch
xschem/clkgen.sch: xschem/clkgen.py
	python3 $< > $@
