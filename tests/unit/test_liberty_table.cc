#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>

#include "liberty/liberty.hh"

namespace lib = mural::liberty;

namespace {

std::string case_path(const std::string& name) {
  return std::string(MURAL_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

lib::Table make_3x2() {
  lib::Table t;
  t.index_1 = {1, 2, 4};
  t.index_2 = {10, 20};
  t.values.resize(3, 2);
  t.values << 1, 2,
              3, 5,
              7, 11;
  return t;
}

}  // namespace

// Expected values worked out by hand from the OpenSTA Table2 formula.
TEST(LibertyTable, BilinearLookup) {
  lib::Table t = make_3x2();
  EXPECT_NEAR(t.lookup(1.5, 15), 2.75, 1e-12);  // centre of the first cell
  EXPECT_NEAR(t.lookup(3, 12), 5.6, 1e-12);     // second row interval
  EXPECT_NEAR(t.lookup(4, 20), 11, 1e-12);      // last corner
  EXPECT_NEAR(t.lookup(2, 10), 3, 1e-12);       // interior grid point
}

TEST(LibertyTable, LinearExtrapolationFromEndPoints) {
  lib::Table t = make_3x2();
  EXPECT_NEAR(t.lookup(0, 10), -1, 1e-12);  // below index_1: slope of rows 0..1
  EXPECT_NEAR(t.lookup(6, 30), 23, 1e-12);  // above both: rows 1..2, cols 0..1
  EXPECT_NEAR(t.lookup(1, 0), 0, 1e-12);    // below index_2
}

TEST(LibertyTable, DegenerateAxes) {
  lib::Table row;
  row.index_2 = {1, 3};
  row.values.resize(1, 2);
  row.values << 2, 6;
  EXPECT_NEAR(row.lookup(123, 2), 4, 1e-12);
  EXPECT_NEAR(row.lookup(0, 5), 10, 1e-12);
  lib::Table scalar;
  scalar.values = Eigen::MatrixXd::Constant(1, 1, 7.5);
  EXPECT_EQ(scalar.lookup(1, 2), 7.5);
  lib::Table bad = make_3x2();
  bad.index_2 = {10};
  EXPECT_THROW(bad.lookup(1, 1), lib::Error);
}

TEST(LibertyTable, ReadSwappedTemplateInSI) {
  lib::Group g = lib::parse_file(case_path("syntax.lib"));
  lib::Header h = lib::read_header(g);
  lib::Table t = lib::read_timing_table(g, h, "T1", "Y", "A", "", "cell_rise");
  // Template has the load as variable_1: read transposed.
  ASSERT_EQ(t.index_1.size(), 3u);
  ASSERT_EQ(t.index_2.size(), 2u);
  EXPECT_DOUBLE_EQ(t.index_1[2], 40e-12);
  EXPECT_DOUBLE_EQ(t.index_2[1], 2e-15);
  EXPECT_DOUBLE_EQ(t.values(0, 1), 4e-12);
  EXPECT_DOUBLE_EQ(t.values(2, 0), 3e-12);
  EXPECT_NEAR(t.lookup(20e-12, 1.5e-15), 3.5e-12, 1e-24);
  lib::TimingArc arc = lib::read_timing_arc(g, h, "T1", "Y", "A", "combinational");
  EXPECT_EQ(arc.timing_sense, "negative_unate");
  EXPECT_EQ(arc.tables.size(), 1u);
  EXPECT_DOUBLE_EQ(lib::read_pin_capacitance(g, h, "T1", "A"), 0.25e-15);
}

TEST(LibertyTable, ReadErrorsNameTheArc) {
  lib::Group g = lib::parse_file(case_path("syntax.lib"));
  lib::Header h = lib::read_header(g);
  auto error = [&](const char* pin, const char* rel, const char* table) {
    try {
      lib::read_timing_table(g, h, "T1", pin, rel, "", table);
    } catch (const lib::Error& e) {
      return std::string(e.what());
    }
    return std::string();
  };
  std::string e = error("Y", "B", "cell_rise");
  EXPECT_NE(e.find("cell T1 pin Y related_pin B"), std::string::npos) << e;
  EXPECT_NE(e.find("syntax.lib"), std::string::npos) << e;
  e = error("Y", "A", "cell_fall");
  EXPECT_NE(e.find("cell_fall"), std::string::npos) << e;
  e = error("Z", "A", "cell_rise");
  EXPECT_NE(e.find("pin(Z)"), std::string::npos) << e;
  EXPECT_THROW(lib::read_pin_capacitance(g, h, "T1", "Y"), lib::Error);
}

TEST(LibertyTable, ShippedDffArcs) {
  const char* flow = std::getenv("FLOW_HOME");
  std::string path = flow ? std::string(flow) +
                                "/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
                          : "";
  if (path.empty() || !std::ifstream(path)) FAIL() << "nokit";
  lib::Group g = lib::parse_file(path);
  lib::Header h = lib::read_header(g);
  const std::string dff = "DFFHQNx1_ASAP7_75t_R";
  lib::Table t = lib::read_timing_table(g, h, dff, "QN", "CLK", "rising_edge", "cell_rise");
  ASSERT_EQ(t.values.rows(), 7);
  ASSERT_EQ(t.values.cols(), 7);
  EXPECT_DOUBLE_EQ(t.index_1.front(), 5e-12);  // input transition, seconds
  EXPECT_GT(t.index_2.back(), 1e-15);          // load, farads
  EXPECT_LT(t.index_2.back(), 1e-13);
  double d1 = t.lookup(20e-12, 1e-15), d2 = t.lookup(20e-12, 10e-15);
  EXPECT_GT(d1, 5e-12);
  EXPECT_LT(d1, 200e-12);
  EXPECT_GT(d2, d1);  // more load, more delay
  lib::Table setup =
      lib::read_timing_table(g, h, dff, "D", "CLK", "setup_rising", "rise_constraint");
  EXPECT_EQ(setup.values.rows(), 7);
  EXPECT_LT(std::abs(setup.lookup(20e-12, 20e-12)), 200e-12);
  double cap = lib::read_pin_capacitance(g, h, dff, "CLK");
  EXPECT_GT(cap, 0.1e-15);
  EXPECT_LT(cap, 5e-15);
  EXPECT_EQ(lib::read_timing_arc(g, h, dff, "QN", "CLK", "").timing_type, "rising_edge");
  EXPECT_THROW(lib::read_timing_arc(g, h, dff, "QN", "CLK", "combinational"), lib::Error)
      << "QN has no combinational CLK arc";
  EXPECT_THROW(lib::read_timing_arc(g, h, dff, "D", "CLK", ""), lib::Error)
      << "D has setup and hold arcs: ambiguous without timing_type";
}
