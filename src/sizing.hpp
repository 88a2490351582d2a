// ============================================================================
// sizing.hpp : transistor netlist and placement of one cell
// ============================================================================
#pragma once

#include "geometry.hpp"
#include "logic.hpp"

#include <string>
#include <vector>

namespace edtree {

enum class Polarity { N, P };

struct Device {
    std::string name;
    std::string model;     // sg13_lv_nmos or sg13_lv_pmos
    Polarity    polarity = Polarity::N;
    Coord       width    = 0;
    Coord       length   = 0;
    int         fingers  = 1;
    std::string drain, gate, source, bulk;
    long        line     = 0;
};

// ----------------------------------------------------------------------------
// Logic function
// ----------------------------------------------------------------------------

enum class Storage { None, Latch, FlipFlop };

// The negative leg always switches with its positive leg, as its complement.
struct PinPair {
    std::string positive;
    std::string negative;
};

struct OutputFunction {
    std::string pin;
    Expression  expression;
};

struct Function {
    bool                        present = false;
    std::vector<PinPair>        pairs;
    Storage                     storage = Storage::None;
    std::string                 clock;
    std::string                 data;
    std::vector<OutputFunction> outputs;  // in the order of the outputs list

    const PinPair*        pair_of(const std::string& pin) const;
    bool                  is_negative_leg(const std::string& pin) const;
    const OutputFunction& output(const std::string& pin) const;
};

// Name of the stored state in the functions of latches and flip-flops.
constexpr const char* kStoredState = "IQ";

// ----------------------------------------------------------------------------
// Sizing file
// ----------------------------------------------------------------------------

struct Sizing {
    std::string              path;
    std::string              cell;
    std::string              about;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<Device>      devices;
    std::vector<std::string> pmos_row;  // device names left to right, "" for none
    std::vector<std::string> nmos_row;
    std::vector<std::pair<std::string, std::string>> apart;  // nets kept from running side by side
    Function                 function;

    std::vector<std::string> ports() const;  // inputs, outputs, VDD, VSS
    const Device& device(const std::string& name) const;
    bool is_port(const std::string& net) const;
};

constexpr const char* kSupply = "VDD";
constexpr const char* kGround = "VSS";

// Cell names become file names and CDL and LEF names, so they are kept to
// letters, digits and underscores.
bool is_cell_name(const std::string& name);
constexpr const char* kCellNameRule = "is not a cell name; use letters, digits and underscores only";

Sizing load_sizing(const std::string& path);

}  // namespace edtree
