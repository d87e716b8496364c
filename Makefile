# Tobrin build and checks. Run from the project root.

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(CONFIGS))
CORNER ?= typical

.PHONY: all build python test pytest signoff loop sim pending clean

all: build

# BUILD
build: python

python:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e .

# TESTS
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# ONE BENCH AT ONE CORNER
loop: build
	signoff sim signoff/tobrin.toml loop --corner $(CORNER)

sim: build
	signoff sim signoff/tobrin.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build
