# ==============================================================================
# plots.mk  datasheet plots from a sign-off run
# ==============================================================================

PLOTS_PYTHON ?= .venv/bin/python
PLOTS_RUN    ?= build/signoff/hopsack_biquad

.PHONY: plots

# PLOTS_RUN must hold the ac and model benches at tt, ss_cold and ff_hot, as a
# whole sign-off run leaves them. The script makes every plot it can and fails
# on any that it cannot.
plots: layout-png
	$(PLOTS_PYTHON) doc/plots.py $(PLOTS_RUN)
