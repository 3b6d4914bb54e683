// The independent constraint check (issue 8, item 4): its criterion, the c-constraint gate at
// its edges, its result file, and real runs of its own decks (decks/check_constraint.sp,
// decks/check_mpw.sp) telling a passing capture from a failing one.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>

#include "app/common.hh"
#include "check/constraint_check.hh"
#include "deck/template.hh"
#include "verify/constraint_gate.hh"

using namespace mural;
namespace fs = std::filesystem;

namespace {

check::ConstraintRow row(const std::string& table, double d_slew, double c_slew, const std::string& d, int side, bool pass) {
  check::ConstraintRow r;
  r.pin = "D", r.timing_type = "setup_rising", r.table = table;
  if (d != "-") r.pin = "CLK", r.timing_type = "min_pulse_width";
  r.constrained = d_slew, r.related = c_slew, r.d = d, r.side = side;
  r.value = 10e-12, r.asked = 10e-12 + side * 1e-12, r.measured = r.asked, r.d0 = 50e-12;
  r.delay = pass ? 54e-12 : 56e-12;
  r.crossed = r.settled = true;
  r.pass = pass;
  r.why = pass ? "" : "delay 1.12 x d0";
  return r;
}

// n setup points, each with a passing +1 and a failing -1 row.
std::vector<check::ConstraintRow> good_setup(int n) {
  std::vector<check::ConstraintRow> v;
  for (int i = 0; i < n; ++i) {
    v.push_back(row("rise_constraint", (5 + i) * 1e-12, 20e-12, "-", +1, true));
    v.push_back(row("rise_constraint", (5 + i) * 1e-12, 20e-12, "-", -1, false));
  }
  return v;
}

std::vector<check::ConstraintRow> good_mpw(int n) {
  std::vector<check::ConstraintRow> v;
  for (int i = 0; i < n; ++i)
    for (const std::string d : {"0", "1"}) {
      v.push_back(row("rise_constraint", (5 + i) * 1e-12, (5 + i) * 1e-12, d, +1, true));
      v.push_back(row("rise_constraint", (5 + i) * 1e-12, (5 + i) * 1e-12, d, -1, d == "1"));  // one level fails
    }
  return v;
}

check::Levels shipped_levels() { return check::levels_from(app::prepare("DFFHQNx1_ASAP7_75t_R", "TT").header); }

check::Target target(const kit::Kit& k, const std::string& cell = "DFFHQNx1_ASAP7_75t_R") {
  return {k, k.cell(cell), shipped_levels(), "TT", "fresh"};
}

// Windows of these single-point runs (mural check-constraint measures them: measure_windows on
// the clock-edge arc): settle 200 ps at the 0.72 fF the decks run at, above what the probes
// measure for the flops at TT fresh (see the notes).
check::Windows fixed_windows() {
  return check::windows_from({{20e-12, 0.72e-15, true, 100e-12, "lo"}, {20e-12, 46.08e-15, true, 800e-12, "hi"},
                              {20e-12, 0.72e-15, false, 100e-12, "pin"}});
}

check::ConstraintTable table_of(const std::string& cell, const std::string& name) {
  for (auto& tb : check::constraint_tables(cell::spec(cell)))
    if (tb.name() == name) return tb;
  throw std::runtime_error(cell + " has no table " + name);
}

}  // namespace

// ---------------------------------------------------------------- criterion

TEST(CheckConstraintCriterion, PushoutJustInsideAndJustPast) {
  check::Capture c;
  c.crossed = c.settled = true;
  const double d0 = 50e-12;
  c.settle = 60e-12;
  c.delay = 1.1 * d0 * (1 - 1e-9);
  EXPECT_TRUE(check::passes(c, d0));
  c.delay = 1.1 * d0 * (1 + 1e-9);
  EXPECT_FALSE(check::passes(c, d0));
  EXPECT_NE(check::fails_because(c, d0).find("x d0"), std::string::npos);
}

// The output must also have entered its new rail's band no later than 2 x 1.1 x d0 after the
// clock (the characterisation's window): just inside passes, just past fails, none fails.
TEST(CheckConstraintCriterion, SettleDeadlineJustInsideAndJustPast) {
  check::Capture c;
  c.crossed = c.settled = true;
  const double d0 = 50e-12;
  c.delay = d0;
  c.settle = check::kSettleDeadline * 1.1 * d0 * (1 - 1e-9);
  EXPECT_TRUE(check::passes(c, d0));
  c.settle = check::kSettleDeadline * 1.1 * d0 * (1 + 1e-9);
  EXPECT_FALSE(check::passes(c, d0));
  EXPECT_NE(check::fails_because(c, d0).find("settled"), std::string::npos);
  c.settle = NAN;
  EXPECT_FALSE(check::passes(c, d0));
}

