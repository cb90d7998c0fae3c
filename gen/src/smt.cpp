// ============================================================================
// smt.cpp: SMT-LIB2 text and z3 checks under a resource limit
// ============================================================================
#include "smt.hpp"

#include <chrono>
#include <fstream>

namespace chw {

// ---- text ----
void smt_text::int_var(const std::string& name) { lines_.push_back("(declare-const " + name + " Int)"); }
void smt_text::bool_var(const std::string& name) { lines_.push_back("(declare-const " + name + " Bool)"); }
void smt_text::require(const std::string& expr) { lines_.push_back("(assert " + expr + ")"); }
void smt_text::rule(const std::string& name, const std::string& expr) {
  lines_.push_back("(assert (! " + expr + " :named " + name + "))");
}
std::string smt_text::str() const {
  std::string out;
  for (const auto& l : lines_) out += l + "\n";
  return out;
}

std::string num(long long v) { return v < 0 ? "(- " + std::to_string(-v) + ")" : std::to_string(v); }

static std::string fold(const std::string& op, const std::vector<std::string>& terms, const std::string& empty) {
  if (terms.empty()) return empty;
  if (terms.size() == 1) return terms[0];
  std::string out = "(" + op;
  for (const auto& t : terms) out += " " + t;
  return out + ")";
}
std::string sum(const std::vector<std::string>& terms) { return fold("+", terms, "0"); }
std::string any(const std::vector<std::string>& terms) { return fold("or", terms, "false"); }
std::string all(const std::vector<std::string>& terms) { return fold("and", terms, "true"); }

// ---- checks ----
checker::checker(std::string cell, budget& b, std::string out_dir)
    : cell_(std::move(cell)), budget_(b), out_dir_(std::move(out_dir)) {}

unsigned long long checker::rlimit_count(z3::solver& s) {
  auto stats = s.statistics();
  for (unsigned i = 0; i < stats.size(); ++i)
    if (stats.key(i) == "rlimit count")
      return stats.is_uint(i) ? stats.uint_value(i) : static_cast<unsigned long long>(stats.double_value(i));
  return 0;
}

z3::check_result checker::timed_check(z3::solver& solver, const std::string& stage) {
  if (budget_.used >= budget_.limit)
    throw stage_error(cell_ + ": " + stage + ": unknown (resource limit " + std::to_string(budget_.limit) + " spent)");
  z3::params params(ctx_);
  params.set("random_seed", 7u);
  params.set("rlimit", static_cast<unsigned>(budget_.limit - budget_.used));
  solver.set(params);

  // rlimit count is cumulative over the context
  auto before = rlimit_count(solver);
  auto start = std::chrono::steady_clock::now();
  z3::check_result result = solver.check();
  seconds_ += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  auto after = rlimit_count(solver);
  budget_.used += after > before ? after - before : 0;

  if (result == z3::unknown)
    throw stage_error(cell_ + ": " + stage + ": unknown (" + solver.reason_unknown() + ", rlimit used " +
                      std::to_string(budget_.used) + " of " + std::to_string(budget_.limit) + ")");
  return result;
}

void checker::read_model(z3::solver& solver, const std::string& stage, const std::string& path,
                         const std::vector<std::string>& ints, const std::vector<std::string>& bools,
                         std::map<std::string, long long>& values) {
  z3::model model = solver.get_model();
  std::ofstream out(path);
  out << "sat\n";
  for (const auto& name : ints) {
    z3::expr v = model.eval(ctx_.int_const(name.c_str()), true);
    int64_t n = 0;
    if (!v.is_numeral_i64(n))
      throw stage_error(cell_ + ": " + stage + ": model value of " + name + " is not an integer");
    values[name] = n;
    out << name << " " << n << "\n";
  }
  for (const auto& name : bools) {
    z3::expr v = model.eval(ctx_.bool_const(name.c_str()), true);
    values[name] = v.is_true() ? 1 : 0;
    out << name << " " << values[name] << "\n";
  }
}

verdict checker::check(const std::string& stage, const std::string& tag, const std::string& text,
                       const std::vector<std::string>& ints, const std::vector<std::string>& bools,
                       std::map<std::string, long long>& values) {
  std::ofstream(out_dir_ + "/" + tag + ".smt2") << text;
  z3::solver solver(ctx_);
  solver.from_string(text.c_str());
  if (timed_check(solver, stage) == z3::unsat) {
    std::ofstream(out_dir_ + "/" + tag + ".model") << "unsat\n";
    return verdict::unsat;
  }
  read_model(solver, stage, out_dir_ + "/" + tag + ".model", ints, bools, values);
  return verdict::sat;
}

void checker::raise(const std::string& stage, const std::string& tag, const std::string& text,
                    const std::string& figure, const std::vector<std::string>& ints,
                    const std::vector<std::string>& bools, std::map<std::string, long long>& values) {
  std::ofstream smt(out_dir_ + "/" + tag + ".smt2");
  smt << text;
  z3::solver solver(ctx_);
  solver.from_string(text.c_str());
  z3::expr counter = ctx_.int_const(figure.c_str());
  for (long long least = values.at(figure) + 1;; least = values.at(figure) + 1) {
    smt << "(push)\n(assert (>= " << figure << " " << least << "))\n(check-sat)\n(pop)\n";
    solver.push();
    solver.add(counter >= ctx_.int_val(static_cast<int64_t>(least)));
    z3::check_result result = timed_check(solver, stage);
    if (result == z3::unsat) {
      solver.pop();
      break;
    }
    read_model(solver, stage, out_dir_ + "/" + tag + ".model", ints, bools, values);
    solver.pop();
  }
}

}  // namespace chw
