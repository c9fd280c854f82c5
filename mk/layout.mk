PYTHON ?= python3

.PHONY: layout layout-picture

layout:
	$(PYTHON) layout/core.py --out build/gds/ringwell_core.gds

layout-picture:
	$(PYTHON) layout/core.py --out build/gds/ringwell_core.gds --picture doc/core_layout.png
