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

// A side of a stage group that shares its outer diffusion column with the neighbouring group. The column
// holds the row's supply or nothing in each group; it is contacted on the site nearest the rail only, beside
// fingers no narrower than a contact, and nothing else of the group reaches it but the pass trunks that cross
// the boundary. A group with a shared left side has that column at its own origin, and the right group is
// solved knowing the left one's column: the finger width beside it in each row, and the span of the poly
// beside it, which its own first gate column and fingers keep Gat.d from.
struct shared_side {
  bool shared = false;
  int  width[2] = {0, 0};    // left side: the neighbour's finger beside the column per row, 0 if none, nm
  int  poly[2]  = {0, 0};    // left side: bottom and top of the neighbour's poly beside it, nm
};

struct problem_options {
  int         least_sites    = 1;
  int         greatest_sites = 1;
  bool        symmetry       = true;   // mirror break and identical-device order
  bool        every_column   = false;  // columns that only the rules exclude, for a telling unsat core
  shared_side left, right;
  int         metal2_phase   = 0;      // the cell's Metal2 tracks sit at this x, mod the pitch, in the group's frame
};

// least distance from a shared column to its group's side: the Activ and contact of the column, nm
int shared_margin();

// how far a group's Activ may run past a shared column towards a neighbour of this pitch: to Gat.d from the
// neighbour's first gate, nm
int activ_past_shared(int neighbour_pitch);

// template figures for the group writer, nm
int edge_margin_nm();
int site_width_nm();
int grid_nm();

struct solved_cell {
  placement    p;
  columns_view v;
  routing      r;
};

// least width in sites: the fuller row plus the diffusion breaks its netlist forces, at the least pitch that
// the cell's fingers allow
struct width_bound {
  int sites = 0;
  int pitch = 0;   // nm, the pitch the bound assumed
};
width_bound width_lower_bound(const netlist& n, const problem_options& o = {});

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
  std::vector<std::string>        placement_lits() const;   // pitch, margin, columns, starts and flips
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
