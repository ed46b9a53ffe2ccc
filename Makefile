CONFIG ?= signoff/ldo.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: sim window test signoff lock clean

# regulation bench at one corner, figures printed
sim:
	signoff sim $(CONFIG) regulation --corner $(CORNER) --samples 0 --at vdd=1.2

# pass-device window at the five corners and the chosen A
window:
	$(PYTHON) scripts/window.py --config $(CONFIG)

# own tests: measurement scripts and planted-fault patches
test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
