PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tcam.toml
MODE ?= fast

LEAVES := tcam_cell sl_driver ml_precharge ml_sense write_driver wl_driver ctrl_driver pch_pre_driver pch_main_driver lp_driver sl_en_pre_driver sl_en_main_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: FORCE all netlist cosim cases gds row_png cell_png sl_driver_png write_driver_png drivers_png array_png typical corners mc crossings test breakdown row-split drawing row model fill-sweep datasheet controller flow clean

all: netlist cosim cases gds

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored for ngspice
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw "$(HOME)/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/netlist/raw $<
	test -s build/netlist/raw/$*.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/raw/$*.spice > $@

# search bench cases and cosimulation
# CASES selects another table, for example tests/cases/route_table.txt; the post script reads
# the copy in build/cases, so every bench judges the table that it ran
CASES ?= tests/cases/search_table.txt
CASE_FILES := build/cases/search_commands.hex build/cases/search_ic.sp build/cases/table.txt
# latch names of the row that the benches simulate: drawn (extracted, as signoff/tcam.toml runs
# it) or schematic (for signoff sim --schematic); a change needs make -B cases
ROW ?= drawn
COSIM_VVP := build/cosim/tcam_cosim.vvp

# the drawn array's own bench
ARRAY_CASE_FILES := build/cases/array_sources.sp build/cases/array_ic.sp

cases: $(CASE_FILES) $(ARRAY_CASE_FILES)

$(ARRAY_CASE_FILES) &: measure/array_case.py
	$(PYTHON) -m measure.array_case build/cases

$(CASE_FILES) &: $(CASES) measure/cases.py build/cases/source
	$(PYTHON) -m measure.cases $(CASES) build/cases --row $(ROW)

# rebuilt only when CASES names another table
build/cases/source: FORCE
	@mkdir -p build/cases
	@echo '$(CASES)' | cmp -s - $@ || echo '$(CASES)' > $@

FORCE:

cosim: $(COSIM_VVP)

