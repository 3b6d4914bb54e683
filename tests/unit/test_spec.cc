// The brief's numbers against the code's, and what the chain wrote against the brief.
//
// Part 1 (suite Spec): every bound, condition, age and constant the brief states is parsed
// from the brief's own text (shared/refs/brief.md; env MURAL_BRIEF overrides the path) and
// compared with the constant the code uses. Nothing here retypes the brief's numbers.
//
// Part 2 (suite SpecRun, env MURAL_RUN = a finished run of the chain): the clock period
// OpenSTA used is (1 + guard band) x the fresh path delay; the transistor-level path deck
// carries the SDC's loads and clock transition and the shipped TT header's temperature and
// supply; the written Liberty headers equal the shipped TT header.
// Suite SpecDeck runs the same deck check on committed fixtures (tests/cases/spec), planted
// mismatches included; suite SpecKit reads the shipped corner headers.
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "ageing/nbti.hh"
#include "ageing/scenario.hh"
#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "cell/library.hh"
#include "liberty/liberty.hh"
#include "verify/gates.hh"

namespace fs = std::filesystem;
namespace lib = mural::liberty;
using namespace mural;

namespace {

bool slurp(const std::string& path, std::string& out) {
  std::ifstream f(path);
  if (!f) return false;
  std::stringstream s;
  s << f.rdbuf();
  out = s.str();
  return true;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> v;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    v.push_back(l);
  }
  return v;
}

// A number written in full ("130.033", "1e-15"); false for anything else.
bool plain_number(const std::string& s, double& v) {
  const char* b = s.c_str();
  char* e = nullptr;
  v = std::strtod(b, &e);
  return e != b && *e == '\0' && std::isfinite(v);
}

// A SPICE number: plain, or with a scale suffix (f p n u m k meg g t), no unit letters.
bool spice_number(std::string s, double& v) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  static const std::pair<const char*, double> sfx[] = {{"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
                                                       {"u", 1e-6},  {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},
                                                       {"t", 1e12}};
  if (plain_number(s, v)) return true;
  for (auto [name, f] : sfx) {
    const std::string n(name);
    if (s.size() > n.size() && s.compare(s.size() - n.size(), n.size(), n) == 0 &&
        plain_number(s.substr(0, s.size() - n.size()), v)) {
      v *= f;
      return true;
    }
  }
  return false;
}

// Half a unit in the last digit printed, for a number printed in fixed notation ("130.033"
// -> 5e-4, "20" -> 0.5). The files of part 2 print times that way.
double half_last_digit(const std::string& s) {
  const auto dot = s.find('.');
  const int decimals = dot == std::string::npos ? 0 : static_cast<int>(s.size() - dot - 1);
  return 0.5 * std::pow(10.0, -decimals);
}

// ---------------------------------------------------------------- the brief

std::string brief_path() {
  if (const char* p = std::getenv("MURAL_BRIEF")) return p;
  return std::string(MURAL_SOURCE_DIR) + "/../shared/refs/brief.md";
}

class Spec : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string raw;
    if (!slurp(brief_path(), raw))
      FAIL() << "the brief is not readable at " << brief_path()
             << " (CI clones shared/ beside the repository; elsewhere set MURAL_BRIEF=<path to brief.md>)";
    // One space for any run of white space, so a phrase wrapped over two lines still matches.
    text_ = std::regex_replace(raw, std::regex(R"(\s+)"), " ");
  }
  // First match of `re` in the brief; false (and a failure naming `what`) when absent.
  bool find(const std::string& re, std::smatch& m, const std::string& what) const {
    if (std::regex_search(text_, m, std::regex(re))) return true;
    ADD_FAILURE() << "the brief (" << brief_path() << ") has no phrase like \"" << what << "\" (regex " << re << ")";
    return false;
  }
  std::vector<std::smatch> find_all(const std::string& re) const {
    std::vector<std::smatch> all;
    const std::regex r(re);
    for (auto it = std::sregex_iterator(text_.begin(), text_.end(), r); it != std::sregex_iterator(); ++it)
      all.push_back(*it);
    return all;
  }
  static double num(const std::ssub_match& s) { return std::stod(s.str()); }
  std::string text_;
};

const std::string kNum = R"((-?\d+(?:\.\d+)?))";

}  // namespace

// "WC (100 C, alpha 0.75), Nom (75 C, 0.5) and BC (50 C, 0.25)"
TEST_F(Spec, AgeingConditions) {
  const auto all = find_all(R"((WC|Nom|BC) \()" + kNum + R"( C, (?:alpha )?)" + kNum + R"(\))");
  std::set<std::string> seen;
  for (const auto& m : all) {
    const std::string name = m[1];
    if (!seen.insert(name).second) continue;  // the first mention is the definition
    const ageing::Condition* c = nullptr;
    try {
      c = &ageing::condition(name);
    } catch (const std::exception& e) {
      ADD_FAILURE() << "brief: \"" << m[0] << "\": the code has no condition " << name << ": " << e.what();
      continue;
    }
    EXPECT_DOUBLE_EQ(c->temp.value(), num(m[2])) << "brief: \"" << m[0] << "\" (temperature, C)";
    EXPECT_DOUBLE_EQ(c->alpha, num(m[3])) << "brief: \"" << m[0] << "\" (stress probability alpha)";
  }
  EXPECT_EQ(seen, (std::set<std::string>{"WC", "Nom", "BC"}))
      << "brief: \"WC (100 C, alpha 0.75), Nom (75 C, 0.5) and BC (50 C, 0.25)\": three conditions";
}

