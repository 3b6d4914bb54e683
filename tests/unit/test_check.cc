// The independent reference of issue 6 (mural check): its file format, its point sampler,
// and real runs of its own decks on the kit (separate ngspice -b processes, .meas results).
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>

#include "app/common.hh"
#include "check/check.hh"
#include "check/reference.hh"
#include "deck/template.hh"
#include "kit/kit.hh"

using namespace mural;
namespace fs = std::filesystem;

namespace {

check::Reference sample_reference() {
  check::Reference r;
  r.header = {{"cell", "INVx1_ASAP7_75t_R"}, {"corner", "TT"},  {"scenario", "wc_1y"},
              {"dvth_mv", "98.1201"},        {"points", "2"},    {"seed", "20261216"},
              {"netlist", "/kit/netlist/asap7sc7p5t_28_R.sp"}};
  r.arcs.push_back({"INVx1_ASAP7_75t_R", "A", "Y", "rise", "fall", 12.3456789e-12, 3.21e-15, 17.25e-12, 20.5e-12});
  r.arcs.push_back({"INVx1_ASAP7_75t_R", "A", "Y", "fall", "rise", 12.3456789e-12, 3.21e-15, 21.75e-12, 30.125e-12});
  r.arcs.push_back({"INVx1_ASAP7_75t_R", "A", "Y", "fall", "none", 250e-12, 40e-15, NAN, NAN});
  r.pins.push_back({"INVx1_ASAP7_75t_R", "A", "rise", 12.3456789e-12, 3.21e-15, 0.615e-15});
  r.pins.push_back({"INVx1_ASAP7_75t_R", "A", "fall", 12.3456789e-12, 3.21e-15, 0.6149e-15});
  return r;
}

std::string write_temp(const std::string& name, const std::string& text) {
  const std::string p = ::testing::TempDir() + "/" + name;
  std::ofstream(p) << text;
  return p;
}

bool near(double a, double b) { return std::fabs(a - b) <= 1e-8 * std::fabs(b); }

check::Target target(const kit::Kit& k, const std::string& cell) {
  const auto a = app::prepare(cell, "TT");
  return {k, k.cell(cell), check::levels_from(a.header), "TT", "fresh"};
}

// Windows of a test that runs single points (the commands measure them: measure_windows):
// S 300 ps at 0.72 fF, 800 ps at 46.08 fF, P 150 ps (above what the probes measure on the
// kit's INVx1, NAND2xp33 and DFFHQNx1 at TT fresh, see the notes).
check::Windows fixed_windows() {
  std::vector<check::Probe> p{{320e-12, 0.72e-15, true, 300e-12, "lo"},
                              {320e-12, 46.08e-15, true, 800e-12, "hi"},
                              {320e-12, 0.72e-15, false, 150e-12, "pin"}};
  return check::windows_from(p);
}

}  // namespace

TEST(CheckReference, RoundTrips) {
  const auto r = sample_reference();
  const std::string path = write_temp("ref-roundtrip.tsv", check::to_text(r));
  const auto back = check::read_reference(path);
  EXPECT_EQ(back.header, r.header);
  ASSERT_EQ(back.arcs.size(), r.arcs.size());
  ASSERT_EQ(back.pins.size(), r.pins.size());
  for (size_t i = 0; i < r.arcs.size(); ++i) {
    const auto &a = r.arcs[i], &b = back.arcs[i];
    EXPECT_EQ(b.cell, a.cell);
    EXPECT_EQ(b.related, a.related);
    EXPECT_EQ(b.output, a.output);
    EXPECT_EQ(b.in_edge, a.in_edge);
    EXPECT_EQ(b.out_edge, a.out_edge);
    EXPECT_TRUE(near(b.slew, a.slew));
    EXPECT_TRUE(near(b.load, a.load));
    if (a.out_edge == "none") {
      EXPECT_TRUE(std::isnan(b.delay) && std::isnan(b.transition));
    } else {
      EXPECT_TRUE(near(b.delay, a.delay));
      EXPECT_TRUE(near(b.transition, a.transition));
    }
  }
  for (size_t i = 0; i < r.pins.size(); ++i) {
    EXPECT_EQ(back.pins[i].pin, r.pins[i].pin);
    EXPECT_EQ(back.pins[i].edge, r.pins[i].edge);
    EXPECT_TRUE(near(back.pins[i].cap, r.pins[i].cap));
  }
  // The text of what was read back is the text written.
  EXPECT_EQ(check::to_text(back), check::to_text(r));
  EXPECT_EQ(check::reference_path("/r", "C", "TT", "fresh"), "/r/check/C_TT_fresh.tsv");
}

