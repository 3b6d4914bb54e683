#include <gtest/gtest.h>

#include <cmath>

#include "ageing/nbti.hh"
#include "ageing/scenario.hh"

using namespace mural::ageing;

namespace {
constexpr double kCoxAsap7 = 3.9 * 8.8541878128e-12 / 1e-9;  // epsrox * eps0 / eot of the kit's pmos cards

Model model() {
  Model m;
  m.cox = kCoxAsap7;
  m.ea_ev = calibrate_ea(m);
  return m;
}
}  // namespace

// Pass mark: the paper's Table V, 100 h row (70 mV), recomputed from eq. (1) with Ea fitted on
// the 10 h row. Same temperature, bias and alpha in both rows, so Ea, Cox and K_lt cancel and
// the test computes 47 mV * 10^n against 70 mV:
//   n = 1/6: 47 * 1.46780 = 68.99 mV, -1.45 %   (passes)
//   n = 1/4: 47 * 1.77828 = 83.58 mV, +19.40 %  (the planted fault: fails; the ctest
//            plant_nbti-exponent-quarter builds this test with tests/plants/nbti-exponent-quarter.patch
//            and reads the failure's message: n, the recomputed mV and the error)
// Why 3 %: the table prints whole millivolts, so an exact t^n law could have 10 h and 100 h
// values anywhere in 46.5..47.5 and 69.5..70.5 mV: 10^n in 69.5/47.5..70.5/46.5 = 1.4632..1.5161,
// i.e. this figure in -1.76..+1.80 %. 3 % covers that rounding; it accepts n from 1/6.26 to 1/5.38
// (10^n = 1.4448..1.5340). No check of m.n itself: the recomputed table alone must catch a
// wrong exponent.
TEST(Nbti, TableVPassMark) {
  const Model m = model();
  const double rel = table_v_check(m);
  EXPECT_LT(std::fabs(rel), kTableVTol) << "n = " << m.n << ": Table V 100 h recomputed " << 70 * (1 + rel)
                                        << " mV against 70 mV, " << std::showpos << rel * 100 << std::noshowpos
                                        << " % (tolerance " << kTableVTol * 100 << " %)";
}

// The same pass mark also rejects the neighbouring exponents 1/5 and 1/7, measured, not tuned:
//   n = 1/5: 47 * 1.58489 = 74.49 mV, +6.41 %;  n = 1/7: 47 * 1.38950 = 65.31 mV, -6.71 %.
TEST(Nbti, PassMarkExponentSweep) {
  struct Case { double n, rel; };
  for (Case c : {Case{1.0 / 7, -0.06705}, Case{1.0 / 6, -0.01448}, Case{1.0 / 5, 0.06414},
                 Case{1.0 / 4, 0.19399}}) {
    Model m;
    m.cox = kCoxAsap7;
    m.n = c.n;
    m.ea_ev = calibrate_ea(m);
    const double rel = table_v_check(m);
    EXPECT_NEAR(rel, std::pow(10.0, c.n) * 47.0 / 70.0 - 1.0, 1e-12) << "Ea must cancel, n = " << c.n;
    EXPECT_NEAR(rel, c.rel, 5e-5) << "n = " << c.n;
    EXPECT_EQ(std::fabs(rel) < 0.03, c.n == 1.0 / 6) << "n = " << c.n << ": " << rel * 100 << " %";
  }
}

TEST(Nbti, PlantedQuarterExponentFailsThePassMark) {
  Model m;
  m.cox = kCoxAsap7;
  m.n = 0.25;
  m.ea_ev = calibrate_ea(m);
  EXPECT_GT(std::fabs(table_v_check(m)), 0.15);  // 47 mV * 10^(1/4) = 83.6 mV against 70
}

TEST(Nbti, TimeExponentIsOneSixth) {
  Model m;
  m.cox = kCoxAsap7;
  m.ea_ev = calibrate_ea(m);
  const Kelvin t = mural::kit::to_kelvin(Celsius(100));
  const double r = delta_vth(m, 0.7, 0.3, t, 0.75, 10 * kYear) / delta_vth(m, 0.7, 0.3, t, 0.75, kYear);
  EXPECT_NEAR(r, std::pow(10.0, 1.0 / 6.0), 1e-9);
}

TEST(Nbti, CelsiusWhereKelvinIsWantedFails) {
  EXPECT_THROW(Kelvin(100.0), std::invalid_argument);  // 100 "K" is a Celsius figure
  EXPECT_NO_THROW(Kelvin(373.15));
  Model m;
  m.cox = kCoxAsap7;
  EXPECT_THROW(delta_vth(m, 0.7, 0.3, Kelvin(25.0), 0.5, kYear), std::invalid_argument);
}

TEST(Nbti, ConditionsOrderAndMagnitude) {
  Model m;
  m.cox = kCoxAsap7;
  m.ea_ev = calibrate_ea(m);
  EXPECT_GT(m.ea_ev, 0.05);
  EXPECT_LT(m.ea_ev, 0.3);
  double prev = 1e9;
  for (const std::string c : {"WC", "Nom", "BC"}) {
    const auto& cd = condition(c);
    const double dv = delta_vth(m, 0.7, 0.3, mural::kit::to_kelvin(cd.temp), cd.alpha, 10 * kYear);
    EXPECT_LT(dv, prev);
    prev = dv;
  }
  const auto& wc = condition("WC");
  EXPECT_EQ(wc.temp.value(), 100);
  EXPECT_EQ(wc.alpha, 0.75);
  const double dv10 = delta_vth(m, 0.7, 0.3, mural::kit::to_kelvin(Celsius(100)), 0.75, 10 * kYear);
  EXPECT_GT(dv10, 0.05);
  EXPECT_LT(dv10, 0.3);
  EXPECT_EQ(delta_vth(m, 0.7, 0.3, mural::kit::to_kelvin(Celsius(100)), 0.0, kYear), 0.0);
}
