PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF_CONFIGS := signoff/primitives.toml

SWITCHES := fr_pswitch_vl fr_pswitch_vm fr_pswitch_vh
CELLS := $(SWITCHES) fr_diffpair fr_mirror fr_mimarray fr_rladder fr_rladder_pd fr_pnp fr_ring_ptap fr_ring_nwell
LAYOUTS := $(CELLS:%=build/layout/%.gds)
GENERATORS := layout/build.tcl layout/draw.tcl layout/ring.tcl layout/pswitch.tcl layout/fingers.tcl \
	layout/diffpair.tcl layout/mirror.tcl layout/mimarray.tcl layout/rladder.tcl layout/pnp.tcl layout/instances.tcl

.PHONY: all layout analysis test unit signoff clean

all: layout netlists analysis extract

layout: $(LAYOUTS)

# each cell is drawn by its own magic run; the log stays in build/layout
build/layout/%.gds: $(GENERATORS)
	@mkdir -p build/layout
	FR_CELL=$* FR_OUT=build/layout $(MAGIC) layout/build.tcl > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

include xschem/netlist.mk

# the switch arrays' own extraction for the selector's transient benches:
# capacitance only, parallel devices merged, each cell in its own folder
EXTRACTED := $(SWITCHES)
EXTRACTIONS := $(EXTRACTED:%=build/extract/%.spice)

.PHONY: extract
extract: $(EXTRACTIONS)

# the .subckt line must be the schematic's, which has the symbol's port order
$(EXTRACTIONS): build/extract/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl
	@rm -rf build/extract/$* $@
	@mkdir -p build/extract/$*
	cd build/extract/$* && FR_CELL=$* FR_GDS=$(CURDIR)/build/layout/$*.gds \
		FR_SCHEMATIC=$(CURDIR)/build/xschem/$*.spice FR_OUT=$(CURDIR)/$@ \
		$(MAGIC) $(CURDIR)/layout/extract.tcl > magic.log 2>&1 \
		|| { tail -20 $(CURDIR)/build/extract/$*/magic.log; rm -f $(CURDIR)/$@; exit 1; }
	@test -s $@ || { echo "extract: $@ was not written"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "extract: $@ has no .subckt $*"; rm -f $@; exit 1; }
	@test "$$(grep '^\.subckt $* ' $@)" = "$$(grep '^\.subckt $* ' build/xschem/$*.spice)" \
		|| { echo "extract: the ports of $@ are not in the order of build/xschem/$*.spice"; rm -f $@; exit 1; }

analysis: analysis/switch.txt doc/analysis.md

analysis/switch.txt: analysis/switch.tcl analysis/limits.tcl signoff/primitives.limits.toml layout/instances.tcl
	tclsh analysis/switch.tcl

doc/analysis.md: $(wildcard analysis/*.tcl) $(wildcard analysis/lavs/*.sp) \
		signoff/selector.limits.toml signoff/primitives.limits.toml layout/instances.tcl layout/pswitch.tcl
	@mkdir -p build/analysis
	tclsh analysis/lavs.tcl > build/analysis/lavs.log

test: all
	tclsh tests/check.tcl $(SIGNOFF_CONFIGS)

unit:
	tclsh tests/all.tcl

# guard rings: a generator draws its ring as the cell CELL_ring, and a
# reference ring is its own ring cell.  each ring is checked as the kind its
# generator gives ring::draw; a cell left out of RING_KINDS goes to the check
# without a kind, which fails
RING_REFERENCES := fr_ring_ptap fr_ring_nwell
RINGLESS := fr_mimarray
RINGED := $(filter-out $(RINGLESS),$(CELLS))
RING_KINDS := fr_pswitch_vl:ptap fr_pswitch_vm:ptap fr_pswitch_vh:ptap fr_diffpair:ptap fr_mirror:ptap \
	fr_rladder:ptap fr_rladder_pd:ptap fr_pnp:ptap fr_ring_ptap:ptap fr_ring_nwell:ntap
ring_cell = $(if $(filter $(1),$(RING_REFERENCES)),$(1),$(1)_ring)
ring_kind = $(patsubst $(1):%,%,$(filter $(1):%,$(RING_KINDS)))

.PHONY: ring
ring: $(LAYOUTS)
	@test -n "$(RINGED)" || { echo "ring: no cell with a ring in CELLS"; exit 1; }
	@status=0; \
	$(foreach cell,$(RINGED),python3 checks/ring_check.py build/layout/$(cell).gds \
		$(call ring_cell,$(cell)):$(call ring_kind,$(cell)) || status=1;) \
	exit $$status

# port labels of the switch arrays against the datasheet's table of ports
PORTS_DOC := doc/pswitch.md

.PHONY: ports
ports: $(SWITCHES:%=build/layout/%.gds)
	@test -n "$(SWITCHES)" || { echo "ports: no cell in SWITCHES"; exit 1; }
	@status=0; \
	$(foreach cell,$(SWITCHES),python3 checks/ports.py $(PORTS_DOC) build/layout/$(cell).gds $(cell) || status=1;) \
	exit $$status

# matched sets of the common-centroid cells, as checks/centroid.toml lists them
CENTROID_CELLS := fr_diffpair fr_mirror fr_mimarray fr_pnp

.PHONY: centroid
centroid: $(CENTROID_CELLS:%=build/layout/%.gds)
	@test -n "$(CENTROID_CELLS)" || { echo "centroid: no cell in CENTROID_CELLS"; exit 1; }
	@status=0; \
	$(foreach cell,$(CENTROID_CELLS),python3 checks/centroid.py checks/centroid.toml build/layout/$(cell).gds $(cell) || status=1;) \
	exit $$status

signoff: all
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
