# SABIT: build the leaf netlists from the xschem schematics, run the sign-off and the tests.
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/sabit_*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

.PHONY: all netlists check train test clean
all: netlists

netlists: $(NETLISTS)

# xschem writes each leaf as a .subckt in the port order of its symbol
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the whole sign-off, every configuration in signoff/
check: netlists
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

# the main job: the whole channel fed 1,2,3,1,2,3 photoelectrons at the typical corner
train: netlists
	signoff sim signoff/sabit.toml train --corner typ

# the measurement scripts' tests (tcltest)
test:
	tclsh tests/all.tcl

clean:
	rm -rf build
