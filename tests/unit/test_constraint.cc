// The constraint search on the real flop: a point with no bracket fails loudly, naming cell,
// arc, corner, scenario and the deck of its last probe, with that deck kept.
#include <gtest/gtest.h>

#include <filesystem>

#include "cell/constraint.hh"
#include "cell/latch.hh"
#include "cell/library.hh"
#include "cell/mpw.hh"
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
                             "data slew 20ps clock slew 20ps", "does not capture", "[deck ", "rendered deck kept at"})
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

// Issue 21: the relaxed reference shared across a row and across a flop's tables, measured.
// DFFHQNx1 at clock slew 20 ps: the relaxed CLK->QN (QN falling: D = 1 captured over a stored 0)
// of setup rise_constraint at data slews 5, 40 and 320 ps, of hold fall_constraint at 40 ps
// and of the high pulse capturing 1: each within the numerics bound (max(0.1 ps, 0.2 %)) of
// the first. DHLx1 (its reference is the transparent D->Q delay): setup rise at data slew
// 20 ps, clock slews 5, 80 and 320 ps, also within the bound (the latch keeps its reference
// per point all the same: cell/latch.cc says why). One just inside the bound and one just
// past it as within_numerics judges them.
TEST(Constraint, RelaxedReferenceTheSameAcrossARowAndTheFlopsTables) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  cell::Context ctx{k, cache, ::testing::TempDir() + "/mural-constraint-ref", tt(), "fresh"};
  const auto& ff = cell::spec("DFFHQNx1_ASAP7_75t_R");
  const auto net = k.cell(ff.name);
  const cell::ArcSpec* sh = nullptr;
  const cell::ArcSpec* mp = nullptr;
  for (auto* list : {&ff.arcs, &ff.constraints})
    for (auto& a : *list) {
      if (a.kind == cell::Kind::SetupHold && !sh) sh = &a;
      if (a.kind == cell::Kind::MinPulseWidth && !mp) mp = &a;
    }
  ASSERT_TRUE(sh && mp);
  const double load = 0.72e-15, clk = 20e-12;
  auto relaxed = [&](cell::ConstraintKind kind, cell::Edge data, double dslew) {
    const auto circ = cell::constraint_circuit(ctx, *sh, net, kind, data);
    const cell::ConstraintPoint p{dslew, clk};
    const auto spec = cell::constraint_spec(ctx, sh->active, kind, data, p);
    const auto pr = cell::probe_constraint(ctx, *sh, circ, kind, data, p, load, spec.relaxed, 5e-9);
    EXPECT_TRUE(pr.captured);
    return pr.delay;
  };
  const double d0 = relaxed(cell::ConstraintKind::Setup, cell::Edge::Rise, 5e-12);
  const std::vector<double> others{relaxed(cell::ConstraintKind::Setup, cell::Edge::Rise, 40e-12),
                                   relaxed(cell::ConstraintKind::Setup, cell::Edge::Rise, 320e-12),
                                   relaxed(cell::ConstraintKind::Hold, cell::Edge::Fall, 40e-12)};
  for (double d : others) EXPECT_TRUE(cell::within_numerics(d0, d)) << d0 * 1e12 << " ps against " << d * 1e12;
  // The high pulse capturing 1 (QN falls), relaxed (300 ps flat top), at the same slew.
  const auto mc = cell::mpw_circuit(ctx, *mp, net, cell::PulseKind::High, ctx.corner.vdd);
  const auto ms = cell::mpw_spec(ctx, cell::PulseKind::High, clk);
  const auto mr = cell::probe_mpw(ctx, *mp, mc, cell::PulseKind::High, clk, load, ms.relaxed, 5e-9);
  ASSERT_TRUE(mr.captured);
  EXPECT_TRUE(cell::within_numerics(d0, mr.delay)) << d0 * 1e12 << " ps against " << mr.delay * 1e12;
  // The keys the characterisation shares them by are equal.
  EXPECT_EQ(cell::flop_reference_key(*sh, mc.out, ctx.corner.vdd, clk, load),
            cell::flop_reference_key(*mp, mc.out, ctx.corner.vdd, clk, load));
  // The bound itself, just inside and just past.
  EXPECT_TRUE(cell::within_numerics(d0, d0 + 0.99 * std::max(0.1e-12, 0.002 * d0)));
  EXPECT_FALSE(cell::within_numerics(d0, d0 + 1.01 * std::max(0.1e-12, 0.002 * d0)));

  // The latch: down a data-slew column.
  const auto& lt = cell::spec("DHLx1_ASAP7_75t_R");
  const auto lnet = k.cell(lt.name);
  const cell::ArcSpec* lsh = nullptr;
  for (auto& a : lt.constraints)
    if (a.kind == cell::Kind::LatchSetupHold && !lsh) lsh = &a;
  ASSERT_TRUE(lsh);
  const auto lc = cell::latch_circuit(ctx, *lsh, lnet, cell::Edge::Rise);
  std::vector<double> dq;
  for (double c : {5e-12, 80e-12, 320e-12}) {
    const cell::ConstraintPoint p{20e-12, c};
    const auto s = cell::latch_spec(ctx, *lsh, cell::ConstraintKind::Setup, cell::Edge::Rise, p);
    const auto pr = cell::probe_latch(ctx, *lsh, lc, cell::ConstraintKind::Setup, cell::Edge::Rise, p, load, s.relaxed,
                                      5e-9, 0);
    ASSERT_TRUE(pr.captured);
    dq.push_back(pr.delay);
  }
  for (double d : dq) EXPECT_TRUE(cell::within_numerics(dq[0], d)) << dq[0] * 1e12 << " ps against " << d * 1e12;
}
