// The judging of a Liberty cell against the independent reference (src/verify/judge): each
// mechanism catches its own fault and leaves the others clean, and nothing missing passes.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "app/common.hh"
#include "cell/library.hh"
#include "check/reference.hh"
#include "liberty/liberty.hh"
#include "verify/judge.hh"

using namespace mural;

namespace {

// An INVx1 with 2x2 tables in ps and fF: cell_rise 10/20 (slew 10 ps) .. 30/40 (slew 100 ps),
// cell_fall half of that; transitions 8/16 .. 24/32 and half of that.
std::string inv_lib(const std::string& sense = "negative_unate", const std::string& time_unit = "1ps",
                    bool with_cell_fall = true) {
  auto table = [](const std::string& name, double k) {
    auto n = [&](double v) { return std::to_string(v * k); };
    return "        " + name + " (t) {\n          index_1 (\"10, 100\");\n          index_2 (\"1, 10\");\n" +
           "          values (\"" + n(10) + ", " + n(20) + "\", \"" + n(30) + ", " + n(40) + "\");\n        }\n";
  };
  return "library (t) {\n  delay_model : table_lookup;\n  time_unit : \"" + time_unit +
         "\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  leakage_power_unit : \"1pW\";\n"
         "  pulling_resistance_unit : \"1kohm\";\n  capacitive_load_unit (1,ff);\n"
         "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n"
         "  output_threshold_pct_fall : 50;\n  slew_lower_threshold_pct_rise : 10;\n  slew_lower_threshold_pct_fall : 10;\n"
         "  slew_upper_threshold_pct_rise : 90;\n  slew_upper_threshold_pct_fall : 90;\n  slew_derate_from_library : 1;\n"
         "  nom_process : 1;\n  nom_temperature : 25;\n  nom_voltage : 0.7;\n"
         "  lu_table_template (t) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (\"10, 100\");\n    index_2 (\"1, 10\");\n  }\n"
         "  cell (INVx1_ASAP7_75t_R) {\n    area : 0.04;\n"
         "    pin (A) {\n      direction : input;\n      capacitance : 0.62;\n      rise_capacitance : 0.60;\n"
         "      fall_capacitance : 0.62;\n    }\n"
         "    pin (Y) {\n      direction : output;\n      function : \"!A\";\n      timing () {\n"
         "        related_pin : \"A\";\n        timing_sense : " + sense + ";\n        timing_type : combinational;\n" +
         table("cell_rise", 1) + (with_cell_fall ? table("cell_fall", 0.5) : "") + table("rise_transition", 0.8) +
         table("fall_transition", 0.4) + "      }\n    }\n  }\n}\n";
}

// Reference at the centre point (55 ps, 5.5 fF), where bilinear lookup gives the mean of the
// four corners: cell_rise 25, cell_fall 12.5, rise_transition 20, fall_transition 10 ps.
check::Reference inv_ref(double scale = 1.0) {
  check::Reference r;
  r.header = {{"cell", "INVx1_ASAP7_75t_R"}, {"scenario", "fresh"}};
  // Input rise: the output falls; input fall: the output rises.
  r.arcs.push_back({"INVx1_ASAP7_75t_R", "A", "Y", "rise", "fall", 55e-12, 5.5e-15, 12.5e-12 * scale, 10e-12 * scale});
  r.arcs.push_back({"INVx1_ASAP7_75t_R", "A", "Y", "fall", "rise", 55e-12, 5.5e-15, 25e-12 * scale, 20e-12 * scale});
  r.pins.push_back({"INVx1_ASAP7_75t_R", "A", "rise", 55e-12, 5.5e-15, 0.60e-15});
  r.pins.push_back({"INVx1_ASAP7_75t_R", "A", "fall", 55e-12, 5.5e-15, 0.62e-15});
  return r;
}

verify::CellJudgement judge(const std::string& lib_text, const check::Reference& ref) {
  return verify::judge_cell(liberty::parse_text(lib_text, "test.lib"), cell::spec("INVx1_ASAP7_75t_R"), ref, "fresh");
}

int outside(const std::vector<verify::Value>& v) {
  int n = 0;
  for (auto& x : v) n += !x.ok;
  return n;
}
int against(const std::vector<verify::Sense>& v) {
  int n = 0;
  for (auto& x : v) n += !x.ok;
  return n;
}

}  // namespace

TEST(Judge, MatchingFileIsCleanOnEveryMechanism) {
  const auto j = judge(inv_lib(), inv_ref());
  EXPECT_EQ(j.values.size(), 4u);  // two edges x (delay, transition)
  EXPECT_EQ(outside(j.values), 0);
  EXPECT_EQ(j.senses.size(), 2u);
  EXPECT_EQ(against(j.senses), 0);
  EXPECT_EQ(j.pins.size(), 2u);
  EXPECT_EQ(outside(j.pins), 0);
  for (auto& v : j.values) EXPECT_NEAR(v.model, v.reference, 1e-15) << v.table;
}

