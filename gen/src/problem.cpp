// ============================================================================
// problem.cpp: joint placement and routing model of one cell
// ============================================================================
#include "problem.hpp"

#include <algorithm>
#include <functional>
#include <set>
#include <sstream>

#include "smt.hpp"
#include "sg13g2_template.hpp"

namespace chw {

namespace {

using namespace sg13g2;

constexpr int up(int nm) { return (nm + grid - 1) / grid * grid; }

// ---- derived template figures (nm) ----
constexpr int strap_half  = cnt_a / 2 + m1_c;          // vertical Metal1 over a contact column
constexpr int pad_half    = cnt_a / 2 + m1_c1;         // Metal1 end past a contact
constexpr int wire_half   = m1_a / 2;
constexpr int pin_half    = std::max(wire_half, (v1_a + 2 * v1_c + 1) / 2);
constexpr int bar_half    = cnt_a / 2 + cnt_d;         // poly around a gate contact
constexpr int signal_low  = rail_width / 2 + m1_b;
constexpr int signal_high = row_height - rail_width / 2 - m1_b;
constexpr int edge_gap    = up((m1_b + 1) / 2);        // Metal1 to the cell side
constexpr int via_inset   = v1_c1 + v1_a / 2;          // Via1 centre from a Metal1 end
constexpr int area_length = up((m1_d + 2 * strap_half - 1) / (2 * strap_half));
constexpr int m2_width    = std::max(m2_a, v1_a + 2 * m2_c);
// a trunk end may stretch into the gap before the next diffusion column, to M1.b from a strap there
constexpr int stretch(int pitch) { return pitch - strap_half - m1_b; }
constexpr int m2_end      = v1_a / 2 + m2_c1;              // Metal2 past a Via1 centre
constexpr int m2_length   = up((m2_d + m2_width - 1) / m2_width);

// ---- rules on the contacted pitch (nm) ----
struct pitch_rule {
  const char* name;
  int         least;
};
const std::vector<pitch_rule> pitch_rules = {
    {"poly_cont_space", gat_a + 2 * cnt_f + cnt_a},
    {"poly_space",      gat_a + gat_b},
    {"cont_space",      cnt_a + cnt_b},
    {"metal1_space",    cnt_a + 2 * m1_c + m1_b},
};
constexpr int active_space_pitch = cnt_a + 2 * cnt_c + act_b;   // one empty column as a diffusion break
// a finger narrower than a contact needs widened Activ at the contact, kept Gat.d from the gates beside it
constexpr int contact_finger = cnt_a + 2 * cnt_c;
constexpr int dogbone_pitch  = cnt_a + 2 * (cnt_c + gat_d) + gat_a;

// ---- rules on the outer diffusion columns (centre to cell side, nm) ----
const std::vector<pitch_rule> edge_rules = {
    {"edge_active", up((act_b + 1) / 2) + cnt_c + cnt_a / 2},
    {"edge_metal1", up((m1_b + 1) / 2) + cnt_a / 2 + m1_c},
    {"edge_psd",    psd_c - psd_side + cnt_c + cnt_a / 2},
    {"edge_poly",   up((gat_b + 1) / 2) + cnt_a / 2 + cnt_d},
};

// contacted pitch is gate length, contact and two contact offsets; the offset steps by the grid;
// a cell with fingers narrower than a contact also gets the pitch that widened Activ needs
std::vector<int> candidate_pitches(bool narrow = false) {
  int base = gat_a + cnt_a, step = 2 * grid;
  auto on_step = [&](int v) { return base + std::max(0, (v - base + step - 1) / step * step); };
  std::set<int> p = {base, on_step(active_space_pitch)};
  for (const auto& r : pitch_rules) p.insert(on_step(r.least));
  p.insert(*p.rbegin() + step);
  if (narrow) p.insert(on_step(dogbone_pitch));
  return {p.begin(), p.end()};
}

int least_pitch() {
  int least = 0;
  for (const auto& r : pitch_rules) least = std::max(least, r.least);
  for (int p : candidate_pitches())
    if (p >= least) return p;
  throw stage_error("template: no candidate pitch meets the pitch rules");
}

int edge_margin() {
  int least = 0;
  for (const auto& r : edge_rules) least = std::max(least, r.least);
  return least;
}

// Metal2 centre to a shared column, so that the two groups' Metal2 keep M2.b
constexpr int shared_metal2 = up(std::max(m2_a, v1_a + 2 * m2_c) / 2 + (m2_b + 1) / 2);

// the least margins a cell's options allow on its two sides
int left_margin(const problem_options& o) { return o.left.shared ? 0 : edge_margin(); }
int right_margin(const problem_options& o) { return o.right.shared ? cnt_c + cnt_a / 2 : edge_margin(); }

std::string neg(const std::string& l) {
  if (l == "true") return "false";
  if (l == "false") return "true";
  if (l.compare(0, 5, "(not ") == 0) return l.substr(5, l.size() - 6);
  return "(not " + l + ")";
}

std::string name(const std::string& stem, std::initializer_list<long> parts) {
  std::string s = stem;
  for (long p : parts) s += "_" + std::to_string(p);
  return s;
}

bool truth(const std::map<std::string, bool>& values, const std::string& lit) {
  if (lit == "true") return true;
  if (lit == "false") return false;
  if (lit.compare(0, 5, "(not ") == 0) return !truth(values, lit.substr(5, lit.size() - 6));
  auto it = values.find(lit);
  if (it == values.end()) throw stage_error("read: no model value for " + lit);
  return it->second;
}

// ---- SMT-LIB2 text of Boolean clauses under named rules ----
class builder {
 public:
  std::ostringstream       out;
  std::vector<std::string> rules, constants, topology;

  std::string var(const std::string& n, bool held = false) {
    out << "(declare-const " << n << " Bool)\n";
    constants.push_back(n);
    if (held) topology.push_back(n);
    return n;
  }

  std::string rule(const std::string& n) {
    std::string lit = "rule_" + n;
    if (std::find(rules.begin(), rules.end(), lit) == rules.end()) {
      out << "(declare-const " << lit << " Bool)\n";
      rules.push_back(lit);
    }
    return lit;
  }

  // an empty rule name asserts the clause unconditionally
  void clause(const std::string& rule_name, const std::vector<std::string>& lits) {
    std::vector<std::string> kept;
    for (const auto& l : lits) {
      if (l == "true") return;
      if (l != "false") kept.push_back(l);
    }
    if (!rule_name.empty()) kept.insert(kept.begin(), neg(rule(rule_name)));
    out << "(assert " << any(kept) << ")\n";
  }

  std::string define(const std::string& n, bool conjunction, const std::vector<std::string>& lits) {
    std::vector<std::string> kept;
    for (const auto& l : lits) {
      if (l == (conjunction ? "false" : "true")) return l;
      if (l != (conjunction ? "true" : "false")) kept.push_back(l);
    }
    if (kept.empty()) return conjunction ? "true" : "false";
    bool compound = kept[0][0] == '(' && kept[0].compare(0, 5, "(not ") != 0;
    if (kept.size() == 1 && !compound) return kept[0];
    var(n);
    out << "(assert (= " << n << " " << (conjunction ? all(kept) : any(kept)) << "))\n";
    return n;
  }
  std::string both(const std::string& n, const std::vector<std::string>& lits) { return define(n, true, lits); }
  std::string either(const std::string& n, const std::vector<std::string>& lits) { return define(n, false, lits); }

  void at_most_one(const std::vector<std::string>& lits) {
    std::vector<std::string> kept;
    for (const auto& l : lits)
      if (l != "false") kept.push_back(l);
    if (kept.size() < 2) return;
    out << "(assert ((_ at-most 1)";
    for (const auto& l : kept) out << " " << l;
    out << "))\n";
  }
  void exactly_one(const std::vector<std::string>& lits) {
    at_most_one(lits);
    clause("", lits);
  }
};

// order encoding: le[i] is x <= values[i]
struct ladder {
  std::vector<int>         values;
  std::vector<std::string> le;

