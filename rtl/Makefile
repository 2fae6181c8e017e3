# rtl/Makefile: the wake-up sequencer's builds and benches.
#
#   make -C rtl cosim   shared library for ngspice's d_cosim (ngspice vlnggen,
#                       Verilator): build/rtl/trokel_seq_cosim.so
#   make -C rtl logic   self-checking Verilator benches: tb_seq (the sequencer
#                       alone) and tb_seq_model (the sequencer driving the
#                       AGC model); prints "failures = N", the sum of both
#   make -C rtl reset   Icarus reset test; prints "unknowns = N"
#   make -C rtl lint    Verilator lint of the RTL, every warning on
#   make -C rtl clean   removes build/rtl
#
# Paths are relative to this folder; the output goes to build/rtl under the
# project root. Tool logs stay in build/rtl and are printed only on failure,
# so that a bench's output holds its figure and its diagnostics alone.

BUILD    := ../build/rtl
RTL      := trokel_seq.sv
MODEL    := ../model/trokel_agc.sv
COSIM_SV := trokel_seq_cosim.sv $(RTL)
COSIM_SO := $(BUILD)/trokel_seq_cosim.so

# vlnggen runs Verilator in the folder below, so sources are named from there.
COSIM_DIR := $(BUILD)/cosim
FROM_COSIM := ../../../rtl

VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
NGSPICE   ?= ngspice

.PHONY: all cosim logic reset lint clean

all: lint cosim logic reset

lint:
	$(VERILATOR) --lint-only -Wall --top-module trokel_seq $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module trokel_seq_cosim $(COSIM_SV)

cosim: $(COSIM_SO)

# vlnggen names the library after its first *.v argument; with *.sv sources
# it writes ".so", renamed here. It exits 0 even when Verilator fails, so the
# library's presence is the test. It refuses to run beside an inputs.h, so the
# folder starts empty.
$(COSIM_SO): $(COSIM_SV) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -Wall --top-module trokel_seq_cosim \
	    $(addprefix $(FROM_COSIM)/,$(COSIM_SV)) > vlnggen.log 2>&1 ; \
	    test -f .so || { cat vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv -f $(COSIM_DIR)/.so $@
	@echo "built $@"

# The benches' own builds are quiet; their runs print the checks. Each bench
# ends with its own "failures = N"; this target prints every other line of
# both, each bench's count, and last their sum as the one "failures = N". A
# bench that prints no count (a crash) counts as one failure.
LOGIC_TBS := tb_seq tb_seq_model

logic: $(foreach t,$(LOGIC_TBS),$(BUILD)/logic/$(t)/$(t))
	@total=0; \
	for t in $(LOGIC_TBS); do \
	    $(BUILD)/logic/$$t/$$t +verilator+quiet > $(BUILD)/logic/$$t/run.log 2>&1; \
	    n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(BUILD)/logic/$$t/run.log | tail -n 1); \
	    grep -v -e '^failures = ' -e 'Verilog \$$finish' $(BUILD)/logic/$$t/run.log; \
	    if [ -z "$$n" ]; then echo "FAIL: $$t printed no failure count"; n=1; fi; \
	    echo "$$t: $$n failed"; \
	    total=$$((total + n)); \
	done; \
	echo "failures = $$total"

$(BUILD)/logic/tb_seq/tb_seq: tb_seq.sv $(RTL) Makefile
	mkdir -p $(@D)
	$(VERILATOR) --binary --timing --sched-zero-delay --top-module tb_seq \
	    -Mdir $(@D) -o tb_seq tb_seq.sv $(RTL) > $(@D)/build.log 2>&1 \
	    || { cat $(@D)/build.log; exit 1; }

$(BUILD)/logic/tb_seq_model/tb_seq_model: tb_seq_model.sv $(RTL) $(MODEL) Makefile
	mkdir -p $(@D)
	$(VERILATOR) --binary --timing --sched-zero-delay --top-module tb_seq_model \
	    -Mdir $(@D) -o tb_seq_model tb_seq_model.sv $(RTL) $(MODEL) > $(@D)/build.log 2>&1 \
	    || { cat $(@D)/build.log; exit 1; }

reset:
	mkdir -p $(BUILD)/reset
	$(IVERILOG) -g2012 -Wall -s tb_reset -o $(BUILD)/reset/tb_reset.vvp tb_reset.v $(RTL)
	$(VVP) -n $(BUILD)/reset/tb_reset.vvp

clean:
	rm -rf $(BUILD)
