# Icarus and Verilator builds of the Sectick logic and its benches

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
IVFLAGS   := -g2012 -Wall

RTL_DIR   := build/rtl
RTL_CORE    := rtl/encoder.sv rtl/readout.sv
RTL_DIGITAL := $(RTL_CORE) rtl/histogram.sv rtl/calibration.sv rtl/sectick_digital.sv
RTL_MODEL   := model/sectick_model.sv
RTL_BENCH   := tb_encoder tb_readout tb_reset tb_digital_reset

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

$(RTL_DIR)/tb_digital_reset.vvp: $(RTL_DIGITAL) rtl/tb/tb_digital_reset.sv | $(RTL_DIR)
	$(IVERILOG) $(IVFLAGS) -s tb_digital_reset -o $@ $^

# the logic around the model: the logic bench's cases
$(RTL_DIR)/tb_calibration.vvp: $(RTL_DIGITAL) $(RTL_MODEL) rtl/tb/tb_calibration.sv | $(RTL_DIR)
	$(IVERILOG) $(IVFLAGS) -s tb_calibration -o $@ $^

# The logic bench's cases run in a Verilator build, since a calibration takes about 5 s a pass
# in Icarus. The bench is two-state there; the reset test stays in Icarus. Every delay in the
# bench and the model is positive, so zero delays are left out of the schedule, which saves
# about a seventh of the run time.
VERILATOR_DIR   := $(RTL_DIR)/verilator
VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay --top-module tb_calibration \
                   -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY --build-jobs 2 \
                   -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1"

$(VERILATOR_DIR)/Vtb_calibration: $(RTL_DIGITAL) $(RTL_MODEL) rtl/tb/tb_calibration.sv | $(RTL_DIR)
	$(VERILATOR) $(VERILATOR_FLAGS) -Mdir $(VERILATOR_DIR) $^ > $(RTL_DIR)/verilator.log 2>&1 || \
		{ tail -20 $(RTL_DIR)/verilator.log; exit 1; }
	cat $^ | sha256sum | cut -d' ' -f1 > $(VERILATOR_DIR)/sources.sha256

# the model bench's calibration and random hits, several times faster than in Icarus
MODEL_RUN_DIR := $(RTL_DIR)/model_run

$(MODEL_RUN_DIR)/Vmodel_run: $(RTL_DIGITAL) $(RTL_MODEL) model/model_run.sv | $(RTL_DIR)
	$(VERILATOR) $(subst tb_calibration,model_run,$(VERILATOR_FLAGS)) -Mdir $(MODEL_RUN_DIR) $^ \
		> $(RTL_DIR)/model_run.log 2>&1 || { tail -20 $(RTL_DIR)/model_run.log; exit 1; }

.PHONY: rtl rtl-check rtl-synth
rtl: $(RTL_DIR)/sectick_logic.vvp $(RTL_DIR)/tb_calibration.vvp \
     $(VERILATOR_DIR)/Vtb_calibration $(MODEL_RUN_DIR)/Vmodel_run

# the placed logic through Yosys, as a check that it synthesises
rtl-synth: | $(RTL_DIR)
	yosys -q -l $(RTL_DIR)/synth.log -p "read_slang $(RTL_DIGITAL); synth -top sectick_digital; stat"

# each bench prints its count line and stops with a non-zero status on a failure
rtl-check: rtl $(RTL_BENCH:%=$(RTL_DIR)/%.vvp)
	@set -e; for bench in $(RTL_BENCH); do \
		echo "== $$bench"; $(VVP) -n $(RTL_DIR)/$$bench.vvp; \
	done
