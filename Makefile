# splitphase_boostlib

ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds sky130A)
endif

SHELL := /bin/bash
BUILD := build

SBL_CELLS := sbl_buf_x2 sbl_and2_x1 sbl_xor2_x1
TWINS := $(addsuffix _pcb,$(SBL_CELLS))
PHYSICAL_CELLS := sbl_tap sbl_fill_x1 sbl_fill_x2 sbl_fill_x4 sbl_fill_x8
CELLS := $(SBL_CELLS) $(TWINS) $(PHYSICAL_CELLS)

.PHONY: all views layout lef cdl update-views test signoff check clean
.DELETE_ON_ERROR:

all: views block cascade-load compare-plain

include tech/schematic.mk
include tech/layout.mk
include block/flow.mk
include bench/cascade.mk
include char/char.mk

views: layout lef cdl liberty

layout: $(foreach cell,$(CELLS),$(BUILD)/mag/$(cell).mag)
lef: $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef)
cdl: $(foreach cell,$(CELLS),$(BUILD)/cdl/$(cell).cdl)

# copy freshly built views over the committed ones
update-views: lef cdl liberty
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/
	cp $(foreach cell,$(CELLS),$(BUILD)/cdl/$(cell).cdl) cdl/
	cp $(CHAR_LIBS) lib/

test:
	tclsh tests/all.tcl

signoff: views block cascade-load compare-plain
	signoff run signoff/sbl.toml

# each stage's wall time goes to build/stage_times.txt, which .ci/run prints
define timed
	@mkdir -p $(BUILD); start=$$(date +%s); $(2); status=$$?; \
	echo "$(1) $$(( $$(date +%s) - start )) s" >> $(BUILD)/stage_times.txt; exit $$status
endef

check:
	@mkdir -p $(BUILD); rm -f $(BUILD)/stage_times.txt
	$(call timed,layout,$(MAKE) --no-print-directory layout lef cdl)
	$(call timed,liberty,$(MAKE) --no-print-directory liberty)
	$(call timed,block,$(MAKE) --no-print-directory block cascade-load compare-plain)
	$(call timed,tests,$(MAKE) --no-print-directory test)
	$(call timed,signoff,signoff run signoff/sbl.toml)

clean:
	rm -rf $(BUILD)