TEST(CheckConstraintCriterion, NoCaptureNotSettledOrShortPulseFail) {
  const double d0 = 50e-12;
  check::Capture c;
  c.crossed = c.settled = true;
  c.delay = 40e-12;
  c.settle = 60e-12;
  ASSERT_TRUE(check::passes(c, d0));
  auto not_settled = c;
  not_settled.settled = false;
  EXPECT_NE(check::fails_because(not_settled, d0).find("not settled"), std::string::npos);
  auto none = c;
  none.crossed = none.settled = false;
  EXPECT_EQ(check::fails_because(none, d0), "no capture");
  auto low = c;
  low.reached = false;
  low.peak = 0.899;
  EXPECT_NE(check::fails_because(low, d0).find("far slew threshold"), std::string::npos);
}

TEST(CheckConstraintCriterion, ClampIsTheSlewAndRelaxedTimesFollowTheHeader) {
  const auto lv = shipped_levels();  // 50 % delay, 10/90 % slew thresholds, derate 1 in the kit
  for (double s : {5e-12, 80e-12, 320e-12})
    for (bool high : {true, false}) {
      EXPECT_NEAR(check::mpw_clamp(lv, s, high), s * lv.derate, 1e-18);
      // 300 ps flat top plus half of each full ramp (slew / 0.8)
      EXPECT_NEAR(check::relaxed_width(lv, s, high), 300e-12 + s / 0.8, 1e-18);
    }
  const auto setup = table_of("DFFHQNx1_ASAP7_75t_R", "D setup_rising rise_constraint");
  const auto hold = table_of("DFFHQNx1_ASAP7_75t_R", "D hold_rising fall_constraint");
  // The falling-edge flop: its clock's ramp is the falling one, the same length in the kit.
  EXPECT_NEAR(check::relaxed_offset(lv, table_of("DFFLQNx2_ASAP7_75t_R", "D setup_falling rise_constraint"),
                                    {0, 0, 80e-12, 160e-12}),
              450e-12, 1e-18);
  const check::ConstraintPoint p{0, 0, 80e-12, 160e-12};
  // setup: half the data ramp + 300 ps + half the clock ramp (COMMON.md: 450 ps at 80/160 ps)
  EXPECT_NEAR(check::relaxed_offset(lv, setup, p), 450e-12, 1e-18);
  EXPECT_NEAR(check::relaxed_offset(lv, hold, p), 450e-12, 1e-18);
}

TEST(CheckConstraintPoints, SeededWithoutRepeatsAndAllOfASmallIndex) {
  liberty::Table t;
  t.index_1 = t.index_2 = {5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12};
  const auto a = check::constraint_points(t, 8, 7, "k"), b = check::constraint_points(t, 8, 7, "k");
  ASSERT_EQ(a.size(), 8u);
  std::set<std::pair<int, int>> seen;
  for (size_t i = 0; i < a.size(); ++i) {
    EXPECT_EQ(a[i].i, b[i].i);
    EXPECT_EQ(a[i].j, b[i].j);
    EXPECT_EQ(a[i].constrained, t.index_1[a[i].i]);
    EXPECT_EQ(a[i].related, t.index_2[a[i].j]);
    seen.insert({a[i].i, a[i].j});
  }
  EXPECT_EQ(seen.size(), 8u);
  const auto other = check::constraint_points(t, 8, 7, "another table");
  bool differs = false;
  for (size_t i = 0; i < a.size(); ++i) differs = differs || a[i].i != other[i].i || a[i].j != other[i].j;
  EXPECT_TRUE(differs);
  liberty::Table mpw;
  mpw.index_1 = t.index_1;
  EXPECT_EQ(check::constraint_points(mpw, 8, 7, "mpw").size(), 7u);  // all 7 of a 1-D index
  EXPECT_EQ(check::constraint_points(mpw, 20, 7, "mpw").back().j, -1);
}

// ---------------------------------------------------------------- gate

TEST(CheckConstraintGate, RequiredPointsJustInsideAndOneShort) {
  const auto s = verify::summarise_constraint(good_setup(8), false);
  EXPECT_EQ(s.points, 8);
  EXPECT_TRUE(verify::constraint_met(s, 8));
  EXPECT_FALSE(verify::constraint_met(s, 9));
  const auto short_one = verify::summarise_constraint(good_setup(7), false);
  EXPECT_FALSE(verify::constraint_met(short_one, 8));
}

TEST(CheckConstraintGate, APlusSideThatFailsOrAMinusSideThatPassesIsNotMet) {
  auto plus_fails = good_setup(8);
  plus_fails[4].pass = false;  // point 2, +1 ps
  plus_fails[4].why = "no capture";
  const auto a = verify::summarise_constraint(plus_fails, false);
  EXPECT_EQ(a.plus_ok, 7);
  EXPECT_EQ(a.minus_ok, 8);
  EXPECT_EQ(a.met, 7);
  EXPECT_FALSE(verify::constraint_met(a, 8));
  EXPECT_NE(a.first_bad.find("+1 ps fails (no capture)"), std::string::npos);
  auto minus_passes = good_setup(8);
  minus_passes[5].pass = true;  // point 2, -1 ps
  minus_passes[5].why = "";
  const auto b = verify::summarise_constraint(minus_passes, false);
  EXPECT_EQ(b.plus_ok, 8);
  EXPECT_EQ(b.minus_ok, 7);
  EXPECT_FALSE(verify::constraint_met(b, 8));
}

