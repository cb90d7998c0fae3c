// ============================================================================
// problem.hpp: joint placement and routing model of one cell
// ============================================================================
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "model.hpp"

namespace chw {

struct problem_options {
  int  least_sites    = 1;
  int  greatest_sites = 1;
  bool symmetry       = true;   // mirror break and identical-device order
  bool every_column   = false;  // columns that only the rules exclude, for a telling unsat core
};

struct solved_cell {
  placement    p;
  columns_view v;
  routing      r;
};

// least width in sites: the fuller row plus the diffusion breaks its netlist forces
int width_lower_bound(const netlist& n);

// Metal1 end to the cell side, where a trunk that reaches the side stops
int metal1_side_gap();

// widest finger a row of the template holds, nm
int widest_finger(row_kind row);

class cell_problem {
 public:
  cell_problem(const netlist& n, const problem_options& o);
  ~cell_problem();

  const std::string&              text() const;
  const std::vector<std::string>& rules() const;       // tracking literals, assumed on every check
  const std::vector<std::string>& constants() const;   // every declared Boolean
  const std::vector<std::string>& topology() const;    // held while the contacts are raised
  const std::vector<std::string>& contacts() const;    // one literal per diffusion contact site
  const std::vector<std::string>& exposed_ends() const;   // signal nets on unshared diffusion ends
  std::vector<std::string>        inner_trunk_columns() const;   // columns that trunks of inner nets cover
  std::vector<std::string>        metal2_joiners() const;  // one literal per Metal2 joiner and track
  std::string                     sites_literal(int sites) const;
  std::vector<std::string>        pitches_from(int pitch_nm) const;   // candidates at or above

  solved_cell read(const std::map<std::string, bool>& values) const;

 private:
  struct impl;
  std::unique_ptr<impl> m_;
};

}  // namespace chw
