// The constraint search on analytic flops: no ngspice.
#include <gtest/gtest.h>

#include <cmath>

#include "measure/constraint_search.hh"

using namespace mural::measure;

namespace {
constexpr double ps = 1e-12;

SearchSpec spec() {
  SearchSpec s;
  s.relaxed = 300 * ps;
  s.pushout = 0.10;
  s.start = 0;
  s.step = 16 * ps;
  s.lowest = -300 * ps;
  s.tol = 0.1 * ps;
  s.max_bracket = 8;
  s.max_refine = 16;
  return s;
}

// A flop with a hard step: captures with a constant delay at or above `edge`, never below.
struct Step {
  double edge;
  int calls = 0;
  Probe operator()(double x) {
    ++calls;
    return x >= edge ? Probe{true, 40 * ps} : Probe{false, 0};
  }
};

// A metastable flop: delay d0 + tau ln(1 + c / (x - xm)) above xm, no capture at or below.
struct Meta {
  double d0 = 30 * ps, tau = 3 * ps, c = 2 * ps, xm;
  int calls = 0;
  double delay(double x) const { return d0 + tau * std::log1p(c / (x - xm)); }
  Probe operator()(double x) {
    ++calls;
    return x > xm ? Probe{true, delay(x)} : Probe{false, 0};
  }
  // Offset at which the delay is (1 + p) x the delay at `relaxed`.
  double root(double relaxed, double p) const {
    const double target = (1 + p) * delay(relaxed);
    return xm + c / std::expm1((target - d0) / tau);
  }
};
}  // namespace

TEST(ConstraintSearch, ConvergesOnAStepToTolAndCountsSimulations) {
  for (double edge : {-37.3 * ps, -3.21 * ps, 0.0, 0.04 * ps, 12.345 * ps, 61.7 * ps}) {
    Step f{edge};
    const auto r = search_constraint(spec(), std::ref(f));
    EXPECT_GE(r.value, edge) << edge;                    // a passing offset
    EXPECT_LE(r.value - edge, 0.1 * ps) << edge;         // within 0.1 ps of the step
    EXPECT_LT(r.fail, edge) << edge;                     // the fail end really fails
    EXPECT_LE(r.value - r.fail, 0.1 * ps + 1e-18) << edge;
    EXPECT_EQ(r.sims(), f.calls) << edge;                // every simulation counted
    EXPECT_EQ(static_cast<int>(r.probed.size()), f.calls);
    EXPECT_LE(r.refine_sims, 16);
    // On a step there is only bisection: ceil(log2(width / tol)) after bracketing.
    EXPECT_LE(r.refine_sims, 10) << edge;
  }
}

TEST(ConstraintSearch, PushoutRootInFewSimulations) {
  for (double xm : {-20 * ps, -2.5 * ps, 7 * ps, 33 * ps}) {
    Meta f;
    f.xm = xm;
    const auto r = search_constraint(spec(), std::ref(f));
    const double root = f.root(300 * ps, 0.10);
    EXPECT_NEAR(r.target, 1.1 * f.delay(300 * ps), 1e-18);
    EXPECT_GE(r.value, root - 1e-16) << xm;
    EXPECT_LE(r.value - root, 0.1 * ps) << xm;
    EXPECT_EQ(r.sims(), f.calls);
    EXPECT_LE(r.refine_sims, 8) << xm << ": " << r.refine_sims << " after bracketing";
  }
}

TEST(ConstraintSearch, NeverExceedsItsCap) {
  Step f{12.345 * ps};
  auto s = spec();
  s.max_refine = 3;  // a step needs about 8: the search must stop at 3 and say so
  try {
    search_constraint(s, std::ref(f));
    FAIL() << "converged to 0.1 ps in 3 bisections of a 16 ps bracket";
  } catch (const SearchError& e) {
    EXPECT_NE(std::string(e.what()).find("not narrowed"), std::string::npos) << e.what();
  }
  EXPECT_EQ(f.calls, 3 + 3);  // relaxed + start + one step up, then exactly the cap
}

