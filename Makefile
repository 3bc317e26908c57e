# PutRailBuffer

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 8
OPENVAF ?= openvaf

# A start of twice the variable count leaves the uncertainty sampling work to do
INITIAL ?= 18

.PHONY: check test layout balance model signoff crossings crossings-chop datasheet record model-cases size size-lhs clean

check: test balance signoff

# The model's own tests run the compiled model
test: model
	$(PYTHON) -m pytest tests -q

layout:
	$(PYTHON) layout/putrail.py build/gds/putrail.gds

# Compare the common-mode coupling onto the fold nodes of the extracted layout
balance: layout
	signoff extract signoff/putrail_layout.toml putrail
	$(PYTHON) layout/balance.py build/extracted/putrail.spice

model: build/model/putrail.osdi

build/model/putrail.osdi: model/putrail.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# Run every configuration, print the open items, fail on FAIL or ERROR
# The variant's schematic-only configurations run beside the others, because the
# amplifier's model bench and faults leave most cores idle for minutes. The
# configurations that extract the layout run one after the other.
SCHEMATIC_CONFIGS := signoff/putrail_chop.toml signoff/putrail_chop_cold.toml
LAYOUT_CONFIGS := $(filter-out $(SCHEMATIC_CONFIGS),$(CONFIGS))

signoff: layout model
	@set -o pipefail; status=0; pids=""; \
	for config in $(SCHEMATIC_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  (signoff run $$config 2>&1 | sed -u "s/^/[$$name] /") & pids="$$pids $$!"; \
	done; \
	for config in $(LAYOUT_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Corners at the crossings of the specification's ranges, outside CI
crossings: layout
	signoff run crossings/putrail_crossings.toml

# The chopped variant's shortest benches at its crossings, and its loop at every
# crossing of supply, temperature, transistors and passives, on the schematic,
# outside CI
crossings-chop:
	signoff run crossings/putrail_chop_crossings.toml -j 3
	signoff run crossings/putrail_chop_loop_crossings.toml -j 3

# ECG record through the SAR sampler on the model, and a piece of it on the transistors, outside CI
record: layout model
	$(PYTHON) record/ecg.py build/record/ecg.sp
	signoff sim record/putrail_record.toml record --corner tt --at mode=0
	signoff sim record/putrail_record.toml piece --corner tt --at mode=0

# Model against the transistors in loads and at inputs its fit never saw, outside CI
model-cases: layout model
	signoff sim datasheet/putrail_model_cases.toml cases --corner tt --at mode=0,1 -j 2 --out build/signoff/model_cases
	@cat build/signoff/model_cases/spec/cases/*/command.log | grep '^|'

# Datasheet runs on the extracted layout and their curves, outside CI
# Branch currents and the bias detector's nodes need the schematic's names, so those
# benches run on the schematic.
DATASHEET_RUN = build/signoff/putrail_datasheet
DATASHEET_JOBS ?= 2

datasheet: layout
	signoff run datasheet/putrail_datasheet.toml -j $(DATASHEET_JOBS)
	signoff sim datasheet/putrail_datasheet.toml branches --schematic --at mode=0,1 \
	  -j $(DATASHEET_JOBS) --out $(DATASHEET_RUN)_branches
	signoff sim datasheet/putrail_datasheet.toml biasdet --schematic --at mode=0,1 \
	  -j $(DATASHEET_JOBS) --out $(DATASHEET_RUN)_biasdet
	$(PYTHON) doc/datasheet_plots.py $(DATASHEET_RUN) --branches $(DATASHEET_RUN)_branches --out doc

SIZING = $(PYTHON) -m sizing --initial $(INITIAL) --jobs $(JOBS) --out sizing/records

size:
	$(SIZING) --scheme adaptive

size-lhs:
	$(SIZING) --scheme lhs


clean:
	rm -rf build .pytest_cache
