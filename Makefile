# leeward-gm build and test

CELLS := eltp cmfb gm_cell bias precharge
SPICE := $(CELLS:%=build/spice/%.spice) build/spice/gm_cell_lvs.spice build/spice/eltp_lvs.spice \
	build/spice/wake_seq.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

.PHONY: all layout picture test sweep crossings linearity plots clean
.DELETE_ON_ERROR:

all: $(SPICE) layout

# Leaf cells
# xschem can exit 0 after a failed netlist, so the result is checked for its subcircuit.
build/spice/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	grep -qi '^\.subckt $* ' $@

# gm_cell's netlist carries its own copies of eltp and cmfb
build/spice/gm_cell.spice: cells/eltp.sch cells/cmfb.sch

# Drawn cells for LVS, with the estimated wire loads left out (lvs_ignore=open)
build/spice/%_lvs.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set lvs_ignore 1; set undo_type memory' \
		-o build/spice -N $*_lvs.spice $< > build/spice/$*_lvs.log 2>&1
	grep -qi '^\.subckt $* ' $@
	! grep -qi '^c' $@

build/spice/gm_cell_lvs.spice: cells/eltp.sch cells/cmfb.sch

# Drawn transconductors, both from one script
DRAWN := build/layout/gm_cell.gds build/layout/eltp.gds

layout: $(DRAWN)

# Magic exits 0 after an error in the script and leaves the old GDS, so the GDS is removed first
# and the log is checked.
$(DRAWN) &: layout/transconductor.tcl
	@mkdir -p build/layout
	rm -f $(DRAWN)
	$(MAGIC) $< > build/layout/transconductor.log 2>&1 < /dev/null
	! grep -q '^Error' build/layout/transconductor.log
	test -s build/layout/gm_cell.gds
	test -s build/layout/eltp.gds

# Layout picture for the docs, outside CI
PYTHON_EXE ?= python3

picture: $(DRAWN) scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $(DRAWN) doc/gm_cell_layout.png --width 1400

# Sequencer
# The flow routes the always-on part and the switched core as two blocks, and the wake
# netlist joins their final netlists under the top from the RTL.
ROUTED := build/flow/wake_seq_always_on.v build/flow/wake_seq_core.v

$(ROUTED) &: rtl/wake_seq.sv $(wildcard flow/*) leeward/flow.py
	@mkdir -p build/flow
	python3 -m leeward.flow --out build/flow

build/flow/wake_seq.v: rtl/wake_seq.sv scripts/wake_seq_top.tcl
	@mkdir -p build/flow
	TMPDIR=/tmp yosys -q -l build/flow/top.log -c scripts/wake_seq_top.tcl

build/spice/wake_seq.spice: build/flow/wake_seq.v $(ROUTED) scripts/gates_to_spice.py
	@mkdir -p build/spice
	python3 scripts/gates_to_spice.py $< $(ROUTED) $@ --cells build/flow/cells.txt

# Whole sequencer synthesised in one piece, for gate-level simulation
build/wake_seq/wake_seq.v: rtl/wake_seq.sv scripts/synth_wake_seq.tcl
	@mkdir -p build/wake_seq
	TMPDIR=/tmp yosys -q -l build/wake_seq/yosys.log -c scripts/synth_wake_seq.tcl

test: all
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	cat signoff/pending

# Trim-code sweep of the thd bench at the five corners, outside CI
sweep: all
	python3 scripts/code_sweep.py --out build/sweep

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
crossings: all
	python3 scripts/crossings.py --out build/crossings

# THD against amplitude at tt, model and transistors, outside CI
linearity: all
	python3 scripts/linearity.py --out build/linearity

# Datasheet plots from the last make test and make linearity
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib cairosvg
	python3 scripts/plot_datasheet.py

clean:
	rm -rf build