TEST(CheckReference, MalformedLineNamesFileAndLine) {
  const std::string good = check::to_text(sample_reference());
  const std::string head = good.substr(0, good.find('\n') + 1);
  const std::string row1 = "arc\tINVx1_ASAP7_75t_R\tA\tY\trise\tfall\t10\t1\t5\t7\n";
  const std::vector<std::pair<std::string, std::string>> bad{
      {row1 + "arc\tINVx1_ASAP7_75t_R\tA\tY\trise\tfall\t10\t1\tfive\t7\n", "delay_ps is not a number"},
      {row1 + "arc\tINVx1_ASAP7_75t_R\tA\tY\trise\tfall\t10\t1\t5\n", "10 fields"},
      {row1 + "arc\tINVx1_ASAP7_75t_R\tA\tY\tup\tfall\t10\t1\t5\t7\n", "in_edge"},
      {row1 + "arc\tINVx1_ASAP7_75t_R\tA\tY\trise\tfall\t10\t1\tnan\t7\n", "delay_ps is nan"},
      {row1 + "pin\tINVx1_ASAP7_75t_R\tA\trise\t10\t1\n", "7 fields"},
      {row1 + "edge\tINVx1_ASAP7_75t_R\tA\n", "unknown row kind"},
      {row1 + "pin\tNAND2xp33_ASAP7_75t_R\tA\trise\t10\t1\t0.5\n", "in a file of"}};
  for (size_t i = 0; i < bad.size(); ++i) {
    const std::string path = write_temp("ref-bad-" + std::to_string(i) + ".tsv", head + bad[i].first);
    try {
      check::read_reference(path);
      ADD_FAILURE() << "read: " << bad[i].first;
    } catch (const std::runtime_error& e) {
      const std::string m = e.what();
      EXPECT_NE(m.find(path + ":3:"), std::string::npos) << m;
      EXPECT_NE(m.find(bad[i].second), std::string::npos) << m;
    }
  }
  // A header lacking a required field is an error on line 1.
  const std::string path = write_temp("ref-bad-header.tsv", "# cell=X corner=TT\n");
  try {
    check::read_reference(path);
    ADD_FAILURE() << "a header without scenario was read";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find(path + ":1:"), std::string::npos) << e.what();
  }
}

TEST(CheckPoints, InsideTheIndexAndOffItsValues) {
  const cell::Grid g{{5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12},
                     {0.72e-15, 1.44e-15, 2.88e-15, 5.76e-15, 11.52e-15, 23.04e-15, 46.08e-15}};
  const auto pts = check::sample_points(g, 500, 20261216, "INVx1_ASAP7_75t_R A->Y");
  ASSERT_EQ(pts.size(), 500u);
  double smin = 1, smax = 0, lmin = 1, lmax = 0;
  for (auto& p : pts) {
    EXPECT_GE(p.slew, g.slews.front());
    EXPECT_LE(p.slew, g.slews.back());
    EXPECT_GE(p.load, g.loads.front());
    EXPECT_LE(p.load, g.loads.back());
    for (double s : g.slews) EXPECT_GE(std::fabs(p.slew - s), 0.05 * s);
    for (double l : g.loads) EXPECT_GE(std::fabs(p.load - l), 0.05 * l);
    smin = std::min(smin, p.slew), smax = std::max(smax, p.slew);
    lmin = std::min(lmin, p.load), lmax = std::max(lmax, p.load);
  }
  // Log-uniform over the whole range: both ends of both axes are reached.
  EXPECT_LT(smin, 10e-12);
  EXPECT_GT(smax, 160e-12);
  EXPECT_LT(lmin, 1.44e-15);
  EXPECT_GT(lmax, 23.04e-15);
  // Fixed seed: the same points again; another arc or seed: other points.
  const auto again = check::sample_points(g, 500, 20261216, "INVx1_ASAP7_75t_R A->Y");
  for (size_t i = 0; i < pts.size(); ++i) EXPECT_TRUE(pts[i].slew == again[i].slew && pts[i].load == again[i].load);
  EXPECT_NE(check::sample_points(g, 1, 20261216, "NAND2xp33_ASAP7_75t_R B->Y")[0].slew, pts[0].slew);
  EXPECT_NE(check::sample_points(g, 1, 7, "INVx1_ASAP7_75t_R A->Y")[0].slew, pts[0].slew);
  EXPECT_FALSE(check::off_index(40e-12 * 1.04, g.slews));
  EXPECT_TRUE(check::off_index(40e-12 * 1.06, g.slews));
}

TEST(CheckMeasures, ParsesMeasLinesAndLeavesFailedOut) {
  const std::string out =
      "xdut.n_y_7   0.7\n  Measurements for Transient Analysis\n\n"
      "r_tin               =   3.25000e-11\n"
      "r_delay_rise        =   failed\n"
      "r_q                 =   -4.30619e-16 from=  2.00000e-11 to=  5.45000e-10\n"
      "r_i_max             =  4.831755e-09 at=  1.645000e-10\n\n"
      "Total analysis time (seconds) = 0.0330479\n"
      "Total DRAM available = 24150.137 MB.\n";
  const auto m = check::parse_measures(out);
  EXPECT_EQ(m.size(), 3u);
  EXPECT_DOUBLE_EQ(m.at("r_tin"), 3.25e-11);
  EXPECT_DOUBLE_EQ(m.at("r_q"), -4.30619e-16);
  EXPECT_FALSE(m.count("r_delay_rise"));
  EXPECT_TRUE(check::parse_measures("no measurements here").empty());
}

