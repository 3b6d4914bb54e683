// Each pMOS aged by its own stress (issue 14): cell_ageing on a stress report written here.
// eq. (1) at alpha x fraction per device; a device never stressed gets no shift; a clock-driven
// and a data-driven pMOS with different fractions get different shifts; every device's shift is
// the fully stressed device's times fraction^(1/6), so the ratios between devices are the same
// at every condition and age (one scalar per condition and age: what the sensitivity
// prediction assumes).
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "ageing/nbti.hh"
#include "app/common.hh"

using namespace mural;

namespace {

struct Case {
  std::string run;
  kit::CellNetlist net;
  cell::Corner c;
  app::DeviceFacts f;
};

// A flop-like netlist: M1 on the clock (0.5), M2 in a clock stack (0.25), M3 on data (0.5),
// M4 whose gate never falls (0), M5 an nMOS (never shifted).
Case make_case() {
  Case k;
  k.run = ::testing::TempDir() + "/mural-cell-ageing";
  std::filesystem::create_directories(k.run + "/stress");
  std::ofstream(k.run + "/stress/XFF_TT.tsv")
      << "# cell=XFF\n# corner=TT\n# seed=1\n# cycles=32\n# period_ps=1000\n# signal_probability=0.5\n"
         "# toggle_rate=0.5\n# vth_mv=299\n# rule=r\n# devices=4\n"
         "device\tmodel\tgate_net\tclass\ttoggles_per_cycle\tstressed_fraction\tever_stressed\tdrain_net\tsource_net\n"
         "M1\tpmos_rvt\tCLK\tclock\t2\t0.5\t1\t4\tVDD\n"
         "M2\tpmos_rvt\t6\tclock\t2\t0.25\t1\t7\t8\n"
         "M3\tpmos_rvt\tD\tdata\t0.5\t0.5\t1\t9\tVDD\n"
         "M4\tpmos_rvt\tSETN\tstatic\t0\t0\t0\t10\tVDD\n";
  k.net.name = "XFF";
  for (std::string d : {"M1", "M2", "M3", "M4"}) k.net.devices.push_back({d, "", "", "", "", "pmos_rvt", 2e-8, 1});
  k.net.devices.push_back({"M5", "", "", "", "", "nmos_rvt", 2e-8, 1});
  k.c.name = "TT";
  k.c.vdd = 0.7;
  k.c.temp = kit::Celsius(25);
  k.f.vth = 0.2997;
  k.f.cox = 0.0345313;
  ageing::Model m;
  m.cox = k.f.cox;
  k.f.ea = ageing::calibrate_ea(m);
  return k;
}

const ageing::Scenario kWc10{"wc_10y", "WC", 10 * ageing::kYear};
const ageing::Scenario kBc1{"bc_1y", "BC", ageing::kYear};

}  // namespace

TEST(CellAgeing, EachPmosByItsOwnStressRatio) {
  const Case k = make_case();
  const auto a = app::cell_ageing(k.run, k.f, k.net, k.c, kWc10);
  ASSERT_EQ(a.shift.size(), 4u) << "every pMOS, no nMOS";
  EXPECT_FALSE(a.shift.count("M5"));
  ageing::Model m;
  m.cox = k.f.cox;
  m.ea_ev = k.f.ea;
  const auto& wc = ageing::condition("WC");
  // eq. (1) at alpha x fraction, device by device.
  EXPECT_NEAR(a.shift.at("M1"),
              ageing::delta_vth(m, 0.7, k.f.vth, kit::to_kelvin(wc.temp), wc.alpha * 0.5, kWc10.age_s), 1e-12);
  EXPECT_NEAR(a.shift.at("M2"),
              ageing::delta_vth(m, 0.7, k.f.vth, kit::to_kelvin(wc.temp), wc.alpha * 0.25, kWc10.age_s), 1e-12);
  // A pMOS whose gate never falls gets none; a clock-stack and a data pMOS differ.
  EXPECT_EQ(a.shift.at("M4"), 0.0);
  EXPECT_GT(a.shift.at("M3") - a.shift.at("M2"), 0.1 * a.shift.at("M3"));
  // The fully stressed shift is the scenario's scalar: WC 10 y about 144 mV at TT.
  EXPECT_GT(a.full, 0.12);
  EXPECT_LT(a.full, 0.17);
  EXPECT_NEAR(a.max_shift(), a.shift.at("M1"), 1e-15);
}

TEST(CellAgeing, ShiftsKeepFixedRatiosAcrossConditionsAndAges) {
  const Case k = make_case();
  const auto wc = app::cell_ageing(k.run, k.f, k.net, k.c, kWc10);
  const auto bc = app::cell_ageing(k.run, k.f, k.net, k.c, kBc1);
  for (auto& [d, v] : wc.shift) {
    if (v == 0) continue;
    EXPECT_NEAR(v / wc.full, bc.shift.at(d) / bc.full, 1e-12) << d;
    // ... and scaled_ageing at the scenario's own scalar is cell_ageing.
    EXPECT_NEAR(app::scaled_ageing(wc, wc.full, "x").shift.at(d), v, 1e-12 * v) << d;
  }
  EXPECT_NEAR(wc.shift.at("M2") / wc.shift.at("M1"), std::pow(0.5, 1.0 / 6), 1e-12);
}

TEST(CellAgeing, FreshHasNoShiftAndNeedsNoReport) {
  Case k = make_case();
  k.run += "-none";
  const auto a = app::cell_ageing(k.run, k.f, k.net, k.c, {"fresh", "", 0});
  EXPECT_TRUE(a.shift.empty());
  EXPECT_EQ(a.full, 0.0);
  // An aged scenario without the stress report fails naming the file.
  try {
    app::cell_ageing(k.run, k.f, k.net, k.c, kWc10);
    FAIL() << "no stress report, no shift";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("stress/XFF_TT.tsv"), std::string::npos) << e.what();
  }
}