// "at 1 month, 1 year and 10 years"; a year is the Julian year (365.25 d), a month 1/12 of it.
TEST_F(Spec, AgeingAges) {
  std::smatch m;
  const std::string unit = R"((month|year)s?)";
  if (!find(R"(at (\d+) )" + unit + R"(, (\d+) )" + unit + R"( and (\d+) )" + unit, m,
            "at 1 month, 1 year and 10 years"))
    return;
  const double year = 365.25 * 86400, month = year / 12;
  EXPECT_DOUBLE_EQ(ageing::kYear, year) << "brief: \"" << m[0] << "\": a year of 365.25 days";
  EXPECT_DOUBLE_EQ(ageing::kMonth, month) << "brief: \"" << m[0] << "\": a month of 1/12 year";
  std::vector<double> brief_ages;
  for (int k : {1, 3, 5}) brief_ages.push_back(num(m[k]) * (m[k + 1] == "month" ? month : year));
  std::sort(brief_ages.begin(), brief_ages.end());
  // Issue 14: every condition of the paper at every age of the brief, and no other age.
  std::map<std::string, std::vector<double>> code_ages;
  for (const auto& s : ageing::scenarios())
    if (s.age_s > 0) {
      EXPECT_NO_THROW(ageing::condition(s.condition)) << s.name;
      code_ages[s.condition].push_back(s.age_s);
    }
  for (const std::string cond : {"WC", "Nom", "BC"}) {
    auto& v = code_ages[cond];
    std::sort(v.begin(), v.end());
    ASSERT_EQ(v.size(), brief_ages.size()) << "brief: \"" << m[0] << "\": ages of the " << cond << " scenario rows";
    for (size_t i = 0; i < v.size(); ++i)
      EXPECT_DOUBLE_EQ(v[i], brief_ages[i]) << "brief: \"" << m[0] << "\": age " << i + 1 << " of " << cond;
  }
  EXPECT_EQ(code_ages.size(), 3u) << "scenario rows on a condition the brief does not list";
}

// "the 15% guard-band used in the Calimera paper"
TEST_F(Spec, GuardBand) {
  std::smatch m;
  if (find(kNum + R"(% guard-band)", m, "15% guard-band")) {
    EXPECT_DOUBLE_EQ(verify::kGuardBand, num(m[1]) / 100) << "brief: \"" << m[0] << "\"";
  }
}

// "within 5% or 2 ps" (milestone 2) and "at most 5% or 2 ps, whichever is larger" (CI)
TEST_F(Spec, ArcBound) {
  const auto all = find_all(kNum + R"(% or )" + kNum + R"( ps)");
  EXPECT_GE(all.size(), 1u) << "the brief has no phrase like \"5% or 2 ps\"";
  for (const auto& m : all) {
    EXPECT_DOUBLE_EQ(verify::kArcRel, num(m[1]) / 100) << "brief: \"" << m[0] << "\" (relative part)";
    EXPECT_DOUBLE_EQ(verify::kArcAbs, num(m[2]) * 1e-12) << "brief: \"" << m[0] << "\" (absolute part)";
  }
  std::smatch w;
  find(R"(% or \d+(?:\.\d+)? ps, whichever is larger)", w, "5% or 2 ps, whichever is larger");
}

// "Fresh CK-to-Q against the shipped NLDM tables: median within 25%, since the netlists carry
// no parasitics" (plain netlists)
TEST_F(Spec, ShippedMedianMilestone2) {
  std::smatch m;
  if (find(R"(median within )" + kNum + R"(%, since the netlists carry no parasitics)", m, "median within 25%")) {
    EXPECT_DOUBLE_EQ(verify::kShippedMedianPlain, num(m[1]) / 100) << "brief: \"" << m[0] << "\"";
  }
}

// "median error at most 10% (extracted netlists) or 25% (plain)"
TEST_F(Spec, ShippedMedianCI) {
  std::smatch m;
  if (!find(R"(at most )" + kNum + R"(% \(extracted netlists\) or )" + kNum + R"(% \(plain\))", m,
            "at most 10% (extracted netlists) or 25% (plain)"))
    return;
  EXPECT_DOUBLE_EQ(verify::kShippedMedianExtracted, num(m[1]) / 100) << "brief: \"" << m[0] << "\" (extracted)";
  EXPECT_DOUBLE_EQ(verify::kShippedMedianPlain, num(m[2]) / 100) << "brief: \"" << m[0] << "\" (plain)";
}

// "and 10% over whole timed paths"
TEST_F(Spec, PathBound) {
  std::smatch m;
  if (find(kNum + R"(% over whole timed paths)", m, "10% over whole timed paths")) {
    EXPECT_DOUBLE_EQ(verify::kPathRel, num(m[1]) / 100) << "brief: \"" << m[0] << "\"";
  }
}

// Milestone 1: "stays within 5% of BSIM-CMG current on bias points the fit never saw";
// "is recovered by the extractor within 5%".
TEST_F(Spec, Milestone1Bounds) {
  std::smatch m;
  if (find(R"(within )" + kNum + R"(% of BSIM-CMG current on bias points the fit never saw)", m,
           "within 5% of BSIM-CMG current on bias points the fit never saw")) {
    EXPECT_DOUBLE_EQ(verify::kPlaybackRel, num(m[1]) / 100) << "brief: \"" << m[0] << "\"";
  }
  if (find(R"(recovered by the extractor within )" + kNum + R"(%)", m, "recovered by the extractor within 5%")) {
    EXPECT_DOUBLE_EQ(verify::kShiftRel, num(m[1]) / 100) << "brief: \"" << m[0] << "\"";
  }
}

