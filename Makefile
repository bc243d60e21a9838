DESIGN ?= dldo10m
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
LOCK_SOURCE ?= ../shared/lock

.PHONY: all build test signoff lock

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

# refreshes the committed copies of the locked specification and limits
lock:
	rsync -rl --exclude pending $(LOCK_SOURCE)/ .
