# jw_core layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
PYTHON_EXE ?= python3

.PHONY: layout layout-png layout-caps

all: layout

# Draw the core in Magic and write its .mag and GDS
# Magic keeps going after a Tcl error, so the log's last line is checked.
layout:
	@mkdir -p $(LAYOUT_BUILD)
	@echo "layout: drawing jw_core"
	@LAYOUT_DIR=$(LAYOUT_BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/jw_core.tcl \
	  < /dev/null > $(LAYOUT_BUILD)/jw_core.log 2>&1 || true
	@grep -q '^layout: wrote ' $(LAYOUT_BUILD)/jw_core.log \
	  || { tail -n 30 $(LAYOUT_BUILD)/jw_core.log; echo "layout: Magic did not finish jw_core"; exit 1; }
	@grep '^layout: ' $(LAYOUT_BUILD)/jw_core.log

# Picture of the drawn core for doc/
layout-png: layout
	$(PYTHON_EXE) layout/render.py $(LAYOUT_BUILD)/jw_core.gds doc/jw_core_layout.png

# Wiring capacitance of the core's signal nets, from signoff's extraction
CAP_NETS := P G3 S2 Q X X3 G5 OUTI G4 IN G2 GQ QG Y VBP
layout-caps: layout
	@signoff extract signoff/jw_core.toml jw_core
	@python3 layout/net_caps.py build/extracted/jw_core.spice $(CAP_NETS)
