# ---------------------------------------------------------------------------
# Makefile   Veslo netlists, simulation and tests
# ---------------------------------------------------------------------------
LEAVES   := veslo_pair veslo_bias veslo_bank veslo_buf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PEX      := build/pex/veslo_bias.spice build/pex/veslo_bank.spice
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
export PDK ?= ihp-sg13g2

.PHONY: netlist sim test record plots crossings layout pex layout-plots clean

netlist: $(NETLISTS) build/netlist/osc_saves.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# Every MOS terminal node of the osc bench, for its stress figures, from the
# netlists that the whole-IP runs simulate: the pair's schematic names its
# extracted nets, and the bias block and bank come from make pex
SIMULATED := build/netlist/veslo_pair.spice $(PEX) build/netlist/veslo_buf.spice

build/netlist/osc_saves.spice: bench/osc.sp $(SIMULATED) spice/veslo.spice spice/veslo_core.spice spice/veslo_ind.spice veslo/saves.py veslo/netlist.py
	python3 -m veslo.saves $@ bench/osc.sp $(SIMULATED) spice/veslo_ind.spice

# The osc bench reads the pair's extracted layout, so the GDS is built first
sim: netlist layout
	signoff sim signoff/veslo.toml osc --corner tt --samples 0 --at vdd=1.2 --at temp=27

test: netlist layout
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# Crossed corners, kick size and start-up codes, outside CI
CROSSINGS    := osc.ss_capbcs osc.ff_capwcs osc.ff_hot_low osc.tt osc.tt_kick_half osc.tt_kick_double \
                band.ss_capbcs band.ff_capwcs band.tt_hot_low band.ss_hot_low
CROSSING_DIR ?= runs/$(shell date +%F)-crossings
CROSSING_JOBS ?= 3

crossings: netlist layout
	@mkdir -p $(CROSSING_DIR)
	$(MAKE) -k -j$(CROSSING_JOBS) $(CROSSINGS:%=crossing.%)
	cat $(CROSSINGS:%=$(CROSSING_DIR)/%.txt) | grep -E '^(osc|band) |status' > $(CROSSING_DIR)/summary.txt

crossing.%:
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	signoff sim bench/crossings.toml $$bench --corner $$corner -D case=$* > $(CROSSING_DIR)/$*.txt 2>&1; \
	echo "$* exit status $$?" >> $(CROSSING_DIR)/$*.txt

# Result tables of the last signoff run, kept under runs/ for the documents
RECORD := runs/2026-12-23-settled-ci
SPEC   := build/signoff/veslo/spec

record:
	@mkdir -p $(RECORD)
	cp $(SPEC)/table.md $(SPEC)/values.csv $(RECORD)/
	python3 tools/osc_points.py $(SPEC) $(RECORD)/osc_points.csv
	python3 tools/model_points.py $(SPEC) $(RECORD)/model_points.csv

# Datasheet curves from the record, and start-up from the last signoff run
plots:
	python3 -m tools.plot_datasheet $(RECORD) doc/plots
	python3 -m tools.plot_startup $(SPEC)/osc/tt doc/plots/startup_tt.png

# Magic layout of the drawn leaves
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

DRAWN   := veslo_pair veslo_bias veslo_bank
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

# One magic run writes every drawn leaf
$(LAYOUTS) &: layout/veslo_core.tcl
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/veslo_core.tcl </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { tail -20 build/layout/magic.log; echo "$$gds not written"; exit 1; }; done

# Merged Magic extraction of the bias block and the bank for the whole-IP runs
pex: $(PEX)

$(PEX) &: layout/extract.tcl build/layout/veslo_bias.gds build/layout/veslo_bank.gds
	@mkdir -p build/pex
	@rm -f $(PEX)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/pex/magic.log 2>&1 || { tail -20 build/pex/magic.log; exit 1; }
	@for net in $(PEX); do grep -q '^.subckt ' $$net || { tail -20 build/pex/magic.log; echo "$$net not written"; exit 1; }; done

# Pictures of the drawn leaves for the documents
layout-plots: $(LAYOUTS)
	for cell in $(DRAWN); do \
	  width=; [ $$cell = veslo_bank ] && width=600; \
	  $(PYTHON_EXE) tools/plot_layout.py build/layout/$$cell.gds doc/plots/layout_$$cell.png $$width || exit 1; \
	done

clean:
	rm -rf build
