# ---------------------------------------------------------------------------
#  Makefile    netlists, typical benches and tests of mudgm
# ---------------------------------------------------------------------------

LVCELLS := mudgm_core mudgm_start mudgm_casbias mudgm_filter mudgm_bank
HVCELLS := mudgm_hv_core mudgm_hv_start mudgm_hv_casbias mudgm_hv_filter mudgm_hv_bank
CELLS   := $(LVCELLS) $(HVCELLS)
NETLIST := $(CELLS:%=build/xschem/%.spice)
LEAVES  := build/xschem/mudgm_leaves.spice build/xschem/mudgm_hv_leaves.spice
BENCHES := dc trim noise supply mismatch startup compliance kick filter loop psr
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc \
           --tcl 'set top_is_subckt 1; set top_subckt 1; set undo_type memory'

.PHONY: all netlist layout typical test crossings clean

all: typical

# ---------------------------------------------------------------------------
#  Leaf netlists from xschem
# ---------------------------------------------------------------------------
netlist: $(NETLIST) $(LEAVES)

# xschem can exit 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }
	@! grep -q 'FLOATING\|sub!' $@ || { echo "$@: floating net or unconnected body"; exit 1; }

# Every deck serves both generators: bench/fixture.spice picks mudgm or
# mudgm_hv in an .if block, and ngspice expands the subcircuits of both
# branches before it drops one. The decks therefore include the schematic
# leaves of both generators; signoff drops a deck's copy of each cell that a
# configuration lists and simulates its own, so these serve the other branch.
build/xschem/mudgm_leaves.spice: $(LVCELLS:%=build/xschem/%.spice)
	cat $^ > $@
build/xschem/mudgm_hv_leaves.spice: $(HVCELLS:%=build/xschem/%.spice)
	cat $^ > $@

# ---------------------------------------------------------------------------
#  Drawn cells from Magic Tcl
# ---------------------------------------------------------------------------
DRAWN   := mudgm_core mudgm_start mudgm_casbias mudgm_filter mudgm_bank
LAYOUT  := $(DRAWN:%=build/layout/%.gds) build/layout/mudgm.gds
MAGIC   := magic -dnull -noconsole \
           -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT) build/lef/mudgm.lef

# Each script runs from the project's root and writes build/layout/CELL.gds.
# Magic exits with 0 after a script error, so the old GDS is removed first
# and a missing one fails the rule.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< > $(@D)/$*.log 2>&1 < /dev/null || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "$@: not written"; exit 1; }

# The top places the five leaves as they were written, and writes its LEF
# abstract in the same run.
build/layout/mudgm.gds build/lef/mudgm.lef &: layout/mudgm.tcl $(DRAWN:%=build/layout/%.gds)
	@mkdir -p build/layout build/lef
	@rm -f build/layout/mudgm.gds build/lef/mudgm.lef
	$(MAGIC) $< > build/layout/mudgm.log 2>&1 < /dev/null || { cat build/layout/mudgm.log; exit 1; }
	@test -s build/layout/mudgm.gds -a -s build/lef/mudgm.lef || \
	    { cat build/layout/mudgm.log; echo "build/layout/mudgm.gds or its LEF: not written"; exit 1; }

