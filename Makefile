CORNER ?= tt
VIN ?= 0.8
CONFIG := signoff/sprig.toml

.PHONY: sim test signoff cpu

sim:
	signoff sim $(CONFIG) startup --corner $(CORNER) --at vin=$(VIN)

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

cpu:
	python3 -m sprig.cputime build/signoff/sprig/spec
