# Liberty of the SBL cells at tt and ss, and the specify blocks of their
# Verilog models; included by the top Makefile, which sets SBL_CELLS and TWINS

CHAR_CELLS ?= $(SBL_CELLS) $(TWINS)
CHAR_CORNERS := tt ss
CHAR_LIBS := $(foreach corner,$(CHAR_CORNERS),build/lib/sbl_$(corner).lib)
CHAR_NETLISTS := $(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice)
CHAR_SOURCES := $(filter-out char/specify.tcl char/entry.tcl,$(wildcard char/*.tcl)) bench/measure.tcl signoff/sbl.limits.toml \
	bench/cascade.sp bench/cascade_body.sp bench/cascade_post.tcl bench/cascade_cells.tcl $(foreach cell,$(CHAR_CELLS),lef/$(cell).lef)

# empty means one run a core
CHAR_JOBS ?=

.PHONY: liberty update-lib update-specify

liberty: $(CHAR_LIBS)

# signoff extract writes build/extracted/CELL.spice and empties its --out
# folder, so each cell has its own
build/extracted/%.spice: build/mag/%.mag cdl/%.cdl
	signoff extract signoff/sbl.toml $* --out build/char/extract/$* -j 1

# both corners in one run, so that their decks share the cores longest first
$(CHAR_LIBS) &: $(CHAR_NETLISTS) $(CHAR_SOURCES)
	tclsh char/char.tcl -corners "$(CHAR_CORNERS)" -cells "$(CHAR_CELLS)" \
		$(if $(CHAR_JOBS),-jobs $(CHAR_JOBS))

update-lib: $(CHAR_LIBS)
	mkdir -p lib
	cp $(CHAR_LIBS) lib/

# the specify blocks are written from the committed tt Liberty
update-specify: lib/sbl_tt.lib char/specify.tcl char/liberty.tcl
	tclsh char/specify.tcl -lib lib/sbl_tt.lib $(CHAR_CELLS)
