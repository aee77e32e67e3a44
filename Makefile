LEAVES := bias ota1 ota2 dac_unit qladder strongarm clkgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists test signoff clean
all: netlists dwa

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder, and the kit's xschemrc reads PDK
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

-include mk/*.mk

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/texladq.toml
	signoff run signoff/quantizer_core.toml

clean:
	rm -rf build
