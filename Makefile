CONFIG ?= pwm800k
# WORKERS caps the ngspice runs of the sizing tool and of signoff; empty takes every core of the affinity.
WORKERS ?=
DRAWN := comp_high comp_low rs_latch ramp_core cap_array vi_ref
PYTHON ?= python3

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SIZES := configs/$(CONFIG).toml configs/$(CONFIG).sizes.toml
TOOL_WORKERS := $(if $(WORKERS),--workers $(WORKERS))
SIGNOFF_CORES := $(if $(WORKERS),-j $(WORKERS))
TOOL := $(wildcard kohtrim/*.py)
BUILT := build/netlist/$(CONFIG)
TOP := $(CONFIG)_osc
LAYOUTS := $(DRAWN:%=build/gds/%.gds) build/gds/$(TOP).gds

.PHONY: all $(CONFIG) size size-check netlists layouts test signoff check clean

all: $(CONFIG)

# The sizing tool on the committed sizes (steps 1 to 4 and the oscillator at the prediction corners), then the
# netlists and layouts.
$(CONFIG): size-check layouts

size-check:
	@start=$$(date +%s); $(PYTHON) -m kohtrim size configs/$(CONFIG).toml --check $(TOOL_WORKERS); status=$$?; \
	echo "stage sizes check: $$(( $$(date +%s) - start )) s"; exit $$status

# The whole tool with the settle, outside CI: rewrites the sizes file, the netlists and doc/prediction/$(CONFIG).md.
size:
	$(PYTHON) -m kohtrim size configs/$(CONFIG).toml $(TOOL_WORKERS)

netlists: $(BUILT)/.written

$(BUILT)/.written: $(SIZES) $(TOOL)
	$(PYTHON) -m kohtrim netlist configs/$(CONFIG).toml --out $(BUILT)
	touch $@

layouts: $(LAYOUTS)

build/devices/devices.gds: layout/devices.py layout/kit.py layout/netlist.py $(BUILT)/.written
	klayout -zz -rd netlists=$(BUILT) -r layout/devices.py

build/gds/%.gds: layout/%.py layout/draw.py build/devices/devices.gds $(BUILT)/.written
	$(PYTHON) layout/$*.py --netlist $(BUILT)/$*.spice

build/gds/comp_high.gds build/gds/comp_low.gds: layout/comparator.py

build/gds/$(TOP).gds: layout/top.py layout/draw.py $(DRAWN:%=build/gds/%.gds) build/devices/devices.gds $(BUILT)/.written
	$(PYTHON) layout/top.py --netlist $(BUILT)/$(TOP).spice

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider -rxX tests

signoff: layouts
	signoff run signoff/$(CONFIG).toml $(SIGNOFF_CORES)

check:
	@start=$$(date +%s); $(MAKE) --no-print-directory test; status=$$?; \
	echo "stage unit tests: $$(( $$(date +%s) - start )) s"; [ $$status -eq 0 ] || exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	echo "ngspice runs: $$(find build/signoff/$(CONFIG) -name run.sp 2>/dev/null | wc -l)"; exit $$status

clean:
	rm -rf build
