#include "measure/constraint_search.hh"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace mural::measure {
namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();
// A warm search's probe placed by a secant estimate of the root lands this many tolerances
// beyond it (on the side it is meant to fall on).
constexpr double kSecantMargin = 0.5;
// ... and never more than kJumpCap doubling steps beyond the bracket's end: where g is flat or
// not monotone (a latch's or a pulse's capture boundary is a step: the delay barely moves until
// the output no longer switches) the secant's root is far off.
constexpr double kJumpCap = 4;
constexpr double kInformative = 0.5;

std::string str(double v) {
  std::ostringstream o;
  o.precision(6);
  o << v;
  return o.str();
}

}  // namespace

double secant_step(const Sample& lo, const Sample& hi, const std::vector<Sample>& pass, bool stalled, double tol,
                   double margin) {
  double x = NAN;
  if (!stalled) {
    if (std::isfinite(lo.g) && lo.g - hi.g > 0) {
      x = lo.x + lo.g * (hi.x - lo.x) / (lo.g - hi.g);
    } else if (pass.size() >= 2) {
      const Sample &a = pass[0], &b = pass[1];
      const double slope = (b.g - a.g) / (b.x - a.x);
      // g falls as the offset grows: extrapolate down to 0. Near a capture boundary g is
      // convex (the delay diverges), so the secant lands past the root: never past the middle.
      if (slope < 0) x = std::max(a.x - a.g / slope, 0.5 * (lo.x + hi.x));
    }
  }
  // Keep margin x tol from both ends: an estimate next to an end then either closes the
  // bracket (the probe lands on the end's other side) or moves that end by almost tol,
  // instead of creeping toward the root from one side.
  const double m = margin * tol;
  if (!std::isfinite(x) || hi.x - lo.x < 2 * m) return 0.5 * (lo.x + hi.x);
  return std::clamp(x, lo.x + m, hi.x - m);
}

