// ============================================================================
// main.cpp: chwgen, CDL to GDS and LEF through z3
// ============================================================================
#include <algorithm>
#include <climits>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "assemble.hpp"
#include "cdl.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "problem.hpp"
#include "shapes.hpp"
#include "smt.hpp"

namespace fs = std::filesystem;
using namespace chw;

namespace {

// one incremental solver cost less than a fresh solver per width wherever the lower bound was not the width
const char* default_mode = "incremental";

struct options {
  std::string cell, cdl, limits = "cells/limits.txt", mode = default_mode;
  std::string gds_dir = "build/gds", lef_dir = "build/lef", solve_dir = "build/solve";
  std::string from_model;
  bool        plain = false;
};

const char* usage =
    "usage: chwgen --cell NAME [--cdl cells/NAME.cdl] [--limits cells/limits.txt]\n"
    "              [--gds build/gds] [--lef build/lef] [--solve build/solve]\n"
    "              [--mode fresh|incremental] [--plain]\n"
    "       chwgen --from-model build/solve/NAME [--gds build/gds] [--lef build/lef]\n"
    "  --plain       widths from one site, each on a fresh solver with the width asserted and no\n"
    "                symmetry breaking; prints the result line and writes no layout\n"
    "  --from-model  writes GDS and LEF from a saved model, without solving\n";

options parse(int argc, char** argv) {
  options o;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--plain") {
      o.plain = true;
      continue;
    }
    if (i + 1 >= argc) throw std::invalid_argument("option " + a + " needs a value");
    std::string value = argv[++i];
    if (a == "--cell") o.cell = value;
    else if (a == "--cdl") o.cdl = value;
    else if (a == "--limits") o.limits = value;
    else if (a == "--gds") o.gds_dir = value;
    else if (a == "--lef") o.lef_dir = value;
    else if (a == "--solve") o.solve_dir = value;
    else if (a == "--mode") o.mode = value;
    else if (a == "--from-model") o.from_model = value;

    else throw std::invalid_argument("unknown option " + a);
  }
  if (!o.from_model.empty()) {
    if (!o.cell.empty() || o.plain) throw std::invalid_argument("--from-model takes no --cell or --plain");
    return o;
  }
  if (o.cell.empty()) throw std::invalid_argument("--cell is required");
  if (o.mode != "fresh" && o.mode != "incremental") throw std::invalid_argument("unknown mode " + o.mode);
  if (o.cdl.empty()) o.cdl = "cells/" + o.cell + ".cdl";
  return o;
}

// cells/limits.txt: cell, rlimit, greatest width in sites
void read_limits(const options& o, const std::string& name, budget& b, int& greatest) {
  std::ifstream in(o.limits);
  if (!in) throw stage_error(name + ": limits: cannot open " + o.limits);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string cell, extra;
    unsigned long long rlimit = 0;
    int sites = 0;
    // z3 takes the rlimit as an unsigned int
    if (!(words >> cell >> rlimit >> sites) || (words >> extra) || rlimit == 0 || rlimit > UINT_MAX || sites <= 0)
      throw stage_error(name + ": limits: garbled line " + std::to_string(number) + " of " + o.limits);
    if (cell == name) {
      b.limit  = rlimit;
      greatest = sites;
      return;
    }
  }
  throw stage_error(name + ": limits: no line for the cell in " + o.limits);
}

std::string joined_words(const std::vector<std::string>& words) {
  std::string s;
  for (const auto& w : words) s += (s.empty() ? "" : " ") + w;
  return s;
}