TEST(Judge, ReferenceSlowerByTenPercentIsOutside) {
  // 25 ps against 27.5: 2.5 ps > max(5 %, 2 ps); the small fall values (12.5 ps) stay inside 2 ps.
  const auto j = judge(inv_lib(), inv_ref(1.10));
  EXPECT_GT(outside(j.values), 0);
  EXPECT_EQ(against(j.senses), 0);
}

TEST(Judge, SwappedRiseAndFallCaughtByValuesNotBySense) {
  std::string t = inv_lib();
  for (auto [a, b] : {std::pair<std::string, std::string>{"cell_rise", "cell_fall"}, {"rise_transition", "fall_transition"}}) {
    t.replace(t.find(a), a.size(), "@@");
    t.replace(t.find(b), b.size(), a);
    t.replace(t.find("@@"), 2, b);
  }
  const auto j = judge(t, inv_ref());
  EXPECT_EQ(outside(j.values), 4);
  EXPECT_EQ(against(j.senses), 0);
}

TEST(Judge, WrongTimingSenseCaughtBySenseNotByValues) {
  const auto j = judge(inv_lib("positive_unate"), inv_ref());
  EXPECT_EQ(against(j.senses), 2);
  EXPECT_EQ(outside(j.values), 0);
}

TEST(Judge, TimeUnitOffByThousandCaughtByValues) {
  const auto j = judge(inv_lib("negative_unate", "1ns"), inv_ref());
  EXPECT_EQ(outside(j.values), 4);
}

TEST(Judge, MissingTableIsAnErrorNotAPass) {
  EXPECT_THROW(judge(inv_lib("negative_unate", "1ps", false), inv_ref()), std::runtime_error);
}

TEST(Judge, OutputThatDidNotSwitchFailsTheSenseAndTheValues) {
  auto r = inv_ref();
  r.arcs[0].out_edge = "none";
  const auto j = judge(inv_lib(), r);
  EXPECT_EQ(against(j.senses), 1);
  // The file claims an edge (negative_unate) the run did not produce: that edge's delay and
  // transition at the point are outside (issue 15, the latch-enable-inverted plant); the other
  // edge's two values are judged as before and pass.
  ASSERT_EQ(j.values.size(), 4u);
  EXPECT_EQ(outside(j.values), 2);
  for (auto& v : j.values)
    if (!v.ok) EXPECT_TRUE(std::isnan(v.reference)) << v.table;
}

// ---------------------------------------------------------------- pins no delay arc toggles

namespace {

// An SDFHx2 with a 2x2 CLK->QN arc and the input capacitances given (fF, rise = fall), the
// comment mural char writes (corner, scenario, dVth).
std::string sdfh_lib(double se, double si) {
  auto table = [](const std::string& name) {
    return "        " + name + " (t) {\n          index_1 (\"10, 100\");\n          index_2 (\"1, 10\");\n" +
           "          values (\"30, 40\", \"50, 60\");\n        }\n";
  };
  auto pin = [](const std::string& name, double c) {
    const std::string v = std::to_string(c);
    return "    pin (" + name + ") {\n      direction : input;\n      capacitance : " + v + ";\n      rise_capacitance : " + v +
           ";\n      fall_capacitance : " + v + ";\n" + (name == "CLK" ? "      clock : true;\n" : "") + "    }\n";
  };
  return "library (t) {\n  comment : \"mural: cell=SDFHx2_ASAP7_75t_R corner=TT scenario=fresh dvth_mv=0\";\n"
         "  delay_model : table_lookup;\n  time_unit : \"1ps\";\n"
         "  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  leakage_power_unit : \"1pW\";\n"
         "  pulling_resistance_unit : \"1kohm\";\n  capacitive_load_unit (1,ff);\n"
         "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n"
         "  output_threshold_pct_fall : 50;\n  slew_lower_threshold_pct_rise : 10;\n  slew_lower_threshold_pct_fall : 10;\n"
         "  slew_upper_threshold_pct_rise : 90;\n  slew_upper_threshold_pct_fall : 90;\n  slew_derate_from_library : 1;\n"
         "  nom_process : 1;\n  nom_temperature : 25;\n  nom_voltage : 0.7;\n"
         "  lu_table_template (t) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (\"10, 100\");\n    index_2 (\"1, 10\");\n  }\n"
         "  cell (SDFHx2_ASAP7_75t_R) {\n    area : 0.3;\n" +
         pin("CLK", 0.46) + pin("D", 0.51) + pin("SE", se) + pin("SI", si) +
         "    pin (QN) {\n      direction : output;\n      timing () {\n"
         "        related_pin : \"CLK\";\n        timing_sense : non_unate;\n        timing_type : rising_edge;\n" +
         table("cell_rise") + table("cell_fall") + table("rise_transition") + table("fall_transition") +
         "      }\n    }\n  }\n}\n";
}

// The reference's SE and SI rows (check_pin.sp), as mural check writes them: one point, both edges.
check::Reference sdfh_ref(double se, double si) {
  check::Reference r;
  r.header = {{"cell", "SDFHx2_ASAP7_75t_R"}, {"corner", "TT"}, {"scenario", "fresh"}, {"dvth_mv", "0"},
              {"points", "1"},   {"seed", "1"},       {"netlist", "/kit/netlist/asap7sc7p5t_28_R.sp"}};
  for (const std::string e : {"rise", "fall"}) {
    r.pins.push_back({"SDFHx2_ASAP7_75t_R", "SE", e, 105e-12, 75e-15, se * 1e-15});
    r.pins.push_back({"SDFHx2_ASAP7_75t_R", "SI", e, 105e-12, 75e-15, si * 1e-15});
  }
  return r;
}

}  // namespace

