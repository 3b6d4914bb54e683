// Figure c-period (src/app/period.cc): how verify judges run/path/period.tsv, and how the
// OpenSTA side (check_end lines of paths.txt) is read. No ngspice here.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "app/path.hh"

namespace fs = std::filesystem;
using mural::app::read_sta_checks;
using mural::app::verify_period;
using mural::measure::Edge;

namespace {

struct Verdict {
  bool ok;
  std::string line;
};

std::string tmp_dir(const std::string& name) {
  const fs::path d = fs::path(::testing::TempDir()) / ("period-" + name);
  fs::remove_all(d);
  fs::create_directories(d / "path");
  return d.string();
}

// A period.tsv row: scenario, r2/D edge, OpenSTA's end edge or not, OpenSTA's arrival + setup
// (ps), the transistor-level period (ps). The other columns are what cmd_period writes.
std::string row(const std::string& scen, const std::string& edge, bool sta_worst, double sta_ps, double period_ps) {
  std::ostringstream o;
  o << scen << "\t" << (edge == "rise" ? "fall" : "rise") << "\t" << edge << "\t" << (sta_worst ? "yes" : "no") << "\t"
    << sta_ps - 10 << "\t10.000\t" << sta_ps << "\t150\t55\t" << period_ps << "\t" << period_ps - 0.05
    << "\t0\t9\t3\t6\t9\t20\t3\n";
  return o.str();
}

std::vector<Verdict> judge_file(const std::string& run, const std::string& rows) {
  std::ofstream(run + "/path/period.tsv")
      << "scenario\td_edge\tedge\tsta_worst\tsta_arrival_ps\tsta_setup_ps\tsta_ps\tspice_arrival_ps\td0_ps\tperiod_ps"
         "\tfail_ps\terr_pct\tsims\tbracket_sims\trefine_sims\truns\tcpu_s\tcpu_one_s\n"
      << rows;
  std::vector<Verdict> v;
  verify_period(run, [&](const std::string& id, bool ok, const std::string& line) {
    EXPECT_EQ(id, "c-period");
    v.push_back({ok, line});
  });
  return v;
}

}  // namespace

// Two verdicts per scenario (OpenSTA's end edge, the worst of both edges), each within 10 %
// of OpenSTA's arrival + setup: 9.9 % passes, 10.1 % fails, on either side.
TEST(Period, TenPercentEachSide) {
  const std::string run = tmp_dir("bound");
  struct Case {
    double period, sta;
    bool ok;
  } cases[] = {{100, 109.9, true}, {100, 110.1, false}, {100, 90.1, true}, {100, 89.9, false}};
  for (const auto& c : cases) {
    const auto v = judge_file(run, row("fresh", "rise", true, c.sta, c.period) + row("fresh", "fall", false, 80, 50) +
                                       row("wc_10y", "rise", true, 200, 200) + row("wc_10y", "fall", false, 190, 180));
    ASSERT_EQ(v.size(), 4u);
    EXPECT_EQ(v[0].ok, c.ok) << v[0].line;  // fresh, OpenSTA's end edge
    EXPECT_EQ(v[1].ok, c.ok) << v[1].line;  // fresh, worst = the same row here
    EXPECT_TRUE(v[2].ok) << v[2].line;
    EXPECT_TRUE(v[3].ok) << v[3].line;
  }
}

// The worst edge is the larger transistor-level period, compared with OpenSTA's worst (its end
// edge's arrival + setup), even when it is the other edge.
TEST(Period, WorstEdgeIsTheLargerPeriod) {
  const std::string run = tmp_dir("worst");
  const auto v = judge_file(run, row("fresh", "rise", true, 100, 100) + row("fresh", "fall", false, 95, 112) +
                                     row("wc_10y", "rise", true, 200, 200) + row("wc_10y", "fall", false, 190, 190));
  ASSERT_EQ(v.size(), 4u);
  EXPECT_TRUE(v[0].ok) << v[0].line;
  EXPECT_FALSE(v[1].ok) << v[1].line;  // OpenSTA 100 ps against 112 ps: -10.7 %
  EXPECT_NE(v[1].line.find("ngspice 112"), std::string::npos) << v[1].line;
  EXPECT_NE(v[1].line.find("data fall"), std::string::npos) << v[1].line;
}

