// ============================================================================
// shapes.cpp: cell geometry on the row template
// ============================================================================
#include "shapes.hpp"

#include <algorithm>

#include "sg13g2_template.hpp"

namespace chw {

namespace {

using namespace sg13g2;

layer_key key(const gds_layer& l) { return {l.layer, l.datatype}; }

}  // namespace

void draw_row_template(cell_layout& c, int w) {
  int h = row_height, half_rail = rail_width / 2, half_cont = cnt_a / 2;
  auto add = [&](const gds_layer& l, rect box) { c.layers[key(l)].push_back(box); };
  add(boundary, {0, 0, w, h});
  add(nwell, {-nwell_side, nwell_bottom, w + nwell_side, nwell_top});
  add(psd, {-psd_side, psd_pmos_bottom, w + psd_side, psd_pmos_top});
  add(psd, {-psd_side, psd_tap_bottom, w + psd_side, psd_tap_top});
  for (int y : {0, h}) {
    add(activ, {0, y - tap_half_height, w, y + tap_half_height});
    add(metal1, {0, y - half_rail, w, y + half_rail});
    for (int x = tap_cont_offset; x + half_cont <= w; x += tap_cont_pitch)
      add(cont, {x - half_cont, y - half_cont, x + half_cont, y + half_cont});
  }
}

std::vector<std::pair<int, int>> column_poly(const columns_view& v, const routing& r, int col) {
  std::vector<std::pair<int, int>> spans;
  if (col < 0 || col >= static_cast<int>(v.gate[0].size())) return spans;
  const std::string& n_net = v.gate[0][col].net;
  const std::string& p_net = v.gate[1][col].net;
  if (!n_net.empty() && n_net == p_net) return {{nmos_active_bottom - gat_c, pmos_active_top + gat_c}};
  int half_bar = cnt_a / 2 + cnt_d;
  for (int row = 0; row < 2; ++row) {
    const std::string& net = row == 0 ? n_net : p_net;
    if (net.empty()) continue;
    for (const auto& g : r.gates)
      if (g.rows[row] && g.first <= col && col <= g.last && g.net == net)
        spans.push_back(row == 0 ? std::pair<int, int>{nmos_active_bottom - gat_c, g.y + half_bar}
                                 : std::pair<int, int>{g.y - half_bar, pmos_active_top + gat_c});
  }
  return spans;
}

cell_layout draw(const netlist& n, const placement& p, const columns_view& v, const routing& r, bool row_template) {
  cell_layout c;
  c.cell  = n.cell;
  c.width = p.width;
  int w = c.width, h = row_height;
  auto add = [&](const gds_layer& l, rect box) { c.layers[key(l)].push_back(box); };
  auto dx = [&](int j) { return p.x0 + j * p.pitch; };
  auto gx = [&](int col) { return p.x0 + col * p.pitch + p.pitch / 2; };
  int half_rail = rail_width / 2, half_cont = cnt_a / 2, half_strap = cnt_a / 2 + m1_c;
  int half_gate = gat_a / 2, half_bar = cnt_a / 2 + cnt_d;

  if (row_template) draw_row_template(c, w);

  // ---- Activ under each finger ----
  for (int row = 0; row < 2; ++row)
    for (int col = 0; col < p.columns; ++col) {
      const auto& slot = v.gate[row][col];
      if (slot.net.empty()) continue;
      auto span = [&](int finger) {
        return row == 0 ? std::pair<int, int>{nmos_active_bottom, nmos_active_bottom + finger}
                        : std::pair<int, int>{pmos_active_top - finger, pmos_active_top};
      };
      auto [y0, y1] = span(slot.finger);
      int left = dx(col) - half_cont - cnt_c, right = dx(col + 1) + half_cont + cnt_c;

      // beside a narrower finger, the extra Activ keeps Gat.d from that finger's gate
      int inner_left = left, inner_right = right;
      if (col > 0 && !v.gate[row][col - 1].net.empty() && v.gate[row][col - 1].finger < slot.finger)
        inner_left = gx(col - 1) + half_gate + gat_d;
      if (col + 1 < p.columns && !v.gate[row][col + 1].net.empty() && v.gate[row][col + 1].finger < slot.finger)
        inner_right = gx(col + 1) - half_gate - gat_d;
      if (inner_left == left && inner_right == right) {
        add(activ, {left, y0, right, y1});
        continue;
      }
      int narrow = std::max(col > 0 && inner_left != left ? v.gate[row][col - 1].finger : 0,
                            col + 1 < p.columns && inner_right != right ? v.gate[row][col + 1].finger : 0);
      auto [n0, n1] = span(narrow);
      add(activ, {left, n0, right, n1});
      add(activ, {inner_left, y0, inner_right, y1});
    }

  // ---- gates, bars and gate contacts ----
  // one gate net in a column runs from row to row; otherwise each finger's poly ends at its own bar
  for (int col = 0; col < p.columns; ++col) {
    const std::string& n_net = v.gate[0][col].net;
    const std::string& p_net = v.gate[1][col].net;
    if (!n_net.empty() && n_net == p_net) {
      add(gatpoly, {gx(col) - half_gate, nmos_active_bottom - gat_c, gx(col) + half_gate, pmos_active_top + gat_c});
      continue;
    }
    for (int row = 0; row < 2; ++row) {
      const std::string& net = row == 0 ? n_net : p_net;
      if (net.empty()) continue;
      auto gc = std::find_if(r.gates.begin(), r.gates.end(), [&](const gate_contact& g) {
        return g.rows[row] && g.first <= col && col <= g.last && g.net == net;
      });
      if (gc == r.gates.end()) throw stage_error(n.cell + ": write: gate column " + std::to_string(col) + " has no contact");
      if (row == 0) add(gatpoly, {gx(col) - half_gate, nmos_active_bottom - gat_c, gx(col) + half_gate, gc->y + half_bar});
      else add(gatpoly, {gx(col) - half_gate, gc->y - half_bar, gx(col) + half_gate, pmos_active_top + gat_c});
    }
  }
  for (const auto& gc : r.gates) {
    int x = dx(gc.column);
    add(gatpoly, {std::min(gx(gc.first) - half_gate, x - half_bar), gc.y - half_bar,
                  std::max(gx(gc.last) + half_gate, x + half_bar), gc.y + half_bar});
    add(cont, {x - half_cont, gc.y - half_cont, x + half_cont, gc.y + half_cont});
  }

  // ---- diffusion contacts, with Activ widened around them where a finger is narrower ----
  for (auto [x, y] : r.contacts) {
    add(cont, {x - half_cont, y - half_cont, x + half_cont, y + half_cont});
    add(activ, {x - half_cont - cnt_c, y - half_cont - cnt_c, x + half_cont + cnt_c, y + half_cont + cnt_c});
  }

  // ---- Metal1 by net ----
  std::map<std::string, std::vector<rect>> metal;
  if (row_template) {
    metal["VSS"].push_back({0, -half_rail, w, half_rail});
    metal["VDD"].push_back({0, h - half_rail, w, h + half_rail});
  }
  for (const auto& s : r.straps) metal[s.net].push_back({dx(s.column) - half_strap, s.y0, dx(s.column) + half_strap, s.y1});
  for (const auto& t : r.trunks) metal[t.net].push_back({t.x0, t.y - t.half, t.x1, t.y + t.half});
  for (const auto& [net, boxes] : metal)
    for (const auto& b : boxes) add(metal1, b);
  c.nets = metal;

  // ---- Metal2 and Via1 ----
  int half_via = v1_a / 2, half_m2 = std::max(m2_a, v1_a + 2 * m2_c) / 2, m2_end = half_via + m2_c1;
  for (const auto& m : r.metal2) {
    rect box{m.x - half_m2, m.y0 - m2_end, m.x + half_m2, m.y1 + m2_end};
    add(metal2, box);
    c.obstruction2.push_back(box);
    for (int y : {m.y0, m.y1}) add(via1, {m.x - half_via, y - half_via, m.x + half_via, y + half_via});
  }

  // ---- pins and labels ----
  for (const auto& port : n.ports) {
    pin_view pin;
    pin.name      = port.name;
    pin.direction = port.direction;
    pin.metal1    = metal[port.name];
    for (const auto& b : pin.metal1) add(metal1_pin, b);
    label l{port.name, w / 2, port.name == "VSS" ? 0 : h};
    if (!n.is_supply(port.name)) {
      auto t = std::find_if(r.trunks.begin(), r.trunks.end(), [&](const trunk& tr) { return tr.net == port.name; });
      if (t == r.trunks.end()) throw stage_error(n.cell + ": write: pin " + port.name + " has no trunk");
      l = {port.name, (t->x0 + t->x1) / 2 / grid * grid, t->y};
    }
    c.labels[key(metal1_text)].push_back(l);

    // antenna figures
    for (int row = 0; row < 2; ++row) {
      for (int col = 0; col < p.columns; ++col) {
        const auto& slot = v.gate[row][col];
        if (slot.net == port.name) pin.gate_area_um2 += slot.finger * 1e-3 * slot.l * 1e-3;
      }
      for (int j = 0; j <= p.columns; ++j) {
        const auto& d = v.diff[row][j];
        if (!d.used || d.net != port.name) continue;
        int left  = j > 0 && !v.gate[row][j - 1].net.empty() ? gx(j - 1) + half_gate : dx(j) - half_cont - cnt_c;
        int right = j < p.columns && !v.gate[row][j].net.empty() ? gx(j) - half_gate : dx(j) + half_cont + cnt_c;
        pin.diff_area_um2 += (right - left) * 1e-3 * (d.top - d.bottom) * 1e-3;
      }
    }
    c.pins.push_back(pin);
    metal.erase(port.name);
  }
  for (const auto& [net, boxes] : metal) c.obstruction.insert(c.obstruction.end(), boxes.begin(), boxes.end());
  return c;
}

}  // namespace chw
