#include "verify/constraint_gate.hh"

#include <cstdio>
#include <map>
#include <set>
#include <utility>

namespace mural::verify {

ConstraintSummary summarise_constraint(const std::vector<check::ConstraintRow>& rows, bool mpw) {
  return summarise_constraint(rows, mpw ? std::set<std::string>{"0", "1"} : std::set<std::string>{"-"});
}

ConstraintSummary summarise_constraint(const std::vector<check::ConstraintRow>& rows, const std::set<std::string>& want) {
  struct Side {
    std::set<std::string> levels;
    bool all_pass = true, any_fail = false;
    std::string why;
  };
  std::map<std::pair<double, double>, Side[2]> by_point;  // [0] +1 ps, [1] -1 ps
  for (auto& r : rows) {
    Side& s = by_point[{r.constrained, r.related}][r.side > 0 ? 0 : 1];
    s.levels.insert(r.d);
    s.all_pass = s.all_pass && r.pass;
    s.any_fail = s.any_fail || !r.pass;
    if (s.why.empty() && !r.why.empty()) s.why = (r.d == "-" ? "" : r.d + ": ") + r.why;
  }
  ConstraintSummary sum;
  for (auto& [p, sides] : by_point) {
    if (sides[0].levels != want || sides[1].levels != want) {
      ++sum.incomplete;
      continue;
    }
    ++sum.points;
    const bool plus = sides[0].all_pass, minus = sides[1].any_fail;
    sum.plus_ok += plus;
    sum.minus_ok += minus;
    sum.met += plus && minus;
    if ((!plus || !minus) && sum.first_bad.empty()) {
      char b[160];
      std::snprintf(b, sizeof b, "%.4g/%.4g ps: ", p.first * 1e12, p.second * 1e12);
      sum.first_bad = b + std::string(!plus ? "+1 ps fails (" + sides[0].why + ")" : "-1 ps passes");
    }
  }
  return sum;
}

bool constraint_met(const ConstraintSummary& s, int required) {
  return s.points >= required && s.incomplete == 0 && s.met == s.points;
}

}  // namespace mural::verify
