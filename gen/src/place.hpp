// ============================================================================
// place.hpp: placement problem in SMT-LIB2
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "model.hpp"
#include "smt.hpp"

namespace chw {

class placement_problem {
 public:
  explicit placement_problem(const netlist& n);

  // problem at a width in sites; pitch_below > 0 asks for a half pitch below it (grid units)
  std::string text(int sites, int pitch_below, const std::vector<placement>& blocked) const;
  placement   read(int sites, const std::map<std::string, long long>& values) const;

  const std::vector<std::string>& ints() const { return ints_; }
  const std::vector<std::string>& bools() const { return bools_; }

 private:
  const netlist&           n_;
  std::vector<std::string> ints_, bools_;
  int                      least_columns_ = 0;
  int                      most_columns_  = 0;
};

}  // namespace chw
