// Each pass/fail gate of src/verify/gates.hh just inside and just past its limit, on both
// sides of the reference and in each regime. Margins are 0.01 ps or 0.1 % of the limit, far
// above double rounding, except where a boundary is tested on purpose with exact arithmetic.
#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <vector>

#include "verify/gates.hh"

using namespace mural::verify;

namespace {
constexpr double ps = 1e-12;
}

// ---------------------------------------------------------------- c-arc: max(5 %, 2 ps)

// Relative regime: reference 100 ps, 5 % = 5 ps > 2 ps.
TEST(Gates, ArcRelativeRegime) {
  const double ref = 100 * ps;
  EXPECT_NEAR(arc_allowance(ref), 5 * ps, 1e-24);
  EXPECT_TRUE(within_arc(ref, ref + 4.99 * ps));
  EXPECT_TRUE(within_arc(ref, ref - 4.99 * ps));
  EXPECT_FALSE(within_arc(ref, ref + 5.01 * ps));
  EXPECT_FALSE(within_arc(ref, ref - 5.01 * ps));
  // A 2.01 ps error is fine here: the 2 ps floor does not bind above 40 ps.
  EXPECT_TRUE(within_arc(ref, ref + 2.01 * ps));
}

// A negative reference (a hold constraint can be negative) uses |reference|.
TEST(Gates, ArcNegativeReference) {
  const double ref = -100 * ps;
  EXPECT_NEAR(arc_allowance(ref), 5 * ps, 1e-24);
  EXPECT_TRUE(within_arc(ref, ref + 4.99 * ps));
  EXPECT_TRUE(within_arc(ref, ref - 4.99 * ps));
  EXPECT_FALSE(within_arc(ref, ref + 5.01 * ps));
  EXPECT_FALSE(within_arc(ref, ref - 5.01 * ps));
}

// Absolute regime: reference 10 ps, 5 % = 0.5 ps < 2 ps.
TEST(Gates, ArcAbsoluteRegime) {
  const double ref = 10 * ps;
  EXPECT_DOUBLE_EQ(arc_allowance(ref), 2 * ps);
  EXPECT_TRUE(within_arc(ref, ref + 1.99 * ps));
  EXPECT_TRUE(within_arc(ref, ref - 1.99 * ps));
  EXPECT_FALSE(within_arc(ref, ref + 2.01 * ps));
  EXPECT_FALSE(within_arc(ref, ref - 2.01 * ps));
  // 19.9 % off still passes at 10 ps: the floor, not the 5 %, binds.
  EXPECT_TRUE(within_arc(ref, ref * 1.199));
}

// Crossover: reference 40 ps, 5 % = 2 ps = the floor; both sides of the regime switch.
TEST(Gates, ArcCrossover) {
  const double ref = 40 * ps;
  EXPECT_NEAR(arc_allowance(ref), 2 * ps, 1e-24);
  EXPECT_TRUE(within_arc(ref, ref + 1.99 * ps));
  EXPECT_TRUE(within_arc(ref, ref - 1.99 * ps));
  EXPECT_FALSE(within_arc(ref, ref + 2.01 * ps));
  EXPECT_FALSE(within_arc(ref, ref - 2.01 * ps));
  // Just either side of the crossover the allowance is continuous.
  EXPECT_NEAR(arc_allowance(39 * ps), 2 * ps, 1e-24);
  EXPECT_NEAR(arc_allowance(41 * ps), 2.05 * ps, 1e-24);
}

// Boundary equality where the arithmetic is exact: reference 0, model exactly 2 ps.
TEST(Gates, ArcBoundaryIsInclusive) {
  EXPECT_EQ(arc_allowance(0.0), kArcAbs);
  EXPECT_TRUE(within_arc(0.0, kArcAbs));
  EXPECT_TRUE(within_arc(0.0, -kArcAbs));
  EXPECT_EQ(arc_score(0.0, kArcAbs), 1.0);
  EXPECT_FALSE(within_arc(0.0, std::nextafter(kArcAbs, 1.0)));
  EXPECT_GT(arc_score(0.0, std::nextafter(kArcAbs, 1.0)), 1.0);
}

