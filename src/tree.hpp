// ============================================================================
// tree.hpp : 16:1 tree description and its netlists
// ============================================================================
#pragma once

#include "liberty.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace edtree {

// ----------------------------------------------------------------------------
// Description
// ----------------------------------------------------------------------------

enum class Phase { Straight, Crossed };

struct TreeStage {
    int         modules = 0;
    std::string clock;
    Phase       phase      = Phase::Straight;
    long        line       = 0;
    long        clock_line = 0;
};

struct LoadCells {
    std::string role;
    int         count = 0;
    Phase       phase = Phase::Straight;
    long        line  = 0;
};

struct DummyLoad {
    std::string            name;
    std::string            clock;
    std::vector<LoadCells> cells;
    long                   line = 0;
};

struct DelayLine {
    std::string name;
    std::string from;
    std::string role;
    std::string instance;
    long        line = 0;
};

struct DividerLine {
    std::string name;
    std::string clock;
    std::string output;
    std::string buffer;
    long        line = 0;
};

struct DistributorPath {
    std::string              output;  // ck1, ck2 or ck3
    std::vector<std::string> levels;  // level a, level b, buffer
    long                     line = 0;
};

struct TreeBuild {
    std::string                        name;
    std::string                        kind;  // compensated or conventional
    std::string                        module;
    std::map<std::string, std::string> roles;
    std::map<std::string, long>        role_lines;
    std::vector<std::string>           gaps;
    long                               line = 0;
};

struct TreeDescription {
    std::string                  path;
    int                          lanes = 0;
    long                         lanes_line = 0;
    std::vector<TreeStage>       stages;
    TreeStage                    retimer;
    std::map<std::string, Phase> module_phases;  // ffa, ffb, lat, td1
    std::string                  clock_input;
    std::vector<DistributorPath> paths;
    std::vector<std::string>     shared_level_a;
    std::map<std::string, int>   dummy_dividers;
    long                         distributor_line = 0;
    long                         dummy_line       = 0;
    std::vector<DelayLine>       delay_lines;
    std::vector<DividerLine>     dividers;
    std::vector<DummyLoad>       loads;
    std::vector<TreeBuild>       builds;

    const TreeBuild& build(const std::string& name) const;
};

// Syntax and consistency; cells are checked against Liberty by the builder.
TreeDescription load_tree(const std::string& path);
TreeDescription parse_tree(const std::string& path, const std::string& text);

// Stage-1 module and input (0 for D0, 1 for D1) of a lane, for a tree of
// the given number of module stages.
int lane_module(int lane, int stages);
int lane_input(int lane, int stages);

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

constexpr const char* kTieLow  = "1'b0";
constexpr const char* kTieHigh = "1'b1";

struct Connection {
    std::string pin;
    std::string net;  // empty when unconnected
    bool        output = false;
};

struct Instance {
    std::string             name;
    std::string             master;
    std::string             role;
    std::string             group;  // heading in the Verilog
    bool                    gap = false;
    std::vector<Connection> pins;

    const Connection* pin(const std::string& name) const;
};

struct NetlistPort {
    std::string name;
    bool        output = false;
    int         width  = 1;  // a bus runs [width-1:0]
};

struct Netlist {
    std::string              module;
    std::vector<NetlistPort> ports;
    std::vector<Instance>    instances;
    std::vector<std::string> gaps;  // gap cells that occur

    std::vector<std::string> nets() const;  // ports' bits first, then wires in order
};

// Cell libraries that the builds read.
struct TreeLibraries {
    const Liberty* cells = nullptr;  // edtree cells
    const Liberty* kit   = nullptr;  // sg13g2_stdcell
};

Netlist build_netlist(const TreeDescription& tree, const TreeBuild& build, const TreeLibraries& libraries);

// ----------------------------------------------------------------------------
// Loads
// ----------------------------------------------------------------------------

// Pin capacitance in fF, from the Liberty that holds the cell.
double pin_capacitance(const TreeLibraries& libraries, const std::string& cell, const std::string& pin);

// Sum of input pin capacitance on a net, without the pins of the instance
// that drives it; empty when a pin of a gap cell is on the net.
std::map<std::string, std::optional<double>> net_loads(const Netlist& netlist, const TreeLibraries& libraries);


// ----------------------------------------------------------------------------
// Outputs
// ----------------------------------------------------------------------------

struct TreeOutputs {
    std::map<std::string, std::string> files;     // file name to text
    std::vector<std::string>           messages;  // one line per gap
};

struct TreeInputs {
    std::string tree_path;
    std::string liberty;
    std::string kit_liberty;
    std::string cdl;      // folder of CELL.cdl
    std::string kit_cdl;  // the kit's sg13g2_stdcell.cdl
};

// Builds every output in memory; nothing is written.
TreeOutputs build_tree_outputs(const TreeInputs& inputs);

std::string verilog_netlist(const Netlist& netlist, const TreeDescription& tree, const std::string& notice);

}  // namespace edtree