// the core again on every column the cell could hold, so that the rules that exclude them show;
// it may spend a quarter of the cell's limit, or what the width search spent if that is more, and a spent
// limit leaves the core of the width search
bool telling_core(const netlist& n, budget& b, int greatest, const problem_options& sides, const std::string& out_dir,
                  std::vector<std::string>& core, double& seconds, int& checks) {
  budget share;
  share.limit = std::min(b.limit - b.used, std::max(b.used, b.limit / 4));
  if (share.limit == 0) return false;
  problem_options every = sides;
  every.least_sites = every.greatest_sites = greatest;
  every.symmetry = every.every_column = true;
  cell_problem wide(n, every);
  fs::create_directories(out_dir + "/core");
  std::ofstream(out_dir + "/core/problem.smt2") << "(set-logic QF_FD)\n" << wide.text();
  checker diagnosis(n.cell, share, out_dir + "/core", wide.rules(), wide.constants());
  diagnosis.load(wide.text());
  diagnosis.require_under("rule_width", wide.sites_literal(greatest));
  bool told = false;
  try {
    told = diagnosis.check("width", {"rule_width"}) == verdict::unsat;
  } catch (const stage_error&) {
  }
  if (told) core = diagnosis.core();
  b.used += share.used;
  seconds += diagnosis.seconds();
  checks += diagnosis.checks();
  return told;
}

// ---- saved solves ----
// source.txt names what a saved model was solved from, so that the writer can start from it; a stage group
// also records its shared sides
struct source {
  std::string cell, cdl;
  int         least = 0, greatest = 0;
  shared_side left, right;
  bool        mirrored = false;
  int         phase = 0;
};

void write_source(const std::string& dir, const source& s) {
  std::ofstream out(dir + "/source.txt");
  out << "cell " << s.cell << "\ncdl " << s.cdl << "\nleast " << s.least << "\ngreatest " << s.greatest << "\n";
  if (s.left.shared)
    out << "left " << s.left.width[0] << " " << s.left.width[1] << " " << s.left.poly[0] << " " << s.left.poly[1] << "\n";
  if (s.phase) out << "phase " << s.phase << "\n";
  if (s.right.shared) out << "right shared\n";
  if (s.mirrored) out << "mirrored yes\n";
}

source read_source(const std::string& dir) {
  std::ifstream in(dir + "/source.txt");
  if (!in) throw stage_error(dir + ": read: cannot open source.txt");
  source s;
  std::string key;
  std::map<std::string, int> seen;
  while (in >> key) {
    ++seen[key];
    if (key == "cell") in >> s.cell;
    else if (key == "cdl") in >> s.cdl;
    else if (key == "least") in >> s.least;
    else if (key == "greatest") in >> s.greatest;
    else if (key == "left") {
      if (!(in >> s.left.width[0] >> s.left.width[1] >> s.left.poly[0] >> s.left.poly[1]))
        throw stage_error(dir + ": read: garbled left side in source.txt");
      s.left.shared = true;
    } else if (key == "phase") {
      if (!(in >> s.phase) || s.phase < 0) throw stage_error(dir + ": read: garbled phase in source.txt");
    } else if (key == "right") {
      std::string word;
      in >> word;
      if (word != "shared") throw stage_error(dir + ": read: garbled right side in source.txt");
      s.right.shared = true;
    } else if (key == "mirrored") {
      std::string word;
      in >> word;
      if (word != "yes") throw stage_error(dir + ": read: garbled mirrored line in source.txt");
      s.mirrored = true;
    } else throw stage_error(dir + ": read: unknown key " + key + " in source.txt");
    if (!in) throw stage_error(dir + ": read: garbled source.txt");
  }
  for (const char* k : {"cell", "cdl", "least", "greatest"})
    if (seen[k] != 1) throw stage_error(dir + ": read: source.txt needs one " + std::string(k) + " line");
  for (const char* k : {"left", "right", "mirrored", "phase"})
    if (seen[k] > 1) throw stage_error(dir + ": read: source.txt has more than one " + std::string(k) + " line");
  return s;
}

problem_options options_of(const source& s) {
  problem_options po;
  po.least_sites    = s.least;
  po.greatest_sites = s.greatest;
  po.left           = s.left;
  po.right          = s.right;
  po.metal2_phase   = s.phase;
  return po;
}

std::map<std::string, bool> read_model(const std::string& dir, const std::vector<std::string>& constants) {
  std::ifstream in(dir + "/model.txt");
  if (!in) throw stage_error(dir + ": read: cannot open model.txt");
  std::string head;
  if (!std::getline(in, head) || head != "sat") throw stage_error(dir + ": read: model.txt does not start with sat");
  std::map<std::string, bool> values;
  std::string name, value;
  while (in >> name >> value) {
    if (value != "0" && value != "1") throw stage_error(dir + ": read: garbled value of " + name + " in model.txt");
    values[name] = value == "1";
  }
  for (const auto& c : constants)
    if (!values.count(c)) throw stage_error(dir + ": read: model.txt lacks " + c);
  return values;
}

