# ==============================================================================
# model.mk  Icarus and Verilator builds of the real-number model
# ==============================================================================

IVERILOG        ?= iverilog
VERILATOR       ?= verilator
MODEL_BUILD     ?= build/model
MODEL_SOURCES   := model/hopsack_biquad.sv model/hopsack_biquad_tb.sv
MODEL_ICARUS    := $(MODEL_BUILD)/icarus/hopsack_biquad.vvp
MODEL_VERILATOR := $(MODEL_BUILD)/verilator/Vhopsack_biquad_tb

.PHONY: model

model: $(MODEL_ICARUS) $(MODEL_VERILATOR)

# The compiled file starts with a #! line to its own vvp, so it runs as is.
$(MODEL_ICARUS): $(MODEL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(MODEL_SOURCES)

# One build job, to keep to one core.
$(MODEL_VERILATOR): $(MODEL_SOURCES)
	mkdir -p $(@D)
	$(VERILATOR) --binary -j 1 --top-module hopsack_biquad_tb \
	    --Mdir $(@D) -o $(@F) $(MODEL_SOURCES)

test: model
build: model
