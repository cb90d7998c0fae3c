// ============================================================================
// main.cpp: chwgen, CDL to GDS and LEF through z3
// ============================================================================
#include <climits>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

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
  bool        plain = false;
};

const char* usage =
    "usage: chwgen --cell NAME [--cdl cells/NAME.cdl] [--limits cells/limits.txt]\n"
    "              [--gds build/gds] [--lef build/lef] [--solve build/solve]\n"
    "              [--mode fresh|incremental] [--plain]\n"
    "  --plain  widths from one site, each on a fresh solver with the width asserted and no\n"
    "           symmetry breaking; prints the result line and writes no layout\n";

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
    else throw std::invalid_argument("unknown option " + a);
  }
  if (o.cell.empty()) throw std::invalid_argument("--cell is required");
  if (o.mode != "fresh" && o.mode != "incremental") throw std::invalid_argument("unknown mode " + o.mode);
  if (o.cdl.empty()) o.cdl = "cells/" + o.cell + ".cdl";
  return o;
}

// cells/limits.txt: cell, rlimit, greatest width in sites
void read_limits(const options& o, budget& b, int& greatest) {
  std::ifstream in(o.limits);
  if (!in) throw stage_error(o.cell + ": limits: cannot open " + o.limits);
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
      throw stage_error(o.cell + ": limits: garbled line " + std::to_string(number) + " of " + o.limits);
    if (cell == o.cell) {
      b.limit  = rlimit;
      greatest = sites;
      return;
    }
  }
  throw stage_error(o.cell + ": limits: no line for the cell in " + o.limits);
}

std::string joined(const std::vector<std::string>& words) {
  std::string s;
  for (const auto& w : words) s += (s.empty() ? "" : " ") + w;
  return s;
}

// the core again on every column the cell could hold, so that the rules that exclude them show;
// it may spend a quarter of the cell's limit, or what the width search spent if that is more, and a spent
// limit leaves the core of the width search
bool telling_core(const netlist& n, const options& o, budget& b, int greatest, const std::string& out_dir,
                  std::vector<std::string>& core, double& seconds, int& checks) {
  budget share;
  share.limit = std::min(b.limit - b.used, std::max(b.used, b.limit / 4));
  if (share.limit == 0) return false;
  cell_problem wide(n, {greatest, greatest, true, true});
  fs::create_directories(out_dir + "/core");
  std::ofstream(out_dir + "/core/problem.smt2") << "(set-logic QF_FD)\n" << wide.text();
  checker diagnosis(o.cell, share, out_dir + "/core", wide.rules(), wide.constants());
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

int run(const options& o) {
  netlist n = read_cdl(o.cdl, o.cell);
  budget b;
  int greatest = 0;
  read_limits(o, b, greatest);
  int lower = width_lower_bound(n);
  int least = o.plain ? 1 : std::min(lower, greatest);
  std::string mode = o.plain ? "plain" : o.mode;

  std::string out_dir = o.solve_dir + "/" + o.cell;
  fs::remove_all(out_dir);
  fs::create_directories(out_dir);

  cell_problem problem(n, {least, greatest, !o.plain});
  std::ofstream(out_dir + "/problem.smt2") << "(set-logic QF_FD)\n" << problem.text();
  checker z3(o.cell, b, out_dir, problem.rules(), problem.constants());
  double extra_seconds = 0;
  int extra_checks = 0;

  auto result = [&](const std::string& status, const std::string& stage, int sites, int pitch) {
    char line[320];
    std::snprintf(line, sizeof line,
                  "%s status %s sites %d lower_bound %d pitch_nm %d rlimit %llu of %llu seconds %.2f checks %d mode %s%s%s",
                  o.cell.c_str(), status.c_str(), sites, lower, pitch, b.used, b.limit, z3.seconds() + extra_seconds,
                  z3.checks() + extra_checks,
                  mode.c_str(), stage.empty() ? "" : " stage ", stage.c_str());
    std::ofstream(out_dir + "/result.txt") << line << "\n";
    return std::string(line);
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
    if (!o.plain && telling_core(n, o, b, greatest, out_dir, core, extra_seconds, extra_checks))
      which = "unsat core on every column";
    result("unsat", "width", greatest, 0);
    throw stage_error(o.cell + ": width: unsat at the greatest width of " + std::to_string(greatest) +
                      " sites; " + which + ": " + joined(core));
  }
  auto values = z3.model();
  int pitch = problem.read(values).p.pitch;
  if (o.plain) {
    std::cout << result("sat", "", sites, pitch) << "\n";
    return 0;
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

    // ---- tie-breaks at the solved width and pitch: fewer Metal2 joiners, then fewer signal nets on
    // diffusion ends; each least count is held for the next ----
    z3.forbid(problem.pitches_from(pitch + 1));
    for (const auto& [stage, lits] : {std::pair<std::string, std::vector<std::string>>{"metal2", problem.metal2_joiners()},
                                      {"ends", problem.exposed_ends()}}) {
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
    for (const char* s : {"pitch", "metal2", "ends"})
      if (what.find(std::string(": ") + s + ":") != std::string::npos) stage = s;
    result("unknown", stage, sites, pitch);
    throw;
  }

  {
    std::ofstream model(out_dir + "/model.txt");
    model << "sat\n";
    for (const auto& [name, value] : values) model << name << " " << value << "\n";
  }
  solved_cell cell = problem.read(values);
  cell_layout layout = draw(n, cell.p, cell.v, cell.r);
  fs::create_directories(o.gds_dir);
  fs::create_directories(o.lef_dir);
  write_gds(layout, o.gds_dir + "/" + o.cell + ".gds");
  write_lef(layout, o.lef_dir + "/" + o.cell + ".lef");
  std::cout << result("sat", "", sites, cell.p.pitch) << "\n";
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
