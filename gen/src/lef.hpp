// ============================================================================
// lef.hpp: LEF abstract writer
// ============================================================================
#pragma once

#include <string>

#include "shapes.hpp"

namespace chw {

void write_lef(const cell_layout& c, const std::string& path);

}  // namespace chw
