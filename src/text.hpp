// ============================================================================
// text.hpp : number and name spellings shared by the writers
// ============================================================================
#pragma once

#include <string>

namespace edtree {

std::string number_text(double value);     // shortest exact form, ten digits
std::string lower_text(std::string text);

}  // namespace edtree
