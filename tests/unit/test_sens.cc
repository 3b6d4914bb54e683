// The sensitivity gate (verify/sens.hh): the predictions on analytic values, the gate just
// inside and just past max(5 %, 2 ps) on both sides and in both regimes, the point count, and
// on real numbers (tests/cases/sens, written by `mural sens --points 8`): the prediction in
// use meets the gate, and a prediction that ignores ageing (S = 0: the fresh value) fails it.
#include <set>
#include <gtest/gtest.h>

#include <cmath>
#include <map>

#include "ageing/nbti.hh"
#include "ageing/scenario.hh"
#include "verify/gates.hh"
#include "verify/sens.hh"

using namespace mural::verify;

namespace {
constexpr double ps = 1e-12, mV = 1e-3;
const std::string kCase = std::string(MURAL_SOURCE_DIR) + "/tests/cases/sens/DFFHQNx1_ASAP7_75t_R_TT.tsv";
}  // namespace

// The unseen ageing points are none of the Liberty scenarios (by name, nor by condition and
// age), each on a condition of the paper, at least three, one per condition (issue 14, item 5).
TEST(Sens, UnseenPointsAreNotLibertyScenarios) {
  using namespace mural::ageing;
  std::set<std::string> conds;
  EXPECT_GE(unseen_scenarios().size(), 3u);
  for (auto& u : unseen_scenarios()) {
    EXPECT_NO_THROW(condition(u.condition)) << u.name;
    for (auto& s : scenarios()) {
      EXPECT_NE(u.name, s.name);
      EXPECT_FALSE(u.condition == s.condition && u.age_s == s.age_s) << u.name << " is " << s.name;
    }
    conds.insert(u.condition);
  }
  EXPECT_EQ(conds, (std::set<std::string>{"WC", "Nom", "BC"}));
}

// Linear is exact on a line, the quadratic on a parabola; at dV = h and 2h both return the runs.
TEST(Sens, PredictionsAreExactOnTheirOwnForms) {
  auto line = [](double v) { return 30 * ps + 0.2 * ps / mV * v; };
  auto para = [](double v) { return -5 * ps + 0.1 * ps / mV * v + 0.004 * ps / (mV * mV) * v * v; };
  const double h = 10 * mV;
  const SensRuns l{line(0), line(h), line(2 * h)}, q{para(0), para(h), para(2 * h)};
  for (double dv : {0.0, 10 * mV, 20 * mV, 64.5 * mV, 68.8 * mV}) {
    EXPECT_NEAR(predict_linear(l, h, dv), line(dv), 1e-6 * ps);
    EXPECT_NEAR(predict_quadratic(l, h, dv), line(dv), 1e-6 * ps);
    EXPECT_NEAR(predict_quadratic(q, h, dv), para(dv), 1e-6 * ps);
  }
  EXPECT_NEAR(sens_slope(q, h), 0.1 * ps / mV, 1e-9 * ps / mV);
  EXPECT_NEAR(sens_curvature(q, h), 0.008 * ps / (mV * mV), 1e-9 * ps / (mV * mV));
  // The linear form misses the parabola's curvature at 68.8 mV by 0.004 x (68.8^2 - 10 x 68.8) ps.
  EXPECT_NEAR(para(68.8 * mV) - predict_linear(q, h, 68.8 * mV), 0.004 * (68.8 * 68.8 - 10 * 68.8) * ps, 1e-6 * ps);
}

// The gate of one table: every point within max(5 %, 2 ps); 0.01 ps margins.
TEST(Sens, GateJustInsideAndJustPast) {
  struct Case {
    double direct, err;
    bool ok;
  };
  const Case cases[] = {
      {100 * ps, 4.99 * ps, true},  {100 * ps, -4.99 * ps, true},  {100 * ps, 5.01 * ps, false},
      {100 * ps, -5.01 * ps, false},  // relative regime: 5 % of 100 ps
      {10 * ps, 1.99 * ps, true},   {10 * ps, -1.99 * ps, true},   {10 * ps, 2.01 * ps, false},
      {10 * ps, -2.01 * ps, false},   // absolute regime: 2 ps
      {-60 * ps, 2.99 * ps, true},  {-60 * ps, -3.01 * ps, false},  // a negative hold: 5 % of |value|
  };
  for (auto& c : cases) {
    SensSummary s;
    for (int i = 0; i < 7; ++i) sens_add(s, 40 * ps, 40 * ps, "fine");
    sens_add(s, c.direct, c.direct + c.err, "the point");
    EXPECT_EQ(sens_ok(s, 8), c.ok) << c.direct / ps << " ps, error " << c.err / ps << " ps";
    EXPECT_EQ(s.points, 8);
    EXPECT_EQ(s.worst_at, "the point");
    EXPECT_NEAR(s.worst_err, c.err, 1e-6 * ps);
  }
}

// Points: the required count met, one short is a miss even when every point is within.
TEST(Sens, GateNeedsTheRequiredPoints) {
  SensSummary s;
  for (int i = 0; i < 19; ++i) sens_add(s, 40 * ps, 40.5 * ps, "p");
  EXPECT_FALSE(sens_ok(s, 20));
  sens_add(s, 40 * ps, 40.5 * ps, "p");
  EXPECT_TRUE(sens_ok(s, 20));
  EXPECT_FALSE(sens_ok(SensSummary{}, 1));
}

// The real numbers of one CI-size run: the prediction in use meets the gate on every table and
// unseen scenario; ignoring ageing (predicted = fresh, S = 0) fails it on every one: ageing
// moves each table's worst point by more than its bound (1.4 to 17 x), so the check can fail.
TEST(Sens, RealNumbersPassAndIgnoringAgeingFails) {
  const auto rows = read_sens(kCase);
  ASSERT_EQ(rows.size(), 8u * 8u * 3u);  // 8 tables x 8 points x 3 unseen scenarios
  const auto ok = summarise_sens(rows);
  ASSERT_EQ(ok.size(), 24u);
  for (auto& [key, s] : ok) EXPECT_TRUE(sens_ok(s, 8)) << key << ": worst " << s.worst_score << " of the bound";
  const auto fresh = summarise_sens(rows, [](const SensRow& r) { return r.runs.fresh; });
  ASSERT_EQ(fresh.size(), 24u);
  std::map<std::string, double> per_table;  // the largest over the unseen scenarios
  for (auto& [key, s] : fresh) {
    EXPECT_FALSE(sens_ok(s, 8)) << key << ": ignoring ageing passes, worst " << s.worst_score << " of the bound";
    EXPECT_GT(s.worst_score, 1.0) << key;
    auto& m = per_table[key.substr(0, key.rfind(' '))];
    m = std::max(m, s.worst_score);
  }
  for (auto& [table, worst] : per_table) EXPECT_GT(worst, 1.2) << table;
}
