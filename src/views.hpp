// ============================================================================
// views.hpp : CDL schematic and LEF abstract writers
// ============================================================================
#pragma once

#include "layout.hpp"
#include "sizing.hpp"

#include <string>

namespace edtree {

std::string cdl_text(const Sizing& sizing);
std::string lef_text(const Sizing& sizing, const CellLayout& layout);

}  // namespace edtree