TEST(Judge, PinsNoDelayArcTogglesAreJudgedOnTheirCapacitance) {
  // SE and SI have no delay arc: their rows (from check_pin.sp) are judged like any pin's,
  // rise_capacitance and fall_capacitance within 5 % of the reference.
  const auto& spec = cell::spec("SDFHx2_ASAP7_75t_R");
  const auto lib = liberty::parse_text(sdfh_lib(1.0, 0.55), "sdfh.lib");
  // Just inside: the file 4.9 % off the reference either way.
  auto j = verify::judge_cell(lib, spec, sdfh_ref(1.0 / 1.049, 0.55 / 0.951), "fresh");
  ASSERT_EQ(j.pins.size(), 4u);
  EXPECT_EQ(outside(j.pins), 0);
  for (auto& v : j.pins) EXPECT_TRUE(v.arc == "SE" || v.arc == "SI") << v.arc;
  // Just past: 5.1 % off.
  j = verify::judge_cell(lib, spec, sdfh_ref(1.0 / 1.051, 0.55), "fresh");
  EXPECT_EQ(outside(j.pins), 2);  // SE rise and fall
  j = verify::judge_cell(lib, spec, sdfh_ref(1.0, 0.55 / 0.949), "fresh");
  EXPECT_EQ(outside(j.pins), 2);  // SI rise and fall
}

TEST(Judge, VerifyBuildReportsThePinsNoDelayArcToggles) {
  // mural verify-build on a run holding the Liberty and the reference: a `pin` line for SE and SI
  // on each edge, met within 5 %, MISS past it (the other figures of the build are misses here:
  // nothing else is in the run).
  const std::string run = ::testing::TempDir() + "/mural-verify-scan-pins";
  for (const auto& [se_lib, verdict] : {std::pair<double, std::string>{1.04, "met"}, {1.06, "MISS"}}) {
    std::filesystem::remove_all(run);
    std::filesystem::create_directories(run + "/char");
    std::filesystem::create_directories(run + "/check");
    std::ofstream(app::lib_path(run, "SDFHx2_ASAP7_75t_R", "TT", "fresh")) << sdfh_lib(se_lib, 0.55);
    std::ofstream(check::reference_path(run, "SDFHx2_ASAP7_75t_R", "TT", "fresh")) << check::to_text(sdfh_ref(1.0, 0.55));
    ::testing::internal::CaptureStdout();
    const int rc = app::cmd_verify_build({{"run", run}, {"cell", "SDFHx2_ASAP7_75t_R"}, {"corner", "TT"},
                                          {"scenario", "fresh"}, {"points", "1"}});
    const std::string out = ::testing::internal::GetCapturedStdout();
    EXPECT_EQ(rc, 1);
    for (const std::string pin : {"SE", "SI"})
      for (const std::string e : {"rise", "fall"}) {
        const std::string head = "| pin | SDFHx2_ASAP7_75t_R TT fresh " + pin + " " + e + "_capacitance: 1 reference runs, worst ";
        const size_t at = out.find(head);
        ASSERT_NE(at, std::string::npos) << head << " not in:\n" << out;
        const std::string line = out.substr(at, out.find('\n', at) - at);
        const std::string want = pin == "SI" ? "met" : verdict;
        EXPECT_NE(line.find("| " + want + " |"), std::string::npos) << line;
      }
  }
}
