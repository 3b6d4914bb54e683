// mural ageing: what NBTI does to each cell, per condition (issue 14, item 6), from the
// Liberty files the chain wrote, the stress reports and OpenSTA's lifetime report.
//   mural ageing --run DIR [--sample all|ci]
// Per cell built aged at the home corner, per condition and age: the worst-case delay increase
// against fresh, Delta = [tau_wc(LT) - tau_wc(t0)] / tau_wc(t0) as Rossi et al.'s Table III
// defines it (tau_wc: the largest value of the cell's delay tables, every arc and edge), the
// median over every table point, and for a flop the change of its setup and hold (largest
// change over every point of the setup and of the hold tables, ps); the dVth per pMOS class (mural stress's classes: clock,
// data, static) at each condition's oldest age; and the pipeline's lifetime per condition as
// OpenSTA reported it (run/sta/lifetime.txt). Writes DIR/ageing/report.md and ageing.tsv.
#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "ageing/nbti.hh"
#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "stress/report.hh"

namespace mural::app {
namespace {

std::string fmt(double v, int prec = 3) {
  std::ostringstream o;
  o.precision(prec);
  o << v;
  return o.str();
}

// Every table of a cell's Liberty file as flat values, keyed "pin related type table".
using Tables = std::map<std::string, std::vector<double>>;

Tables read_tables(const std::string& path, const cell::CellSpec& spec, bool delay) {
  const auto lib = liberty::parse_file(path);
  const auto h = liberty::read_header(lib);
  Tables t;
  const auto& arcs = delay ? spec.arcs : spec.constraints;
  for (auto& a : arcs) {
    if (a.kind == cell::Kind::MinPulseWidth) continue;
    const std::string pin = a.kind == cell::Kind::SetupHold ? a.data : a.output;
    const std::vector<std::string> names =
        delay ? std::vector<std::string>{"cell_rise", "cell_fall"} : std::vector<std::string>{"rise_constraint", "fall_constraint"};
    // A setup/hold arc (timing_type setup_<edge>) holds both groups: setup_<edge> and hold_<edge>.
    std::vector<std::string> types{timing_type_arg(a)};
    if (a.kind == cell::Kind::SetupHold) types.push_back("hold" + a.timing_type.substr(a.timing_type.find('_')));
    for (auto& type : types)
      for (auto& n : names) {
        const auto tab = liberty::read_timing_table(lib, h, spec.name, pin, a.related, type, n);
        auto& v = t[pin + " " + a.related + " " + type + " " + n];
        v.assign(tab.values.data(), tab.values.data() + tab.values.size());
      }
  }
  return t;
}

double largest(const Tables& t, const std::string& type_filter = "") {
  double m = -1e300;
  for (auto& [k, v] : t)
    if (type_filter.empty() || k.find(type_filter) != std::string::npos)
      for (double x : v) m = std::max(m, x);
  return m;
}

double median(std::vector<double> r) {
  if (r.empty()) return 0;
  std::nth_element(r.begin(), r.begin() + r.size() / 2, r.end());
  return r[r.size() / 2];
}
// Median over every point of every table of (aged - fresh) / fresh.
double median_increase(const Tables& fresh, const Tables& aged) {
  std::vector<double> r;
  for (auto& [k, v] : fresh)
    for (size_t i = 0; i < v.size(); ++i) r.push_back(aged.at(k).at(i) / v[i] - 1);
  return median(r);
}
// Median over every point of the tables whose key holds `type` of aged - fresh (s).
double median_change(const Tables& fresh, const Tables& aged, const std::string& type) {
  std::vector<double> r;
  for (auto& [k, v] : fresh)
    if (k.find(type) != std::string::npos)
      for (size_t i = 0; i < v.size(); ++i) r.push_back(aged.at(k).at(i) - v[i]);
  return median(r);
}

// dVth (mV) of a pMOS stressed all the active time, per scenario, as mural device wrote it.
std::map<std::string, double> full_dvth(const std::string& run) {
  std::map<std::string, double> m;
  // columns: scenario, condition, temp_c, alpha, age_s, dvth_mv (mural device)
  for (auto& r : read_tsv(run + "/device/dvth.tsv")) {
    if (r.size() != 6) throw std::runtime_error(run + "/device/dvth.tsv: a row without its 6 columns");
    m[r[0]] = std::stod(r[5]);
  }
  return m;
}

struct CellRow {
  std::string cell, condition, scenario;
  double age_s = 0, d_wc = 0, d_median = 0, setup_ps = 0, hold_ps = 0;
  bool flop = false;
};

std::vector<CellRow> cell_rows(const std::string& run, const std::string& cell, const std::vector<std::string>& scens) {
  const auto& cat = catalogue::get();
  const auto spec = cell::spec(cell);
  const bool flop = !spec.constraints.empty();
  const std::string k = home_corner();
  const Tables d0 = read_tables(lib_path(run, cell, k, "fresh"), spec, true);
  const Tables c0 = flop ? read_tables(lib_path(run, cell, k, "fresh"), spec, false) : Tables{};
  std::vector<CellRow> out;
  for (auto& s : scens) {
    const auto& row = cat.scenario(s);
    if (row.condition.empty()) continue;
    const Tables d = read_tables(lib_path(run, cell, k, s), spec, true);
    CellRow r{cell, row.condition, s, row.age_s, largest(d) / largest(d0) - 1, median_increase(d0, d), 0, 0, flop};
    if (flop) {
      const Tables c = read_tables(lib_path(run, cell, k, s), spec, false);
      r.setup_ps = median_change(c0, c, " setup_") * 1e12;
      r.hold_ps = median_change(c0, c, " hold_") * 1e12;
    }
    out.push_back(r);
  }
  return out;
}

// Per class: the smallest and largest dVth (mV) at one scenario's full shift.
std::string class_shifts(const stress::Report& rep, double full_mv) {
  std::map<std::string, std::pair<double, double>> by;
  std::map<std::string, int> n;
  const ageing::Model m;
  for (auto& r : rep.rows) {
    const double v = full_mv * ageing::stress_weight(m, r.stressed_fraction);
    auto it = by.find(r.cls);
    if (it == by.end()) by[r.cls] = {v, v};
    else it->second = {std::min(it->second.first, v), std::max(it->second.second, v)};
    ++n[r.cls];
  }
  std::ostringstream o;
  for (auto& [c, mm] : by)
    o << (o.tellp() > 0 ? "; " : "") << c << " (" << n[c] << "): " << fmt(mm.first, 3) << ".." << fmt(mm.second, 3);
  return o.str();
}

}  // namespace

int cmd_ageing(const Options& o) {
  const std::string run = need(o, "run"), sample = get(o, "sample", "all");
  if (sample != "all" && sample != "ci") throw std::invalid_argument("--sample is all or ci, not " + sample);
  const auto& cat = catalogue::get();
  const std::string k = home_corner();
  std::map<std::string, std::vector<std::string>> scens;  // cell -> its home-corner scenarios in the sample
  for (auto& b : cat.builds(sample == "ci"))
    if (b.corner == k) scens[b.cell].push_back(b.scenario);
  const auto full = full_dvth(run);
  std::ostringstream md, tsv;
  tsv << "cell\tcondition\tscenario\tage_s\tdelta_wc_pct\tmedian_pct\tsetup_ps\thold_ps\n";
  md << "# NBTI ageing per cell and condition (" << k << ")\n\n"
     << "Delta_wc = [tau_wc(age) - tau_wc(fresh)] / tau_wc(fresh), tau_wc the largest value of the cell's delay "
        "tables (Rossi et al., Table III); median: over every point of every delay table. Setup/hold: median "
        "change (aged - fresh) over every point of the setup and of the hold tables. Each pMOS shifted by its own stress ratio "
        "(alpha x stressed fraction, run/stress/).\n\n"
     << "| cell | condition | scenario | Delta_wc | median | setup | hold |\n|---|---|---|---|---|---|---|\n";
  std::ostringstream cls;
  cls << "\n## dVth per pMOS class (mV, smallest..largest; count) at each condition's oldest age\n\n"
      << "| cell | scenario | fully stressed | per class |\n|---|---|---|---|\n";
  for (auto& c : cat.cells) {
    auto it = scens.find(c.name);
    if (it == scens.end() || it->second.size() < 2) continue;
    for (auto& r : cell_rows(run, c.name, it->second)) {
      md << "| " << r.cell << " | " << r.condition << " | " << r.scenario << " | " << fmt(r.d_wc * 100) << " % | "
         << fmt(r.d_median * 100) << " % | " << (r.flop ? fmt(r.setup_ps) + " ps" : "-") << " | "
         << (r.flop ? fmt(r.hold_ps) + " ps" : "-") << " |\n";
      tsv << r.cell << '\t' << r.condition << '\t' << r.scenario << '\t' << r.age_s << '\t' << r.d_wc * 100 << '\t'
          << r.d_median * 100 << '\t' << r.setup_ps << '\t' << r.hold_ps << '\n';
    }
    const auto rep = stress::read_report(stress_path(run, c.name, k));
    std::map<std::string, std::string> oldest;  // condition -> its oldest scenario
    for (auto& s : it->second) {
      const auto& row = cat.scenario(s);
      if (!row.condition.empty() && (!oldest.count(row.condition) || cat.scenario(oldest[row.condition]).age_s < row.age_s))
        oldest[row.condition] = s;
    }
    for (auto& [cond, s] : oldest)
      cls << "| " << c.name << " | " << s << " | " << fmt(full.at(s)) << " | " << class_shifts(rep, full.at(s)) << " |\n";
  }
  md << cls.str();
  const std::string life = run + "/sta/lifetime.txt";
  md << "\n## Lifetime of the lab pipeline per condition (OpenSTA, setup-checked, 15 % guard band)\n\n```\n";
  std::istringstream lt(read_file(life));
  for (std::string l; std::getline(lt, l);)
    if (l.rfind("lifetime", 0) == 0) md << l << "\n";
  md << "```\n";
  write_file(run + "/ageing/ageing.tsv", tsv.str());
  write_file(run + "/ageing/report.md", md.str());
  std::cout << md.str() << "wrote " << run << "/ageing/report.md\n";
  return 0;
}

}  // namespace mural::app