TEST(CheckRun, FailedDeckIsKeptWithItsSpiceinit) {
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-fail";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const std::string deck = "* a transient with nothing measured\nV1 a 0 DC 1\nR1 a 0 1k\n.tran 1p 10p\n.print tran v(a)\n.end\n";
  try {
    r.run(deck, "cell X arc A->Y corner TT scenario fresh");
    FAIL() << "a deck without .meas gave measurements";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    for (const char* want : {"cell X arc A->Y corner TT scenario fresh", "no measurements", "[deck ", "deck kept at"})
      EXPECT_NE(m.find(want), std::string::npos) << want << " missing from: " << m;
  }
  const std::string kept = dir + "/failed/" + r.key(deck);
  EXPECT_TRUE(fs::exists(kept + "/deck.sp"));
  EXPECT_TRUE(fs::exists(kept + "/.spiceinit"));
  EXPECT_TRUE(fs::exists(kept + "/error.txt"));
  EXPECT_FALSE(fs::exists(dir + "/cache/" + r.key(deck) + ".out"));  // a failure is not cached
}

TEST(CheckRun, InverterAtOnePoint) {
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-inv";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto t = target(k, "INVx1_ASAP7_75t_R");
  const auto& arc = cell::spec("INVx1_ASAP7_75t_R").arcs.at(0);
  const cell::Point p{14e-12, 3.3e-15};
  const auto cp = check::measure_comb(r, t, arc, fixed_windows(), p);
  EXPECT_EQ(cp.edge[0].in_edge, "rise");
  EXPECT_EQ(cp.edge[0].out_edge, "fall");
  EXPECT_EQ(cp.edge[1].in_edge, "fall");
  EXPECT_EQ(cp.edge[1].out_edge, "rise");
  for (int e = 0; e < 2; ++e) {
    // An x1 inverter at 14 ps / 3.3 fF: delays of a few to tens of ps.
    EXPECT_GT(cp.edge[e].delay, 2e-12);
    EXPECT_LT(cp.edge[e].delay, 60e-12);
    EXPECT_GT(cp.edge[e].transition, 5e-12);
    EXPECT_LT(cp.edge[e].transition, 80e-12);
    EXPECT_EQ(cp.pin[e].pin, "A");
    EXPECT_GT(cp.pin[e].cap, 0.2e-15);
    EXPECT_LT(cp.pin[e].cap, 2e-15);
  }
  EXPECT_EQ(r.runs, 2);  // one deck per input edge
  // The same decks again come from the cache, with the same numbers.
  const auto again = check::measure_comb(r, t, arc, fixed_windows(), p);
  EXPECT_EQ(r.runs, 2);
  EXPECT_EQ(r.hits, 2);
  EXPECT_EQ(again.edge[0].delay, cp.edge[0].delay);
  EXPECT_EQ(again.pin[1].cap, cp.pin[1].cap);
}

TEST(CheckRun, FlopBothDataLevelsGiveOppositeEdges) {
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-ff";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto t = target(k, "DFFHQNx1_ASAP7_75t_R");
  const auto& arc = cell::spec("DFFHQNx1_ASAP7_75t_R").arcs.at(0);
  const cell::Point p{30e-12, 2.5e-15};
  const auto hi = check::measure_ff(r, t, arc, fixed_windows(), p, true);
  const auto lo = check::measure_ff(r, t, arc, fixed_windows(), p, false);
  // QN = !D after the rising clock edge; the stored value was the opposite before it.
  EXPECT_EQ(hi.edge.out_edge, "fall");
  EXPECT_EQ(lo.edge.out_edge, "rise");
  for (auto* f : {&hi, &lo}) {
    EXPECT_EQ(f->edge.in_edge, "rise");
    EXPECT_GT(f->edge.delay, 10e-12);
    EXPECT_LT(f->edge.delay, 200e-12);
    EXPECT_GT(f->edge.transition, 5e-12);
    for (auto& pin : f->pins) {
      EXPECT_GT(pin.cap, 0.2e-15) << pin.pin << " " << pin.edge;
      EXPECT_LT(pin.cap, 2e-15) << pin.pin << " " << pin.edge;
    }
  }
  ASSERT_EQ(hi.pins.size(), 3u);  // clock rise, clock fall, data rise
  ASSERT_EQ(lo.pins.size(), 1u);  // data fall
  EXPECT_EQ(hi.pins[0].pin + hi.pins[0].edge, "CLKrise");
  EXPECT_EQ(hi.pins[1].pin + hi.pins[1].edge, "CLKfall");
  EXPECT_EQ(hi.pins[2].pin + hi.pins[2].edge, "Drise");
  EXPECT_EQ(lo.pins[0].pin + lo.pins[0].edge, "Dfall");
}

TEST(CheckRun, DecksShareNoCharacterisationTemplate) {
  kit::Kit k(kit::default_root());
  const auto t = target(k, "NAND2xp33_ASAP7_75t_R");
  const auto& arc = cell::spec("NAND2xp33_ASAP7_75t_R").arcs.at(1);  // B->Y, A tied high
  const std::string d = check::comb_deck(t, arc, {20e-12, 2e-15}, false, {200e-12, 100e-12});
  // Stimulus computed in the deck from .param values; measured by .meas; side input a DC source.
  EXPECT_NE(d.find("slew*derate/(hi_fall-lo_fall)"), std::string::npos);
  EXPECT_NE(d.find("rising=0"), std::string::npos);
  EXPECT_NE(d.find(".meas tran e_delay_rise"), std::string::npos);
  EXPECT_NE(d.find(".meas tran e_delay_fall"), std::string::npos);
  EXPECT_NE(d.find("VA A 0 DC 0.7"), std::string::npos);
  EXPECT_NE(d.find("VIN B 0 PWL("), std::string::npos);
  EXPECT_EQ(d.find("alter"), std::string::npos);
  EXPECT_EQ(d.find(".ic "), std::string::npos);
}