void write_model(const std::string& dir, const std::map<std::string, bool>& values) {
  std::ofstream model(dir + "/model.txt");
  model << "sat\n";
  for (const auto& [name, value] : values) model << name << " " << value << "\n";
}

std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

void write_views(const cell_layout& layout, const options& o) {
  fs::create_directories(o.gds_dir);
  fs::create_directories(o.lef_dir);
  write_gds(layout, o.gds_dir + "/" + layout.cell + ".gds");
  write_lef(layout, o.lef_dir + "/" + layout.cell + ".lef");
}

// ---- one cell or stage group ----
// the saved model of an unchanged problem is taken again when reuse is set
struct solve_record {
  std::map<std::string, bool> values;
  std::string                 line;
  unsigned long long          used = 0;
};

// tie-breaks at the solved width and pitch, in order, each a count of literals to bring down; the ones
// before the placement is held choose among placements, the ones after among routings of that placement
struct tie_break {
  std::string              stage;
  std::vector<std::string> lits;
  bool                     placement;
};

std::vector<tie_break> tie_breaks(const cell_problem& problem) {
  return {{"ends", problem.exposed_ends(), true},
          {"metal2", problem.metal2_joiners(), false},
          {"trunks", problem.inner_trunk_columns(), false}};
}

// the stages a solve goes through, as recorded beside its model
std::string stage_record(const cell_problem& problem) {
  std::string record = "width pitch";
  bool held = false;
  for (const auto& t : tie_breaks(problem)) {
    if (!t.placement && !held) record += " placement", held = true;
    record += " " + t.stage;
  }
  return record + " contacts\n";
}

// a saved solve is taken again only for the same problem text and stages, with status sat and a count
// within today's limit
bool saved_solve(const std::string& dir, const std::string& text, const std::string& stages, unsigned long long limit,
                 solve_record& saved) {
  if (!fs::exists(dir + "/model.txt") || slurp(dir + "/problem.smt2") != text) return false;
  if (slurp(dir + "/stages.txt") != stages) return false;
  std::string line = slurp(dir + "/result.txt");
  std::istringstream words(line);
  std::vector<std::string> fields;
  for (std::string w; words >> w;) fields.push_back(w);
  auto at = [&](const std::string& key) {
    auto it = std::find(fields.begin(), fields.end(), key);
    return it == fields.end() || it + 1 == fields.end() ? std::string() : *(it + 1);
  };
  std::string used = at("rlimit");
  if (at("status") != "sat" || used.empty() || used.find_first_not_of("0123456789") != std::string::npos) return false;
  saved.used = std::stoull(used);
  if (saved.used > limit) return false;
  while (!line.empty() && line.back() == '\n') line.pop_back();
  saved.line = line + " (saved model)";
  return true;
}