// "its fitted K_lt of about 2.7 V^1/2 F^-1/2 s^-1/6"; "time exponent typed as 1/4 instead of 1/6"
TEST_F(Spec, NbtiConstants) {
  std::smatch m;
  if (find(R"(K_lt of about )" + kNum + R"( V\^1/2 F\^-1/2 s\^-1/(\d+))", m, "K_lt of about 2.7 V^1/2 F^-1/2 s^-1/6")) {
    EXPECT_DOUBLE_EQ(ageing::Model{}.k_lt, num(m[1])) << "brief: \"" << m[0] << "\"";
    EXPECT_DOUBLE_EQ(ageing::Model{}.n, 1.0 / num(m[2])) << "brief: \"" << m[0] << "\" (time exponent of the unit)";
  }
  std::smatch p;
  if (find(R"(time exponent typed as 1/(\d+) instead of 1/(\d+))", p, "time exponent typed as 1/4 instead of 1/6")) {
    EXPECT_DOUBLE_EQ(ageing::Model{}.n, 1.0 / num(p[2])) << "brief: \"" << p[0] << "\" (the right exponent)";
    // The exponent the planted fault types in: the line its patch adds to src/ageing.
    const std::string patch = std::string(MURAL_SOURCE_DIR) + "/tests/plants/nbti-exponent-quarter.patch";
    std::string pt;
    ASSERT_TRUE(slurp(patch, pt)) << "cannot read " << patch;
    std::smatch c;
    ASSERT_TRUE(std::regex_search(pt, c, std::regex(R"(\n\+\s*double n = 1\.0 / ([0-9.]+);)")))
        << patch << " adds no line `double n = 1.0 / X;`";
    EXPECT_DOUBLE_EQ(1.0 / std::stod(c[1]), 1.0 / num(p[1])) << "brief: \"" << p[0] << "\" (the planted exponent, " << patch << ")";
  }
}

// ---------------------------------------------------------------- part 2: what the chain wrote

