XSCHEM ?= xschem
XSCHEM_RC := xschem/xschemrc
XSCHEM_BUILD := build/xschem

XSCHEM_CELLS := fr_pswitch_vl fr_pswitch_vm fr_pswitch_vh fr_diffpair fr_mirror \
	fr_mimarray fr_rladder fr_rladder_pd fr_pnp fr_ring_ptap fr_ring_nwell \
	fr_ldo fr_ldo_loop fr_ldo_logic fr_ldo_bias fr_ldo_gain fr_ldo_clamp \
	fr_ldo_buffer_vm fr_ldo_buffer_vh fr_ldo_preset fr_ldo_release \
	fr_ldo_release_logic fr_ldo_release_vl fr_ldo_release_vm fr_ldo_settle \
	fr_ldo_settle_bias fr_ldo_settle_edges fr_ldo_settle_window
XSCHEM_BENCHES := tb_pswitch tb_pswitch_vm tb_pswitch_vh tb_diffpair tb_mirror \
	tb_mimarray tb_rladder tb_pnp tb_loop tb_handover

XSCHEM_CELL_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.spice)
XSCHEM_BENCH_NETLISTS := $(XSCHEM_BENCHES:%=$(XSCHEM_BUILD)/%.spice)
XSCHEM_NETLISTS := $(XSCHEM_CELL_NETLISTS) $(XSCHEM_BENCH_NETLISTS)
XSCHEM_SYMBOLS := $(wildcard xschem/*.sym)

# a cell's netlist holds the cells below it, so every cell schematic is a prerequisite
XSCHEM_CELL_SCHEMATICS := $(XSCHEM_CELLS:%=xschem/%.sch)

# cells are written as a .subckt with the symbol's port order
XSCHEM_CELL_TCL := set undo_type memory; set top_is_subckt 1

# benches stop at the project's own cells, because the sign-off tool supplies them
XSCHEM_BENCH_TCL := set undo_type memory; set xschem_libs {{/fr_[^/]*$$}}

# each run gets its own folder and a HOME with an empty .xschem, because xschem
# quits without a netlist when it has to create that folder itself
# xschem exits 0 on a missing symbol or a broken rc, so the log and the netlist
# are searched, and the last line must be there (a hierarchical netlist ends in
# an empty line)
define xschem_netlist
	@rm -rf $(XSCHEM_BUILD)/.work/$*
	@mkdir -p $(XSCHEM_BUILD)/.work/$*/home/.xschem
	@HOME=$(abspath $(XSCHEM_BUILD)/.work/$*/home) $(XSCHEM) --rcfile $(XSCHEM_RC) \
	  --tcl '$(1)' -n -s -q -x -r -o $(XSCHEM_BUILD)/.work/$* -N $*.spice $< \
	  </dev/null >$(XSCHEM_BUILD)/.work/$*/xschem.log 2>&1 \
	  || { cat $(XSCHEM_BUILD)/.work/$*/xschem.log; echo "$@: xschem failed"; exit 1; }
	@if grep -q -e 'not found' -e 'error' $(XSCHEM_BUILD)/.work/$*/xschem.log \
	  || grep -q 'IS MISSING' $(XSCHEM_BUILD)/.work/$*/$*.spice \
	  || [ "$$(sed '/^$$/d' $(XSCHEM_BUILD)/.work/$*/$*.spice | tail -n 1)" != "$(2)" ]; then \
	  cat $(XSCHEM_BUILD)/.work/$*/xschem.log; echo "$@: bad netlist"; exit 1; fi
	@sed -e 's|$(CURDIR)/||g' $(XSCHEM_BUILD)/.work/$*/$*.spice >$@.tmp
	@mv $@.tmp $@
	@rm -rf $(XSCHEM_BUILD)/.work/$*
	@echo "netlisted $@"
endef

$(XSCHEM_CELL_NETLISTS): $(XSCHEM_BUILD)/%.spice: xschem/%.sch $(XSCHEM_CELL_SCHEMATICS) $(XSCHEM_SYMBOLS) $(XSCHEM_RC)
	$(call xschem_netlist,$(XSCHEM_CELL_TCL),.ends)

$(XSCHEM_BENCH_NETLISTS): $(XSCHEM_BUILD)/%.spice: xschem/%.sch $(XSCHEM_SYMBOLS) $(XSCHEM_RC)
	$(call xschem_netlist,$(XSCHEM_BENCH_TCL),.end)

.PHONY: netlists
netlists: $(XSCHEM_NETLISTS)
