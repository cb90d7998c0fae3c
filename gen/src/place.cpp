// ============================================================================
// place.cpp: placement problem in SMT-LIB2
// ============================================================================
#include "place.hpp"

#include <algorithm>

#include "sg13g2_template.hpp"

namespace chw {

namespace {

constexpr int unit = sg13g2::grid;

// rule value in grid units
long long g(int nm) {
  if (nm % unit != 0) throw stage_error("template: value " + std::to_string(nm) + " nm is off the grid");
  return nm / unit;
}
long long g_half_up(int nm) { return (g(nm) + 1) / 2; }

std::string var(const char* stem, size_t i) { return std::string(stem) + "_" + std::to_string(i); }

// facing terminal net of a device end, as an SMT condition on its flip
//   unflipped finger: source left, drain right
std::string end_is(const device& d, size_t i, bool right, const std::string& net) {
  bool last_flipped_odd = right && (d.ng - 1) % 2 == 1;
  std::string flip = var("f", i);
  std::string swapped = last_flipped_odd ? "(not " + flip + ")" : flip;
  // left end: flipped -> drain; right end: flipped -> source
  std::string when_swapped   = right ? d.source : d.drain;
  std::string when_unswapped = right ? d.drain : d.source;
  std::vector<std::string> cases;
  if (when_swapped == net) cases.push_back(swapped);
  if (when_unswapped == net) cases.push_back("(not " + swapped + ")");
  return any(cases);
}

std::string shares(const netlist& n, size_t i, size_t j) {
  // right end of i meets left end of j
  std::vector<std::string> cases;
  for (const auto& net : n.nets)
    cases.push_back(all({end_is(n.devices[i], i, true, net), end_is(n.devices[j], j, false, net)}));
  return any(cases);
}

}  // namespace

placement_problem::placement_problem(const netlist& n) : n_(n) {
  size_t count = n.devices.size();
  for (size_t i = 0; i < count; ++i) {
    ints_.push_back(var("c", i));
    bools_.push_back(var("f", i));
  }
  ints_.insert(ints_.end(), {"ph", "cs", "x0", "ncol"});

  int fingers[2] = {0, 0};
  for (const auto& d : n.devices) fingers[d.row == row_kind::pmos] += d.ng;
  least_columns_ = std::max(fingers[0], fingers[1]);
  most_columns_  = fingers[0] + fingers[1] + static_cast<int>(count);
}

std::string placement_problem::text(int sites, int pitch_below, const std::vector<placement>& blocked) const {
  using namespace sg13g2;
  smt_text t;
  size_t count = n_.devices.size();
  for (const auto& v : ints_) t.int_var(v);
  for (const auto& v : bools_) t.bool_var(v);
  t.bool_var("gap_one");

  // ---- contacted pitch ----
  t.rule("pitch_def",       "(= (* 2 ph) (+ " + num(g(gat_a)) + " (* 2 cs) " + num(g(cnt_a)) + "))");
  t.rule("poly_cont_space", "(>= cs " + num(g(cnt_f)) + ")");
  t.rule("cont_off_gate",   "(>= cs 0)");
  t.rule("poly_space",      "(>= (* 2 ph) " + num(g(gat_a) + g(gat_b)) + ")");
  t.rule("cont_space",      "(>= (* 2 ph) " + num(g(cnt_a) + g(cnt_b)) + ")");
  t.rule("metal1_space",    "(>= (* 2 ph) " + num(g(cnt_a) + 2 * g(m1_c) + g(m1_b)) + ")");
  t.rule("active_space",    "(=> gap_one (>= (* 2 ph) " + num(g(cnt_a) + 2 * g(cnt_c) + g(act_b)) + "))");

  // ---- cell edges ----
  t.rule("edge_active", "(>= x0 " + num(g_half_up(act_b) + g(cnt_c) + g(cnt_a) / 2) + ")");
  t.rule("edge_metal1", "(>= x0 " + num(g_half_up(m1_b) + g(cnt_a) / 2 + g(m1_c)) + ")");
  t.rule("edge_psd",    "(>= x0 " + num(g(psd_c) - g(psd_side) + g(cnt_c) + g(cnt_a) / 2) + ")");
  t.rule("edge_poly",   "(>= x0 " + num(g_half_up(gat_b) + g(cnt_a) / 2 + g(cnt_d)) + ")");

  // ---- width ----
  long long width = static_cast<long long>(sites) * g(site_width);
  t.require("(<= ncol " + num(most_columns_) + ")");
  for (int c = least_columns_; c <= most_columns_; ++c)
    t.rule("width_" + std::to_string(c),
           "(=> (= ncol " + num(c) + ") (<= (+ (* 2 x0) (* " + num(2 * c) + " ph)) " + num(width) + "))");

  // ---- device columns ----
  std::vector<std::string> single_gaps;
  for (size_t i = 0; i < count; ++i) {
    const auto& d = n_.devices[i];
    t.require("(>= " + var("c", i) + " 0)");
    t.require("(>= ncol (+ " + var("c", i) + " " + num(d.ng) + "))");
  }
  for (size_t i = 0; i < count; ++i)
    for (size_t j = i + 1; j < count; ++j) {
      const auto& a = n_.devices[i];
      const auto& b = n_.devices[j];
      std::string ci = var("c", i), cj = var("c", j);
      if (a.row == b.row) {
        // same row: shared diffusion, one empty column, or more
        std::string ij_adjacent = "(= " + cj + " (+ " + ci + " " + num(a.ng) + "))";
        std::string ji_adjacent = "(= " + ci + " (+ " + cj + " " + num(b.ng) + "))";
        std::string ij_gap = "(= " + cj + " (+ " + ci + " " + num(a.ng + 1) + "))";
        std::string ji_gap = "(= " + ci + " (+ " + cj + " " + num(b.ng + 1) + "))";
        std::string ij_far = "(>= " + cj + " (+ " + ci + " " + num(a.ng + 2) + "))";
        std::string ji_far = "(>= " + ci + " (+ " + cj + " " + num(b.ng + 2) + "))";
        t.rule("row_" + std::to_string(i) + "_" + std::to_string(j),
               any({all({ij_adjacent, shares(n_, i, j)}), all({ji_adjacent, shares(n_, j, i)}), ij_gap, ji_gap,
                    ij_far, ji_far}));
        single_gaps.push_back(ij_gap);
        single_gaps.push_back(ji_gap);
      } else if (a.gate != b.gate) {
        // split poly is not encoded: different gates never share a column
        t.rule("split_" + std::to_string(i) + "_" + std::to_string(j),
               any({"(<= (+ " + ci + " " + num(a.ng) + ") " + cj + ")", "(<= (+ " + cj + " " + num(b.ng) + ") " + ci + ")"}));
      }
    }
  t.require("(= gap_one " + any(single_gaps) + ")");

  // pair P and N devices of one gate net
  std::vector<bool> paired(count, false);
  for (size_t i = 0; i < count; ++i)
    for (size_t j = 0; j < count; ++j) {
      const auto& a = n_.devices[i];
      const auto& b = n_.devices[j];
      if (paired[i] || paired[j] || a.row != row_kind::pmos || b.row != row_kind::nmos) continue;
      if (a.gate != b.gate || a.ng != b.ng) continue;
      paired[i] = paired[j] = true;
      t.rule("pair_" + std::to_string(i) + "_" + std::to_string(j), "(= " + var("c", i) + " " + var("c", j) + ")");
    }

  // ---- pitch tie-break and blocked placements ----
  if (pitch_below > 0) t.require("(< ph " + num(pitch_below) + ")");
  for (const auto& b : blocked) {
    std::vector<std::string> same;
    for (size_t i = 0; i < count; ++i) {
      same.push_back("(= " + var("c", i) + " " + num(b.start[i]) + ")");
      same.push_back(b.flip[i] ? var("f", i) : "(not " + var("f", i) + ")");
    }
    t.require("(not " + all(same) + ")");
  }
  return t.str();
}

placement placement_problem::read(int sites, const std::map<std::string, long long>& v) const {
  placement p;
  p.sites      = sites;
  p.pitch      = static_cast<int>(2 * v.at("ph") * unit);
  p.cont_space = static_cast<int>(v.at("cs") * unit);
  p.x0         = static_cast<int>(v.at("x0") * unit);
  for (size_t i = 0; i < n_.devices.size(); ++i) {
    p.start.push_back(static_cast<int>(v.at(var("c", i))));
    p.flip.push_back(static_cast<int>(v.at(var("f", i))));
    p.columns = std::max(p.columns, p.start.back() + n_.devices[i].ng);
  }
  return p;
}

// ---- column view ----
columns_view view_of(const netlist& n, const placement& p) {
  using namespace sg13g2;
  columns_view v;
  for (int r = 0; r < 2; ++r) {
    v.gate[r].assign(p.columns, gate_slot{});
    v.diff[r].assign(p.columns + 1, diffusion{});
  }
  std::vector<std::vector<int>> widths[2];
  for (int r = 0; r < 2; ++r) widths[r].assign(p.columns + 1, {});

  for (size_t i = 0; i < n.devices.size(); ++i) {
    const auto& d = n.devices[i];
    int r = d.row == row_kind::pmos;
    for (int k = 0; k < d.ng; ++k) {
      int c = p.start[i] + k;
      bool swapped = (p.flip[i] != 0) != (k % 2 == 1);
      if (!v.gate[r][c].net.empty()) throw stage_error(n.cell + ": place: two fingers in one column");
      v.gate[r][c] = {d.gate, d.finger, d.l};
      const std::string& left  = swapped ? d.drain : d.source;
      const std::string& right = swapped ? d.source : d.drain;
      for (auto [j, net] : {std::pair<int, const std::string*>{c, &left}, {c + 1, &right}}) {
        auto& slot = v.diff[r][j];
        if (slot.used && slot.net != *net) throw stage_error(n.cell + ": place: diffusion column " +
                                                             std::to_string(j) + " holds two nets");
        slot.used = true;
        slot.net  = *net;
        widths[r][j].push_back(d.finger);
      }
    }
  }

  // contact span: the narrower finger beside the column
  for (int r = 0; r < 2; ++r)
    for (int j = 0; j <= p.columns; ++j) {
      auto& slot = v.diff[r][j];
      if (!slot.used) continue;
      int w = *std::min_element(widths[r][j].begin(), widths[r][j].end());
      slot.bottom = r == 0 ? nmos_active_bottom : pmos_active_top - w;
      slot.top    = r == 0 ? nmos_active_bottom + w : pmos_active_top;
    }
  return v;
}

}  // namespace chw
