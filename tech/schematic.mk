# CDL views exported by xschem from the cell schematics; included by the top Makefile

BUILD ?= build
CDL_EXPORT = tclsh tech/cdl.tcl
CDL_SOURCES = tech/cdl.tcl tech/xschemrc

SCHEMATIC_CELLS := $(foreach dir,$(wildcard cells/*),$(if $(wildcard $(dir)/$(notdir $(dir)).sch),$(notdir $(dir))))
SCHEMATIC_CDL := $(patsubst %,$(BUILD)/cdl/%.cdl,$(SCHEMATIC_CELLS))

.PHONY: schematic-cdl update-cdl
schematic-cdl: $(SCHEMATIC_CDL)

# the export writes a .d file naming every schematic and symbol that was
# read, so a twin is rebuilt when its base cell changes
define schematic_cdl_rule
$(BUILD)/cdl/$(1).cdl: cells/$(1)/$(1).sch cells/$(1)/$(1).sym $(CDL_SOURCES)
	$(CDL_EXPORT) -deps $(BUILD)/cdl/$(1).d $(BUILD)/cdl $(1)
endef
$(foreach cell,$(SCHEMATIC_CELLS),$(eval $(call schematic_cdl_rule,$(cell))))

-include $(SCHEMATIC_CDL:.cdl=.d)

update-cdl: $(SCHEMATIC_CDL)
	cp $(SCHEMATIC_CDL) cdl/
