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

.PHONY: all test signoff strike

all: size

include mk/tables.mk

strike:
	$(PYTHON) -m ringwell.strike --range $(RANGE) --qf $(QF) --tf $(TF) --pol $(POL) \
		--corner $(CORNER) --hit $(HIT) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) \
		$(if $(PROBE),--probe $(PROBE))

test:
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run signoff/ringwell.toml

signoff:
	$(SIGNOFF) run signoff/ringwell.toml