solve_record solve_cell(const netlist& n, const options& o, const std::string& cdl, const std::string& out_dir,
                        bool reuse, const source& sides = {}) {
  budget b;
  int greatest = 0;
  read_limits(o, n.cell, b, greatest);
  problem_options po;
  po.left         = sides.left;
  po.right        = sides.right;
  po.metal2_phase = sides.phase;
  width_bound bound = width_lower_bound(n, po);
  int lower = bound.sites;
  int least = o.plain ? 1 : std::min(lower, greatest);
  std::string mode = o.plain ? "plain" : o.mode;

  po.least_sites    = least;
  po.greatest_sites = greatest;
  po.symmetry       = !o.plain;
  cell_problem problem(n, po);
  std::string text = "(set-logic QF_FD)\n" + problem.text();
  solve_record saved;
  if (reuse && saved_solve(out_dir, text, stage_record(problem), b.limit, saved)) {
    saved.values = read_model(out_dir, problem.constants());
    std::cout << saved.line << "\n";
    return saved;
  }

  fs::remove_all(out_dir);
  fs::create_directories(out_dir);
  std::ofstream(out_dir + "/problem.smt2") << text;
  checker z3(n.cell, b, out_dir, problem.rules(), problem.constants());
  double extra_seconds = 0;
  int extra_checks = 0;

  auto result = [&](const std::string& status, const std::string& stage, int sites, int pitch) {
    char line[360];
    std::snprintf(line, sizeof line,
                  "%s status %s sites %d lower_bound %d bound_pitch_nm %d pitch_nm %d rlimit %llu of %llu seconds %.2f "
                  "checks %d mode %s%s%s",
                  n.cell.c_str(), status.c_str(), sites, lower, bound.pitch, pitch, b.used, b.limit, z3.seconds() + extra_seconds,
                  z3.checks() + extra_checks,
                  mode.c_str(), stage.empty() ? "" : " stage ", stage.c_str());
    // the rlimit of each stage, width first, so that the tie-breaks can be held against the width search
    std::string text = line;
    text += " counts";
    for (const auto& [name, spent] : z3.stage_counts()) text += " " + name + ":" + std::to_string(spent);
    std::ofstream(out_dir + "/result.txt") << text << "\n";
    return text;
  };
  // ---- width: from the lower bound up, one model per width ----
  int sites = 0;
  std::vector<std::string> width_assumption;
  try {
    for (int w = least; w <= greatest && !sites; ++w) {
      std::string width = problem.sites_literal(w);
      if (mode == "incremental") {
        if (w == least) z3.load(problem.text());
        width_assumption = {width};
      } else {
        z3.load(problem.text());
        if (o.plain) {
          z3.require(width);
          width_assumption = {};
        } else {
          z3.require_under("rule_width", width);
          width_assumption = {"rule_width"};
        }
      }
      if (z3.check("width", width_assumption) == verdict::sat) sites = w;
    }
  } catch (const stage_error&) {
    result("unknown", "width", 0, 0);
    throw;
  }
  if (!sites) {
    std::vector<std::string> core = z3.core();
    std::string which = "unsat core";
    if (!o.plain && telling_core(n, b, greatest, po, out_dir, core, extra_seconds, extra_checks))
      which = "unsat core on every column";
    result("unsat", "width", greatest, 0);
    throw stage_error(n.cell + ": width: unsat at the greatest width of " + std::to_string(greatest) +
                      " sites; " + which + ": " + joined_words(core));
  }
  auto values = z3.model();
  int pitch = problem.read(values).p.pitch;
  if (o.plain) {
    solve_record plain;
    plain.line = result("sat", "", sites, pitch);
    plain.used = b.used;
    std::cout << plain.line << "\n";
    return plain;
  }

  try {
    // ---- pitch tie-break at the solved width ----
    for (;;) {
      z3.push();
      z3.forbid(problem.pitches_from(pitch));
      verdict v = z3.check("pitch", width_assumption);
      if (v == verdict::sat) {
        values = z3.model();
        pitch  = problem.read(values).p.pitch;
      }
      z3.pop();
      if (v == verdict::unsat) break;
    }

    // ---- tie-breaks at the solved width and pitch: fewer signal nets on diffusion ends among the
    // placements; then, with the placement held, fewer Metal2 joiners and shorter trunks of inner nets among
    // its routings; each least count is held for the next. Holding the placement keeps the routing
    // tie-breaks below the width search, whose refutations range over placements as well ----
    z3.forbid(problem.pitches_from(pitch + 1));
    bool held = false;
    for (const auto& [stage, lits, placement] : tie_breaks(problem)) {
      if (!placement && !held) {
        z3.hold(problem.placement_lits(), values);
        held = true;
      }
      if (lits.empty()) continue;
      unsigned count = 0;
      for (const auto& l : lits) count += values.at(l);
      while (count > 0) {
        z3.push();
        z3.count(lits, count - 1, false);
        verdict v = z3.check(stage, width_assumption);
        if (v == verdict::sat) values = z3.model();
        z3.pop();
        if (v == verdict::unsat) break;
        count = 0;
        for (const auto& l : lits) count += values.at(l);
      }
      z3.count(lits, count, false);
    }

    // ---- more diffusion contacts on the solved topology ----
    z3.hold(problem.topology(), values);
    for (;;) {
      unsigned count = 0;
      for (const auto& c : problem.contacts()) count += values.at(c);
      z3.push();
      z3.count(problem.contacts(), count + 1, true);
      verdict v = z3.check("contacts", width_assumption);
      if (v == verdict::sat) values = z3.model();
      z3.pop();
      if (v == verdict::unsat) break;
    }
  } catch (const stage_error& e) {
    std::string what = e.what(), stage = "contacts";
    std::vector<std::string> earlier = {"pitch"};
    for (const auto& t : tie_breaks(problem)) earlier.push_back(t.stage);
    for (const auto& s : earlier)
      if (what.find(": " + s + ":") != std::string::npos) stage = s;
    result("unknown", stage, sites, pitch);
    throw;
  }

  write_model(out_dir, values);
  source done_source = sides;
  done_source.cell     = n.cell;
  done_source.cdl      = cdl;
  done_source.least    = least;
  done_source.greatest = greatest;
  write_source(out_dir, done_source);
  std::ofstream(out_dir + "/stages.txt") << stage_record(problem);
  solve_record done;
  done.values = values;
  done.line   = result("sat", "", sites, problem.read(values).p.pitch);
  done.used   = b.used;
  std::cout << done.line << "\n";
  return done;
}

