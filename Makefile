# AgateSizer: size the default design, build it and sign it off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN ?= designs/miller.toml
NAME := $(basename $(notdir $(DESIGN)))
BUILD := build/$(NAME)
TABLES := build/tables
SOURCES := $(shell find agatesizer -name '*.py') pyproject.toml
SIZING := $(addprefix agatesizer/,design.py equations.py limits.py sizing.py tables.py cli.py) pyproject.toml

.PHONY: all install size build conditions signoff results arrays-doc test benchmark clean

all: signoff

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

size: $(BUILD)/sized.json

$(BUILD)/sized.json: $(VENV)/installed $(DESIGN) $(SIZING)
	$(PY) -m agatesizer.cli size $(DESIGN) --tables $(TABLES)

CELLS := bias_bank miller_pair miller_load miller_driver miller_cc miller_rc
LAYOUTS := $(CELLS:%=$(BUILD)/%.gds)

build: $(LAYOUTS) $(BUILD)/miller_opamp.spice

$(LAYOUTS) $(BUILD)/miller_opamp.spice &: $(BUILD)/sized.json $(SOURCES)
	$(PY) -m agatesizer.cli build $(DESIGN)

conditions: $(VENV)/installed
	$(PY) -m agatesizer.cli conditions $(DESIGN) signoff/miller.limits.toml

signoff: build conditions
	signoff run -v signoff/miller.toml

# worst value and margin of every row of the last sign-off run; RUN names that run
RUN ?= the last local sign-off run
results: $(VENV)/installed
	$(PY) -m agatesizer.results signoff/miller.toml build/signoff/miller/spec/values.csv \
		doc/schematic_results.md --run "$(RUN)"

# pattern, area and wiring of every drawn cell, with a picture of each
arrays-doc: $(VENV)/installed
	$(PY) -m agatesizer.arrays_doc build/miller/placement.json build/signoff/miller/report.json \
		doc/core_arrays.md --pictures doc/core_arrays --run "$(RUN)"

test: build
	$(PY) -m pytest -q tests

# a fresh table sweep and a sizing of DESIGN, timed on the usable cores
benchmark: $(VENV)/installed
	$(PY) -m agatesizer.benchmark $(DESIGN)

clean:
	rm -rf build
