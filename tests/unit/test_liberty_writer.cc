#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "liberty/liberty.hh"

namespace lib = mural::liberty;

namespace {

std::string case_path(const std::string& name) {
  return std::string(MURAL_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

// 3x3 table, SI, with non-round values so that digits matter.
lib::Table table(const std::vector<double>& i1, const std::vector<double>& i2, double base) {
  lib::Table t;
  t.index_1 = i1;
  t.index_2 = i2;
  t.values.resize(i1.size(), i2.size());
  for (size_t r = 0; r < i1.size(); ++r)
    for (size_t c = 0; c < i2.size(); ++c)
      t.values(r, c) = base * (1.0 + 0.1234567 * r + 0.7654321 * c * c);
  return t;
}

const std::vector<double> kSlew = {5e-12, 20e-12, 80e-12};
const std::vector<double> kLoad = {1e-15, 4e-15, 16e-15};

lib::Library make_library() {
  lib::Library l;
  l.name = "mural_writer_test";
  l.header = lib::read_header(case_path("header.lib"));
  l.comments = {"Mural writer test library"};
  std::vector<lib::PgPin> pg = {{"VDD", "primary_power", "VDD"},
                                {"VSS", "primary_ground", "VSS"}};

  lib::Cell inv;
  inv.name = "INVx1_TEST";
  inv.area = 0.04374;
  inv.pg_pins = pg;
  inv.comment = "characterised by mural */ test";
  lib::Pin a;
  a.name = "A";
  a.direction = "input";
  a.capacitance = 0.61e-15;
  a.rise_capacitance = 0.62e-15;
  a.fall_capacitance = 0.6e-15;
  lib::Pin y;
  y.name = "Y";
  y.direction = "output";
  y.function = "!A";
  y.max_capacitance = 46.08e-15;
  lib::TimingArc ay{"A", "negative_unate", "combinational", {}, ""};
  ay.tables["cell_rise"] = table(kSlew, kLoad, 11.1e-12);
  ay.tables["cell_fall"] = table(kSlew, kLoad, 9.87e-12);
  ay.tables["rise_transition"] = table(kSlew, kLoad, 7.3e-12);
  ay.tables["fall_transition"] = table(kSlew, kLoad, 6.1e-12);
  y.timing.push_back(ay);
  inv.pins = {y, a};

  lib::Cell dff;
  dff.name = "DFFHQNx1_TEST";
  dff.area = 0.2916;
  dff.pg_pins = pg;
  dff.ff = lib::Ff{"IQ", "IQN", "CLK", "D"};
  lib::Pin clk;
  clk.name = "CLK";
  clk.direction = "input";
  clk.clock = true;
  clk.capacitance = 0.52e-15;
  lib::Pin d;
  d.name = "D";
  d.direction = "input";
  d.capacitance = 0.55e-15;
  lib::TimingArc setup{"CLK", "", "setup_rising", {}, ""};
  setup.tables["rise_constraint"] = table(kSlew, kSlew, 13.3e-12);
  setup.tables["fall_constraint"] = table(kSlew, kSlew, 17.7e-12);
  lib::TimingArc hold{"CLK", "", "hold_rising", {}, ""};
  hold.tables["rise_constraint"] = table(kSlew, kSlew, -3.3e-12);
  hold.tables["fall_constraint"] = table(kSlew, kSlew, -4.4e-12);
  d.timing = {setup, hold};
  // min_pulse_width on the clock: 1-D tables on the clock transition, unconditional.
  lib::TimingArc mpw{"CLK", "", "min_pulse_width", {}, ""};
  for (auto [name, base] : {std::pair{"rise_constraint", 30.3e-12}, std::pair{"fall_constraint", 25.7e-12}}) {
    lib::Table& t = mpw.tables[name];
    t.index_1 = kSlew;  // index_2 empty: values one column
    t.values = table(kSlew, {kLoad[0]}, base).values;
  }
  clk.timing = {mpw};
  lib::Pin qn;
  qn.name = "QN";
  qn.direction = "output";
  qn.function = "IQN";
  lib::TimingArc cq{"CLK", "non_unate", "rising_edge", {}, ""};
  cq.tables["cell_rise"] = table(kSlew, kLoad, 25.4e-12);
  cq.tables["cell_fall"] = table(kSlew, kLoad, 23.2e-12);
  cq.tables["rise_transition"] = table(kSlew, kLoad, 8.8e-12);
  cq.tables["fall_transition"] = table(kSlew, kLoad, 7.7e-12);
  qn.timing.push_back(cq);
  dff.pins = {qn, clk, d};

  l.cells = {inv, dff};
  return l;
}

std::string write_temp(const std::string& name, const std::string& text) {
  std::string path = testing::TempDir() + name;
  std::ofstream(path) << text;
  return path;
}

std::string run(const std::string& cmd, const std::string& log) {
  std::system((cmd + " > " + log + " 2>&1").c_str());
  std::ifstream in(log);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

bool on_path(const char* tool) {
  return std::system((std::string("command -v ") + tool + " >/dev/null 2>&1").c_str()) == 0;
}

}  // namespace

TEST(LibertyWriter, RoundTrip) {
  lib::Library l = make_library();
  std::string text = lib::write_library(l);
  lib::Group g = lib::parse_text(text, "written.lib");
  lib::Header h = lib::read_header(g);
  EXPECT_EQ(h.library_name, "mural_writer_test");
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_EQ(h.capacitive_load_unit, "1,pf");
  EXPECT_EQ(h.slew_lower_threshold_pct_rise, 20);
  EXPECT_EQ(h.nom_voltage, 0.75);
  EXPECT_EQ(h.default_operating_conditions, "tc_0p75v_40c");
  // Templates are named by a digest of their axes: one per distinct kind and index.
  int delay = 0, constraint = 0;
  for (const auto* t : g.find_all("lu_table_template")) {
    delay += t->args.at(0).rfind("delay_template_3x3_", 0) == 0;
    constraint += t->args.at(0).rfind("constraint_template_3x3_", 0) == 0;
  }
  EXPECT_EQ(delay, 1);
  EXPECT_EQ(constraint, 1);
  // ... and the 1-D min_pulse_width template: variable_1 constrained_pin_transition only.
  int mpw_templates = 0;
  for (const auto* t : g.find_all("lu_table_template"))
    if (t->args.at(0).rfind("constraint_template_3_", 0) == 0) {
      ++mpw_templates;
      EXPECT_EQ(t->attr("variable_1")->value, "constrained_pin_transition");
      EXPECT_EQ(t->attr("variable_2"), nullptr);
    }
  EXPECT_EQ(mpw_templates, 1);
  EXPECT_EQ(g.find_all("lu_table_template").size(), 3u);
  EXPECT_EQ(lib::read_timing_arcs(g, h, "DFFHQNx1_TEST", "CLK", "CLK", "min_pulse_width").size(), 1u);

  for (const lib::Cell& c : l.cells)
    for (const lib::Pin& p : c.pins)
      for (const lib::TimingArc& arc : p.timing)
        for (const auto& [name, want] : arc.tables) {
          SCOPED_TRACE(c.name + "/" + p.name + " " + arc.timing_type + " " + name);
          lib::Table got = lib::read_timing_table(g, h, c.name, p.name, arc.related_pin,
                                                  arc.timing_type, name);
          ASSERT_EQ(got.values.rows(), want.values.rows());
          ASSERT_EQ(got.values.cols(), want.values.cols());
          for (size_t k = 0; k < want.index_1.size(); ++k)
            EXPECT_NEAR(got.index_1[k], want.index_1[k], 1e-6 * std::abs(want.index_1[k]));
          for (size_t k = 0; k < want.index_2.size(); ++k)
            EXPECT_NEAR(got.index_2[k], want.index_2[k], 1e-6 * std::abs(want.index_2[k]));
          for (long r = 0; r < want.values.rows(); ++r)
            for (long col = 0; col < want.values.cols(); ++col)
              EXPECT_NEAR(got.values(r, col), want.values(r, col),
                          1e-6 * std::abs(want.values(r, col)));
        }
  EXPECT_NEAR(lib::read_pin_capacitance(g, h, "INVx1_TEST", "A"), 0.61e-15, 1e-21);
  const lib::Group& dff = g.child("cell", "DFFHQNx1_TEST", g.file);
  const lib::Group* ff = dff.find("ff");
  ASSERT_NE(ff, nullptr);
  EXPECT_EQ(ff->args, (std::vector<std::string>{"IQ", "IQN"}));
  EXPECT_EQ(ff->attr("clocked_on")->value, "CLK");
  EXPECT_EQ(dff.find("pin", "CLK")->attr("clock")->value, "true");
  EXPECT_EQ(dff.find_all("pg_pin").size(), 2u);
  // NaN attributes are omitted.
  EXPECT_EQ(dff.find("pin", "D")->attr("max_capacitance"), nullptr);
  EXPECT_EQ(dff.find("pin", "D")->attr("rise_capacitance"), nullptr);
  // Timing group attribute order: related_pin, timing_sense, timing_type.
  const lib::Group* t = dff.find("pin", "QN")->find("timing");
  ASSERT_GE(t->attrs.size(), 3u);
  EXPECT_EQ(t->attrs[0].name, "related_pin");
  EXPECT_EQ(t->attrs[1].name, "timing_sense");
  EXPECT_EQ(t->attrs[2].name, "timing_type");
}

TEST(LibertyWriter, RejectsBadTables) {
  lib::Library l = make_library();
  l.cells[0].pins[0].timing[0].tables["cell_rise"].index_2.pop_back();
  EXPECT_THROW(lib::write_library(l), lib::Error);
  l = make_library();
  l.cells[0].pins[0].timing[0].tables["rise_power"] = table(kSlew, kLoad, 1);
  EXPECT_THROW(lib::write_library(l), lib::Error);
}

TEST(LibertyWriter, OpenStaReadsWithoutWarnings) {
  ASSERT_TRUE(on_path("sta")) << "sta not on PATH: the check cannot run";
  std::string lib_path = write_temp("mural_writer.lib", lib::write_library(make_library()));
  std::string tcl = write_temp("mural_writer.tcl",
                               "read_liberty " + lib_path + "\n"
                               "puts \"cells=[llength [get_lib_cells mural_writer_test/*]]\"\n");
  std::string log = run("sta -no_init -exit " + tcl, testing::TempDir() + "mural_sta.log");
  EXPECT_NE(log.find("cells=2"), std::string::npos) << log;
  EXPECT_EQ(log.find("Warning"), std::string::npos) << log;
  EXPECT_EQ(log.find("Error"), std::string::npos) << log;
}

TEST(LibertyWriter, YosysReadsWithoutWarnings) {
  ASSERT_TRUE(on_path("yosys")) << "yosys not on PATH: the check cannot run";
  std::string lib_path = write_temp("mural_writer_y.lib", lib::write_library(make_library()));
  std::string log = run("yosys -p \"read_liberty -lib " + lib_path + "\"",
                        testing::TempDir() + "mural_yosys.log");
  EXPECT_NE(log.find("Imported 2 cell types"), std::string::npos) << log;
  EXPECT_EQ(log.find("Warning"), std::string::npos) << log;
  EXPECT_EQ(log.find("ERROR"), std::string::npos) << log;
}
