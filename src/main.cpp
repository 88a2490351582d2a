// ============================================================================
// main.cpp : edtree command line
// ============================================================================
#include "cell_template.hpp"
#include "characterise.hpp"
#include "error.hpp"
#include "files.hpp"
#include "gds.hpp"
#include "layers.hpp"
#include "layout.hpp"
#include "liberty.hpp"
#include "rulecases.hpp"
#include "rules.hpp"
#include "sizing.hpp"
#include "tree.hpp"
#include "verilog.hpp"
#include "views.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <thread>
#include <vector>

namespace fs = std::filesystem;
using namespace edtree;

namespace {

const char* kUsage =
    "usage: edtree COMMAND [options] [CELL ...]\n"
    "\n"
    "commands:\n"
    "  rules       write the rule table from the kit's DRC values\n"
    "  rulecases   draw one past-limit and one at-limit window per rule\n"
    "  gds         write build/gds/CELL.gds\n"
    "  cdl         write views/cdl/CELL.cdl\n"
    "  lef         write views/lef/CELL.lef\n"
    "  shapes      print the drawn shapes of each cell, for tests\n"
    "  template    print the row template\n"
    "  tree        write the netlists of both tree builds, the distributor\n"
    "              subcircuit and the net loads from the tree description\n"
    "\n"
    "gds, cdl, lef and shapes draw every cell with the rule table before they\n"
    "write, so they accept and refuse the same sizing files. A CELL name holds\n"
    "only letters, digits and underscores; without CELL every sizing file in\n"
    "the sizing folder is used.\n"
    "\n"
    "options:\n"
    "  --rules FILE    rule table (default rules/sg13g2.rules)\n"
    "  --sizing DIR    sizing folder (default sizing)\n"
    "  --layers FILE   kit layer properties (default from $PDK_ROOT)\n"
    "  --lib FILE      Liberty for verilog (default build/liberty/edtree_typ_1p20V_25C.lib)\n"
    "  --out PATH      output folder, or file for rules and rulecases\n"
    "\n"
    "char options:\n"
    "  --corner NAME   tt or ss, once per corner (default both)\n"
    "  --jobs N        ngspice runs at a time (default the core count)\n"
    "  --netlists DIR  extracted netlists CELL.spice (default build/extracted)\n"
    "  --lef DIR       LEF abstracts CELL.lef, for the area (default views/lef)\n"
    "  --work DIR      run folders (default build/char)\n"
    "\n"
    "tree options:\n"
    "  --tree FILE     tree description (default block/tree.toml)\n"
    "  --lib FILE      edtree Liberty (default views/liberty/edtree_typ_1p20V_25C.lib)\n"
    "  --kit-lib FILE  kit Liberty (default the kit's typical 1.20 V library)\n"
    "  --cdl DIR       edtree CDL views CELL.cdl (default views/cdl)\n"
    "  --kit-cdl FILE  kit CDL netlist (default the kit's sg13g2_stdcell.cdl)\n"
    "  --out DIR       output folder (default block/generated)\n";

struct Options {
    std::string              command;
    std::string              rules   = default_rule_table_path();
    std::string              sizing  = "sizing";
    std::string              layers;
    std::string              liberty;
    std::string              out;
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    int                      jobs = 0;
    std::string              netlists = "build/extracted";
    std::string              lef      = "views/lef";
    std::string              work     = "build/char";
    std::string              tree     = "block/tree.toml";
    std::string              kit_liberty;
    std::string              cdl      = "views/cdl";
    std::string              kit_cdl;
};

int job_count(const std::string& text)
{
    size_t used = 0;
    int    value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || value < 1 || value > 256)
        throw std::invalid_argument("--jobs needs a whole number from 1 to 256, not \"" + text + "\"");
    return value;
}

