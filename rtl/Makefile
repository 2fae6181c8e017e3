# rtl/Makefile: the wake-up sequencer's builds and benches.
#
#   make -C rtl cosim   shared library for ngspice's d_cosim (ngspice vlnggen,
#                       Verilator): build/rtl/trokel_seq_cosim.so
#   make -C rtl logic   self-checking Verilator bench; prints "failures = N"
#   make -C rtl reset   Icarus reset test; prints "unknowns = N"
#   make -C rtl lint    Verilator lint of the RTL, every warning on
#   make -C rtl clean   removes build/rtl
#
# Paths are relative to this folder; the output goes to build/rtl under the
# project root. Tool logs stay in build/rtl and are printed only on failure,
# so that a bench's output holds its figure and its diagnostics alone.

BUILD    := ../build/rtl
RTL      := trokel_seq.sv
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

# The bench's own build is quiet; its run prints the checks and the figure.
logic: $(BUILD)/logic/tb_seq
	$(BUILD)/logic/tb_seq +verilator+quiet

$(BUILD)/logic/tb_seq: tb_seq.sv $(RTL) Makefile
	mkdir -p $(BUILD)/logic
	$(VERILATOR) --binary --timing --sched-zero-delay --top-module tb_seq \
	    -Mdir $(BUILD)/logic -o tb_seq tb_seq.sv $(RTL) > $(BUILD)/logic/build.log 2>&1 \
	    || { cat $(BUILD)/logic/build.log; exit 1; }

reset:
	mkdir -p $(BUILD)/reset
	$(IVERILOG) -g2012 -Wall -s tb_reset -o $(BUILD)/reset/tb_reset.vvp tb_reset.v $(RTL)
	$(VVP) -n $(BUILD)/reset/tb_reset.vvp

clean:
	rm -rf $(BUILD)