namespace {

// pipeline.sdc as sta/lifetime.tcl writes it. Each line must be there exactly once.
struct Sdc {
  std::string file;
  double period = 0, clock_transition = 0, input_transition = 0, load = 0;  // SDC units
  std::string period_text;
  std::vector<std::string> load_nets;  // patterns of set_load's get_nets
};

// One line matching `re` in `ls`; throws naming the file when absent or repeated.
std::smatch one_line(const std::vector<std::string>& ls, const std::string& re, const std::string& file,
                     const std::string& what) {
  const std::regex r(re);
  std::smatch found;
  int n = 0;
  for (const std::string& l : ls) {
    std::smatch m;
    if (std::regex_match(l, m, r)) {
      if (!n) found = m;
      ++n;
    }
  }
  if (n != 1)
    throw std::runtime_error(file + ": " + (n ? std::to_string(n) + " lines" : std::string("no line")) + " of the form '" +
                             what + "'");
  return found;
}

double number_in(const std::smatch& m, int k, const std::string& file, bool spice = false) {
  double v;
  if (!(spice ? spice_number(m[k], v) : plain_number(m[k], v)))
    throw std::runtime_error(file + ": '" + m[k].str() + "' in '" + m[0].str() + "' is not a number");
  return v;
}

Sdc parse_sdc(const std::string& text, const std::string& file) {
  const auto ls = lines_of(text);
  Sdc s;
  s.file = file;
  const std::string n = R"((\S+))";
  auto m = one_line(ls, R"(create_clock -name clk -period )" + n + R"( \[get_ports clk\])", file,
                    "create_clock -name clk -period P [get_ports clk]");
  s.period = number_in(m, 1, file);
  s.period_text = m[1];
  m = one_line(ls, R"(set_clock_transition )" + n + R"( \[get_clocks clk\])", file, "set_clock_transition S [get_clocks clk]");
  s.clock_transition = number_in(m, 1, file);
  m = one_line(ls, R"(set_input_transition )" + n + R"( \[get_ports clk\])", file, "set_input_transition S [get_ports clk]");
  s.input_transition = number_in(m, 1, file);
  m = one_line(ls, R"(set_load )" + n + R"( \[get_nets \{([^}]*)\}\])", file, "set_load W [get_nets {...}]");
  s.load = number_in(m, 1, file);
  std::istringstream nets(m[2].str());
  for (std::string p; nets >> p;) s.load_nets.push_back(p);
  if (s.load_nets.empty()) throw std::runtime_error(file + ": set_load names no nets");
  return s;
}

bool glob_match(const std::string& pattern, const std::string& name) {
  const auto star = pattern.find('*');
  if (star == std::string::npos) return pattern == name;
  return star == pattern.size() - 1 && name.compare(0, star, pattern, 0, star) == 0;
}

// The transistor-level path deck (decks/pipeline_path.sp rendered by mural path).
struct Deck {
  std::string file;
  double temp = 0, vdd = 0;
  std::vector<std::pair<std::string, double>> caps;  // Cw<k>: net, farads
  std::vector<std::pair<double, double>> clk;        // VCLK's PWL points: s, V
  std::set<std::string> internal;                    // top-level X nets not driven by a V source
};

Deck parse_deck(const std::string& text, const std::string& file) {
  std::vector<std::string> top;  // lines outside .subckt ... .ends
  int depth = 0;
  for (const std::string& l : lines_of(text)) {
    std::string low = l;
    std::transform(low.begin(), low.end(), low.begin(), [](unsigned char c) { return std::tolower(c); });
    if (low.rfind(".subckt", 0) == 0) ++depth;
    else if (low.rfind(".ends", 0) == 0) --depth;
    else if (!depth) top.push_back(l);
  }
  Deck d;
  d.file = file;
  auto m = one_line(top, R"(\.temp\s+(\S+)\s*)", file, ".temp T");
  d.temp = number_in(m, 1, file, true);
  m = one_line(top, R"(VDD\s+VDD\s+0\s+DC\s+(\S+)\s*)", file, "VDD VDD 0 DC V");
  d.vdd = number_in(m, 1, file, true);
  m = one_line(top, R"(VCLK\s+clk\s+0\s+PWL\s*\(([^)]*)\)\s*)", file, "VCLK clk 0 PWL(t v ...)");
  std::istringstream pwl(std::regex_replace(m[1].str(), std::regex(","), " "));
  std::vector<double> xs;
  for (std::string tok; pwl >> tok;) {
    double v;
    if (!spice_number(tok, v)) throw std::runtime_error(file + ": VCLK PWL value '" + tok + "' is not a number");
    xs.push_back(v);
  }
  if (xs.size() < 4 || xs.size() % 2) throw std::runtime_error(file + ": VCLK PWL needs (t, v) pairs, at least two");
  for (size_t i = 0; i < xs.size(); i += 2) d.clk.emplace_back(xs[i], xs[i + 1]);
  const std::regex cw(R"(Cw(\d+)\s+(\S+)\s+0\s+(\S+)\s*)"), x(R"([Xx]\S*\s+(.*\S)\s*)"), v(R"([Vv]\S*\s+(\S+)\s+.*)");
  std::set<std::string> driven{"0"}, x_nets;
  for (const std::string& l : top) {
    std::smatch c;
    if (std::regex_match(l, c, cw)) d.caps.emplace_back(c[2], number_in(c, 3, file, true));
    else if (std::regex_match(l, c, v)) driven.insert(c[1]);
    else if (std::regex_match(l, c, x)) {
      std::istringstream in(c[1].str());
      std::vector<std::string> t;
      for (std::string s; in >> s;) t.push_back(s);
      for (size_t i = 0; i + 1 < t.size(); ++i) x_nets.insert(t[i]);  // the last token is the subckt
    }
  }
  if (d.caps.empty()) throw std::runtime_error(file + ": no line of the form 'Cw<k> <net> 0 <farads>'");
  for (const auto& n : x_nets)
    if (!driven.count(n)) d.internal.insert(n);
  return d;
}

// Every way the deck disagrees with the SDC and the shipped TT header. time_unit and cap_unit
// are the SI values of one SDC unit (OpenSTA takes them from the first Liberty it reads).
// worst_ramp_err gets the largest |ramp - expected| over the clock edges, seconds.
std::vector<std::string> deck_problems(const Deck& d, const Sdc& s, const lib::Header& tt, double time_unit,
                                       double cap_unit, double* worst_ramp_err = nullptr) {
  std::vector<std::string> p;
  auto say = [&](const std::string& what) { p.push_back(d.file + ": " + what); };
  auto str = [](double v) {
    std::ostringstream o;
    o.precision(10);
    o << v;
    return o.str();
  };
  // Temperature and supply: the shipped TT header's nominal PVT.
  if (std::fabs(d.temp - tt.nom_temperature) > 1e-9)
    say(".temp " + str(d.temp) + " is not nom_temperature " + str(tt.nom_temperature) + " of the shipped TT header");
  if (std::fabs(d.vdd - tt.nom_voltage) > 1e-9 * tt.nom_voltage)
    say("VDD " + str(d.vdd) + " V is not nom_voltage " + str(tt.nom_voltage) + " of the shipped TT header");
  // Wire loads: one Cw on each internal net set_load names, each the SDC set_load.
  const double want_c = s.load * cap_unit;
  std::map<std::string, int> per_net;
  for (const auto& [net, c] : d.caps) {
    ++per_net[net];
    // num() writes 9 significant digits: half a unit in the 9th is 5e-9 relative.
    if (std::fabs(c - want_c) > 5e-9 * want_c)
      say("wire capacitor on " + net + " is " + str(c) + " F, the SDC set_load is " + str(s.load) + " x " +
          str(cap_unit) + " F = " + str(want_c) + " F");
    if (std::none_of(s.load_nets.begin(), s.load_nets.end(), [&](const std::string& g) { return glob_match(g, net); }))
      say("wire capacitor on " + net + ", a net the SDC set_load does not name");
  }
  // Every internal net the SDC loads carries exactly one; a primary output (q) is not loaded.
  for (const auto& n : d.internal)
    if (std::any_of(s.load_nets.begin(), s.load_nets.end(), [&](const std::string& g) { return glob_match(g, n); }) &&
        per_net[n] != 1)
      say("internal net " + n + " has " + std::to_string(per_net[n]) + " wire capacitors, not 1");
  for (const auto& [net, k] : per_net)
    if (!d.internal.count(net)) say("wire capacitor on " + net + ", which is not an internal net of the path");
  // Clock: the SDC transition on both clock definitions, and as the deck's ramps.
  if (s.clock_transition != s.input_transition)
    say("SDC set_clock_transition " + str(s.clock_transition) + " differs from set_input_transition " +
        str(s.input_transition));
  const double vdd = d.vdd;
  if (d.clk.front().first != 0 || d.clk.front().second != 0) say("VCLK does not start at (0, 0)");
  double worst = 0;
  int edges = 0;
  for (size_t i = 1; i < d.clk.size(); ++i) {
    const auto [t0, v0] = d.clk[i - 1];
    const auto [t1, v1] = d.clk[i];
    if (v0 == v1) continue;
    const bool rise = v1 > v0;
    if (!edges && !rise) say("the first clock edge falls");
    ++edges;
    const bool full = std::fabs(std::fabs(v1 - v0) - vdd) <= 1e-9 * vdd && std::min(v0, v1) == 0;
    if (!full) {
      say("clock edge at " + str(t0) + " s swings " + str(v0) + " -> " + str(v1) + " V, not 0 <-> VDD");
      continue;
    }
    // Liberty: transition x slew_derate_from_library = time between the slew thresholds; a
    // linear 0..VDD ramp crosses them in (hi - lo) of its length.
    const double lo = (rise ? tt.slew_lower_threshold_pct_rise : tt.slew_lower_threshold_pct_fall) / 100;
    const double hi = (rise ? tt.slew_upper_threshold_pct_rise : tt.slew_upper_threshold_pct_fall) / 100;
    const double want = s.clock_transition * time_unit * tt.slew_derate_from_library / (hi - lo);
    const double ramp = t1 - t0;
    // Times are printed with 6 significant digits (ostream default in mural path): half a
    // unit in the 6th of each end, plus 1e-12 relative for the arithmetic. The SDC's
    // transition is the value typed (MURAL_CLOCK_SLEW_PS), not a rounded one. Measured on
    // the chain's decks: the ramps are exact to 2e-25 s (25 ps = 2.25e-10 - 2e-10 etc.).
    const double tol = 5e-6 * (std::fabs(t0) + std::fabs(t1)) + 1e-12 * want;
    worst = std::max(worst, std::fabs(ramp - want));
    if (std::fabs(ramp - want) > tol)
      say(std::string(rise ? "rising" : "falling") + " clock ramp at " + str(t0) + " s lasts " + str(ramp) +
          " s; the SDC transition " + str(s.clock_transition) + " with thresholds " + str(lo) + ".." + str(hi) +
          " and derate " + str(tt.slew_derate_from_library) + " wants " + str(want) + " s");
  }
  if (!edges) say("VCLK has no edge");
  if (worst_ramp_err) *worst_ramp_err = worst;
  return p;
}

std::string join(const std::vector<std::string>& v) {
  std::string s;
  for (const auto& x : v) s += "\n  " + x;
  return s;
}

// The shipped TT header the chain reads (FLOW_HOME); fails the test as nokit when absent.
bool shipped_tt(lib::Header& h, std::string& path) {
  try {
    path = cell::shipped_liberty("SEQ", app::home_corner());
    h = lib::read_header(path);
    return true;
  } catch (const std::exception& e) {
    ADD_FAILURE() << "nokit: " << e.what();
    return false;
  }
}

std::string case_path(const std::string& name) { return std::string(MURAL_SOURCE_DIR) + "/tests/cases/spec/" + name; }

class SpecRun : public ::testing::Test {
 protected:
  void SetUp() override {
    const char* r = std::getenv("MURAL_RUN");
    if (!r || !*r)
      FAIL() << "MURAL_RUN is not set: these tests judge a finished chain run (make, then ctest; or "
                "MURAL_RUN=<run folder> mural_tests --gtest_filter='SpecRun.*')";
    run_ = r;
    if (!fs::is_directory(run_)) FAIL() << "MURAL_RUN=" << run_ << " is not a folder";
  }
  std::string read(const std::string& rel) {
    std::string t;
    if (!slurp(run_ + "/" + rel, t)) ADD_FAILURE() << run_ + "/" + rel << " is missing or unreadable";
    return t;
  }
  std::string run_;
};

}  // namespace

