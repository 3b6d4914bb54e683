// mural stress (src/stress) without ngspice: the stressed-fraction integration and its crossings,
// the toggle count and the class rule on synthetic waveforms, the seeded sequences, the stimulus
// plan, the pMOS terminals of a netlist, and the report's reader on good, malformed and incomplete
// files. The simulations run in the ctest entry stress_signoff (tests/signoff/stress.sh).
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <sstream>

#include "catalogue/catalogue.hh"
#include "stress/report.hh"
#include "stress/stress.hh"

using namespace mural;
using namespace mural::stress;

namespace {

constexpr double kVdd = 0.7, kVth = 0.3;

const catalogue::Catalogue& real() {
  static const catalogue::Catalogue c = catalogue::read(std::string(MURAL_SOURCE_DIR) + "/cells/catalogue.lib");
  return c;
}

// A square wave of period T between 0 and VDD, low for duty_low of each period (at mid-rail),
// ramps of `edge` centred on the transitions, on ngspice-like non-uniform time points (fine on the
// ramps, coarse and uneven between them).
struct Wave {
  std::vector<double> t, v;
};
Wave square(double T, int periods, double edge, double duty_low = 0.5) {
  const double up = duty_low * T, e = edge;
  auto level = [&](double x) {
    const double p = std::fmod(x, T);
    if (p < e / 2) return kVdd * (0.5 - p / e);
    if (p <= up - e / 2) return 0.0;
    if (p < up + e / 2) return kVdd * ((p - up) / e + 0.5);
    if (p <= T - e / 2) return kVdd;
    return kVdd * (0.5 + (T - p) / e);
  };
  std::vector<double> t;
  for (int k = 0; k < periods; ++k) {
    const double t0 = k * T;
    for (double x = t0 + 7e-12; x < t0 + T; x += 37e-12) t.push_back(x);
    for (int i = 0; i <= 8; ++i) {
      t.push_back(t0 + up - e / 2 + e * i / 8);
      t.push_back(t0 + T - e / 2 + e * i / 8);
    }
  }
  t.push_back(0);
  std::sort(t.begin(), t.end());
  Wave w;
  for (double x : t)
    if (x <= periods * T && (w.t.empty() || x > w.t.back() + 1e-16)) {
      w.t.push_back(x);
      w.v.push_back(level(x));
    }
  return w;
}

std::string write(const std::string& name, const std::string& text) {
  const std::string p = ::testing::TempDir() + "/mural-stress-" + name + ".tsv";
  std::ofstream(p) << text;
  return p;
}

const char* const kGood =
    "# cell=X\n# corner=TT\n# seed=1\n# cycles=32\n# period_ps=1000\n# signal_probability=0.5\n"
    "# toggle_rate=0.5\n# vth_mv=299\n# rule=r\n# devices=2\n"
    "device\tmodel\tgate_net\tclass\ttoggles_per_cycle\tstressed_fraction\tever_stressed\tdrain_net\tsource_net\n"
    "M1\tpmos_rvt\tCLK\tclock\t2\t0.5\t1\tVDD\t4\n"
    "M2\tpmos_rvt\tB\tstatic\t0\t0\t0\tY\tVDD\n";

// The reader's message for a file, "" when it reads.
std::string read_error(const std::string& name, const std::string& text) {
  try {
    read_report(write(name, text));
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

std::string replaced(std::string s, const std::string& from, const std::string& to) {
  const auto at = s.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return s.replace(at, from.size(), to);
}

}  // namespace

// ---------------------------------------------------------------- the fraction

TEST(Stress, GateAtVddIsNeverStressed) {
  const std::vector<double> t{0, 1e-12, 5e-10, 1e-9}, high(4, kVdd);
  bool ever = true;
  EXPECT_EQ(stressed_fraction(t, high, high, high, kVth, 0, 1e-9, &ever), 0.0);
  EXPECT_FALSE(ever);
}

TEST(Stress, GateAtZeroWithSourceAtVddIsAlwaysStressed) {
  const std::vector<double> t{0, 3e-12, 1e-9}, zero(3, 0.0), high(3, kVdd);
  bool ever = false;
  EXPECT_DOUBLE_EQ(stressed_fraction(t, zero, zero, high, kVth, 0, 1e-9, &ever), 1.0);
  EXPECT_TRUE(ever);
  // A discharged source (both channel terminals at 0 V): no stress, whatever the gate.
  EXPECT_EQ(stressed_fraction(t, zero, zero, zero, kVth, 0, 1e-9), 0.0);
}

TEST(Stress, SquareGateAtHalfDutyGivesHalf) {
  const double T = 1e-9;
  const auto g = square(T, 20, 20e-12);
  const std::vector<double> vdd(g.t.size(), kVdd), low(g.t.size(), 0.0);
  // Source is the higher terminal: VDD on the drain side gives the same figure.
  const double a = stressed_fraction(g.t, g.v, low, vdd, kVth, 0, 20 * T);
  const double b = stressed_fraction(g.t, g.v, vdd, low, kVth, 0, 20 * T);
  EXPECT_NEAR(a, 0.5, 0.01);
  EXPECT_DOUBLE_EQ(a, b);
  // At 25 % low the figure follows.
  const auto q = square(T, 20, 20e-12, 0.25);
  const std::vector<double> qvdd(q.t.size(), kVdd), qlow(q.t.size(), 0.0);
  EXPECT_NEAR(stressed_fraction(q.t, q.v, qlow, qvdd, kVth, 0, 20 * T), 0.25, 0.01);
}

TEST(Stress, CrossingInsideAStepIsInterpolated) {
  // f = -1 at 0, +1 at 1, +1 at 2: positive from the zero at 0.5 on -> 1.5 of 2.
  const std::vector<double> t{0, 1, 2};
  EXPECT_DOUBLE_EQ(positive_fraction(t, {-1, 1, 1}, 0, 2), 0.75);
  // Uneven values: zero at 1/4 of the step (f from -1 to 3).
  EXPECT_DOUBLE_EQ(positive_fraction(t, {-1, 3, 3}, 0, 2), (0.75 + 1) / 2);
  // Falling: positive up to the zero at 0.8 of the second step.
  EXPECT_DOUBLE_EQ(positive_fraction(t, {4, 4, -1}, 0, 2), (1 + 0.8) / 2);
  // Window ends inside steps are interpolated: [0.25, 0.75] of -1..1 is positive over [0.5, 0.75].
  EXPECT_DOUBLE_EQ(positive_fraction(t, {-1, 1, 1}, 0.25, 0.75), 0.5);
  // The same through the device rule: V(s) - V(g) - |Vth| crossing 0 mid-step.
  const std::vector<double> vg{0.7, 0.1, 0.1}, vs(3, 0.7), vd(3, 0.0);
  // s = -0.3 at 0, +0.3 at 1: zero at 0.5.
  EXPECT_NEAR(stressed_fraction(t, vg, vd, vs, kVth, 0, 2), 0.75, 1e-12);
}

TEST(Stress, WindowOutsideTheRunIsRefused) {
  const std::vector<double> t{0, 1}, f{1, 1};
  EXPECT_THROW(positive_fraction(t, f, -1, 1), Error);
  EXPECT_THROW(positive_fraction(t, f, 0, 2), Error);
  EXPECT_THROW(positive_fraction(t, f, 1, 1), Error);
  EXPECT_THROW(positive_fraction(t, {1}, 0, 1), Error);
}

// ---------------------------------------------------------------- toggles and class

TEST(Stress, TogglesAndClass) {
  const double T = 1e-9;
  const auto g = square(T, 17, 20e-12);
  EXPECT_EQ(toggles(g.t, g.v, kVdd, T / 4, 16 * T + T / 4), 32);  // 16 cycles, from a quiet point
  EXPECT_EQ(toggles(g.t, g.v, kVdd, 0, 16 * T), 31);  // the fall centred on the window's end crosses after it
  EXPECT_EQ(classify(32 / 16.0), "clock");
  // A data-like gate: one change every other cycle.
  // Value k = (k / 2) % 2 over cycle k: changes at the starts of cycles 2, 4, ..., 14 inside the
  // window (a ramp over [kT, kT + 20 ps]); the one at 16T starts at the window's end.
  auto lv = [](int k) { return (k / 2) % 2 ? kVdd : 0.0; };
  std::vector<double> t{0}, v{lv(0)};
  for (int k = 1; k <= 17; ++k) {
    t.push_back(k * T);
    v.push_back(lv(k - 1));
    t.push_back(k * T + 20e-12);
    v.push_back(lv(k));
  }
  const int n = toggles(t, v, kVdd, 0, 16 * T);
  EXPECT_EQ(n, 7);
  EXPECT_EQ(classify(n / 16.0), "data");
  // A glitch that never crosses both thresholds is no toggle; a constant gate is static.
  EXPECT_EQ(toggles({0, 1, 2, 3}, {kVdd, 0.4, kVdd, kVdd}, kVdd, 0, 3), 0);
  EXPECT_EQ(toggles({0, 1, 2}, {0, 0, 0}, kVdd, 0, 2), 0);
  EXPECT_EQ(classify(0), "static");
  EXPECT_EQ(classify(1.49), "data");
  EXPECT_EQ(classify(kClockToggles), "clock");
}

// ---------------------------------------------------------------- sequences and plan

TEST(Stress, SequenceIsSeededExactPerBlockAndAPrefix) {
  const auto one = sequences(20261216, 1, 2, 64, 16);
  ASSERT_EQ(one.size(), 1u);
  const auto& a = one[0];
  ASSERT_EQ(a.size(), 66u);
  EXPECT_EQ(one, sequences(20261216, 1, 2, 64, 16));
  for (int b = 0; b < 4; ++b) EXPECT_EQ(std::accumulate(a.begin() + 2 + 16 * b, a.begin() + 2 + 16 * (b + 1), 0), 8);
  const auto longer = sequences(20261216, 1, 2, 128, 16);
  EXPECT_TRUE(std::equal(a.begin(), a.end(), longer[0].begin()));
  EXPECT_NE(one, sequences(20261217, 1, 2, 64, 16));
  const double tr = toggle_rate(a, 2);
  EXPECT_GT(tr, 0.2);
  EXPECT_LT(tr, 0.8);
  EXPECT_DOUBLE_EQ(toggle_rate({0, 1, 1, 0, 0}, 1), 2.0 / 4);
  EXPECT_THROW(sequences(1, 1, 2, 40, 16), Error);
  // Two inputs: each vector 4 times per block of 16, so each input half ones; not the same sequence.
  const auto two = sequences(20261216, 2, 2, 64, 16);
  ASSERT_EQ(two.size(), 2u);
  EXPECT_NE(two[0], two[1]);
  for (int b = 0; b < 4; ++b) {
    int count[4] = {0, 0, 0, 0};
    for (int k = 2 + 16 * b; k < 2 + 16 * (b + 1); ++k) ++count[2 * two[0][k] + two[1][k]];
    for (int c : count) EXPECT_EQ(c, 4) << "block " << b;
  }
  // Five inputs: blocks of 32, each vector once.
  EXPECT_EQ(block_length(5, 16), 32);
  EXPECT_EQ(block_length(1, 16), 16);
  EXPECT_THROW(sequences(1, 5, 2, 48, 16), Error);
  EXPECT_TRUE(sequences(1, 0, 2, 32, 16).empty());
}

TEST(Stress, PlanDrivesClockAndDataAndHolds) {
  const auto& dff = real().cell("DFFHQNx1_ASAP7_75t_R");
  const Workload w;
  const auto p = plan(dff, kVdd, 32, 20261216, {}, w);
  EXPECT_EQ(p.clocks, std::vector<std::string>{"CLK"});
  EXPECT_EQ(p.data, std::vector<std::string>{"D"});
  EXPECT_DOUBLE_EQ(p.t_meas0, w.t_cycle0() + 2 * w.period);
  EXPECT_DOUBLE_EQ(p.tstop, w.t_cycle0() + 34 * w.period);
  // The clock: two edges per cycle, the first rising at T/4 of cycle 0.
  const auto& ck = p.pwl.at("CLK");
  EXPECT_EQ(ck.size(), 2 + 4 * 34u);
  EXPECT_DOUBLE_EQ(ck[2].first, w.t_cycle0() + w.period / 4);
  // Held: a constant level, no edge after power-up.
  const auto& nand = real().cell("NAND2xp33_ASAP7_75t_R");
  const auto h = plan(nand, kVdd, 32, 20261216, parse_hold("B=1"), w);
  EXPECT_EQ(h.pwl.at("B").size(), 2u);
  EXPECT_DOUBLE_EQ(h.pwl.at("B")[1].second, kVdd);
  EXPECT_GT(h.pwl.at("A").size(), 2u);
  EXPECT_THROW(plan(dff, kVdd, 32, 1, parse_hold("CLK=1"), w), Error);  // the clock is not held
  EXPECT_THROW(plan(nand, kVdd, 32, 1, parse_hold("C=1"), w), Error);
  EXPECT_THROW(parse_hold("B=2"), Error);
  EXPECT_THROW(parse_hold("B"), Error);
  EXPECT_THROW(parse_hold("B=1,B=0"), Error);
}

TEST(Stress, PmosTerminalsAndNets) {
  kit::CellNetlist net;
  net.name = "CELLX";
  net.ports = {"VSS", "VDD", "A", "Y"};
  net.devices = {{"M0", "N_M0_d", "N_M0_g", "VSS", "VSS", "nmos_rvt", 2e-8, 1},
                 {"M1", "VDD", "N_M1_g", "N_M1_s", "VDD", "pmos_rvt", 2e-8, 1}};
  net.lines = {"x_PM_CELLX%A vss A N_M0_g N_M1_g N_A_1 PM_CELLX%A", "x_PM_CELLX%Y vss Y N_M0_d N_M1_s PM_CELLX%Y"};
  const auto d = pmos_devices(net);
  ASSERT_EQ(d.size(), 1u);
  EXPECT_EQ(d[0].name, "M1");
  EXPECT_EQ(d[0].gate_net, "A");
  EXPECT_EQ(d[0].drain_net, "VDD");
  EXPECT_EQ(d[0].source_net, "Y");
  EXPECT_EQ(d[0].vg, "v(xdut.n_m1_g)");
  EXPECT_EQ(d[0].vd, "v(vdd)");
  net.devices.pop_back();
  EXPECT_THROW(pmos_devices(net), Error);
}

// ---------------------------------------------------------------- the reader

TEST(StressReport, ReadsAGoodFile) {
  const auto r = read_report(write("good", kGood));
  EXPECT_EQ(r.key("cell"), "X");
  ASSERT_EQ(r.rows.size(), 2u);
  EXPECT_DOUBLE_EQ(r.device("M1").stressed_fraction, 0.5);
  EXPECT_EQ(r.device("M2").cls, "static");
  EXPECT_FALSE(r.device("M2").ever_stressed);
  EXPECT_EQ(r.device("M1").source_net, "4");
}

TEST(StressReport, MissingDeviceNamesFileAndDevice) {
  const auto r = read_report(write("missing", kGood));
  try {
    r.device("M7");
    FAIL() << "no throw";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("mural-stress-missing.tsv"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("M7"), std::string::npos) << e.what();
  }
}

TEST(StressReport, MalformedOrIncompleteFilesNameTheLine) {
  struct Case {
    std::string name, text, want;
  };
  const std::string g = kGood;
  const std::vector<Case> cases{
      {"badheader", replaced(g, "# seed=1", "#seed 1"), "line 3: header line"},
      {"nokey", replaced(g, "# vth_mv=299\n", ""), "line 10: header lacks # vth_mv"},
      {"columns", replaced(g, "\tclass\t", "\tkind\t"), "line 11: column line"},
      {"fields", replaced(g, "\t0.5\t1\tVDD\t4", "\t0.5\t1\tVDD"), "line 12: 8 fields"},
      {"number", replaced(g, "\t0.5\t1\t", "\t0.5x\t1\t"), "line 12 stressed_fraction: '0.5x' is not a number"},
      {"range", replaced(g, "\t0.5\t1\t", "\t1.5\t1\t"), "line 12: stressed_fraction 1.5 outside [0, 1]"},
      {"class", replaced(g, "\tstatic\t", "\tstuck\t"), "line 13: class 'stuck'"},
      {"twice", replaced(g, "M2\t", "M1\t"), "line 13: device M1 twice"},
      {"truncated", g.substr(0, g.find("M2\t")), "line 12: 1 device rows, the header says devices=2"},
      {"nocolumns", g.substr(0, g.find("device\t")), "no column line"},
      {"empty", replaced(g, "\nM2", "\n\nM2"), "line 13: empty line"},
  };
  for (auto& c : cases) {
    const std::string e = read_error(c.name, c.text);
    EXPECT_NE(e.find(c.want), std::string::npos) << c.name << ": " << e;
    EXPECT_NE(e.find("mural-stress-" + c.name + ".tsv"), std::string::npos) << c.name << ": " << e;
  }
  EXPECT_NE(read_error("nofile-unwritten", "").find("line"), std::string::npos);
  try {
    read_report(::testing::TempDir() + "/mural-stress-does-not-exist.tsv");
    FAIL() << "no throw";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("cannot read"), std::string::npos);
  }
}

TEST(StressReport, WhatIsWrittenReadsBack) {
  const auto& nand = real().cell("NAND2xp33_ASAP7_75t_R");
  Outcome o;
  o.plan = plan(nand, kVdd, 32, 7, {}, {});
  o.seed = 7;
  o.vth = 0.3;
  o.vdd = kVdd;
  o.history = {{32, 0.004, "M2", 0.5, 0.5}};
  for (auto name : {"M2", "M3"}) {
    DeviceResult d;
    d.dev = {name, "pmos_rvt", name[1] == '2' ? "A" : "B", "Y", "VDD", "v(xdut.a)", "v(y)", "v(vdd)"};
    d.fraction = 0.5;
    d.toggles_per_cycle = 0.5;
    d.cls = "data";
    d.ever = true;
    o.devices.push_back(d);
  }
  Context ctx{"NAND2xp33_ASAP7_75t_R", "TT", "", "x.sp", "n.sp", 25, 1, {}};
  const auto r = read_report(write("roundtrip", report_tsv(ctx, o)));
  EXPECT_EQ(r.key("seed"), "7");
  EXPECT_EQ(r.key("cycles"), "32");
  EXPECT_EQ(r.rows.size(), 2u);
  EXPECT_EQ(r.device("M3").gate_net, "B");
  const std::string md = report_md(ctx, o);
  EXPECT_NE(md.find("WC (alpha 0.75)"), std::string::npos);
  EXPECT_NE(md.find("| M2 | 0.375 | 0.25 | 0.125 |"), std::string::npos) << md;
}
