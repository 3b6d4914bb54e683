// Milestone 1 plumbing that needs no simulator: playback points, regions, the fit TSV, the
// card edit, and the model's limits.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>

#include "device/fitfile.hh"
#include "device/playback.hh"
#include "kit/kit.hh"

using namespace mural;
using namespace mural::device;

TEST(Playback, PointsAreSeededInRangeAndNeverSweepPoints) {
  const double vdd = 0.7;
  const auto a = playback_points("pmos_rvt", vdd, 500, 7), b = playback_points("pmos_rvt", vdd, 500, 7);
  const auto c = playback_points("pmos_rvt", vdd, 500, 8);
  ASSERT_EQ(a.size(), 500u);
  int differ = 0;
  for (size_t i = 0; i < a.size(); ++i) {
    EXPECT_EQ(a[i].vgs, b[i].vgs);
    EXPECT_EQ(a[i].vds, b[i].vds);
    differ += a[i].vgs != c[i].vgs;
    EXPECT_GE(a[i].vgs, 0.0);
    EXPECT_LE(a[i].vgs, vdd);
    EXPECT_GE(a[i].vds, 0.010);  // |Vds| < 10 mV is left out
    EXPECT_LE(a[i].vds, vdd);
    const double step = vdd / sweep_steps(vdd);
    const bool g = std::fabs(a[i].vgs / step - std::round(a[i].vgs / step)) * step < 0.25e-3;
    const bool d = std::fabs(a[i].vds / step - std::round(a[i].vds / step)) * step < 0.25e-3;
    EXPECT_FALSE(g && d) << "point " << i << " is a sweep point";
  }
  EXPECT_GT(differ, 490);
}

TEST(Playback, Regions) {
  EXPECT_EQ(region_of(0.249, 0.30), "sub");
  EXPECT_EQ(region_of(0.251, 0.30), "near");
  EXPECT_EQ(region_of(0.349, 0.30), "near");
  EXPECT_EQ(region_of(0.351, 0.30), "strong");
}

TEST(Playback, FitFileRoundTrip) {
  DeviceFit f;
  f.device = "pmos_rvt", f.flavour = "R", f.type = "p", f.corner = "TT", f.vdd = 0.7, f.temp_c = 25;
  f.ex.vth_lin = 0.299, f.ex.vth_sat = 0.273, f.ex.ss_mv_dec = 60.4, f.ex.dibl_mv_v = 40, f.ex.ion = 3.1e-5;
  f.ex.ioff = 1.6e-11, f.ex.i_crit = 3.4e-7;
  for (int i = 0; i < Params::Count; ++i) f.fit.params[i] = 0.1 * i - 0.3;
  f.fit.params.gidl = true;
  f.fit.train_max_err = 0.021, f.fit.evals = 1234, f.fit.starts = 8, f.fit.converged_starts = 7, f.train_points = 485;
  const std::string path = ::testing::TempDir() + "/fit_roundtrip.tsv";
  std::ofstream(path) << format_fits({f});
  const auto back = read_fits(path);
  ASSERT_EQ(back.size(), 1u);
  EXPECT_EQ(back[0].device, "pmos_rvt");
  EXPECT_TRUE(back[0].fit.params.gidl);
  for (int i = 0; i < Params::Count; ++i) EXPECT_NEAR(back[0].fit.params[i], f.fit.params[i], 1e-9) << Params::name(i);
  EXPECT_EQ(back[0].train_points, 485);
  EXPECT_NEAR(back[0].ex.vth_lin, 0.299, 1e-12);
  // A malformed file is refused, naming it.
  std::ofstream(path) << "device\tnonsense\n";
  EXPECT_THROW(read_fits(path), std::runtime_error);
}

TEST(Playback, CardEditChangesOneModelOnly) {
  const std::string card =
      ".model nmos_rvt bsimcmg_va type = 1\n+phig    = 4.2466        epsrox  = 3.9\n"
      ".model pmos_rvt bsimcmg_va type = -1\n+eot = 1e-9   phig    = 4.8108          epsrox  = 3.9\n";
  const std::string edited = kit::with_card_param(card, "pmos_rvt", "phig", 4.7738);
  EXPECT_NEAR(kit::card_param(edited, "pmos_rvt", "phig", "t"), 4.7738, 1e-12);
  EXPECT_NEAR(kit::card_param(edited, "nmos_rvt", "phig", "t"), 4.2466, 1e-12);
  EXPECT_NEAR(kit::card_param(edited, "pmos_rvt", "eot", "t"), 1e-9, 1e-21);
  EXPECT_THROW(kit::with_card_param(card, "pmos_lvt", "phig", 4.7), kit::NoKit);
  EXPECT_THROW(kit::with_card_param(card, "pmos_rvt", "nosuch", 1.0), kit::NoKit);
}

// Below threshold the model is the diffusion law: I(vd) / I(large vd) = 1 - exp(-vd/phi_t),
// with phi_t = kT/q in kelvin. A Celsius figure used as kelvin breaks it by a value.
TEST(Playback, SubthresholdDiffusionLawWantsKelvin) {
  Params p;  // every bounded parameter at the middle of its range, then the barrier set plainly
  p.set(Params::Vth, 0.3), p.set(Params::SS, 0.06), p.set(Params::LnK, -9), p.set(Params::Alpha, 1.4);
  p.set(Params::Eta, 0), p.set(Params::Sd, 0), p.set(Params::Sg, 0), p.set(Params::Kappa, 1.0);
  p.set(Params::Th1, 0), p.set(Params::Th2, 0), p.set(Params::Pd, 0), p.set(Params::Pc, 0.005), p.set(Params::Pcg, 0);
  p.set(Params::Qm, 0);  // no output conductance, a plain knee: the diffusion law alone below threshold
  const double phit = kit::thermal_voltage(kit::to_kelvin(kit::Celsius(25)));
  EXPECT_NEAR(phit, 0.025693, 1e-5);
  const double ratio = current(p, 0.0, 0.010, phit) / current(p, 0.0, 0.2, phit);
  EXPECT_NEAR(ratio / -std::expm1(-0.010 / phit), 1.0, 0.05);
  const double wrong = kit::kBoltzmannEv * 25.0;  // the Celsius figure taken as kelvin, past the type
  const double r2 = current(p, 0.0, 0.010, wrong) / current(p, 0.0, 0.2, wrong);
  EXPECT_GT(std::fabs(r2 / ratio - 1), 0.5);
  EXPECT_THROW(kit::Kelvin(25.0), std::invalid_argument);
}
