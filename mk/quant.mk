# the ladder and comparator schematics are generated; edit xschem/schematics.py, then run this
.PHONY: quant-schematics
quant-schematics:
	python3 xschem/schematics.py qladder strongarm
