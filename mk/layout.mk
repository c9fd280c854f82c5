PYTHON ?= python3

.PHONY: layout layout-picture

layout:
	$(PYTHON) layout/core.py --out build/gds/ringwell_core.gds
	$(PYTHON) layout/core.py --cell ringwell_inputs --out build/gds/ringwell_inputs.gds
	$(PYTHON) layout/core.py --cell ringwell_outbuf --out build/gds/ringwell_outbuf.gds

layout-picture:
	$(PYTHON) layout/core.py --out build/gds/ringwell_core.gds --picture doc/core_layout.png
