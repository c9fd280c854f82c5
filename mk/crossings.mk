.PHONY: crossings mc

# LONG RUNS
# Neither target is part of CI. Each runs at most three simulations at a time.
CROSSINGS_JOBS ?= 3
MC_JOBS ?= 3
MC_SEED ?= 1

crossings:
	$(PYTHON) -m ringwell.crossings --jobs $(CROSSINGS_JOBS)

mc:
	$(PYTHON) -m ringwell.mc --seed $(MC_SEED) --jobs $(MC_JOBS) --signoff $(SIGNOFF)
