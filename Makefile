PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all generated layout layout-png sizing wake test pytest signoff clean

all: generated layout wake

generated: build/gen/hawref_trim.spice build/gen/sizing_report.md

build/gen/hawref_trim.spice: cells/trim_netlist.py
	mkdir -p build/gen
	$(PYTHON) cells/trim_netlist.py --out $@

build/gen/sizing_report.md: $(wildcard sizing/*.py)
	mkdir -p build/gen
	$(PYTHON) -m sizing.report --out $@ --workdir build/sizing

layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/hawref_core.py --out build/layout/hawref_core.gds

layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py --gds build/layout/hawref_core.gds --out doc/layout.png

# renews the committed report after a change to the tool or the amplifier
sizing: build/gen/sizing_report.md
	cp $< sizing/report.md

wake: generated
	$(SIGNOFF) sim signoff/hawref.toml wake_fast --corner tt --at temp=27 --at vdd=1.2

test: generated pytest signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: generated
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "--- $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