TEST(CheckRun, ThresholdsAndDerateFromTheHeader) {
  // A header with 20/80 % slew thresholds and a derate of 0.6 (the classic Liberty case): the
  // deck's ramp still gives the point's slew (measured in the deck and judged by the runner, or
  // measure_comb throws), and a transition is the 20-80 % time over 0.6.
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-derate";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto& arc = cell::spec("INVx1_ASAP7_75t_R").arcs.at(0);
  const cell::Point p{40e-12, 5e-15};
  auto t = target(k, "INVx1_ASAP7_75t_R");
  const auto base = check::measure_comb(r, t, arc, fixed_windows(), p);
  for (int e = 0; e < 2; ++e) t.lv.lo[e] = 0.2, t.lv.hi[e] = 0.8;
  t.lv.derate = 0.6;
  const auto other = check::measure_comb(r, t, arc, fixed_windows(), p);
  for (int e = 0; e < 2; ++e) {
    // The full ramp is slew x derate / (hi - lo): 40 ps here against 50 ps, so a little less
    // delay; a transition is now the 20-80 % time over 0.6, between 1.0 (exponential edge) and
    // 1.25 (linear edge) times the 10-90 % time; without the derate it would be 0.63 .. 0.75.
    EXPECT_LT(other.edge[e].delay, base.edge[e].delay) << e;
    EXPECT_GT(other.edge[e].delay, 0.8 * base.edge[e].delay) << e;
    const double ratio = other.edge[e].transition / base.edge[e].transition;
    EXPECT_GT(ratio, 0.95) << e;
    EXPECT_LT(ratio, 1.3) << e;
  }
}

TEST(CheckRun, UnsettledRunFailsNamingCellArcCornerScenarioAndDeck) {
  // 200 fF inside the inverter on Y (the point says 2 fF): the output cannot settle in the
  // window of its point, and is left between the rails.
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-unsettled";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  auto t = target(k, "INVx1_ASAP7_75t_R");
  for (size_t i = 0; i < t.net.lines.size(); ++i)
    if (t.net.lines[i].rfind(".subckt INVx1_ASAP7_75t_R ", 0) == 0) {
      t.net.lines.insert(t.net.lines.begin() + i + 1, "CBIG Y VSS 200e-15");
      break;
    }
  const auto& arc = cell::spec("INVx1_ASAP7_75t_R").arcs.at(0);
  try {
    check::measure_comb(r, t, arc, fixed_windows(), {20e-12, 2e-15});
    FAIL() << "an output that cannot settle was measured";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    for (const char* want : {"cell INVx1_ASAP7_75t_R", "arc A->Y", "corner TT", "scenario fresh", "input rise",
                             "not settled", "[deck ", "deck kept at"})
      EXPECT_NE(m.find(want), std::string::npos) << want << " missing from: " << m;
  }
  int kept = 0;
  for (auto& f : fs::directory_iterator(dir + "/failed")) kept += fs::exists(f.path() / "deck.sp") && fs::exists(f.path() / ".spiceinit");
  EXPECT_EQ(kept, 1);
}

TEST(CheckRun, AnOutputThatDoesNotMoveIsReportedAsNone) {
  // The reference reads the output edge from the run, never from the arc's sense: an arc read
  // on a node that does not switch (here VDD) reports out_edge none, with no numbers.
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-none";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto t = target(k, "INVx1_ASAP7_75t_R");
  auto arc = cell::spec("INVx1_ASAP7_75t_R").arcs.at(0);
  arc.output = "VDD";
  try {
    const auto cp = check::measure_comb(r, t, arc, fixed_windows(), {20e-12, 2e-15});
    for (int e = 0; e < 2; ++e) {
      EXPECT_EQ(cp.edge[e].out_edge, "none");
      EXPECT_TRUE(std::isnan(cp.edge[e].delay));
    }
  } catch (const std::exception& e) {
    FAIL() << e.what();
  }
}

// ---------------------------------------------------------------- settle windows, edges, ties

TEST(CheckWindows, TheRuleIsLinearInLoadWithItsMarginAndFloor) {
  // S from the switching probes, the largest at each probed load over slews and edges; P the
  // largest non-switching one; settle = 1.5 x S(load) + 50 ps, pin = 1.5 x P + 50 ps.
  const std::vector<check::Probe> probes{{5e-12, 1e-15, true, 20e-12, "a"},   {320e-12, 1e-15, true, 10e-12, "b"},
                                         {5e-12, 41e-15, true, 400e-12, "c"}, {320e-12, 41e-15, true, 500e-12, "d"},
                                         {5e-12, 41e-15, false, 90e-12, "e"}, {320e-12, 1e-15, false, 60e-12, "f"}};
  const auto w = check::windows_from(probes);
  EXPECT_DOUBLE_EQ(w.load_lo, 1e-15);
  EXPECT_DOUBLE_EQ(w.load_hi, 41e-15);
  EXPECT_DOUBLE_EQ(w.s_lo, 20e-12);
  EXPECT_DOUBLE_EQ(w.s_hi, 500e-12);
  EXPECT_DOUBLE_EQ(w.p, 90e-12);
  EXPECT_NEAR(w.settle(1e-15), 1.5 * 20e-12 + 50e-12, 1e-18);
  EXPECT_NEAR(w.settle(41e-15), 1.5 * 500e-12 + 50e-12, 1e-18);
  EXPECT_NEAR(w.settle(21e-15), 1.5 * 260e-12 + 50e-12, 1e-18);  // halfway: linear
  EXPECT_NEAR(w.pin(), 1.5 * 90e-12 + 50e-12, 1e-18);
  // Every window is longer than what its probes measured.
  for (auto& p : probes) EXPECT_GT(p.switching ? w.settle(p.load) : w.pin(), p.settle) << p.what;
  // A load without a switching probe, a probe without a settle time: no windows.
  EXPECT_THROW(check::windows_from({{5e-12, 1e-15, true, 20e-12, "a"}, {5e-12, 41e-15, false, 1e-12, "b"}}),
               std::invalid_argument);
  EXPECT_THROW(check::windows_from({{5e-12, 1e-15, true, NAN, "a"}}), std::invalid_argument);
  EXPECT_THROW(check::windows_from({}), std::invalid_argument);
}

