# ==============================================================================
# layout.mk  GDS of the drawn cells and their pictures
# ==============================================================================

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT_BUILD  ?= build/layout
LAYOUT_PNG    ?= doc/ota_layout.png
MIRROR_PNG    ?= doc/bias_mirror_layout.png

.PHONY: layout layout-png

# Drawing takes about a second, so the cells are always redrawn. A fault copy
# that patches the script then gets its own GDS.
layout:
	$(LAYOUT_PYTHON) layout/draw.py --out $(LAYOUT_BUILD)

layout-png:
	$(LAYOUT_PYTHON) layout/draw.py ota --out $(LAYOUT_BUILD) --png $(LAYOUT_PNG)
	$(LAYOUT_PYTHON) layout/draw.py bias_mirror --out $(LAYOUT_BUILD) --png $(MIRROR_PNG)

build: layout
