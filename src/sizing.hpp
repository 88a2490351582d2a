// ============================================================================
// sizing.hpp : transistor netlist and placement of one cell
// ============================================================================
#pragma once

#include "geometry.hpp"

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
