// Minimum pulse width: the pulse geometry (floor, full-swing width, triangular shapes) as
// pure arithmetic, and one search on the real flop with its bracket re-probed.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "cell/library.hh"
#include "cell/mpw.hh"
#include "kit/kit.hh"
#include "tt_corner.hh"

using namespace mural;
using cell::PulseKind;

namespace {
constexpr double ps = 1e-12;

// Width between the 50 % crossings of a drawn pulse, found by walking its corners (an
// independent reading of the shape: not the formula of PulseGeometry).
double drawn_width(const cell::PulseGeometry& g, const cell::PulseShape& s) {
  // Leading edge: from the base (0) to depth over s.lead; it crosses lead_th at
  // lead_th / depth of its length. Trailing edge: from depth back to 0 over s.trail; it
  // crosses trail_th after (depth - trail_th) / depth of its length.
  const double t_lead = s.lead * g.lead_th / s.depth;
  const double t_trail = s.lead + s.flat + s.trail * (s.depth - g.trail_th) / s.depth;
  return t_trail - t_lead;
}
}  // namespace

TEST(PulseGeometry, ClampIsTheSlewAt50_10_90) {
  const auto c = tt();  // 50 % delay, 10-90 % slew thresholds, derate 1
  for (double slew : {5 * ps, 40 * ps, 320 * ps}) {
    const double r = slew / 0.8;  // full ramp
    for (PulseKind k : cell::kPulseKinds) {
      const auto g = cell::pulse_geometry(c, k, r, r);
      EXPECT_NEAR(g.w_clamp(), slew, 1e-6 * ps) << cell::name(k);
      EXPECT_NEAR(g.w_full(), r, 1e-6 * ps) << cell::name(k);
      const auto s = g.shape(g.w_clamp());
      EXPECT_NEAR(s.depth, 0.9, 1e-12);           // the far slew threshold exactly
      EXPECT_NEAR(s.lead, 0.9 * r, 1e-6 * ps);    // slope kept: VDD / full ramp
      EXPECT_NEAR(s.trail, 0.9 * r, 1e-6 * ps);
      EXPECT_EQ(s.flat, 0);
    }
  }
}

TEST(PulseGeometry, DerateAndAsymmetricThresholds) {
  auto c = tt();
  c.derate = 0.5;
  const auto g = cell::pulse_geometry(c, PulseKind::High, 20 * ps / 0.8 * 0.5, 20 * ps / 0.8 * 0.5);
  EXPECT_NEAR(g.w_clamp(), 10 * ps, 1e-6 * ps);  // slew x derate
  // Rise ramp 10 ps, fall ramp 20 ps; rise threshold 40 %, fall 60 %; slews 20-80 % rising,
  // 10-90 % falling. High pulse: far = max(80, 90) %, w_clamp = (0.9-0.4) 10 + (0.9-0.6) 20.
  c = tt();
  c.in_th[0] = 0.4, c.in_th[1] = 0.6, c.slew_lo[0] = 0.2, c.slew_hi[0] = 0.8;
  const auto h = cell::pulse_geometry(c, PulseKind::High, 10 * ps, 20 * ps);
  EXPECT_NEAR(h.w_clamp(), 11 * ps, 1e-6 * ps);
  EXPECT_NEAR(h.w_full(), 0.6 * 10 * ps + 0.4 * 20 * ps, 1e-6 * ps);
  // Low pulse: falls first (20 ps), rises back (10 ps); from VDD the thresholds are 40 % and
  // 60 % away, the far threshold max(1 - 0.2, 1 - 0.1) = 90 % away.
  const auto l = cell::pulse_geometry(c, PulseKind::Low, 10 * ps, 20 * ps);
  EXPECT_NEAR(l.w_clamp(), (0.9 - 0.4) * 20 * ps + (0.9 - 0.6) * 10 * ps, 1e-6 * ps);
  // Every width from the floor up draws a pulse of that width.
  for (const auto* g2 : {&h, &l})
    for (double w : {g2->w_clamp(), g2->w_clamp() + 0.37 * ps, 0.5 * (g2->w_clamp() + g2->w_full()), g2->w_full(),
                     g2->w_full() + 0.1 * ps, g2->w_full() + 300 * ps}) {
      const auto s = g2->shape(w);
      EXPECT_NEAR(drawn_width(*g2, s), w, 1e-6 * ps) << w;
      EXPECT_GE(s.depth, g2->far - 1e-12);
      EXPECT_LE(s.depth, 1.0);
    }
}