TEST(CheckWindows, ACombinationalArcGetsMeasuredWindows) {
  // NOR2xp33 (B->Y, A tied low): the probes run at the largest slew and the smallest and
  // largest loads of the index, both edges.
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-win-comb";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto t = target(k, "NOR2xp33_ASAP7_75t_R");
  const auto& arc = cell::spec("NOR2xp33_ASAP7_75t_R").arcs.at(1);
  const cell::Grid g{{5e-12, 320e-12}, {0.72e-15, 23.04e-15}};
  std::vector<check::Probe> probes;
  const auto w = check::measure_windows(r, t, arc, g, &probes);
  EXPECT_EQ(probes.size(), 4u);  // 2 loads x 2 edges
  EXPECT_EQ(r.runs, 4);          // each probe deck once: the peaks and the ladder crossings together
  for (auto& p : probes) EXPECT_EQ(p.slew, 320e-12);
  // Counted from the input's 50 % point: at the smallest load a little more than the half
  // ramp (200 ps at 320 ps), the largest load hundreds of ps more (an xp33 gate on 23 fF).
  EXPECT_GT(w.s_lo, 200e-12);
  EXPECT_LT(w.s_lo, 400e-12);
  EXPECT_GT(w.s_hi, 100e-12);
  EXPECT_LT(w.s_hi, 3e-9);
  EXPECT_GT(w.s_hi, w.s_lo);
  // ... and a point in between is measured within its window.
  const auto cp = check::measure_comb(r, t, arc, w, {40e-12, 11e-15});
  EXPECT_EQ(cp.edge[0].out_edge, "fall");
  EXPECT_EQ(cp.edge[1].out_edge, "rise");
}

TEST(CheckWindows, AProbeThatNeverSettlesFailsNamingCellArcCornerAndDeck) {
  // 2 pF inside the inverter on Y: not settled within the probe window.
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-win-never";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  auto t = target(k, "INVx1_ASAP7_75t_R");
  for (size_t i = 0; i < t.net.lines.size(); ++i)
    if (t.net.lines[i].rfind(".subckt INVx1_ASAP7_75t_R ", 0) == 0) {
      t.net.lines.insert(t.net.lines.begin() + i + 1, "CBIG Y VSS 2e-12");
      break;
    }
  const auto& arc = cell::spec("INVx1_ASAP7_75t_R").arcs.at(0);
  try {
    check::measure_windows(r, t, arc, {{5e-12, 320e-12}, {0.72e-15, 46.08e-15}});
    FAIL() << "a probe that cannot settle gave windows";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    for (const char* want : {"cell INVx1_ASAP7_75t_R", "arc A->Y", "corner TT", "scenario fresh", "settle probe",
                             "never settles", "[deck ", "deck kept at"})
      EXPECT_NE(m.find(want), std::string::npos) << want << " missing from: " << m;
  }
}