TEST(CheckConstraintGate, AMissingSideIsIncomplete) {
  auto v = good_setup(8);
  v.pop_back();  // the last point's -1 ps row
  const auto s = verify::summarise_constraint(v, false);
  EXPECT_EQ(s.points, 7);
  EXPECT_EQ(s.incomplete, 1);
  EXPECT_FALSE(verify::constraint_met(s, 7));
}

TEST(CheckConstraintGate, PulseWidthIsTheWorstOverBothDataLevels) {
  // Just inside: +1 ps passes at both levels, -1 ps fails at one of them.
  const auto ok = verify::summarise_constraint(good_mpw(7), true);
  EXPECT_TRUE(verify::constraint_met(ok, 7));
  // Just past on the +1 side: one level fails there.
  auto plus = good_mpw(7);
  plus[0].pass = false, plus[0].why = "not settled";
  EXPECT_FALSE(verify::constraint_met(verify::summarise_constraint(plus, true), 7));
  // Just past on the -1 side: neither level fails there.
  auto minus = good_mpw(7);
  for (auto& r : minus)
    if (r.side < 0 && r.constrained == 5e-12) r.pass = true, r.why = "";
  const auto m = verify::summarise_constraint(minus, true);
  EXPECT_EQ(m.minus_ok, 6);
  EXPECT_FALSE(verify::constraint_met(m, 7));
  // One data level missing on a point: incomplete.
  auto missing = good_mpw(7);
  missing.erase(missing.begin(), missing.begin() + 2);  // point 0, d = 0, both sides
  EXPECT_FALSE(verify::constraint_met(verify::summarise_constraint(missing, true), 6));
}

// ---------------------------------------------------------------- file

TEST(CheckConstraintFile, RoundTripsAndRefusesMalformedRows) {
  check::ConstraintResult r;
  r.header = {{"cell", "DFFHQNx1_ASAP7_75t_R"}, {"corner", "TT"}, {"scenario", "wc_1y"},
              {"dvth_mv", "98.12"},                {"points", "8"},   {"seed", "1"}};
  r.rows = good_mpw(2);
  r.rows.push_back(row("fall_constraint", 20e-12, 5e-12, "-", -1, false));
  r.rows.back().delay = NAN, r.rows.back().crossed = r.rows.back().settled = false, r.rows.back().why = "no capture";
  const std::string p = ::testing::TempDir() + "/constraint-roundtrip.tsv";
  std::ofstream(p) << check::to_text(r);
  const auto back = check::read_constraint(p);
  EXPECT_EQ(back.header, r.header);
  EXPECT_EQ(check::to_text(back), check::to_text(r));
  EXPECT_TRUE(std::isnan(back.rows.back().delay));
  std::string text = check::to_text(r);
  text.replace(text.rfind("no capture"), 10, "-");  // a failed row without its reason
  std::ofstream(p) << text;
  EXPECT_THROW(check::read_constraint(p), std::runtime_error);
  EXPECT_EQ(check::constraint_path("/r", "C", "TT", "fresh"), "/r/check/C_TT_fresh.constraint.tsv");
}

// ---------------------------------------------------------------- real runs of the decks

// Pulse width: the deck tells an obviously passing pulse (300 ps) from an obviously failing
// one (5 ps at 5 ps slew), and refuses a pulse below the clamp (its peak short of the far
// slew threshold), on both pulse kinds and both data levels.
TEST(CheckConstraintRun, PulseWidthDeckTellsPassFromFail) {
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-mpw";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto t = target(k);
  const auto tables = check::constraint_tables(cell::spec("DFFHQNx1_ASAP7_75t_R"));
  for (const auto& tb : tables) {
    if (!tb.mpw()) continue;
    for (bool d_high : {true, false}) {
      const auto c = check::run_mpw(r, t, fixed_windows(), tb, 5e-12, 0.72e-15, d_high, {300e-12, 5e-12});
      ASSERT_EQ(c.size(), 3u);
      const double d0 = c[0].delay;
      EXPECT_GT(d0, 10e-12);
      EXPECT_LT(d0, 100e-12);
      EXPECT_TRUE(check::passes(c[1], d0)) << tb.name() << " d=" << d_high << ": " << check::fails_because(c[1], d0);
      EXPECT_FALSE(check::passes(c[2], d0)) << tb.name() << " d=" << d_high;
      EXPECT_NEAR(c[1].measured, 300e-12, check::kOffsetTol);
      EXPECT_NEAR(c[2].measured, 5e-12, check::kOffsetTol);
    }
    // Below the clamp at 160 ps: a triangle peaking under the far threshold fails for that
    // reason; 2 ps above it the pulse has its transition.
    const double clamp = check::mpw_clamp(t.lv, 160e-12, tb.high());
    const auto c = check::run_mpw(r, t, fixed_windows(), tb, 160e-12, 0.72e-15, true, {clamp - 2e-12, clamp + 2e-12});
    EXPECT_FALSE(c[1].reached);
    EXPECT_LT(c[1].peak, tb.high() ? t.lv.hi[0] : 1 - t.lv.lo[1]);
    EXPECT_FALSE(check::passes(c[1], c[0].delay));
    EXPECT_TRUE(c[2].reached);
  }
}

