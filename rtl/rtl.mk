# ==============================================================================
# rtl.mk     logic build, co-simulation library and lint
# ==============================================================================

BUILD   ?= build
RTL_DIR := rtl
RTL_OUT := $(BUILD)/rtl

# Package first, top last
RTL_CORE := $(addprefix $(RTL_DIR)/, \
  luzrc_p5_pkg.sv \
  luzrc_sync.sv \
  luzrc_reset_sync.sv \
  luzrc_regs.sv \
  luzrc_fine_loop.sv \
  luzrc_b_track.sv \
  luzrc_target.sv \
  luzrc_dtc_cal.sv \
  luzrc_sequencer.sv \
  luzrc_logic.sv)

RTL_COSIM := $(RTL_CORE) $(RTL_DIR)/luzrc_cosim.sv

# Port order that the d_cosim bit lists in the benches rely on
RTL_COSIM_INPUTS  := control_in:28 preset_in:28 preset_codes_in:27
RTL_COSIM_OUTPUTS := codes_out:28 status_out:27 loop_out:21 phase_out:27

.PHONY: rtl rtl-lint

rtl: $(RTL_OUT)/luzrc_cosim.so

# ------------------------------------------------------------------------------
# d_cosim library through vlnggen
# ------------------------------------------------------------------------------

# vlnggen names its output after the first .v argument, and with none it
# writes a bare ".so", which is renamed here. The port lists that it
# generates are compared with the documented order, because the shim maps
# d_cosim bits to ports in that order.
$(RTL_OUT)/luzrc_cosim.so: $(RTL_COSIM) $(RTL_DIR)/rtl.mk
	rm -rf $(RTL_OUT)/vlnggen
	mkdir -p $(RTL_OUT)/vlnggen
	cd $(RTL_OUT)/vlnggen && ngspice -- vlnggen --top-module luzrc_cosim \
	  $(abspath $(RTL_COSIM)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(RTL_OUT)/vlnggen/.so || { cat $(RTL_OUT)/vlnggen/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	@inputs=$$(sed -n 's/^VL_DATA(,\([a-z_]*\),\([0-9]*\),0)$$/\1:\2/p' $(RTL_OUT)/vlnggen/_obj_dir/inputs.h | xargs); \
	  outputs=$$(sed -n 's/^VL_DATA(,\([a-z_]*\),\([0-9]*\),0)$$/\1:\2/p' $(RTL_OUT)/vlnggen/_obj_dir/outputs.h | xargs); \
	  test "$$inputs" = "$(RTL_COSIM_INPUTS)" || { echo "d_cosim inputs are '$$inputs'"; exit 1; }; \
	  test "$$outputs" = "$(RTL_COSIM_OUTPUTS)" || { echo "d_cosim outputs are '$$outputs'"; exit 1; }
	mv $(RTL_OUT)/vlnggen/.so $@

# ------------------------------------------------------------------------------
# Lint and synthesis check
# ------------------------------------------------------------------------------

rtl-lint: $(RTL_COSIM)
	verilator --lint-only -Wall --top-module luzrc_logic $(RTL_CORE)
	verilator --lint-only -Wall --top-module luzrc_cosim $(RTL_COSIM)
	@mkdir -p $(RTL_OUT)
	TMPDIR=/tmp yosys -q -l $(RTL_OUT)/synth.log \
	  -p "read_slang $(RTL_CORE); synth -top luzrc_logic; select -assert-none t:\$$*latch*; stat" > /dev/null
	@grep -A40 '^3. Printing statistics' $(RTL_OUT)/synth.log | grep -E '^ +[0-9]+ +cells$$'
