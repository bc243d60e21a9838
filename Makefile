DESIGN ?= dldo10m
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
LOCK_SOURCE ?= ../shared/lock

JOBS ?= $(shell nproc)

# Rows of the locked specification that the sizing model cannot meet, each a row of signoff/pending with its
# best figure. The sizes of the best point are written with them marked unmet.
ACCEPT_UNMET ?= opposite_margin event_count leakage_onto_g
SIZES := build/$(DESIGN)/sizes.json

.PHONY: all build size results test signoff lock tables coupling characterise study

all: build

$(BIN)/kealdosizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip==23.2.1
	$(BIN)/python -m pip install --quiet '.[test]'
	touch $@

$(SIZES): $(BIN)/kealdosizer specs/$(DESIGN).yaml tables/ct_comparator.yaml kealdosizer/cli.py $(wildcard kealdosizer/sizing/*.py)
	$(BIN)/python -m kealdosizer size $(DESIGN) --accept-unmet $(ACCEPT_UNMET) --jobs $(JOBS)

size: $(SIZES)

# the committed copy of the sizing's results page, which a test holds to the sizes that make writes
results: $(SIZES)
	cp build/$(DESIGN)/sizing_results.md doc/$(DESIGN)/sizing_results.md

build: $(SIZES)
	$(BIN)/python -m kealdosizer build $(DESIGN) --spec specs/$(DESIGN).yaml

test: $(SIZES)
	$(BIN)/python -m pytest -q tests

signoff: build
	signoff run signoff/$(DESIGN).toml

tables: $(BIN)/kealdosizer
	$(BIN)/python -m kealdosizer tables --jobs $(JOBS)

characterise: build
	$(BIN)/python -m kealdosizer characterise --jobs $(JOBS)

study: $(BIN)/kealdosizer
	$(BIN)/python -m kealdosizer study $(DESIGN) --jobs $(JOBS)

coupling: build
	signoff extract signoff/$(DESIGN).toml power_stage
	$(BIN)/python -m kealdosizer coupling $(DESIGN)

# refreshes the committed copies of the locked specification and limits
lock:
	rsync -rl --exclude pending $(LOCK_SOURCE)/ .
