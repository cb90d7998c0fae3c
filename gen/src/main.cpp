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
#include "place.hpp"
#include "route.hpp"
#include "shapes.hpp"
#include "smt.hpp"

namespace fs = std::filesystem;
using namespace chw;

namespace {

struct options {
  std::string cell, cdl, limits = "cells/limits.txt";
  std::string gds_dir = "build/gds", lef_dir = "build/lef", solve_dir = "build/solve";
};

const char* usage =
    "usage: chwgen --cell NAME [--cdl cells/NAME.cdl] [--limits cells/limits.txt]\n"
    "              [--gds build/gds] [--lef build/lef] [--solve build/solve]\n";

options parse(int argc, char** argv) {
  options o;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (i + 1 >= argc) throw std::invalid_argument("option " + a + " needs a value");
    std::string value = argv[++i];
    if (a == "--cell") o.cell = value;
    else if (a == "--cdl") o.cdl = value;
    else if (a == "--limits") o.limits = value;
    else if (a == "--gds") o.gds_dir = value;
    else if (a == "--lef") o.lef_dir = value;
    else if (a == "--solve") o.solve_dir = value;
    else throw std::invalid_argument("unknown option " + a);
  }
  if (o.cell.empty()) throw std::invalid_argument("--cell is required");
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

int run(const options& o) {
  netlist n = read_cdl(o.cdl, o.cell);
  budget b;
  int greatest = 0;
  read_limits(o, b, greatest);

  std::string out_dir = o.solve_dir + "/" + o.cell;
  fs::remove_all(out_dir);
  fs::create_directories(out_dir);
  fs::create_directories(o.gds_dir);
  fs::create_directories(o.lef_dir);
  checker z3(o.cell, b, out_dir);
  placement_problem places(n);

  // widths from one site up; a placement that does not route is blocked
  for (int sites = 1; sites <= greatest; ++sites) {
    std::vector<placement> blocked;
    for (int attempt = 0;; ++attempt) {
      std::string tag = "place_" + std::to_string(sites) + "_" + std::to_string(attempt);
      std::map<std::string, long long> values;
      if (z3.check("place", tag, places.text(sites, 0, blocked), places.ints(), places.bools(), values) ==
          verdict::unsat)
        break;

      // pitch tie-break
      for (int step = 0;; ++step) {
        std::map<std::string, long long> lower;
        std::string tie = tag + "_pitch_" + std::to_string(step);
        if (z3.check("place", tie, places.text(sites, static_cast<int>(values.at("ph")), blocked), places.ints(),
                     places.bools(), lower) == verdict::unsat)
          break;
        values = lower;
      }
      placement p = places.read(sites, values);
      columns_view view = view_of(n, p);

      routing_problem wires(n, p, view);
      std::string route_tag = "route_" + std::to_string(sites) + "_" + std::to_string(attempt);
      std::map<std::string, long long> routed;
      if (z3.check("route", route_tag, wires.text(), wires.ints(), wires.bools(), routed) == verdict::unsat) {
        blocked.push_back(p);
        continue;
      }

      // more diffusion contacts on the solved topology, for lower source and drain resistance
      z3.raise("route", route_tag + "_contacts", wires.text(wires.topology_of(routed)), "contacts", wires.ints(),
               wires.bools(), routed);

      cell_layout layout = draw(n, p, view, wires.read(routed));
      write_gds(layout, o.gds_dir + "/" + o.cell + ".gds");
      write_lef(layout, o.lef_dir + "/" + o.cell + ".lef");

      char line[256];
      std::snprintf(line, sizeof line, "%s status sat sites %d pitch_nm %d rlimit %llu of %llu seconds %.2f",
                    o.cell.c_str(), sites, p.pitch, b.used, b.limit, z3.seconds());
      std::ofstream(out_dir + "/result.txt") << line << "\n";
      std::cout << line << "\n";
      return 0;
    }
  }
  std::ofstream(out_dir + "/result.txt") << o.cell << " status unsat sites " << greatest << "\n";
  throw stage_error(o.cell + ": place: unsat at the greatest width of " + std::to_string(greatest) + " sites");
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
