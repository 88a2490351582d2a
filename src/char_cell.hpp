// ============================================================================
// char_cell.hpp : logical model of a cell for characterisation
// ============================================================================
#pragma once

#include "logic.hpp"
#include "sizing.hpp"
#include "waveform.hpp"

#include <string>
#include <vector>

namespace edtree {

// A logical pin: a single pin, or the positive leg of a pair with its
// negative leg beside it.
struct Group {
    std::string name;
    std::string negative;  // empty for a single pin

    std::vector<std::string> legs() const;
};

// One input of a legal state switching, with the state before and after.
struct Event {
    std::string input;
    Edge        edge = Edge::Rise;
    Assignment  before;
    Assignment  after;
    bool        active = false;  // some output changes
};

class CharCell {
public:
    CharCell(Sizing sizing, std::vector<std::string> ports, std::string netlist, double area);

    const Sizing&                   sizing() const { return sizing_; }
    const std::string&              name() const { return sizing_.cell; }
    const std::vector<std::string>& ports() const { return ports_; }
    const std::string&              netlist() const { return netlist_; }
    double                          area() const { return area_; }
    Storage                         storage() const { return sizing_.function.storage; }
    const std::string&              clock() const { return sizing_.function.clock; }
    const std::string&              data() const { return sizing_.function.data; }
    const std::vector<Group>&       inputs() const { return inputs_; }
    const std::vector<Group>&       outputs() const { return outputs_; }
    const Group&                    input(const std::string& name) const;

    // Inputs, then the stored state IQ for a latch or flip-flop.
    const std::vector<std::string>& state_names() const { return state_names_; }
    std::vector<Assignment>         legal_states() const;
    bool                            legal(const Assignment& state) const;
    bool                            output(const Group& output, const Assignment& state) const;
    Assignment                      next(const Assignment& before, const std::string& input) const;
    std::vector<Event>              events() const;

private:
    Sizing                   sizing_;
    std::vector<std::string> ports_;
    std::string              netlist_;
    double                   area_;
    std::vector<Group>       inputs_;
    std::vector<Group>       outputs_;
    std::vector<std::string> state_names_;
};

// Text of a state in Liberty's when syntax, such as "A&!B&S".
std::string when_text(const Assignment& state, const std::vector<std::string>& names);

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------

// An input edge: a straight ramp from start over slew / 0.6, so slew is its
// 20 % to 80 % time.
struct Step {
    double      start = 0;
    std::string input;
    bool        value = false;
    double      slew  = 0;

    double ramp() const { return slew / 0.6; }
    double middle() const { return start + ramp() / 2; }
    double end() const { return start + ramp(); }
};

struct Stimulus {
    Assignment        initial;   // input levels at time zero
    std::vector<Step> steps;
    double            ready = 0;  // time from which the state holds
};

// Input levels and clocked steps that bring the cell into state. The first
// step starts at first_edge and each next one spacing later; the state holds
// from spacing after the last step, or from first_edge without steps.
Stimulus prepare(const CharCell& cell, const Assignment& state, double first_edge, double spacing,
                 double slew);

// PWL points of one leg, for ngspice's alter, in brackets.
std::string pwl_points(const Stimulus& stimulus, const Group& input, bool negative, double vdd);

// ----------------------------------------------------------------------------
// Views read
// ----------------------------------------------------------------------------

// Ports of CELL from the .subckt line of an extracted netlist.
std::vector<std::string> netlist_ports(const std::string& path, const std::string& cell);

// Width times height of CELL from the SIZE line of its LEF, in um2.
double lef_area(const std::string& path, const std::string& cell);

}  // namespace edtree
