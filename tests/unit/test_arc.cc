// The fast decks on the real kit: an edge that cannot settle in its window fails loudly,
// naming cell, arc, corner, scenario and deck, with the deck kept beside the error.
#include <gtest/gtest.h>

#include <filesystem>

#include "cell/library.hh"
#include "kit/kit.hh"
#include "tt_corner.hh"
#include "liberty/liberty.hh"

using namespace mural;


TEST(Arc, UnsettledEdgeFailsWithCellArcCornerAndDeck) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  const std::string fail = ::testing::TempDir() + "/mural-arc-fail";
  std::filesystem::remove_all(fail);
  spice::Cache cache("");
  cell::Context ctx{k, cache, fail, tt(), "fresh"};
  const auto& inv = cell::spec("INVx1_ASAP7_75t_R");
  // 100 pF on an x1 inverter: its output needs far more than the 5 ns window.
  try {
    cell::simulate_all(ctx, inv.arcs.at(0), k.cell(inv.name), {{20e-12, 100e-12}}, false);
    FAIL() << "an edge that cannot settle was measured";
  } catch (const spice::SimError& e) {
    const std::string m = e.what();
    for (const char* want : {"cell INVx1_ASAP7_75t_R", "arc A->Y", "corner TT", "scenario fresh", "did not settle",
                             "[deck ", "rendered deck kept at"})
      EXPECT_NE(m.find(want), std::string::npos) << want << " missing from: " << m;
  }
  int kept = 0;
  for (auto& f : std::filesystem::directory_iterator(fail)) kept += f.path().extension() == ".sp";
  EXPECT_EQ(kept, 1);
}

TEST(Arc, InverterEdgesSettleAndFlopBothStates) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  cell::Context ctx{k, cache, ::testing::TempDir() + "/mural-arc-ok", tt(), "fresh"};
  const auto& inv = cell::spec("INVx1_ASAP7_75t_R");
  const auto m = cell::simulate_all(ctx, inv.arcs.at(0), k.cell(inv.name), {{20e-12, 2.88e-15}}, true);
  // An x1 inverter at 20 ps / 2.88 fF: delays of a few to tens of ps, both edges measured.
  for (int e = 0; e < 2; ++e) {
    EXPECT_GT(m[0].delay[e], 2e-12);
    EXPECT_LT(m[0].delay[e], 40e-12);
    EXPECT_GT(m[0].transition[e], 5e-12);
    EXPECT_LT(m[0].transition[e], 60e-12);
    // The kit writes 0.620 fF for INVx1 A; the whole settled charge is within a few per cent.
    EXPECT_GT(m[0].related_cap[e], 0.55e-15);
    EXPECT_LT(m[0].related_cap[e], 0.70e-15);
  }
  const auto& dff = cell::spec("DFFHQNx1_ASAP7_75t_R");
  const auto f = cell::simulate_all(ctx, dff.arcs.at(0), k.cell(dff.name), {{20e-12, 2.88e-15}}, true);
  for (int e = 0; e < 2; ++e) {
    EXPECT_GT(f[0].delay[e], 30e-12);
    EXPECT_LT(f[0].delay[e], 120e-12);
    EXPECT_GT(f[0].related_cap[e], 0.2e-15);
    EXPECT_GT(f[0].data_cap[e], 0.2e-15);
    EXPECT_LT(f[0].data_cap[e], 2e-15);
  }
}
