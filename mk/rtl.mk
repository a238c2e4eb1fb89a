# Loop path and control logic, their testbenches and the d_cosim library

RTL_LOOP := $(addprefix $(ROOT)/rtl/,mikal_loop.sv mikal_modulator.sv mikal_requantizer.sv \
	mikal_dwa.sv mikal_lfsr.sv)
RTL_CONTROL := $(addprefix $(ROOT)/rtl/,mikal_top.sv mikal_regs.sv mikal_sequencer.sv \
	mikal_trim.sv mikal_sync.sv)
RTL_TOP := $(RTL_CONTROL) $(RTL_LOOP)
RTL_BENCH := $(ROOT)/tests/rtl/mikal_loop_tb.sv
RTL_RESET_BENCH := $(ROOT)/tests/rtl/mikal_top_reset_tb.sv
RTL_TOP_BENCH := $(ROOT)/tests/rtl/mikal_top_tb.sv
RTL_BUILD := $(BUILD)/rtl
COSIM_TOP := $(ROOT)/bench/cosim/mikal_loop_cosim.sv
COSIM_BUILD := $(BUILD)/cosim
COSIM_LIB := $(COSIM_BUILD)/mikal_loop_cosim.so
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: rtl-lint rtl-test rtl-test-icarus rtl-test-verilator rtl-test-reset rtl-test-top cosim \
	cosim-smoke

all: cosim
test: rtl-test cosim-smoke

rtl-lint:
	verilator --lint-only -Wall --top-module mikal_loop $(RTL_LOOP)
	verilator --lint-only -Wall --top-module mikal_loop_cosim $(COSIM_TOP) $(RTL_LOOP)
	verilator --lint-only -Wall --top-module mikal_top $(RTL_TOP)

rtl-test: rtl-lint rtl-test-icarus rtl-test-verilator rtl-test-reset rtl-test-top

# Icarus
$(RTL_BUILD)/icarus/mikal_loop_tb.vvp: $(RTL_LOOP) $(RTL_BENCH)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

rtl-test-icarus: $(RTL_BUILD)/icarus/mikal_loop_tb.vvp
	vvp -n $< | tee $(RTL_BUILD)/icarus.log
	grep -qx 'failures = 0' $(RTL_BUILD)/icarus.log

# Verilator
$(RTL_BUILD)/verilator/mikal_loop_tb: $(RTL_LOOP) $(RTL_BENCH)
	rm -rf $(@D)
	mkdir -p $(RTL_BUILD)
	verilator --binary --timing -j 1 --Mdir $(@D) --top-module mikal_loop_tb -o mikal_loop_tb \
		$^ > $(RTL_BUILD)/verilator-build.log 2>&1 || (tail -20 $(RTL_BUILD)/verilator-build.log; false)

rtl-test-verilator: $(RTL_BUILD)/verilator/mikal_loop_tb
	$< | tee $(RTL_BUILD)/verilator.log
	grep -qx 'failures = 0' $(RTL_BUILD)/verilator.log

# Reset test of the top, Icarus
$(RTL_BUILD)/icarus/mikal_top_reset_tb.vvp: $(RTL_TOP) $(RTL_RESET_BENCH)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

rtl-test-reset: $(RTL_BUILD)/icarus/mikal_top_reset_tb.vvp
	vvp -n $< | tee $(RTL_BUILD)/reset.log
	grep -qx 'failures = 0' $(RTL_BUILD)/reset.log

# Registers and sequences of the top, Icarus
$(RTL_BUILD)/icarus/mikal_top_tb.vvp: $(RTL_TOP) $(RTL_TOP_BENCH)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

rtl-test-top: $(RTL_BUILD)/icarus/mikal_top_tb.vvp
	vvp -n $< | tee $(RTL_BUILD)/top.log
	grep -qx 'failures = 0' $(RTL_BUILD)/top.log

# d_cosim library
cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument. With .sv sources only
# it writes a file called ".so", which we move to its real name.
$(COSIM_LIB): $(COSIM_TOP) $(RTL_LOOP)
	rm -rf $(COSIM_BUILD)/vlnggen
	mkdir -p $(COSIM_BUILD)/vlnggen
	cd $(COSIM_BUILD)/vlnggen && ngspice $(VLNGGEN) -- --top-module mikal_loop_cosim -Wall \
		--build-jobs 1 $^ > $(COSIM_BUILD)/vlnggen.log 2>&1
	test -f $(COSIM_BUILD)/vlnggen/.so || (tail -20 $(COSIM_BUILD)/vlnggen.log; false)
	mv $(COSIM_BUILD)/vlnggen/.so $@

cosim-smoke: $(COSIM_LIB)
	cd $(ROOT) && ngspice -b bench/cosim/smoke.sp > $(COSIM_BUILD)/smoke.log 2>&1
	grep -E '^(reset|loop clock|mismatch|smoke_failures)' $(COSIM_BUILD)/smoke.log
	grep -qx 'smoke_failures = 0' $(COSIM_BUILD)/smoke.log