// Setup: at one point of the characterisation's 7x7 (reports/constraint, 80 ps data, 20 ps
// clock, setup data rising 18.4322 ps) the deck passes V + 1 ps and fails V - 1 ps.
TEST(CheckConstraintRun, SetupDeckPassesAboveAndFailsBelowAFoundValue) {
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-setup";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto t = target(k);
  const auto tb = table_of("DFFHQNx1_ASAP7_75t_R", "D setup_rising rise_constraint");
  const check::ConstraintPoint p{4, 2, 80e-12, 20e-12};
  const double v = 18.4322e-12;
  const auto c = check::run_constraint(r, t, fixed_windows(), tb, p, 0.72e-15, {v + 1e-12, v - 1e-12, v - 30e-12});
  ASSERT_EQ(c.size(), 4u);
  EXPECT_NEAR(c[0].asked, check::relaxed_offset(t.lv, tb, p), 1e-18);
  EXPECT_TRUE(check::passes(c[1], c[0].delay)) << check::fails_because(c[1], c[0].delay);
  EXPECT_FALSE(check::passes(c[2], c[0].delay));
  EXPECT_FALSE(c[3].crossed);  // 30 ps short: the flop does not capture at all
}

// ---------------------------------------------------------------- the falling-edge flop

// The tables come from the cell's constraint arcs: DFFLQNx2 (clocked_on "!CLK") has
// setup_falling and hold_falling on D and min_pulse_width on CLK, each with its arc's falling
// active edge; its decks idle the clock high, drive every tied input, and tell an obvious pass
// from an obvious failure on every table.
TEST(CheckConstraintRun, FallingEdgeFlopTablesAndDecks) {
  const auto tables = check::constraint_tables(cell::spec("DFFLQNx2_ASAP7_75t_R"));
  std::vector<std::string> names;
  for (auto& tb : tables) {
    names.push_back(tb.name());
    EXPECT_EQ(tb.arc.active, cell::Edge::Fall) << tb.name();
  }
  EXPECT_EQ(names, (std::vector<std::string>{"D setup_falling rise_constraint", "D setup_falling fall_constraint",
                                             "D hold_falling rise_constraint", "D hold_falling fall_constraint",
                                             "CLK min_pulse_width rise_constraint", "CLK min_pulse_width fall_constraint"}));
  EXPECT_THROW(check::constraint_tables(cell::spec("INVx1_ASAP7_75t_R")), std::invalid_argument);

  kit::Kit k(kit::default_root());
  const auto t = target(k, "DFFLQNx2_ASAP7_75t_R");
  // Rendered: the clock's base source ramps to VDD with VDD; tied inputs are DC sources.
  auto tb = tables[0];
  tb.states[0].ties = {{"SE", 0}};
  const std::string d = check::constraint_deck(t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {50e-12});
  EXPECT_NE(d.find(".param act=0 ck_idle={act ? 0 : vdd} cpk={act ? vdd : 0-vdd}"), std::string::npos);
  EXPECT_NE(d.find("VCKB ck_0 0 PWL(0 0 {t_pwr} {ck_idle})"), std::string::npos);
  EXPECT_NE(d.find("\nVSE SE 0 DC 0\n"), std::string::npos);
  auto mt = tables[4];
  mt.states[0].ties = {{"SE", 0}};
  const std::string m = check::mpw_deck(t, fixed_windows(), mt, 20e-12, 0.72e-15, true, {50e-12});
  EXPECT_NE(m.find(".param act=0 a0={act ? 0 : vdd}"), std::string::npos);
  EXPECT_NE(m.find("VCKB ck_0 0 PWL(0 0 {t_pwr} {a0})"), std::string::npos);
  EXPECT_NE(m.find("\nVSE SE 0 DC 0\n"), std::string::npos);

  // Run: setup and hold 100 ps on the safe side pass, 100 ps on the other side fail; a 300 ps
  // pulse passes and a 5 ps one fails, on both pulse kinds and data levels.
  const std::string dir = ::testing::TempDir() + "/mural-check-ffl-constraint";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  for (const auto& x : tables) {
    if (x.mpw()) {
      for (bool d_high : {true, false}) {
        const auto c = check::run_mpw(r, t, fixed_windows(), x, 10e-12, 0.72e-15, d_high, {300e-12, 5e-12});
        ASSERT_EQ(c.size(), 3u);
        EXPECT_GT(c[0].delay, 10e-12) << x.name();
        EXPECT_LT(c[0].delay, 100e-12) << x.name();
        EXPECT_TRUE(check::passes(c[1], c[0].delay)) << x.name() << " d=" << d_high << ": " << check::fails_because(c[1], c[0].delay);
        EXPECT_FALSE(check::passes(c[2], c[0].delay)) << x.name() << " d=" << d_high;
      }
    } else {
      const auto c = check::run_constraint(r, t, fixed_windows(), x, {0, 0, 10e-12, 10e-12}, 0.72e-15, {100e-12, -100e-12});
      ASSERT_EQ(c.size(), 3u);
      EXPECT_GT(c[0].delay, 10e-12) << x.name();
      EXPECT_LT(c[0].delay, 100e-12) << x.name();
      EXPECT_TRUE(check::passes(c[1], c[0].delay)) << x.name() << ": " << check::fails_because(c[1], c[0].delay);
      EXPECT_FALSE(check::passes(c[2], c[0].delay)) << x.name();
    }
  }
}