TEST(CheckFlop, FallingEdgeDeckIdlesTheClockHighAndMeasuresItsFall) {
  kit::Kit k(kit::default_root());
  const auto t = target(k, "DFFLQNx2_ASAP7_75t_R");
  const auto& arc = cell::spec("DFFLQNx2_ASAP7_75t_R").arcs.at(0);
  ASSERT_EQ(arc.active, cell::Edge::Fall);
  const std::string d = check::ff_deck(t, arc, {20e-12, 2e-15}, true, {200e-12, 100e-12});
  // The clock idles at VDD (ramping up with it) and its active edge goes to 0 V.
  EXPECT_NE(d.find(".param act=0 ck_idle={act ? 0 : vdd} ck_act={vdd-ck_idle}"), std::string::npos);
  EXPECT_NE(d.find("VCK CLK 0 PWL(0 0 {t_pwr} {ck_idle} {t_c0} {ck_idle}"), std::string::npos);
  EXPECT_NE(d.find("falling_edge"), std::string::npos);
  const std::string r = check::ff_deck(t, cell::spec("DFFHQNx1_ASAP7_75t_R").arcs.at(0), {20e-12, 2e-15}, true,
                                       {200e-12, 100e-12});
  EXPECT_NE(r.find(".param act=1 "), std::string::npos);

  // Run: windows measured on a small index, then both data levels at one point.
  const std::string dir = ::testing::TempDir() + "/mural-check-ffl";
  fs::remove_all(dir);
  check::Runner run(k, dir);
  std::vector<check::Probe> probes;
  const auto w = check::measure_windows(run, t, arc, {{20e-12, 40e-12}, {0.72e-15, 5.76e-15}}, &probes);
  EXPECT_EQ(probes.size(), 16u);  // 2 loads x 2 data levels x 4 windows
  EXPECT_GT(w.s_hi, 1e-12);
  EXPECT_LT(w.s_hi, 1e-9);
  EXPECT_LT(w.p, 1e-9);
  const cell::Point p{30e-12, 2.5e-15};
  const auto hi = check::measure_ff(run, t, arc, w, p, true);
  const auto lo = check::measure_ff(run, t, arc, w, p, false);
  EXPECT_EQ(hi.edge.in_edge, "fall");  // the measured edge is the clock's fall
  EXPECT_EQ(hi.edge.out_edge, "fall");  // QN = !D
  EXPECT_EQ(lo.edge.out_edge, "rise");
  for (auto* f : {&hi, &lo}) {
    EXPECT_GT(f->edge.delay, 10e-12);
    EXPECT_LT(f->edge.delay, 200e-12);
    for (auto& pin : f->pins) {
      EXPECT_GT(pin.cap, 0.2e-15) << pin.pin << " " << pin.edge;
      EXPECT_LT(pin.cap, 3e-15) << pin.pin << " " << pin.edge;
    }
  }
  ASSERT_EQ(hi.pins.size(), 3u);
  EXPECT_EQ(hi.pins[0].pin + hi.pins[0].edge, "CLKrise");
  EXPECT_EQ(hi.pins[1].pin + hi.pins[1].edge, "CLKfall");
}

TEST(CheckFlop, TiedInputsAreDrivenInTheFlopDeck) {
  // A flop arc with inputs it does not toggle (a scan flop's SE low, a set input high): each
  // one a DC source at its level, none left floating; a level other than 0 or 1 is refused.
  kit::Kit k(kit::default_root());
  const auto t = target(k, "DFFHQNx1_ASAP7_75t_R");
  auto arc = cell::spec("DFFHQNx1_ASAP7_75t_R").arcs.at(0);
  arc.ties = {{"SE", 0}, {"SETN", 1}};
  const std::string d = check::ff_deck(t, arc, {20e-12, 2e-15}, false, {200e-12, 100e-12});
  EXPECT_NE(d.find("\nVSE SE 0 DC 0\n"), std::string::npos);
  EXPECT_NE(d.find("\nVSETN SETN 0 DC " + deck::num(t.lv.vdd) + "\n"), std::string::npos);
  arc.ties["X"] = 2;
  EXPECT_THROW(check::ff_deck(t, arc, {20e-12, 2e-15}, false, {200e-12, 100e-12}), std::logic_error);
}

// ---------------------------------------------------------------- latches (issue 15)

TEST(CheckLatch, DToQStartsFromPowerUpWithTheEnableTiedOpen) {
  // A latch's D->Q arc runs on check_comb.sp with the enable at its tie (ArcSpec::ties: CLK=1 on
  // the positive latch, 0 on the negative one) and its state from power-up (.tran ... uic), not
  // an operating point; a gate's arc keeps the operating point.
  kit::Kit k(kit::default_root());
  for (const auto& [cell, level] : {std::pair<std::string, int>{"DHLx1_ASAP7_75t_R", 1}, {"DLLx1_ASAP7_75t_R", 0}}) {
    const auto t = target(k, cell);
    const cell::ArcSpec* dq = nullptr;
    for (auto& a : cell::spec(cell).arcs)
      if (a.kind == cell::Kind::Combinational) dq = &a;
    ASSERT_NE(dq, nullptr) << cell;
    ASSERT_TRUE(dq->latch);
    const std::string d = check::comb_deck(t, *dq, {20e-12, 2e-15}, true, {200e-12, 100e-12});
    EXPECT_NE(d.find("\nVCLK CLK 0 DC " + deck::num(level ? t.lv.vdd : 0.0) + "\n"), std::string::npos) << cell;
    EXPECT_NE(d.find("powerup=1 "), std::string::npos) << cell;
    EXPECT_NE(d.find("0 {t_max} uic\n"), std::string::npos) << cell;
  }
  const auto t = target(k, "INVx1_ASAP7_75t_R");
  const std::string inv = check::comb_deck(t, cell::spec("INVx1_ASAP7_75t_R").arcs.at(0), {20e-12, 2e-15}, true,
                                           {200e-12, 100e-12});
  EXPECT_NE(inv.find("powerup=0 "), std::string::npos);
  EXPECT_NE(inv.find("0 {t_max} \n"), std::string::npos);  // no uic: the operating point
}