// Period = (1 + guard band) x fresh path delay, from pipeline.sdc, lifetime.txt and paths.txt,
// to the precision they print (3 decimals of a ps: P within 0.5e-3 + 1.15 x 0.5e-3 ps).
TEST_F(SpecRun, ClockPeriodIsGuardBandTimesFreshDelay) {
  const std::string sdc_file = run_ + "/sta/pipeline.sdc";
  const std::string lt_file = run_ + "/sta/lifetime.txt", paths_file = run_ + "/sta/paths.txt";
  const std::string sdc_text = read("sta/pipeline.sdc"), lt = read("sta/lifetime.txt"), paths = read("sta/paths.txt");
  if (HasFailure()) return;
  Sdc s;
  ASSERT_NO_THROW(s = parse_sdc(sdc_text, sdc_file));
  const auto lt_lines = lines_of(lt);
  std::smatch d, g, a, pp;
  ASSERT_NO_THROW(d = one_line(lt_lines, R"(fresh worst path delay D = arrival \+ setup = (\S+) ps)", lt_file,
                               "fresh worst path delay D = arrival + setup = D ps"));
  ASSERT_NO_THROW(g = one_line(lt_lines, R"(clock period = (\S+) x D = (\S+) ps)", lt_file,
                               "clock period = G x D = P ps"));
  const auto p_lines = lines_of(paths);
  ASSERT_NO_THROW(a = one_line(p_lines, R"(corner=fresh arrival_ps=(\S+) .*)", paths_file, "corner=fresh arrival_ps=A ..."));
  ASSERT_NO_THROW(pp = one_line(p_lines, R"(lifetime_s=\S+ period_ps=(\S+))", paths_file, "lifetime_s=... period_ps=P"));
  double D, G, P_lt, A, P_paths;
  ASSERT_NO_THROW(D = number_in(d, 1, lt_file));
  ASSERT_NO_THROW(G = number_in(g, 1, lt_file));
  ASSERT_NO_THROW(P_lt = number_in(g, 2, lt_file));
  ASSERT_NO_THROW(A = number_in(a, 1, paths_file));
  ASSERT_NO_THROW(P_paths = number_in(pp, 1, paths_file));
  const double guard = 1 + verify::kGuardBand;
  EXPECT_DOUBLE_EQ(G, guard) << lt_file << ": \"" << g[0] << "\" against 1 + verify::kGuardBand";
  EXPECT_EQ(s.period, P_lt) << sdc_file << " period against " << lt_file;
  EXPECT_EQ(s.period, P_paths) << sdc_file << " period against " << paths_file;
  // Without setup arcs the path delay is the arrival; with them it is larger by the setup.
  if (lt.find("setup arcs in library: no") != std::string::npos) {
    EXPECT_EQ(D, A) << lt_file << " D against " << paths_file << " fresh arrival (no setup arcs)";
  } else {
    EXPECT_GE(D, A) << lt_file << " D against " << paths_file << " fresh arrival";
  }
  const double tol = half_last_digit(s.period_text) + guard * half_last_digit(d[1]);
  const double dev = s.period - guard * D;
  EXPECT_LE(std::fabs(dev), tol) << sdc_file << ": period " << s.period << " ps, (1 + kGuardBand) x D = " << guard * D
                                 << " ps (D = " << D << " ps from " << lt_file << ")";
  RecordProperty("period_ps", s.period_text);
  RecordProperty("period_minus_guard_times_D_ps", std::to_string(dev));
  std::cout << "[ measured ] period " << s.period << " ps - " << guard << " x " << D << " ps = " << dev
            << " ps (tolerance from the printed digits " << tol << " ps, relative " << tol / s.period << ")\n";
}

