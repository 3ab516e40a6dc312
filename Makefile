# brisqm: the specification's targets, plus netlist, test and check.
# Run from the project's root. Nothing here writes outside build/.

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := brisqm_core brisqm_tia brisqm_dac brisqm_comp brisqm_bias
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
SIGNOFF    := signoff
CONFIG     := signoff/brisqm.toml

.PHONY: netlist
netlist: $(NETLISTS)

# xschem writes the top cell's .subckt and .ends as comments; restore them so that
# the file can be included as it is by the block decks under benches/cells.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/xschem/raw $< >build/xschem/$*.xschem.txt 2>&1 || { cat build/xschem/$*.xschem.txt; exit 1; }
	@test -s build/xschem/raw/$*.spice || { echo "netlist: xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/raw/$*.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: no .subckt $* in $@"; exit 1; }