// ---------------------------------------------------------------- issue 15: latches, scan flop

namespace {

std::vector<std::string> names_of(const std::vector<check::ConstraintTable>& tables) {
  std::vector<std::string> v;
  for (auto& tb : tables) v.push_back(tb.name());
  return v;
}

// A setup row of one point in one state.
check::ConstraintRow state_row(const std::string& state, int side, bool pass) {
  auto r = row("rise_constraint", 40e-12, 20e-12, "-", side, pass);
  r.d = state;
  return r;
}

}  // namespace

TEST(CheckLatchTables, EachLatchHasItsClosingEdgeTablesAndOnlyItsOpeningPulse) {
  const auto dhl = check::constraint_tables(cell::spec("DHLx1_ASAP7_75t_R"));
  EXPECT_EQ(names_of(dhl), (std::vector<std::string>{"D setup_falling rise_constraint", "D setup_falling fall_constraint",
                                                     "D hold_falling rise_constraint", "D hold_falling fall_constraint",
                                                     "CLK min_pulse_width rise_constraint"}));
  const auto dll = check::constraint_tables(cell::spec("DLLx1_ASAP7_75t_R"));
  EXPECT_EQ(names_of(dll), (std::vector<std::string>{"D setup_rising rise_constraint", "D setup_rising fall_constraint",
                                                     "D hold_rising rise_constraint", "D hold_rising fall_constraint",
                                                     "CLK min_pulse_width fall_constraint"}));
  for (auto* tables : {&dhl, &dll})
    for (auto& tb : *tables) {
      ASSERT_EQ(tb.states.size(), 1u) << tb.name();
      EXPECT_FALSE(tb.states[0].inv) << tb.name();  // Q = D
      EXPECT_EQ(tb.states[0].text, "-");
      EXPECT_EQ(tb.latch(), !tb.mpw()) << tb.name();
      // setup/hold against the closing edge: the opposite of the opening (active) edge
      if (!tb.mpw()) EXPECT_NE(tb.clock_edge(), tb.arc.active) << tb.name();
      EXPECT_EQ(tb.levels(), tb.mpw() ? (std::set<std::string>{"0", "1"}) : (std::set<std::string>{"-"}));
    }
  // A flop's tables keep its active edge and QN = not D.
  for (auto& tb : check::constraint_tables(cell::spec("DFFHQNx1_ASAP7_75t_R"))) {
    EXPECT_EQ(tb.clock_edge(), tb.arc.active);
    EXPECT_TRUE(tb.states.at(0).inv);
  }
}

TEST(CheckLatchTables, ScanFlopTablesCarryEverySensitisingStateAndItsSense) {
  const auto tables = check::constraint_tables(cell::spec("SDFHx2_ASAP7_75t_R"));
  EXPECT_EQ(tables.size(), 14u);  // D, SE, SI: setup/hold x rise/fall; min_pulse_width x 2
  std::map<std::string, std::vector<std::pair<std::string, bool>>> by_pin;
  for (auto& tb : tables) {
    if (tb.mpw()) {
      EXPECT_EQ(tb.levels(), (std::set<std::string>{"0", "1"}));
      continue;
    }
    std::vector<std::pair<std::string, bool>> v;
    for (auto& s : tb.states) v.push_back({s.text, s.inv});
    if (by_pin.count(tb.pin)) EXPECT_EQ(by_pin[tb.pin], v) << tb.name();
    by_pin[tb.pin] = v;
    EXPECT_EQ(tb.levels().size(), tb.states.size());
  }
  // QN = !(SE ? SI : D): D and SI inverted in every state; SE follows its own pin where D=1, SI=0.
  using V = std::vector<std::pair<std::string, bool>>;
  EXPECT_EQ(by_pin["D"], (V{{"SE=0,SI=0", true}, {"SE=0,SI=1", true}}));
  EXPECT_EQ(by_pin["SE"], (V{{"D=1,SI=0", false}, {"D=0,SI=1", true}}));
  EXPECT_EQ(by_pin["SI"], (V{{"D=0,SE=1", true}, {"D=1,SE=1", true}}));
}