// The ages OpenSTA interpolated between (lifetime.txt, column age_s) are the code's scenarios.
TEST_F(SpecRun, LifetimeAgesAreTheScenarios) {
  const std::string file = run_ + "/sta/lifetime.txt";
  const std::string lt = read("sta/lifetime.txt");
  if (HasFailure()) return;
  const auto ls = lines_of(lt);
  // One row per scenario in the setup table, and one in the hold table when the library
  // has hold arcs: every such row carries the scenario's age.
  std::vector<ageing::Scenario> home;  // the home corner's scenarios in the run's sample
  for (const auto& b : catalogue::get().builds(std::string(MURAL_SAMPLE_NAME) == "ci"))
    if (b.corner == catalogue::get().corners.at(0).name) {
      bool seen = false;
      for (auto& h : home) seen = seen || h.name == b.scenario;
      if (!seen) home.push_back({b.scenario, "", catalogue::get().scenario(b.scenario).age_s});
    }
  ASSERT_GE(home.size(), 2u);
  for (const auto& sc : home) {
    const std::regex re(sc.name + R"(\s+(\d+)\s+.*)");
    int rows = 0;
    for (const auto& l : ls) {
      std::smatch m;
      if (!std::regex_match(l, m, re)) continue;
      ++rows;
      EXPECT_NEAR(std::stod(m[1]), sc.age_s, 0.5) << file << ": age of " << sc.name << " (printed in whole seconds): " << l;
    }
    EXPECT_GE(rows, 1) << file << ": no line of the form '" << sc.name << " <age_s> ...'";
    EXPECT_LE(rows, 2) << file << ": more than a setup and a hold row for " << sc.name;
  }
}

// The transistor-level path decks `mural path` and `mural period` render, fresh and WC 10
// years, against the SDC OpenSTA timed with and the shipped TT header.
TEST_F(SpecRun, PathDecksMatchSdcAndShippedHeader) {
  lib::Header tt, fresh_lib;
  std::string tt_path;
  if (!shipped_tt(tt, tt_path)) return;
  const std::string lib_file = run_ + "/lib/mural_TT_fresh.lib";
  ASSERT_NO_THROW(fresh_lib = lib::read_header(lib_file));
  const std::string sdc_file = run_ + "/sta/pipeline.sdc";
  const std::string sdc_text = read("sta/pipeline.sdc");
  if (HasFailure()) return;
  Sdc s;
  ASSERT_NO_THROW(s = parse_sdc(sdc_text, sdc_file));
  // The arrival deck of mural path, and the decks of mural period at the failing period
  // (one per data edge at r2/D).
  for (const std::string scen : {"fresh", "wc_10y"})
  for (const std::string deck : {"pipeline_path.sp", "period_rise.sp", "period_fall.sp"}) {
    const std::string rel = "path/" + scen + "/" + deck;
    std::string text;
    if (!slurp(run_ + "/" + rel, text)) {
      ADD_FAILURE() << run_ << "/" << rel << " is missing: `mural path` and `mural period` must write the decks they simulate there";
      continue;
    }
    Deck d;
    try {
      d = parse_deck(text, run_ + "/" + rel);
    } catch (const std::exception& e) {
      ADD_FAILURE() << e.what();
      continue;
    }
    double worst = 0;
    const auto p = deck_problems(d, s, tt, fresh_lib.time_scale, fresh_lib.cap_scale, &worst);
    EXPECT_TRUE(p.empty()) << join(p);
    std::cout << "[ measured ] " << rel << ": worst clock ramp error " << worst * 1e12 << " ps\n";
  }
}

// The written Liberty headers equal the shipped header of their own corner: every merged
// library (corner, scenario) and every per-cell file of the run's builds (nominal PVT,
// thresholds, derate and units). The corners are the catalogue's rows.
TEST_F(SpecRun, WrittenLibertyHeadersMatchShippedCorner) {
  std::map<std::string, std::vector<std::string>> files;  // corner -> written files
  std::set<std::string> sets;
  for (const auto& b : catalogue::get().builds(std::string(MURAL_SAMPLE_NAME) == "ci")) {
    files[b.corner].push_back(run_ + "/char/" + b.cell + "_" + b.corner + "_" + b.scenario + ".lib");
    if (sets.insert(b.corner + "_" + b.scenario).second)
      files[b.corner].push_back(run_ + "/lib/mural_" + b.corner + "_" + b.scenario + ".lib");
  }
  EXPECT_GE(files.size(), 3u) << "the brief's three corners TT, FF, SS";
  for (const auto& [corner, list] : files) {
  lib::Header tt;
  std::string tt_path;
  try {
    tt_path = cell::shipped_liberty("SEQ", corner);
    tt = lib::read_header(tt_path);
  } catch (const std::exception& e) {
    ADD_FAILURE() << "nokit: " << e.what();
    continue;
  }
  for (const auto& file : list) {

    lib::Header w;
    try {
      w = lib::read_header(file);
    } catch (const std::exception& e) {
      ADD_FAILURE() << e.what();
      continue;
    }
    const std::string vs = file + " against " + tt_path + ": ";
    EXPECT_EQ(w.nom_voltage, tt.nom_voltage) << vs << "nom_voltage";
    EXPECT_EQ(w.nom_temperature, tt.nom_temperature) << vs << "nom_temperature";
    EXPECT_EQ(w.nom_process, tt.nom_process) << vs << "nom_process";
    EXPECT_EQ(w.input_threshold_pct_rise, tt.input_threshold_pct_rise) << vs << "input_threshold_pct_rise";
    EXPECT_EQ(w.input_threshold_pct_fall, tt.input_threshold_pct_fall) << vs << "input_threshold_pct_fall";
    EXPECT_EQ(w.output_threshold_pct_rise, tt.output_threshold_pct_rise) << vs << "output_threshold_pct_rise";
    EXPECT_EQ(w.output_threshold_pct_fall, tt.output_threshold_pct_fall) << vs << "output_threshold_pct_fall";
    EXPECT_EQ(w.slew_lower_threshold_pct_rise, tt.slew_lower_threshold_pct_rise) << vs << "slew_lower_threshold_pct_rise";
    EXPECT_EQ(w.slew_lower_threshold_pct_fall, tt.slew_lower_threshold_pct_fall) << vs << "slew_lower_threshold_pct_fall";
    EXPECT_EQ(w.slew_upper_threshold_pct_rise, tt.slew_upper_threshold_pct_rise) << vs << "slew_upper_threshold_pct_rise";
    EXPECT_EQ(w.slew_upper_threshold_pct_fall, tt.slew_upper_threshold_pct_fall) << vs << "slew_upper_threshold_pct_fall";
    EXPECT_EQ(w.slew_derate_from_library, tt.slew_derate_from_library) << vs << "slew_derate_from_library";
    EXPECT_EQ(w.time_unit, tt.time_unit) << vs << "time_unit";
    EXPECT_EQ(w.capacitive_load_unit, tt.capacitive_load_unit) << vs << "capacitive_load_unit";
    EXPECT_EQ(w.voltage_unit, tt.voltage_unit) << vs << "voltage_unit";
    EXPECT_EQ(w.current_unit, tt.current_unit) << vs << "current_unit";
    EXPECT_EQ(w.leakage_power_unit, tt.leakage_power_unit) << vs << "leakage_power_unit";
    EXPECT_EQ(w.pulling_resistance_unit, tt.pulling_resistance_unit) << vs << "pulling_resistance_unit";
  }
  }
}

