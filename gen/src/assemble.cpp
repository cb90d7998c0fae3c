// ============================================================================
// assemble.cpp: stage-group order and the cell that joins them
// ============================================================================
#include "assemble.hpp"

#include <algorithm>
#include <set>
#include <sstream>

#include "sg13g2_template.hpp"
#include "smt.hpp"

namespace chw {

namespace {

using namespace sg13g2;

layer_key key(const gds_layer& l) { return {l.layer, l.datatype}; }

std::string position(int g, int k) { return "at_" + std::to_string(g) + "_" + std::to_string(k); }

// a pass net on its track, and the sides of its group it reaches unflipped
struct pass_key {
  std::string net;
  int         track;
  bool operator<(const pass_key& o) const { return net != o.net ? net < o.net : track < o.track; }
};

bool reaches(const port& p, char side) { return p.pass > 0 && (p.side == 'B' || p.side == side); }

}  // namespace

// ============================================================================
// partition
// ============================================================================
void check_partition(const netlist& cell, const std::vector<netlist>& groups) {
  std::map<std::string, const device*> wanted;
  for (const auto& d : cell.devices) wanted[d.name] = &d;
  std::map<std::string, std::string> owner;
  for (const auto& g : groups)
    for (const auto& d : g.devices) {
      auto it = wanted.find(d.name);
      if (it == wanted.end())
        throw stage_error(cell.cell + ": groups: " + g.cell + " holds " + d.name + ", which the cell lacks");
      const device& c = *it->second;
      if (c.row != d.row || c.drain != d.drain || c.gate != d.gate || c.source != d.source || c.w != d.w ||
          c.l != d.l || c.ng != d.ng)
        throw stage_error(cell.cell + ": groups: " + d.name + " in " + g.cell + " differs from the cell's");
      if (!owner.emplace(d.name, g.cell).second)
        throw stage_error(cell.cell + ": groups: " + d.name + " is in both " + owner[d.name] + " and " + g.cell);
    }
  for (const auto& d : cell.devices)
    if (!owner.count(d.name)) throw stage_error(cell.cell + ": groups: no group holds " + d.name);

  // nets between groups
  std::map<std::string, std::vector<const netlist*>> users;
  for (const auto& g : groups)
    for (const auto& net : g.nets)
      if (!g.is_supply(net)) users[net].push_back(&g);
  for (const auto& [net, list] : users) {
    if (list.size() < 2) continue;
    for (const auto* g : list) {
      const port* p = g->find_port(net);
      if (!p || p->pass == 0)
        throw stage_error(cell.cell + ": groups: " + net + " joins groups but is no pass net of " + g->cell);
    }
  }
  for (const auto& p : cell.ports)
    if (!cell.is_supply(p.name) && !users.count(p.name))
      throw stage_error(cell.cell + ": groups: no group holds pin " + p.name);
}

// ============================================================================
// order problem
// ============================================================================
struct order_problem::impl {
  std::string              cell;
  std::vector<netlist>     groups;
  std::string              text;
  std::vector<std::string> rules, constants, flips;

