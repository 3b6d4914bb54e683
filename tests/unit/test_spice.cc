#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "device/device.hh"
#include "kit/kit.hh"
#include "spice/cache.hh"

using namespace mural;

namespace {
kit::Kit& the_kit() {
  static kit::Kit k = [] {
    try {
      return kit::Kit(kit::default_root());
    } catch (const kit::NoKit& e) {
      ADD_FAILURE() << e.what();
      return kit::Kit("/nonexistent");
    }
  }();
  spice::Session::instance().load_osdi(k.osdi());
  return k;
}
}  // namespace

// Milestone 1 proof: a 50 mV DC source in series with the pMOS gate (Calimera) is recovered.
TEST(Device, GateSeriesShiftRecoveredWithinFivePercent) {
  auto& k = the_kit();
  spice::Cache cache("");  // no cache: these are real runs
  device::Context ctx{k, cache, ::testing::TempDir() + "/mural-dev-fail"};
  const double v0 = device::vth(ctx, device::idvg(ctx, "pmos_rvt", "TT", 1, 0.05, 25, 0.0, 0.7));
  const double v1 = device::vth(ctx, device::idvg(ctx, "pmos_rvt", "TT", 1, 0.05, 25, 0.05, 0.7));
  EXPECT_GT(v0, 0.15);
  EXPECT_LT(v0, 0.45);
  EXPECT_NEAR(v1 - v0, 0.05, 0.05 * 0.05);
  // and a shift of the other sign, on another fin count
  const double w0 = device::vth(ctx, device::idvg(ctx, "pmos_rvt", "TT", 2, 0.05, 25, 0.0, 0.7));
  const double w1 = device::vth(ctx, device::idvg(ctx, "pmos_rvt", "TT", 2, 0.05, 25, -0.03, 0.7));
  EXPECT_NEAR(w1 - w0, -0.03, 0.03 * 0.05);
}

TEST(Session, BrokenDeckFailsLoudlyAndKeepsTheDeck) {
  the_kit();
  const std::string fail = ::testing::TempDir() + "/mural-spice-fail";
  std::filesystem::remove_all(fail);
  spice::Cache cache("");
  const std::string deck = "* broken\nV1 a 0 DC 1\nR1 a 0 nosuchvalue\n.tran 1p 10p\n.end\n";
  try {
    spice::run_cached(deck, "cell TEST arc A->Y corner TT", cache, fail);
    FAIL() << "a broken deck ran";
  } catch (const spice::SimError& e) {
    EXPECT_NE(std::string(e.what()).find("cell TEST arc A->Y corner TT"), std::string::npos);
  }
  EXPECT_TRUE(std::filesystem::exists(fail + "/" + spice::deck_key(deck) + ".sp"));
}

TEST(Session, RunStreamsVectorsAndCacheHits) {
  the_kit();
  const std::string dir = ::testing::TempDir() + "/mural-spice-cache";
  std::filesystem::remove_all(dir);
  spice::Cache cache(dir);
  const std::string deck = "* rc\nV1 a 0 PWL(0 0 1p 1)\nR1 a b 1k\nC1 b 0 1p\n.save v(b) i(V1)\n.tran 1p 5n\n.end\n";
  bool hit = true;
  auto r = spice::run_cached(deck, "rc", cache, dir + "/failed", &hit);
  EXPECT_FALSE(hit);
  const auto& t = r.at("time");
  const auto& vb = r.at("v(b)");
  // v(b) at t = RC = 1 ns is 1 - 1/e
  size_t i = 0;
  while (t[i] < 1e-9) ++i;
  EXPECT_NEAR(vb[i], 1 - std::exp(-1.0), 0.02);
  auto r2 = spice::run_cached(deck, "rc", cache, dir + "/failed", &hit);
  EXPECT_TRUE(hit);
  EXPECT_EQ(r2.at("v(b)"), vb);
}
