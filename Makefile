DESIGN ?= dldo10m
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
LOCK_SOURCE ?= ../shared/lock

JOBS ?= $(shell nproc)

.PHONY: all build test signoff lock tables coupling characterise study

all: build

$(BIN)/kealdosizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip==23.2.1
	$(BIN)/python -m pip install --quiet '.[test]'
	touch $@

build: $(BIN)/kealdosizer
	$(BIN)/python -m kealdosizer build $(DESIGN)

test: $(BIN)/kealdosizer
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
