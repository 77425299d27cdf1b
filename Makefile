# ============================================================================
# Makefile  netlists, modulator model, benches and sign-off
# ============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= ihp-sg13g2
export PDK_ROOT PDK

BUILD      := build
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG     := signoff/nermash.toml
CORNER     ?= tt

CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL        := rtl/mash111.sv rtl/divctl.sv rtl/mod_cosim.sv

.PHONY: all netlists rtl vco mmd dcc pump power loop loop-timing run test pytest signoff clean

all: netlists rtl

# ---- xschem netlists ----
netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# ---- modulator for d_cosim ----
rtl: $(BUILD)/rtl/mod_cosim.vvp $(BUILD)/rtl/loop_cosim.vvp

$(BUILD)/rtl/mod_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s mod_cosim $(RTL)

# the behavioural divider shares the modulator's one d_cosim instance
$(BUILD)/rtl/loop_cosim.vvp: rtl/mash111.sv rtl/divctl.sv benches/behavioural/divider_model.sv benches/behavioural/loop_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s loop_cosim $^

# ---- benches, one corner ----
vco mmd dcc pump power loop: all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

loop-timing: all
	python3 benches/loop_timing.py

# ---- the locked loop at tt, with its plot ----
run: all
	python3 benches/loop.py --standalone --corner tt --plot doc/lock_transient.png

# ---- tests ----
pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all pytest
	signoff run $(CONFIG); status=$$?; echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
