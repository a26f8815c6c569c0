# BEICO

BENCHES := op startup loop gnd_ac gnd_step offset settle
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all table test pytest signoff pending clean

all: table

# run every bench at the typical corner
table:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/beico.toml $$bench --corner tt | grep -v '^Not a sign-off'; \
	done

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

# run every configuration whole
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
