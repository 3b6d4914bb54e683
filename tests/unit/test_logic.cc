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

// An input's PWL at time x, linearly interpolated.
double pwl_at(const std::vector<std::pair<double, double>>& pts, double x) {
  if (x <= pts.front().first) return pts.front().second;
  for (size_t i = 1; i < pts.size(); ++i)
    if (x <= pts[i].first)
      return pts[i - 1].second + (x - pts[i - 1].first) / (pts[i].first - pts[i - 1].first) *
                                     (pts[i].second - pts[i - 1].second);
  return pts.back().second;
}

// What a cell of logic `cell` does to the stimulus of plan p, as a logic model switching
// instantly when an input crosses VDD / 2: a flop takes next_state on its clocked_on edge, a
// latch follows data_in while its enable is true; the state starts at 0. The waveform of the
// real cell's logic, independent of the plan's expectations (the plan may be a planted one).
spice::Result behave(const logic::Plan& p, const catalogue::Cell& cell) {
  spice::Result r;
  auto& t = r.vecs["time"];
  for (double x = 0; x <= p.tstop; x += 0.5e-12) t.push_back(x);
  std::sort(t.begin(), t.end());
  const auto& st = *cell.state;
  const catalogue::Expr on(st.clocked_on), next(st.next_state);
  std::map<std::string, catalogue::Expr> fn;
  for (auto& o : cell.outputs()) fn[o] = catalogue::Expr(cell.pin(o).function);
  bool state = false, was_on = false;
  for (size_t i = 0; i < t.size(); ++i) {
    std::map<std::string, bool> in;
    for (auto& [pin, pts] : p.pwl) in[pin] = pwl_at(pts, t[i]) >= kVdd / 2;
    const bool is_on = on.eval(in);
    if (st.group == "latch" ? is_on : (is_on && !was_on && i > 0)) state = next.eval(in);
    was_on = is_on;
    auto b = in;
    b[st.iq] = state;
    b[st.iqn] = !state;
    for (auto& [o, f] : fn) {
      std::string name = "v(";
      for (char ch : o) name += static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
      r.vecs[name + ")"].push_back(f.eval(b) ? kVdd : 0.0);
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

TEST(Logic, LatchPlanOpensOnEveryVectorFromBothStates) {
  for (const char* name : {"DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    const auto& c = real().cell(name);
    const auto p = logic::plan(c, kVdd);
    const bool high = std::string(name) == "DHLx1_ASAP7_75t_R";
    EXPECT_TRUE(p.sequential) << name;
    EXPECT_TRUE(p.latch) << name;
    EXPECT_EQ(p.clock, "CLK") << name;
    EXPECT_EQ(p.active_rise, high) << name;
    EXPECT_EQ(p.data, std::vector<std::string>{"D"}) << name;
    const int open = high ? 1 : 0;
    // The enable starts closed: low for an active-high latch, high for an active-low one.
    EXPECT_EQ(p.pwl.at("CLK")[1].second, open ? 0.0 : kVdd) << name;
    for (auto& [pin, pts] : p.pwl) {
      EXPECT_EQ(pts.front().second, 0.0) << pin;  // every node starts at 0 V
      for (size_t i = 1; i < pts.size(); ++i) EXPECT_GT(pts[i].first, pts[i - 1].first) << pin;
    }
    // Every data vector opened on from both stored states (the de Bruijn order over 2 vectors).
    for (int s : {0, 1})
      for (const char* v : {"D=0", "D=1"}) EXPECT_EQ(p.coverage.count({s, v}), 1u) << name << " " << s << " " << v;
    EXPECT_EQ(p.coverage.count({-1, "D=0"}), 1u) << name;  // the power-up step
    // 5 steps of 6 phases, the 2 closed phases of the first unjudged (state unknown), one more
    // closed data move after the last step.
    ASSERT_EQ(p.checks.size(), 5u * 6 - 2 + 1) << name;
    int opens = 0, follows = 0, closes = 0, closed_holds = 0, rises = 0, falls = 0;
    std::set<int> steps_against;  // steps with a closed hold whose D differs from the stored state
    for (auto& ch : p.checks) {
      // The output is the stored state in every window (Q = IQ).
      EXPECT_EQ(ch.expected.at("Q"), ch.state_after) << name << " " << ch.event;
      // The PWL sits at the window's levels at its end (and through a switch's window).
      for (auto& [pin, lv] : ch.inputs) {
        EXPECT_DOUBLE_EQ(pwl_at(p.pwl.at(pin), ch.t1), lv * kVdd) << name << " " << ch.event << " " << pin;
        if (ch.capture) EXPECT_DOUBLE_EQ(pwl_at(p.pwl.at(pin), ch.t0), lv * kVdd) << name << " " << ch.event;
      }
      if (ch.capture) {
        // Transparent: IQ = data_in = D with the latch open.
        EXPECT_EQ(ch.inputs.at("CLK"), open) << name << " " << ch.event;
        EXPECT_EQ(ch.state_after, ch.inputs.at("D")) << name << " " << ch.event;
        if (ch.event.find("opens") != std::string::npos) {
          ++opens;
          EXPECT_EQ(ch.event, std::string("CLK ") + (high ? "rise" : "fall") + " (opens: transparent)");
        } else {
          ++follows;
          EXPECT_NE(ch.state_before, ch.state_after) << name << " " << ch.event;
          rises += ch.state_after == 1;
          falls += ch.state_after == 0;
        }
      } else {
        EXPECT_EQ(ch.inputs.at("CLK"), 1 - open) << name << " " << ch.event;
        EXPECT_EQ(ch.state_before, ch.state_after) << name << " " << ch.event;
        EXPECT_GE(ch.state_before, 0) << name << " " << ch.event;  // nothing judged at an unknown state
        EXPECT_NEAR(ch.t1 - ch.t0, logic::Timing{}.phase, 1e-15) << name;  // a hold: the whole phase
        if (ch.event.find("closes") != std::string::npos) {
          ++closes;
        } else {
          ++closed_holds;
          if (ch.inputs.at("D") != ch.state_before) steps_against.insert(ch.step);
        }
      }
    }
    EXPECT_EQ(opens, 5) << name;
    EXPECT_EQ(follows, 10) << name;
    EXPECT_EQ(closes, 5) << name;
    EXPECT_EQ(closed_holds, 4 * 2 + 1) << name;
    // Transparency both ways, in every step: D moved to the other value and back while open.
    EXPECT_EQ(rises, 5) << name;
    EXPECT_EQ(falls, 5) << name;
    // Every judged step (and the tail) holds against data of the other value while closed.
    EXPECT_EQ(steps_against, (std::set<int>{1, 2, 3, 4, 5})) << name;
  }
}

TEST(Logic, LatchOfTheRightPolarityPassesEveryWindow) {
  for (const char* name : {"DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"}) {
    const auto& c = real().cell(name);
    logic::Outcome o;
    o.plan = logic::plan(c, kVdd);
    o.rows = logic::judge(o.plan, behave(o.plan, c), kVdd);
    const auto f = logic::failures(c, "TT", o);
    EXPECT_TRUE(f.empty()) << name << ": " << (f.empty() ? "" : f[0]);
  }
}

TEST(Logic, PlantedLatchEnableFailsNamingCellAndVector) {
  // DHLx1 written enable "!CLK": the real latch (open while CLK is high) contradicts it.
  const auto& good = real().cell("DHLx1_ASAP7_75t_R");
  const auto cat = planted("logic-latch-enable", "cell (DHLx1", "enable : \"CLK\"", "enable : \"!CLK\"");
  const auto& bad = cat.cell("DHLx1_ASAP7_75t_R");
  logic::Outcome o;
  o.plan = logic::plan(bad, kVdd);
  EXPECT_FALSE(o.plan.active_rise);
  o.rows = logic::judge(o.plan, behave(o.plan, good), kVdd);
  const auto f = logic::failures(bad, "TT", o);
  ASSERT_FALSE(f.empty());
  EXPECT_NE(f[0].find("cell DHLx1_ASAP7_75t_R corner TT: output Q at input vector CLK="), std::string::npos) << f[0];
  EXPECT_NE(f[0].find(" D="), std::string::npos) << f[0];
}

TEST(Logic, LatchThatCapturesWhileClosedFails) {
  // A cell transparent at both enable levels (a buffer): every closed hold against the other
  // data value fails, and no opening or follow does.
  const auto& c = real().cell("DHLx1_ASAP7_75t_R");
  auto buffer = c;
  buffer.state->clocked_on = "CLK + !CLK";
  logic::Outcome o;
  o.plan = logic::plan(c, kVdd);
  o.rows = logic::judge(o.plan, behave(o.plan, buffer), kVdd);
  const auto f = logic::failures(c, "TT", o);
  ASSERT_FALSE(f.empty());
  for (auto& r : o.rows)
    if (!r.ok()) {
      EXPECT_FALSE(r.check.capture) << r.check.event;
      EXPECT_NE(r.check.event.find("(closed: holds)"), std::string::npos) << r.check.event;
    }
  EXPECT_NE(f[0].find("(closed: holds)"), std::string::npos) << f[0];
  EXPECT_NE(f[0].find("held"), std::string::npos) << f[0];
}

TEST(Logic, LatchPlanRefusesWhatItCannotDrive) {
  auto c = real().cell("DHLx1_ASAP7_75t_R");
  c.state->clocked_on = "CLK * D";
  EXPECT_THROW(logic::plan(c, kVdd), logic::Error);
  c = real().cell("DHLx1_ASAP7_75t_R");
  c.state->next_state = "D * IQ";
  EXPECT_THROW(logic::plan(c, kVdd), logic::Error);
  c = real().cell("DHLx1_ASAP7_75t_R");
  c.state->clear = "!D";
  EXPECT_THROW(logic::plan(c, kVdd), logic::Error);
}

TEST(Logic, ScanFlopPlanCoversEveryVectorFromBothStates) {
  const auto& c = real().cell("SDFHx2_ASAP7_75t_R");
  const auto p = logic::plan(c, kVdd);
  EXPECT_TRUE(p.sequential);
  EXPECT_FALSE(p.latch);
  EXPECT_EQ(p.clock, "CLK");
  EXPECT_TRUE(p.active_rise);
  EXPECT_EQ(p.data, (std::vector<std::string>{"D", "SE", "SI"}));
  // 8 data vectors, each captured after every other: from both stored states.
  int judged_pairs = 0;
  for (int s : {0, 1})
    for (int k = 0; k < 8; ++k) {
      const std::string v = "D=" + std::to_string(k >> 2) + " SE=" + std::to_string((k >> 1) & 1) +
                            " SI=" + std::to_string(k & 1);
      EXPECT_GE(p.coverage.count({s, v}), 1u) << s << " " << v;
      judged_pairs += p.coverage.count({s, v});
    }
  EXPECT_EQ(judged_pairs, 16);
  int captures = 0;
  for (auto& ch : p.checks) {
    if (!ch.capture) continue;
    ++captures;
    // QN = IQN = next_state = !(SE ? SI : D).
    const int mux = ch.inputs.at("SE") ? ch.inputs.at("SI") : ch.inputs.at("D");
    EXPECT_EQ(ch.expected.at("QN"), 1 - mux) << logic::vector_text(ch.inputs, p.inputs);
  }
  EXPECT_EQ(captures, 8 * 8 + 1);
  // The flop's own logic on the stimulus passes every window.
  logic::Outcome o;
  o.plan = p;
  o.rows = logic::judge(p, behave(p, c), kVdd);
  const auto f = logic::failures(c, "TT", o);
  EXPECT_TRUE(f.empty()) << (f.empty() ? "" : f[0]);
}

TEST(Logic, ComparedWithAShippedLatch) {
  const std::string ok = R"LIB(library (x) {
    cell (DHLx1_ASAP7_75t_R) {
      pin (Q) { direction : output; function : "P"; }
      pin (CLK) { direction : input; clock : true; }
      pin (D) { direction : input; }
      latch (P, PN) { data_in : "D"; enable : "CLK"; }
    }
  })LIB";
  const auto& c = real().cell("DHLx1_ASAP7_75t_R");
  int compared = 0;
  for (auto& k : logic::compare_shipped(c, liberty::parse_text(ok, "ok.lib"))) {
    EXPECT_TRUE(k.equal) << k.what << ": " << k.detail;
    compared += k.what == "latch enable" || k.what == "latch data_in";
  }
  EXPECT_EQ(compared, 2);
  std::string bad = ok;
  bad.replace(bad.find("\"CLK\""), 5, "\"!CLK\"");
  int differ = 0;
  for (auto& k : logic::compare_shipped(c, liberty::parse_text(bad, "bad.lib")))
    if (!k.equal) {
      ++differ;
      EXPECT_EQ(k.what, "latch enable");
      EXPECT_EQ(k.detail, "differ at CLK=0: 0 against 1");
    }
  EXPECT_EQ(differ, 1);
  // A shipped ff where the catalogue has a latch.
  std::string ff = ok;
  ff.replace(ff.find("latch (P, PN) { data_in : \"D\"; enable : \"CLK\"; }"),
             std::string("latch (P, PN) { data_in : \"D\"; enable : \"CLK\"; }").size(),
             "ff (P, PN) { next_state : \"D\"; clocked_on : \"CLK\"; }");
  bool group_differs = false;
  for (auto& k : logic::compare_shipped(c, liberty::parse_text(ff, "ff.lib")))
    if (k.what == "state group") group_differs = !k.equal && k.catalogue == "latch" && k.shipped == "ff";
  EXPECT_TRUE(group_differs);
}