  std::string at_most(long v) const {
    auto it = std::upper_bound(values.begin(), values.end(), v);
    if (it == values.begin()) return "false";
    return le[it - values.begin() - 1];
  }
  std::string at_least(long v) const {
    auto it = std::lower_bound(values.begin(), values.end(), v);
    if (it == values.begin()) return "true";
    return neg(le[it - values.begin() - 1]);
  }
  // literals of a clause that excludes x == v
  std::vector<std::string> not_equal(long v) const { return {neg(at_most(v)), at_most(v - 1)}; }
  int value(const std::map<std::string, bool>& m) const {
    for (size_t i = 0; i < values.size(); ++i)
      if (truth(m, le[i])) return values[i];
    return values.back();
  }
};

ladder make_ladder(builder& b, const std::string& stem, std::vector<int> values, bool held) {
  std::sort(values.begin(), values.end());
  values.erase(std::unique(values.begin(), values.end()), values.end());
  ladder l;
  l.values = values;
  for (size_t i = 0; i + 1 < values.size(); ++i) l.le.push_back(b.var(name(stem, {values[i]}), held));
  l.le.push_back("true");
  for (size_t i = 0; i + 2 < values.size(); ++i) b.clause("", {neg(l.le[i]), l.le[i + 1]});
  return l;
}

std::vector<int> range(int first, int last, int step = 1) {
  std::vector<int> v;
  for (int x = first; x <= last; x += step) v.push_back(x);
  return v;
}

// ---- diffusion-break lower bound: trails that cover each row's diffusion graph ----
int row_columns(const netlist& n, row_kind row) {
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> find = [&](const std::string& x) {
    auto it = parent.find(x);
    if (it == parent.end()) return parent[x] = x;
    return it->second == x ? x : it->second = find(it->second);
  };
  std::map<std::string, int> degree;
  int fingers = 0;
  for (const auto& d : n.devices) {
    if (d.row != row) continue;
    fingers += d.ng;
    // an even finger count ends on one terminal, so it adds no odd end; joining both nets keeps the bound low
    parent[find(d.source)] = find(d.drain);
    if (d.ng % 2 == 1) ++degree[d.source], ++degree[d.drain];
  }
  if (fingers == 0) return 0;
  std::map<std::string, int> odd;
  std::set<std::string> roots;
  for (const auto& [net, p] : parent) {
    roots.insert(find(net));
    if (degree[net] % 2 == 1) ++odd[find(net)];
  }
  int trails = 0;
  for (const auto& r : roots) trails += std::max(1, odd[r] / 2);
  return fingers + trails - 1;
}

}  // namespace

int metal1_side_gap() { return edge_gap; }

// the PMOS row ends where NWell and pSD still enclose it, the NMOS row where they still keep clear
int widest_finger(row_kind row) {
  if (row == row_kind::pmos)
    return pmos_active_top - std::max({nwell_bottom + nw_c, psd_pmos_bottom + psd_c, psd_pmos_bottom + psd_i});
  return std::min({nwell_bottom - nw_d, psd_pmos_bottom - psd_d, psd_pmos_bottom - psd_j}) - nmos_active_bottom;
}

// A finger narrower than a contact needs the widened-Activ pitch wherever one of its diffusion terminals is
// contacted. Every layout contacts a terminal on a supply, a pin or a pass net, on a net that reaches a gate,
// and on a net that cannot sit on one diffusion column: the outer terminal of a folded device, a net in both
// rows, on three device terminals or on a folded device. A net on two one-finger terminals of one row can share
// one column between them and go uncontacted (a series node), so it does not raise the pitch.
bool narrow_contact_forced(const netlist& n) {
  std::map<std::string, int> gates, terminals, folded;
  std::map<std::string, std::set<int>> rows;
  for (const auto& d : n.devices) {
    ++gates[d.gate];
    for (const std::string* t : {&d.drain, &d.source}) {
      ++terminals[*t];
      if (d.ng > 1) ++folded[*t];
      rows[*t].insert(d.row == row_kind::pmos);
      if (d.drain == d.source) break;
    }
  }
  auto contacted = [&](const std::string& t) {
    const port* p = n.find_port(t);
    return n.is_supply(t) || n.is_pin(t) || (p && p->pass) || gates[t] > 0 || rows[t].size() > 1 ||
           terminals[t] > 2 || folded[t] > 0;
  };
  for (const auto& d : n.devices) {
    if (d.finger >= contact_finger) continue;
    if (d.ng > 1 || contacted(d.drain) || contacted(d.source)) return true;
  }
  return false;
}

int bound_pitch(const netlist& n) {
  int plain = least_pitch();
  if (!narrow_contact_forced(n)) return plain;
  for (int p : candidate_pitches(true))
    if (p >= std::max(plain, dogbone_pitch)) return p;
  throw stage_error(n.cell + ": model: no candidate pitch meets the widened-Activ pitch");
}

int shared_margin() { return cnt_c + cnt_a / 2; }
int activ_past_shared(int neighbour_pitch) { return neighbour_pitch / 2 - gat_a / 2 - gat_d; }
int edge_margin_nm() { return edge_margin(); }
int site_width_nm() { return site_width; }
int grid_nm() { return grid; }

width_bound width_lower_bound(const netlist& n, const problem_options& o) {
  int cols  = std::max(row_columns(n, row_kind::nmos), row_columns(n, row_kind::pmos));
  int pitch = bound_pitch(n);
  int width = left_margin(o) + right_margin(o) + cols * pitch;
  return {(width + site_width - 1) / site_width, pitch};
}

// ============================================================================
// model
// ============================================================================
struct cell_problem::impl {
  // devices that share one gate contact: one device, or a P and N pair
  struct group {
    std::vector<size_t>      devices;
    std::string              net, signature;
    int                      ng = 1;
    bool                     rows[2] = {false, false};
    ladder                   start;
    std::vector<std::string> start_eq, occupies, offset, track, at, poly_near;
  };
  struct trunk_vars {
    std::string                           en, el, er, sl, sr;   // edge runs, and ends stretched into the next gap
    std::vector<std::string>              track, cover;
    std::vector<std::string>              reach_left, reach_right;   // [Metal2 track]: metal end past a Via1 there
    std::vector<std::pair<std::string, size_t>> users;                 // attachment literal and its strap
    std::vector<std::vector<std::string>> on;   // [track][column]
    ladder                                lo, hi;
  };
  struct net_info {
    std::string             name;
    bool                    pin = false, supply = false;
    int                     half = 0;
    std::string             multi = "false";   // joined by trunks
    std::vector<trunk_vars> trunks;
  };
  // vertical Metal1: a diffusion strap, a gate pad or a joiner between two trunks
  struct strap_vars {
    enum kind_t { slot, gate, joiner } kind;
    std::string              id;
    int                      row = -1, column = -1, trunk = -1;
    size_t                   group = 0;
    int                      net = -1;   // fixed net, or -1 for a diffusion slot
    std::string              present;
    std::vector<std::string> at;         // [column]
    ladder                   y0, y1;
  };

  const netlist&  n;
  problem_options o;
  builder         b;
  std::string     text;

  std::vector<int>         pitches;
  std::vector<std::string> pitch_lit;
  int                      C = 0;       // gate columns in the model
  int                      least = 0;   // least pitch that every pitch rule admits
  std::vector<int>         tracks, gate_tracks;
  std::vector<int>         site_y[2], site_need[2];
  std::vector<std::string> sites_lit;
  ladder                   xl, ncol;
  std::vector<std::string> used_column;   // [c] column c is inside the cell's columns

  std::vector<group>       groups;
  std::vector<size_t>      group_of;
  std::vector<std::string> flip;
  std::vector<net_info>    nets;
  std::vector<std::vector<std::vector<std::string>>> dn;   // [row][column][net]
  std::vector<std::vector<std::string>>              present_slot;
  std::vector<std::vector<std::vector<std::string>>> cu;   // [row][column][site]
  std::vector<std::string>                           contact_lits, exposed_ends;
  std::vector<strap_vars>                            straps;
  std::vector<int>                                   metal2_tracks;   // Metal2 track centres inside the cell, nm
  struct metal2_joiner {
    int                      net = 0, trunk = 0;
    std::string              used;
    std::vector<std::string> at;     // [Metal2 track]
    std::vector<std::string> spans;  // [Metal1 track] between its two trunks' tracks
  };
  std::vector<metal2_joiner>                         metal2;
  std::map<std::pair<int, int>, size_t>              slot_strap;

  impl(const netlist& nl, const problem_options& opt) : n(nl), o(opt) {}

  int net_index(const std::string& s) const { return n.net_id(s); }
  // a gate contact and its bar on track y keep Cnt.e and Gat.d from a finger's Activ
  static bool clears(int y, bool pmos, int finger) {
    int reach = std::max(cnt_a / 2 + cnt_e, bar_half + gat_d);
    return pmos ? y + reach <= pmos_active_top - finger : y - reach >= nmos_active_bottom + finger;
  }
  // geometry is written for the pitches that every pitch rule admits; the rules exclude the others
  bool admitted(size_t i) const { return pitches[i] >= least; }
  std::string samenet(const strap_vars& e, int a) const {
    if (e.kind == strap_vars::slot) return dn[e.row][e.column][a];
    return e.net == a ? "true" : "false";
  }

