PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := bias_mirror preamp pa_core bb_ladder bb_buffer trim_comparator
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
space    := $(subst ,, )
INSTANCE := $(subst $(space),|,$(CELLS))
VLNGGEN  ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

.PHONY: all netlists rtl test signoff trimtone model logic flow plots crossings lowstep twotone clean

all: netlists rtl layout

netlists: $(NETLISTS) $(CELLS:%=$(BUILD)/xschem/%_schematic.spice) $(BUILD)/spice/cumbodytrim_schematic.spice

# Each cell is netlisted on its own, so several xschem runs never share undo files.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# The schematic mu row keeps every block's schematic under another name, since the blocks
# themselves run extracted.
$(BUILD)/xschem/%_schematic.spice: $(BUILD)/xschem/%.spice
	sed 's/^\*\*\.subckt $* /**.subckt $*_schematic /' $< > $@

$(BUILD)/spice/cumbodytrim_schematic.spice: spice/cumbodytrim.spice
	@mkdir -p $(@D)
	sed -E 's/ ($(INSTANCE))$$/ \1_schematic/' $< > $@
	@test $$(grep -cE ' ($(INSTANCE))_schematic$$' $@) -eq $(words $(CELLS)) || { echo "$@: not every block renamed"; rm -f $@; exit 1; }

rtl: $(BUILD)/rtl/trim_sar_cosim.so

# ngspice's vlnggen names the library after the first source and only takes files ending in .v.
$(BUILD)/rtl/trim_sar_cosim.so: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	@rm -rf $(BUILD)/rtl/verilator && mkdir -p $(BUILD)/rtl/verilator
	cp rtl/trim_sar_cosim.sv $(BUILD)/rtl/verilator/trim_sar_cosim.v
	cp rtl/trim_sar.sv $(BUILD)/rtl/verilator/trim_sar.v
	cd $(BUILD)/rtl/verilator && ngspice -b $(VLNGGEN) trim_sar_cosim.v trim_sar.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(BUILD)/rtl/verilator/trim_sar_cosim.so || { cat $(BUILD)/rtl/verilator/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	cp $(BUILD)/rtl/verilator/trim_sar_cosim.so $@

# Each drawn block has its own script, which writes its GDS (and pa_core's also its merged extraction).
DRAWN   := pa_core preamp bias_mirror trim_comparator bb_ladder bb_buffer
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard $(DRAWN:%=layout/%.tcl)))

.PHONY: layout
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > $(@D)/magic_$*.log 2>&1
	@grep -q "Generating output for cell $*" $(@D)/magic_$*.log && test -s $@ || { tail -20 $(@D)/magic_$*.log; echo "$@: not written"; exit 1; }

test: all
	python3 -m pytest -q tests

signoff: all
	for block in $(DRAWN); do signoff run signoff/$$block.toml || exit 1; done
	signoff run signoff/cumbodytrim.toml

trimtone: all
	signoff sim signoff/cumbodytrim.toml trimtone --corner tt

model: all
	signoff sim signoff/cumbodytrim.toml model --corner ss

logic:
	signoff sim signoff/cumbodytrim.toml logic --corner tt

flow:
	signoff sim signoff/cumbodytrim.toml flow --corner tt

# Datasheet plots from the last whole signoff run; RUN names it on each plot.
plots:
	@test -n "$(RUN)" || { echo "make plots RUN='signoff run at COMMIT'"; exit 1; }
	python3 scripts/plot_datasheet.py $(BUILD)/signoff/cumbodytrim --label "$(RUN)"
	$(or $(PYTHON_EXE),python3) scripts/plot_layout.py

crossings: netlists layout
	python3 scripts/crossings.py -j 3

# Recorded runs that CI leaves out; each writes build/records/NAME/results.md.
lowstep twotone: all
	python3 scripts/records.py $@ -j 3

clean:
	rm -rf $(BUILD)
