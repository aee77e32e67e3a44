AMP_CELLS := bias ota1 ota2

# the amplifier schematics are written by their generator
$(AMP_CELLS:%=xschem/%.sch) &: xschem/generate.py
	python3 xschem/generate.py
# dac_unit schematic is written from its device list
xschem/dac_unit.sch: xschem/dac_unit.cell tools/schgen.py
	python3 tools/schgen.py $< $@

# each amplifier, integrator and clock bench once at the crossings of the supply and temperature
# ranges and with the passives against the transistors; CI does not run these
CROSSING_BENCHES := clock_phases comparator_delay int1_settle int2_loop
CROSSINGS := ss_cold:temp=85 ff_hot:vdd=1.08 ss_cold:vdd=1.32 ff_hot:temp=-40 ss_bcs ff_wcs
.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for case in $(CROSSINGS); do \
	  corner=$${case%%:*}; at=$$(case $$case in *:*) echo "--at $${case#*:}";; esac); \
	  echo "$$bench $$corner $$at"; \
	  signoff sim crossings/texladq_crossings.toml $$bench --corner $$corner $$at --out build/crossings/run \
	    >> build/crossings/$$bench.txt 2>&1 || echo "$$bench $$corner $$at failed" >> build/crossings/$$bench.txt; \
	done; done