SearchResult search_constraint(const SearchSpec& sp, const std::function<Probe(double)>& probe) {
  const bool floored = !std::isnan(sp.floor), warm = !std::isnan(sp.guess), shared = !std::isnan(sp.reference);
  const double start = floored ? sp.floor : sp.start, lowest = floored ? sp.floor : sp.lowest;
  if (!(sp.tol > 0) || !(sp.step > 0) || !(lowest <= start) || !(start < sp.relaxed) || sp.max_bracket < 2 ||
      sp.max_refine < 1 || !(sp.pushout > 0) || (warm && (!std::isfinite(sp.guess) || !(sp.warm > 0))) ||
      (shared && !std::isfinite(sp.reference)))
    throw std::invalid_argument("search_constraint: inconsistent search spec");
  SearchResult r;
  r.relaxed = sp.relaxed;
  r.warm = warm;
  r.shared = shared;
  auto sim = [&](double x, bool bracket) {
    int& n = bracket ? r.bracket_sims : r.refine_sims;
    const int cap = bracket ? sp.max_bracket : sp.max_refine;
    if (n >= cap)
      throw SearchError(std::string(bracket ? "no bracket" : "bracket not narrowed to tol") + " within " +
                        std::to_string(cap) + " simulations (last offset " +
                        str(r.probed.empty() ? x : r.probed.back()) + ")");
    ++n;
    r.probed.push_back(x);
    const Probe p = probe(x);
    if (p.captured && !std::isfinite(p.delay))
      throw SearchError("probe at offset " + str(x) + " captured with a non-finite delay");
    return p.captured ? p.delay - r.target : kInf;
  };

  // The reference: the relaxed offset must capture (simulated here, or shared from its row).
  const bool absolute = std::isfinite(sp.target);
  Probe p0{true, sp.reference};
  if (!shared) {
    ++r.bracket_sims;
    r.probed.push_back(sp.relaxed);
    p0 = probe(sp.relaxed);
  }
  const std::string ref_name = shared ? "shared reference " + str(sp.reference) : "relaxed offset " + str(sp.relaxed);
  if (!p0.captured || !(absolute ? p0.delay >= 0 : p0.delay > 0))
    throw SearchError(ref_name + " does not capture: no reference delay, no bracket");
  r.relaxed_delay = p0.delay;
  r.target = absolute ? sp.target : (1 + sp.pushout) * p0.delay;
  if (absolute && p0.delay > r.target)
    throw SearchError(ref_name + " fails the target (" + str(p0.delay) + " > " + str(r.target) + "): no bracket");

  Sample hi{sp.relaxed, p0.delay - r.target}, lo;
  bool relaxed_run = !shared;    // the relaxed offset of this point simulated
  std::vector<Sample> pass{hi};  // passing probes, all with a delay
  auto clamp_floor = [&](double x) {
    r.value = x;
    r.fail = NAN;
    r.clamped = true;
    return r;
  };
  // The secant through two probes (both with a finite g, g falling as the offset grows): its
  // root, NaN when there is none.
  auto secant_root = [](const Sample& a, const Sample& b) -> double {
    if (!std::isfinite(a.g) || !std::isfinite(b.g) || a.x == b.x) return NAN;
    const double slope = (b.g - a.g) / (b.x - a.x);
    return slope < 0 ? a.x - a.g / slope : NAN;
  };
  // Warm searches only: where the secant through the last two probes of the bracketing (the
  // relaxed one excluded) puts the root, NaN when they do not give one.
  Sample prev{NAN, kInf}, cur{NAN, kInf};
  auto note = [&](double x, double g) {
    prev = cur;
    cur = {x, g};
  };
  // The secant (and the neighbour's slope) are trusted only once a probe has used up at least
  // kInformative of the margin between the relaxed delay and the target (|g| below the rest):
  // before that g is flat (a latch's or a pulse's capture boundary is a step: the delay
  // barely moves until the output no longer switches) and the secant's root is far off.
  const double margin = std::fabs(r.target - p0.delay);
  auto informative = [&](double g) { return std::isfinite(g) && std::fabs(g) < (1 - kInformative) * margin; };
  auto estimate = [&]() {
    if (!warm || !std::isfinite(prev.x) || !(informative(prev.g) || informative(cur.g))) return (double)NAN;
    return secant_root(prev, cur);
  };
  // Step down from hi (passing) by s, 2s, ... until a probe fails; a warm search goes further
  // when the secant puts the root further. Returns false when the floor passed (the value is
  // the floor).
  auto down = [&](double s) {
    for (;;) {
      double x = hi.x - s;
      s *= 2;
      const double rs = estimate();
      if (std::isfinite(rs) && rs - kSecantMargin * sp.tol < x)
        x = std::max(rs - kSecantMargin * sp.tol, hi.x - kJumpCap * s / 2);
      if (x < lowest) {
        if (!floored || hi.x <= lowest)
          throw SearchError("no failing offset down to " + str(lowest) + " (lowest passing " + str(hi.x) + ")");
        x = lowest;  // the floor: a pass there ends the search
      }
      const double g = sim(x, true);
      note(x, g);
      if (g > 0) {
        lo = {x, g};
        return true;
      }
      hi = {x, g};
      pass.push_back(hi);
      if (floored && x <= lowest) return false;
    }
  };
  // Step up from lo (failing) by s, 2s, ... until a probe passes (further when the secant says
  // so); the relaxed offset closes the bracket at worst (simulated here when the reference was
  // shared).
  auto up = [&](double s) {
    for (;;) {
      double x = lo.x + s;
      s *= 2;
      const double rs = estimate();
      if (std::isfinite(rs) && rs + kSecantMargin * sp.tol > x)
        x = std::min(rs + kSecantMargin * sp.tol, lo.x + kJumpCap * s / 2);
      if (x >= sp.relaxed) {
        if (!relaxed_run) {
          relaxed_run = true;
          const double g = sim(sp.relaxed, true);
          if (g > 0)
            throw SearchError("relaxed offset " + str(sp.relaxed) + " fails (g " + str(g) +
                              ") while its row's shared reference passed: no bracket");
          hi = {sp.relaxed, g};
          pass.push_back(hi);
        }
        return;
      }
      const double g = sim(x, true);
      note(x, g);
      if (g <= 0) {
        hi = {x, g};
        pass.push_back(hi);
        return;
      }
      lo = {x, g};
    }
  };

  if (!warm) {
    const double g0 = sim(start, true);
    if (g0 <= 0 && floored) return clamp_floor(start);  // nothing below the floor to find
    if (g0 <= 0) {
      hi = {start, g0};
      pass.push_back(hi);
      down(sp.step);
    } else {
      lo = {start, g0};
      up(sp.step);
    }
  } else {
    // The warm bracket [c - w, c + w] around the guess, inside (lowest, relaxed): its centre
    // first, then the end its result points to.
    const double w = sp.warm;
    const double c = std::max(std::min(sp.guess, sp.relaxed - 2 * w), lowest + w);
    if (floored && c - w <= lowest) {  // the floor first: a pass there is the value
      const double gl = sim(lowest, true);
      if (gl <= 0) return clamp_floor(lowest);
      lo = {lowest, gl};
      note(lowest, gl);
    }
    const double gc = sim(c, true);
    note(c, gc);
    // Where the centre's g and the neighbour's slope put the root (NaN: no estimate).
    const double rn = informative(gc) && sp.slope < 0 ? c - gc / sp.slope : NAN;
    if (gc <= 0) {
      hi = {c, gc};
      pass.push_back(hi);
      if (floored && c - w <= lowest) {
        r.held = true;  // [floor, c]
      } else {
        double x = c - w;
        if (std::isfinite(rn) && rn < x) x = std::max({rn - kSecantMargin * sp.tol, x - kJumpCap * 2 * w, lowest});
        const double gl = sim(x, true);
        note(x, gl);
        if (gl > 0) {
          lo = {x, gl};
          r.held = x >= c - w;
        } else {
          hi = {x, gl};
          pass.push_back(hi);
          if (floored && x <= lowest) return clamp_floor(lowest);  // the floor itself passed
          if (!down(2 * w)) return clamp_floor(lowest);
        }
      }
    } else {
      lo = {c, gc};
      double x = c + w;
      if (std::isfinite(rn) && rn > x) x = std::min({rn + kSecantMargin * sp.tol, x + kJumpCap * 2 * w, sp.relaxed - w});
      const double gu = sim(x, true);
      note(x, gu);
      if (gu <= 0) {
        hi = {x, gu};
        pass.push_back(hi);
        r.held = x <= c + w;
      } else {
        lo = {x, gu};
        up(2 * w);
      }
    }
  }
  if (floored && hi.x <= lowest) return clamp_floor(lowest);

  // Narrow [lo (fails), hi (passes)] to tol.
  double wlo = lo.g, whi = hi.g;  // Illinois weights of the ends' values
  int kept = 0;                   // +1: hi kept by the last probe, -1: lo kept
  std::vector<double> widths{hi.x - lo.x};
  while (hi.x - lo.x > sp.tol) {
    const bool stalled = widths.size() >= 3 && widths.back() > 0.5 * widths[widths.size() - 3];
    std::sort(pass.begin(), pass.end(), [](const Sample& a, const Sample& b) { return a.x < b.x; });
    const double x = secant_step({lo.x, wlo}, {hi.x, whi}, pass, stalled, sp.tol);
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
  r.slope = std::isfinite(lo.g) && lo.x < hi.x ? (hi.g - lo.g) / (hi.x - lo.x) : NAN;
  return r;
}

}  // namespace mural::measure