// ---- stage groups: their order and flips, then each group solved left to right ----
std::string group_cdl(const std::string& cell_cdl, const std::string& group) {
  return (fs::path(cell_cdl).parent_path() / "groups" / (group + ".cdl")).string();
}

std::vector<netlist> read_groups(const netlist& cell, const std::string& cdl) {
  std::vector<netlist> groups;
  for (const auto& g : cell.groups) groups.push_back(read_cdl(group_cdl(cdl, g), g));
  check_partition(cell, groups);
  return groups;
}

// a group that the order mirrors is solved in the cell's orientation, with its pass sides swapped
netlist oriented(const netlist& g, bool mirrored) {
  netlist out = g;
  if (mirrored)
    for (auto& p : out.ports) p.side = p.side == 'L' ? 'R' : p.side == 'R' ? 'L' : p.side;
  return out;
}

// what the right group must know of its left neighbour's shared column: the finger beside it in each row,
// and the poly of the last gate column
void neighbour_column(const solved_cell& s, shared_side& side) {
  int last = s.p.columns - 1;
  for (int r = 0; r < 2; ++r)
    side.width[r] = s.v.diff[r][s.p.columns].used && !s.v.gate[r][last].net.empty() ? s.v.gate[r][last].finger : 0;
  auto spans = column_poly(s.v, s.r, last);
  side.poly[0] = side.poly[1] = 0;
  for (size_t i = 0; i < spans.size(); ++i) {
    side.poly[0] = i == 0 ? spans[i].first : std::min(side.poly[0], spans[i].first);
    side.poly[1] = i == 0 ? spans[i].second : std::max(side.poly[1], spans[i].second);
  }
}

// the origin of a group in the cell: the side of its left neighbour, or the column it shares with it
int group_origin(const std::vector<placed_group>& parts, size_t k, bool shared_left) {
  if (k == 0) return 0;
  const auto& prev = parts[k - 1];
  if (!shared_left) return prev.x + prev.s.p.width;
  return prev.x + prev.s.p.x0 + prev.s.p.columns * prev.s.p.pitch;
}

// the x, in a group's frame, of the cell's Metal2 tracks
int metal2_phase(int origin) { return (site_width_nm() - origin % site_width_nm()) % site_width_nm(); }

// the groups' origins, the Activ limit past each shared column (the neighbour's gate less Gat.d), and the
// width of the cell
int place_groups(std::vector<placed_group>& parts) {
  int right = 0;
  for (size_t k = 0; k < parts.size(); ++k) {
    auto& part = parts[k];
    part.x = group_origin(parts, k, part.shared_left);
    if (k > 0 && part.shared_left) {
      const auto& prev = parts[k - 1];
      // where both groups have diffusion at the column, each one's Activ stops short of the other's first gate
      for (int r = 0; r < 2; ++r)
        if (prev.s.v.diff[r][prev.s.p.columns].used && part.s.v.diff[r][0].used) {
          part.clip_left[r]          = activ_past_shared(prev.s.p.pitch);
          parts[k - 1].clip_right[r] = activ_past_shared(part.s.p.pitch);
        }
    }
    right = std::max(right, part.x + part.s.p.width);
  }
  // one rounding to sites for the whole cell
  return (right + site_width_nm() - 1) / site_width_nm() * site_width_nm();
}

