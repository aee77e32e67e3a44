PEX_CELLS := strongarm qladder

.PHONY: pex
all: pex
pex: $(PEX_CELLS:%=build/pex/%.spice)

# Magic's flat netlist (capacitance only) is taken from signoff extract rather than a magic run of our own:
# it carries the kit's fixes, the schematic's port order and net names, and the capacitance that signoff
# holds the merged netlist to. Both extracted keys are blanked because signoff extract refuses a cell
# whose merged netlist is not built yet.
$(PEX_CELLS:%=build/pex/magic/%.spice): build/pex/magic/%.spice: build/layout/strongarm.gds build/lvs/%.spice signoff/quantizer_core.toml
	@mkdir -p $(@D)
	signoff extract -j 1 -D strongarm_extracted= -D qladder_extracted= --out build/pex/$*-extract --to $(@D) \
	  signoff/quantizer_core.toml $* > build/pex/$*-extract.log 2>&1 || { cat build/pex/$*-extract.log; exit 1; }
	@test -s $@ || { echo "$@: signoff extract wrote no netlist"; exit 1; }

# fingers merged, shorted dummies dropped, rppd segments joined, every wiring capacitor kept
$(PEX_CELLS:%=build/pex/%.spice): build/pex/%.spice: build/pex/magic/%.spice python/texladq/pexmerge.py
	PYTHONPATH=python python3 -m texladq.pexmerge $< $@ $*
