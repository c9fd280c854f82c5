.PHONY: tables size

tables:
	$(PYTHON) -m ringwell.tables

size: tables
	$(PYTHON) -m ringwell.size
