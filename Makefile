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

.PHONY: all netlist test clean

all: netlist

# ------------------------------------------------------------------ netlists
netlist: $(NETLISTS)

$(NETLIST)/%.spice: cells/%.sch $(wildcard cells/devices/*.sym)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem --rcfile $(KIT)/libs.tech/xschem/xschemrc -n -s -q -x \
	    --tcl '$(XSCHEM_TCL)' -o $(CURDIR)/$(NETLIST) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $<"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
