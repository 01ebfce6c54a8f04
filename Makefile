PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
OPENVAF ?= openvaf
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all generated layout layout-png model sizing wake test pytest signoff crossings model-trim model-psrr datasheet tempco-record tempco-budget clean

all: generated layout model wake

generated: build/gen/hawref_core.spice build/gen/hawref_trim.spice build/gen/sizing_report.md

build/gen/hawref_core.spice: cells/core_netlist.py
	mkdir -p build/gen
	$(PYTHON) cells/core_netlist.py --out $@

build/gen/hawref_trim.spice: cells/trim_netlist.py cells/core_netlist.py
	mkdir -p build/gen
	$(PYTHON) cells/trim_netlist.py --out $@

build/gen/sizing_report.md: $(wildcard sizing/*.py)
	mkdir -p build/gen
	$(PYTHON) -m sizing.report --out $@ --workdir build/sizing

model: build/model/hawref.osdi

build/model/hawref.osdi: model/hawref.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# the kit's pcell library writes its preprocessed code to a fixed name under
# TMPDIR and removes it, so two builds side by side need their own TMPDIR
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(PYTHON_EXE) layout/hawref_core.py --out build/layout/hawref_core.gds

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

signoff: generated layout model
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "--- $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# forty mismatch samples of the trim bench at two corners, outside CI
tempco-record: generated layout model
	$(SIGNOFF) sim signoff/hawref.toml trim --corner fast_hot --samples 40 --at vdd=1.08 --at temp=27 -j 8 --out build/record/fast_hot
	$(SIGNOFF) sim signoff/hawref.toml trim --corner slow_cold --samples 40 --at vdd=1.32 --at temp=27 -j 8 --out build/record/slow_cold
	$(PYTHON) benches/tempco_record.py --out build/record/tempco.md \
		--values build/record/fast_hot/spec/values.csv build/record/slow_cold/spec/values.csv

# trimmed slope per mV of each offset on the schematic, no mismatch, outside CI
BUDGET_POINTS := tt:1.2 fast_hot:1.08 fast_hot:1.32 slow_cold:1.08 slow_cold:1.32

tempco-budget: generated
	@for point in $(BUDGET_POINTS); do \
		$(PYTHON) benches/tempco_budget.py --pdk-root $(PDK_ROOT) --corner $${point%%:*} --vdd $${point##*:} \
			--out build/budget -j 5 || exit 1; \
	done

# passives and bipolars at one extreme with the MOS devices at the other, outside CI
CROSSINGS_CONFIG := signoff/crossings/hawref_crossings.toml
CROSSINGS_BENCHES := op stability wake_fast wake_lp startup_1us mode_change powerdown supply

# keeps going after a failing bench, so every bench leaves its record
crossings:
	@for bench in $(CROSSINGS_BENCHES); do \
		echo "--- $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench"; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench -j 2 --out build/crossings/$$bench \
			--corner ss_passive_fast,ff_passive_slow --at temp=-20,100 --at vdd=1.08,1.32; \
		echo "--- $$bench: exit $$?"; \
	done

# records through the model, outside CI, each with the parameters that the
# model bench took at its corner
model-trim: model layout
	$(SIGNOFF) sim signoff/hawref.toml model --corner tt,slow_cold,fast_hot -j 2 --out build/model/trim
	$(PYTHON) benches/model_records.py trim --out build/model/records --params \
		tt=build/model/trim/spec/model/tt/model_params.txt \
		slow_cold=build/model/trim/spec/model/slow_cold/model_params.txt \
		fast_hot=build/model/trim/spec/model/fast_hot/model_params.txt

model-psrr: model layout
	$(SIGNOFF) sim signoff/hawref.toml model psrr --corner tt -j 2 --out build/model/psrr
	$(PYTHON) benches/model_records.py psrr --out build/model/records \
		--params tt=build/model/psrr/spec/model/tt/model_params.txt --values build/model/psrr/spec/values.csv

# the datasheet's plots from the last whole sign-off run in build/signoff and
# the model's PSRR record
datasheet: layout-png model-psrr
	$(PYTHON) doc/plot_datasheet.py --spec build/signoff/hawref/spec --out doc

clean:
	rm -rf build
