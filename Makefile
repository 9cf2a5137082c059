# lombal build, tests and sign-off

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= function
CORNER ?= tt

.PHONY: all netlist layout typical sim signoff test check crossings gmid oppoint clean

all: netlist

# NETLISTS
netlist: $(NETLISTS)

# Several xschem runs that start together need an undo buffer in memory and a folder under HOME.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no .subckt $*"; exit 1; }

# LAYOUT
layout: netlist build/layout/lombal_core.gds

# Magic reloads a .mag of the same name from its working folder, so each run starts in an empty one.
build/layout/lombal_core.gds: layout/lombal_core.tcl layout/extblock.py
	rm -rf build/layout/magic
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/lombal_core.tcl </dev/null
	mv build/layout/magic/lombal_core.gds $@
	$(PYTHON_EXE) layout/extblock.py $@

# SIMULATION
typical: netlist layout
	signoff sim signoff/lombal.toml function --corner tt

sim: netlist layout
	signoff sim signoff/lombal.toml $(BENCH) --corner $(CORNER)

signoff: netlist layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# TESTS
test:
	tclsh tests/all.tcl

check: signoff test

# CROSSINGS
CROSSINGS := ss_lowrc_cold,ff_highrc_cold,tt_highrc_hot,ff_highrc_hot,ss_lowrc_hot

crossings: netlist layout
	signoff sim aids/lombal_crossings.toml ac sparam noise startup --corner $(CROSSINGS) --samples 0 -j 4

# DESIGN AIDS
gmid:
	tclsh scripts/gmid.tcl build/gmid

# Per-device operating point on the schematic, which the judged benches cannot read once the core is extracted.
oppoint: netlist
	signoff sim aids/lombal_aids.toml oppoint --schematic --corner $(CORNER)
	@grep -vE '^(Doing analysis|Using SPARSE|Note:|No\. of Data|Warning|[[:space:]]*$$)' build/signoff/lombal_aids.sim.oppoint/spec/oppoint/$(CORNER)/run.log

clean:
	rm -rf build