// The shipped SEQ RVT corner headers, as the chain's corner reading (cell::corner_from, and
// app::tt_corner for the TT corner the chain runs) takes them; each file's nominal PVT also
// agrees with its own operating_conditions, its name (PVT_0P77V_0C) and its VDD voltage_map.
TEST(SpecKit, ShippedCornerHeadersAndCornerReading) {
  std::map<std::string, lib::Header> hs;
  for (const std::string corner : {"TT", "FF", "SS"}) {
    std::string path;
    try {
      path = cell::shipped_liberty("SEQ", corner);
    } catch (const std::exception& e) {
      FAIL() << "nokit: " << e.what();
    }
    EXPECT_NE(fs::path(path).filename().string().find("_SEQ_RVT_" + corner + "_"), std::string::npos) << path;
    const lib::Header h = lib::read_header(path);
    hs[corner] = h;
    const cell::Corner c = cell::corner_from(h, corner);
    EXPECT_EQ(c.name, corner);
    EXPECT_EQ(c.vdd, h.nom_voltage) << path << ": corner_from vdd";
    EXPECT_EQ(c.temp.value(), h.nom_temperature) << path << ": corner_from temp";
    EXPECT_EQ(c.derate, h.slew_derate_from_library) << path;
    EXPECT_EQ(c.slew_lo[0], h.slew_lower_threshold_pct_rise / 100) << path;
    EXPECT_EQ(c.slew_hi[1], h.slew_upper_threshold_pct_fall / 100) << path;
    EXPECT_EQ(c.in_th[0], h.input_threshold_pct_rise / 100) << path;
    EXPECT_EQ(c.out_th[1], h.output_threshold_pct_fall / 100) << path;
    // In-file consistency of the nominal PVT.
    ASSERT_FALSE(h.operating_conditions.empty()) << path;
    const lib::OperatingConditions* oc = nullptr;
    for (const auto& o : h.operating_conditions)
      if (o.name == h.default_operating_conditions) oc = &o;
    ASSERT_NE(oc, nullptr) << path << ": default_operating_conditions " << h.default_operating_conditions;
    EXPECT_EQ(oc->voltage, h.nom_voltage) << path;
    EXPECT_EQ(oc->temperature, h.nom_temperature) << path;
    std::smatch m;
    ASSERT_TRUE(std::regex_match(oc->name, m, std::regex(R"(PVT_(\d+)P(\d+)V_(\d+)C)"))) << oc->name;
    EXPECT_DOUBLE_EQ(std::stod(m[1].str() + "." + m[2].str()), h.nom_voltage) << path << ": " << oc->name;
    EXPECT_DOUBLE_EQ(std::stod(m[3]), h.nom_temperature) << path << ": " << oc->name;
    bool vdd_map = false;
    for (const auto& [name, v] : h.voltage_map)
      if (name == "VDD") {
        vdd_map = true;
        EXPECT_EQ(v, h.nom_voltage) << path << ": voltage_map VDD";
      }
    EXPECT_TRUE(vdd_map) << path << ": no voltage_map (VDD, ...)";
    std::cout << "[ measured ] " << corner << ": nom_voltage " << h.nom_voltage << " V, nom_temperature "
              << h.nom_temperature << " C (" << fs::path(path).filename().string() << ")\n";
  }
  // The corner the chain runs (app::tt_corner) is the TT file's.
  const cell::Corner tt = app::tt_corner();
  EXPECT_EQ(tt.vdd, hs["TT"].nom_voltage);
  EXPECT_EQ(tt.temp.value(), hs["TT"].nom_temperature);
  // Fast is the high-supply corner and slow the low-supply one.
  EXPECT_GT(hs["FF"].nom_voltage, hs["TT"].nom_voltage);
  EXPECT_LT(hs["SS"].nom_voltage, hs["TT"].nom_voltage);
}

// ---------------------------------------------------------------- the deck check on fixtures

namespace {
struct Fixture {
  lib::Header tt;
  Sdc sdc;
  std::string deck_text;
};
}  // namespace

