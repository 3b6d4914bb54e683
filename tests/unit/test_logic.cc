// mural logic (src/logic/logic_sim.hh) without ngspice: the stimulus plan, the judging of
// waveforms (ideal ones built from the plan, and planted wrong ones), the pin check against a
// netlist, and the Boolean comparison with a shipped library. The simulations themselves run
// in the ctest entries logic_catalogue_every_corner and logic_planted_catalogue (CMakeLists.txt).
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include "catalogue/catalogue.hh"
#include "logic/logic_sim.hh"

using namespace mural;

namespace {

const std::string kCat = std::string(MURAL_SOURCE_DIR) + "/cells/catalogue.lib";
constexpr double kVdd = 0.7;

const catalogue::Catalogue& real() {
  static const catalogue::Catalogue c = catalogue::read(kCat);
  return c;
}

std::string slurp(const std::string& p) {
  std::ifstream f(p);
  std::stringstream s;
  s << f.rdbuf();
  return s.str();
}

// A copy of the real catalogue with `from` replaced by `to` once, after `after`.
catalogue::Catalogue planted(const std::string& name, const std::string& after, const std::string& from,
                             const std::string& to) {
  std::string text = slurp(kCat);
  const size_t at = text.find(from, text.find(after));
  EXPECT_NE(at, std::string::npos);
  text.replace(at, from.size(), to);
  const std::string path = ::testing::TempDir() + "/" + name + ".lib";
  std::ofstream(path) << text;
  return catalogue::read(path);
}

// The waveform of a cell that does exactly what the plan expects: each output at the rail the
// next judged window wants, switching instantly between windows.
spice::Result ideal(const logic::Plan& p, double flip_at = -1) {
  spice::Result r;
  auto& t = r.vecs["time"];
  for (double x = 0; x <= p.tstop; x += 0.5e-12) t.push_back(x);
  for (auto& ch : p.checks) t.push_back(ch.t0), t.push_back(ch.t1);
  std::sort(t.begin(), t.end());
  t.erase(std::unique(t.begin(), t.end()), t.end());
  for (auto& o : p.outputs) {
    std::string name = "v(";
    for (char ch : o) name += static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    auto& v = r.vecs[name + ")"];
    for (double x : t) {
      // The window holding x, else the last one before it.
      const logic::Check* at = &p.checks.front();
      for (auto& ch : p.checks) {
        if (ch.t0 <= x && x <= ch.t1) { at = &ch; break; }
        if (ch.t1 < x) at = &ch;
      }
      int e = at->expected.at(o);
      if (flip_at >= 0 && x >= flip_at) e = 1 - e;
      v.push_back(e * kVdd);
    }
  }
  return r;
}

}  // namespace

TEST(Logic, DeBruijnHasEveryOrderedPairOnce) {
  for (int n = 1; n <= 8; ++n) {
    const auto s = logic::de_bruijn2(n);
    ASSERT_EQ(s.size(), static_cast<size_t>(n * n + 1)) << n;
    std::set<std::pair<int, int>> pairs;
    for (size_t i = 0; i + 1 < s.size(); ++i) pairs.insert({s[i], s[i + 1]});
    EXPECT_EQ(pairs.size(), static_cast<size_t>(n * n)) << n;
  }
}

TEST(Logic, CombinationalPlanIsEveryVector) {
  const auto& c = real().cell("NAND2xp33_ASAP7_75t_R");
  const auto p = logic::plan(c, kVdd);
  EXPECT_FALSE(p.sequential);
  ASSERT_EQ(p.checks.size(), 4u);
  const int want[4] = {1, 1, 1, 0};  // A B = 00 01 10 11
  for (int k = 0; k < 4; ++k) {
    EXPECT_EQ(p.checks[k].expected.at("Y"), want[k]);
    EXPECT_EQ(p.checks[k].inputs.at("A"), k >> 1);
    EXPECT_EQ(p.checks[k].inputs.at("B"), k & 1);
    EXPECT_GT(p.checks[k].t0, 0);
    EXPECT_LT(p.checks[k].t1, p.tstop);
  }
  for (auto& [pin, pts] : p.pwl) {
    EXPECT_EQ(pts.front().second, 0.0) << pin;  // every node starts at 0 V
    for (size_t i = 1; i < pts.size(); ++i) EXPECT_GT(pts[i].first, pts[i - 1].first) << pin;
  }
}

