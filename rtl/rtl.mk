# Icarus builds of the Sectick logic and its benches

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall

RTL_DIR   := build/rtl
RTL_CORE  := rtl/encoder.sv rtl/readout.sv
RTL_BENCH := tb_encoder tb_readout tb_reset

$(RTL_DIR):
	mkdir -p $@

# the model that ngspice loads through d_cosim
$(RTL_DIR)/sectick_logic.vvp: $(RTL_CORE) rtl/sectick_logic.sv | $(RTL_DIR)
	$(IVERILOG) $(IVFLAGS) -s sectick_logic -o $@ $^

$(RTL_DIR)/tb_encoder.vvp: rtl/encoder.sv rtl/tb/tb_encoder.sv | $(RTL_DIR)
	$(IVERILOG) $(IVFLAGS) -s tb_encoder -o $@ $^

$(RTL_DIR)/tb_readout.vvp: $(RTL_CORE) rtl/tb/tb_readout.sv | $(RTL_DIR)
	$(IVERILOG) $(IVFLAGS) -s tb_readout -o $@ $^

$(RTL_DIR)/tb_reset.vvp: $(RTL_CORE) rtl/sectick_logic.sv rtl/tb/tb_reset.sv | $(RTL_DIR)
	$(IVERILOG) $(IVFLAGS) -s tb_reset -o $@ $^

.PHONY: rtl rtl-check
rtl: $(RTL_DIR)/sectick_logic.vvp

# each bench prints its count line and stops with a non-zero status on a failure
rtl-check: rtl $(RTL_BENCH:%=$(RTL_DIR)/%.vvp)
	@set -e; for bench in $(RTL_BENCH); do \
		echo "== $$bench"; $(VVP) -n $(RTL_DIR)/$$bench.vvp; \
	done
