# Antenna check of the drawn core

ANTENNA_BUILD := build/antenna

.PHONY: antenna

# Check jw_core in Magic, then read the log
# Magic keeps going after a Tcl error, so the reader fails on a log without the script's final line.
antenna: layout
	@mkdir -p $(ANTENNA_BUILD)
	@rm -f $(ANTENNA_BUILD)/jw_core.log
	@echo "antenna: checking jw_core"
	@LAYOUT_DIR=$(LAYOUT_BUILD) ANTENNA_DIR=$(ANTENNA_BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/antenna.tcl < /dev/null > $(ANTENNA_BUILD)/jw_core.log 2>&1 || true
	@python3 scripts/antenna_figures.py $(ANTENNA_BUILD)/jw_core.log \
	  || { echo "antenna: see $(ANTENNA_BUILD)/jw_core.log"; exit 1; }
