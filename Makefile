CORNER ?= tt
VIN ?= 0.8
SEED ?= 4
CORNERS := tt ss_cold ff_hot
comma := ,
space := $(subst ,, )
CONFIG := signoff/sprig.toml
PACKAGES := numpy scipy pytest matplotlib
GDS := build/layout/sprig_core.gds

.PHONY: sim test signoff cpu trim error-budget stress-092 startup-range trim-long step-long model-check ready flow datasheet

sim: $(GDS)
	signoff sim $(CONFIG) startup --corner $(CORNER) --at vin=$(VIN)

test:
	python3 -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	python3 -m pytest -q tests

# the 7 V, 27 C trim of one mismatch sample, checked at 5, 7 and 9 V
trim: $(GDS)
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 1 --seed $(SEED)

error-budget: $(GDS)
	python3 -m sprig.budget

# the loop model beside the transistors at one corner: block runs, the model and the four program steps
model-check: $(GDS)
	signoff sim $(CONFIG) step --corner $(CORNER) --out build/model-check
	python3 -m sprig.step --table build/model-check/spec/step/$(CORNER)

# READY's testbench and reset test, and its OpenROAD flow
ready:
	SIGNOFF_DIR=$(CURDIR)/build/ready python3 -m sprig.ready

flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/run.sh

# the datasheet from the last signoff run, with the output noise estimate from a .noise run at tt, and the trimmed
# set point of the last make trim-long where the signoff run has none
datasheet:
	python3 -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	signoff sim benches/noise.toml noise --corner tt --out build/noise
	python3 -m sprig.datasheet build/signoff/sprig build/noise doc $(wildcard build/trim-long)

# the absolute maximum VIN at every corner, outside CI
stress-092: $(GDS)
	signoff sim $(CONFIG) stress --corner $(subst $(space),$(comma),$(CORNERS)) --at vin1=0.92 --out build/stress-092

# the trim and step benches with runs long enough to settle, at a 0.25 ns step cap and every run simulated, outside CI
JOBS ?= 6
trim-long: $(GDS)
	SPRIG_LONG_RUNS=1 signoff sim $(CONFIG) trim -j $(JOBS) --out build/trim-long; status=$$?; \
	echo "make trim-long on commit $$(git rev-parse --short HEAD) on $$(date -u +%F)" > build/trim-long/run.txt; \
	exit $$status

step-long: $(GDS)
	SPRIG_LONG_RUNS=1 signoff sim $(CONFIG) step -j $(JOBS) --out build/step-long

# start-up at both ends of the VIN range at every corner, outside CI
startup-range: $(GDS)
	signoff sim $(CONFIG) startup --corner $(subst $(space),$(comma),$(CORNERS)) --at vin=0.5,0.9 --out build/startup-range

signoff: $(GDS)
	signoff run $(CONFIG)

cpu:
	python3 -m sprig.cputime build/signoff/sprig/spec

# drawn core: Magic draws it, signoff checks its DRC and LVS
.PHONY: layout
layout: $(GDS)
	$(PYTHON_EXE) layout/png.py build/layout/sprig_core.gds doc/sprig_core_layout.png
	signoff run signoff/core.toml --only drc,lvs

$(GDS): layout/sprig_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sprig_core.tcl \
		< /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# block benches at the crossings of the supply, temperature and passive ranges, outside CI
.PHONY: crossings
crossings: $(GDS)
	signoff sim benches/crossings.toml pump clkgate comp scint divider phases buffer ota biasstart -j 2
