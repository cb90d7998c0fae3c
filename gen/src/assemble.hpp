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

// a stage group in the joined cell
struct placed_group {
  netlist     n;
  solved_cell s;
  int         x = 0;                            // left side in the cell, nm
  bool        shared_left = false;              // shares its left column with the group before it
  int         clip_left[2]  = {-1, -1};   // per row, Activ limit past a shared column, nm from it; -1 for none
  int         clip_right[2] = {-1, -1};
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

// groups left to right, each in the cell's orientation, in a cell of the given width; neighbours overlap on
// their shared columns
cell_layout assemble(const netlist& cell, const std::vector<placed_group>& parts, int width);

}  // namespace chw