  std::string declare(const std::string& name) {
    constants.push_back(name);
    return "(declare-const " + name + " Bool)\n";
  }
};

order_problem::order_problem(const std::string& cell, const std::vector<netlist>& groups)
    : m_(std::make_unique<impl>()) {
  auto& m = *m_;
  m.cell   = cell;
  m.groups = groups;
  int G = static_cast<int>(groups.size());
  std::ostringstream out;
  out << "; order and flips of the stage groups of " << cell << "\n";

  for (const char* r : {"rule_order", "rule_boundary", "rule_ends", "rule_joined"}) {
    m.rules.push_back(r);
    out << "(declare-const " << r << " Bool)\n";
  }
  for (int g = 0; g < G; ++g) {
    for (int k = 0; k < G; ++k) out << m.declare(position(g, k));
    m.flips.push_back("flip_" + std::to_string(g));
    out << m.declare(m.flips.back());
  }

  // one place each
  auto exactly_one = [&](const std::vector<std::string>& lits) {
    out << "(assert (=> rule_order " << any(lits) << "))\n";
    out << "(assert (=> rule_order ((_ at-most 1)";
    for (const auto& l : lits) out << " " << l;
    out << ")))\n";
  };
  for (int g = 0; g < G; ++g) {
    std::vector<std::string> lits;
    for (int k = 0; k < G; ++k) lits.push_back(position(g, k));
    exactly_one(lits);
  }
  for (int k = 0; k < G; ++k) {
    std::vector<std::string> lits;
    for (int g = 0; g < G; ++g) lits.push_back(position(g, k));
    exactly_one(lits);
  }

  // pass keys and the groups that hold them
  std::map<pass_key, std::vector<std::pair<int, const port*>>> keys;
  std::map<std::string, int> holders;
  for (int g = 0; g < G; ++g)
    for (const auto& p : groups[g].ports)
      if (p.pass > 0) {
        keys[{p.name, p.pass}].push_back({g, &p});
        ++holders[p.name];
      }

  // the key leaves position k on one side, with the group there and its flip
  auto leaves = [&](const pass_key& key, int k, char side) {
    std::vector<std::string> terms;
    for (auto [g, p] : keys[key]) {
      bool straight = reaches(*p, side), mirrored = reaches(*p, side == 'L' ? 'R' : 'L');
      std::string flip = m.flips[g];
      std::string how = straight && mirrored ? "true" : straight ? "(not " + flip + ")" : mirrored ? flip : "false";
      if (how == "false") continue;
      terms.push_back(how == "true" ? position(g, k) : all({position(g, k), how}));
    }
    return any(terms);
  };

  // tracks meet at every boundary, and none leaves the cell
  for (const auto& [key, list] : keys) {
    for (int k = 0; k + 1 < G; ++k)
      out << "(assert (=> rule_boundary (= " << leaves(key, k, 'R') << " " << leaves(key, k + 1, 'L') << ")))\n";
    out << "(assert (=> rule_ends (not " << leaves(key, 0, 'L') << ")))\n";
    out << "(assert (=> rule_ends (not " << leaves(key, G - 1, 'R') << ")))\n";
  }

  // each net one piece: as many crossings as its groups less one
  for (const auto& [net, count] : holders) {
    std::vector<std::string> crossings;
    for (int k = 0; k + 1 < G; ++k) {
      std::vector<std::string> sides;
      for (const auto& [key, list] : keys)
        if (key.net == net) sides.push_back(leaves(key, k, 'R'));
      std::string cross = "cross_" + net + "_" + std::to_string(k);
      out << m.declare(cross);
      out << "(assert (= " << cross << " " << any(sides) << "))\n";
      crossings.push_back(cross);
    }
    for (const char* bound : {"at-most", "at-least"}) {
      out << "(assert (=> rule_joined ((_ " << bound << " " << count - 1 << ")";
      for (const auto& c : crossings) out << " " << c;
      if (crossings.empty()) out << " false";
      out << ")))\n";
    }
  }
  m.text = out.str();
}

order_problem::~order_problem() = default;

const std::string&              order_problem::text() const { return m_->text; }
const std::vector<std::string>& order_problem::rules() const { return m_->rules; }
const std::vector<std::string>& order_problem::constants() const { return m_->constants; }
const std::vector<std::string>& order_problem::flips() const { return m_->flips; }

group_order order_problem::read(const std::map<std::string, bool>& values) const {
  int G = static_cast<int>(m_->groups.size());
  group_order o;
  o.order.assign(G, -1);
  for (int g = 0; g < G; ++g) {
    for (int k = 0; k < G; ++k)
      if (values.at(position(g, k))) o.order[k] = g;
    o.flip.push_back(values.at(m_->flips[g]));
  }
  for (int g : o.order)
    if (g < 0) throw stage_error(m_->cell + ": read: the order model leaves a position empty");
  return o;
}

// ============================================================================
// the joined cell
// ============================================================================
cell_layout assemble(const netlist& cell, const std::vector<placed_group>& parts, int width) {
  cell_layout c;
  c.cell  = cell.cell;
  c.width = width;
  int h = row_height, half_rail = rail_width / 2, gap = metal1_side_gap();
  draw_row_template(c, c.width);

  std::map<std::string, std::vector<rect>> metal;
  metal["VSS"].push_back({0, -half_rail, c.width, half_rail});
  metal["VDD"].push_back({0, h - half_rail, c.width, h + half_rail});
  std::map<std::string, std::pair<double, double>> antenna;   // gate and diffusion area of each pin

  for (const auto& part : parts) {
    int x = part.x;
    int w = part.s.p.width;
    cell_layout piece = draw(part.n, part.s.p, part.s.v, part.s.r, false);
    auto place = [&](const rect& b) { return rect{x + b.x0, b.y0, x + b.x1, b.y1}; };

    // pass trunks run on to the group's side, to meet the neighbour's
    for (const auto& t : part.s.r.trunks) {
      const port* p = part.n.find_port(t.net);
      if (!p || p->pass == 0 || t.y != p->pass) continue;
      auto& boxes = piece.nets[t.net];
      for (auto& b : boxes) {
        if (b.y0 != t.y - t.half || b.y1 != t.y + t.half || b.x0 != t.x0 || b.x1 != t.x1) continue;
        if (reaches(*p, 'L') && b.x0 == gap) b.x0 = 0;
        if (reaches(*p, 'R') && b.x1 == w - gap) b.x1 = w;
      }
    }

    // Activ past a shared column stops at Gat.d from the neighbour's first gate; the neighbour's own Activ
    // covers the column where both rows' fingers meet
    int left_column = part.s.p.x0, right_column = part.s.p.x0 + part.s.p.columns * part.s.p.pitch;
    for (auto& b : piece.layers[key(activ)]) {
      int r = b.y0 >= nwell_bottom;
      if (part.clip_left[r] >= 0) b.x0 = std::max(b.x0, left_column - part.clip_left[r]);
      if (part.clip_right[r] >= 0) b.x1 = std::min(b.x1, right_column + part.clip_right[r]);
    }

    for (const auto& [layer, boxes] : piece.layers) {
      if (layer == key(metal1) || layer == key(metal1_pin)) continue;
      for (const auto& b : boxes) c.layers[layer].push_back(place(b));
    }
    for (const auto& [net, boxes] : piece.nets)
      for (const auto& b : boxes) metal[net].push_back(place(b));
    for (const auto& b : piece.obstruction2) c.obstruction2.push_back(place(b));
    for (const auto& pin : piece.pins) {
      antenna[pin.name].first += pin.gate_area_um2;
      antenna[pin.name].second += pin.diff_area_um2;
    }
  }

  for (const auto& [net, boxes] : metal)
    for (const auto& b : boxes) c.layers[key(metal1)].push_back(b);
  c.nets = metal;

  // pins, then a probe label on every inner net with Metal1
  auto widest = [](const std::vector<rect>& boxes) {
    return *std::max_element(boxes.begin(), boxes.end(),
                             [](const rect& a, const rect& b) { return a.x1 - a.x0 < b.x1 - b.x0; });
  };
  auto centre = [&](const std::string& net) {
    rect b = widest(metal.at(net));
    return label{net, (b.x0 + b.x1) / 2 / grid * grid, (b.y0 + b.y1) / 2 / grid * grid};
  };
  for (const auto& port : cell.ports) {
    if (!metal.count(port.name)) throw stage_error(cell.cell + ": write: pin " + port.name + " has no Metal1");
    pin_view pin;
    pin.name          = port.name;
    pin.direction     = port.direction;
    pin.metal1        = metal[port.name];
    pin.gate_area_um2 = antenna[port.name].first;
    pin.diff_area_um2 = antenna[port.name].second;
    for (const auto& b : pin.metal1) c.layers[key(metal1_pin)].push_back(b);
    label l = cell.is_supply(port.name) ? label{port.name, c.width / 2, port.name == "VSS" ? 0 : h} : centre(port.name);
    c.labels[key(metal1_text)].push_back(l);
    c.pins.push_back(pin);
  }
  for (const auto& [net, boxes] : metal) {
    if (cell.find_port(net)) continue;
    c.labels[key(metal1_text)].push_back(centre(net));
    c.obstruction.insert(c.obstruction.end(), boxes.begin(), boxes.end());
  }
  return c;
}

}  // namespace chw
