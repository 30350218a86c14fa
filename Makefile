CELLS := dur_maj3_1 dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1

TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG := signoff/durable.toml

LAYOUT_SOURCES := layout/layout.tcl layout/emit.tcl layout/draw.tcl layout/psd_bands.py template/sg13g2.tcl sizer/spec.tcl
LEF_SOURCES := views/lef.tcl views/gds_shapes.py

.PHONY: all cells test tests signoff views template clean extract char views-build timing parts access size

# Cells with a generated Liberty entry and Verilog model
CHAR_CELLS := dur_maj3_1 dur_celem_1 dur_plat_1 dur_pgen_2 dur_cfgbit_1
CORNERS := tt ss
WORKERS ?= $(shell nproc 2> /dev/null || echo 1)
LIBS := build/lib/durable_tt_1p20V_25C.lib build/lib/durable_ss_1p08V_125C.lib
CHAR_SOURCES := sizer/spec.tcl char/cell.tcl char/corners.tcl char/deck.tcl char/measure.tcl char/char.tcl char/run.tcl \
	views/liberty_read.tcl .spiceinit

all: cells views-build

# CELLS
define cell_rules
build/cells/$(1)/$(1).magic.tcl: cells/$(1)/layout.tcl cells/$(1)/chosen.tcl $(LAYOUT_SOURCES)
	@mkdir -p $$(@D)
	$(TCLSH) layout/emit.tcl cells/$(1) template/sg13g2.tcl cells/$(1)/chosen.tcl $$@

build/gds/$(1).gds build/lef/$(1).lef &: build/cells/$(1)/$(1).magic.tcl $(LEF_SOURCES)
	$(TCLSH) layout/draw.tcl $(1)

build/cdl/$(1).cdl: cells/$(1)/$(1).cdl cells/$(1)/chosen.tcl sizer/cdl.tcl sizer/spec.tcl
	$(TCLSH) sizer/cdl.tcl cells/$(1)/$(1).cdl cells/$(1)/chosen.tcl $$@

cells: build/gds/$(1).gds build/lef/$(1).lef build/cdl/$(1).cdl
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# EXTRACTION
# signoff extract writes the flat netlist that signoff simulates again, so the
# characterisation includes exactly that file.
build/extracted/%.spice: build/gds/%.gds build/lef/%.lef build/cdl/%.cdl
	$(SIGNOFF) extract $(CONFIG) $*

extract: $(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice)

# CHARACTERISATION
# One ngspice session per cell and corner, WORKERS at a time.
build/char/sessions.stamp: $(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice cells/$(cell)/spec.tcl) $(CHAR_SOURCES)
	$(TCLSH) char/run.tcl -workers $(WORKERS) -corners "$(CORNERS)" $(CHAR_CELLS)
	@touch $@

char: build/char/sessions.stamp

# GENERATED VIEWS
# The setup, hold and pulse width of dur_cfgbit_1 come from the timing testbench.
MEASURED_LIMITS := build/char/dur_cfgbit_1/timing.tcl build/char/dur_cfgbit_1/width_high.sp
LIB_SOURCES := build/char/sessions.stamp views/liberty.tcl $(MEASURED_LIMITS) \
	$(foreach cell,$(CHAR_CELLS),build/lef/$(cell).lef)

build/lib/durable_tt_1p20V_25C.lib: $(LIB_SOURCES)
	$(TCLSH) views/liberty.tcl tt $@ $(CHAR_CELLS)

build/lib/durable_ss_1p08V_125C.lib: $(LIB_SOURCES)
	$(TCLSH) views/liberty.tcl ss $@ $(CHAR_CELLS)

build/verilog/%.v: build/lib/durable_tt_1p20V_25C.lib cells/%/spec.tcl views/verilog.tcl views/liberty_read.tcl sizer/spec.tcl
	$(TCLSH) views/verilog.tcl build/lib/durable_tt_1p20V_25C.lib $* $@