TEST(CheckLatch, BothLatchesPassDataWhileOpenAndTheirClockEdgeSwitchesTheOutput) {
  // Real runs: D->Q of the open latch follows D both ways (Q = D); CLK->Q on the opening edge,
  // from the state the flop deck's set-up pulse leaves (the latch closed with the old value
  // stored, D at the new one), switches Q to the new level. The data pin's charge comes from the
  // open latch only (the D->Q deck), the clock's from the flop deck.
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-latch";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  for (const std::string cell : {"DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    const auto t = target(k, cell);
    for (auto& arc : cell::spec(cell).arcs) {
      try {
        if (arc.kind == cell::Kind::Combinational) {
          const auto cp = check::measure_comb(r, t, arc, fixed_windows(), {20e-12, 2e-15});
          EXPECT_EQ(cp.edge[0].out_edge, "rise") << cell;
          EXPECT_EQ(cp.edge[1].out_edge, "fall") << cell;
          for (int e = 0; e < 2; ++e) {
            EXPECT_GT(cp.edge[e].delay, 10e-12) << cell;
            EXPECT_LT(cp.edge[e].delay, 60e-12) << cell;
            EXPECT_EQ(cp.pin[e].pin, "D");
            EXPECT_GT(cp.pin[e].cap, 0.4e-15) << cell;  // open: D drives the storage node too
            EXPECT_LT(cp.pin[e].cap, 0.7e-15) << cell;
          }
        } else {
          for (bool d_high : {true, false}) {
            const auto fp = check::measure_ff(r, t, arc, fixed_windows(), {20e-12, 2e-15}, d_high);
            EXPECT_EQ(fp.edge.in_edge, arc.active == cell::Edge::Rise ? "rise" : "fall") << cell;
            EXPECT_EQ(fp.edge.out_edge, d_high ? "rise" : "fall") << cell;
            EXPECT_GT(fp.edge.delay, 10e-12) << cell;
            EXPECT_LT(fp.edge.delay, 80e-12) << cell;
            for (auto& p : fp.pins) EXPECT_EQ(p.pin, "CLK") << cell;
            EXPECT_EQ(fp.pins.size(), d_high ? 2u : 0u) << cell;
          }
        }
      } catch (const std::exception& e) {
        ADD_FAILURE() << cell << " " << arc.name() << ": " << e.what();
      }
    }
  }
}

// ---------------------------------------------------------------- pins no delay arc toggles

TEST(CheckPin, ChargePinsAreTheConstrainedInputsNoDelayArcToggles) {
  // SDFHx2: CLK (clock-edge arc) and D (its data pin) are toggled by check_ff.sp; SE and SI only
  // by their setup/hold arcs, so they get pin decks, each in its first sensitising state.
  const auto pins = check::charge_pin_arcs(cell::spec("SDFHx2_ASAP7_75t_R"));
  ASSERT_EQ(pins.size(), 2u);
  EXPECT_EQ(pins[0].data, "SE");
  EXPECT_EQ(pins[1].data, "SI");
  const std::map<std::string, int> se{{"D", 1}, {"SI", 0}}, si{{"D", 0}, {"SE", 1}};
  EXPECT_EQ(check::pin_state(pins[0]), se);
  EXPECT_EQ(check::pin_state(pins[1]), si);
  // Every other cell's inputs are toggled by a delay arc: gates, flops, latches (D by D->Q).
  for (const std::string c : {"INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R",
                              "DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"})
    EXPECT_TRUE(check::charge_pin_arcs(cell::spec(c)).empty()) << c;
  // A state that leaves an input undriven, or holds the clock, is refused naming cell and pin.
  auto bad = cell::spec("SDFHx2_ASAP7_75t_R");
  for (auto& a : bad.constraints)
    if (a.data == "SE") a.states.front().erase("SI");
  try {
    check::charge_pin_arcs(bad);
    ADD_FAILURE() << "a state without SI was accepted";
  } catch (const std::logic_error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("cell SDFHx2_ASAP7_75t_R pin SE"), std::string::npos) << m;
    EXPECT_NE(m.find("input SI undriven"), std::string::npos) << m;
  }
  bad = cell::spec("SDFHx2_ASAP7_75t_R");
  for (auto& a : bad.constraints)
    if (a.data == "SI") a.states.front()["CLK"] = 0;
  EXPECT_THROW(check::charge_pin_arcs(bad), std::logic_error);
}