# LVS schematic of the top: the leaves and spice/mudgm.spice without its
# wire loads, which the top's extraction replaces
build/top/mudgm.spice: spice/mudgm.spice $(LVCELLS:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	{ cat $(LVCELLS:%=build/xschem/%.spice); grep -v cparasitic spice/mudgm.spice; } > $@

# Views of the drawn cells for the datasheet, outside CI
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
.PHONY: pictures
pictures: $(DRAWN:%=doc/%.png) doc/mudgm.png

doc/%.png: build/layout/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ $(LYP)

# ---------------------------------------------------------------------------
#  Typical benches, one after another
# ---------------------------------------------------------------------------
typical: $(NETLIST) $(LEAVES) $(LAYOUT)
	signoff sim signoff/mudgm.toml $(BENCHES) --corner tt

# ---------------------------------------------------------------------------
#  Tests and sign-off
# ---------------------------------------------------------------------------
# The pending list is printed whatever the verdict.
test: $(NETLIST) $(LEAVES) $(LAYOUT) build/lef/mudgm.lef build/top/mudgm.spice
	tclsh tests/all.tcl
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=$$?; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# ---------------------------------------------------------------------------
#  Resistance of the wiring paths in the drawn core and bank, outside CI
# ---------------------------------------------------------------------------
# signoff extracts the core with wire resistance, as its configuration
# names, and tcl/paths.tcl sums each path of layout/mudgm_core.paths. The
# bank's configuration extracts capacitance only, so a copy with "rc" is
# extracted for layout/mudgm_bank.paths.
.PHONY: paths
paths: $(NETLIST) build/layout/mudgm_core.gds build/layout/mudgm_bank.gds
	@mkdir -p runs build/paths
	signoff extract signoff/mudgm_core.toml mudgm_core
	sed 's/^parasitics  = "c"$$/parasitics  = "rc"/' signoff/mudgm_bank.toml > build/paths/mudgm_bank.toml
	grep -q '^parasitics  = "rc"$$' build/paths/mudgm_bank.toml
	signoff extract build/paths/mudgm_bank.toml mudgm_bank --out build/paths/signoff --to build/paths
	{ tclsh tcl/paths.tcl build/extracted/mudgm_core.spice layout/mudgm_core.paths \
	    && tclsh tcl/paths.tcl build/paths/mudgm_bank.spice layout/mudgm_bank.paths; } > runs/paths.txt \
	    || { rm -f runs/paths.txt; exit 1; }
	cat runs/paths.txt

# ---------------------------------------------------------------------------
#  Routing loads of the top, outside CI
# ---------------------------------------------------------------------------
# The top is extracted flat and each leaf alone, and tcl/wireload.tcl gives
# what the top's routing adds to each net between the leaves. The loads in
# spice/mudgm.spice are typed in from runs/wireload.txt.
BETWEEN := vp vn vcp vnr vpf vnf awake sleep

.PHONY: wireload
wireload: $(NETLIST) $(LEAVES) $(LAYOUT) build/top/mudgm.spice
	@mkdir -p runs
	signoff extract signoff/mudgm_top.toml mudgm
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	tclsh tcl/wireload.tcl build/extracted/mudgm.spice "$(BETWEEN)" \
	    $(DRAWN:%=build/extracted/%.spice) > runs/wireload.txt || { rm -f runs/wireload.txt; exit 1; }
	cat runs/wireload.txt

# ---------------------------------------------------------------------------
#  Longer runs of each generator, outside CI
# ---------------------------------------------------------------------------
# Each runs for every generator in VARIANTS and fails if any of them did, for
# example "make crossings VARIANTS=mudgm_hv" for the 3.3 V variant alone.
# JOBS limits signoff sim's cores on a shared machine (every core if empty).
VARIANTS := mudgm mudgm_hv
JOBS     :=
EACH     = status=0; for variant in $(VARIANTS); do \
               JOBS='$(JOBS)' tclsh $(1) $$variant || status=1; \
           done; exit $$status

# Release crossings, recorded in runs/crossings.txt and crossings_hv.txt
crossings: $(NETLIST) $(LEAVES) $(LAYOUT)
	@$(call EACH,tcl/crossings.tcl)

# Error-budget runs, recorded in runs/budget.txt and budget_hv.txt
.PHONY: budget
budget: $(NETLIST) $(LEAVES) $(LAYOUT)
	@$(call EACH,tcl/budget.tcl)

# 300-sample mismatch runs, recorded in runs/mismatch.txt and mismatch_hv.txt
.PHONY: mismatch
mismatch: $(NETLIST) $(LEAVES)
	@$(call EACH,tcl/mismatch.tcl)

# ---------------------------------------------------------------------------
#  Terminal voltages of mudgm_hv's hv devices at fast, outside CI
# ---------------------------------------------------------------------------
.PHONY: stress
stress: $(NETLIST) $(LEAVES)
	@mkdir -p runs
	signoff sim bench/stress.toml stress --corner fast
	{ echo "Generated by make stress (bench/stress.tcl through signoff sim, bench/stress.toml)."; \
	  cat build/signoff/stress.sim.stress/spec/stress/fast/command.log; } > runs/stress_hv.txt

# ---------------------------------------------------------------------------
#  Datasheet plots, outside CI
# ---------------------------------------------------------------------------
# gnuplot comes from Debian where it is missing, through sudo only when make
# does not run as root.
.PHONY: plots
plots: $(NETLIST) $(LEAVES) $(LAYOUT) pictures
	@command -v gnuplot > /dev/null || { \
	    sudo=; [ "$$(id -u)" = 0 ] || sudo=sudo; \
	    install="$$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox"; \
	    $$install || { $$sudo apt-get update -q && $$install; }; \
	}
	tclsh tcl/plots.tcl
