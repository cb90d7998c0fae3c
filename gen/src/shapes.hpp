// ============================================================================
// shapes.hpp: cell geometry on the row template
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "model.hpp"

namespace chw {

struct rect {
  int x0, y0, x1, y1;   // nm
};

struct label {
  std::string text;
  int         x, y;
};

using layer_key = std::pair<int, int>;   // GDS layer, datatype

struct pin_view {
  std::string       name;
  char              direction = 'B';
  std::vector<rect> metal1;
  double            gate_area_um2 = 0;
  double            diff_area_um2 = 0;
};

struct cell_layout {
  std::string                           cell;
  int                                   width = 0;   // nm
  std::map<layer_key, std::vector<rect>> layers;
  std::map<layer_key, std::vector<label>> labels;
  std::vector<pin_view>                 pins;        // ports in netlist order
  std::vector<rect>                     obstruction; // Metal1 of inner nets
  std::vector<rect>                     obstruction2;  // every Metal2
  std::map<std::string, std::vector<rect>> nets;     // Metal1 by net
};

// rails, wells, implants, taps and the boundary of a row cell w nm wide
void draw_row_template(cell_layout& c, int w);

// a stage group leaves the row template to the cell that holds it
// y spans of the poly in one gate column, nm
std::vector<std::pair<int, int>> column_poly(const columns_view& v, const routing& r, int col);

cell_layout draw(const netlist& n, const placement& p, const columns_view& v, const routing& r,
                 bool row_template = true);

}  // namespace chw
