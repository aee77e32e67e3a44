# the ladder and comparator schematics are generated; edit xschem/schematics.py, then run this
.PHONY: quant-schematics
quant-schematics:
	python3 xschem/schematics.py qladder strongarm

# the built grid against the drawn ladder's extracted wiring, and the best grid for that wiring
.PHONY: ladder-grid
ladder-grid: layout
	signoff extract signoff/quantizer_core.toml qladder
	PYTHONPATH=python python3 -m texladq.ladder build/extracted/qladder.spice