TEST(CheckLatchTables, StateTextIsCommaSeparatedWithoutBlanks) {
  EXPECT_EQ(check::state_text({}), "-");
  EXPECT_EQ(check::state_text({{"SI", 1}, {"SE", 0}}), "SE=0,SI=1");
  for (const std::string ok : {"-", "SE=0", "SE=0,SI=1", "_a1=1"}) EXPECT_TRUE(check::is_state_text(ok)) << ok;
  for (const std::string bad : {"", "SE=0, SI=1", "SE=2", "SE=0,", ",SE=0", "=0", "1A=0", "SE", "SE=01", "0", "1"})
    EXPECT_FALSE(check::is_state_text(bad)) << bad;
}

TEST(CheckConstraintGate, EveryStateMustBeThereAndMinusOnePsFailsInOneAtLeast) {
  const std::set<std::string> want{"SE=0,SI=0", "SE=0,SI=1"};
  // V - 1 ps failing in one state only: met (the table is the worst over the states).
  const std::vector<check::ConstraintRow> one{state_row("SE=0,SI=0", +1, true), state_row("SE=0,SI=0", -1, true),
                                              state_row("SE=0,SI=1", +1, true), state_row("SE=0,SI=1", -1, false)};
  auto s = verify::summarise_constraint(one, want);
  EXPECT_EQ(s.points, 1);
  EXPECT_EQ(s.incomplete, 0);
  EXPECT_TRUE(verify::constraint_met(s, 1));
  // A state missing on one side: incomplete, not met.
  auto missing = one;
  missing.erase(missing.begin() + 1);  // SE=0,SI=0 at -1 ps
  s = verify::summarise_constraint(missing, want);
  EXPECT_EQ(s.incomplete, 1);
  EXPECT_FALSE(verify::constraint_met(s, 1));
  // A state the table does not have: incomplete.
  auto extra = one;
  extra.push_back(state_row("SE=1,SI=1", +1, true));
  EXPECT_EQ(verify::summarise_constraint(extra, want).incomplete, 1);
  // +1 ps failing in one state: not met, and the state is named.
  auto plus = one;
  plus[2] = state_row("SE=0,SI=1", +1, false);
  s = verify::summarise_constraint(plus, want);
  EXPECT_FALSE(verify::constraint_met(s, 1));
  EXPECT_NE(s.first_bad.find("SE=0,SI=1"), std::string::npos) << s.first_bad;
  // -1 ps passing in every state: not met.
  auto minus = one;
  minus[3] = state_row("SE=0,SI=1", -1, true);
  EXPECT_EQ(verify::summarise_constraint(minus, want).minus_ok, 0);
}

TEST(CheckConstraintFile, StateRowsRoundTripAndMalformedStatesAreRefused) {
  check::ConstraintResult r;
  r.header = {{"cell", "SDFHx2_ASAP7_75t_R"}, {"corner", "TT"}, {"scenario", "fresh"},
              {"dvth_mv", "0"},                 {"points", "1"},  {"seed", "1"}};
  r.rows = {state_row("SE=0,SI=0", +1, true), state_row("SE=0,SI=1", -1, false)};
  const std::string p = ::testing::TempDir() + "/constraint-states.tsv";
  std::ofstream(p) << check::to_text(r);
  const auto back = check::read_constraint(p);
  EXPECT_EQ(back.rows.at(1).d, "SE=0,SI=1");
  EXPECT_EQ(check::to_text(back), check::to_text(r));
  for (const std::string bad : {"SE=0, SI=1", "SE=2", "SE=0;SI=1"}) {
    std::string text = check::to_text(r);
    text.replace(text.find("SE=0,SI=1"), 9, bad);
    std::ofstream(p) << text;
    EXPECT_THROW(check::read_constraint(p), std::runtime_error) << bad;
  }
}

TEST(CheckConstraintCriterion, LatchHoldBandJustInsideAndJustPastItsWindow) {
  // A latch's hold: the output leaving the 10 % band fails when it leaves no later than
  // 2 x 1.1 x d0 after the data ramp ended (before the ramp ended too); later, or never, passes.
  const double d0 = 30e-12, deadline = check::kSettleDeadline * (1 + check::kPushout) * d0;
  check::Capture c;
  c.band = true;
  EXPECT_TRUE(check::passes(c, d0));  // never left
  c.crossed = true;
  c.delay = deadline;
  EXPECT_FALSE(check::passes(c, d0));
  c.delay = deadline + 0.01e-12;
  EXPECT_TRUE(check::passes(c, d0));
  c.delay = -20e-12;
  EXPECT_FALSE(check::passes(c, d0));
  EXPECT_NE(check::fails_because(c, d0).find("10 % band"), std::string::npos);
}

