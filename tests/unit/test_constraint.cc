// The constraint search on the real flop: a point with no bracket fails loudly, naming cell,
// arc, corner, scenario and the deck of its last probe, with that deck kept.
#include <gtest/gtest.h>

#include <filesystem>

#include "cell/constraint.hh"
#include "cell/library.hh"
#include "kit/kit.hh"
#include "tt_corner.hh"

using namespace mural;


TEST(Constraint, UnbracketablePointThrowsWithCellArcCornerAndDeck) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  const std::string fail = ::testing::TempDir() + "/mural-constraint-fail";
  std::filesystem::remove_all(fail);
  spice::Cache cache("");
  cell::Context ctx{k, cache, fail, tt(), "fresh"};
  const auto& ff = cell::spec("DFFHQNx1_ASAP7_75t_R");
  // 100 pF on QN: even the relaxed probe cannot settle in its 5 ns window, so there is no
  // reference delay and no bracket.
  try {
    cell::simulate_constraint(ctx, ff.arcs.at(0), k.cell(ff.name), cell::ConstraintKind::Setup, cell::Edge::Rise,
                              {{20e-12, 20e-12}}, 100e-12);
    FAIL() << "a point without a bracket gave a value";
  } catch (const spice::SimError& e) {
    const std::string m = e.what();
    for (const char* want : {"cell DFFHQNx1_ASAP7_75t_R", "arc D vs CLK", "corner TT", "scenario fresh", "setup",
                             "does not capture", "[deck ", "rendered deck kept at"})
      EXPECT_NE(m.find(want), std::string::npos) << want << " missing from: " << m;
  }
  int kept = 0;
  for (auto& f : std::filesystem::directory_iterator(fail)) kept += f.path().extension() == ".sp";
  EXPECT_EQ(kept, 1);
}

TEST(Constraint, SetupRiseAtOnePointConvergesWithinTheCaps) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  cell::Context ctx{k, cache, ::testing::TempDir() + "/mural-constraint-ok", tt(), "fresh"};
  const auto& ff = cell::spec("DFFHQNx1_ASAP7_75t_R");
  const auto v = cell::simulate_constraint(ctx, ff.arcs.at(0), k.cell(ff.name), cell::ConstraintKind::Setup,
                                           cell::Edge::Rise, {{20e-12, 20e-12}}, 0.72e-15);
  ASSERT_EQ(v.size(), 1u);
  const auto& s = v[0].search;
  EXPECT_LE(s.value - s.fail, 0.1e-12 + 1e-18);
  EXPECT_LE(s.bracket_sims, 8);
  EXPECT_LE(s.refine_sims, 16);
  EXPECT_EQ(static_cast<int>(s.probed.size()), s.sims());
  // A 7.5T flop at 20 ps / 20 ps: a setup of a few to a few tens of ps, a CLK->QN of tens.
  EXPECT_GT(s.value, -20e-12);
  EXPECT_LT(s.value, 60e-12);
  EXPECT_GT(s.relaxed_delay, 10e-12);
  EXPECT_LT(s.relaxed_delay, 100e-12);
  // The bracket re-probed, and 5 ps beyond each end: passes above, fails below.
  const auto circ = cell::constraint_circuit(ctx, ff.arcs.at(0), k.cell(ff.name), cell::ConstraintKind::Setup,
                                             cell::Edge::Rise);
  auto pass = [&](double x) {
    const auto pr = cell::probe_constraint(ctx, ff.arcs.at(0), circ, cell::ConstraintKind::Setup, cell::Edge::Rise,
                                           {20e-12, 20e-12}, 0.72e-15, x, 2 * s.target);
    return pr.captured && pr.delay <= s.target;
  };
  EXPECT_TRUE(pass(s.value));
  EXPECT_TRUE(pass(s.value + 5e-12));
  EXPECT_FALSE(pass(s.fail));
  EXPECT_FALSE(pass(s.fail - 5e-12));
}
