PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/teamclock.toml
LEAVES := bias vco div2 pfd cp ugb lpf vmon reg
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CROSSING_CONFIG := bench/crossings.toml
CROSSINGS := ss_cold ff_hot_low tt_rc_wcs tt_rc_bcs ss_rc_bcs ff_rc_wcs

.PHONY: all netlist layout layout-plot test tuning divider phases drift startup model regulator loop loop-split datasheet flow logic rtl crossings extremes signoff plots clean

all: netlist layout

netlist: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || (echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1)

# the drawn cells, from the kit's PCells
DRAWN := vco div2 pfd
layout: $(DRAWN:%=build/layout/%.gds)

# the kit's PCell library writes its preprocessed code under a fixed name in TMPDIR, so every run gets
# a TMPDIR of its own; layouts built at once in the sign-off's copies otherwise remove each other's file
build/layout/%.gds: layout/%.py build/xschem/%.spice
	@mkdir -p $(@D)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -rd netlist=build/xschem/$*.spice -rd gds=$@ -r layout/$*.py; \
	  status=$$?; rm -rf $$scratch; exit $$status

test:
	$(PYTHON) -m pytest -q

tuning divider phases drift startup model regulator: netlist layout
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

# the whole loop on transistors for 3 us, the main job; CI runs the two shorter runs instead
loop: netlist layout
	TEAMCLOCK_LOOP=single signoff sim $(CONFIG) loop --corner $(or $(CORNER),tt)

# the two shorter runs, as CI runs them
loop-split: netlist layout
	signoff sim $(CONFIG) loop --corner $(or $(CORNER),tt) --out build/signoff/loop-split

# RUN names the run whose report is read, for example RUN="fresh-clone run of .ci/run on abc1234"
datasheet:
	@test -n "$(RUN)" || (echo "make datasheet needs RUN, the run that made the report"; exit 1)
	$(PYTHON) -m teamclock.datasheet --run "$(RUN)"

flow:
	SIGNOFF_DIR=build/flow $(PYTHON) flow/flow.py

logic:
	signoff sim $(CONFIG) logic

# reset test and synthesis check of pll_ctrl
rtl:
	TMPDIR=/tmp $(PYTHON) -m teamclock.rtl

# each block's shortest run at the crossings of the ranges, the ring's start-up, the window monitor,
# the tuning curves, the phase spacing and the loop gain at each, once, outside CI; make -j3 -k
# crossings keeps to three ngspice runs at once and finishes every corner
crossings: $(foreach kind,crossing crossing-model crossing-startup crossing-window crossing-tuning crossing-phases crossing-regulator crossing-divider crossing-detector,$(CROSSINGS:%=$(kind)-%))

crossing-%: netlist layout
	signoff sim $(CROSSING_CONFIG) crossings --corner $* --out build/crossings/$*

crossing-model-%: netlist layout
	signoff sim $(CROSSING_CONFIG) model --corner $* --out build/crossings/model-$*

crossing-startup-%: netlist layout
	signoff sim $(CROSSING_CONFIG) startup --corner $* --out build/crossings/startup-$*

# the thresholds at the crossing's own process, without mismatch samples
crossing-window-%: netlist layout
	signoff sim $(CROSSING_CONFIG) window --corner $* --samples 0 --out build/crossings/window-$*

crossing-tuning-%: netlist layout
	signoff sim $(CROSSING_CONFIG) tuning --corner $* --out build/crossings/tuning-$*

crossing-divider-%: netlist layout
	signoff sim $(CROSSING_CONFIG) divider --corner $* --out build/crossings/divider-$*

crossing-detector-%: netlist layout
	signoff sim bench/crossings_pfd.toml detector --corner $* --out build/crossings/detector-$*

crossing-regulator-%: netlist
	signoff sim $(CROSSING_CONFIG) regulator --corner $* --out build/crossings/regulator-$*

# the spacing at the crossing's own process, without mismatch samples
crossing-phases-%: netlist layout
	signoff sim $(CROSSING_CONFIG) phases --corner $* --samples 0 --out build/crossings/phases-$*

# the ring's extremes held in teamclock/divider.py, after any change to the vco
extremes: netlist layout
	TEAMCLOCK_TUNING=extremes signoff sim $(CONFIG) tuning --corner tt,slow,fast,skew_sf,skew_fs -j 1 --out build/signoff/extremes

signoff: netlist layout
	signoff run $(CONFIG)
	signoff run signoff/vco.toml

# reads the tt runs that make tuning, make model and make loop leave in build/signoff; PLOTS picks some
# of tuning, lock and noise, and TEAMCLOCK_LOOP_RUN gives the --out folder of a loop run kept elsewhere
plots:
	$(PYTHON) -m teamclock.plots $(PLOTS)

clean:
	rm -rf build

# plots of the drawn cells for the datasheet
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
layout-plot: $(DRAWN:%=build/layout/%.gds)
	$(KLAYOUT) -rd gds=build/layout/vco.gds -rd lyp=$(LYP) -rd png=doc/plots/layout_vco.png -r layout/plot.py
	$(KLAYOUT) -rd gds=build/layout/div2.gds -rd lyp=$(LYP) -rd png=doc/plots/layout_div2.png -rd bar=2 -r layout/plot.py
	$(KLAYOUT) -rd gds=build/layout/pfd.gds -rd lyp=$(LYP) -rd png=doc/plots/layout_pfd.png -rd bar=10 -r layout/plot.py