TEST(CheckConstraintCriterion, LatchSetupSettleDeadlineIsNeverBeforeTheRampsEndPlusTwoChargeWindows) {
  const double d0 = 25e-12;
  check::Capture c;
  c.crossed = c.settled = true;
  c.crossings = 1;
  c.delay = d0;
  c.settle_floor = 140e-12;  // a 200 ps closing ramp: 100 ps past its 50 % point, + 2 x 20 ps
  c.settle = 140e-12;
  EXPECT_TRUE(check::passes(c, d0)) << check::fails_because(c, d0);
  c.settle = 140.01e-12;
  EXPECT_FALSE(check::passes(c, d0));
  c.settle_floor = 0;  // a flop: 2.2 x d0
  c.settle = check::kSettleDeadline * (1 + check::kPushout) * d0;
  EXPECT_TRUE(check::passes(c, d0));
  c.settle += 0.01e-12;
  EXPECT_FALSE(check::passes(c, d0));
}

TEST(CheckLatchDecks, RenderedWithTheirOwnEpisodesAndLevels) {
  kit::Kit k(kit::default_root());
  for (const std::string cell : {"DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    const auto t = target(k, cell);
    const bool pos = cell == "DHLx1_ASAP7_75t_R";
    for (auto& tb : check::constraint_tables(cell::spec(cell))) {
      if (tb.mpw()) {
        const std::string m = check::mpw_deck(t, fixed_windows(), tb, 20e-12, 0.72e-15, true, {50e-12});
        EXPECT_NE(m.find(".param inv=0 "), std::string::npos);  // Q = D
        EXPECT_NE(m.find(pos ? ".param high=1 " : ".param high=0 "), std::string::npos);
        EXPECT_THROW(check::latch_deck(t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {1e-12}), std::logic_error);
        continue;
      }
      const std::string d = check::latch_deck(t, fixed_windows(), tb, {0, 0, 20e-12, 40e-12}, 0.72e-15, {3e-12, 1e-12});
      EXPECT_NE(d.find(std::string(".param open=") + (pos ? "1" : "0") + " "), std::string::npos) << tb.name();
      EXPECT_NE(d.find(".param inv=0 "), std::string::npos);
      EXPECT_NE(d.find(std::string(".param d_rise=") + (tb.data_rise() ? "1" : "0") + " "), std::string::npos);
      // relaxed setup first; a hold deck then its relaxed hold; then the probes of its kind
      EXPECT_NE(d.find(".param e0_s=1 e0_x={x_setup_relaxed}"), std::string::npos) << tb.name();
      if (tb.setup()) {
        EXPECT_NE(d.find(".param e1_s=1 e1_x={3e-12}"), std::string::npos) << tb.name();
        EXPECT_NE(d.find(".param e2_s=1 e2_x={1e-12}"), std::string::npos) << tb.name();
        EXPECT_NE(d.find(".param t_stop={e2_end}"), std::string::npos);
      } else {
        EXPECT_NE(d.find(".param e1_s=0 e1_x={x_hold_relaxed}"), std::string::npos) << tb.name();
        EXPECT_NE(d.find(".param e3_s=0 e3_x={1e-12}"), std::string::npos) << tb.name();
        EXPECT_NE(d.find(".param t_stop={e3_end}"), std::string::npos);
      }
      // the last episode's sources end on the pins; no tie (a latch has two inputs)
      EXPECT_NE(d.find("\nVD0 d_1 d_0 PWL("), std::string::npos);
      EXPECT_EQ(d.find(" DC 0\nVD"), std::string::npos);
      EXPECT_THROW(check::constraint_deck(t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {1e-12}),
                   std::logic_error);
      // shares no template with the characterisation
      for (const std::string x : {"ff_arc", "ff_init", "capture.ctl", ".ic "}) EXPECT_EQ(d.find(x), std::string::npos) << x;
    }
  }
  // A flop table is not a latch's.
  const auto ff = table_of("DFFHQNx1_ASAP7_75t_R", "D setup_rising rise_constraint");
  EXPECT_THROW(check::latch_deck(target(k), fixed_windows(), ff, {0, 0, 20e-12, 20e-12}, 0.72e-15, {1e-12}),
               std::logic_error);
}

TEST(CheckLatchRun, EveryLatchTableTellsAnObviousPassFromAnObviousFailure) {
  // Real runs of decks/check_latch.sp on both latches: 100 ps on the safe side passes, 100 ps
  // on the other side fails, on every setup and hold table; the relaxed setup gives the
  // transparent D->Q delay. The opening pulse: 300 ps passes, 5 ps fails, both data levels.
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-latch-constraint";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  for (const std::string cell : {"DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    const auto t = target(k, cell);
    for (const auto& tb : check::constraint_tables(cell::spec(cell))) {
      try {
        if (tb.mpw()) {
          for (bool d_high : {true, false}) {
            const auto c = check::run_mpw(r, t, fixed_windows(), tb, 10e-12, 0.72e-15, d_high, {300e-12, 5e-12});
            EXPECT_TRUE(check::passes(c[1], c[0].delay)) << tb.name() << ": " << check::fails_because(c[1], c[0].delay);
            EXPECT_FALSE(check::passes(c[2], c[0].delay)) << tb.name();
          }
          continue;
        }
        const auto c = check::run_latch(r, t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {100e-12, -100e-12});
        ASSERT_EQ(c.size(), 3u);
        EXPECT_GT(c[0].delay, 10e-12) << tb.name();
        EXPECT_LT(c[0].delay, 60e-12) << tb.name();
        EXPECT_NEAR(c[0].asked, check::relaxed_offset(t.lv, tb, {0, 0, 20e-12, 20e-12}, true), 1e-18);
        EXPECT_EQ(c[1].band, !tb.setup());
        EXPECT_TRUE(check::passes(c[1], c[0].delay)) << tb.name() << ": " << check::fails_because(c[1], c[0].delay);
        EXPECT_FALSE(check::passes(c[2], c[0].delay)) << tb.name();
        EXPECT_NEAR(c[2].measured, -100e-12, check::kOffsetTol);
      } catch (const std::exception& e) {
        ADD_FAILURE() << tb.name() << ": " << e.what();
      }
    }
  }
}

