// ============================================================================
// liberty_write.hpp : characterised figures and their Liberty text
// ============================================================================
#pragma once

#include "sizing.hpp"

#include <string>
#include <vector>

namespace edtree {

// Values in SI units (s, F, J, W); the writer converts them to the
// library's units.
struct Table {
    std::vector<double>              index1;
    std::vector<double>              index2;  // empty for a one-index table
    std::vector<std::vector<double>> values;  // [index1][index2]
};

struct TimingArc {
    std::string related;
    std::string type;   // combinational, rising_edge, falling_edge
    std::string sense;  // positive_unate, negative_unate, non_unate
    std::string when;
    Table       cell_rise, rise_transition, cell_fall, fall_transition;
};

struct ConstraintArc {
    std::string related;
    std::string type;  // setup_rising, hold_falling, ...
    Table       rise, fall;
};

struct PowerGroup {
    std::string related;  // empty for a passive group on an input
    Table       rise, fall;
};

struct PinResult {
    std::string                name;
    bool                       input    = true;
    bool                       clock    = false;
    std::string                function;
    double                     capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;
    double                     max_transition = 0, max_capacitance = 0;
    std::vector<TimingArc>     timing;
    std::vector<ConstraintArc> constraints;
    std::vector<PowerGroup>    power;
};

struct LeakageState {
    std::string when;
    double      power = 0;
};

struct CellResult {
    std::string               name;
    double                    area = 0;  // um2
    Storage                   storage = Storage::None;
    std::string               clock, data;
    std::vector<LeakageState> leakage;
    double                    leakage_mean = 0;
    std::vector<PinResult>    pins;
};

struct LibraryHeader {
    std::string         name;
    double              vdd  = 0;
    double              temp = 0;
    std::vector<double> slews, loads, constraint_slews;
};

std::string liberty_text(const LibraryHeader& header, const std::vector<CellResult>& cells);

}  // namespace edtree
