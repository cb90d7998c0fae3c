// ============================================================================
// gds.hpp: GDSII stream writer
// ============================================================================
#pragma once

#include <string>

#include "shapes.hpp"

namespace chw {

void write_gds(const cell_layout& c, const std::string& path);

}  // namespace chw
