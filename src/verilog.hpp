// ============================================================================
// verilog.hpp : Verilog model with specify delays from Liberty
// ============================================================================
#pragma once

#include "liberty.hpp"

#include <string>

namespace edtree {

// Every specify value is one fixed entry of its Liberty table, counted from
// zero: a path delay at the second input slew and the second output load, a
// setup or hold limit at the second point of both axes.
constexpr size_t kDelaySlewPoint  = 1;
constexpr size_t kDelayLoadPoint  = 1;
constexpr size_t kConstraintPoint = 1;

constexpr const char* kDefaultLiberty = "build/liberty/edtree_typ_1p20V_25C.lib";

// Text of CELL.v. The Liberty's file name goes into its first line.
std::string verilog_text(const Liberty& liberty, const std::string& cell);

// Shortest fixed-point text that reads back as the same double.
std::string exact_number(double value);

}  // namespace edtree
