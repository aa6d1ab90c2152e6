# ==============================================================================
# Makefile                       builds netlists, controller and reports
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/ihp-sg13g2
BUILD     := build
NETLIST   := $(BUILD)/netlist
PYTHON    ?= python3

CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))

XSCHEM_TCL := set top_is_subckt 1; set undo_type memory; \
              append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells/devices:$(CURDIR)/cells

.PHONY: all netlist sim test clean

all: netlist layout cosim power

# ------------------------------------------------------------------ netlists
netlist: $(NETLISTS)

$(NETLIST)/%.spice: cells/%.sch $(wildcard cells/devices/*.sym)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem --rcfile $(KIT)/libs.tech/xschem/xschemrc -n -s -q -x \
	    --tcl '$(XSCHEM_TCL)' -o $(CURDIR)/$(NETLIST) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $<"; rm -f $@; exit 1; }

# ------------------------------------------------------------------ layouts
LAYOUT       := $(BUILD)/layout
LAYOUT_CELLS := delay_lines vernier_rings
LAYOUT_GDS   := $(addprefix $(LAYOUT)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
MAGICRC      := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: $(LAYOUT_GDS)

# The script writes both cells into the folder that Magic runs in. Magic
# exits 0 after a script error, so the rule checks for each GDS itself.
$(LAYOUT_GDS) &: scripts/layout/madtdc_layout.tcl
	@mkdir -p $(LAYOUT) && rm -f $(LAYOUT_GDS)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	    > madtdc_layout.log 2>&1 < /dev/null
	@for gds in $(LAYOUT_GDS); do \
	    test -s $$gds || { cat $(LAYOUT)/madtdc_layout.log; echo "magic wrote no $$gds"; exit 1; }; \
	done

# ------------------------------------------------------------------ layout pictures
PYTHON_EXE ?= python3

.PHONY: layout-png
layout-png: $(addprefix doc/img/,$(addsuffix _layout.png,$(LAYOUT_CELLS)))

doc/img/%_layout.png: $(LAYOUT)/%.gds scripts/layout/layout_png.py
	@mkdir -p doc/img
	$(PYTHON_EXE) scripts/layout/layout_png.py $< $@

# ------------------------------------------------------------------ datasheet plots
# The curves are drawn from the run folders of a sign-off and of the
# comparator sweep, and the target fails while any of them is missing.
SIGNOFF_RUNS ?= $(BUILD)/signoff/madtdc
SWEEP_RUNS   ?= $(BUILD)/signoff/madtdc.sim.comparator

.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_RUNS) --sweep $(SWEEP_RUNS)

# ------------------------------------------------------------------ controller co-simulation
COSIM    := $(BUILD)/cosim
CTRL_RTL := rtl/madtdc_ctrl.sv rtl/madtdc_cosim.sv

.PHONY: cosim
cosim: $(COSIM)/madtdc_cosim.so $(COSIM)/madtdc_cosim.inc

# vlnggen names its library after a .v source, so a .sv build comes out as
# .so and is renamed. spice/madtdc_ctrl.spice relies on the word order.
$(COSIM)/madtdc_cosim.so: $(CTRL_RTL)
	@rm -rf $(COSIM)/vlnggen && mkdir -p $(COSIM)/vlnggen
	cd $(COSIM)/vlnggen && ngspice vlnggen -- --top-module madtdc_cosim \
	    $(addprefix $(CURDIR)/,$(CTRL_RTL)) > vlnggen.log 2>&1
	@test -s $(COSIM)/vlnggen/.so || { cat $(COSIM)/vlnggen/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	@tr -d '\n' < $(COSIM)/vlnggen/_obj_dir/outputs.h | grep -q 'word3,.*word2,.*word1,.*word0,' \
	    || { echo "unexpected output order in $(COSIM)/vlnggen/_obj_dir/outputs.h"; exit 1; }
	mv $(COSIM)/vlnggen/.so $@

$(COSIM)/madtdc_cosim.inc: $(COSIM)/madtdc_cosim.so
	echo '.param madtdc_cosim_library = "$(CURDIR)/$<"' > $@

# ------------------------------------------------------------------ controller checks
CTRL := $(BUILD)/ctrl

.PHONY: ctrl-bench ctrl-check reset-test power

ctrl-bench: rtl/madtdc_ctrl.sv tests/ctrl/tb_madtdc_ctrl.sv
	@mkdir -p $(CTRL)
	iverilog -g2012 -o $(CTRL)/tb_madtdc_ctrl tests/ctrl/tb_madtdc_ctrl.sv rtl/madtdc_ctrl.sv
	vvp -n $(CTRL)/tb_madtdc_ctrl

# The same bench as a test that fails on any failed check.
ctrl-check: rtl/madtdc_ctrl.sv tests/ctrl/tb_madtdc_ctrl.sv
	@mkdir -p $(CTRL)
	iverilog -g2012 -o $(CTRL)/tb_madtdc_ctrl tests/ctrl/tb_madtdc_ctrl.sv rtl/madtdc_ctrl.sv
	vvp -n $(CTRL)/tb_madtdc_ctrl > $(CTRL)/check.log
	@cat $(CTRL)/check.log
	@grep -q '^failures = 0$$' $(CTRL)/check.log || { echo "controller bench failed"; exit 1; }

reset-test: rtl/madtdc_ctrl.sv tests/ctrl/tb_reset.sv
	@mkdir -p $(CTRL)
	iverilog -g2012 -o $(CTRL)/tb_reset tests/ctrl/tb_reset.sv rtl/madtdc_ctrl.sv
	vvp -n $(CTRL)/tb_reset

# ------------------------------------------------------------------ controller power
power: $(BUILD)/power/controller.txt

$(BUILD)/power/controller.txt: rtl/madtdc_ctrl.sv scripts/controller_power.py \
                               scripts/controller_power.tcl scripts/controller_power_tb.sv
	$(PYTHON) scripts/controller_power.py

# ------------------------------------------------------------------ controller layout
# The figures are kept from the last run whose inputs are unchanged, because
# the flow takes over half an hour on two threads.
FLOW_FIGURES := $(BUILD)/flow_figures.txt

.PHONY: flow
flow: $(FLOW_FIGURES)
	@cat $<

$(FLOW_FIGURES): rtl/madtdc_ctrl.sv $(wildcard flow/*)
	@mkdir -p $(BUILD)
	$(PYTHON) flow/run.py > $@.part
	@mv $@.part $@

# ------------------------------------------------------------------ long sweeps
LONG := benches/long/madtdc_long.toml

.PHONY: vernier-sweep ring-mismatch msb crossings noise-transient agreement comparator-sweep

vernier-sweep: all
	signoff sim -j 2 $(LONG) vernier_sweep --corner tt,slow

ring-mismatch: all
	signoff sim -j 2 $(LONG) rings --corner tt,slow,fast --samples 10

msb: all
	signoff sim -j 2 $(LONG) msb --corner tt,slow,fast

comparator-sweep: all
	signoff sim -j 3 signoff/madtdc.toml comparator --corner tt,slow,fast --at vin_mv=0.3,0.9,3,10,30

agreement: all
	signoff sim -j 2 $(LONG) agreement --corner tt,slow,fast

noise-transient: all
	signoff sim $(LONG) noise_transient --corner tt

CROSSINGS := benches/long/crossings.toml

crossings: all
	for bench in comparator rings settling sampling; do \
	    signoff sim -j 2 $(CROSSINGS) $$bench --corner fast_low,slow_bcs,fast_wcs || exit 1; \
	done

# ------------------------------------------------------------------ runs
sim: all
	signoff sim signoff/madtdc.toml conversion --corner tt

test: ctrl-check
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
