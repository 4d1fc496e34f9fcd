# ==============================================================================
# gztc.mk  pfet pair sweeps for the gm temperature compensation
# ==============================================================================

GZTC_PYTHON ?= .venv/bin/python
GZTC_BUILD  ?= build/gztc
GZTC_RUNS   ?= runs/gztc
GZTC_JOBS   ?= 2

.PHONY: gztc-runs

# needs ngspice on PATH and PDK_ROOT pointing at the kit
gztc-runs:
	$(GZTC_PYTHON) -m gztc.sweep --build $(GZTC_BUILD) --out $(GZTC_RUNS) --jobs $(GZTC_JOBS)
