MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := strongarm qladder

.PHONY: layout layout-png
all: layout
layout: build/layout/strongarm.gds

# the drawn cells' netlists for the layout script, with any estimated wire load left out
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	grep -v -i ' cparasitic ' $< > $@

# one magic run draws every cell of the core from the netlists
build/layout/strongarm.gds: layout/quantizer_core.tcl $(wildcard layout/*.tcl) $(LAYOUT_CELLS:%=build/lvs/%.spice)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@! grep -i "error\|problems occurred" build/layout.log || { echo "magic reported problems, see build/layout.log"; exit 1; }
	$(PYTHON_EXE) tools/gds_extblock.py $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/quantizer_core.gds

# layout picture for the documentation, kept in doc/
layout-png: build/layout/strongarm.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/quantizer_core.gds quantizer_core doc/quantizer_core_layout.png 1200
