// ============================================================================
// cdl.hpp: CDL subcircuit reader
// ============================================================================
#pragma once

#include "model.hpp"

namespace chw {

netlist read_cdl(const std::string& path, const std::string& cell);

}  // namespace chw
