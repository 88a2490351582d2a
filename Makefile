# ============================================================================
# Makefile : build and check every view of the edtree library
# ============================================================================

BUILD   := build
EDTREE  := $(BUILD)/cmake/edtree
CELLS   := $(basename $(notdir $(wildcard sizing/*.toml)))
JOBS    ?= $(shell nproc)
SOURCES := $(wildcard src/*.cpp src/*.hpp) CMakeLists.txt

GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
CDL       := $(CELLS:%=$(BUILD)/cdl/%.cdl)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
TYPICAL   := $(BUILD)/liberty/edtree_typ_1p20V_25C.lib
LIBERTY   := $(TYPICAL) $(BUILD)/liberty/edtree_slow_1p08V_125C.lib
VERILOG   := $(CELLS:%=$(BUILD)/verilog/%.v)

.PHONY: all install generator views liberty verilog commit-views rules tree unit pytest prbs signoff check clean

all: install views liberty verilog

install:
	@bash .ci/install

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

generator: $(EDTREE)

$(EDTREE): $(SOURCES)
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS) --target edtree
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

# ----------------------------------------------------------------------------
# Extraction, characterisation and Verilog
# ----------------------------------------------------------------------------

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds signoff/edtree.toml
	signoff extract signoff/edtree.toml $*

liberty: $(LIBERTY)

# One run writes the libraries of both corners.
$(LIBERTY) &: $(EXTRACTED) $(LEF) $(CELLS:%=sizing/%.toml) $(EDTREE)
	$(EDTREE) char --jobs $(JOBS) --lef $(BUILD)/lef $(CELLS)

verilog: $(VERILOG)

$(VERILOG): $(BUILD)/verilog/%.v: $(TYPICAL) $(EDTREE)
	$(EDTREE) verilog --lib $(TYPICAL) --out $(BUILD)/verilog $*

# The committed views are copies of the built ones; signoff's rebuilt check
# compares the two.
commit-views: views liberty verilog
	mkdir -p views/cdl views/lef views/liberty views/verilog
	cp $(CDL) views/cdl/
	cp $(LEF) views/lef/
	cp $(LIBERTY) views/liberty/
	cp $(VERILOG) views/verilog/

# ----------------------------------------------------------------------------
# Tree netlists
# ----------------------------------------------------------------------------

# The generated netlists are committed; a test compares them with fresh ones.
tree: $(EDTREE)
	$(EDTREE) tree --tree block/tree.toml --out block/generated

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

unit: $(EDTREE)
	cmake --build $(BUILD)/cmake -j $(JOBS) --target edtree_unit
	ctest --test-dir $(BUILD)/cmake --output-on-failure

pytest: views liberty verilog
	python3 -m pytest -q tests

# Icarus PRBS run of both serialiser builds; pytest runs it too.
prbs:
	python3 block/prbs.py

signoff: views liberty verilog
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	signoff run signoff/edtree.toml

# Each step is timed for its row of doc/budget.rst; GNU time counts the CPU
# time of every process that the step waits for.
check:
	@for step in all unit pytest signoff; do \
	  command time -f "check: make $$step took %e s wall and %U + %S s CPU" \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	done

clean:
	rm -rf $(BUILD)