// arc_score <= 1 exactly when within_arc, over both regimes, both signs, and the edges.
// Some pairs sit on the limit on purpose (41 ps with 2.05 ps): with IEEE division the two
// forms agree even there (|d| <= a implies |d|/a <= a/a = 1; |d| > a gives |d|/a > 1).
TEST(Gates, ArcScoreAgreesWithWithinArc) {
  int inside = 0, outside = 0;
  for (double ref_ps : {-100.0, -40.0, -10.0, 0.0, 1.0, 10.0, 39.0, 40.0, 41.0, 100.0, 1000.0})
    for (double err_ps : {-60.0, -5.01, -4.99, -2.01, -1.99, -0.5, 0.0, 0.5, 1.99, 2.01, 2.05, 4.99, 5.01,
                          49.9, 50.1, 60.0}) {
      const double ref = ref_ps * ps, model = ref + err_ps * ps;
      EXPECT_EQ(arc_score(ref, model) <= 1.0, within_arc(ref, model)) << ref_ps << " ps, " << err_ps << " ps";
      (within_arc(ref, model) ? inside : outside)++;
    }
  EXPECT_GT(inside, 20);  // the sweep exercises both outcomes
  EXPECT_GT(outside, 20);
  EXPECT_NEAR(arc_score(100 * ps, 104.99 * ps), 0.998, 1e-9);
  EXPECT_NEAR(arc_score(100 * ps, 94.99 * ps), 1.002, 1e-9);
  EXPECT_NEAR(arc_score(10 * ps, 11.99 * ps), 0.995, 1e-9);
  EXPECT_NEAR(arc_score(10 * ps, 7.99 * ps), 1.005, 1e-9);
}

// ---------------------------------------------------------------- c-path: 10 %, no floor

TEST(Gates, PathTenPercent) {
  for (double ref : {113.072 * ps, 1000 * ps, 1.0}) {
    EXPECT_TRUE(within_path(ref, ref * 1.099)) << ref;
    EXPECT_TRUE(within_path(ref, ref * 0.901)) << ref;
    EXPECT_FALSE(within_path(ref, ref * 1.101)) << ref;
    EXPECT_FALSE(within_path(ref, ref * 0.899)) << ref;
  }
  // No absolute floor on a path: 0.2 ps off a 1 ps path is 20 %.
  EXPECT_FALSE(within_path(1 * ps, 1.2 * ps));
  EXPECT_TRUE(within_arc(1 * ps, 1.2 * ps));
}

// ---------------------------------------------------------------- pin capacitance: 5 %

TEST(Gates, PinCapFivePercent) {
  for (double ref : {0.5768e-15, 2e-15}) {
    EXPECT_TRUE(within_pin_cap(ref, ref * 1.049)) << ref;
    EXPECT_TRUE(within_pin_cap(ref, ref * 0.951)) << ref;
    EXPECT_FALSE(within_pin_cap(ref, ref * 1.051)) << ref;
    EXPECT_FALSE(within_pin_cap(ref, ref * 0.949)) << ref;
  }
  // A capacitance off by 1000 (fF read as pF) fails by far.
  EXPECT_FALSE(within_pin_cap(0.5768e-15, 0.5768e-12));
}

// ---------------------------------------------------------------- d: median |err| vs shipped

TEST(Gates, MedianAbsBasics) {
  EXPECT_THROW(median_abs({}), std::invalid_argument);
  EXPECT_THROW(shipped_median_ok({}, true), std::invalid_argument);
  EXPECT_THROW(shipped_median_ok({}, false), std::invalid_argument);
  EXPECT_EQ(median_abs({-0.3}), 0.3);
  EXPECT_EQ(median_abs({0.5, -0.25, 0.125}), 0.25);  // odd count: the middle |value|
  EXPECT_EQ(median_abs({1.0, -3.0}), 2.0);           // even count: mean of the two middles
  EXPECT_EQ(median_abs({-4.0, 1.0, 3.0, -100.0}), 3.5);
}

