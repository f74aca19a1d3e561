# jacana-wake

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/jacana_wake.toml

CELLS := jw_core jw_couple jw_bias jw_clamp jw_ctl jw_step
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := ac noise stab supply startup wake

.PHONY: all netlists sim-tt test signoff clean

all: netlists seq-cosim seq-cosim-sweep

netlists: $(NETLISTS)

# Netlist a leaf cell
# xschem gets a HOME of its own, because CI's HOME is empty and parallel runs share ~/.xschem.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/home/.xschem
	@HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $*.spice $< \
	  > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; exit 1; }
	@! grep -i 'symbol.*not found\|error' build/netlist/$*.log || { echo "netlist: xschem reported a problem in $<"; exit 1; }
	@echo "netlist: $@"

# Simulate the macro at the typical corner, one bench after another
sim-tt: all
	@for bench in $(BENCHES); do \
	  echo "sim-tt: $$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: all
	python3 -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build spec

include mk/seq.mk

# Wake against the settle count, outside CI: make wake-sweep CORNER=ss_cold COUNTS="1 2 3 5"
CORNER ?= ss_cold
COUNTS ?= 1 2 3 5 10
.PHONY: wake-sweep
wake-sweep: all
	bash scripts/wake_cnt_sweep.sh $(CORNER) $(COUNTS)
include mk/layout.mk
include mk/antenna.mk

# Crossings of the corners, outside CI: each block's shortest bench once at every crossing
CROSSING_BENCHES := ac noise startup supply wake
.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  signoff sim crossings/crossings.toml $$bench --samples 0 > build/crossings/$$bench.log 2>&1 \
	    || echo "crossings: $$bench missed a row or failed, see build/crossings/$$bench.log"; \
	  grep -v '^Not a sign-off' build/crossings/$$bench.log; \
	done
include mk/flow.mk
include mk/plots.mk
include mk/schematic.mk