views-build: $(LIBS) $(foreach cell,$(CHAR_CELLS),build/verilog/$(cell).v)

# TESTS AND SIGN-OFF
# Both parts run even when the first fails, so CI shows the whole state.
test: cells views-build
	@status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

tests:
	$(TCLSH) tests/all.tcl

signoff: cells views-build
	$(SIGNOFF) run $(CONFIG)

# TIMING OF dur_cfgbit_1
# signoff drives dur_cfgbit_1 with vectors and so does not simulate its
# constraints. The bench measures them on the extracted netlist and writes
# build/char/dur_cfgbit_1/timing.tcl, and width_high.sp for the pulse bench.
build/char/dur_cfgbit_1/timing.tcl build/char/dur_cfgbit_1/width_high.sp &: build/extracted/dur_cfgbit_1.spice benches/cfgbit_timing/timing.tcl benches/cfgbit_timing/deck.sp char/measure.tcl char/corners.tcl .spiceinit
	$(TCLSH) benches/cfgbit_timing/timing.tcl

timing: build/char/dur_cfgbit_1/timing.tcl build/char/dur_cfgbit_1/width_high.sp

# COMMITTED VIEWS
# The datasheet writer can't read the rise-only CK to P arc of dur_pgen_2 yet.
DATASHEET_CELLS := dur_maj3_1 dur_celem_1 dur_plat_1 dur_cfgbit_1
views: cells views-build
	@for cell in $(CELLS); do \
		cp build/cells/$$cell/$$cell.magic.tcl cells/$$cell/$$cell.magic.tcl; \
	done
	@for cell in $(CHAR_CELLS); do \
		cp build/verilog/$$cell.v verilog/$$cell.v; \
	done
	@mkdir -p lib lef
	cp $(LIBS) lib/
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	$(TCLSH) views/datasheet.tcl $(DATASHEET_CELLS)

# SIZING LOOP
# Rewrites cells/$(CELL)/chosen.tcl and loop.log. Evaluations are cached in
# build/size/cache under a digest of everything they read.
MODE ?= sweep
size:
	@test -n "$(CELL)" || { echo "make size: give CELL=NAME"; exit 2; }
	$(TCLSH) sizer/loop.tcl -cell $(CELL) -mode $(MODE) -workers $(WORKERS)

# SIZING LOOP PARTS
# One run of each part on one built cell, each printing its CPU seconds.
PART_CELL = $(or $(CELL),dur_maj3_1)
parts: build/gds/$(PART_CELL).gds build/lef/$(PART_CELL).lef build/cdl/$(PART_CELL).cdl
	@rm -rf build/parts/$(PART_CELL) && mkdir -p build/parts/$(PART_CELL)
	$(TCLSH) extract/extract.tcl build/gds/$(PART_CELL).gds $(PART_CELL) build/parts/$(PART_CELL)/extract \
		$$(sed -n 's/^\.[Ss][Uu][Bb][Cc][Kk][Tt] $(PART_CELL) //p' build/cdl/$(PART_CELL).cdl)
	$(TCLSH) sizer/lvs.tcl build/parts/$(PART_CELL)/extract/$(PART_CELL).spice build/cdl/$(PART_CELL).cdl \
		$(PART_CELL) build/parts/$(PART_CELL)/lvs
	$(TCLSH) access/count.tcl build/lef/$(PART_CELL).lef
	$(TCLSH) sizer/drc.tcl build/gds/$(PART_CELL).gds $(PART_CELL) build/parts/$(PART_CELL)/drc

access: $(foreach cell,$(CELLS),build/lef/$(cell).lef build/extracted/$(cell).spice)
	$(TCLSH) access/bench.tcl $(foreach cell,$(CELLS),-netlist build/extracted/$(cell).spice build/lef/$(cell).lef)

template:
	$(TCLSH) template/derive.tcl -out template/sg13g2.tcl

clean:
	rm -rf build
