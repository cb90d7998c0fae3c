// ============================================================================
// smt.hpp: SMT-LIB2 text and z3 checks under a resource limit
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include <z3++.h>

#include "model.hpp"

namespace chw {

// SMT-LIB2 problem text
class smt_text {
 public:
  void int_var(const std::string& name);
  void bool_var(const std::string& name);
  void require(const std::string& expr);
  void rule(const std::string& name, const std::string& expr);   // named assertion
  std::string str() const;

 private:
  std::vector<std::string> lines_;
};

std::string sum(const std::vector<std::string>& terms);
std::string any(const std::vector<std::string>& terms);
std::string all(const std::vector<std::string>& terms);
std::string num(long long v);

enum class verdict { sat, unsat };

// one z3 context shared by every check of one cell
class checker {
 public:
  checker(std::string cell, budget& b, std::string out_dir);

  // solve, save text and model as STAGE_TAG.smt2 and .model, read back the named values
  verdict check(const std::string& stage, const std::string& tag, const std::string& text,
                const std::vector<std::string>& ints, const std::vector<std::string>& bools,
                std::map<std::string, long long>& values);

  // raise an integer figure of a sat problem one step at a time on one solver
  void raise(const std::string& stage, const std::string& tag, const std::string& text, const std::string& figure,
             const std::vector<std::string>& ints, const std::vector<std::string>& bools,
             std::map<std::string, long long>& values);

  double seconds() const { return seconds_; }

 private:
  std::string  cell_;
  budget&      budget_;
  std::string  out_dir_;
  z3::context  ctx_;
  double       seconds_ = 0;

  unsigned long long rlimit_count(z3::solver& s);
  z3::check_result   timed_check(z3::solver& s, const std::string& stage);
  void               read_model(z3::solver& s, const std::string& stage, const std::string& path,
                                const std::vector<std::string>& ints, const std::vector<std::string>& bools,
                                std::map<std::string, long long>& values);
};

}  // namespace chw
