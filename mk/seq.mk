# Wake sequencer builds and benches

SEQ_BUILD := build/seq
SEQ_RTL := rtl/jw_seq.sv
SEQ_SWEEP := build/wake_sweep/seq

# Treat the first evaluation as a change from X, so that the asynchronous clear also acts at time
# zero in Verilator, which is two-state, as it does in Icarus.
SEQ_VERILATOR_FLAGS := -Wall -j 2 --x-initial-edge --timescale 1ns/1ps

.PHONY: seq-cosim seq-cosim-sweep seq-bench seq-test

seq-cosim: $(SEQ_BUILD)/jw_seq_cosim.so

seq-cosim-sweep: $(SEQ_SWEEP)/jw_seq_cosim.so

$(SEQ_BUILD):
	@mkdir -p $@

# Run vlnggen in folder $(1) on the sequencer source $(2), relative to that folder, with extra flags $(3)
# vlnggen names its output after the first .v source, so the wrapper is copied in as a .v file.
# ngspice exits with status 0 even when vlnggen fails, so the library itself is checked.
define seq_vlnggen
	@cp rtl/jw_seq_cosim.sv $(1)/jw_seq_cosim.v
	@cd $(1) && ngspice vlnggen -- -sv $(SEQ_VERILATOR_FLAGS) $(3) --top-module jw_seq_cosim \
	  jw_seq_cosim.v $(2) < /dev/null > cosim.log 2>&1 \
	  || { tail -n 30 cosim.log; echo "seq: vlnggen failed"; exit 1; }
	@test -s $(1)/jw_seq_cosim.so || { tail -n 30 $(1)/cosim.log; echo "seq: vlnggen made no library"; exit 1; }
	@echo "seq: $(1)/jw_seq_cosim.so built"
endef

# Build the d_cosim library
$(SEQ_BUILD)/jw_seq_cosim.so: $(SEQ_RTL) rtl/jw_seq_cosim.sv mk/seq.mk | $(SEQ_BUILD)
	@echo "seq: building the d_cosim library"
	@rm -rf $@ $(SEQ_BUILD)/jw_seq_cosim_obj_dir $(SEQ_BUILD)/jw_seq_cosim.v
	$(call seq_vlnggen,$(SEQ_BUILD),$(CURDIR)/$(SEQ_RTL))

# Build the d_cosim library of the sequencer with its floor at one cycle, for the wake sweep
# The sweep times the analog settling against the clamp hold, so it must reach counts below the floor.
# Lint warnings do not stop this build, because comparisons with the edited floor of 1 can become
# constant; the library as built is linted with every warning fatal.
$(SEQ_SWEEP)/jw_seq_cosim.so: $(SEQ_RTL) rtl/jw_seq_cosim.sv mk/seq.mk
	@echo "seq: building the d_cosim library with the clamp floor at 1, for the wake sweep"
	@rm -rf $(SEQ_SWEEP) && mkdir -p $(SEQ_SWEEP)
	@sed -E "s/^(  localparam logic \[3:0\] CLAMP_FLOOR = )4'd[0-9]+;/\14'd1;/" $(SEQ_RTL) > $(SEQ_SWEEP)/jw_seq.sv
	@grep -q "CLAMP_FLOOR = 4'd1;" $(SEQ_SWEEP)/jw_seq.sv || { echo "seq: CLAMP_FLOOR not found in $(SEQ_RTL)"; exit 1; }
	$(call seq_vlnggen,$(SEQ_SWEEP),jw_seq.sv,-Wno-fatal)

# Build the Verilator testbench
$(SEQ_BUILD)/bench/Vjw_seq_tb: $(SEQ_RTL) tb/seq/jw_seq_tb.sv mk/seq.mk | $(SEQ_BUILD)
	@echo "seq: building the Verilator testbench"
	@rm -rf $(SEQ_BUILD)/bench
	@verilator --binary --timing $(SEQ_VERILATOR_FLAGS) -Mdir $(SEQ_BUILD)/bench \
	  --top-module jw_seq_tb $(SEQ_RTL) tb/seq/jw_seq_tb.sv > $(SEQ_BUILD)/bench.log 2>&1 \
	  || { tail -n 30 $(SEQ_BUILD)/bench.log; echo "seq: Verilator build failed"; exit 1; }

# Build the Icarus reset test
$(SEQ_BUILD)/reset.vvp: $(SEQ_RTL) tb/seq/jw_seq_reset_tb.sv mk/seq.mk | $(SEQ_BUILD)
	@echo "seq: building the Icarus reset test"
	@iverilog -g2012 -Wall -Wno-timescale -o $@ $(SEQ_RTL) tb/seq/jw_seq_reset_tb.sv \
	  || { rm -f $@; echo "seq: Icarus build failed"; exit 1; }

# Run both tests and check that each printed its figure once
# A test that stops early or prints no figure fails the target, so a missing count never reads as 0.
seq-bench: $(SEQ_BUILD)/bench/Vjw_seq_tb $(SEQ_BUILD)/reset.vvp
	@rm -f $(SEQ_BUILD)/bench.out $(SEQ_BUILD)/bench.status $(SEQ_BUILD)/reset.out $(SEQ_BUILD)/reset.status
	@{ $(SEQ_BUILD)/bench/Vjw_seq_tb +verilator+quiet; echo $$? > $(SEQ_BUILD)/bench.status; } \
	  | grep -v '\$$finish' | tee $(SEQ_BUILD)/bench.out
	@test "$$(cat $(SEQ_BUILD)/bench.status)" = 0 \
	  || { echo "seq: Verilator testbench stopped with status $$(cat $(SEQ_BUILD)/bench.status)"; exit 1; }
	@test "$$(grep -c 'bench_failures' $(SEQ_BUILD)/bench.out)" = 1 \
	  && grep -q -x 'bench_failures = [0-9][0-9]*' $(SEQ_BUILD)/bench.out \
	  || { echo "seq: no bench_failures count from the Verilator testbench"; exit 1; }
	@{ vvp -n $(SEQ_BUILD)/reset.vvp; echo $$? > $(SEQ_BUILD)/reset.status; } \
	  | grep -v '\$$finish called' | tee $(SEQ_BUILD)/reset.out
	@test "$$(cat $(SEQ_BUILD)/reset.status)" = 0 \
	  || { echo "seq: Icarus reset test stopped with status $$(cat $(SEQ_BUILD)/reset.status)"; exit 1; }
	@test "$$(grep -c 'reset_x_outputs' $(SEQ_BUILD)/reset.out)" = 1 \
	  && grep -q -x 'reset_x_outputs = [0-9][0-9]*' $(SEQ_BUILD)/reset.out \
	  || { echo "seq: no reset_x_outputs count from the Icarus reset test"; exit 1; }

# Run both tests and fail unless both counts are 0, for the sequencer's planted faults
seq-test: seq-bench
	@failures=$$(sed -n 's/^bench_failures = //p' $(SEQ_BUILD)/bench.out); \
	unknown=$$(sed -n 's/^reset_x_outputs = //p' $(SEQ_BUILD)/reset.out); \
	test "$$failures" = 0 -a "$$unknown" = 0 \
	  || { echo "seq: the sequencer's tests failed: $$failures failures, $$unknown unknown outputs"; exit 1; }
	@echo "seq: the sequencer's tests passed"
