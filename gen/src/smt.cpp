// ============================================================================
// smt.cpp: SMT-LIB2 helpers and z3 checks under one resource limit
// ============================================================================
#include "smt.hpp"

#include <algorithm>
#include <chrono>

namespace chw {

// ---- text ----
static std::string fold(const std::string& op, const std::vector<std::string>& terms, const std::string& empty) {
  if (terms.empty()) return empty;
  if (terms.size() == 1) return terms[0];
  std::string out = "(" + op;
  for (const auto& t : terms) out += " " + t;
  return out + ")";
}
std::string any(const std::vector<std::string>& terms) { return fold("or", terms, "false"); }
std::string all(const std::vector<std::string>& terms) { return fold("and", terms, "true"); }

// ---- checks ----
checker::checker(std::string cell, budget& b, const std::string& out_dir, std::vector<std::string> rules,
                 std::vector<std::string> constants)
    : cell_(std::move(cell)), budget_(b), rules_(std::move(rules)), constants_(std::move(constants)),
      log_(out_dir + "/checks.smt2") {
  log_ << "; checks on problem.smt2, in order; each solver starts from (reset) and problem.smt2\n";
}

z3::expr checker::lit(const std::string& name) {
  if (name.compare(0, 5, "(not ") == 0) return !ctx_.bool_const(name.substr(5, name.size() - 6).c_str());
  return ctx_.bool_const(name.c_str());
}

void checker::load(const std::string& text) {
  solver_ = std::make_unique<z3::solver>(ctx_, "QF_FD");
  solver_->from_string(text.c_str());
  log_ << "(reset)\n";
}

void checker::push() {
  solver_->push();
  log_ << "(push)\n";
}

void checker::pop() {
  solver_->pop();
  log_ << "(pop)\n";
}

void checker::require(const std::string& l) {
  solver_->add(lit(l));
  log_ << "(assert " << l << ")\n";
}

void checker::require_under(const std::string& rule, const std::string& l) {
  solver_->add(z3::implies(ctx_.bool_const(rule.c_str()), lit(l)));
  log_ << "(declare-const " << rule << " Bool)\n(assert (=> " << rule << " " << l << "))\n";
}

void checker::forbid(const std::vector<std::string>& lits) {
  for (const auto& l : lits) {
    solver_->add(!lit(l));
    log_ << "(assert (not " << l << "))\n";
  }
}

void checker::hold(const std::vector<std::string>& names, const std::map<std::string, bool>& values) {
  for (const auto& n : names) {
    bool v = values.at(n);
    solver_->add(v ? lit(n) : !lit(n));
    log_ << "(assert " << (v ? n : "(not " + n + ")") << ")\n";
  }
}

void checker::count(const std::vector<std::string>& lits, unsigned bound, bool least) {
  z3::expr_vector v(ctx_);
  for (const auto& l : lits) v.push_back(lit(l));
  solver_->add(least ? z3::atleast(v, bound) : z3::atmost(v, bound));
  log_ << "(assert ((_ " << (least ? "at-least " : "at-most ") << bound << ")";
  for (const auto& l : lits) log_ << " " << l;
  log_ << "))\n";
}

unsigned long long checker::rlimit_count() {
  auto stats = solver_->statistics();
  for (unsigned i = 0; i < stats.size(); ++i)
    if (stats.key(i) == "rlimit count")
      return stats.is_uint(i) ? stats.uint_value(i) : static_cast<unsigned long long>(stats.double_value(i));
  return 0;
}

verdict checker::check(const std::string& stage, const std::vector<std::string>& extra) {
  if (budget_.used >= budget_.limit)
    throw stage_error(cell_ + ": " + stage + ": unknown (resource limit " + std::to_string(budget_.limit) + " spent)");
  z3::params params(ctx_);
  params.set("random_seed", 7u);
  params.set("rlimit", static_cast<unsigned>(budget_.limit - budget_.used));
  solver_->set(params);

  z3::expr_vector assumptions(ctx_);
  log_ << "(check-sat-assuming (";
  for (const std::vector<std::string>* list : {static_cast<const std::vector<std::string>*>(&rules_), &extra})
    for (const auto& a : *list) {
      assumptions.push_back(lit(a));
      log_ << " " << a;
    }
  log_ << "))";

  // rlimit count is cumulative over the context
  auto before = rlimit_count();
  auto start  = std::chrono::steady_clock::now();
  z3::check_result result = solver_->check(assumptions);
  seconds_ += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  auto after = rlimit_count();
  unsigned long long spent = after > before ? after - before : 0;
  budget_.used += spent;
  ++checks_;
  auto it = std::find_if(stage_counts_.begin(), stage_counts_.end(), [&](const auto& e) { return e.first == stage; });
  if (it == stage_counts_.end()) stage_counts_.push_back({stage, spent});
  else it->second += spent;
  log_ << " ; " << stage << " " << (result == z3::sat ? "sat" : result == z3::unsat ? "unsat" : "unknown")
       << ", rlimit " << spent << "\n";

  if (result == z3::unknown)
    throw stage_error(cell_ + ": " + stage + ": unknown (" + solver_->reason_unknown() + ", rlimit used " +
                      std::to_string(budget_.used) + " of " + std::to_string(budget_.limit) + ")");
  return result == z3::sat ? verdict::sat : verdict::unsat;
}

std::map<std::string, bool> checker::model() const {
  z3::model m = solver_->get_model();
  std::map<std::string, bool> values;
  for (const auto& n : constants_) values[n] = m.eval(const_cast<z3::context&>(ctx_).bool_const(n.c_str()), true).is_true();
  return values;
}

std::vector<std::string> checker::core() const {
  std::vector<std::string> names;
  auto core = solver_->unsat_core();
  for (unsigned i = 0; i < core.size(); ++i) names.push_back(core[i].to_string());
  return names;
}

}  // namespace chw
