CONFIG ?= signoff/ldo.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: sim window test signoff lock clean layout layout-png

# regulation bench at one corner, figures printed
sim:
	signoff sim $(CONFIG) regulation --corner $(CORNER) --samples 0 --at vdd=1.2

# pass-device window at the five corners and the chosen A
window:
	$(PYTHON) scripts/window.py --config $(CONFIG)

# drawn core: offset pump and pass device, from the kit's generators
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ldo_core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	test -s build/layout/ldo_core.gds

# picture of the drawn core for the datasheet
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/ldo_core.gds doc/ldo_core.png

# own tests: measurement scripts and planted-fault patches
test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
