PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := data_driver tail_mirror osc_core boost tank_switch cap_bank varactor fsk_unit
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(filter-out layout/shapes.tcl,$(wildcard layout/*.tcl))))
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/outrun_tank.toml
BENCH ?= prbs
CORNER ?= tt
PYTHON ?= python3
PRBS_RUN := build/signoff/outrun_tank.sim.prbs/spec/prbs/tt

.PHONY: all setup netlists layouts merged plots sheet budget stimulus bench demo test signoff check clean

all: netlists layouts merged stimulus

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(CELLS:%=build/xschem/%.spice) build/xschem/ook_tx.spice

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# the macro's LVS netlist: the level above, then its leaves
build/xschem/ook_tx.spice: spice/ook_tx.spice $(CELLS:%=build/xschem/%.spice)
	cat $^ >$@

layouts: $(DRAWN:%=build/layout/%.gds) build/lef/ook_tx.lef

# magic leaves EXTBlock out of its rppd cells
build/layout/%.gds: layout/%.tcl layout/shapes.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no layout for $*"; tail -20 build/layout/$*.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# the macro reads its leaves' GDS as they are, EXTBlock included, and writes its abstract beside it
build/layout/ook_tx.gds build/lef/ook_tx.lef &: layout/ook_tx.tcl layout/shapes.tcl $(CELLS:%=build/layout/%.gds)
	@mkdir -p build/lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ook_tx.tcl </dev/null >ook_tx.log 2>&1 || { tail -20 ook_tx.log; exit 1; }
	@test -s build/layout/ook_tx.gds -a -s build/lef/ook_tx.lef || { echo "magic wrote no layout or abstract for ook_tx"; tail -20 build/layout/ook_tx.log; exit 1; }

# the models configuration simulates the drawn cells from these, one device per schematic device
merged: $(CELLS:%=build/merged/%.spice) build/merged/ook_tx.spice

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml layout/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* >build/merged/$*.log 2>&1 || { tail -20 build/merged/$*.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/xschem/$*.spice $@

# the macro's extraction is flat, so its fingers are matched against a flat schematic with Magic's net names
build/merged/ook_tx.spice: build/layout/ook_tx.gds build/xschem/ook_tx.spice signoff/ook_tx.toml layout/flatten.py layout/merge_fingers.py
	@mkdir -p build/merged build/flat
	$(PYTHON) layout/flatten.py ook_tx build/flat/ook_tx.spice build/xschem/ook_tx.spice
	signoff extract signoff/ook_tx.toml ook_tx >build/merged/ook_tx.log 2>&1 || { tail -20 build/merged/ook_tx.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/ook_tx.spice build/flat/ook_tx.spice $@

# the layout pictures in doc/ are written from the built GDS
plots: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< $@

# the datasheet's curves in doc/ are written from a whole signoff run of the models configuration
SHEET_RUN ?= build/signoff/outrun_tank

sheet:
	$(PYTHON) -m outrun_tank.sheet $(SHEET_RUN) doc

# supply, temperature, extraction and mismatch runs behind the error budget, outside CI
budget: netlists layouts merged stimulus
	budget/run.sh

stimulus: benches/prbs7_data.spice benches/prbs5_data.spice

benches/%_data.spice: benches/prbs_stimulus.py outrun_tank/prbs.py
	$(PYTHON) benches/prbs_stimulus.py $*

# one bench at one corner while designing: make bench BENCH=edges CORNER=ss_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the main job: one PRBS7 period at typical, decoded from the antenna envelope
demo: setup all
	@# signoff sim exits non-zero on any missed row; the post below still fails on a missing or broken record
	-signoff sim $(CONFIG) prbs --corner tt --samples 0
	$(PYTHON) -m outrun_tank.post prbs --dir $(PRBS_RUN) --start-ns 1000 --bit-ns 62.5 --plot build/prbs_envelope.png
	@echo "envelope plot: build/prbs_envelope.png"

test: setup
	$(PYTHON) -m pytest -q tests

# the models configuration runs beside the cells' own, which are short, and its report is
# printed when it ends
MODELS_LOG := build/signoff_outrun_tank.log

signoff: all
	@status=0; \
	signoff run $(CONFIG) >$(MODELS_LOG) 2>&1 & models=$$!; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do signoff run $$config || status=1; done; \
	wait $$models || status=1; \
	cat $(MODELS_LOG); \
	exit $$status

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

