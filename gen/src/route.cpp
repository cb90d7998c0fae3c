// ============================================================================
// route.cpp: Metal1 routing problem for one placement
// ============================================================================
#include "route.hpp"

#include <algorithm>
#include <set>

#include "sg13g2_template.hpp"

namespace chw {

namespace {

using namespace sg13g2;

constexpr int unit         = grid;
constexpr int trunk_slots  = 3;   // per net: a first trunk and two joined to it

long long g(int nm) { return nm / unit; }
std::string n(long long v) { return num(v); }
std::string idx(const std::string& stem, size_t a, size_t b) {
  return stem + "_" + std::to_string(a) + "_" + std::to_string(b);
}

}  // namespace

routing_problem::routing_problem(const netlist& nl, const placement& p, const columns_view& v)
    : nl_(nl), p_(p), v_(v) {
  pitch_      = g(p.pitch);
  x0_         = g(p.x0);
  strap_half_ = g(cnt_a) / 2 + g(m1_c);
  pad_half_   = g(cnt_a) / 2 + g(m1_c1);
  space_      = g(m1_b);
  wire_half_  = g(m1_a) / 2;
  pin_half_   = std::max(wire_half_, (g(v1_a) + 2 * g(v1_c) + 1) / 2);
  signal_low_  = g(rail_width) / 2 + space_;
  signal_high_ = g(row_height) - g(rail_width) / 2 - space_;
  for (int i = 0; i < usable_track_count; ++i) tracks_.push_back(g(usable_tracks[i]));

  // gate contact tracks clear both Activ rows
  int n_top = nmos_active_bottom, p_bottom = pmos_active_top;
  for (int r = 0; r < 2; ++r)
    for (const auto& d : v.diff[r])
      if (d.used) (r == 0 ? n_top = std::max(n_top, d.top) : p_bottom = std::min(p_bottom, d.bottom));
  int bar_half = cnt_a / 2 + cnt_d;
  for (int i = 0; i < usable_track_count; ++i) {
    int y = usable_tracks[i];
    bool clear = y - cnt_a / 2 - cnt_e >= n_top && y + cnt_a / 2 + cnt_e <= p_bottom &&
                 y - bar_half - gat_d >= n_top && y + bar_half + gat_d <= p_bottom;
    if (clear) gate_tracks_.push_back(g(y));
  }
  if (gate_tracks_.empty()) throw stage_error(nl.cell + ": route: no Metal1 track clears both Activ rows for a gate contact");

  // diffusion terminals
  for (int r = 0; r < 2; ++r)
    for (int j = 0; j <= p.columns; ++j) {
      const auto& d = v.diff[r][j];
      if (!d.used) continue;
      terminal t;
      t.net    = d.net;
      t.column = j;
      t.row    = r;
      for (int y = d.bottom + cnt_c + cnt_a / 2; y + cnt_a / 2 + cnt_c <= d.top; y += cnt_a + cnt_b)
        t.sites.push_back(g(y));
      if (t.sites.empty()) throw stage_error(nl.cell + ": route: diffusion column " + std::to_string(j) + " holds no contact");
      if (nl.is_supply(d.net)) {
        bool right_rail = (r == 0 && d.net == "VSS") || (r == 1 && d.net == "VDD");
        if (!right_rail) throw stage_error(nl.cell + ": route: " + d.net + " on the wrong row is not encoded");
        t.kind = r == 0 ? terminal::low_rail : terminal::high_rail;
      }
      terminals_.push_back(t);
    }

  // gate nets: span, bar overlap and allowed contact columns
  std::map<std::string, std::pair<int, int>> span;
  for (int r = 0; r < 2; ++r)
    for (int c = 0; c < p.columns; ++c) {
      const auto& s = v.gate[r][c].net;
      if (s.empty()) continue;
      auto it = span.find(s);
      if (it == span.end()) span[s] = {c, c};
      else it->second = {std::min(it->second.first, c), std::max(it->second.second, c)};
    }
  for (const auto& [net, range] : span) {
    if (nl.is_supply(net)) throw stage_error(nl.cell + ": route: a gate on " + net + " is not encoded");
    terminal t;
    t.net   = net;
    t.kind  = terminal::gate;
    t.first = range.first;
    t.last  = range.second;
    auto foreign = [&](int c) {
      if (c < 0 || c >= p.columns) return false;
      for (int r = 0; r < 2; ++r)
        if (!v.gate[r][c].net.empty() && v.gate[r][c].net != net) return true;
      return false;
    };
    for (int c = range.first; c <= range.second; ++c)
      if (foreign(c)) bar_overlap_ = true;
    for (int j = range.first; j <= range.second + 1; ++j)
      if (!foreign(j - 1) && !foreign(j)) t.allowed.push_back(j);
    if (t.allowed.empty()) bar_overlap_ = true;
    terminals_.push_back(t);
  }

  // signal nets
  std::set<std::string> seen;
  for (const auto& t : terminals_)
    if (t.kind == terminal::diff || t.kind == terminal::gate)
      if (seen.insert(t.net).second) nets_.push_back(t.net);
  for (const auto& port : nl.ports)
    if (nl.is_pin(port.name) && !seen.count(port.name))
      throw stage_error(nl.cell + ": route: pin " + port.name + " touches no device");
}

std::string routing_problem::dx(const std::string& column) const {
  return "(+ " + n(x0_) + " (* " + n(pitch_) + " " + column + "))";
}

long long routing_problem::half_of(const std::string& net) const { return nl_.is_pin(net) ? pin_half_ : wire_half_; }

std::string routing_problem::text(const std::map<std::string, long long>& topology) {
  smt_text t;
  ints_.clear();
  bools_.clear();
  auto int_var = [&](const std::string& name) { t.int_var(name); ints_.push_back(name); };
  auto bool_var = [&](const std::string& name) { t.bool_var(name); bools_.push_back(name); };

  if (bar_overlap_) {
    t.rule("bar_overlap", "false");
    return t.str();
  }
  int cols = p_.columns;

  // ---- trunks ----
  for (size_t a = 0; a < nets_.size(); ++a) {
    for (int k = 0; k < trunk_slots; ++k) {
      std::string en = idx("en", a, k), ty = idx("ty", a, k), lo = idx("lo", a, k), hi = idx("hi", a, k);
      bool_var(en);
      int_var(ty);
      int_var(lo);
      int_var(hi);
      std::vector<std::string> on_track;
      for (auto y : tracks_) on_track.push_back("(= " + ty + " " + n(y) + ")");
      t.require(any(on_track));
      t.require("(and (<= 0 " + lo + ") (<= " + lo + " " + hi + ") (<= " + hi + " " + n(cols) + "))");
      if (k == 0) t.require(en);
      else {
        std::string jn = idx("jn", a, k);
        int_var(jn);
        std::string first_lo = idx("lo", a, 0), first_hi = idx("hi", a, 0);
        t.require("(=> " + en + " (and (<= " + first_lo + " " + jn + ") (<= " + lo + " " + jn + ") (<= " + jn + " " +
                  first_hi + ") (<= " + jn + " " + hi + ")))");
        t.require("(=> (not " + en + ") (and (= " + lo + " 0) (= " + hi + " 0) (= " + jn + " 0) (= " + ty + " " +
                  n(tracks_[0]) + ")))");
        if (k > 1) t.require("(=> " + en + " " + idx("en", a, k - 1) + ")");
      }
    }
  }

  // ---- terminals and their straps ----
  // a strap covers a run of contact sites (first_i to last_i) and reaches its pad and trunk; its ends follow exactly
  std::vector<vertical> verticals;
  std::vector<std::string> contacts;
  std::vector<std::vector<std::string>> attached(nets_.size());
  auto lesser  = [](const std::string& x, const std::string& y) { return "(ite (< " + x + " " + y + ") " + x + " " + y + ")"; };
  auto greater = [](const std::string& x, const std::string& y) { return "(ite (> " + x + " " + y + ") " + x + " " + y + ")"; };
  for (size_t i = 0; i < terminals_.size(); ++i) {
    const auto& term = terminals_[i];
    std::string k = std::to_string(i);
    std::string s0 = "s0_" + k, s1 = "s1_" + k;
    int_var(s0);
    int_var(s1);
    vertical vert{term.net, n(term.column), s0, s1, "true", term.kind == terminal::gate ? -1 : term.column};

    // covered contact run
    std::string first = "first_" + k, last = "last_" + k, low_site = "0", high_site = "0";
    if (term.kind != terminal::gate) {
      int_var(first);
      int_var(last);
      long long count = static_cast<long long>(term.sites.size());
      t.require("(and (<= 0 " + first + ") (<= " + first + " " + last + ") (< " + last + " " + n(count) + "))");
      if (term.kind == terminal::low_rail) t.require("(= " + first + " 0)");
      if (term.kind == terminal::high_rail) t.require("(= " + last + " " + n(count - 1) + ")");
      low_site  = n(term.sites.back());
      high_site = n(term.sites.front());
      for (long long j = count - 2; j >= 0; --j) {
        low_site  = "(ite (= " + first + " " + n(j) + ") " + n(term.sites[j]) + " " + low_site + ")";
        high_site = "(ite (= " + last + " " + n(count - 1 - j) + ") " + n(term.sites[count - 1 - j]) + " " + high_site + ")";
      }
      contacts.push_back("(+ 1 (- " + last + " " + first + "))");
    }

    if (term.kind == terminal::low_rail || term.kind == terminal::high_rail) {
      bool low = term.kind == terminal::low_rail;
      t.require(low ? "(= " + s0 + " 0)" : "(= " + s0 + " (- " + low_site + " " + n(pad_half_) + "))");
      t.require(low ? "(= " + s1 + " (+ " + high_site + " " + n(pad_half_) + "))" : "(= " + s1 + " " + n(g(row_height)) + ")");
      t.require(low ? "(<= " + s1 + " " + n(signal_high_) + ")" : "(>= " + s0 + " " + n(signal_low_) + ")");
      verticals.push_back(vert);
      continue;
    }

    size_t a = std::find(nets_.begin(), nets_.end(), term.net) - nets_.begin();
    std::string column = n(term.column), bottom, top;
    if (term.kind == terminal::diff) {
      bottom = "(- " + low_site + " " + n(pad_half_) + ")";
      top    = "(+ " + high_site + " " + n(pad_half_) + ")";
    } else {
      std::string gc = "gc_" + k, gy = "gy_" + k;
      int_var(gc);
      int_var(gy);
      column = gc;
      vert.column = gc;
      std::vector<std::string> at, on;
      for (int j : term.allowed) at.push_back("(= " + gc + " " + n(j) + ")");
      for (auto y : gate_tracks_) on.push_back("(= " + gy + " " + n(y) + ")");
      t.require(any(at));
      t.require(any(on));
      bottom = "(- " + gy + " " + n(pad_half_) + ")";
      top    = "(+ " + gy + " " + n(pad_half_) + ")";
    }

    // attach to one trunk of its net
    std::string at = "at_" + k;
    int_var(at);
    attached[a].push_back(at);
    t.require("(and (<= 0 " + at + ") (< " + at + " " + n(trunk_slots) + "))");
    long long h = half_of(term.net);
    std::string reach = "(ite (= " + at + " 0) " + idx("ty", a, 0) + " (ite (= " + at + " 1) " + idx("ty", a, 1) + " " +
                        idx("ty", a, 2) + "))";
    t.require("(= " + s0 + " " + lesser(bottom, "(- " + reach + " " + n(h) + ")") + ")");
    t.require("(= " + s1 + " " + greater(top, "(+ " + reach + " " + n(h) + ")") + ")");
    t.require("(and (>= " + s0 + " " + n(signal_low_) + ") (<= " + s1 + " " + n(signal_high_) + "))");
    for (int m = 0; m < trunk_slots; ++m)
      t.require("(=> (= " + at + " " + n(m) + ") (and " + idx("en", a, m) + " (<= " + idx("lo", a, m) + " " + column +
                ") (<= " + column + " " + idx("hi", a, m) + ")))");
    verticals.push_back(vert);
  }

  // joiners; a trunk serves at least one terminal
  for (size_t a = 0; a < nets_.size(); ++a)
    for (int k = 1; k < trunk_slots; ++k) {
      std::vector<std::string> users;
      for (const auto& at : attached[a]) users.push_back("(= " + at + " " + n(k) + ")");
      t.require("(=> " + idx("en", a, k) + " " + any(users) + ")");
      long long h = half_of(nets_[a]);
      std::string first = idx("ty", a, 0), other = idx("ty", a, k);
      std::string y0 = "(- (ite (< " + first + " " + other + ") " + first + " " + other + ") " + n(h) + ")";
      std::string y1 = "(+ (ite (> " + first + " " + other + ") " + first + " " + other + ") " + n(h) + ")";
      verticals.push_back({nets_[a], idx("jn", a, k), y0, y1, idx("en", a, k), -1});
    }

  // ---- spacing between verticals in one column ----
  int conflict = 0;
  for (size_t u = 0; u < verticals.size(); ++u)
    for (size_t w = u + 1; w < verticals.size(); ++w) {
      const auto& a = verticals[u];
      const auto& b = verticals[w];
      if (a.fixed >= 0 && b.fixed >= 0 && a.fixed != b.fixed) continue;
      std::string apart = any({"(<= (+ " + a.y1 + " " + n(space_) + ") " + b.y0 + ")",
                               "(<= (+ " + b.y1 + " " + n(space_) + ") " + a.y0 + ")"});
      std::string joined = all({"(<= " + a.y0 + " " + b.y1 + ")", "(<= " + b.y0 + " " + a.y1 + ")"});
      std::string allowed = a.net == b.net ? any({apart, joined}) : apart;
      t.rule("strap_" + std::to_string(conflict++),
             "(=> (and " + a.active + " " + b.active + " (= " + a.column + " " + b.column + ")) " + allowed + ")");
    }

  // ---- trunks against verticals ----
  for (size_t a = 0; a < nets_.size(); ++a)
    for (int k = 0; k < trunk_slots; ++k) {
      std::string ty = idx("ty", a, k), lo = idx("lo", a, k), hi = idx("hi", a, k);
      long long h = half_of(nets_[a]);
      for (const auto& v : verticals) {
        std::string apart = any({"(<= (+ " + v.y1 + " " + n(space_) + ") (- " + ty + " " + n(h) + "))",
                                 "(>= (- " + v.y0 + " " + n(space_) + ") (+ " + ty + " " + n(h) + "))"});
        std::string joined = all({"(<= " + v.y0 + " (+ " + ty + " " + n(h) + "))", "(>= " + v.y1 + " (- " + ty + " " + n(h) + "))"});
        std::string allowed = v.net == nets_[a] ? any({apart, joined}) : apart;
        t.rule("cross_" + std::to_string(conflict++),
               "(=> (and " + idx("en", a, k) + " " + v.active + " (<= " + lo + " " + v.column + ") (<= " + v.column +
                   " " + hi + ")) " + allowed + ")");
      }
    }

  // ---- trunks against trunks ----
  for (size_t a = 0; a < nets_.size(); ++a)
    for (size_t b = a + 1; b < nets_.size(); ++b)
      for (int k = 0; k < trunk_slots; ++k)
        for (int m = 0; m < trunk_slots; ++m) {
          std::string ya = idx("ty", a, k), yb = idx("ty", b, m);
          long long gap = half_of(nets_[a]) + half_of(nets_[b]) + space_;
          t.rule("track_" + std::to_string(conflict++),
                 "(=> (and " + idx("en", a, k) + " " + idx("en", b, m) + " (<= " + idx("lo", a, k) + " " +
                     idx("hi", b, m) + ") (<= " + idx("lo", b, m) + " " + idx("hi", a, k) + ")) (or (>= (- " + ya +
                     " " + yb + ") " + n(gap) + ") (>= (- " + yb + " " + ya + ") " + n(gap) + ")))");
        }

  // ---- poly bars of neighbouring gate nets ----
  std::vector<size_t> gates;
  for (size_t i = 0; i < terminals_.size(); ++i)
    if (terminals_[i].kind == terminal::gate) gates.push_back(i);
  long long bar_half = g(cnt_a) / 2 + g(cnt_d), gate_half = g(gat_a) / 2;
  for (size_t u : gates)
    for (size_t w : gates) {
      const auto& a = terminals_[u];
      const auto& b = terminals_[w];
      if (a.last >= b.first) continue;
      std::string gca = "gc_" + std::to_string(u), gcb = "gc_" + std::to_string(w);
      long long a_gate_right = x0_ + pitch_ * a.last + pitch_ / 2 + gate_half;
      long long b_gate_left  = x0_ + pitch_ * b.first + pitch_ / 2 - gate_half;
      std::string right = "(ite (= " + gca + " " + n(a.last + 1) + ") " + n(x0_ + pitch_ * (a.last + 1) + bar_half) +
                          " " + n(a_gate_right) + ")";
      std::string left = "(ite (= " + gcb + " " + n(b.first) + ") " + n(x0_ + pitch_ * b.first - bar_half) + " " +
                         n(b_gate_left) + ")";
      t.rule("bar_" + std::to_string(conflict++), "(>= (- " + left + " " + right + ") " + n(g(gat_b)) + ")");
    }

  // ---- pin access: two Via1 landings at the block phase, one at every phase ----
  long long via_reach = strap_half_ - g(v1_c1) - g(v1_a) / 2;
  for (size_t a = 0; a < nets_.size(); ++a) {
    if (!nl_.is_pin(nets_[a])) continue;
    std::vector<std::string> options;
    for (int k = 0; k < trunk_slots; ++k) {
      std::string m = idx("m2", a, k);
      int_var(m);
      std::string left  = "(+ " + dx(idx("lo", a, k)) + " " + n(-via_reach) + ")";
      std::string right = "(- " + dx(idx("hi", a, k)) + " " + n(-via_reach) + ")";
      std::string track = "(+ " + n(g(m2_offset)) + " (* " + n(g(m2_pitch)) + " " + m + "))";
      options.push_back(all({idx("en", a, k), "(>= " + track + " " + left + ")",
                             "(<= (+ " + track + " " + n(g(m2_pitch)) + ") " + right + ")",
                             "(>= (- " + right + " " + left + ") " + n(g(m2_pitch) - 1) + ")"}));
    }
    t.rule("pin_access_" + std::to_string(a), any(options));
  }

  // ---- diffusion contacts ----
  int_var("contacts");
  t.require("(= contacts " + sum(contacts) + ")");

  // a solved topology held while the contacts are raised
  for (const auto& [name, value] : topology) {
    bool is_bool = std::find(bools_.begin(), bools_.end(), name) != bools_.end();
    t.require(is_bool ? (value ? name : "(not " + name + ")") : "(= " + name + " " + n(value) + ")");
  }
  return t.str();
}

std::map<std::string, long long> routing_problem::topology_of(const std::map<std::string, long long>& v) const {
  std::map<std::string, long long> held;
  for (const auto& [name, value] : v) {
    std::string stem = name.substr(0, name.find('_'));
    if (stem == "en" || stem == "ty" || stem == "lo" || stem == "hi" || stem == "jn" || stem == "at" || stem == "gc" ||
        stem == "gy")
      held[name] = value;
  }
  return held;
}

routing routing_problem::read(const std::map<std::string, long long>& v) const {
  routing r;
  auto nm = [](long long units) { return static_cast<int>(units * unit); };
  for (size_t i = 0; i < terminals_.size(); ++i) {
    const auto& term = terminals_[i];
    std::string k = std::to_string(i);
    int column = term.kind == terminal::gate ? static_cast<int>(v.at("gc_" + k)) : term.column;
    int y0 = nm(v.at("s0_" + k)), y1 = nm(v.at("s1_" + k));
    r.straps.push_back({term.net, column, y0, y1});
    if (term.kind == terminal::gate) r.gates.push_back({term.net, column, nm(v.at("gy_" + k))});
    else
      for (long long j = v.at("first_" + k); j <= v.at("last_" + k); ++j)
        r.contacts.push_back({nm(x0_ + pitch_ * column), nm(term.sites[j])});
  }
  for (size_t a = 0; a < nets_.size(); ++a) {
    int h = nm(half_of(nets_[a]));
    for (int k = 0; k < trunk_slots; ++k) {
      if (!v.at(idx("en", a, k))) continue;
      int y = nm(v.at(idx("ty", a, k)));
      r.trunks.push_back({nets_[a], static_cast<int>(v.at(idx("lo", a, k))), static_cast<int>(v.at(idx("hi", a, k))), y, h});
      if (k > 0) {
        int first = nm(v.at(idx("ty", a, 0)));
        r.straps.push_back({nets_[a], static_cast<int>(v.at(idx("jn", a, k))), std::min(first, y) - h, std::max(first, y) + h});
      }
    }
  }
  return r;
}

}  // namespace chw
