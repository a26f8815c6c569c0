# BEICO

BENCHES := op startup loop gnd_ac gnd_step offset settle
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all table test pytest layout rules signoff pending crossings offset300 clean

all: table

# run every bench at the typical corner
table:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/beico.toml $$bench --corner tt | grep -v '^Not a sign-off'; \
	done

test: pytest layout rules signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

# run every configuration whole
signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# draw beico_core: build/gds/beico_core.gds and doc/beico_core.png
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/beico_core.py

# the project's own checks of LU.b and the wide-metal spacing rules on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/beico_core.gds

# long records, written to doc/
crossings: layout
	$(PYTHON) tools/crossings.py

offset300: layout
	$(PYTHON) tools/offset300.py

clean:
	rm -rf build