int run_groups(const options& o, const netlist& cell) {
  std::string out_dir = o.solve_dir + "/" + cell.cell;
  fs::create_directories(out_dir);
  for (const char* stale : {"result.txt", "source.txt"}) fs::remove(out_dir + "/" + stale);
  fs::remove_all(out_dir + "/order");
  std::vector<netlist> groups = read_groups(cell, o.cdl);

  // ---- order and flips, then the fewest flips; they need the pass tracks only ----
  budget b;
  int greatest = 0;
  read_limits(o, cell.cell, b, greatest);
  std::string order_dir = out_dir + "/order";
  fs::create_directories(order_dir);
  order_problem problem(cell.cell, groups);
  std::ofstream(order_dir + "/problem.smt2") << "(set-logic QF_FD)\n" << problem.text();
  checker z3(cell.cell, b, order_dir, problem.rules(), problem.constants());
  z3.load(problem.text());
  int sites = 0, shared = 0;
  unsigned long long group_used = 0;
  // the order is printed left to right, a mirrored group marked :mirrored
  auto result = [&](const std::string& status, const std::string& stage, const group_order* order = nullptr) {
    char line[320];
    std::snprintf(line, sizeof line,
                  "%s status %s sites %d groups %zu shared %d group_rlimit %llu order_rlimit %llu of %llu seconds %.2f "
                  "checks %d",
                  cell.cell.c_str(), status.c_str(), sites, groups.size(), shared, group_used, b.used, b.limit,
                  z3.seconds(), z3.checks());
    std::string text = line;
    if (order) {
      text += " order";
      for (int g : order->order) text += " " + groups[g].cell + (order->flip[g] ? ":mirrored" : "");
      text += " optimal within the partition";
    }
    if (!stage.empty()) text += " stage " + stage;
    std::ofstream(out_dir + "/result.txt") << text << "\n";
    return text;
  };
  std::map<std::string, bool> values;
  try {
    if (z3.check("order", {}) == verdict::unsat) {
      result("unsat", "order");
      throw stage_error(cell.cell + ": order: unsat; unsat core: " + joined_words(z3.core()));
    }
    values = z3.model();
    for (;;) {
      unsigned count = 0;
      for (const auto& f : problem.flips()) count += values.at(f);
      if (count == 0) break;
      z3.push();
      z3.count(problem.flips(), count - 1, false);
      verdict v = z3.check("flips", {});
      if (v == verdict::sat) values = z3.model();
      z3.pop();
      if (v == verdict::unsat) break;
    }
  } catch (const stage_error& e) {
    if (std::string(e.what()).find(": order: unsat") == std::string::npos) result("unknown", "order");
    throw;
  }
  write_model(order_dir, values);
  group_order order = problem.read(values);

  // ---- the boundaries that *.SHARE names, each between neighbours of the solved order ----
  std::vector<bool> share(order.order.size(), false);   // boundary after position k
  for (const auto& [a, c] : cell.shared) {
    bool found = false;
    for (size_t k = 0; k + 1 < order.order.size(); ++k) {
      const std::string& left = groups[order.order[k]].cell;
      const std::string& right = groups[order.order[k + 1]].cell;
      if ((left == a && right == c) || (left == c && right == a)) share[k] = found = true;
    }
    if (!found) {
      result("unsat", "order");
      throw stage_error(cell.cell + ": order: *.SHARE names " + a + "/" + c + ", which the order does not put side by side");
    }
  }

  // ---- each group in the cell's orientation, left to right ----
  std::vector<placed_group> parts;
  for (size_t k = 0; k < order.order.size(); ++k) {
    int gi = order.order[k];
    netlist g = oriented(groups[gi], order.flip[gi]);
    source sides;
    sides.mirrored = order.flip[gi];
    if (k > 0 && share[k - 1]) {
      sides.left.shared = true;
      neighbour_column(parts.back().s, sides.left);
      ++shared;
    }
    sides.phase = metal2_phase(group_origin(parts, k, sides.left.shared));
    sides.right.shared = share[k];
    std::string group_dir = out_dir + "/" + g.cell;
    solve_record r = solve_cell(g, o, group_cdl(o.cdl, g.cell), group_dir, true, sides);
    cell_problem solved(g, options_of(read_source(group_dir)));
    parts.push_back({g, solved.read(r.values)});
    parts.back().shared_left = sides.left.shared;
    group_used += r.used;
  }
  int width = place_groups(parts);
  sites = width / site_width_nm();
  if (sites > greatest) {
    result("unsat", "order");
    throw stage_error(cell.cell + ": order: the groups need " + std::to_string(sites) + " sites, over the greatest width of " +
                      std::to_string(greatest));
  }
  source cell_source;
  cell_source.cell     = cell.cell;
  cell_source.cdl      = o.cdl;
  cell_source.least    = sites;
  cell_source.greatest = greatest;
  write_source(out_dir, cell_source);
  write_views(assemble(cell, parts, width), o);
  std::cout << result("sat", "", &order) << "\n";
  return 0;
}

