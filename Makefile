PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)

# STRIKE POINT
RANGE ?= 0
QF ?= 20f
TF ?= 100p
POL ?= n
CORNER ?= tt
VDD ?=
TEMP ?=
HIT ?= 1
PROBE ?=

.PHONY: all deps test signoff strike map

all: size

include mk/tables.mk
include mk/layout.mk
include mk/crossings.mk
include mk/logic.mk
include mk/flow.mk
include mk/datasheet.mk

# PYTHON PACKAGES
# Installed once into the running interpreter, so the quick start works on a fresh machine
DEPS_STAMP := build/.deps
deps: $(DEPS_STAMP)
$(DEPS_STAMP): pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy gdstk matplotlib pytest
	mkdir -p build && touch $@

strike: $(DEPS_STAMP)
	$(PYTHON) -m ringwell.strike --range $(RANGE) --qf $(QF) --tf $(TF) --pol $(POL) \
		--corner $(CORNER) --hit $(HIT) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) \
		$(if $(PROBE),--probe $(PROBE))

test: $(DEPS_STAMP)
	$(PYTHON) -m pytest -q
	$(MAKE) layout
	$(SIGNOFF) run signoff/ringwell.toml
	$(SIGNOFF) run signoff/ringwell_core.toml

signoff: layout
	$(SIGNOFF) run signoff/ringwell.toml
	$(SIGNOFF) run signoff/ringwell_core.toml

# DETECTION MAP
# The model bench at tt, ss and ff through signoff sim, then the map and its yield
map: $(DEPS_STAMP) layout
	$(PYTHON) -m ringwell.map --out build/map
