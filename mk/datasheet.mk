.PHONY: datasheet

# DATASHEET
# The sign-off runs and the map are made only where their outputs are missing, since a sign-off
# run takes about 12 minutes. Rerun them by their own targets after a change.
datasheet: $(DEPS_STAMP)
	test -f build/signoff/ringwell/report.json -a -f build/signoff/ringwell_core/report.json || $(MAKE) signoff
	test -f build/map/map.json || $(MAKE) map
	$(PYTHON) -m ringwell.datasheet --out doc/datasheet.md