TEST(Logic, FlopPlanCoversEveryStateAndVector) {
  for (const char* name : {"DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R"}) {
    const auto& c = real().cell(name);
    const auto p = logic::plan(c, kVdd);
    EXPECT_TRUE(p.sequential);
    EXPECT_EQ(p.clock, "CLK");
    EXPECT_EQ(p.active_rise, std::string(name) == "DFFHQNx1_ASAP7_75t_R") << name;
    // The clock idles low for a rising-edge flop, high for a falling-edge one.
    EXPECT_EQ(p.pwl.at("CLK")[1].second, p.active_rise ? 0.0 : kVdd) << name;
    for (int s : {0, 1})
      for (const char* v : {"D=0", "D=1"}) EXPECT_GE(p.coverage.count({s, v}), 1u) << name << " " << s << " " << v;
    int captures = 0, holds = 0;
    for (auto& ch : p.checks) {
      captures += ch.capture;
      holds += !ch.capture;
      // QN = IQN with IQN = next_state = !D at a capture.
      if (ch.capture) {
        EXPECT_EQ(ch.expected.at("QN"), 1 - ch.inputs.at("D")) << name;
      } else {
        EXPECT_EQ(ch.state_before, ch.state_after) << name;
      }
    }
    EXPECT_EQ(captures, 5) << name;  // de Bruijn over 2 vectors
    EXPECT_EQ(holds, 5 * 3 - 1) << name;  // no hold judged before the first capture
  }
}

TEST(Logic, IdealWaveformsPass) {
  for (auto& c : real().cells) {
    logic::Outcome o;
    o.plan = logic::plan(c, kVdd);
    o.rows = logic::judge(o.plan, ideal(o.plan), kVdd);
    EXPECT_EQ(o.rows.size(), o.plan.checks.size() * o.plan.outputs.size()) << c.name;
    EXPECT_TRUE(logic::failures(c, "TT", o).empty()) << c.name;
  }
}

TEST(Logic, PlantedWrongFunctionFailsNamingCellAndVector) {
  // NAND2xp33 written "!(A + B)": the real NAND2's waveform contradicts it at A=0 B=1 and A=1 B=0.
  const auto& good = real().cell("NAND2xp33_ASAP7_75t_R");
  const auto cat = planted("logic-nand-as-nor", "cell (NAND2xp33", "!(A * B)", "!(A + B)");
  const auto& bad = cat.cell("NAND2xp33_ASAP7_75t_R");
  logic::Outcome o;
  o.plan = logic::plan(bad, kVdd);
  o.rows = logic::judge(o.plan, ideal(logic::plan(good, kVdd)), kVdd);
  const auto f = logic::failures(bad, "TT", o);
  ASSERT_EQ(f.size(), 2u);
  EXPECT_NE(f[0].find("NAND2xp33_ASAP7_75t_R"), std::string::npos) << f[0];
  EXPECT_NE(f[0].find("input vector A=0 B=1"), std::string::npos) << f[0];
  EXPECT_NE(f[1].find("input vector A=1 B=0"), std::string::npos) << f[1];
}

TEST(Logic, PlantedWrongNextStateFailsNamingCellAndVector) {
  const auto& good = real().cell("DFFHQNx1_ASAP7_75t_R");
  const auto cat = planted("logic-dff-d", "cell (DFFHQNx1", "next_state : \"!D\"", "next_state : \"D\"");
  const auto& bad = cat.cell("DFFHQNx1_ASAP7_75t_R");
  logic::Outcome o;
  o.plan = logic::plan(bad, kVdd);
  o.rows = logic::judge(o.plan, ideal(logic::plan(good, kVdd)), kVdd);
  const auto f = logic::failures(bad, "TT", o);
  ASSERT_FALSE(f.empty());
  EXPECT_NE(f[0].find("DFFHQNx1_ASAP7_75t_R"), std::string::npos) << f[0];
  EXPECT_NE(f[0].find("input vector CLK=1 D=0"), std::string::npos) << f[0];
  EXPECT_NE(f[0].find("next_state \"D\""), std::string::npos) << f[0];
}

TEST(Logic, OutputBetweenRailsIsNotALevel) {
  const auto& c = real().cell("INVx1_ASAP7_75t_R");
  logic::Outcome o;
  o.plan = logic::plan(c, kVdd);
  auto r = ideal(o.plan);
  // Half-way through the second vector's window, the output sits at 0.2 V (29 % of VDD).
  const auto& ch = o.plan.checks.at(1);
  auto& t = r.vecs.at("time");
  auto& v = r.vecs.at("v(y)");
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] > (ch.t0 + ch.t1) / 2 && t[i] < ch.t1) v[i] = 0.2;
  o.rows = logic::judge(o.plan, r, kVdd);
  const auto f = logic::failures(c, "TT", o);
  ASSERT_EQ(f.size(), 1u);
  EXPECT_EQ(o.rows.at(1).verdict(), "NOT-A-LEVEL");
  EXPECT_NE(f[0].find("input vector A=1"), std::string::npos) << f[0];
  EXPECT_NE(f[0].find("not a logic value"), std::string::npos) << f[0];
  // Within 10 % of a rail is a level: 0.065 V is 0.
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] > (ch.t0 + ch.t1) / 2 && t[i] < ch.t1) v[i] = 0.065;
  EXPECT_EQ(logic::judge(o.plan, r, kVdd).at(1).observed, 0);
}

