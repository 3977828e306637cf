ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
SKY130 := $(PDK_ROOT)/sky130A
XSCHEMRC := $(SKY130)/libs.tech/xschem/xschemrc
MAGICRC := $(SKY130)/libs.tech/magic/sky130A.magicrc

BUILD := build
CELLS := cells/sky130A

.PHONY: all netlists layout test clean

all: netlists layout

netlists: $(BUILD)/xschem/hydsa_bitcell.spice

layout: $(BUILD)/magic/hydsa_bitcell.mag $(BUILD)/magic/hydsa_bitcell_tile.mag

# xschem exits 1 without a netlist when HOME has no .xschem
$(BUILD)/xschem/%.spice: $(CELLS)/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set lvs_netlist 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

$(BUILD)/magic/%.mag: $(CELLS)/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) < /dev/null > $*.magic.log 2>&1 \
	  || { cat $*.magic.log; exit 1; }
	@test -s $@ && test -s $(BUILD)/magic/$*.gds || { cat $(BUILD)/magic/$*.magic.log; exit 1; }
	@grep -q '^drc: 0 kinds' $(BUILD)/magic/$*.magic.log || { cat $(BUILD)/magic/$*.magic.log; exit 1; }

# abutment fixture: four cells, upper row mirrored, flattened
$(BUILD)/magic/hydsa_bitcell_tile.mag: tests/cases/hydsa_bitcell_tile.tcl $(BUILD)/magic/hydsa_bitcell.mag
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) < /dev/null > hydsa_bitcell_tile.magic.log 2>&1 \
	  || { cat hydsa_bitcell_tile.magic.log; exit 1; }
	@grep -q '^drc: 0 kinds' $(BUILD)/magic/hydsa_bitcell_tile.magic.log \
	  || { cat $(BUILD)/magic/hydsa_bitcell_tile.magic.log; exit 1; }

test: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/sa_col4_sky130.toml || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== tests/misses"; cat tests/misses; \
	exit $$status

clean:
	rm -rf $(BUILD)
