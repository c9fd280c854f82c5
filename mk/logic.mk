.PHONY: logic

logic:
	$(PYTHON) -m ringwell.logic --timing tests/cases/logic/timing_tt.json --out build/logic