TEST(CheckLatchRun, AStateThatCannotBeSetOrAShortHoldWindowFailsNamingCellArcCornerAndDeck) {
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-latch-bad";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto t = target(k, "DHLx1_ASAP7_75t_R");
  // The output's sense inverted: the open latch never brings the output to the rail the deck
  // expects before the pair.
  auto tb = table_of("DHLx1_ASAP7_75t_R", "D setup_falling rise_constraint");
  tb.states[0].inv = true;
  try {
    check::run_latch(r, t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {10e-12});
    ADD_FAILURE() << "no error";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    for (const std::string x : {"cell DHLx1_ASAP7_75t_R", "arc D vs CLK", "setup_falling", "corner TT", "deck check_latch.sp",
                                "cannot be set", "deck kept at"})
      EXPECT_NE(m.find(x), std::string::npos) << x << " in " << m;
  }
  // A hold window shorter than 2.2 x the transparent delay after the data ramp: the windows'
  // 50 ps floor at the slowest data slew.
  const auto hold = table_of("DHLx1_ASAP7_75t_R", "D hold_falling rise_constraint");
  const auto tiny = check::windows_from({{20e-12, 0.72e-15, true, 0, "lo"}, {20e-12, 46.08e-15, true, 0, "hi"},
                                         {20e-12, 0.72e-15, false, 0, "pin"}});
  try {
    check::run_latch(r, t, tiny, hold, {6, 0, 320e-12, 5e-12}, 0.72e-15, {10e-12});
    ADD_FAILURE() << "no error";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    for (const std::string x : {"cell DHLx1_ASAP7_75t_R", "arc D vs CLK", "hold_falling", "corner TT", "deck check_latch.sp",
                                "short of", "deck kept at"})
      EXPECT_NE(m.find(x), std::string::npos) << x << " in " << m;
  }
}

TEST(CheckScanRun, EachStateOfTheScanEnableRunsWithItsTiesAndSense) {
  // SE of the scan flop in both its states (D=1 SI=0: QN follows SE; D=0 SI=1: QN = not SE):
  // the deck drives the state's ties and its sense, and 100 ps on the safe side passes, 100 ps
  // on the other fails, in each.
  kit::Kit k(kit::default_root());
  const auto t = target(k, "SDFHx2_ASAP7_75t_R");
  const auto tb = table_of("SDFHx2_ASAP7_75t_R", "SE setup_rising rise_constraint");
  ASSERT_EQ(tb.states.size(), 2u);
  const std::string d0 = check::constraint_deck(t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {1e-12}, 0);
  EXPECT_NE(d0.find("\nVD D 0 DC " + deck::num(t.lv.vdd) + "\nVSI SI 0 DC 0\n"), std::string::npos);
  EXPECT_NE(d0.find(".param inv=0 "), std::string::npos);
  const std::string d1 = check::constraint_deck(t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {1e-12}, 1);
  EXPECT_NE(d1.find("\nVD D 0 DC 0\nVSI SI 0 DC " + deck::num(t.lv.vdd) + "\n"), std::string::npos);
  EXPECT_NE(d1.find(".param inv=1 "), std::string::npos);
  EXPECT_THROW(check::constraint_deck(t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {1e-12}, 2), std::logic_error);
  const std::string dir = ::testing::TempDir() + "/mural-check-scan";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  for (size_t s = 0; s < 2; ++s) {
    const auto c = check::run_constraint(r, t, fixed_windows(), tb, {0, 0, 20e-12, 20e-12}, 0.72e-15, {100e-12, -100e-12}, s);
    ASSERT_EQ(c.size(), 3u);
    EXPECT_TRUE(check::passes(c[1], c[0].delay)) << tb.states[s].text << ": " << check::fails_because(c[1], c[0].delay);
    EXPECT_FALSE(check::passes(c[2], c[0].delay)) << tb.states[s].text;
  }
}

