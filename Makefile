# ---------------------------------------------------------------------------
#  Makefile    netlists, typical benches and tests of mudgm
# ---------------------------------------------------------------------------

CELLS   := mudgm_core mudgm_start mudgm_casbias mudgm_filter mudgm_bank
NETLIST := $(CELLS:%=build/xschem/%.spice)
BENCHES := dc trim noise supply mismatch startup compliance kick filter loop psr
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc \
           --tcl 'set top_is_subckt 1; set top_subckt 1; set undo_type memory'

.PHONY: all netlist typical test crossings clean

all: typical

# ---------------------------------------------------------------------------
#  Leaf netlists from xschem
# ---------------------------------------------------------------------------
netlist: $(NETLIST)

# xschem can exit 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }
	@! grep -q 'FLOATING\|sub!' $@ || { echo "$@: floating net or unconnected body"; exit 1; }

# ---------------------------------------------------------------------------
#  Typical benches, one after another
# ---------------------------------------------------------------------------
typical: $(NETLIST)
	signoff sim signoff/mudgm.toml $(BENCHES) --corner tt

# ---------------------------------------------------------------------------
#  Tests and sign-off
# ---------------------------------------------------------------------------
# The pending list is printed whatever the verdict.
test: $(NETLIST)
	tclsh tests/all.tcl
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=$$?; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# ---------------------------------------------------------------------------
#  Release crossings, outside CI
# ---------------------------------------------------------------------------
crossings: $(NETLIST)
	tclsh tcl/crossings.tcl

# ---------------------------------------------------------------------------
#  Error-budget runs, outside CI
# ---------------------------------------------------------------------------
.PHONY: budget
budget: $(NETLIST)
	tclsh tcl/budget.tcl
