# layouts and LEF abstracts of the sbl16t cells; included by the top Makefile

MAGIC_BATCH = magic -dnull -noconsole -rcfile tech/magicrc

PHYSICAL_CELLS ?= sbl_tap sbl_fill_x1 sbl_fill_x2 sbl_fill_x4 sbl_fill_x8
PHYSICAL_MAG = $(patsubst %,build/mag/%.mag,$(PHYSICAL_CELLS))
PHYSICAL_LEF = $(patsubst %,build/lef/%.lef,$(PHYSICAL_CELLS))

# layouts drawn by hand, cells/NAME/NAME.mag
DRAWN_CELLS = $(filter-out $(PHYSICAL_CELLS),$(foreach folder,$(wildcard cells/*/),$(basename $(notdir $(wildcard $(folder)$(notdir $(folder:/=)).mag)))))

FRAME_SOURCES = tech/magicrc tech/frame.tcl tech/template.tcl

.PHONY: physical-layout
physical-layout: $(PHYSICAL_MAG) $(PHYSICAL_LEF)

# magic waits on its console after a script error, so stdin is closed
$(PHYSICAL_MAG): build/mag/%.mag: tech/physical.tcl $(FRAME_SOURCES)
	$(MAGIC_BATCH) tech/physical.tcl build/mag $* </dev/null

# a drawn layout is copied, so that every cell's layout is in build/mag
define drawn_layout
build/mag/$(1).mag: cells/$(1)/$(1).mag
	mkdir -p build/mag
	cp $$< $$@
endef
$(foreach cell,$(DRAWN_CELLS),$(eval $(call drawn_layout,$(cell))))

# layouts made on the way to a LEF are kept
.PRECIOUS: build/mag/%.mag

build/mag/%_pcb.mag: build/mag/%.mag tech/twin.tcl $(FRAME_SOURCES)
	$(MAGIC_BATCH) tech/twin.tcl $< build/mag </dev/null

build/lef/%.lef: build/mag/%.mag tech/lef.tcl $(FRAME_SOURCES)
	$(MAGIC_BATCH) tech/lef.tcl build/lef $< </dev/null
