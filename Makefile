CONFIG ?= signoff/ldo.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: sim window test signoff lock clean layout layout-png crossings $(CROSS_BENCHES:%=cross-%)

# the configurations simulate the drawn core, so every target that runs one builds it first
GDS = build/layout/ldo_core.gds

# regulation bench at one corner, figures printed
sim: $(GDS)
	signoff sim $(CONFIG) regulation --corner $(CORNER) --samples 0 --at vdd=1.2

# pass-device window at the five corners and the chosen A
window: $(GDS)
	$(PYTHON) scripts/window.py --config $(CONFIG)

# drawn core: offset pump and pass device, from the kit's generators
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -f $(GDS)
	$(MAKE) --no-print-directory $(GDS)

$(GDS): layout/ldo_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ldo_core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	test -s $(GDS)

# picture of the drawn core for the datasheet
layout-png: $(GDS)
	$(PYTHON_EXE) layout/png.py $(GDS) doc/ldo_core.png

# own tests: measurement scripts and planted-fault patches
test:
	$(PYTHON) -m pytest -q tests

# CROSSINGS OUTSIDE THE LOCKED CORNERS
# Runs of one bench share signoff's run folder, so each bench walks its corners in turn;
# `make -j3 crossings` runs three benches at once. Figures go to build/crossings/BENCH.log.
CROSS_CONFIG = benches/crossings.toml
CROSS_CORNERS = ss_cold ff_hot ss_rc_low ff_rc_high fs_hot sf_cold
CROSS_BENCHES = ota_gain ota_startup ref_startup pump phase_gen phase_gen_illegal window steady

crossings: $(CROSS_BENCHES:%=cross-%)

$(CROSS_BENCHES:%=cross-%): cross-%: $(GDS)
	mkdir -p build/crossings
	rm -f build/crossings/$*.log
	for corner in $(CROSS_CORNERS); do \
	  if [ $* = steady ]; then \
	    for load in 0.5m 5m; do \
	      echo "== $* $$corner iload=$$load" >> build/crossings/$*.log; \
	      signoff sim $(CROSS_CONFIG) $* --corner $$corner --samples 0 --at iload=$$load >> build/crossings/$*.log 2>&1 || echo "== run failed" >> build/crossings/$*.log; \
	    done; \
	  else \
	    echo "== $* $$corner" >> build/crossings/$*.log; \
	    signoff sim $(CROSS_CONFIG) $* --corner $$corner --samples 0 >> build/crossings/$*.log 2>&1 || echo "== run failed" >> build/crossings/$*.log; \
	  fi; \
	done

signoff: $(GDS)
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
