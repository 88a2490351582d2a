// ============================================================================
// rules.hpp : design rule table read from the kit
// ============================================================================
#pragma once

#include "geometry.hpp"

#include <map>
#include <string>
#include <vector>

namespace edtree {

// What a rule bounds, so that rule cases can draw a window for it.
enum class RuleKind {
    Width,        // least width of one layer
    Space,        // least space within one layer
    Enclosure,    // least margin of an outer layer around an inner one
    Endcap,       // least margin on the ends of a line around a cut
    Extension,    // least extension of one layer beyond another
    Separation,   // least space between two layers
    Area,         // least area, in um2
    Distance,     // greatest distance to a well tie
};

struct RuleSpec {
    std::string name;         // kit rule name, e.g. Act.a
    std::string key;          // key in the kit's DRC values, or DECK:RULE
    RuleKind    kind;
    std::string inner;        // layer measured (or inner layer)
    std::string outer;        // second layer, where the rule has one
    std::string description;
};

// Every rule the generator draws with, in table order.
const std::vector<RuleSpec>& rule_specs();
const RuleSpec& rule_spec(const std::string& name);

class RuleTable {
public:
    static RuleTable load(const std::string& path);

    // Value in database units (area rules in nm2 are refused; use area_um2).
    Coord  dbu(const std::string& rule) const;
    double um(const std::string& rule) const;
    double area_um2(const std::string& rule) const;
    bool   has(const std::string& rule) const { return values_.count(rule) != 0; }
    const std::string& path() const { return path_; }
    std::vector<std::string> names() const;

    void set(const std::string& rule, double value) { values_[rule] = value; }

private:
    std::map<std::string, double> values_;
    std::string                   path_;
};

// Writes the table from the kit's DRC values file and deck.
std::string generate_rule_table(const std::string& pdk_root);
std::string default_rule_table_path();

}  // namespace edtree
