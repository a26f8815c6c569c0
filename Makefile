# BEICO

BENCHES := op startup loop gnd_ac gnd_step offset settle model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all table test pytest layout model rules signoff pending crossings offset300 \
        datasheet-records model-records plots load-range draws-ff-hot clean

all: table

# run every bench at the typical corner
table: layout model
	@for bench in $(BENCHES); do \
	  signoff sim signoff/beico.toml $$bench --corner tt | grep -v '^Not a sign-off'; \
	done

test: pytest layout model rules signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

# compile the Verilog-A model
model: build/model/beico.osdi

build/model/beico.osdi: model/beico.va
	mkdir -p build/model
	openvaf $< -o $@

# run every configuration whole
signoff: layout model
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# draw beico_core: build/gds/beico_core.gds and doc/beico_core.png
# The kit's PCell library writes its preprocessed modules under a fixed name in the temporary
# folder, so two layout builds at once (the faults run in parallel) must each get a folder of their own.
layout:
	scratch=$$(mktemp -d); status=0; \
	TMPDIR=$$scratch KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/beico_core.py || status=$$?; \
	rm -rf $$scratch; exit $$status

# the project's own checks of LU.b and the wide-metal spacing rules on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/beico_core.gds

# long records, written to doc/
crossings: layout
	$(PYTHON) tools/crossings.py

offset300: layout
	$(PYTHON) tools/offset300.py

# largest load capacitance for the locked phase margin at the five corners
load-range: layout
	$(PYTHON) tools/load_range.py

# 100 mismatch draws at ff_hot with VSS held 50 mV above VSSQ
draws-ff-hot: layout
	$(PYTHON) tools/draws.py

clean:
	rm -rf build

# datasheet benches at the five corners, noise at tt, written to doc/datasheet_records.rst
datasheet-records: layout
	$(PYTHON) tools/datasheet_records.py

# long records on the Verilog-A model at the five corners, written to doc/model_records.rst
model-records: layout model
	$(PYTHON) tools/model_records.py

# datasheet plots from the records in build/, written to doc/plots/
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py