TEST(Logic, HoldGlitchOfAFlopFails) {
  // A capture on the inactive edge: the output flips for good in the middle of a hold phase.
  const auto& c = real().cell("DFFHQNx1_ASAP7_75t_R");
  logic::Outcome o;
  o.plan = logic::plan(c, kVdd);
  const logic::Check* hold = nullptr;
  for (auto& ch : o.plan.checks)
    if (ch.event == "CLK fall (no capture)") { hold = &ch; break; }
  ASSERT_NE(hold, nullptr);
  o.rows = logic::judge(o.plan, ideal(o.plan, (hold->t0 + hold->t1) / 2), kVdd);
  const auto f = logic::failures(c, "TT", o);
  ASSERT_FALSE(f.empty());
  EXPECT_NE(f[0].find("CLK fall (no capture)"), std::string::npos) << f[0];
}

TEST(Logic, PinsAgainstTheNetlistBothWays) {
  kit::CellNetlist net;
  net.name = "NAND2xp33_ASAP7_75t_R";
  net.ports = {"VSS", "VDD", "A", "B", "Y"};
  EXPECT_NO_THROW(logic::check_pins(real().cell("NAND2xp33_ASAP7_75t_R"), net, kCat));
  // A catalogue row naming a pin the netlist lacks.
  auto c = real().cell("NAND2xp33_ASAP7_75t_R");
  c.pins[1].name = "C";
  try {
    logic::check_pins(c, net, kCat);
    FAIL() << "no error";
  } catch (const logic::Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("cell (NAND2xp33_ASAP7_75t_R)"), std::string::npos) << m;
    EXPECT_NE(m.find("line"), std::string::npos) << m;
    EXPECT_NE(m.find("pin (C)"), std::string::npos) << m;
  }
  // A netlist port the catalogue row lacks.
  net.ports.push_back("SE");
  try {
    logic::check_pins(real().cell("NAND2xp33_ASAP7_75t_R"), net, kCat);
    FAIL() << "no error";
  } catch (const logic::Error& e) {
    EXPECT_NE(std::string(e.what()).find("port SE"), std::string::npos) << e.what();
  }
}

TEST(Logic, SameFunctionOverEveryAssignment) {
  std::string w;
  EXPECT_TRUE(logic::same_function(catalogue::Expr("!(A * B)"), catalogue::Expr("(!A) + (!B)"), {}, &w));
  EXPECT_FALSE(logic::same_function(catalogue::Expr("!(A * B)"), catalogue::Expr("!(A + B)"), {}, &w));
  EXPECT_EQ(w, "A=0 B=1: 1 against 0");
  // The shipped state variable renamed onto the catalogue's.
  EXPECT_TRUE(logic::same_function(catalogue::Expr("IQN"), catalogue::Expr("P"), {{"P", "IQN"}}, &w));
  EXPECT_FALSE(logic::same_function(catalogue::Expr("IQN"), catalogue::Expr("P"), {}, &w));
  // A variable one side ignores still counts: A and A + (B * !B) are equal, A and B are not.
  EXPECT_TRUE(logic::same_function(catalogue::Expr("A"), catalogue::Expr("A + (B * !B)"), {}, &w));
  EXPECT_FALSE(logic::same_function(catalogue::Expr("A"), catalogue::Expr("B"), {}, &w));
}

TEST(Logic, ComparedWithAShippedCell) {
  const std::string ok = R"LIB(library (x) {
    cell (DFFHQNx1_ASAP7_75t_R) {
      pin (QN) { direction : output; function : "P"; }
      pin (CLK) { direction : input; clock : true; }
      pin (D) { direction : input; }
      ff (P, PN) { clocked_on : "(CLK)"; next_state : "(!D)"; }
    }
  })LIB";
  const auto& c = real().cell("DFFHQNx1_ASAP7_75t_R");
  for (auto& k : logic::compare_shipped(c, liberty::parse_text(ok, "ok.lib")))
    EXPECT_TRUE(k.equal) << k.what << ": " << k.detail;
  std::string bad = ok;
  bad.replace(bad.find("(!D)"), 4, "D");
  int differ = 0;
  for (auto& k : logic::compare_shipped(c, liberty::parse_text(bad, "bad.lib")))
    if (!k.equal) {
      ++differ;
      EXPECT_EQ(k.what, "ff next_state");
      EXPECT_EQ(k.detail, "differ at D=0: 1 against 0");
    }
  EXPECT_EQ(differ, 1);
  // A cell the shipped library lacks, and a pin it lacks.
  const auto none = logic::compare_shipped(real().cell("INVx1_ASAP7_75t_R"), liberty::parse_text(ok, "ok.lib"));
  ASSERT_EQ(none.size(), 1u);
  EXPECT_FALSE(none[0].equal);
}