class SpecDeck : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string path, sdc_text;
    if (!shipped_tt(f_.tt, path)) return;
    ASSERT_TRUE(slurp(case_path("pipeline.sdc"), sdc_text));
    ASSERT_TRUE(slurp(case_path("pipeline_path.sp"), f_.deck_text));
    f_.sdc = parse_sdc(sdc_text, case_path("pipeline.sdc"));
  }
  // Problems of the fixture deck with `from` replaced by `to` (once, it must occur).
  std::vector<std::string> problems_with(const std::string& from, const std::string& to) {
    std::string t = f_.deck_text;
    const auto at = t.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) t.replace(at, from.size(), to);
    return deck_problems(parse_deck(t, "planted.sp"), f_.sdc, f_.tt, 1e-12, 1e-15);
  }
  Fixture f_;
};

// The committed deck, rendered as `mural path` renders decks/pipeline_path.sp (kit text
// elided), passes, and its clock ramps match to the precision printed.
TEST_F(SpecDeck, FixturePasses) {
  if (HasFailure()) return;
  const Deck d = parse_deck(f_.deck_text, case_path("pipeline_path.sp"));
  EXPECT_EQ(d.internal, (std::set<std::string>{"n1_0", "n1_1", "n1_2", "n1_3", "n1_4", "n2_0"}));
  EXPECT_EQ(d.caps.size(), 6u);
  EXPECT_EQ(d.clk.size(), 13u);
  double worst = 0;
  const auto p = deck_problems(d, f_.sdc, f_.tt, 1e-12, 1e-15, &worst);
  EXPECT_TRUE(p.empty()) << join(p);
  EXPECT_LT(worst, 1e-16);
}

// Each planted mismatch is caught, by a value, naming the deck.
TEST_F(SpecDeck, PlantedMismatchesAreCaught) {
  if (HasFailure()) return;
  struct Plant { const char* from; const char* to; const char* needle; };
  for (Plant p : {Plant{"Cw3 n1_3 0 1e-15", "Cw3 n1_3 0 1e-12", "wire capacitor on n1_3 is 1e-12 F"},
                  Plant{"Cw5 n2_0 0 1e-15\n", "", "internal net n2_0 has 0 wire capacitors"},
                  Plant{"Cw5 n2_0 0 1e-15", "Cw5 n2_0 0 1e-15\nCw6 d 0 1e-15", "not an internal net"},
                  Plant{".temp 25", ".temp 298.15", ".temp 298.15 is not nom_temperature 25"},
                  Plant{"VDD VDD 0 DC 0.7", "VDD VDD 0 DC 700m", ""},  // same value, SPICE suffix
                  Plant{"VDD VDD 0 DC 0.7", "VDD VDD 0 DC 0.77", "VDD 0.77 V is not nom_voltage 0.7"},
                  Plant{"2e-10 0 2.25e-10 0.7", "2e-10 0 2.2e-10 0.7", "rising clock ramp at 2e-10 s lasts 2e-11 s"},
                  Plant{"8e-10 0.7 8.25e-10 0", "8e-10 0.7 8.5e-10 0", "falling clock ramp at 8e-10 s"},
                  Plant{"2e-10 0 2.25e-10 0.7", "2e-10 0 2.25e-10 0.63", "not 0 <-> VDD"}}) {
    const auto probs = problems_with(p.from, p.to);
    if (!*p.needle) {
      EXPECT_TRUE(probs.empty()) << p.to << join(probs);
      continue;
    }
    EXPECT_NE(join(probs).find(p.needle), std::string::npos) << "planted '" << p.to << "':" << join(probs);
    EXPECT_NE(join(probs).find("planted.sp: "), std::string::npos);
  }
  // The deck's derate and thresholds come from the header: derate 0.5 halves the ramp wanted.
  lib::Header h = f_.tt;
  h.slew_derate_from_library = 0.5;
  const auto p = deck_problems(parse_deck(f_.deck_text, "derate.sp"), f_.sdc, h, 1e-12, 1e-15);
  EXPECT_NE(join(p).find("wants 1.25e-11 s"), std::string::npos) << join(p);
  // SDC in other units: a load of 1 read as pF is 1000 x the deck's.
  EXPECT_FALSE(deck_problems(parse_deck(f_.deck_text, "pf.sp"), f_.sdc, f_.tt, 1e-12, 1e-12).empty());
}

// A missing line is a failure naming the file, not a silent pass.
TEST_F(SpecDeck, MissingLinesNameTheFile) {
  if (HasFailure()) return;
  for (const char* line : {".temp 25\n", "VDD VDD 0 DC 0.7\n"}) {
    std::string t = f_.deck_text;
    t.erase(t.find(line), std::string(line).size());
    try {
      parse_deck(t, "cut.sp");
      ADD_FAILURE() << "no error without '" << line << "'";
    } catch (const std::runtime_error& e) {
      EXPECT_NE(std::string(e.what()).find("cut.sp: no line of the form"), std::string::npos) << e.what();
    }
  }
  std::string t = std::regex_replace(f_.deck_text, std::regex("Cw\\d[^\n]*\n"), "");
  EXPECT_THROW(parse_deck(t, "cut.sp"), std::runtime_error);
  t = std::regex_replace(f_.deck_text, std::regex("VCLK[^\n]*\n"), "");
  EXPECT_THROW(parse_deck(t, "cut.sp"), std::runtime_error);
  std::string sdc;
  ASSERT_TRUE(slurp(case_path("pipeline.sdc"), sdc));
  for (const char* re : {"create_clock[^\n]*\n", "set_clock_transition[^\n]*\n", "set_load[^\n]*\n"}) {
    try {
      parse_sdc(std::regex_replace(sdc, std::regex(re), ""), "cut.sdc");
      ADD_FAILURE() << "no error without " << re;
    } catch (const std::runtime_error& e) {
      EXPECT_NE(std::string(e.what()).find("cut.sdc: no line of the form"), std::string::npos) << e.what();
    }
  }
}
