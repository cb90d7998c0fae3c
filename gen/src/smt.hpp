// ============================================================================
// smt.hpp: SMT-LIB2 helpers and z3 checks under one resource limit
// ============================================================================
#pragma once

#include <fstream>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include <z3++.h>

#include "model.hpp"

namespace chw {

std::string any(const std::vector<std::string>& terms);
std::string all(const std::vector<std::string>& terms);

enum class verdict { sat, unsat };

// the checks of one cell on one z3 context; every check counts against the cell's rlimit
class checker {
 public:
  checker(std::string cell, budget& b, const std::string& out_dir, std::vector<std::string> rules,
          std::vector<std::string> constants);

  void load(const std::string& text);   // a fresh solver holding the problem
  void push();
  void pop();
  void require(const std::string& lit);                             // an ordinary constraint
  void require_under(const std::string& rule, const std::string& lit);   // a constraint on a tracking literal
  void forbid(const std::vector<std::string>& lits);
  void hold(const std::vector<std::string>& names, const std::map<std::string, bool>& values);
  void count(const std::vector<std::string>& lits, unsigned bound, bool least);   // at least or at most bound true

  // assumes every rule literal and the extra literals
  verdict check(const std::string& stage, const std::vector<std::string>& extra);

  std::map<std::string, bool> model() const;
  std::vector<std::string>    core() const;
  double                      seconds() const { return seconds_; }
  int                         checks() const { return checks_; }
  // rlimit spent by each stage, in the order the stages first ran
  const std::vector<std::pair<std::string, unsigned long long>>& stage_counts() const { return stage_counts_; }

 private:
  std::string                  cell_;
  budget&                      budget_;
  std::vector<std::string>     rules_, constants_;
  z3::context                  ctx_;
  std::unique_ptr<z3::solver>  solver_;
  std::ofstream                log_;
  double                       seconds_ = 0;
  int                          checks_  = 0;
  std::vector<std::pair<std::string, unsigned long long>> stage_counts_;

  z3::expr           lit(const std::string& name);
  unsigned long long rlimit_count();
};

}  // namespace chw