TEST(ConstraintSearch, ThrowsWhenNoBracket) {
  {  // always passes: no failing offset down to `lowest`
    Step f{-1.0};
    try {
      search_constraint(spec(), std::ref(f));
      FAIL() << "a flop that always captures was bracketed";
    } catch (const SearchError& e) {
      EXPECT_NE(std::string(e.what()).find("no failing offset"), std::string::npos) << e.what();
    }
    EXPECT_LE(f.calls, spec().max_bracket);
  }
  {  // never captures, not even relaxed
    Step f{1.0};
    EXPECT_THROW(search_constraint(spec(), std::ref(f)), SearchError);
    EXPECT_EQ(f.calls, 1);
  }
  {  // the bracket cap is hit before `lowest`
    Step f{-250 * ps};
    auto s = spec();
    s.max_bracket = 3;
    EXPECT_THROW(search_constraint(s, std::ref(f)), SearchError);
    EXPECT_EQ(f.calls, 3);
  }
}

// With a floor (a minimum pulse width cannot be narrower than the pulse that still has its
// transition): the first probe after the relaxed one is at the floor; a pass there is the
// value, marked clamped, after two simulations; a fail there brackets upward as usual.
TEST(ConstraintSearch, FloorPassingGivesTheFloorClamped) {
  SearchSpec s = spec();
  s.floor = 40 * ps;
  // Just inside: the step is at the floor itself (the floor passes).
  Step at{40 * ps};
  const auto r = search_constraint(s, std::ref(at));
  EXPECT_TRUE(r.clamped);
  EXPECT_DOUBLE_EQ(r.value, 40 * ps);
  EXPECT_TRUE(std::isnan(r.fail));
  EXPECT_EQ(r.sims(), 2);
  EXPECT_EQ(at.calls, 2);
  ASSERT_EQ(r.probed.size(), 2u);
  EXPECT_DOUBLE_EQ(r.probed[1], 40 * ps);
  // A step well below the floor: still the floor, never a probe below it.
  Step below{-20 * ps};
  const auto b = search_constraint(s, std::ref(below));
  EXPECT_TRUE(b.clamped);
  EXPECT_DOUBLE_EQ(b.value, 40 * ps);
  for (double x : b.probed) EXPECT_GE(x, 40 * ps);
}

TEST(ConstraintSearch, FloorFailingSearchesAboveIt) {
  SearchSpec s = spec();
  s.floor = 40 * ps;
  // Just past: the step 0.05 ps above the floor (the floor fails): searched, not clamped.
  for (double edge : {40.05 * ps, 47.3 * ps, 120.2 * ps}) {
    Step f{edge};
    const auto r = search_constraint(s, std::ref(f));
    EXPECT_FALSE(r.clamped) << edge;
    EXPECT_GE(r.value, edge) << edge;
    EXPECT_LE(r.value - edge, 0.1 * ps) << edge;
    EXPECT_LT(r.fail, edge) << edge;
    EXPECT_GE(r.fail, 40 * ps) << edge;
    for (double x : r.probed) EXPECT_GE(x, 40 * ps) << edge;
  }
  // A metastable flop whose pushout root lies above the floor.
  Meta m;
  m.xm = 45 * ps;
  const auto r = search_constraint(s, std::ref(m));
  const double root = m.root(s.relaxed, s.pushout);
  EXPECT_FALSE(r.clamped);
  EXPECT_GE(r.value, root - 1e-18);
  EXPECT_LE(r.value - root, 0.1 * ps);
  // A floor at or above the relaxed width is an inconsistent spec.
  s.floor = s.relaxed;
  Step f{0};
  EXPECT_THROW(search_constraint(s, std::ref(f)), std::invalid_argument);
}

// An absolute target (a latch's hold: the output's disturbance in volts against a band): a
// probe passes when its "delay" is at or below the target, whatever the relaxed probe gave.
TEST(ConstraintSearch, AbsoluteTargetJudgesAgainstTheTarget) {
  // Disturbance falls linearly with the offset: 0.2 V at -10 ps, 0 from +10 ps on.
  auto glitch = [](double x) { return Probe{true, std::max(0.0, 0.1 - x / (100 * ps) * 1.0)}; };
  SearchSpec s = spec();
  s.target = 0.07;  // band
  const auto r = search_constraint(s, glitch);
  EXPECT_DOUBLE_EQ(r.target, 0.07);
  EXPECT_NEAR(r.value, 3 * ps, 0.1 * ps);  // 0.1 - x/100ps = 0.07 at x = 3 ps
  EXPECT_GE(r.value - r.fail, 0);
  EXPECT_LE(r.value - r.fail, 0.1 * ps + 1e-18);
  // The relaxed probe must pass the target itself.
  s.target = -0.01;
  EXPECT_THROW(search_constraint(s, glitch), SearchError);
}
