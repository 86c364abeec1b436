PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tcam.toml
MODE ?= fast

LEAVES := tcam_cell sl_driver ml_precharge ml_sense write_driver wl_driver ctrl_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlist cosim cases gds row_png typical corners mc test row model fill-sweep datasheet clean

all: netlist cosim cases gds

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored for ngspice
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw "$(HOME)/.xschem"
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/netlist/raw $<
	test -s build/netlist/raw/$*.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/raw/$*.spice > $@

# search bench cases and cosimulation
CASE_TABLE := tests/cases/search_table.txt
CASE_FILES := build/cases/search_commands.hex build/cases/search_ic.sp
# latch names of the row that the benches simulate: drawn (extracted, as signoff/tcam.toml runs
# it) or schematic (for signoff sim --schematic); a change needs make -B cases
ROW ?= drawn
COSIM_VVP := build/cosim/tcam_cosim.vvp

cases: $(CASE_FILES)

$(CASE_FILES) &: $(CASE_TABLE) measure/cases.py
	$(PYTHON) -m measure.cases $(CASE_TABLE) build/cases --row $(ROW)

cosim: $(COSIM_VVP)

# the command memory is read when the simulation starts, so its absolute path is compiled in
$(COSIM_VVP): rtl/tcam_cosim.sv rtl/tcam_ctrl.sv | $(CASE_FILES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -DCASE_FILE='"$(CURDIR)/build/cases/search_commands.hex"' -s tcam_cosim -o $@ rtl/tcam_cosim.sv rtl/tcam_ctrl.sv

test:
	$(PYTHON) -m pytest -q tests

# drawn match row
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: build/gds/match_row.gds

build/gds/match_row.gds: layout/match_row.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/match_row.py

# the picture of the row end in doc/, committed
row_png: build/gds/match_row.gds
	$(KLAYOUT) -r layout/row_png.py

# benches, through the project's sign-off tool
SIM := build/signoff/tcam.sim.search/spec/search/tt

typical: all
	$(SIGNOFF) sim $(CONFIG) search --corner tt
	@grep -E '^search [0-9]+ $(MODE) ' $(SIM)/post.log
	@grep -E '^($(MODE)_energy_pj|lp_fast_ratio_pct|fast_power_mw|correct_searches) ' $(SIM)/post.log

corners: all
	$(SIGNOFF) sim $(CONFIG) search
	$(SIGNOFF) sim $(CONFIG) row

mc: all
	$(SIGNOFF) sim $(CONFIG) row --corner ss_cold --samples 40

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

model fill-sweep datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"
	@exit 1

clean:
	rm -rf build
