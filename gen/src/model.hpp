// ============================================================================
// model.hpp: netlist, placement and routing records
// ============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace chw {

// a failure that names the cell, the stage and the status
struct stage_error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class row_kind { nmos, pmos };

struct device {
  std::string name;
  row_kind    row;
  std::string drain, gate, source, bulk;
  int         w      = 0;   // total width, nm
  int         l      = 0;   // nm
  int         ng     = 1;
  int         finger = 0;   // w / ng, nm
};

struct port {
  std::string name;
  char        direction = 'B';   // I, O or B from *.PININFO
  bool        inner     = false; // a net of the cell a stage group belongs to, with no pin access of its own
  int         pass      = 0;     // Metal1 track of a net that leaves the group at its sides, nm
  char        side      = 'B';   // the sides it reaches: L, R or B (both)
};

struct netlist {
  std::string              cell;
  std::vector<port>        ports;
  std::vector<device>      devices;
  std::vector<std::string> nets;   // every net, ports first
  std::vector<std::string> groups; // stage groups from *.GROUPS, each solved as a cell of its own
  std::vector<std::pair<std::string, std::string>> shared;   // neighbouring groups from *.SHARE that share a column

  int  net_id(const std::string& name) const;
  bool is_supply(const std::string& name) const { return name == "VDD" || name == "VSS"; }
  bool is_pin(const std::string& name) const;
  const port* find_port(const std::string& name) const;
};

// ---- placement ----
struct placement {
  int              sites       = 0;
  int              width       = 0;   // nm: the sites, or a stage group's columns and margins
  int              pitch       = 0;   // contacted pitch, nm
  int              cont_space  = 0;   // contact edge to gate edge, nm
  int              x0          = 0;   // left margin: centre of diffusion column 0, nm
  int              columns     = 0;   // gate columns in use
  std::vector<int> start;             // first gate column of each device
  std::vector<int> flip;              // first finger swapped
};

// one diffusion column of one row
struct diffusion {
  bool        used   = false;
  std::string net;
  int         bottom = 0;   // Activ span used for contacts, nm
  int         top    = 0;
};

// gate net and finger width of each gate column
struct gate_slot {
  std::string net;
  int         finger = 0;
  int         l      = 0;
};

struct columns_view {
  std::vector<gate_slot> gate[2];   // [row][gate column]
  std::vector<diffusion> diff[2];   // [row][diffusion column]
  int dx(const placement& p, int j) const { return p.x0 + j * p.pitch; }
};

columns_view view_of(const netlist& n, const placement& p);

// ---- routing ----
struct strap {
  std::string net;
  int column = 0;
  int y0 = 0, y1 = 0;                 // nm
};

struct trunk {
  std::string net;
  int x0 = 0, x1 = 0;                 // metal ends, nm
  int y = 0, half = 0;                // nm
};

// one gate contact and the poly bar that joins its fingers
struct gate_contact {
  std::string net;
  int column = 0;                     // diffusion column of the contact
  int y      = 0;
  int first = 0, last = 0;            // gate columns of its fingers
  bool rows[2] = {false, false};      // nmos, pmos
};

// vertical Metal2 between two trunks of one net, with a Via1 on each
struct metal2_strap {
  std::string net;
  int x = 0, y0 = 0, y1 = 0;          // Metal2 track and the two Via1 centres, nm
};

struct routing {
  std::vector<strap>        straps;
  std::vector<trunk>        trunks;
  std::vector<gate_contact> gates;
  std::vector<metal2_strap> metal2;
  std::vector<std::pair<int, int>> contacts;   // diffusion contact centres, nm
};

// ---- solve bookkeeping ----
struct budget {
  unsigned long long limit = 0;   // rlimit for the whole cell
  unsigned long long used  = 0;
};

}  // namespace chw
