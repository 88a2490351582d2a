// ============================================================================
// gds.hpp : GDSII stream writer
// ============================================================================
#pragma once

#include "geometry.hpp"
#include "layers.hpp"

#include <string>
#include <vector>

namespace edtree {

// One library of flat cells, 1 nm database unit, 1 um user unit.
void write_gds(const std::string& path, const std::string& library,
               const std::vector<const Cell*>& cells, const LayerMap& layers);

std::string gds_bytes(const std::string& library,
                      const std::vector<const Cell*>& cells, const LayerMap& layers);

}  // namespace edtree
