PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/teamclock.toml
LEAVES := bias vco div2 pfd cp ugb lpf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist test tuning divider phases drift model loop loop-split logic rtl crossings extremes signoff plots clean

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

tuning divider phases drift model: netlist
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

# the whole loop on transistors for 3 us, the main job; CI runs the two shorter runs instead
loop: netlist
	TEAMCLOCK_LOOP=single signoff sim $(CONFIG) loop --corner $(or $(CORNER),tt)

# the two shorter runs, as CI runs them
loop-split: netlist
	signoff sim $(CONFIG) loop --corner $(or $(CORNER),tt) --out build/signoff/loop-split

logic:
	signoff sim $(CONFIG) logic

# reset test and synthesis check of pll_ctrl
rtl:
	TMPDIR=/tmp $(PYTHON) -m teamclock.rtl

# loop gain at the crossings of the ranges, once, outside CI
crossings: netlist
	signoff sim $(CONFIG) model --corner slow --at temp=-40 --out build/signoff/crossing-cold
	signoff sim $(CONFIG) model --corner fast --at temp=125 --at vdd=1.14 --out build/signoff/crossing-hot

# the ring's extremes held in teamclock/divider.py, after any change to the vco
extremes: netlist
	TEAMCLOCK_TUNING=extremes signoff sim $(CONFIG) tuning --corner tt,slow,fast,skew_sf,skew_fs -j 1 --out build/signoff/extremes

signoff: netlist
	signoff run $(CONFIG)

# reads the tt runs that make tuning, make model and make loop leave in build/signoff
plots:
	$(PYTHON) -m teamclock.plots

clean:
	rm -rf build