// Extracted netlists: median |err| <= 10 %.
TEST(Gates, ShippedMedianExtracted) {
  const bool ex = true;
  // Positive, negative and mixed signs; median |err| 9.9 % passes, 10.1 % fails.
  EXPECT_TRUE(shipped_median_ok({0.02, 0.05, 0.099, 0.3, 0.5}, ex));
  EXPECT_FALSE(shipped_median_ok({0.02, 0.05, 0.101, 0.3, 0.5}, ex));
  EXPECT_TRUE(shipped_median_ok({-0.02, -0.05, -0.099, -0.3, -0.5}, ex));
  EXPECT_FALSE(shipped_median_ok({-0.02, -0.05, -0.101, -0.3, -0.5}, ex));
  EXPECT_TRUE(shipped_median_ok({0.02, -0.05, -0.099, 0.3, -0.5}, ex));
  EXPECT_FALSE(shipped_median_ok({0.02, -0.05, -0.101, 0.3, -0.5}, ex));
  EXPECT_FALSE(shipped_median_ok({0.02, -0.05, 0.101, 0.3, -0.5}, ex));
  // Signs do not cancel: a median of signed errors would be 0 here, |err| gives 10.1 %.
  EXPECT_FALSE(shipped_median_ok({-0.3, -0.101, 0.101, 0.3, 0.0}, ex));
  // One huge outlier does not move the median; a shifted middle does.
  EXPECT_TRUE(shipped_median_ok({0.01, 0.02, 0.03, 0.04, 1e6}, ex));
  EXPECT_TRUE(shipped_median_ok({0.01, 0.02, 0.03, 0.04, -1e6}, ex));
  EXPECT_FALSE(shipped_median_ok({0.01, 0.02, 0.12, 0.13, 0.14}, ex));
  // Even count: the mean of the two middles. (0.098 + 0.1) / 2 = 0.099; (0.1 + 0.104) / 2 = 0.102.
  EXPECT_NEAR(median_abs({0.02, -0.098, 0.1, 0.5}), 0.099, 1e-15);
  EXPECT_TRUE(shipped_median_ok({0.02, -0.098, 0.1, 0.5}, ex));
  EXPECT_FALSE(shipped_median_ok({0.02, 0.1, -0.104, 0.5}, ex));
  // Both middles under 10.1 % but one over 10 %: the mean decides, 0.0995 passes.
  EXPECT_TRUE(shipped_median_ok({0.02, 0.098, 0.101, 0.5}, ex));
}

// Plain netlists: median |err| <= 25 %.
TEST(Gates, ShippedMedianPlain) {
  const bool ex = false;
  EXPECT_TRUE(shipped_median_ok({0.1, 0.2, 0.249, 0.6, 0.9}, ex));
  EXPECT_FALSE(shipped_median_ok({0.1, 0.2, 0.251, 0.6, 0.9}, ex));
  EXPECT_TRUE(shipped_median_ok({-0.1, -0.2, -0.249, -0.6, -0.9}, ex));
  EXPECT_FALSE(shipped_median_ok({-0.1, -0.2, -0.251, -0.6, -0.9}, ex));
  EXPECT_TRUE(shipped_median_ok({0.1, -0.2, -0.249, 0.6, -0.9}, ex));
  EXPECT_FALSE(shipped_median_ok({-0.1, 0.2, 0.251, -0.6, 0.9}, ex));
  EXPECT_TRUE(shipped_median_ok({0.01, 0.02, 0.03, 1e6}, ex));
  EXPECT_FALSE(shipped_median_ok({0.01, 0.26, 0.27, 0.28}, ex));
  EXPECT_TRUE(shipped_median_ok({0.1, -0.248, 0.25, 0.9}, ex));   // (0.248 + 0.25) / 2 = 0.249
  EXPECT_FALSE(shipped_median_ok({0.1, 0.25, -0.254, 0.9}, ex));  // 0.252
  // A 20 % median passes plain but not extracted.
  EXPECT_TRUE(shipped_median_ok({0.1, 0.2, 0.3}, false));
  EXPECT_FALSE(shipped_median_ok({0.1, 0.2, 0.3}, true));
}