Options parse(int argc, char** argv)
{
    Options options;
    if (argc < 2)
        throw std::invalid_argument("no command");
    options.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw std::invalid_argument(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--rules")
            options.rules = value();
        else if (arg == "--sizing")
            options.sizing = value();
        else if (arg == "--layers")
            options.layers = value();
        else if (arg == "--lib")
            options.liberty = value();
        else if (arg == "--out")
            options.out = value();
        else if (arg == "--corner") {
            std::string corner = find_corner(value()).name;
            if (std::find(options.corners.begin(), options.corners.end(), corner) == options.corners.end())
                options.corners.push_back(corner);
        }
        else if (arg == "--jobs")
            options.jobs = job_count(value());
        else if (arg == "--netlists")
            options.netlists = value();
        else if (arg == "--lef")
            options.lef = value();
        else if (arg == "--work")
            options.work = value();
        else if (arg == "--tree")
            options.tree = value();
        else if (arg == "--kit-lib")
            options.kit_liberty = value();
        else if (arg == "--cdl")
            options.cdl = value();
        else if (arg == "--kit-cdl")
            options.kit_cdl = value();
        else if (!arg.empty() && arg[0] == '-')
            throw std::invalid_argument("unknown option " + arg);
        else if (!is_cell_name(arg))
            throw std::invalid_argument("\"" + arg + "\" " + kCellNameRule);
        else
            options.cells.push_back(arg);
    }
    return options;
}

std::vector<std::string> all_cells(const std::string& folder)
{
    std::vector<std::string> cells;
    if (!fs::is_directory(folder))
        throw InputError(folder, 0, "", "sizing folder missing");
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".toml")
            cells.push_back(entry.path().stem().string());
    std::sort(cells.begin(), cells.end());
    return cells;
}

// One line per merged polygon and per label, in GDS numbers and nm.
void print_shapes(const Cell& cell, const LayerMap& layers)
{
    std::cout << "cell " << cell.name() << "\n";
    for (const std::string& name : cell.layers()) {
        GdsLayer target = layers.lookup(name);
        for (const Polygon& polygon : cell.polygons(name)) {
            std::cout << "polygon " << target.layer << "/" << target.datatype;
            for (auto point = polygon.begin(); point != polygon.end(); ++point)
                std::cout << " " << gtl::x(*point) << "," << gtl::y(*point);
            std::cout << "\n";
        }
    }
    for (const Label& label : cell.labels()) {
        GdsLayer target = layers.lookup(label.layer);
        std::cout << "label " << target.layer << "/" << target.datatype << " " << label.text
                  << " " << label.x << "," << label.y << "\n";
    }
}

int run_cells(const Options& options)
{
    std::vector<std::string> cells = options.cells.empty() ? all_cells(options.sizing) : options.cells;
    RuleTable rules = RuleTable::load(options.rules);
    LayerMap  layers;
    if (options.command == "gds" || options.command == "shapes")
        layers = LayerMap::load(options.layers.empty() ? LayerMap::kit_path() : options.layers);

    int failed = 0;
    for (const std::string& name : cells) {
        try {
            Sizing sizing = load_sizing((fs::path(options.sizing) / (name + ".toml")).string());
            if (sizing.cell != name)
                throw InputError(sizing.path, 0, "cell", "names " + sizing.cell + ", not " + name);

            // The CDL is written only for a cell that can be drawn.
            CellLayout layout = draw_cell(sizing, rules);
            if (options.command == "cdl") {
                std::string folder = options.out.empty() ? "views/cdl" : options.out;
                write_atomic(folder + "/" + name + ".cdl", cdl_text(sizing));
            } else if (options.command == "shapes") {
                print_shapes(layout.cell, layers);
            } else if (options.command == "gds") {
                std::string folder = options.out.empty() ? "build/gds" : options.out;
                write_gds(folder + "/" + name + ".gds", name, {&layout.cell}, layers);
            } else {
                std::string folder = options.out.empty() ? "views/lef" : options.out;
                write_atomic(folder + "/" + name + ".lef", lef_text(sizing, layout));
            }
        } catch (const InputError& error) {
            std::cerr << "edtree: " << error.what() << "\n";
            ++failed;
        }
    }
    return failed ? 1 : 0;
}

int run_verilog(const Options& options)
{
    Liberty liberty = Liberty::load(options.liberty.empty() ? kDefaultLiberty : options.liberty);
    std::vector<std::string> cells = options.cells.empty() ? liberty.cell_names() : options.cells;
    std::string folder = options.out.empty() ? "build/verilog" : options.out;

    int failed = 0;
    for (const std::string& name : cells) {
        try {
            if (!is_cell_name(name))
                throw InputError(liberty.path(), 0, name, kCellNameRule);
            write_atomic(folder + "/" + name + ".v", verilog_text(liberty, name));
        } catch (const InputError& error) {
            std::cerr << "edtree: " << error.what() << "\n";
            ++failed;
        }
    }
    return failed ? 1 : 0;
}

