PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/teamclock.toml
LEAVES := bias vco div2 pfd cp ugb lpf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist test tuning phases drift loop loop-split signoff plots clean

all: netlist

netlist: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || (echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1)

test:
	$(PYTHON) -m pytest -q

tuning phases drift loop: netlist
	signoff sim $(CONFIG) $@ --corner tt

# the settling run with a fitted oscillator and 40 cycles on transistors, in place of the 3 us run
loop-split: netlist
	TEAMCLOCK_LOOP=split signoff sim $(CONFIG) loop --corner $(or $(CORNER),tt) --out build/signoff/loop-split

signoff: netlist
	signoff run $(CONFIG)

# reads the tt runs that make tuning and make loop leave in build/signoff
plots:
	$(PYTHON) -m teamclock.plots

clean:
	rm -rf build
