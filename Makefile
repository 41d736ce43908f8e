CONFIG ?= pwm800k
CELLS := comp_high comp_low rs_latch
PYTHON ?= python3

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

NETLISTS := $(CELLS:%=netlist/$(CONFIG)/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all $(CONFIG) layouts test signoff check clean

all: $(CONFIG)

$(CONFIG): layouts

layouts: $(LAYOUTS)

build/devices/devices.gds: layout/devices.py layout/kit.py layout/netlist.py $(NETLISTS)
	klayout -zz -r layout/devices.py

build/gds/%.gds: layout/%.py layout/draw.py build/devices/devices.gds netlist/$(CONFIG)/%.spice
	$(PYTHON) layout/$*.py

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layouts
	signoff run signoff/$(CONFIG).toml

check:
	@start=$$(date +%s); $(MAKE) --no-print-directory test; status=$$?; \
	echo "stage unit tests: $$(( $$(date +%s) - start )) s"; [ $$status -eq 0 ] || exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	echo "ngspice runs: $$(find build/signoff/$(CONFIG) -name run.sp 2>/dev/null | wc -l)"; exit $$status

clean:
	rm -rf build
