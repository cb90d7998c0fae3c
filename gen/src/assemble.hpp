// ============================================================================
// assemble.hpp: stage-group order and the cell that joins them
// ============================================================================
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "problem.hpp"
#include "shapes.hpp"

namespace chw {

struct group_part {
  netlist     n;
  solved_cell s;
};

struct group_order {
  std::vector<int>  order;   // group at each position, left to right
  std::vector<bool> flip;    // by group, mirrored in x
};

// every device of the cell in exactly one group, and every net between groups a pass net of each
void check_partition(const netlist& cell, const std::vector<netlist>& groups);

// order and flips of the groups: pass-through tracks meet at every boundary, none leaves the cell
class order_problem {
 public:
  order_problem(const std::string& cell, const std::vector<netlist>& groups);
  ~order_problem();

  const std::string&              text() const;
  const std::vector<std::string>& rules() const;
  const std::vector<std::string>& constants() const;
  const std::vector<std::string>& flips() const;

  group_order read(const std::map<std::string, bool>& values) const;

 private:
  struct impl;
  std::unique_ptr<impl> m_;
};

cell_layout assemble(const netlist& cell, const std::vector<group_part>& parts, const group_order& order);

}  // namespace chw
