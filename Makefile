CELLS := dur_maj3_1 dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1

TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG := signoff/durable.toml

LAYOUT_SOURCES := layout/layout.tcl layout/emit.tcl layout/draw.tcl layout/psd_bands.py template/sg13g2.tcl
LEF_SOURCES := views/lef.tcl views/gds_shapes.py

.PHONY: all cells test tests signoff views template clean

all: cells

# CELLS
define cell_rules
build/cells/$(1)/$(1).magic.tcl: cells/$(1)/layout.tcl cells/$(1)/chosen.tcl $(LAYOUT_SOURCES)
	@mkdir -p $$(@D)
	$(TCLSH) layout/emit.tcl cells/$(1) template/sg13g2.tcl cells/$(1)/chosen.tcl $$@

build/gds/$(1).gds build/lef/$(1).lef &: build/cells/$(1)/$(1).magic.tcl $(LEF_SOURCES)
	$(TCLSH) layout/draw.tcl $(1)

build/cdl/$(1).cdl: cells/$(1)/$(1).cdl cells/$(1)/chosen.tcl sizer/cdl.tcl
	$(TCLSH) sizer/cdl.tcl cells/$(1)/$(1).cdl cells/$(1)/chosen.tcl $$@

cells: build/gds/$(1).gds build/lef/$(1).lef build/cdl/$(1).cdl
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# TESTS AND SIGN-OFF
# Both parts run even when the first fails, so CI shows the whole state.
test: cells
	@status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

tests:
	$(TCLSH) tests/all.tcl

signoff: cells
	$(SIGNOFF) run $(CONFIG)

# COMMITTED VIEWS
views: cells
	@for cell in $(CELLS); do \
		cp build/cells/$$cell/$$cell.magic.tcl cells/$$cell/$$cell.magic.tcl; \
	done

template:
	$(TCLSH) template/derive.tcl -out template/sg13g2.tcl

clean:
	rm -rf build
