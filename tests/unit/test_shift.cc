// The card-versus-gate check of the Calimera method can fail: a real threshold shift (phig)
// agrees with the gate source over strong inversion, a mobility change (u0) with the same
// measured threshold shift does not.
#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>

#include "device/device.hh"
#include "device/shift.hh"
#include "device/sweep.hh"
#include "spice/cache.hh"
#include "spice/session.hh"

using namespace mural;

TEST(Shift, CardVsGateTellsAThresholdShiftFromAMobilityChange) {
  ASSERT_TRUE(std::getenv("PDK_ROOT")) << "nokit: PDK_ROOT is not set: the check cannot run";
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  device::Context ctx{k, cache, ::testing::TempDir() + "/mural-shift-fail"};
  const auto c = device::corner_spec(k, "TT");
  const double ic = device::i_crit(k, "TT", "pmos_rvt", 1);
  const double phig = kit::card_param(c.card, "pmos_rvt", "phig", "TT");
  const auto th = device::card_vs_gate(ctx, c, "pmos_rvt", "phig", phig - 0.037, ic);
  EXPECT_NEAR(th.dv_card, 0.037, 0.037 * 0.05);
  EXPECT_GT(th.points, 50);
  EXPECT_LT(th.worst, 0.05) << "a work-function change is a threshold shift";
  // u0 down by a quarter: the current drops in strong inversion, but it is not a threshold shift.
  const double u0 = kit::card_param(c.card, "pmos_rvt", "u0", "TT");
  const auto mob = device::card_vs_gate(ctx, c, "pmos_rvt", "u0", 0.75 * u0, ic);
  EXPECT_GT(mob.points, 50);
  EXPECT_GT(mob.worst, 0.05) << "a mobility change passed for a threshold shift of " << mob.dv_card * 1e3 << " mV";
  std::printf("phig: dVth %.2f mV, worst %.3f %%; u0 x0.75: dVth %.2f mV, worst %.1f %%\n", th.dv_card * 1e3,
              th.worst * 100, mob.dv_card * 1e3, mob.worst * 100);
}
