// ============================================================================
// cdl.cpp: CDL subcircuit reader and finger folding
// ============================================================================
#include "cdl.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include "sg13g2_template.hpp"

namespace chw {

namespace {

std::string upper(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

std::vector<std::string> split(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> words;
  std::string w;
  while (in >> w) words.push_back(w);
  return words;
}

// SPICE value with scale suffix, returned in nm for lengths
bool parse_length_nm(const std::string& text, int& nm) {
  static const std::map<char, double> scale = {
      {'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6}, {'m', 1e-3}};
  size_t used = 0;
  double v;
  try {
    v = std::stod(text, &used);
  } catch (...) {
    return false;
  }
  std::string rest = text.substr(used);
  double factor = 1.0;
  if (!rest.empty()) {
    auto it = scale.find(static_cast<char>(std::tolower(rest[0])));
    if (it == scale.end() || rest.size() > 1) return false;
    factor = it->second;
  }
  double value_nm = v * factor * 1e9;
  nm = static_cast<int>(std::lround(value_nm));
  return std::fabs(value_nm - nm) < 1e-3;
}

}  // namespace

int netlist::net_id(const std::string& name) const {
  auto it = std::find(nets.begin(), nets.end(), name);
  if (it == nets.end()) throw stage_error(cell + ": read: unknown net " + name);
  return static_cast<int>(it - nets.begin());
}

bool netlist::is_pin(const std::string& name) const {
  for (const auto& p : ports)
    if (p.name == name) return !is_supply(name) && !p.inner;
  return false;
}

const port* netlist::find_port(const std::string& name) const {
  for (const auto& p : ports)
    if (p.name == name) return &p;
  return nullptr;
}

netlist read_cdl(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw stage_error(cell + ": read: cannot open " + path);

  // join continuation lines
  std::vector<std::pair<int, std::string>> lines;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+' && !lines.empty())
      lines.back().second += " " + line.substr(1);
    else
      lines.push_back({number, line});
  }

  netlist n;
  n.cell = cell;
  bool inside = false, found = false;
  for (const auto& [at, text] : lines) {
    auto words = split(text);
    if (words.empty()) continue;
    std::string head = upper(words[0]);
    std::string where = path + ":" + std::to_string(at);

    if (head == ".SUBCKT") {
      if (words.size() < 2) throw stage_error(cell + ": read: garbled .SUBCKT at " + where);
      inside = words[1] == cell;
      if (!inside) continue;
      found = true;
      for (size_t i = 2; i < words.size(); ++i) n.ports.push_back({words[i], 'B'});
      continue;
    }
    if (!inside) continue;
    if (head == ".ENDS") {
      inside = false;
      continue;
    }

    // port directions
    if (head == "*.PININFO") {
      for (size_t i = 1; i < words.size(); ++i) {
        auto colon = words[i].find(':');
        if (colon == std::string::npos || colon + 2 != words[i].size())
          throw stage_error(cell + ": read: garbled *.PININFO entry '" + words[i] + "' at " + where);
        std::string name = words[i].substr(0, colon);
        char dir = static_cast<char>(std::toupper(static_cast<unsigned char>(words[i][colon + 1])));
        if (dir != 'I' && dir != 'O' && dir != 'B')
          throw stage_error(cell + ": read: unknown direction in '" + words[i] + "' at " + where);
        bool known = false;
        for (auto& p : n.ports)
          if (p.name == name) p.direction = dir, known = true;
        if (!known) throw stage_error(cell + ": read: *.PININFO names no port " + name + " at " + where);
      }
      continue;
    }
    // stage-group ports: *.INNER NET ... and *.PASS NET:Y[:L|:R] ... (Y in um, a Metal1 track; the
    // net reaches the left side, the right side, or both)
    if (head == "*.INNER" || head == "*.PASS") {
      for (size_t i = 1; i < words.size(); ++i) {
        std::string name = words[i];
        int track = 0;
        char side = 'B';
        if (head == "*.PASS") {
          std::vector<std::string> fields;
          std::istringstream entry(words[i]);
          for (std::string f; std::getline(entry, f, ':');) fields.push_back(f);
          if (fields.size() == 3 && (fields[2] == "L" || fields[2] == "R")) side = fields[2][0];
          else if (fields.size() != 2) fields.clear();
          if (fields.empty() || !parse_length_nm(fields[1] + "u", track) || track <= 0)
            throw stage_error(cell + ": read: garbled *.PASS entry '" + words[i] + "' at " + where);
          name = fields[0];
        }
        auto it = std::find_if(n.ports.begin(), n.ports.end(), [&](const port& p) { return p.name == name; });
        if (it == n.ports.end() || n.is_supply(name))
          throw stage_error(cell + ": read: " + head.substr(2) + " names no signal port " + name + " at " + where);
        it->inner = true;
        it->pass  = track;
        it->side  = side;
      }
      continue;
    }
    // stage groups: *.GROUPS NAME ..., each in groups/NAME.cdl beside this file
    // neighbouring stage groups that share their boundary column: *.SHARE LEFT/RIGHT ...
    if (head == "*.SHARE") {
      if (words.size() < 2) throw stage_error(cell + ": read: *.SHARE names no pair at " + where);
      for (size_t i = 1; i < words.size(); ++i) {
        auto slash = words[i].find('/');
        if (slash == std::string::npos || slash == 0 || slash + 1 == words[i].size())
          throw stage_error(cell + ": read: garbled *.SHARE entry '" + words[i] + "' at " + where);
        n.shared.push_back({words[i].substr(0, slash), words[i].substr(slash + 1)});
      }
      continue;
    }
    if (head == "*.GROUPS") {
      if (words.size() < 2) throw stage_error(cell + ": read: *.GROUPS names no group at " + where);
      n.groups.insert(n.groups.end(), words.begin() + 1, words.end());
      continue;
    }
    if (head[0] == '*') continue;

    // transistors
    if (head[0] != 'M' || words.size() < 6)
      throw stage_error(cell + ": read: garbled line at " + where + ": " + text);
    device d;
    d.name   = words[0];
    d.drain  = words[1];
    d.gate   = words[2];
    d.source = words[3];
    d.bulk   = words[4];
    const std::string& model = words[5];
    if (model == "sg13_lv_nmos")
      d.row = row_kind::nmos;
    else if (model == "sg13_lv_pmos")
      d.row = row_kind::pmos;
    else
      throw stage_error(cell + ": read: unknown device model " + model + " at " + where);
    int m = 1;
    for (size_t i = 6; i < words.size(); ++i) {
      auto eq = words[i].find('=');
      if (eq == std::string::npos) throw stage_error(cell + ": read: garbled parameter '" + words[i] + "' at " + where);
      std::string key = words[i].substr(0, eq), value = words[i].substr(eq + 1);
      bool good = true;
      if (key == "w")
        good = parse_length_nm(value, d.w);
      else if (key == "l")
        good = parse_length_nm(value, d.l);
      else if (key == "ng" || key == "m") {
        try {
          size_t used = 0;
          int v = std::stoi(value, &used);
          good = used == value.size() && v > 0;
          (key == "ng" ? d.ng : m) = v;
        } catch (...) {
          good = false;
        }
      } else
        good = false;
      if (!good) throw stage_error(cell + ": read: garbled parameter '" + words[i] + "' at " + where);
    }
    if (m != 1) throw stage_error(cell + ": read: m=" + std::to_string(m) + " is not supported at " + where);
    if (d.w <= 0 || d.l <= 0) throw stage_error(cell + ": read: device " + d.name + " lacks w or l at " + where);

    // fold fingers
    if (d.w % d.ng != 0 || (d.w / d.ng) % sg13g2::grid != 0)
      throw stage_error(cell + ": read: " + d.name + " finger width is off the " +
                        std::to_string(sg13g2::grid) + " nm grid");
    d.finger = d.w / d.ng;
    n.devices.push_back(d);
  }
  if (!found) throw stage_error(cell + ": read: no subcircuit " + cell + " in " + path);
  if (inside) throw stage_error(cell + ": read: subcircuit " + cell + " has no .ENDS");
  if (n.devices.empty()) throw stage_error(cell + ": read: subcircuit " + cell + " has no device");

  // net list, ports first
  for (const auto& p : n.ports) n.nets.push_back(p.name);
  for (const auto& d : n.devices)
    for (const auto* net : {&d.drain, &d.gate, &d.source, &d.bulk})
      if (std::find(n.nets.begin(), n.nets.end(), *net) == n.nets.end()) n.nets.push_back(*net);
  for (const char* supply : {"VDD", "VSS"})
    if (std::find_if(n.ports.begin(), n.ports.end(), [&](const port& p) { return p.name == supply; }) == n.ports.end())
      throw stage_error(cell + ": read: port " + supply + " is missing");
  for (const auto& d : n.devices) {
    const char* want = d.row == row_kind::nmos ? "VSS" : "VDD";
    if (d.bulk != want) throw stage_error(cell + ": read: " + d.name + " bulk is " + d.bulk + ", not " + want);
  }
  return n;
}

}  // namespace chw
