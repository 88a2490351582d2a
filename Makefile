# ============================================================================
# Makefile : build and check every view of the edtree library
# ============================================================================

BUILD   := build
EDTREE  := $(BUILD)/cmake/edtree
CELLS   := $(basename $(notdir $(wildcard sizing/*.toml)))
JOBS    ?= $(shell nproc)
SOURCES := $(wildcard src/*.cpp src/*.hpp tests/unit/*.cpp) CMakeLists.txt

GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
CDL     := $(CELLS:%=$(BUILD)/cdl/%.cdl)
LEF     := $(CELLS:%=$(BUILD)/lef/%.lef)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
TYPICAL := $(BUILD)/liberty/edtree_typ_1p20V_25C.lib

.PHONY: all install generator views verilog commit-views rules unit pytest signoff check clean

all: install views

install:
	@bash .ci/install

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

generator: $(EDTREE)

$(EDTREE): $(SOURCES)
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)
	@touch $@

rules: $(EDTREE)
	$(EDTREE) rules

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

views: $(GDS) $(CDL) $(LEF)

$(BUILD)/gds/%.gds: sizing/%.toml rules/sg13g2.rules $(EDTREE)
	$(EDTREE) gds --out $(BUILD)/gds $*

# The CDL is written only after the cell is drawn, so it needs the rule table.
$(BUILD)/cdl/%.cdl: sizing/%.toml rules/sg13g2.rules $(EDTREE)
	$(EDTREE) cdl --out $(BUILD)/cdl $*

$(BUILD)/lef/%.lef: sizing/%.toml rules/sg13g2.rules $(EDTREE)
	$(EDTREE) lef --out $(BUILD)/lef $*

# The Verilog view is made from the typical Liberty that edtree char writes,
# so it has its own target beside views.
verilog: $(VERILOG)

$(VERILOG): $(BUILD)/verilog/%.v: $(TYPICAL) $(EDTREE)
	$(EDTREE) verilog --lib $(TYPICAL) --out $(BUILD)/verilog $*

# The committed views are copies of the built ones; signoff's rebuilt check
# compares the two.
commit-views: views verilog
	mkdir -p views/cdl views/lef views/verilog
	cp $(CDL) views/cdl/
	cp $(LEF) views/lef/
	cp $(VERILOG) views/verilog/

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

unit: $(EDTREE)
	ctest --test-dir $(BUILD)/cmake --output-on-failure

pytest: views
	python3 -m pytest -q tests

signoff: views
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	signoff run signoff/edtree.toml

check: all unit pytest signoff

clean:
	rm -rf $(BUILD)
