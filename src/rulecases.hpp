// ============================================================================
// rulecases.hpp : windows at and past each rule's limit
// ============================================================================
#pragma once

#include "layers.hpp"
#include "rules.hpp"

#include <string>

namespace edtree {

// Writes PREFIX.gds and PREFIX.windows (one line per window: rule, case, box).
void write_rulecases(const std::string& prefix, const RuleTable& rules, const LayerMap& layers);

}  // namespace edtree
