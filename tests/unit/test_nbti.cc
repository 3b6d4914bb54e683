#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

#include "ageing/nbti.hh"
#include "ageing/scenario.hh"

using namespace mural::ageing;

namespace {
constexpr double kCoxAsap7 = 3.9 * 8.8541878128e-12 / 1e-9;  // epsrox * eps0 / eot of the kit's pmos cards

Model model() {
  Model m;
  m.cox = kCoxAsap7;
  // Planting hook for CI: the same test with another exponent typed in must fail.
  if (const char* n = std::getenv("MURAL_PLANT_NBTI_N")) m.n = std::atof(n);
  m.ea_ev = calibrate_ea(m);
  return m;
}
}  // namespace

// Pass mark: the paper's Table V, 100 h row (70 mV), recomputed from eq. (1) with Ea fitted on
// the 10 h row. 10^(1/6) = 1.468 gives 69.0 mV; 3 % covers the table's 1 mV rounding.
TEST(Nbti, TableVPassMark) {
  const Model m = model();
  EXPECT_DOUBLE_EQ(m.n, 1.0 / 6.0);
  EXPECT_LT(std::fabs(table_v_check(m)), 0.03);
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
  const Kelvin t = Kelvin::from_celsius(100);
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
    const double dv = delta_vth(m, 0.7, 0.3, Kelvin::from_celsius(cd.temp_c), cd.alpha, 10 * kYear);
    EXPECT_LT(dv, prev);
    prev = dv;
  }
  const auto& wc = condition("WC");
  EXPECT_EQ(wc.temp_c, 100);
  EXPECT_EQ(wc.alpha, 0.75);
  const double dv10 = delta_vth(m, 0.7, 0.3, Kelvin::from_celsius(100), 0.75, 10 * kYear);
  EXPECT_GT(dv10, 0.05);
  EXPECT_LT(dv10, 0.3);
  EXPECT_EQ(delta_vth(m, 0.7, 0.3, Kelvin::from_celsius(100), 0.0, kYear), 0.0);
}