  void check_netlist();
  void geometry();
  void widths();
  void placement_vars();
  void diffusion();
  void net_vars();
  void strap_vars_all();
  void contacts();
  void attachments();
  void strap_spacing();
  void trunk_spacing();
  void gate_vars();
  void trunk_reach();
  void metal2_joiners();
  void pin_access();
  void metal1_area();
  void shared_sides();
  void symmetry();
};

// ---- netlist checks the model relies on ----
void cell_problem::impl::check_netlist() {
  for (const auto& d : n.devices) {
    int room = widest_finger(d.row);
    if (d.finger > room)
      throw stage_error(n.cell + ": model: " + d.name + " has fingers of " + std::to_string(d.finger) + " nm, over the " +
                        std::to_string(room) + " nm that its row holds under NW.c, NW.d, pSD.c, pSD.d, pSD.i and pSD.j");
    const char* wrong = d.row == row_kind::nmos ? "VDD" : "VSS";
    if (d.drain == wrong || d.source == wrong)
      throw stage_error(n.cell + ": model: " + d.name + " has " + wrong + " on its row, which is not encoded");
    if (n.is_supply(d.gate)) throw stage_error(n.cell + ": model: a gate on " + d.gate + " is not encoded");
  }
  std::set<std::string> touched;
  for (const auto& d : n.devices) touched.insert({d.drain, d.gate, d.source});
  for (const auto& p : n.ports)
    if (n.is_pin(p.name) && !touched.count(p.name))
      throw stage_error(n.cell + ": model: pin " + p.name + " touches no device");
}

// ---- tracks, contact sites and the column count ----
void cell_problem::impl::geometry() {
  bool narrow = std::any_of(n.devices.begin(), n.devices.end(), [](const device& d) { return d.finger < contact_finger; });
  pitches = candidate_pitches(narrow);
  least = least_pitch();
  int greatest = o.greatest_sites * site_width;
  int most = 0;
  for (const auto& d : n.devices) most += d.ng + 1;
  C = o.every_column ? std::min(most, greatest / pitches.front())
                     : std::min(most, std::max(0, (greatest - left_margin(o) - right_margin(o)) / least));

  int widest[2] = {0, 0};
  for (const auto& d : n.devices) widest[d.row == row_kind::pmos] = std::max(widest[d.row == row_kind::pmos], d.finger);
  for (int i = 0; i < usable_track_count; ++i) tracks.push_back(usable_tracks[i]);
  gate_tracks = tracks;

  // contact sites from the row's Activ edge; each needs a finger at least this wide
  int edge_to_centre = cnt_c + cnt_a / 2;
  for (int k = 0;; ++k) {
    int need = 2 * edge_to_centre + k * (cnt_a + cnt_b);
    bool any_row = false;
    for (int r = 0; r < 2; ++r)
      if (need <= widest[r] || (k == 0 && widest[r] > 0)) {
        site_y[r].push_back(r == 0 ? nmos_active_bottom + edge_to_centre + k * (cnt_a + cnt_b)
                                   : pmos_active_top - edge_to_centre - k * (cnt_a + cnt_b));
        site_need[r].push_back(need);
        any_row = true;
      }
    if (!any_row) break;
  }
}

// ---- width, pitch and margins ----
void cell_problem::impl::widths() {
  for (int w = o.least_sites; w <= o.greatest_sites; ++w) sites_lit.push_back(b.var(name("sites", {w})));
  b.at_most_one(sites_lit);

  for (int p : pitches) pitch_lit.push_back(b.var(name("cs", {(p - gat_a - cnt_a) / 2}), true));
  b.exactly_one(pitch_lit);
  for (const auto& r : pitch_rules)
    for (size_t i = 0; i < pitches.size(); ++i)
      if (pitches[i] < r.least) b.clause(r.name, {neg(pitch_lit[i])});
  // a narrow finger that every layout contacts holds the whole cell at the widened-Activ pitch; the contact
  // rules imply it, and saying it at once spares the search the pitches below
  int forced = bound_pitch(n);
  for (size_t i = 0; i < pitches.size() && forced > least; ++i)
    if (pitches[i] < forced) b.clause("dogbone", {neg(pitch_lit[i])});

  int widest_margin = edge_margin() + site_width - grid;
  xl = make_ladder(b, "xl", range(0, widest_margin, grid), true);
  ncol = make_ladder(b, "ncol", range(1, std::max(1, C)), true);
  for (int c = 0; c < C; ++c) used_column.push_back(ncol.at_least(c + 1));

  // an outer side keeps the edge rules; a shared side holds its column at the margin it is given (left) or
  // at least the shared margin from the side (right)
  std::vector<pitch_rule> left_rules = edge_rules, right_rules = edge_rules;
  if (o.left.shared) {
    left_rules.clear();
    b.clause("shared_side", {xl.at_most(0)});
  }
  if (o.right.shared) right_rules.assign(1, pitch_rule{"shared_side", shared_margin()});
  // each rule's left clause, then its right clauses, in the order of the rules
  for (size_t k = 0; k < std::max(left_rules.size(), right_rules.size()); ++k) {
    if (k < left_rules.size()) b.clause(left_rules[k].name, {xl.at_least(left_rules[k].least)});
    if (k >= right_rules.size()) continue;
    const auto& r = right_rules[k];
    for (size_t i = 0; i < pitches.size(); ++i)
      if (admitted(i))
        for (int cols = 1; cols <= C; ++cols)
        for (int w = o.least_sites; w <= o.greatest_sites; ++w)
          b.clause(r.name, {neg(pitch_lit[i]), neg(used_column[cols - 1]), neg(sites_lit[w - o.least_sites]),
                            xl.at_most(static_cast<long>(w) * site_width - cols * pitches[i] - r.least)});
  }
}

// ---- device groups, columns and flips ----
void cell_problem::impl::placement_vars() {
  std::vector<bool> taken(n.devices.size(), false);
  group_of.assign(n.devices.size(), 0);
  for (size_t i = 0; i < n.devices.size(); ++i) {
    if (taken[i]) continue;
    group g;
    g.devices = {i};
    taken[i] = true;
    const auto& d = n.devices[i];
    for (size_t j = i + 1; j < n.devices.size(); ++j) {
      const auto& e = n.devices[j];
      if (!taken[j] && e.row != d.row && e.gate == d.gate && e.ng == d.ng) {
        g.devices.push_back(j);
        taken[j] = true;
        break;
      }
    }
    g.net = d.gate;
    g.ng  = d.ng;
    std::vector<std::string> sig;
    for (size_t k : g.devices) {
      const auto& e = n.devices[k];
      g.rows[e.row == row_kind::pmos] = true;
      sig.push_back(std::to_string(e.row == row_kind::pmos) + " " + e.drain + " " + e.gate + " " + e.source + " " +
                    std::to_string(e.w) + " " + std::to_string(e.l) + " " + std::to_string(e.ng));
    }
    std::sort(sig.begin(), sig.end());
    for (const auto& s : sig) g.signature += s + ";";
    for (size_t k : g.devices) group_of[k] = groups.size();
    groups.push_back(g);
  }

  for (size_t i = 0; i < n.devices.size(); ++i) flip.push_back(b.var(name("f", {static_cast<long>(i)}), true));

  for (size_t gi = 0; gi < groups.size(); ++gi) {
    auto& g = groups[gi];
    long G = static_cast<long>(gi);
    int last_start = C - g.ng;
    if (last_start < 0) {
      b.clause("device_span", {});
      last_start = 0;
    }
    g.start = make_ladder(b, name("st", {G}), range(0, last_start), true);
    for (int s = 0; s <= last_start; ++s) {
      g.start_eq.push_back(b.both(name("se", {G, s}), {g.start.at_most(s), g.start.at_least(s)}));
      if (s + g.ng - 1 < C) b.clause("device_span", {neg(g.start.at_least(s)), used_column[s + g.ng - 1]});
    }
    for (int c = 0; c < C; ++c)
      g.occupies.push_back(b.both(name("oc", {G, c}), {g.start.at_most(c), g.start.at_least(c - g.ng + 1)}));
  }

  // one finger per row and column
  for (size_t gi = 0; gi < groups.size(); ++gi)
    for (size_t hi = gi + 1; hi < groups.size(); ++hi) {
      const auto& g = groups[gi];
      const auto& h = groups[hi];
      // fingers of two rows may share a column; split poly is held with the gate contacts
      bool share_row = (g.rows[0] && h.rows[0]) || (g.rows[1] && h.rows[1]);
      if (!share_row) continue;
      for (int c = 0; c < C; ++c) b.clause("row_overlap", {neg(g.occupies[c]), neg(h.occupies[c])});
    }
}

// ---- diffusion net of every column ----
void cell_problem::impl::diffusion() {
  size_t nets_count = n.nets.size();
  dn.assign(2, std::vector<std::vector<std::string>>(C + 1, std::vector<std::string>(nets_count, "false")));
  for (int r = 0; r < 2; ++r)
    for (int j = 0; j <= C; ++j) {
      std::vector<std::vector<std::string>> terms(nets_count);
      for (size_t i = 0; i < n.devices.size(); ++i) {
        const auto& d = n.devices[i];
        if ((d.row == row_kind::pmos) != (r == 1)) continue;
        const auto& g = groups[group_of[i]];
        for (int s = 0; s < static_cast<int>(g.start_eq.size()); ++s) {
          int p = j - s;
          if (p < 0 || p > d.ng) continue;
          // an unflipped device has its source at even ends
          bool odd = p % 2 == 1;
          for (const std::string* net : {&d.source, &d.drain}) {
            bool want_flip = (net == &d.source) == odd;
            std::string f = d.source == d.drain ? "true" : want_flip ? flip[i] : neg(flip[i]);
            int a = net_index(*net);
            terms[a].push_back(f == "true" ? g.start_eq[s] : "(and " + g.start_eq[s] + " " + f + ")");
            if (d.source == d.drain) break;
          }
        }
      }
      for (size_t a = 0; a < nets_count; ++a)
        dn[r][j][a] = b.either(name("dn", {r, j, static_cast<long>(a)}), terms[a]);
      for (size_t a = 0; a < nets_count; ++a)
        for (size_t c = a + 1; c < nets_count; ++c) b.clause("diffusion_net", {neg(dn[r][j][a]), neg(dn[r][j][c])});
    }

  // a single empty column between two fingers is a diffusion break at the Activ spacing
  std::vector<std::string> row_used[2], gaps;
  for (int r = 0; r < 2; ++r)
    for (int c = 0; c < C; ++c) {
      std::vector<std::string> in_row;
      for (const auto& g : groups)
        if (g.rows[r]) in_row.push_back(g.occupies[c]);
      row_used[r].push_back(b.either(name("ru", {r, c}), in_row));
    }
  for (int r = 0; r < 2; ++r)
    for (int c = 1; c + 1 < C; ++c)
      gaps.push_back(b.both(name("gap", {r, c}), {row_used[r][c - 1], neg(row_used[r][c]), row_used[r][c + 1]}));
  std::string gap_one = b.either("gap_one", gaps);

  // a signal net on a diffusion end, beside an empty column or the cell side, adds drain area
  for (int r = 0; r < 2; ++r)
    for (int j = 0; j <= C; ++j) {
      std::vector<std::string> signal;
      for (size_t a = 0; a < nets_count; ++a)
        if (!n.is_supply(n.nets[a])) signal.push_back(dn[r][j][a]);
      std::string end = b.either(name("de", {r, j}), {j == 0 ? "true" : neg(row_used[r][j - 1]),
                                                      j == C ? "true" : neg(row_used[r][j])});
      std::string lit = b.both(name("ex", {r, j}), {end, b.either(name("sg", {r, j}), signal)});
      if (lit != "false") exposed_ends.push_back(lit);
    }
  for (size_t i = 0; i < pitches.size(); ++i)
    if (pitches[i] < active_space_pitch) b.clause("active_space", {neg(gap_one), neg(pitch_lit[i])});
}

// ---- nets and their trunks ----
void cell_problem::impl::net_vars() {
  std::map<std::string, int> gate_count, ends;
  for (const auto& g : groups) ++gate_count[g.net];
  for (const auto& d : n.devices) ends[d.drain] += 1, ends[d.source] += 1;

  for (size_t a = 0; a < n.nets.size(); ++a) {
    net_info info;
    info.name   = n.nets[a];
    info.supply = n.is_supply(info.name);
    info.pin    = n.is_pin(info.name);
    info.half   = pin_half;
    int gates = gate_count[info.name], diffusion_ends = ends[info.name];
    if (info.supply) {
      nets.push_back(info);
      continue;
    }
    // a net on one diffusion column alone needs no contact (a series node, or an open end)
    const port* boundary = n.find_port(info.name);
    int pass = boundary ? boundary->pass : 0;
    if (pass && std::find(tracks.begin(), tracks.end(), pass) == tracks.end())
      throw stage_error(n.cell + ": model: *.PASS track of " + info.name + " is no usable Metal1 track");
    if (info.pin || pass || gates >= 2 || (gates == 1 && diffusion_ends >= 1)) info.multi = "true";
    else if (gates == 0 && diffusion_ends >= 2) {
      std::vector<std::string> slots;
      for (int r = 0; r < 2; ++r)
        for (int j = 0; j <= C; ++j)
          if (dn[r][j][a] != "false") slots.push_back(dn[r][j][a]);
      std::string m = b.var(name("multi", {static_cast<long>(a)}));
      b.out << "(assert (= " << m << " ((_ at-least 2)";
      for (const auto& s : slots) b.out << " " << s;
      b.out << ")))\n";
      info.multi = m;
    }

    if (info.multi != "false") {
      // a net that leaves the group and also reaches diffusion may need a trunk on each row besides its side track
      int count = gates + diffusion_ends >= 4 || (pass && diffusion_ends > 0) ? 3 : 2;
      for (int k = 0; k < count; ++k) {
        long A = static_cast<long>(a);
        trunk_vars t;
        t.en = k == 0 ? (info.multi == "true" ? "true" : info.multi) : b.var(name("te", {A, k}), true);
        if (k > 0) b.clause("", {neg(t.en), info.trunks[k - 1].en});
        t.el = b.var(name("tl", {A, k}), true);
        t.er = b.var(name("tr", {A, k}), true);
        t.sl = b.var(name("ts", {A, k, 0}), true);
        t.sr = b.var(name("ts", {A, k, 1}), true);
        for (size_t y = 0; y < tracks.size(); ++y) t.track.push_back(b.var(name("tt", {A, k, static_cast<long>(y)}), true));
        b.exactly_one(t.track);
        t.lo = make_ladder(b, name("lo", {A, k}), range(0, C), true);
        t.hi = make_ladder(b, name("hi", {A, k}), range(0, C), true);
        for (int j = 0; j < C; ++j) b.clause("", {t.lo.at_most(j), t.hi.at_least(j + 1)});
        for (int j = 1; j <= C; ++j) b.clause("", {neg(t.hi.at_least(j)), used_column[j - 1]});
        // an edge run fixes the unused end, so one trunk has one encoding
        for (int j = 1; j <= C; ++j) b.clause("", {neg(t.er), neg(t.hi.at_least(j)), t.lo.at_least(j)});
        for (int j = 0; j < C; ++j) b.clause("", {neg(t.el), neg(t.lo.at_most(j)), t.hi.at_most(j)});
        b.clause("", {neg(t.el), neg(t.er), t.lo.at_most(0)});
        b.clause("", {t.en, neg(t.el)});
        b.clause("", {t.en, neg(t.er)});
        b.clause("", {neg(t.sl), neg(t.el)});
        b.clause("", {neg(t.sr), neg(t.er)});
        b.clause("", {neg(t.sl), t.en});
        b.clause("", {neg(t.sr), t.en});
        b.clause("", {neg(t.sl), t.lo.at_least(1)});
        for (int j = 1; j <= C; ++j) b.clause("", {neg(t.sr), neg(t.hi.at_least(j)), j < C ? used_column[j] : "false"});
        b.clause("", {t.en, t.track[0]});
        b.clause("", {t.en, t.lo.at_most(0)});
        b.clause("", {t.en, t.hi.at_most(0)});
        for (int j = 0; j <= C; ++j) {
          std::string left  = b.either(name("cl", {A, k, j}), {t.lo.at_most(j), t.el});
          std::string right = b.either(name("cr", {A, k, j}), {t.hi.at_least(j), t.er});
          t.cover.push_back(b.both(name("cv", {A, k, j}), {t.en, left, right}));
        }
        t.on.assign(tracks.size(), {});
        for (size_t y = 0; y < tracks.size(); ++y)
          for (int j = 0; j <= C; ++j)
            t.on[y].push_back(b.both(name("on", {A, k, static_cast<long>(y), j}), {t.track[y], t.cover[j]}));
        info.trunks.push_back(t);
      }
      // a net that leaves the group runs to the sides it names on its track, the same in every group
      if (pass) {
        const auto& t = info.trunks[0];
        if (boundary->side != 'R') b.clause("pass_through", {t.el});
        if (boundary->side != 'L') b.clause("pass_through", {t.er});
        for (size_t y = 0; y < tracks.size(); ++y)
          if (tracks[y] == pass) b.clause("pass_through", {t.track[y]});
      }
    }
    nets.push_back(info);
  }
}

// ---- gate contacts: a head beside a finger of the group, on a gate track ----
void cell_problem::impl::gate_vars() {
  for (size_t gi = 0; gi < groups.size(); ++gi) {
    auto& g = groups[gi];
    long G = static_cast<long>(gi);
    for (int k = 0; k <= g.ng; ++k) g.offset.push_back(b.var(name("go", {G, k}), true));
    b.exactly_one(g.offset);
    for (size_t t = 0; t < gate_tracks.size(); ++t) {
      bool own = true;
      for (size_t i : g.devices) own = own && clears(gate_tracks[t], n.devices[i].row == row_kind::pmos, n.devices[i].finger);
      g.track.push_back(own ? b.var(name("gt", {G, static_cast<long>(t)}), true) : "false");
    }
    if (std::all_of(g.track.begin(), g.track.end(), [](const std::string& l) { return l == "false"; }))
      throw stage_error(n.cell + ": model: no Metal1 track leaves room for the gate contact of " + n.devices[g.devices[0]].name);
    b.exactly_one(g.track);
    for (int j = 0; j <= C; ++j) {
      std::vector<std::string> ways;
      for (int s = 0; s < static_cast<int>(g.start_eq.size()); ++s)
        if (j - s >= 0 && j - s <= g.ng) ways.push_back("(and " + g.start_eq[s] + " " + g.offset[j - s] + ")");
      g.at.push_back(b.either(name("ga", {G, j}), ways));
    }
  }

  // poly of a group near column c: its own finger there, or a head on either side of it
  for (size_t gi = 0; gi < groups.size(); ++gi) {
    auto& g = groups[gi];
    for (int c = 0; c < C; ++c)
      g.poly_near.push_back(b.either(name("px", {static_cast<long>(gi), c}), {g.occupies[c], g.at[c], g.at[c + 1]}));
  }

  // a gate contact and bar keep Cnt.e and Gat.d from the Activ of other groups around them
  for (size_t gi = 0; gi < groups.size(); ++gi)
    for (size_t hi = 0; hi < groups.size(); ++hi) {
      if (gi == hi) continue;
      const auto& g = groups[gi];
      const auto& h = groups[hi];
      for (size_t t = 0; t < gate_tracks.size(); ++t)
        for (size_t i : h.devices) {
          const auto& d = n.devices[i];
          if (g.track[t] == "false" || clears(gate_tracks[t], d.row == row_kind::pmos, d.finger)) continue;
          for (int c = 0; c < C; ++c)
            for (int e : {c - 1, c, c + 1})
              if (e >= 0 && e < C)
                b.clause("gate_clear", {neg(g.track[t]), neg(h.occupies[c]), neg(g.poly_near[e])});
        }
    }

  // split poly: an N gate and a P gate of two nets near one column keep Gat.b between their poly
  for (size_t gi = 0; gi < groups.size(); ++gi)
    for (size_t hi = 0; hi < groups.size(); ++hi) {
      const auto& g = groups[gi];
      const auto& h = groups[hi];
      if (!(g.rows[0] && !g.rows[1] && h.rows[1] && !h.rows[0]) || g.net == h.net) continue;
      for (size_t t = 0; t < gate_tracks.size(); ++t)
        for (size_t u = 0; u < gate_tracks.size(); ++u) {
          if (gate_tracks[u] - bar_half - (gate_tracks[t] + bar_half) >= gat_b) continue;
          if (g.track[t] == "false" || h.track[u] == "false") continue;
          for (int c = 0; c < C; ++c)
            b.clause("split_poly", {neg(g.poly_near[c]), neg(h.poly_near[c]), neg(g.track[t]), neg(h.track[u])});
        }
    }

  // no other gate beside a contact head, unless it is of the same net and its bar meets the head;
  // an N gate beside a P gate's head is held by the split-poly rule instead
  for (size_t gi = 0; gi < groups.size(); ++gi)
    for (size_t hi = 0; hi < groups.size(); ++hi) {
      if (gi == hi) continue;
      const auto& g = groups[gi];
      const auto& h = groups[hi];
      bool one_row_each = (g.rows[0] != g.rows[1]) && (h.rows[0] != h.rows[1]) && g.rows[0] != h.rows[0];
      for (int j = 0; j <= C; ++j)
        for (int c : {j - 1, j}) {
          if (c < 0 || c >= C) continue;
          if (g.net != h.net) {
            if (!one_row_each) b.clause("contact_flank", {neg(g.at[j]), neg(h.occupies[c])});
            continue;
          }
          b.clause("contact_flank", {neg(g.at[j]), neg(h.occupies[c]), h.at[j]});
          for (size_t t = 0; t < gate_tracks.size(); ++t)
            b.clause("contact_flank", {neg(g.at[j]), neg(h.occupies[c]), neg(g.track[t]), h.track[t]});
        }
    }
}

// ---- vertical Metal1 and its end positions ----
void cell_problem::impl::strap_vars_all() {
  std::vector<int> low = {0, signal_low}, high = {row_height, signal_high};
  for (int r = 0; r < 2; ++r)
    for (int y : site_y[r]) low.push_back(y - pad_half), high.push_back(y + pad_half);
  for (int y : tracks)
    for (int h : {wire_half, pin_half, pad_half}) low.push_back(y - h), high.push_back(y + h);

  auto add = [&](strap_vars e) {
    e.y0 = make_ladder(b, "y0_" + e.id, low, false);
    e.y1 = make_ladder(b, "y1_" + e.id, high, false);
    straps.push_back(e);
  };

  // diffusion straps: a rail net, or a net with more than one terminal
  present_slot.assign(2, std::vector<std::string>(C + 1, "false"));
  for (int r = 0; r < 2; ++r)
    for (int j = 0; j <= C; ++j) {
      std::vector<std::string> needed;
      for (size_t a = 0; a < nets.size(); ++a) {
        if (dn[r][j][a] == "false") continue;
        std::string need = nets[a].supply ? "true" : nets[a].multi;
        needed.push_back(b.both(name("pn", {r, j, static_cast<long>(a)}), {dn[r][j][a], need}));
      }
      strap_vars e;
      e.kind    = strap_vars::slot;
      e.id      = "s" + std::to_string(r) + "_" + std::to_string(j);
      e.row     = r;
      e.column  = j;
      e.present = present_slot[r][j] = b.either(name("ps", {r, j}), needed);
      for (int c = 0; c <= C; ++c) e.at.push_back(c == j ? "true" : "false");
      slot_strap[{r, j}] = straps.size();
      add(e);
    }

  for (size_t gi = 0; gi < groups.size(); ++gi) {
    strap_vars e;
    e.kind    = strap_vars::gate;
    e.id      = "g" + std::to_string(gi);
    e.group   = gi;
    e.net     = net_index(groups[gi].net);
    e.present = "true";
    e.at      = groups[gi].at;
    add(e);
    const auto& s = straps.back();
    for (size_t t = 0; t < gate_tracks.size(); ++t) {
      b.clause("gate_pad", {neg(groups[gi].track[t]), s.y0.at_most(gate_tracks[t] - pad_half)});
      b.clause("gate_pad", {neg(groups[gi].track[t]), s.y1.at_least(gate_tracks[t] + pad_half)});
    }
  }

  // a joiner ties trunk k of a net to its first trunk
  for (size_t a = 0; a < nets.size(); ++a)
    for (size_t k = 1; k < nets[a].trunks.size(); ++k) {
      const auto& first = nets[a].trunks[0];
      const auto& t     = nets[a].trunks[k];
      strap_vars e;
      e.kind    = strap_vars::joiner;
      e.id      = "j" + std::to_string(a) + "_" + std::to_string(k);
      e.net     = static_cast<int>(a);
      e.trunk   = static_cast<int>(k);
      for (int j = 0; j <= C; ++j) e.at.push_back(b.var(name("jn", {static_cast<long>(a), static_cast<long>(k), j}), true));
      e.present = b.either(name("jp", {static_cast<long>(a), static_cast<long>(k)}), e.at);
      for (int j = 0; j <= C; ++j) {
        b.clause("attach", {neg(e.at[j]), t.en});
        b.clause("attach", {neg(e.at[j]), first.cover[j]});
        b.clause("attach", {neg(e.at[j]), t.cover[j]});
        if (j > 0) b.clause("attach", {neg(e.at[j]), used_column[j - 1]});
      }
      add(e);
      const auto& s = straps.back();
      int h = nets[a].half;
      for (const auto* end : {&first, &t})
        for (size_t y = 0; y < tracks.size(); ++y) {
          b.clause("attach", {neg(s.present), neg(end->track[y]), s.y0.at_most(tracks[y] - h)});
          b.clause("attach", {neg(s.present), neg(end->track[y]), s.y1.at_least(tracks[y] + h)});
        }
    }
}

// ---- diffusion contacts, rails and the signal band ----
void cell_problem::impl::contacts() {
  int vss = net_index("VSS"), vdd = net_index("VDD");
  cu.assign(2, std::vector<std::vector<std::string>>(C + 1));
  for (int r = 0; r < 2; ++r)
    for (int j = 0; j <= C; ++j) {
      const auto& e = straps[slot_strap[{r, j}]];
      std::vector<std::string> any_site = {neg(e.present)};
      for (size_t k = 0; k < site_y[r].size(); ++k) {
        std::string lit = b.var(name("cu", {r, j, static_cast<long>(k)}));
        cu[r][j].push_back(lit);
        contact_lits.push_back(lit);
        any_site.push_back(lit);
        b.clause("contact_sites", {neg(lit), e.present});
        for (const auto& g : groups)
          for (size_t i : g.devices) {
            const auto& d = n.devices[i];
            if ((d.row == row_kind::pmos) != (r == 1) || d.finger >= site_need[r][k]) continue;
            for (int c : {j - 1, j}) {
              if (c < 0 || c >= C) continue;
              if (k > 0) {
                b.clause("contact_sites", {neg(lit), neg(g.occupies[c])});
                continue;
              }
              for (size_t i = 0; i < pitches.size(); ++i)
                if (pitches[i] < dogbone_pitch) b.clause("dogbone", {neg(lit), neg(g.occupies[c]), neg(pitch_lit[i])});
            }
          }
        b.clause("contact_sites", {neg(lit), e.y0.at_most(site_y[r][k] - pad_half)});
        b.clause("contact_sites", {neg(lit), e.y1.at_least(site_y[r][k] + pad_half)});
      }
      b.clause("contact_sites", any_site);

      if (r == 0) {
        b.clause("rail_space", {neg(dn[0][j][vss]), e.y0.at_most(0)});
        b.clause("rail_space", {neg(e.present), dn[0][j][vss], e.y0.at_least(signal_low)});
        b.clause("rail_space", {neg(e.present), e.y1.at_most(signal_high)});
      } else {
        b.clause("rail_space", {neg(dn[1][j][vdd]), e.y1.at_least(row_height)});
        b.clause("rail_space", {neg(e.present), dn[1][j][vdd], e.y1.at_most(signal_high)});
        b.clause("rail_space", {neg(e.present), e.y0.at_least(signal_low)});
      }
    }
  for (const auto& e : straps)
    if (e.kind != strap_vars::slot) {
      b.clause("rail_space", {neg(e.present), e.y0.at_least(signal_low)});
      b.clause("rail_space", {neg(e.present), e.y1.at_most(signal_high)});
    }
}

// ---- every terminal of a routed net reaches one of its trunks ----
void cell_problem::impl::attachments() {
  for (size_t a = 0; a < nets.size(); ++a) {
    const auto& info = nets[a];
    if (info.trunks.empty()) continue;
    long A = static_cast<long>(a);
    std::vector<std::vector<std::string>> users(info.trunks.size());
    auto reach = [&](const std::string& at, const strap_vars& e, const trunk_vars& t) {
      for (size_t y = 0; y < tracks.size(); ++y) {
        b.clause("attach", {neg(at), neg(t.track[y]), e.y0.at_most(tracks[y] - info.half)});
        b.clause("attach", {neg(at), neg(t.track[y]), e.y1.at_least(tracks[y] + info.half)});
      }
    };

    for (int r = 0; r < 2; ++r)
      for (int j = 0; j <= C; ++j) {
        if (dn[r][j][a] == "false") continue;
        const auto& e = straps[slot_strap[{r, j}]];
        std::vector<std::string> need = {neg(dn[r][j][a]), neg(info.multi)};
        for (size_t k = 0; k < info.trunks.size(); ++k) {
          std::string at = b.var(name("as", {r, j, A, static_cast<long>(k)}), true);
          need.push_back(at);
          users[k].push_back(at);
          nets[a].trunks[k].users.push_back({at, slot_strap[{r, j}]});
          b.clause("attach", {neg(at), dn[r][j][a]});
          b.clause("attach", {neg(at), info.trunks[k].cover[j]});
          reach(at, e, info.trunks[k]);
        }
        b.clause("attach", need);
      }

    for (const auto& e : straps) {
      if (e.kind != strap_vars::gate || e.net != static_cast<int>(a)) continue;
      std::vector<std::string> need;
      for (size_t k = 0; k < info.trunks.size(); ++k) {
        std::string at = b.var(name("ag", {static_cast<long>(e.group), static_cast<long>(k)}), true);
        need.push_back(at);
        users[k].push_back(at);
        nets[a].trunks[k].users.push_back({at, static_cast<size_t>(&e - straps.data())});
        b.clause("attach", {neg(at), info.trunks[k].en});
        for (int j = 0; j <= C; ++j) b.clause("attach", {neg(at), neg(e.at[j]), info.trunks[k].cover[j]});
        reach(at, e, info.trunks[k]);
      }
      b.clause("attach", need);
    }

    // a further trunk serves a terminal of its own
    for (size_t k = 1; k < info.trunks.size(); ++k) {
      std::vector<std::string> served = {neg(info.trunks[k].en)};
      served.insert(served.end(), users[k].begin(), users[k].end());
      b.clause("attach", served);
    }
  }
}

// ---- straps in one column: apart by M1.b, or one net joined ----
void cell_problem::impl::strap_spacing() {
  auto below = [&](const strap_vars& e, const strap_vars& f, size_t u, size_t w) {
    std::string lit = b.var(name("sb", {static_cast<long>(u), static_cast<long>(w)}));
    for (int v : e.y1.values) b.clause("", {neg(lit), neg(e.y1.at_least(v)), f.y0.at_least(v + m1_b)});
    return lit;
  };
  auto joined = [&](const strap_vars& e, const strap_vars& f, const std::string& same, size_t u, size_t w) {
    std::string lit = b.var(name("sj", {static_cast<long>(u), static_cast<long>(w)}));
    b.clause("", {neg(lit), same});
    for (int v : e.y0.values) b.clause("", {neg(lit), neg(e.y0.at_least(v)), f.y1.at_least(v)});
    for (int v : f.y0.values) b.clause("", {neg(lit), neg(f.y0.at_least(v)), e.y1.at_least(v)});
    return lit;
  };
  // rows and gate pads keep their order: N diffusion, gate pad, P diffusion
  auto rank = [](const strap_vars& s) {
    return s.kind == strap_vars::slot ? (s.row == 0 ? 0 : 2) : s.kind == strap_vars::gate ? 1 : -1;
  };

  for (size_t u = 0; u < straps.size(); ++u)
    for (size_t w = u + 1; w < straps.size(); ++w) {
      const auto& e = straps[u];
      const auto& f = straps[w];
      if (e.kind == strap_vars::slot && f.kind == strap_vars::slot && e.column != f.column) continue;
      std::vector<std::string> common;
      for (int j = 0; j <= C; ++j)
        if (e.at[j] != "false" && f.at[j] != "false")
          common.push_back(b.both(name("cj", {static_cast<long>(u), static_cast<long>(w), j}), {e.at[j], f.at[j]}));
      std::string colocated = b.either(name("co", {static_cast<long>(u), static_cast<long>(w)}), common);
      if (colocated == "false") continue;

      std::string same;
      if (e.kind == strap_vars::slot && f.kind == strap_vars::slot) {
        std::vector<std::string> shared;
        for (size_t a = 0; a < nets.size(); ++a)
          if (!nets[a].supply && dn[e.row][e.column][a] != "false" && dn[f.row][f.column][a] != "false")
            shared.push_back("(and " + dn[e.row][e.column][a] + " " + dn[f.row][f.column][a] + ")");
        same = b.either(name("sn", {static_cast<long>(u), static_cast<long>(w)}), shared);
      } else if (e.kind == strap_vars::slot) same = samenet(e, f.net);
      else same = samenet(f, e.net);

      std::vector<std::string> options = {neg(e.present), neg(f.present), neg(colocated)};
      if (rank(e) < 0 || rank(f) < 0 || rank(e) < rank(f)) options.push_back(below(e, f, u, w));
      if (rank(e) < 0 || rank(f) < 0 || rank(f) < rank(e)) options.push_back(below(f, e, w, u));
      if (same != "false") options.push_back(joined(e, f, same, u, w));
      b.clause("strap_space", options);
    }
}

// ---- trunks against trunks and straps ----
void cell_problem::impl::trunk_spacing() {
  for (size_t a = 0; a < nets.size(); ++a)
    for (size_t c = a + 1; c < nets.size(); ++c)
      for (const auto& t : nets[a].trunks)
        for (const auto& s : nets[c].trunks)
          for (size_t y = 0; y < tracks.size(); ++y)
            for (int j = 0; j <= C; ++j) b.clause("trunk_space", {neg(t.on[y][j]), neg(s.on[y][j])});

  // two nets' trunk ends on one track may not both stretch into one gap
  for (size_t a = 0; a < nets.size(); ++a)
    for (size_t c = 0; c < nets.size(); ++c) {
      if (a == c) continue;
      for (const auto& t : nets[a].trunks)
        for (const auto& s : nets[c].trunks)
          for (size_t y = 0; y < tracks.size(); ++y)
            for (int j = 0; j < C; ++j) {
              std::vector<std::string> lits = {neg(t.track[y]), neg(s.track[y]), neg(t.sr), neg(s.sl)};
              for (const auto& l : t.hi.not_equal(j)) lits.push_back(l);
              for (const auto& l : s.lo.not_equal(j + 1)) lits.push_back(l);
              b.clause("trunk_space", lits);
            }
    }

  for (size_t a = 0; a < nets.size(); ++a) {
    if (nets[a].trunks.empty()) continue;
    int h = nets[a].half;
    for (size_t y = 0; y < tracks.size(); ++y) {
      int ty = tracks[y];
      for (size_t u = 0; u < straps.size(); ++u) {
        const auto& e = straps[u];
        std::string same = samenet(e, static_cast<int>(a));
        std::string join = same == "false" ? "false"
                                           : b.both(name("jt", {static_cast<long>(u), static_cast<long>(a), static_cast<long>(y)}),
                                                    {same, e.y0.at_most(ty + h), e.y1.at_least(ty - h)});
        std::string clear_below = e.y1.at_most(ty - h - m1_b), clear_above = e.y0.at_least(ty + h + m1_b);
        for (const auto& t : nets[a].trunks)
          for (int j = 0; j <= C; ++j)
            if (e.at[j] != "false")
              b.clause("trunk_cross", {neg(t.on[y][j]), neg(e.present), neg(e.at[j]), clear_below, clear_above, join});
      }
    }
  }
}

// ---- trunk metal past a Via1 on each Metal2 track ----
void cell_problem::impl::trunk_reach() {
  int phase = ((m2_offset + o.metal2_phase) % m2_pitch + m2_pitch) % m2_pitch;
  for (int x = phase; x < o.greatest_sites * site_width; x += m2_pitch)
    if (x > 0) metal2_tracks.push_back(x);
  for (size_t a = 0; a < nets.size(); ++a)
    for (size_t k = 0; k < nets[a].trunks.size(); ++k) {
      auto& t = nets[a].trunks[k];
      for (size_t m = 0; m < metal2_tracks.size(); ++m) {
        long x = metal2_tracks[m];
        std::string left  = b.var(name("rl", {static_cast<long>(a), static_cast<long>(k), static_cast<long>(m)}));
        std::string right = b.var(name("rr", {static_cast<long>(a), static_cast<long>(k), static_cast<long>(m)}));
        t.reach_left.push_back(left);
        t.reach_right.push_back(right);
        b.clause("", {neg(left), t.en});
        b.clause("", {neg(right), t.en});
        if (x - via_inset < edge_gap) b.clause("", {neg(left), neg(t.el)});
        for (size_t i = 0; i < pitches.size(); ++i)
          for (int j = 0; j <= C && admitted(i); ++j)
            for (bool stretched : {false, true}) {
              int end = stretched ? stretch(pitches[i]) : strap_half;
              std::vector<std::string> lo = {neg(left), t.el, neg(pitch_lit[i]), stretched ? neg(t.sl) : t.sl};
              std::vector<std::string> hi = {neg(right), t.er, neg(pitch_lit[i]), stretched ? neg(t.sr) : t.sr};
              for (const auto& l : t.lo.not_equal(j)) lo.push_back(l);
              for (const auto& l : t.hi.not_equal(j)) hi.push_back(l);
              lo.push_back(xl.at_most(x - via_inset + end - j * pitches[i]));
              hi.push_back(xl.at_least(x + via_inset - end - j * pitches[i]));
              b.clause("", lo);
              b.clause("", hi);
            }
        for (int w = o.least_sites; w <= o.greatest_sites; ++w)
          if (w * site_width - edge_gap < x + via_inset)
            b.clause("", {neg(right), neg(t.er), neg(sites_lit[w - o.least_sites])});
      }
    }
}

// ---- a further trunk joins the first on Metal1 in a diffusion column, or on Metal2 ----
void cell_problem::impl::metal2_joiners() {
  for (size_t a = 0; a < nets.size(); ++a)
    for (size_t k = 1; k < nets[a].trunks.size(); ++k) {
      long A = static_cast<long>(a), K = static_cast<long>(k);
      const auto& first = nets[a].trunks[0];
      const auto& t     = nets[a].trunks[k];
      metal2_joiner joiner;
      joiner.net   = static_cast<int>(a);
      joiner.trunk = static_cast<int>(k);
      for (size_t m = 0; m < metal2_tracks.size(); ++m) {
        std::string at = b.var(name("mj", {A, K, static_cast<long>(m)}), true);
        joiner.at.push_back(at);
        for (const auto& reach : {first.reach_left[m], first.reach_right[m], t.reach_left[m], t.reach_right[m]})
          b.clause("metal2", {neg(at), reach});
      }

      // Metal1 tracks that its Metal2 covers
      for (size_t i = 0; i < tracks.size(); ++i) {
        std::vector<std::string> first_low, first_high, low, high;
        for (size_t y = 0; y < tracks.size(); ++y) {
          (y <= i ? first_low : first_high).push_back(first.track[y]);
          if (y == i) first_high.push_back(first.track[y]);
          (y <= i ? low : high).push_back(t.track[y]);
          if (y == i) high.push_back(t.track[y]);
        }
        long I = static_cast<long>(i);
        std::string below = b.either(name("mb", {A, K, I}), {b.either(name("fb", {A, K, I}), first_low), b.either(name("tb", {A, K, I}), low)});
        std::string above = b.either(name("ma", {A, K, I}), {b.either(name("fa", {A, K, I}), first_high), b.either(name("ta", {A, K, I}), high)});
        joiner.spans.push_back(b.both(name("ms", {A, K, I}), {below, above}));
      }

      // M2.d: the two trunks far enough apart
      std::string used = joiner.used = b.either(name("mu", {A, K}), joiner.at);
      for (size_t y = 0; y < tracks.size(); ++y)
        for (size_t z = 0; z < tracks.size(); ++z)
          if (std::abs(tracks[y] - tracks[z]) + 2 * m2_end < m2_length)
            b.clause("metal2_area", {neg(used), neg(first.track[y]), neg(t.track[z])});

      // one way to join
      const auto& m1 = *std::find_if(straps.begin(), straps.end(), [&](const strap_vars& e) {
        return e.kind == strap_vars::joiner && e.net == static_cast<int>(a) && e.trunk == static_cast<int>(k);
      });
      std::vector<std::string> ways = m1.at;
      ways.insert(ways.end(), joiner.at.begin(), joiner.at.end());
      b.at_most_one(ways);
      ways.insert(ways.begin(), neg(t.en));
      b.clause("attach", ways);
      for (const auto& at : joiner.at) b.clause("attach", {neg(at), t.en});
      metal2.push_back(joiner);
    }

  // Metal2 of two nets on one track: M2.b leaves a free Metal1 track between them
  for (size_t u = 0; u < metal2.size(); ++u)
    for (size_t w = u + 1; w < metal2.size(); ++w) {
      if (metal2[u].net == metal2[w].net) continue;
      for (size_t m = 0; m < metal2_tracks.size(); ++m)
        for (size_t i = 0; i < tracks.size(); ++i)
          for (int d : {-1, 0, 1}) {
            int j = static_cast<int>(i) + d;
            if (j < 0 || j >= static_cast<int>(tracks.size())) continue;
            b.clause("metal2_space", {neg(metal2[u].at[m]), neg(metal2[w].at[m]), neg(metal2[u].spans[i]), neg(metal2[w].spans[j])});
          }
    }
}

// ---- pins: two Via1 landings at the block's Metal2 phase, so one at every phase ----
void cell_problem::impl::pin_access() {
  for (size_t a = 0; a < nets.size(); ++a) {
    if (!nets[a].pin) continue;
    std::vector<std::string> options;
    for (size_t k = 0; k < nets[a].trunks.size(); ++k) {
      const auto& t = nets[a].trunks[k];
      for (size_t m = 0; m + 1 < metal2_tracks.size(); ++m) {
        std::string pa = b.var(name("pa", {static_cast<long>(a), static_cast<long>(k), static_cast<long>(m)}));
        options.push_back(pa);
        b.clause("pin_access", {neg(pa), t.reach_left[m]});
        b.clause("pin_access", {neg(pa), t.reach_right[m + 1]});
        // the block's Metal2 runs on both landing tracks
        for (const auto& j : metal2)
          for (size_t n2 : {m, m + 1}) b.clause("pin_access", {neg(pa), neg(j.at[n2])});
      }
    }
    b.clause("pin_access", options);
  }
}

// ---- every Metal1 piece meets M1.d ----
void cell_problem::impl::metal1_area() {
  std::map<size_t, std::string> long_enough;
  auto long_strap = [&](size_t u) {
    auto it = long_enough.find(u);
    if (it != long_enough.end()) return it->second;
    const auto& e = straps[u];
    std::string lit = b.var(name("lg", {static_cast<long>(u)}));
    for (int v : e.y0.values) b.clause("", {neg(lit), neg(e.y0.at_least(v)), e.y1.at_least(v + area_length)});
    return long_enough[u] = lit;
  };

  // a gate pad of a net with no other terminal stands alone
  for (size_t u = 0; u < straps.size(); ++u) {
    const auto& e = straps[u];
    if (e.kind != strap_vars::gate || !nets[e.net].trunks.empty()) continue;
    for (int v : e.y0.values) b.clause("metal1_area", {neg(e.y0.at_least(v)), e.y1.at_least(v + area_length)});
  }

  // a routed net holds a trunk over two columns, or a long strap
  for (size_t a = 0; a < nets.size(); ++a) {
    const auto& info = nets[a];
    if (info.trunks.empty()) continue;
    long A = static_cast<long>(a);
    std::vector<std::string> options = {neg(info.multi)};
    for (size_t k = 0; k < info.trunks.size(); ++k) {
      std::vector<std::string> spans;
      for (int j = 0; j < C; ++j)
        spans.push_back(b.both(name("s2", {A, static_cast<long>(k), j}),
                               {info.trunks[k].cover[j], info.trunks[k].cover[j + 1], used_column[j]}));
      options.push_back(b.either(name("sp", {A, static_cast<long>(k)}), spans));
    }
    for (size_t u = 0; u < straps.size(); ++u) {
      std::string same = samenet(straps[u], static_cast<int>(a));
      if (same == "false") continue;
      options.push_back(b.both(name("la", {static_cast<long>(u), A}), {same, straps[u].present, long_strap(u)}));
    }
    b.clause("metal1_area", options);

    // a trunk joined on Metal2 is a Metal1 piece of its own: it spans two columns, stretches both
    // ends, or holds a long strap
    std::vector<std::string> on_metal2;
    for (const auto& j : metal2)
      if (j.net == static_cast<int>(a)) on_metal2.push_back(j.used);
    for (size_t k = 0; k < info.trunks.size(); ++k) {
      const auto& t = info.trunks[k];
      std::vector<std::string> piece = {options[k + 1], b.both(name("bs", {A, static_cast<long>(k)}), {t.sl, t.sr})};
      for (const auto& [at, u] : t.users)
        piece.push_back(b.both(name("lu", {A, static_cast<long>(k), static_cast<long>(u)}), {at, long_strap(u)}));
      std::vector<std::string> joined = k == 0 ? on_metal2 : std::vector<std::string>{};
      for (const auto& j : metal2)
        if (j.net == static_cast<int>(a) && j.trunk == static_cast<int>(k)) joined.push_back(j.used);
      for (const auto& m : joined) {
        std::vector<std::string> lits = {neg(m)};
        lits.insert(lits.end(), piece.begin(), piece.end());
        b.clause("metal1_area", lits);
      }
    }
  }
}

// ---- a side shared with the neighbouring group ----
void cell_problem::impl::shared_sides() {
  int supply[2] = {net_index("VSS"), net_index("VDD")};
  auto narrow_in = [&](const group& g, int r) {
    for (size_t i : g.devices)
      if ((n.devices[i].row == row_kind::pmos) == (r == 1) && n.devices[i].finger < contact_finger) return true;
    return false;
  };
  auto crosses = [&](size_t a, size_t k, char side) {
    const port* p = n.find_port(nets[a].name);
    return k == 0 && p && p->pass && (p->side == 'B' || p->side == side);
  };

  // what the shared column at diffusion column j may hold, under the literal `at` that it is there
  auto column = [&](int j, const std::string& at) {
    for (int r = 0; r < 2; ++r) {
      for (size_t a = 0; a < nets.size(); ++a)
        if (static_cast<int>(a) != supply[r]) b.clause("shared_side", {neg(at), neg(dn[r][j][a])});
      for (const auto& g : groups)
        if (narrow_in(g, r)) {
          int c = j == 0 ? 0 : j - 1;
          if (c < C) b.clause("shared_side", {neg(at), neg(g.occupies[c])});
        }
      for (size_t k = 1; k < cu[r][j].size(); ++k) b.clause("shared_side", {neg(at), neg(cu[r][j][k])});
    }
    for (const auto& g : groups) b.clause("shared_side", {neg(at), neg(g.at[j])});
    for (const auto& e : straps)
      if (e.kind == strap_vars::joiner) b.clause("shared_side", {neg(at), neg(e.at[j])});
    for (size_t a = 0; a < nets.size(); ++a)
      for (size_t k = 0; k < nets[a].trunks.size(); ++k)
        if (!crosses(a, k, j == 0 ? 'L' : 'R')) b.clause("shared_side", {neg(at), neg(nets[a].trunks[k].cover[j])});
  };

  // Activ band of a finger in its row, and whether a span of y comes within Gat.d of it
  auto band = [](int r, int finger) {
    return r == 0 ? std::pair<int, int>{nmos_active_bottom, nmos_active_bottom + finger}
                  : std::pair<int, int>{pmos_active_top - finger, pmos_active_top};
  };
  auto near = [](std::pair<int, int> a, int lo, int hi) { return lo < hi && lo < a.second + gat_d && hi > a.first - gat_d; };

  if (o.left.shared) {
    column(0, "true");
    for (size_t gi = 0; gi < groups.size(); ++gi) {
      const auto& g = groups[gi];
      for (int r = 0; r < 2; ++r) {
        if (o.left.width[r] > 0 && !g.rows[r]) {
          // the neighbour's row holds diffusion at the column: a gate of the other row only in the first
          // column keeps its poly, up to or down from its contact bar, Gat.d from that diffusion
          for (size_t t = 0; t < gate_tracks.size(); ++t) {
            if (g.track[t] == "false") continue;
            int y = gate_tracks[t];
            int lo = r == 1 ? nmos_active_bottom - gat_c : y - bar_half;
            int hi = r == 1 ? y + bar_half : pmos_active_top + gat_c;
            if (near(band(r, o.left.width[r]), lo, hi)) b.clause("shared_side", {neg(g.occupies[0]), neg(g.track[t])});
          }
        }
        if (o.left.width[r] == 0 && g.rows[r])
          // the neighbour's row is empty there: a finger in the first column keeps Gat.d from its poly
          for (size_t i : g.devices)
            if ((n.devices[i].row == row_kind::pmos) == (r == 1) &&
                near(band(r, n.devices[i].finger), o.left.poly[0], o.left.poly[1]))
              b.clause("shared_side", {neg(g.occupies[0])});
      }
    }
    for (const auto& jn : metal2)
      for (size_t m = 0; m < metal2_tracks.size(); ++m)
        b.clause("shared_side", {neg(jn.at[m]), xl.at_most(metal2_tracks[m] - shared_metal2)});
  }
  if (o.right.shared)
    for (int j = 1; j <= C; ++j) {
      std::string at = b.both(name("rs", {j}), {ncol.at_most(j), ncol.at_least(j)});
      column(j, at);
      // a column with no diffusion in either row shares nothing
      b.clause("shared_side", {neg(at), dn[0][j][supply[0]], dn[1][j][supply[1]]});
      for (const auto& jn : metal2)
        for (size_t m = 0; m < metal2_tracks.size(); ++m)
          for (size_t i = 0; i < pitches.size(); ++i)
            if (admitted(i))
              b.clause("shared_side", {neg(jn.at[m]), neg(pitch_lit[i]), neg(at),
                                       xl.at_least(metal2_tracks[m] + shared_metal2 - static_cast<long>(j) * pitches[i])});
    }
}

// ---- search narrowing that keeps one image of every layout ----
void cell_problem::impl::symmetry() {
  if (!o.symmetry || groups.empty()) return;

  // mirror broken by position: the group with most fingers starts in the left half; a net that must
  // reach one side only has no mirror image in the same problem
  bool one_sided = o.left.shared || o.right.shared ||
                   std::any_of(n.ports.begin(), n.ports.end(), [](const port& p) { return p.pass && p.side != 'B'; });
  size_t star = 0;
  for (size_t gi = 1; gi < groups.size(); ++gi)
    if (groups[gi].ng > groups[star].ng) star = gi;
  const auto& g = groups[star];
  for (int s = 0; s < static_cast<int>(g.start_eq.size()) && !one_sided; ++s) {
    int c = 2 * s + g.ng - 1;
    b.clause("mirror_break", {neg(g.start.at_least(s)), c < C ? used_column[c] : "false"});
  }

  // identical groups keep netlist order
  for (size_t gi = 0; gi < groups.size(); ++gi)
    for (size_t hi = gi + 1; hi < groups.size(); ++hi) {
      if (groups[hi].signature != groups[gi].signature) continue;
      for (int s = 0; s < static_cast<int>(groups[hi].start_eq.size()); ++s)
        b.clause("identical_order", {neg(groups[hi].start.at_most(s)), groups[gi].start.at_most(s - 1)});
      break;
    }
}

// ============================================================================
// interface
// ============================================================================
cell_problem::cell_problem(const netlist& n, const problem_options& o) : m_(new impl(n, o)) {
  auto& m = *m_;
  m.b.out << "; chwgen joint model of " << n.cell << ", " << o.least_sites << " to " << o.greatest_sites
          << " sites, symmetry " << (o.symmetry ? "broken" : "kept") << "\n";
  if (o.left.shared)
    m.b.out << "; left side shared, neighbour fingers " << o.left.width[0] << " " << o.left.width[1] << ", poly "
            << o.left.poly[0] << " " << o.left.poly[1] << "\n";
  if (o.metal2_phase) m.b.out << "; Metal2 phase " << o.metal2_phase << "\n";
  if (o.right.shared) m.b.out << "; right side shared\n";
  m.check_netlist();
  m.geometry();
  m.widths();
  m.placement_vars();
  m.diffusion();
  m.net_vars();
  m.gate_vars();
  m.strap_vars_all();
  m.contacts();
  m.attachments();
  m.strap_spacing();
  m.trunk_spacing();
  m.trunk_reach();
  m.metal2_joiners();
  m.pin_access();
  m.metal1_area();
  m.shared_sides();
  m.symmetry();
  m.text = m.b.out.str();
}

cell_problem::~cell_problem() = default;

const std::string&              cell_problem::text() const { return m_->text; }
const std::vector<std::string>& cell_problem::rules() const { return m_->b.rules; }
const std::vector<std::string>& cell_problem::constants() const { return m_->b.constants; }
const std::vector<std::string>& cell_problem::topology() const { return m_->b.topology; }
const std::vector<std::string>& cell_problem::contacts() const { return m_->contact_lits; }
const std::vector<std::string>& cell_problem::exposed_ends() const { return m_->exposed_ends; }

std::vector<std::string> cell_problem::placement_lits() const {
  const auto& m = *m_;
  std::vector<std::string> lits = m.pitch_lit;
  auto ladder_lits = [&](const ladder& l) {
    for (const auto& x : l.le)
      if (x != "true") lits.push_back(x);
  };
  ladder_lits(m.xl);
  ladder_lits(m.ncol);
  lits.insert(lits.end(), m.flip.begin(), m.flip.end());
  for (const auto& g : m.groups) ladder_lits(g.start);
  return lits;
}

std::vector<std::string> cell_problem::inner_trunk_columns() const {
  std::vector<std::string> lits;
  for (const auto& info : m_->nets) {
    const port* boundary = m_->n.find_port(info.name);
    if (info.pin || info.supply || (boundary && boundary->pass)) continue;
    for (const auto& t : info.trunks) lits.insert(lits.end(), t.cover.begin(), t.cover.end());
  }
  return lits;
}

std::vector<std::string> cell_problem::metal2_joiners() const {
  std::vector<std::string> lits;
  for (const auto& j : m_->metal2) lits.insert(lits.end(), j.at.begin(), j.at.end());
  return lits;
}

std::string cell_problem::sites_literal(int sites) const {
  return m_->sites_lit.at(static_cast<size_t>(sites - m_->o.least_sites));
}

std::vector<std::string> cell_problem::pitches_from(int pitch_nm) const {
  std::vector<std::string> lits;
  for (size_t i = 0; i < m_->pitches.size(); ++i)
    if (m_->pitches[i] >= pitch_nm) lits.push_back(m_->pitch_lit[i]);
  return lits;
}

solved_cell cell_problem::read(const std::map<std::string, bool>& v) const {
  const auto& m = *m_;
  solved_cell out;
  placement& p = out.p;
  for (size_t i = 0; i < m.pitches.size(); ++i)
    if (truth(v, m.pitch_lit[i])) p.pitch = m.pitches[i];
  for (int w = m.o.least_sites; w <= m.o.greatest_sites; ++w)
    if (truth(v, m.sites_lit[w - m.o.least_sites])) p.sites = w;
  p.width = p.sites * site_width;
  if (p.sites == 0 || p.pitch == 0) throw stage_error(m.n.cell + ": read: the model holds no width or pitch");
  p.cont_space = (p.pitch - gat_a - cnt_a) / 2;
  p.x0         = m.xl.value(v);
  p.columns    = m.ncol.value(v);
  for (size_t i = 0; i < m.n.devices.size(); ++i) {
    p.start.push_back(m.groups[m.group_of[i]].start.value(v));
    p.flip.push_back(truth(v, m.flip[i]) ? 1 : 0);
  }
  out.v = view_of(m.n, p);

  auto x = [&](int j) { return p.x0 + j * p.pitch; };
  auto column_of = [&](const std::vector<std::string>& at) {
    for (size_t j = 0; j < at.size(); ++j)
      if (truth(v, at[j])) return static_cast<int>(j);
    throw stage_error(m.n.cell + ": read: a strap has no column");
  };
  for (const auto& e : m.straps) {
    if (!truth(v, e.present)) continue;
    int column = column_of(e.at);
    std::string net = e.net >= 0 ? m.n.nets[e.net] : "";
    for (size_t a = 0; e.kind == impl::strap_vars::slot && a < m.nets.size(); ++a)
      if (truth(v, m.dn[e.row][e.column][a])) net = m.n.nets[a];
    out.r.straps.push_back({net, column, e.y0.value(v), e.y1.value(v)});
    if (e.kind == impl::strap_vars::slot)
      for (size_t k = 0; k < m.cu[e.row][e.column].size(); ++k)
        if (truth(v, m.cu[e.row][e.column][k])) out.r.contacts.push_back({x(column), m.site_y[e.row][k]});
  }

  for (const auto& g : m.groups) {
    gate_contact gc;
    gc.net    = g.net;
    gc.column = column_of(g.at);
    for (size_t t = 0; t < g.track.size(); ++t)
      if (truth(v, g.track[t])) gc.y = m.gate_tracks[t];
    gc.first   = g.start.value(v);
    gc.last    = gc.first + g.ng - 1;
    gc.rows[0] = g.rows[0];
    gc.rows[1] = g.rows[1];
    out.r.gates.push_back(gc);
  }

  for (const auto& j : m.metal2)
    for (size_t k = 0; k < j.at.size(); ++k) {
      if (!truth(v, j.at[k])) continue;
      int ends[2] = {0, 0};
      for (int t : {0, j.trunk})
        for (size_t y = 0; y < m.tracks.size(); ++y)
          if (truth(v, m.nets[j.net].trunks[t].track[y])) ends[t != 0] = m.tracks[y];
      out.r.metal2.push_back({m.n.nets[j.net], m.metal2_tracks[k], std::min(ends[0], ends[1]), std::max(ends[0], ends[1])});
    }

  int width = p.width;
  for (const auto& info : m.nets)
    for (const auto& t : info.trunks) {
      if (!truth(v, t.en)) continue;
      trunk tr;
      tr.net  = info.name;
      tr.half = info.half;
      for (size_t y = 0; y < t.track.size(); ++y)
        if (truth(v, t.track[y])) tr.y = m.tracks[y];
      int left_end = truth(v, t.sl) ? stretch(p.pitch) : strap_half;
      int right_end = truth(v, t.sr) ? stretch(p.pitch) : strap_half;
      tr.x0 = truth(v, t.el) ? edge_gap : x(t.lo.value(v)) - left_end;
      tr.x1 = truth(v, t.er) ? width - edge_gap : x(t.hi.value(v)) + right_end;
      out.r.trunks.push_back(tr);
    }
  return out;
}

// ---- column view ----
columns_view view_of(const netlist& n, const placement& p) {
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
      if (c >= p.columns || !v.gate[r][c].net.empty()) throw stage_error(n.cell + ": read: two fingers in one column");
      v.gate[r][c] = {d.gate, d.finger, d.l};
      const std::string& left  = swapped ? d.drain : d.source;
      const std::string& right = swapped ? d.source : d.drain;
      for (auto [j, net] : {std::pair<int, const std::string*>{c, &left}, {c + 1, &right}}) {
        auto& slot = v.diff[r][j];
        if (slot.used && slot.net != *net)
          throw stage_error(n.cell + ": read: diffusion column " + std::to_string(j) + " holds two nets");
        slot.used = true;
        slot.net  = *net;
        widths[r][j].push_back(d.finger);
      }
    }
  }

  // Activ span of a diffusion column: the narrower finger beside it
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