# the command memory is read when the simulation starts, so its absolute path is compiled in
$(COSIM_VVP): rtl/tcam_cosim.sv rtl/tcam_ctrl.sv | $(CASE_FILES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -DCASE_FILE='"$(CURDIR)/build/cases/search_commands.hex"' -s tcam_cosim -o $@ rtl/tcam_cosim.sv rtl/tcam_ctrl.sv

test:
	$(PYTHON) -m pytest -q tests

# drawn match row
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

LINE_DRIVERS := lp_driver pch_main_driver sl_en_main_driver sl_en_pre_driver pch_pre_driver ctrl_driver

gds: build/gds/match_row.gds build/gds/sl_driver.gds build/gds/sl_ties.gds build/gds/write_driver.gds build/gds/write_ties.gds \
	build/gds/wl_driver.gds build/gds/wl_ends.gds $(LINE_DRIVERS:%=build/gds/%.gds) build/gds/tcam16x12.gds

build/gds/match_row.gds: layout/match_row.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/match_row.py

# searchline driver and the strip's tie cells
build/gds/sl_driver.gds build/gds/sl_ties.gds &: layout/sl_driver.py layout/floorplan.py layout/shapes.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/sl_driver.py

# write driver and the strip's tie cells
build/gds/write_driver.gds build/gds/write_ties.gds &: layout/write_driver.py layout/floorplan.py layout/shapes.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/write_driver.py

# wordline driver and the end cells of its column
build/gds/wl_driver.gds build/gds/wl_ends.gds &: layout/wl_driver.py layout/floorplan.py layout/shapes.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/wl_driver.py

# the five drivers under the row end and the we driver above them, one script for all six
$(LINE_DRIVERS:%=build/gds/%.gds) &: layout/line_drivers.py layout/floorplan.py layout/shapes.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/line_drivers.py

# the array, assembled from the drawn leaves
ARRAY_LEAVES := match_row sl_driver sl_ties write_driver write_ties wl_driver wl_ends ctrl_driver lp_driver pch_main_driver \
	sl_en_main_driver sl_en_pre_driver pch_pre_driver

build/gds/tcam16x12.gds: layout/tcam16x12.py layout/floorplan.py $(ARRAY_LEAVES:%=build/gds/%.gds)
	$(KLAYOUT) -r layout/tcam16x12.py

# the pictures of the row end, of the cell, of the write driver and of the line drivers in doc/, committed
row_png: build/gds/match_row.gds
	$(KLAYOUT) -r layout/row_png.py

cell_png: build/gds/match_row.gds
	$(KLAYOUT) -r layout/cell_png.py

sl_driver_png: build/gds/sl_driver.gds
	$(KLAYOUT) -r layout/sl_driver_png.py

write_driver_png: build/gds/write_driver.gds
	$(KLAYOUT) -r layout/write_driver_png.py

drivers_png: $(LINE_DRIVERS:%=build/gds/%.gds)
	$(KLAYOUT) -r layout/line_drivers_png.py

array_png: build/gds/tcam16x12.gds
	$(KLAYOUT) -r layout/array_png.py

# benches, through the project's sign-off tool
SIM := build/signoff/tcam.sim.search/spec/search/tt
JOBS ?= 2

typical: all
	$(SIGNOFF) sim $(CONFIG) search --corner tt
	@grep -E '^search [0-9]+ $(MODE) ' $(SIM)/post.log
	@grep -E '^($(MODE)_energy_pj|lp_fast_ratio_pct|fast_power_mw|correct_searches) ' $(SIM)/post.log

corners: all
	$(SIGNOFF) sim $(CONFIG) search
	$(SIGNOFF) sim $(CONFIG) row write

mc: all
	$(SIGNOFF) sim $(CONFIG) row --corner ss_cold --samples 40 -j $(JOBS) --out build/mc/row_ss_cold
	$(SIGNOFF) sim $(CONFIG) row --corner ff_hot --samples 40 -j $(JOBS) --out build/mc/row_ff_hot
	$(SIGNOFF) sim $(CONFIG) write --corner sf_cold --samples 40 -j $(JOBS) --out build/mc/write_sf_cold

# crossings of the specification's supply and temperature ranges beyond the locked corners,
# outside CI; the results are in doc/crossings.md
CROSS := $(SIGNOFF) sim $(CONFIG) row write --samples 0 -j $(JOBS) --corner

crossings: all
	$(CROSS) ss_cold --at vdd=1.32 --out build/crossings/ss_1v32_0c
	$(CROSS) ss_cold --at temp=100 --out build/crossings/ss_1v08_100c
	$(CROSS) ff_hot --at vdd=1.08 --out build/crossings/ff_1v08_100c
	$(CROSS) ff_hot --at temp=0 --out build/crossings/ff_1v32_0c
	$(CROSS) sf_cold --at vdd=1.32 --out build/crossings/sf_1v32_0c
	$(CROSS) sf_cold --at temp=100 --out build/crossings/sf_1v08_100c
	$(CROSS) sf_cold --at vdd=1.32 --at temp=100 --out build/crossings/sf_1v32_100c
	$(CROSS) fs_hot --at vdd=1.08 --out build/crossings/fs_1v08_100c
	$(CROSS) fs_hot --at temp=0 --out build/crossings/fs_1v32_0c
	$(CROSS) fs_hot --at vdd=1.08 --at temp=0 --out build/crossings/fs_1v08_0c

# search energy by block, from a copy of the search bench with one supply per group; the
# schematic row unless ROW is given, ROW=drawn for signoff's extraction of the drawn row
CORNER ?= tt
BREAKDOWN_ROW = $(if $(filter file,$(origin ROW)),schematic,$(ROW))
breakdown: all
	$(if $(filter drawn,$(BREAKDOWN_ROW)),$(SIGNOFF) extract $(CONFIG) match_row)
	$(PYTHON) -m measure.breakdown --corner $(CORNER) --row $(BREAKDOWN_ROW)

# one word's pre-search miss by device group in both modes, from a copy of the row bench on the
# drawn row as signoff extracts it, at CORNER
row-split: all
	$(SIGNOFF) extract $(CONFIG) match_row
	$(PYTHON) -m measure.row_split --corner $(CORNER)

# the committed drawing of the cell is made here: xschem exports SVG without a display, and
# its view leaves out the group titles at the top, so the view is widened before conversion
drawing: doc/tcam_cell.png

doc/tcam_cell.png: xschem/tcam_cell.sch xschem/tcam_cell.sym
	@mkdir -p build/doc "$(HOME)/.xschem"
	$(PYTHON) -m pip install -q --disable-pip-version-check cairosvg
	xschem --rcfile $(XSCHEMRC) -q -x --tcl 'set dark_colorscheme 0' --svg --plotfile build/doc/tcam_cell.svg $<
	sed -e 's/width="1000" height="700" version/width="1000" height="740" viewBox="0 -30 1000 740" version/' build/doc/tcam_cell.svg > build/doc/tcam_cell_view.svg
	$(PYTHON) -c "import cairosvg; cairosvg.svg2png(url='build/doc/tcam_cell_view.svg', write_to='$@', output_width=1200, background_color='white')"

# Magic DRC, Netgen LVS and capacitance extraction of the drawn row, then the searches with the
# row in place; signoff simulates its own extraction of the same GDS
ROW_DIR := build/row
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ROW_LEAVES := build/netlist/tcam_cell.spice build/netlist/ml_precharge.spice build/netlist/ml_sense.spice

row: all gds
	@mkdir -p $(ROW_DIR)
	cd $(ROW_DIR) && $(MAGIC) $(CURDIR)/layout/row_check.tcl > magic.log 2>&1
	@grep -q "^row_check done" $(ROW_DIR)/magic.log || (echo "make row: Magic stopped, see $(ROW_DIR)/magic.log"; exit 1)
	@grep -E "^(magic_drc_errors|row_width_um|row_height_um|row_area_um2) = " $(ROW_DIR)/magic.log
	@grep -q "^magic_drc_errors = 0$$" $(ROW_DIR)/magic.log || (echo "make row: Magic DRC errors"; exit 1)
	cat $(ROW_LEAVES) spice/match_row.sp > $(ROW_DIR)/match_row_schematic.spice
	cd $(ROW_DIR) && netgen -batch lvs "match_row_lvs.spice match_row" "match_row_schematic.spice match_row" \
		$(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl lvs.out > netgen.log 2>&1
	@grep -q "^Final result: Circuits match uniquely" $(ROW_DIR)/lvs.out && grep -q "^Device classes match_row and match_row are equivalent" $(ROW_DIR)/lvs.out \
		|| (echo "lvs = mismatch, see $(ROW_DIR)/lvs.out"; exit 1)
	@echo "lvs = match"
	$(PYTHON) -m layout.wiring $(ROW_DIR)/match_row_pex.spice
	$(SIGNOFF) sim $(CONFIG) row --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) search --corner tt
	@grep -E "^(correct_searches|fast_energy_pj|lp_energy_pj|lp_fast_ratio_pct|fast_power_mw|stored_bits_wrong|preset_bits_wrong) " $(SIM)/post.log

# the real-number model at one corner: parameters from the slice run, then the model beside
# the full array on the search bench's keys; the typical parameters are kept in model/params
MODEL_RUN = build/model/$(CORNER)/spec/model/$(CORNER)

model: all
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@grep -E "^(fast|lp)_(energy_error_pct|model_energy_pj|transistor_energy_pj|energy_signed_error_pct) |^bench_keys|^wrong_results" $(MODEL_RUN)/command.log
	$(if $(filter tt,$(CORNER)),mkdir -p model/params && cp $(MODEL_RUN)/slice/tt.params model/params/tt.params)

# energy against table fill on the model at typical, recorded in doc/
fill-sweep: cosim
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m measure.fill_sweep --params model/params/tt.params

# doc/datasheet.md and its plots from the last signoff runs in build/signoff
datasheet:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m measure.datasheet

# controller testbench around the model; PARAMS names another parameter file
PARAMS ?= model/params/tt.params

controller:
	$(PYTHON) benches/controller.py --params $(PARAMS)

# the controller through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	SIGNOFF_DIR= $(PYTHON) flow/run.py

clean:
	rm -rf build
