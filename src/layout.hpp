// ============================================================================
// layout.hpp : transistor row layout of one cell
// ============================================================================
#pragma once

#include "geometry.hpp"
#include "rules.hpp"
#include "sizing.hpp"

#include <map>
#include <string>
#include <vector>

namespace edtree {

struct CellLayout {
    Cell  cell{""};
    Coord width  = 0;
    Coord height = 0;
    std::map<std::string, std::vector<Box>> pins;         // port net to Metal1 boxes
    std::map<std::string, std::vector<Box>> metal2_pins;  // port net to Metal2 tracks
    std::vector<Box>                        metal1_obs;   // inner nets on Metal1
    std::vector<Box>                        metal2_obs;   // inner nets on Metal2
    std::map<std::string, std::vector<Box>> via1_pins;    // port net to Via1 cuts
    std::vector<Box>                        via1_obs;     // inner nets' Via1 cuts
};

CellLayout draw_cell(const Sizing& sizing, const RuleTable& rules);

}  // namespace edtree
