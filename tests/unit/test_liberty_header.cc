#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>

#include "liberty/liberty.hh"

namespace lib = mural::liberty;

namespace {

std::string case_path(const std::string& name) {
  return std::string(MURAL_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string header_error(const std::string& name) {
  try {
    lib::read_header(case_path(name));
  } catch (const lib::Error& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(LibertyHeader, HandWritten) {
  lib::Header h = lib::read_header(case_path("header.lib"));
  EXPECT_EQ(h.library_name, "mural_test_hdr");
  EXPECT_EQ(h.delay_model, "table_lookup");
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_DOUBLE_EQ(h.time_scale, 1e-9);
  EXPECT_EQ(h.capacitive_load_unit, "1,pf");
  EXPECT_DOUBLE_EQ(h.cap_scale, 1e-12);
  EXPECT_DOUBLE_EQ(h.voltage_scale, 1e-3);
  EXPECT_DOUBLE_EQ(h.current_scale, 1e-6);
  EXPECT_DOUBLE_EQ(h.leakage_power_scale, 1e-9);
  EXPECT_DOUBLE_EQ(h.resistance_scale, 1.0);
  EXPECT_EQ(h.slew_lower_threshold_pct_fall, 20);
  EXPECT_EQ(h.slew_upper_threshold_pct_rise, 80);
  EXPECT_EQ(h.nom_temperature, 40);
  ASSERT_EQ(h.voltage_map.size(), 2u);
  EXPECT_EQ(h.voltage_map[0].first, "VDD");
  EXPECT_EQ(h.voltage_map[0].second, 0.75);
  ASSERT_EQ(h.operating_conditions.size(), 1u);
  EXPECT_EQ(h.operating_conditions[0].name, "tc_0p75v_40c");
  EXPECT_EQ(h.operating_conditions[0].temperature, 40);
  EXPECT_EQ(h.default_operating_conditions, "tc_0p75v_40c");
}

TEST(LibertyHeader, ShippedSeqTT) {
  const char* flow = std::getenv("FLOW_HOME");
  std::string path = flow ? std::string(flow) +
                                "/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
                          : "";
  if (path.empty() || !std::ifstream(path)) FAIL() << "nokit";
  lib::Header h = lib::read_header(path);
  EXPECT_DOUBLE_EQ(h.time_scale, 1e-12);
  EXPECT_DOUBLE_EQ(h.cap_scale, 1e-15);
  EXPECT_EQ(h.input_threshold_pct_rise, 50);
  EXPECT_EQ(h.output_threshold_pct_fall, 50);
  EXPECT_EQ(h.slew_lower_threshold_pct_rise, 10);
  EXPECT_EQ(h.slew_upper_threshold_pct_fall, 90);
  EXPECT_EQ(h.slew_derate_from_library, 1);
  EXPECT_DOUBLE_EQ(h.nom_voltage, 0.7);
  EXPECT_EQ(h.nom_temperature, 25);
  EXPECT_FALSE(h.operating_conditions.empty());
  EXPECT_EQ(h.voltage_groups.size(), 2u);
}

TEST(LibertyHeader, MalformedNamesAttributeAndFile) {
  struct Case { const char* file; const char* needle; };
  for (Case c : {Case{"header_no_time_unit.lib", "'time_unit' missing"},
                 Case{"header_bad_cap_unit.lib", "capacitive_load_unit"},
                 Case{"header_bad_time_unit.lib", "1parsec"},
                 Case{"header_bad_nom_voltage.lib", "nom_voltage"}}) {
    std::string e = header_error(c.file);
    EXPECT_NE(e.find(c.needle), std::string::npos) << c.file << ": " << e;
    EXPECT_NE(e.find(c.file), std::string::npos) << e;
  }
  EXPECT_NE(header_error("header_bad_cap_unit.lib").find("parsec"), std::string::npos);
}