TEST(PulseGeometry, BelowTheFloorThrows) {
  const auto g = cell::pulse_geometry(tt(), PulseKind::Low, 25 * ps, 25 * ps);
  EXPECT_NO_THROW(g.shape(g.w_clamp()));                    // just inside
  EXPECT_THROW(g.shape(g.w_clamp() - 0.001 * ps), std::invalid_argument);  // just past
}

TEST(Mpw, HighAndLowPulseAtOnePointOnTheRealFlop) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  cell::Context ctx{k, cache, ::testing::TempDir() + "/mural-mpw", tt(), "fresh"};
  const auto& ff = cell::spec("DFFHQNx1_ASAP7_75t_R");
  const auto& arc = ff.arcs.at(0);
  const double slew = 10 * ps, load = 0.72e-15;
  for (PulseKind kind : cell::kPulseKinds) {
    const auto v = cell::simulate_mpw(ctx, arc, k.cell(ff.name), kind, ctx.corner.vdd, {slew}, load);
    ASSERT_EQ(v.size(), 1u);
    const auto& s = v[0].search;
    EXPECT_NEAR(v[0].w_clamp, slew, 1e-6 * ps);
    EXPECT_GE(s.value, v[0].w_clamp);
    EXPECT_LE(s.bracket_sims, 8);
    EXPECT_LE(s.refine_sims, 16);
    // A 7.5T flop at a 10 ps clock: tens of ps (the kit's tables: 22-36 ps).
    EXPECT_LT(s.value, 80 * ps) << cell::name(kind);
    EXPECT_GT(s.relaxed_delay, 10 * ps);
    EXPECT_LT(s.relaxed_delay, 100 * ps);
    if (s.clamped) continue;
    EXPECT_LE(s.value - s.fail, 0.1 * ps + 1e-18);
    // The bracket re-probed, and 5 ps beyond each end: passes above, fails below.
    const auto circ = cell::mpw_circuit(ctx, arc, k.cell(ff.name), kind, ctx.corner.vdd);
    auto pass = [&](double w) {
      const auto pr = cell::probe_mpw(ctx, arc, circ, kind, slew, load, w, 2 * s.target);
      return pr.captured && pr.delay <= s.target;
    };
    EXPECT_TRUE(pass(s.value)) << cell::name(kind);
    EXPECT_TRUE(pass(s.value + 5 * ps)) << cell::name(kind);
    EXPECT_FALSE(pass(s.fail)) << cell::name(kind);
    if (s.fail - 5 * ps >= v[0].w_clamp) {
      EXPECT_FALSE(pass(s.fail - 5 * ps)) << cell::name(kind);
    }
  }
}

// A point without a bracket fails loudly, naming cell, arc, corner, scenario and point, and
// keeps the deck of its last probe.
TEST(Mpw, UnbracketablePointThrowsWithCellArcCornerScenarioPointAndDeck) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  const std::string fail = ::testing::TempDir() + "/mural-mpw-fail";
  std::filesystem::remove_all(fail);
  spice::Cache cache("");
  cell::Context ctx{k, cache, fail, tt(), "fresh"};
  const auto& ff = cell::spec("DFFHQNx1_ASAP7_75t_R");
  // 100 pF on QN: even the relaxed pulse cannot settle the output in its 5 ns window.
  try {
    cell::simulate_mpw(ctx, ff.arcs.at(0), k.cell(ff.name), PulseKind::Low, 0.0, {20 * ps}, 100e-12);
    FAIL() << "a point without a bracket gave a value";
  } catch (const spice::SimError& e) {
    const std::string m = e.what();
    for (const char* want : {"cell DFFHQNx1_ASAP7_75t_R", "arc CLK (min_pulse_width)", "corner TT", "scenario fresh",
                             "low pulse", "clock slew 20ps", "does not capture", "[deck ", "rendered deck kept at"})
      EXPECT_NE(m.find(want), std::string::npos) << want << " missing from: " << m;
  }
  int kept = 0;
  for (auto& f : std::filesystem::directory_iterator(fail)) kept += f.path().extension() == ".sp";
  EXPECT_EQ(kept, 1);
}
