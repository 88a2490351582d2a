# edtree

edtree is a library of pseudo-differential row cells for IHP SG13G2. Its cells build the delay-compensated binary-tree 16:1 serialiser of "A CMOS 16:1 Binary-Tree Multiplexer Applying Delay Compensation Techniques", ported to the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos at 1.2 V. The cells abut sg13g2_stdcell cells in the same row.

Every cell is drawn by the `edtree` command, a C++17 program on Boost.Polygon with its own GDS writer. Its views are GDS, CDL, LEF, Liberty at tt and ss, Verilog with specify delays and a one-page datasheet, of which GDS, CDL and LEF exist so far. The Verilog view is made by `edtree verilog` from the typical Liberty, which the characteriser writes. The specification, the design review table and the description of the views are in doc/.

The commands `edtree gds`, `edtree cdl` and `edtree lef` each draw the cell from its sizing file and the rule table rules/sg13g2.rules before anything is written, so the three views accept and refuse the same sizing files. A refused cell leaves every earlier output untouched. Cell names hold only letters, digits and underscores.

## Commands

The commands below are used from the repository root.

| Command | Action |
|---|---|
| `make` | installs what is missing and builds every view (today GDS, CDL and LEF; Liberty, Verilog and the blocks are on the pending list) |
| `make verilog` | writes build/verilog/CELL.v from build/liberty/edtree_typ_1p20V_25C.lib |
| `make check` | runs the unit tests, pytest and the whole `signoff run signoff/edtree.toml` |

The views are built into build/. The committed CDL, LEF and Verilog in views/ are copies that `make commit-views` refreshes after a change to a sizing file, to the Liberty or to the generator, and signoff's rebuilt check compares the two. Because the Verilog is made from the typical Liberty, `make commit-views` needs that file. The rule table rules/sg13g2.rules is written by `make rules` from the kit and committed, and a test compares it with a fresh one.

## Sign-off

`signoff` is the project's sign-off. Only its last line SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that everything that failed is on the pending list signoff/pending, with its reason. That list also holds every cell, row and fault of the specification not built yet, and `make check` prints it before the run.

The project's own figures that are not met yet stand in the same list under their own keys (`kit:` for a cell slower than its kit counterpart, `coupling:` for a net pair over the bound of doc/spec.rst). pytest reports each of them as an expected failure, and fails once the figure is met, so that its row is removed. The delay comparison with the kit cells is made by benches/kit_compare.py and described in doc/kit_compare.rst.

The specification limits in signoff/edtree.limits.toml are a locked copy and are never edited in this repository. `signoff lock` compares the copy with the original.

## Repository

The folders follow the flow of data from sources to views.

| Folder | Contents |
|---|---|
| src/ | the C++17 `edtree` command: geometry, GDS, rules, cells, views, characteriser |
| rules/ | the generated rule table |
| sizing/ | one sizing file per cell |
| views/ | committed CDL, LEF, Liberty and Verilog |
| benches/ | SPICE benches and their scripts |
| block/ | tree description, generated netlists, flow configuration, SDC, Icarus bench |
| signoff/ | edtree.toml, the locked limits copy, pending |
| doc/ | specification, design review table, datasheets, kit comparison |
| tests/ | C++ unit tests, pytest, cases/ written here, fixtures/ taken from elsewhere, faults/ |
| build/ | everything built, never committed |

## Tools

The project needs the tools below.

| Tool | Use |
|---|---|
| C++17 compiler, Boost.Polygon | the `edtree` command |
| toml++ (Debian package libtomlplusplus-dev) | reading sizing files and the tree description |
| KLayout with its Python module | the kit's DRC and LVS decks, reading GDS back in tests |
| ngspice 45 | characterisation and benches |
| Magic, netgen | extraction and LVS, run by `signoff` |
| Yosys, OpenROAD, OpenSTA | both block builds through OpenROAD-flow-scripts, and their timing |
| Icarus Verilog | the PRBS run on the routed netlists, and the test of the Verilog models |
| `signoff` | the sign-off of the library |

Every package that the specification names is served on the project's machines, so no substitute was needed.

## Environment

The variables below must be set.

| Variable | Points to |
|---|---|
| PDK_ROOT | the folder that holds the kit, with ihp-sg13g2 below it |
| PYTHON_EXE | a Python interpreter that imports the klayout module |
| FLOW_HOME | the flow folder of OpenROAD-flow-scripts |