std::string kit_file(const std::string& given, const std::string& inside)
{
    if (!given.empty())
        return given;
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw InputError("PDK_ROOT", 0, "", "environment variable is not set");
    return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/" + inside;
}

// Every output is built before the first is written.
int run_tree(const Options& options)
{
    TreeInputs inputs;
    inputs.tree_path   = options.tree;
    inputs.liberty     = options.liberty.empty() ? "views/liberty/edtree_typ_1p20V_25C.lib" : options.liberty;
    inputs.kit_liberty = kit_file(options.kit_liberty, "lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    inputs.cdl         = options.cdl;
    inputs.kit_cdl     = kit_file(options.kit_cdl, "cdl/sg13g2_stdcell.cdl");

    TreeOutputs outputs = build_tree_outputs(inputs);
    for (const std::string& message : outputs.messages)
        std::cerr << "edtree: " << message << "\n";
    std::string folder = options.out.empty() ? "block/generated" : options.out;
    for (const auto& [name, text] : outputs.files)
        write_atomic(folder + "/" + name, text);
    return 0;
}

void print_template()
{
    const CellTemplate& t = cell_template();
    std::map<std::string, Coord> values = {
        {"height",         t.height},
        {"site_width",     t.site_width},
        {"rail_width",     t.rail_width},
        {"nwell_bottom",   t.nwell_bottom},
        {"nwell_top",      t.nwell_top},
        {"nwell_overhang", t.nwell_overhang},
        {"psd_bottom",     t.psd_bottom},
        {"psd_top",        t.psd_top},
        {"psd_overhang",   t.psd_overhang},
        {"psd_rail_half",  t.psd_rail_half},
        {"track_pitch",    t.track_pitch},
        {"tapless_width",  t.tapless_width},
    };
    for (const auto& [name, value] : values)
        std::printf("%-15s %.3f\n", name.c_str(), to_um(value));
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::invalid_argument& error) {
        std::cerr << "edtree: " << error.what() << "\n\n" << kUsage;
        return 2;
    }

    try {
        if (options.command == "rules") {
            const char* root = std::getenv("PDK_ROOT");
            if (!root || !*root)
                throw InputError("PDK_ROOT", 0, "", "environment variable is not set");
            write_atomic(options.out.empty() ? default_rule_table_path() : options.out,
                         generate_rule_table(root));
            return 0;
        }
        if (options.command == "rulecases") {
            RuleTable rules  = RuleTable::load(options.rules);
            LayerMap  layers = LayerMap::load(options.layers.empty() ? LayerMap::kit_path() : options.layers);
            std::string out  = options.out.empty() ? "build/rulecases/rulecases" : options.out;
            write_rulecases(out, rules, layers);
            return 0;
        }
        if (options.command == "template") {
            print_template();
            return 0;
        }
        if (options.command == "gds" || options.command == "cdl" || options.command == "lef"
            || options.command == "shapes")
            return run_cells(options);
        if (options.command == "verilog")
            return run_verilog(options);
        if (options.command == "tree")
            return run_tree(options);
        if (options.command == "char") {
            CharOptions settings;
            settings.cells    = options.cells.empty() ? all_cells(options.sizing) : options.cells;
            settings.sizing   = options.sizing;
            settings.netlists = options.netlists;
            settings.lef      = options.lef;
            settings.work     = options.work;
            settings.out      = options.out.empty() ? "build/liberty" : options.out;
            settings.jobs     = options.jobs > 0 ? options.jobs
                                                 : std::max(1, static_cast<int>(std::thread::hardware_concurrency()));
            if (options.corners.empty())
                for (const Corner& corner : known_corners())
                    settings.corners.push_back(corner.name);
            else
                settings.corners = options.corners;
            characterise(settings);
            return 0;
        }
        if (options.command == "help" || options.command == "--help") {
            std::cout << kUsage;
            return 0;
        }
        std::cerr << "edtree: unknown command " << options.command << "\n\n" << kUsage;
        return 2;
    } catch (const InputError& error) {
        std::cerr << "edtree: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "edtree: " << error.what() << "\n";
        return 1;
    }
}