// A missing file, a missing scenario, a missing edge: each scenario short of both edges is a miss.
TEST(Period, MissingDataIsAMiss) {
  {
    const std::string run = tmp_dir("nofile");
    std::vector<Verdict> v;
    verify_period(run, [&](const std::string&, bool ok, const std::string& line) { v.push_back({ok, line}); });
    ASSERT_EQ(v.size(), 2u);
    EXPECT_FALSE(v[0].ok);
    EXPECT_FALSE(v[1].ok);
    EXPECT_NE(v[1].line.find("wc_10y"), std::string::npos);
  }
  {
    const std::string run = tmp_dir("noscen");
    const auto v = judge_file(run, row("fresh", "rise", true, 100, 100) + row("fresh", "fall", false, 95, 95));
    ASSERT_EQ(v.size(), 3u);
    EXPECT_TRUE(v[0].ok && v[1].ok);
    EXPECT_FALSE(v[2].ok);
    EXPECT_NE(v[2].line.find("wc_10y"), std::string::npos) << v[2].line;
  }
  {
    const std::string run = tmp_dir("noedge");
    const auto v = judge_file(run, row("fresh", "rise", true, 100, 100) + row("wc_10y", "rise", true, 200, 200) +
                                       row("wc_10y", "fall", false, 190, 190));
    ASSERT_EQ(v.size(), 3u);
    EXPECT_FALSE(v[0].ok) << v[0].line;
    EXPECT_NE(v[0].line.find("fresh"), std::string::npos) << v[0].line;
  }
}

// check_end lines: both edges, exactly one sta_worst=yes, else an error naming the file.
TEST(Period, ReadsStaChecks) {
  const std::string dir = tmp_dir("sta");
  const std::string file = dir + "/paths.txt";
  std::ofstream(file) << "# comment\n"
                         "corner=fresh arrival_ps=118.0 startpoint=r1/CLK endpoint=r3/D slack_ps=19.6 setup_ps=12.7 path_ps=130.7\n"
                         "corner=fresh pin=r2/D arrival_ps=113.218 slew_ps=11.251 edge=rise\n"
                         "corner=fresh check_end=r2/D edge=rise arrival_ps=113.218 setup_ps=12.725 path_ps=125.943 slack_ps=24.382 sta_worst=yes\n"
                         "corner=fresh check_end=r2/D edge=fall arrival_ps=110.368 setup_ps=9.725 path_ps=120.093 slack_ps=30.232 sta_worst=no\n"
                         "corner=wc_10y check_end=r2/D edge=rise arrival_ps=143.4 setup_ps=16.3 path_ps=159.7 slack_ps=-9.4 sta_worst=yes\n";
  const auto c = read_sta_checks(file, "fresh");
  ASSERT_EQ(c.size(), 2u);
  EXPECT_NEAR(c.at(Edge::Rise).arrival, 113.218e-12, 1e-18);
  EXPECT_NEAR(c.at(Edge::Rise).setup, 12.725e-12, 1e-18);
  EXPECT_NEAR(c.at(Edge::Rise).path, 125.943e-12, 1e-18);
  EXPECT_TRUE(c.at(Edge::Rise).sta_worst);
  EXPECT_FALSE(c.at(Edge::Fall).sta_worst);
  EXPECT_THROW(read_sta_checks(file, "wc_10y"), std::runtime_error);  // one edge only
  EXPECT_THROW(read_sta_checks(dir + "/none.txt", "fresh"), std::runtime_error);
}
