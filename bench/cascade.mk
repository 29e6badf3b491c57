# capacitance of the routed block's wiring, and the largest rail load that it
# gives each SBL cell, for the cascade_load bench; included by the top
# Makefile after block/flow.mk

CASCADE_DIR := $(BLOCK_DIR)/cap
CASCADE_SPICE := $(CASCADE_DIR)/$(BLOCK_TOP).spice
CASCADE_LOAD := $(CASCADE_DIR)/cascade_load.param

.PHONY: cascade-load

cascade-load: $(CASCADE_LOAD)

$(CASCADE_SPICE): $(BLOCK_GDS) bench/cascade_extract.tcl tech/magicrc
	mkdir -p $(CASCADE_DIR)
	$(BLOCK_MAGIC) bench/cascade_extract.tcl $(BLOCK_GDS) $(CASCADE_DIR) </dev/null $(call block_log,cap/extract)

$(CASCADE_LOAD): $(CASCADE_SPICE) bench/cascade_block_load.tcl bench/cascade_cells.tcl bench/netlist.tcl $(wildcard char/*.tcl) \
		lib/sbl_tt.lib lib/sbl_ss.lib signoff/sbl.limits.toml
	tclsh bench/cascade_block_load.tcl $(CASCADE_SPICE) $@ $(call block_log,cap/load)
	head -n 3 $@

# the kit's own netlists of the compare bench's plain column, copied at
# build time under other names
COMPARE_PLAIN := build/compare/compare_plain.sp

.PHONY: compare-plain

compare-plain: $(COMPARE_PLAIN)

$(COMPARE_PLAIN): bench/compare_plain.tcl
	tclsh bench/compare_plain.tcl $@
