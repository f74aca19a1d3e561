# Datasheet plots, outside CI: make plots (about 30 minutes on two cores, most of it the compression sweeps)

PLOTS_CONFIG := bench/plots/plots.toml
PLOTS_BUILD := build/plots
PLOTS_VENV := build/plots-venv
PLOTS_OUT := doc/plots
PLOTS_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
PLOTS_NOISE_CORNERS := tt,ss_hot

.PHONY: plots plots-sim plots-draw plots-test

plots: all $(PLOTS_VENV)/.matplotlib
	@$(MAKE) -s --no-print-directory plots-sim
	@$(MAKE) -s --no-print-directory plots-draw

# Run one data set through signoff on two cores, and record the commit and date beside it
# $(1) folder under $(PLOTS_BUILD), $(2) benches, $(3) corners
define plots_sim
	@echo "plots: $(2) at $(3)"
	@signoff sim $(PLOTS_CONFIG) $(2) --corner $(3) -j 2 --out $(PLOTS_BUILD)/$(1) \
	  > $(PLOTS_BUILD)/$(1).log 2>&1 || { cat $(PLOTS_BUILD)/$(1).log; echo "plots: $(2) failed"; exit 1; }
	@grep -v '^Not a sign-off' $(PLOTS_BUILD)/$(1).log
	@echo "run $$(git describe --always --dirty), $$(date '+%Y-%m-%d %H:%M')" > $(PLOTS_BUILD)/$(1)/run.txt
endef

# Simulate every data set
# The wake run alone takes about four minutes, so it goes last.
plots-sim:
	@mkdir -p $(PLOTS_BUILD)
	$(call plots_sim,ac,plot_ac,$(PLOTS_CORNERS))
	$(call plots_sim,noise,plot_noise,$(PLOTS_NOISE_CORNERS))
	$(call plots_sim,compression,plot_compression plot_compression_lo,$(PLOTS_CORNERS))
	$(call plots_sim,wake,plot_wake,tt)

# Install matplotlib for the drawing alone, because CI's tests run without it
$(PLOTS_VENV)/.matplotlib:
	@echo "plots: installing matplotlib in $(PLOTS_VENV)"
	@python3 -m venv $(PLOTS_VENV)
	@$(PLOTS_VENV)/bin/pip install -q matplotlib
	@touch $@

# Draw the PNGs from the runs in $(PLOTS_BUILD)
plots-draw: $(PLOTS_VENV)/.matplotlib
	@mkdir -p $(PLOTS_OUT)
	@$(PLOTS_VENV)/bin/python scripts/plots.py draw --runs $(PLOTS_BUILD) --out $(PLOTS_OUT)
	@echo "plots: the drawn core is doc/jw_core_layout.png, from make layout-png"

# Run the plot tests with matplotlib, so that the drawing tests skipped by make test run too
$(PLOTS_VENV)/.pytest: $(PLOTS_VENV)/.matplotlib
	@echo "plots: installing pytest in $(PLOTS_VENV)"
	@$(PLOTS_VENV)/bin/pip install -q pytest
	@touch $@

plots-test: $(PLOTS_VENV)/.pytest
	@$(PLOTS_VENV)/bin/python -m pytest -q -p no:cacheprovider -rs tests/test_plots.py tests/check_plots_drawing.py
