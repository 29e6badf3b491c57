# place and route of the test block; included by the top Makefile, which
# sets CELLS

BLOCK_DIR := build/block
BLOCK_TOP := sbl_chain
BLOCK_NETLIST := $(BLOCK_DIR)/$(BLOCK_TOP).v
BLOCK_DEF := $(BLOCK_DIR)/$(BLOCK_TOP).def
BLOCK_ODB := $(BLOCK_DIR)/$(BLOCK_TOP).odb
BLOCK_GDS := $(BLOCK_DIR)/$(BLOCK_TOP).gds
BLOCK_MAG := $(foreach cell,$(CELLS),build/mag/$(cell).mag)
BLOCK_MAGIC = magic -dnull -noconsole -rcfile tech/magicrc

# each step writes its log under build/block and prints its tail on failure
block_log = > $(BLOCK_DIR)/$(1).log 2>&1 || { tail -n 30 $(BLOCK_DIR)/$(1).log; exit 1; }

.PHONY: block

block: $(BLOCK_GDS)

$(BLOCK_NETLIST): block/chain.tcl $(wildcard lef/*.lef)
	mkdir -p $(BLOCK_DIR)
	tclsh block/chain.tcl -lef lef $@ $(call block_log,chain)

# layouts are order-only here: the flow only checks that they exist
$(BLOCK_DEF) $(BLOCK_ODB) &: $(BLOCK_NETLIST) $(wildcard lef/*.lef) tech/sbl16t.lef tech/template.tcl \
		block/flow.tcl | $(BLOCK_MAG)
	BLOCK_NETLIST=$(BLOCK_NETLIST) BLOCK_DIR=$(BLOCK_DIR) openroad -exit -no_init block/flow.tcl \
		$(call block_log,flow)

$(BLOCK_GDS): $(BLOCK_DEF) $(BLOCK_MAG) block/gds.tcl tech/magicrc
	$(BLOCK_MAGIC) block/gds.tcl -mag build/mag $(BLOCK_DEF) $@ </dev/null $(call block_log,gds)
