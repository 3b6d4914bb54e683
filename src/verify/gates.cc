#include "verify/gates.hh"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace mural::verify {

double arc_allowance(double reference) { return std::max(kArcRel * std::fabs(reference), kArcAbs); }
double arc_score(double reference, double model) { return std::fabs(model - reference) / arc_allowance(reference); }
bool within_arc(double reference, double model) { return std::fabs(model - reference) <= arc_allowance(reference); }
bool within_path(double reference, double model) {
  return std::fabs(model - reference) <= kPathRel * std::fabs(reference);
}
bool within_pin_cap(double reference, double model) {
  return std::fabs(model - reference) <= kPinCapRel * std::fabs(reference);
}

double median_abs(std::vector<double> v) {
  if (v.empty()) throw std::invalid_argument("median of no values");
  for (double& x : v) x = std::fabs(x);
  std::sort(v.begin(), v.end());
  const size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

bool shipped_median_ok(const std::vector<double>& rel_errors, bool extracted) {
  return median_abs(rel_errors) <= (extracted ? kShippedMedianExtracted : kShippedMedianPlain);
}

double constraint_error(double shipped, double ours, double ckq) {
  if (!(ckq > 0)) throw std::invalid_argument("constraint_error: the CLK->Q delay must be positive");
  return std::fabs(ours - shipped) / ckq;
}
bool constraint_median_ok(const std::vector<double>& normalised_errors) {
  return median_abs(normalised_errors) <= kConstraintMedian;
}

bool fault_caught(int values_outside) { return values_outside > 0; }
bool control_clean(int values_outside) { return values_outside == 0; }

bool within_playback(double err) { return std::fabs(err) <= kPlaybackRel; }
bool within_op(double err) { return std::fabs(err) <= kOpRel; }
bool shift_recovered(double err) { return std::fabs(err) <= kShiftRel; }

}  // namespace mural::verify
