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

# CURVES (datasheet plots)
# Runs the benches behind the datasheet's curves at typical, 5 mA (benches/curves.toml, run
# folders build/signoff/curves.sim.BENCH, each emptied by its next run) and draws
# doc/img/{load_transient,line_transient,psrr,startup,ripple,loop_gain}.png with
# scripts/curves.py from whatever runs of those benches are there. The 10 kHz supply-rejection
# run takes about an hour of one core: `make curves CURVES_10K=1` adds it.
CURVES_CONFIG = benches/curves.toml
CURVES_RUN = signoff sim $(CURVES_CONFIG)

.PHONY: curves
curves: $(GDS)
	$(CURVES_RUN) regulation --corner typical --samples 0 --at vdd=1.8
	$(CURVES_RUN) startup --corner typical --samples 0 --at vdd=1.2 --at iload=5m
	$(CURVES_RUN) pm --corner typical --samples 0 --at vdd=1.2
	$(CURVES_RUN) line --corner typical --samples 0 --at vdd=1.2 --at iload=5m
	$(CURVES_RUN) psrr --corner typical --samples 0 --at vdd=1.2,1.8 --at iload=5m
	$(if $(CURVES_10K),$(CURVES_RUN) psrr_10k --corner typical --samples 0 --at vdd=1.2 --at iload=5m)
	$(PYTHON) scripts/curves.py plots

# RECORDS (make targets, not CI)
# The steady bench over every locked corner, VIN, 0 and 70 C and load; the lowest VIN with and
# without the pump; the 200-sample mismatch population. scripts/records.py writes the CSV and a
# summary under doc/records/ and the plots under doc/img/; runs go to build/records/.
RECORDS_JOBS = 4
.PHONY: sweep baseline mc

sweep: $(GDS)
	$(PYTHON) scripts/records.py sweep -j $(RECORDS_JOBS)

baseline: $(GDS)
	$(PYTHON) scripts/records.py baseline -j $(RECORDS_JOBS)

mc: $(GDS)
	$(PYTHON) scripts/records.py mc --samples 200 -j $(RECORDS_JOBS)