TEST(CheckPin, DeckHoldsTheFirstSensitisingStateAndMovesOnlyThePin) {
  // Pure: the rendered check_pin.sp of SDFHx2's SE and SI.
  kit::Kit k(kit::default_root());
  const auto t = target(k, "SDFHx2_ASAP7_75t_R");
  const auto pins = check::charge_pin_arcs(cell::spec("SDFHx2_ASAP7_75t_R"));
  ASSERT_EQ(pins.size(), 2u);
  const std::string vdd = deck::num(t.lv.vdd);
  const std::string se = check::pin_deck(t, pins[0], {20e-12, 2e-15}, {200e-12, 100e-12});
  const std::string si = check::pin_deck(t, pins[1], {20e-12, 2e-15}, {200e-12, 100e-12});
  // The pin is the only moving input besides the clock's set-up pulse; the state as DC sources.
  EXPECT_NE(se.find("\nVPIN SE 0 PWL(0 0 {t_u0} 0 {t_u0+t_edge} {vdd} {t_f} {vdd} {t_f+ramp_f} 0 {t_r} 0 {t_r+ramp_r} {vdd})\n"),
            std::string::npos);
  EXPECT_NE(se.find("\nVD D 0 DC " + vdd + "\n"), std::string::npos);
  EXPECT_NE(se.find("\nVSI SI 0 DC 0\n"), std::string::npos);
  EXPECT_EQ(se.find("\nVSE "), std::string::npos);
  EXPECT_NE(se.find("measures the pin in: D=1 SI=0."), std::string::npos);
  EXPECT_NE(si.find("\nVPIN SI 0 PWL("), std::string::npos);
  EXPECT_NE(si.find("\nVD D 0 DC 0\n"), std::string::npos);
  EXPECT_NE(si.find("\nVSE SE 0 DC " + vdd + "\n"), std::string::npos);
  EXPECT_EQ(si.find("\nVSI "), std::string::npos);
  for (const std::string* d : {&se, &si}) {
    // The clock: set-up pulse, then idle (rising-edge flop: low); from 0 V everywhere (uic).
    EXPECT_NE(d->find(".param act=1 ck_idle={act ? 0 : vdd}"), std::string::npos);
    EXPECT_NE(d->find("\nVCK CLK 0 PWL(0 0 {t_pwr} {ck_idle} {t_c0} {ck_idle}"), std::string::npos);
    EXPECT_NE(d->find("+ {t_c1} {ck_idle})\n"), std::string::npos);
    EXPECT_NE(d->find(" 0 {t_max} uic\n"), std::string::npos);
    // Ramps from the header's thresholds and derate; the windows as given.
    EXPECT_NE(d->find("ramp_f={slew*derate/(hi_fall-lo_fall)}"), std::string::npos);
    EXPECT_NE(d->find("t_settle=" + deck::num(200e-12) + " t_pin=" + deck::num(100e-12) + " "), std::string::npos);
    // Measured by ngspice's .meas: each edge's charge, current and own slew; the output held.
    for (const char* m : {".meas tran f_q INTEG i(VPIN) FROM={t_f} TO={t_r}", ".meas tran r_q INTEG i(VPIN) FROM={t_r} TO={t_end}",
                          ".meas tran f_in_slew ", ".meas tran r_in_slew ", ".meas tran u_i_end ",
                          ".meas tran o_min MIN v(QN) FROM={t_u0} TO={t_end}"})
      EXPECT_NE(d->find(m), std::string::npos) << m;
    // None of the characterisation's machinery.
    for (const char* no : {"alter", ".ic ", "stop when", ".control", "{{"}) EXPECT_EQ(d->find(no), std::string::npos) << no;
  }
  // The state is states.front(), whatever ties says; a delay arc has no pin deck.
  auto arc = pins[0];
  arc.ties = {{"D", 0}, {"SI", 1}};
  const std::string front = check::pin_deck(t, arc, {20e-12, 2e-15}, {200e-12, 100e-12});
  EXPECT_NE(front.find("\nVD D 0 DC " + vdd + "\n"), std::string::npos);
  EXPECT_THROW(check::pin_deck(t, cell::spec("SDFHx2_ASAP7_75t_R").arcs.at(0), {20e-12, 2e-15}, {200e-12, 100e-12}),
               std::logic_error);
}

TEST(CheckPin, ScanFlopSeAndSiChargeWithTheClockIdle) {
  // Real runs: SE's windows by its own probes on a small index, then SE and SI at one point.
  // Measured (TT fresh, 30 ps, 2.5 fF): SE 0.807 / 0.807 fF rise / fall, SI 0.542 / 0.542 fF
  // (probes: set-up pulse settled at its end, SE up 54 ps, fall 79 ps, rise 67 ps). The
  // characterisation's cell::data_pin_charge at 30 ps: SE 0.797 / 0.797, SI 0.548 / 0.543 fF.
  // Bounds: +-10 % of the measured values.
  kit::Kit k(kit::default_root());
  const std::string dir = ::testing::TempDir() + "/mural-check-pin";
  fs::remove_all(dir);
  check::Runner r(k, dir);
  const auto t = target(k, "SDFHx2_ASAP7_75t_R");
  const auto pins = check::charge_pin_arcs(cell::spec("SDFHx2_ASAP7_75t_R"));
  ASSERT_EQ(pins.size(), 2u);
  std::vector<check::Probe> probes;
  const auto w = check::measure_pin_windows(r, t, pins[0], {{20e-12, 40e-12}, {0.72e-15, 5.76e-15}}, &probes);
  EXPECT_EQ(probes.size(), 8u);  // 2 loads x 4 windows
  // The set-up pulse's output has settled by its end or soon after (S from the pulse's end); the
  // pin current takes some time after each ramp's 50 % point.
  EXPECT_GE(w.s_hi, 0);
  EXPECT_LT(w.s_hi, 1e-9);
  EXPECT_GT(w.p, 1e-12);
  EXPECT_LT(w.p, 1e-9);
  const cell::Point p{30e-12, 2.5e-15};
  const auto se = check::measure_pin(r, t, pins[0], w, p);
  const auto si = check::measure_pin(r, t, pins[1], fixed_windows(), p);
  for (auto* pp : {&se, &si})
    for (int e = 0; e < 2; ++e) {
      EXPECT_EQ(pp->pin[e].edge, e == 0 ? "rise" : "fall");
      EXPECT_EQ(pp->pin[e].slew, p.slew);
      EXPECT_EQ(pp->pin[e].load, p.load);
    }
  EXPECT_EQ(se.pin[0].pin, "SE");
  EXPECT_EQ(si.pin[0].pin, "SI");
  for (int e = 0; e < 2; ++e) {
    EXPECT_GT(se.pin[e].cap, 0.73e-15) << e;
    EXPECT_LT(se.pin[e].cap, 0.89e-15) << e;
    EXPECT_GT(si.pin[e].cap, 0.49e-15) << e;
    EXPECT_LT(si.pin[e].cap, 0.60e-15) << e;
  }
}