// ---------------------------------------------------------------- planted faults

TEST(Gates, FaultAndControl) {
  EXPECT_FALSE(fault_caught(0));
  EXPECT_TRUE(fault_caught(1));
  EXPECT_TRUE(fault_caught(49));
  EXPECT_TRUE(control_clean(0));
  EXPECT_FALSE(control_clean(1));
  EXPECT_FALSE(control_clean(49));
}

// ---------------------------------------------------------------- Milestone 1

// Playback: every unseen point within 5 % of BSIM-CMG, above and below.
TEST(Gates, PlaybackFivePercent) {
  EXPECT_TRUE(within_playback(0.0499));
  EXPECT_TRUE(within_playback(-0.0499));
  EXPECT_FALSE(within_playback(0.0501));
  EXPECT_FALSE(within_playback(-0.0501));
  EXPECT_FALSE(within_playback(NAN));
}

// Ion/Ioff of the sweeps against the .op deck: 1 %.
TEST(Gates, OpOnePercent) {
  EXPECT_TRUE(within_op(0.00999));
  EXPECT_TRUE(within_op(-0.00999));
  EXPECT_FALSE(within_op(0.01001));
  EXPECT_FALSE(within_op(-0.01001));
  EXPECT_FALSE(within_op(NAN));
}

// A 37 mV shift recovered within 5 %: 35.15..38.85 mV.
TEST(Gates, ShiftRecoveredFivePercent) {
  const double applied = 37e-3;
  EXPECT_TRUE(shift_recovered(38.84e-3 / applied - 1));
  EXPECT_TRUE(shift_recovered(35.16e-3 / applied - 1));
  EXPECT_FALSE(shift_recovered(38.86e-3 / applied - 1));
  EXPECT_FALSE(shift_recovered(35.14e-3 / applied - 1));
  EXPECT_FALSE(shift_recovered(NAN));
}

// ---------------------------------------------------------------- d, constraint tables

// |ours - shipped| / CLK->Q, either side of the shipped value, and across zero (where a
// relative error would be undefined): 50 ps CLK->Q, so 10 % = 5 ps.
TEST(Gates, ConstraintErrorNormalisedByClockToQ) {
  const double ckq = 50 * ps;
  EXPECT_NEAR(constraint_error(10 * ps, 14.99 * ps, ckq), 0.0998, 1e-12);
  EXPECT_NEAR(constraint_error(10 * ps, 5.01 * ps, ckq), 0.0998, 1e-12);
  EXPECT_NEAR(constraint_error(0.0, -5.01 * ps, ckq), 0.1002, 1e-12);  // shipped 0: still defined
  EXPECT_NEAR(constraint_error(-2 * ps, 2 * ps, ckq), 0.08, 1e-12);    // across zero
  EXPECT_THROW(constraint_error(1 * ps, 1 * ps, 0.0), std::invalid_argument);
  EXPECT_THROW(constraint_error(1 * ps, 1 * ps, -ckq), std::invalid_argument);
}

TEST(Gates, ConstraintMedianTenPercent) {
  const double ckq = 50 * ps;
  // Median of 5 values, one outlier far past: the median decides, per table.
  auto table = [&](double mid_diff) {
    std::vector<double> v;
    for (double d : {0.1 * ps, 1 * ps, mid_diff, 6 * ps, 40 * ps}) v.push_back(constraint_error(0, d, ckq));
    return v;
  };
  EXPECT_TRUE(constraint_median_ok(table(4.995 * ps)));   // 9.99 %: just inside
  EXPECT_TRUE(constraint_median_ok(table(-4.995 * ps)));  // below the shipped value
  EXPECT_FALSE(constraint_median_ok(table(5.005 * ps)));  // 10.01 %: just past
  EXPECT_FALSE(constraint_median_ok(table(-5.005 * ps)));
  EXPECT_THROW(constraint_median_ok({}), std::invalid_argument);
}
