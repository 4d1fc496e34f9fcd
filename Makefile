# ==============================================================================
# Makefile  setup, tests, benches and long sweeps
# ==============================================================================

PYTHON_VERSION ?= python3
VENV           := .venv
PYTHON         := $(VENV)/bin/python
CONFIG         := signoff/hopsack_biquad.toml
CORNER         ?= tt

.PHONY: all setup build test ac signoff clean

all: build

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Build and tests
# ------------------------------------------------------------------------------

build: setup

test: setup
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

ac: build
	signoff sim $(CONFIG) ac --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

-include make/*.mk
