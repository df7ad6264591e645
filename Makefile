PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := bias_mirror preamp pa_core bb_ladder bb_buffer trim_comparator
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
RTL      := rtl/trim_sar.sv rtl/code_override.sv

.PHONY: all netlists rtl test signoff trimtone clean

all: netlists rtl

netlists: $(NETLISTS)

# Each cell is netlisted on its own, so several xschem runs never share undo files.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

rtl: $(BUILD)/rtl/trim_sar.vvp

$(BUILD)/rtl/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/cumbodytrim.toml

trimtone: all
	signoff sim signoff/cumbodytrim.toml trimtone --corner tt

clean:
	rm -rf $(BUILD)