// ---- the writer alone, from a saved model ----
int from_model(const options& o) {
  std::string dir = o.from_model;
  while (dir.size() > 1 && dir.back() == '/') dir.pop_back();
  source s = read_source(dir);
  netlist n = read_cdl(s.cdl, s.cell);
  if (n.groups.empty()) {
    cell_problem problem(n, options_of(s));
    solved_cell cell = problem.read(read_model(dir, problem.constants()));
    write_views(draw(n, cell.p, cell.v, cell.r), o);
    return 0;
  }
  std::vector<netlist> groups = read_groups(n, s.cdl);
  order_problem order_model(n.cell, groups);
  group_order order = order_model.read(read_model(dir + "/order", order_model.constants()));
  std::vector<placed_group> parts;
  for (int gi : order.order) {
    netlist g = oriented(groups[gi], order.flip[gi]);
    std::string group_dir = dir + "/" + g.cell;
    source gs = read_source(group_dir);
    if (gs.cell != g.cell) throw stage_error(group_dir + ": read: source.txt names " + gs.cell + ", not " + g.cell);
    if (gs.mirrored != order.flip[gi])
      throw stage_error(group_dir + ": read: source.txt and the saved order differ on the mirror of " + g.cell);
    cell_problem problem(g, options_of(gs));
    parts.push_back({g, problem.read(read_model(group_dir, problem.constants()))});
    parts.back().shared_left = gs.left.shared;
  }
  int width = place_groups(parts);
  write_views(assemble(n, parts, width), o);
  return 0;
}

int run(const options& o) {
  if (!o.from_model.empty()) return from_model(o);
  netlist n = read_cdl(o.cdl, o.cell);
  if (!n.groups.empty()) {
    if (o.plain) throw stage_error(o.cell + ": --plain solves one cell or stage group, not a cell of groups");
    return run_groups(o, n);
  }
  solve_record r = solve_cell(n, o, o.cdl, o.solve_dir + "/" + o.cell, false);
  if (o.plain) return 0;
  std::string out_dir = o.solve_dir + "/" + o.cell;
  source s = read_source(out_dir);
  cell_problem problem(n, options_of(s));
  solved_cell cell = problem.read(r.values);
  write_views(draw(n, cell.p, cell.v, cell.r), o);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  options o;
  try {
    o = parse(argc, argv);
  } catch (const std::exception& e) {
    std::cerr << "chwgen: " << e.what() << "\n" << usage;
    return 2;
  }
  try {
    return run(o);
  } catch (const stage_error& e) {
    std::cerr << "chwgen: " << e.what() << "\n";
  } catch (const z3::exception& e) {
    std::cerr << "chwgen: " << o.cell << ": z3: " << e.msg() << "\n";
  } catch (const std::exception& e) {
    std::cerr << "chwgen: " << o.cell << ": " << e.what() << "\n";
  }
  return 1;
}
