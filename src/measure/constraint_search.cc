#include "measure/constraint_search.hh"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace mural::measure {
namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kMargin = 0.95;

struct Sample {
  double x = 0, g = 0;  // g = delay - target, +inf when the flop did not capture
};

std::string str(double v) {
  std::ostringstream o;
  o.precision(6);
  o << v;
  return o.str();
}

}  // namespace

SearchResult search_constraint(const SearchSpec& sp, const std::function<Probe(double)>& probe) {
  const bool floored = !std::isnan(sp.floor);
  const double start = floored ? sp.floor : sp.start, lowest = floored ? sp.floor : sp.lowest;
  if (!(sp.tol > 0) || !(sp.step > 0) || !(lowest <= start) || !(start < sp.relaxed) || sp.max_bracket < 2 ||
      sp.max_refine < 1 || !(sp.pushout > 0))
    throw std::invalid_argument("search_constraint: inconsistent search spec");
  SearchResult r;
  auto sim = [&](double x, bool bracket) {
    int& n = bracket ? r.bracket_sims : r.refine_sims;
    const int cap = bracket ? sp.max_bracket : sp.max_refine;
    if (n >= cap)
      throw SearchError(std::string(bracket ? "no bracket" : "bracket not narrowed to tol") + " within " +
                        std::to_string(cap) + " simulations (last offset " + str(r.probed.back()) + ")");
    ++n;
    r.probed.push_back(x);
    const Probe p = probe(x);
    if (p.captured && !std::isfinite(p.delay))
      throw SearchError("probe at offset " + str(x) + " captured with a non-finite delay");
    return p.captured ? p.delay - r.target : kInf;
  };

  // The reference: the relaxed offset must capture.
  ++r.bracket_sims;
  r.probed.push_back(sp.relaxed);
  const Probe p0 = probe(sp.relaxed);
  const bool absolute = std::isfinite(sp.target);
  if (!p0.captured || !(absolute ? p0.delay >= 0 : p0.delay > 0))
    throw SearchError("relaxed offset " + str(sp.relaxed) + " does not capture: no reference delay, no bracket");
  r.relaxed_delay = p0.delay;
  r.target = absolute ? sp.target : (1 + sp.pushout) * p0.delay;
  if (absolute && p0.delay > r.target)
    throw SearchError("relaxed offset " + str(sp.relaxed) + " fails the target (" + str(p0.delay) + " > " +
                      str(r.target) + "): no bracket");

  Sample hi{sp.relaxed, p0.delay - r.target}, lo;
  std::vector<Sample> pass{hi};  // passing probes, all with a delay
  double s = sp.step;
  const double g0 = sim(start, true);
  if (g0 <= 0 && floored) {  // nothing below the floor to find
    r.value = start;
    r.fail = NAN;
    r.clamped = true;
    return r;
  }
  if (g0 <= 0) {
    hi = {start, g0};
    pass.push_back(hi);
    for (;;) {  // step down until it fails
      const double x = hi.x - s;
      s *= 2;
      if (x < lowest)
        throw SearchError("no failing offset down to " + str(lowest) + " (lowest passing " + str(hi.x) + ")");
      const double g = sim(x, true);
      if (g > 0) {
        lo = {x, g};
        break;
      }
      hi = {x, g};
      pass.push_back(hi);
    }
  } else {
    lo = {start, g0};
    for (;;) {  // step up until it passes; the relaxed offset closes the bracket at worst
      const double x = lo.x + s;
      s *= 2;
      if (x >= hi.x) break;
      const double g = sim(x, true);
      if (g <= 0) {
        hi = {x, g};
        pass.push_back(hi);
        break;
      }
      lo = {x, g};
    }
  }

  // Narrow [lo (fails), hi (passes)] to tol.
  double wlo = lo.g, whi = hi.g;  // Illinois weights of the ends' values
  int kept = 0;                   // +1: hi kept by the last probe, -1: lo kept
  std::vector<double> widths{hi.x - lo.x};
  while (hi.x - lo.x > sp.tol) {
    double x = NAN;
    const bool stalled = widths.size() >= 3 && widths.back() > 0.5 * widths[widths.size() - 3];
    if (!stalled) {
      if (std::isfinite(wlo) && wlo - whi > 0) {
        x = lo.x + wlo * (hi.x - lo.x) / (wlo - whi);
      } else if (pass.size() >= 2) {
        std::sort(pass.begin(), pass.end(), [](const Sample& a, const Sample& b) { return a.x < b.x; });
        const Sample &a = pass[0], &b = pass[1];
        const double slope = (b.g - a.g) / (b.x - a.x);
        // g falls as the offset grows: extrapolate down to 0. Near a capture boundary g is
        // convex (the delay diverges), so the secant lands past the root: never past the middle.
        if (slope < 0) x = std::max(a.x - a.g / slope, 0.5 * (lo.x + hi.x));
      }
    }
    // Keep kMargin x tol from both ends: an estimate next to an end then either closes the
    // bracket (the probe lands on the end's other side) or moves that end by almost tol,
    // instead of creeping toward the root from one side.
    const double m = kMargin * sp.tol;
    if (!std::isfinite(x) || hi.x - lo.x < 2 * m)
      x = 0.5 * (lo.x + hi.x);
    else
      x = std::clamp(x, lo.x + m, hi.x - m);
    const double g = sim(x, false);
    if (g <= 0) {
      hi = {x, g};
      whi = g;
      pass.push_back(hi);
      if (kept == -1) wlo *= 0.5;  // lo kept twice running: halve its weight (Illinois)
      kept = -1;
    } else {
      lo = {x, g};
      wlo = g;
      if (kept == +1) whi *= 0.5;
      kept = +1;
    }
    widths.push_back(hi.x - lo.x);
  }
  r.value = hi.x;
  r.fail = lo.x;
  return r;
}

}  // namespace mural::measure
