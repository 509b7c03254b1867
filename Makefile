# ==============================================================================
# Makefile     luzrc build, benches and tests
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   := $(VENV)/bin/python
RUN      := PATH=$(abspath $(VENV))/bin:$$PATH

LEAVES := luzrc_bias luzrc_dac luzrc_ring luzrc_div32 luzrc_drvref luzrc_drv \
          luzrc_ppf_a luzrc_ppf_b luzrc_zcd luzrc_sampler luzrc_selector \
          luzrc_dtc luzrc_outbuf luzrc_ldo

NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist rtl test loop loop-approach loop-window32 supply supply-mismatch band plots signoff clean

all: netlist rtl

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# Each run gets its own undo store, because parallel xschem runs share ~/.xschem.
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

include rtl/rtl.mk

# ------------------------------------------------------------------------------
# Benches, plots, tests and sign-off
# ------------------------------------------------------------------------------

SIMDIR := $(BUILD)/signoff/luzrc.sim

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# signoff sim exits 1 when any row misses (spur, relock and the stretch row
# among them), so the targets judge the lock rows from the values they wrote.
# The sign-off run holds the in-lock run at tt; make loop runs the chain
# with it at ss and ff.
LOOP_CORNERS := ss ff

loop: netlist rtl $(PYTHON)
	@for corner in $(LOOP_CORNERS); do \
	  $(RUN) signoff sim benches/loop-inlock.toml loop --corner $$corner -D in_lock=$$corner \
	    --out $(BUILD)/signoff/inlock-$$corner || true; \
	done
	@failed=0; for corner in $(LOOP_CORNERS); do \
	  $(PYTHON) -m luzrc.values $(BUILD)/signoff/inlock-$$corner/spec/values.csv lock_corners \
	    "loop.locked at $$corner" 1 || failed=1; \
	done; exit $$failed

# The in-lock run 6 codes above its reference code, which must step toward
# it into the limit cycle, and a 32-cycle in-lock run for the drive rate's
# lower sub-multiples, each at tt with the whole chain before it.
loop-approach: netlist rtl $(PYTHON)
	$(RUN) signoff sim benches/loop-inlock.toml loop --corner tt \
	  -D lock_start=6 --out $(BUILD)/signoff/approach || true
	@$(PYTHON) -m luzrc.values $(BUILD)/signoff/approach/spec/values.csv lock_typical \
	  "loop.locked from 6 codes above at tt" 1

loop-window32: netlist rtl $(PYTHON)
	$(RUN) signoff sim benches/loop-inlock.toml loop --corner tt \
	  -D lock_window=32 --out $(BUILD)/signoff/window32 || true
	@$(PYTHON) -m luzrc.values $(BUILD)/signoff/window32/spec/values.csv spur \
	  "loop.spur_rejection_db over 32 cycles at tt"

# The supply bench runs in the sign-off run; make supply runs it alone from the
# same configuration. Every corner runs whatever the one before it gave, and
# the target fails only when a corner left no supply_shift value. The row on
# mismatch samples at tt has no room in the sign-off run, so it runs from
# benches/supply.toml.
SUPPLY_CORNERS := tt ss ff

supply: netlist rtl $(PYTHON)
	@for corner in $(SUPPLY_CORNERS); do \
	  $(RUN) signoff sim signoff/luzrc.toml supply --corner $$corner \
	    --out $(BUILD)/signoff/supply-$$corner || true; \
	done
	@missing=0; for corner in $(SUPPLY_CORNERS); do \
	  $(PYTHON) -m luzrc.values $(BUILD)/signoff/supply-$$corner/spec/values.csv supply_shift \
	    "supply.shift_ppm at $$corner" || missing=1; \
	done; exit $$missing

supply-mismatch: netlist rtl $(PYTHON)
	$(RUN) signoff sim benches/supply.toml supply --corner tt \
	  --out $(BUILD)/signoff/supply-mismatch || true
	@$(PYTHON) -m luzrc.values $(BUILD)/signoff/supply-mismatch/spec/values.csv \
	  supply_shift_mismatch "supply.shift_ppm on mismatch samples at tt"

band: netlist $(PYTHON)
	$(RUN) signoff sim signoff/luzrc.toml band --corner tt

plots: $(PYTHON)
	$(PYTHON) -m luzrc.plots $(SIMDIR).loop/spec/loop/tt $(SIMDIR).band/spec/band/tt doc/plots

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl $(PYTHON)
	$(RUN) signoff run signoff/luzrc.toml

clean:
	rm -rf $(BUILD)
