.PHONY: logic timing

logic:
	$(PYTHON) -m ringwell.logic --timing tb/logic/sensor_timing.json --out build/logic

# PIN TIMING
# The model bench at tt, then the controller's pin timing from its saved parameters
timing: layout
	$(SIGNOFF) sim signoff/ringwell.toml model --corner tt -j 2 --out build/timing
	$(PYTHON) -m ringwell.characterise timing tb/logic/sensor_timing.json --runs build/timing/spec/model
