// ============================================================================
// route.hpp: Metal1 routing problem for one placement
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "model.hpp"
#include "smt.hpp"

namespace chw {

class routing_problem {
 public:
  routing_problem(const netlist& nl, const placement& p, const columns_view& v);

  // topology: trunk, attachment and gate-contact values to hold (empty for the first check)
  std::string text(const std::map<std::string, long long>& topology = {});
  std::map<std::string, long long> topology_of(const std::map<std::string, long long>& values) const;
  routing     read(const std::map<std::string, long long>& values) const;

  const std::vector<std::string>& ints() const { return ints_; }
  const std::vector<std::string>& bools() const { return bools_; }

 private:
  struct terminal {
    enum kind_t { diff, gate, low_rail, high_rail } kind = diff;
    std::string            net;
    int                    column = 0;
    int                    row    = 0;
    std::vector<long long> sites;              // contact centres, grid units
    int                    first = 0, last = 0;   // gate columns of a gate net
    std::vector<int>       allowed;            // contact columns of a gate net
  };
  struct vertical {
    std::string net, column, y0, y1, active;
    int         fixed;   // constant column, or -1
  };

  std::string dx(const std::string& column) const;
  long long   half_of(const std::string& net) const;

  const netlist&           nl_;
  const placement&         p_;
  const columns_view&      v_;
  std::vector<terminal>    terminals_;
  std::vector<std::string> nets_;
  std::vector<long long>   tracks_, gate_tracks_;
  std::vector<std::string> ints_, bools_;
  bool                     bar_overlap_ = false;
  long long pitch_ = 0, x0_ = 0, strap_half_ = 0, pad_half_ = 0, space_ = 0, wire_half_ = 0, pin_half_ = 0;
  long long signal_low_ = 0, signal_high_ = 0;
};

}  // namespace chw
