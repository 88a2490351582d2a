// ============================================================================
// characterise.hpp : edtree char, Liberty from extracted netlists
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace edtree {

struct Corner {
    std::string name;     // tt
    std::string section;  // section of the kit's cornerMOSlv.lib
    double      vdd  = 0;
    double      temp = 0;
    std::string library;  // Liberty library name and file stem
};

const std::vector<Corner>& known_corners();
const Corner&              find_corner(const std::string& name);

struct CharOptions {
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    int                      jobs     = 1;
    std::string              out      = "build/liberty";
    std::string              sizing   = "sizing";
    std::string              netlists = "build/extracted";
    std::string              lef      = "views/lef";
    std::string              work     = "build/char";
};

// Characterises every cell at every corner and writes one Liberty file and
// one summary per corner. Throws InputError or RunError.
void characterise(const CharOptions& options);

}  // namespace edtree
