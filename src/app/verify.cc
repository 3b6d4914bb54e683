// Reads what this run wrote and judges each figure against its bound (src/verify/gates.hh):
//   c-arc  every (cell, arc, table, scenario): worst error against the independent reference
//          at >= --points off-grid points, <= max(5 %, 2 ps)
//   sense  every (cell, arc, scenario): the output edge the file claims is the one produced
//   pin    every (cell, pin, edge, scenario): rise/fall capacitance within 5 % of the reference
//   d      every (cell, arc, table), fresh: median |error| against the shipped table <= 10 %
//          (constraint tables: |error| / shipped CLK->Q, src/app/verify_constraint.cc)
//   tables every constraint table the spec expects, in every scenario's Liberty
//   c-path pipeline path, fresh and WC 10 y: OpenSTA against transistor level within 10 %
//   c-period failing period of stage 1 (transistor-level search) against OpenSTA's arrival +
//          setup at r2/D, fresh and WC 10 y, within 10 % (src/app/period.cc)
//   c-constraint  every (cell, pin, timing_type, table, scenario) of the flop's constraints: the
//          independent check at V +- 1 ps (src/check/constraint_check.cc) at >= --points points
//   e      every fault of the fixed list (--faults, tests/plants/plants.list) caught by
//          its test (<run>/faults/<name>.tsv), the chain's own fresh libraries clean
//   sens   every (flop, table, unseen scenario): aged value predicted from sensitivities
//          within max(5 %, 2 ps) of the direct run, >= --points points (src/app/sens.cc)
// The expected set comes from the catalogue, the scenarios and the list of faults, never from
// what happens to lie in the run folder: a missing file, entry or a short point count is a
// miss. A miss passes only when UNMET.md lists its figure id.
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "app/common.hh"
#include "stress/report.hh"
#include "app/path.hh"
#include "app/reference.hh"
#include "catalogue/catalogue.hh"
#include "check/constraint_check.hh"
#include "check/reference.hh"
#include "device/sweep.hh"
#include "verify/gates.hh"
#include "verify/judge.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

std::set<std::string> unmet_ids(const std::string& path) {
  std::set<std::string> ids;
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read " + path);
  for (std::string l; std::getline(f, l);) {
    if (l.rfind("|", 0) != 0 || l.find("---") != std::string::npos) continue;
    std::string first = l.substr(1, l.find('|', 1) - 1);
    first.erase(0, first.find_first_not_of(" `"));
    first.erase(first.find_last_not_of(" `") + 1);
    if (!first.empty() && first != "figure") ids.insert(first);
  }
  return ids;
}

std::string fmt(double v, int prec = 3) {
  std::ostringstream o;
  o.precision(prec);
  o << v;
  return o.str();
}

// "dvth_mv=<x>" of a Liberty file's comment attribute, as written by mural char.
std::string comment_field(const liberty::Group& lib, const std::string& key) {
  const liberty::Attr* a = lib.attr("comment");
  if (!a) return "";
  std::istringstream in(a->value);
  for (std::string kv; in >> kv;)
    if (kv.rfind(key + "=", 0) == 0) return kv.substr(key.size() + 1);
  return "";
}

// One build (cell, corner, scenario): c-arc per (arc, table), sense per arc, pin per (pin, edge).
void verify_build(const std::string& run, const catalogue::Build& b, int required, const JudgeFn& judge,
                  std::vector<verify::Value>& all_values) {
  const auto& spec = cell::spec(b.cell);
  const std::string lp = lib_path(run, b.cell, b.corner, b.scenario);
  const std::string rp = check::reference_path(run, b.cell, b.corner, b.scenario);
  const std::string where = b.cell + " " + b.corner + " " + b.scenario;
  verify::CellJudgement j;
  try {
    if (!fs::exists(lp)) throw std::runtime_error("no Liberty " + lp);
    if (!fs::exists(rp)) throw std::runtime_error("no independent reference " + rp);
    const auto lib = liberty::parse_file(lp);
    const auto ref = check::read_reference(rp);
    // Both files must describe the same cell, corner, scenario and shift.
    const std::string dv_lib = comment_field(lib, "dvth_mv");
    const auto hv = [&](const std::string& k) { return ref.header.count(k) ? ref.header.at(k) : ""; };
    if (hv("cell") != b.cell || hv("scenario") != b.scenario || hv("corner") != b.corner)
      throw std::runtime_error(rp + " is not the reference of " + where);
    if (comment_field(lib, "corner") != b.corner) throw std::runtime_error(lp + " is not the Liberty of " + where);
    if (dv_lib.empty() || hv("dvth_mv").empty() ||
        std::fabs(std::stod(dv_lib) - std::stod(hv("dvth_mv"))) > 1e-6 * std::max(1.0, std::fabs(std::stod(dv_lib))))
      throw std::runtime_error("dVth of " + lp + " (" + dv_lib + " mV) and of " + rp + " (" + hv("dvth_mv") +
                               " mV) differ: not from the same run");
    j = verify::judge_cell(lib, spec, ref, b.scenario);
  } catch (const std::exception& e) {
    judge("c-arc", false, where + ": " + e.what());
    return;
  }
  const auto sums = verify::summarise(j.values);
  for (auto& arc : spec.arcs)
    for (auto& t : cell::delay_tables()) {
      const std::string key = b.cell + " " + arc.name() + " " + t + " " + b.scenario, shown = where + " " + arc.name() + " " + t;
      const auto it = sums.find(key);
      if (it == sums.end()) {
        judge("c-arc", false, shown + ": no point of the reference on this table");
        continue;
      }
      const auto& s = it->second;
      const auto& w = s.worst;
      judge("c-arc", s.points >= required && s.outside == 0,
            shown + ": " + std::to_string(s.points) + " points (" + std::to_string(required) + " required), " +
                std::to_string(s.outside) + " outside; worst " + fmt(w.rel() * 100) + " % (" + fmt(w.err() * 1e12) +
                " ps) at " + fmt(w.slew * 1e12) + " ps, " + fmt(w.load * 1e15) + " fF, " + fmt(w.score * 100) +
                " % of its bound");
    }
  all_values.insert(all_values.end(), j.values.begin(), j.values.end());
  std::map<std::string, std::pair<int, int>> sense;  // arc -> rows, mismatches
  for (auto& s : j.senses) sense[s.arc].first++, sense[s.arc].second += !s.ok;
  for (auto& arc : spec.arcs) {
    const auto& n = sense[arc.name()];
    judge("sense", n.first >= 2 * required && n.second == 0,
          where + " " + arc.name() + ": " + std::to_string(n.first) + " reference edges, " + std::to_string(n.second) +
              " whose output edge is not the one the file claims");
  }
  const auto pins = verify::summarise(j.pins);
  for (auto& pin : spec.inputs())
    for (const std::string attr : {"rise_capacitance", "fall_capacitance"}) {
      const std::string key = b.cell + " " + pin + " " + attr + " " + b.scenario, shown = where + " " + pin + " " + attr;
      const auto it = pins.find(key);
      if (it == pins.end()) {
        judge("pin", false, shown + ": no reference pin charge");
        continue;
      }
      const auto& w = it->second.worst;
      judge("pin", it->second.outside == 0,
            shown + ": " + std::to_string(it->second.points) + " reference runs, worst " + fmt(w.rel() * 100) +
                " % (Liberty " + fmt(w.model * 1e15, 4) + " fF, reference " + fmt(w.reference * 1e15, 4) + " fF)");
    }
}

// d: a fresh build's delay tables against the shipped ones of its corner, per table; the pin
// capacitance ratio goes to the report.
void verify_shipped(const std::string& run, const catalogue::Build& b, const JudgeFn& judge, std::ostream& pin_ratio) {
  const auto& spec = cell::spec(b.cell);
  const std::string where = b.cell + " " + b.corner;
  try {
    const ArcRun a = prepare(b.cell, b.corner);
    const auto ours = liberty::parse_file(lib_path(run, b.cell, b.corner, b.scenario));
    std::map<std::string, std::vector<double>> by_table;
    for (auto& v : verify::compare_shipped(spec, ours, a.shipped)) by_table[v.arc + " " + v.table].push_back(v.rel());
    for (auto& arc : spec.arcs)
      for (auto& t : cell::delay_tables()) {
        const std::string key = arc.name() + " " + t;
        const auto& v = by_table[key];
        if (v.empty()) {
          judge("d", false, where + " " + key + ": no comparison with the shipped table");
          continue;
        }
        double mx = 0;
        for (double x : v) mx = std::max(mx, std::fabs(x));
        judge("d", v.size() >= 49 && verify::shipped_median_ok(v, true),
              where + " " + key + " vs shipped NLDM (" + std::to_string(v.size()) + " values): median |err| " +
                  fmt(verify::median_abs(v) * 100) + " %, max " + fmt(mx * 100) + " %");
      }
    for (auto& pin : spec.inputs()) {
      pin_ratio << "| " << where << " | " << pin;
      for (const std::string attr : {"rise_capacitance", "fall_capacitance"})
        pin_ratio << " | "
                  << fmt(verify::pin_capacitance(ours, b.cell, pin, attr) / verify::pin_capacitance(a.shipped, b.cell, pin, attr), 4);
      pin_ratio << " |\n";
    }
  } catch (const std::exception& e) {
    judge("d", false, where + ": " + e.what());
  }
}

// c-path: the pipeline path, OpenSTA against transistor level, fresh and the oldest scenario.
void verify_paths(const std::string& run, const JudgeFn& judge) {
  std::set<std::string> seen;
  if (fs::exists(run + "/path/path.tsv"))
    for (auto& r : read_tsv(run + "/path/path.tsv")) {
      const double sta = std::stod(r.at(2)), spice = std::stod(r.at(3));
      seen.insert(r[0]);
      judge("c-path", verify::within_path(spice, sta),
            "pipeline r1/CLK->r2/D " + r[0] + " (" + r[1] + "): OpenSTA " + r[2] + " ps, ngspice " + r[3] + " ps, " +
                fmt((sta - spice) / spice * 100) + " %");
    }
  for (const std::string& s : path_scenarios())
    if (!seen.count(s)) judge("c-path", false, "no path comparison for " + s + " in " + run + "/path/path.tsv");
}

// One row of the fixed list of faults the tests plant (tests/plants/plants.list): name, kind, cell,
// scenario, catcher, what.
struct FaultRow {
  std::string name, kind, cell, scenario, catcher, what;
};

std::vector<FaultRow> read_fault_list(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read the list of faults " + path);
  std::vector<FaultRow> v;
  int n = 0;
  for (std::string l; std::getline(f, l);) {
    ++n;
    if (l.empty() || l[0] == '#') continue;
    std::vector<std::string> c;
    std::istringstream in(l);
    for (std::string x; std::getline(in, x, '\t');) c.push_back(x);
    if (c.size() != 6) throw std::runtime_error(path + ":" + std::to_string(n) + ": not 6 tab-separated fields");
    v.push_back({c[0], c[1], c[2], c[3], c[4], c[5]});
  }
  if (v.empty()) throw std::runtime_error(path + " lists no fault");
  return v;
}

// e: every fault of the list whose build is in the sample (or that names none) caught,
// by its test's result file <run>/faults/<name>.tsv; and the chain's own fresh library of every
// cell clean (mural faults, <run>/faults/controls.tsv). A missing or foreign file is a miss.
void verify_faults(const std::string& run, const std::string& fault_list, const std::vector<catalogue::Build>& builds,
                   const std::vector<std::string>& cells, const JudgeFn& judge) {
  auto line = [](const std::vector<std::string>& r) {
    return r[0] + " on " + r[1] + " " + r[2] + " (" + r[3] + "): " + r[5] + " of " + r[4] + " outside, worst " + r[6] +
           " % / " + r[7] + ": " + r[8];
  };
  std::vector<FaultRow> list;
  try {
    list = read_fault_list(fault_list);
  } catch (const std::exception& e) {
    judge("e", false, e.what());
  }
  for (const auto& p : list) {
    bool built = p.cell == "-";
    for (auto& b : builds) built = built || (b.cell == p.cell && b.corner == home_corner() && b.scenario == p.scenario);
    if (!built) continue;  // its build is not in this sample
    const std::string f = run + "/faults/" + p.name + ".tsv";
    try {
      const auto rows = read_tsv(f);
      if (rows.empty() || rows[0].size() < 9 || rows[0][0] != p.name)
        judge("e", false, "fault " + p.name + ": " + f + " holds no row of it");
      else
        judge("e", rows[0][8] == "caught", line(rows[0]));
    } catch (const std::exception& e) {
      judge("e", false, "fault " + p.name + ": no result (" + e.what() + ")");
    }
  }
  std::map<std::string, std::vector<std::string>> rows;
  if (fs::exists(run + "/faults/controls.tsv"))
    for (auto& r : read_tsv(run + "/faults/controls.tsv")) rows[r.at(0)] = r;
  for (const auto& name : cells) {
    const auto it = rows.find("control " + name);
    if (it == rows.end()) judge("e", false, "control " + name + ": no result in " + run + "/faults/controls.tsv");
    else judge("e", it->second.at(8) == "clean", line(it->second));
  }
}

// logic: each (cell, corner) of the builds confirmed by simulation (mural logic): every judged
// window agrees with the catalogue, the catalogue's logic equals the shipped library's, and the
// report was made from the catalogue's row of the cell as it is now.
void verify_logic(const std::string& run, const std::vector<catalogue::Build>& builds, const JudgeFn& judge) {
  std::set<std::string> seen;
  for (const auto& b : builds) {
    if (!seen.insert(b.cell + "_" + b.corner).second) continue;
    const std::string base = run + "/logic/" + b.cell + "_" + b.corner, where = b.cell + " " + b.corner;
    try {
      require_logic(run, catalogue::get().cell(b.cell), b.corner, "verify");  // made from this row
      int rows = 0, bad = 0;
      for (auto& r : read_tsv(base + ".tsv")) ++rows, bad += r.back() != "ok";
      const std::string md = read_file(base + ".md");
      const bool shipped = md.find("## Against the shipped library") != std::string::npos &&
                           md.find("| DIFFER:") == std::string::npos;
      judge("logic", rows > 0 && bad == 0 && shipped,
            where + ": " + std::to_string(rows - bad) + " of " + std::to_string(rows) +
                " simulated windows agree with the catalogue; shipped logic " + (shipped ? "equal" : "NOT equal"));
    } catch (const std::exception& e) {
      judge("logic", false, where + ": " + e.what());
    }
  }
}

// stress (issue 14): every cell built aged at a corner has its stress report there, complete
// (the reader refuses a missing key, device or column) and converged: every pMOS's fraction
// over the first half of the cycles within 0.01 of that over all of them.
void verify_stress(const std::string& run, const std::vector<catalogue::Build>& builds, const JudgeFn& judge) {
  std::set<std::string> seen;
  for (const auto& b : builds) {
    if (catalogue::get().scenario(b.scenario).condition.empty() || !seen.insert(b.cell + "_" + b.corner).second) continue;
    const std::string where = b.cell + " " + b.corner;
    try {
      const auto r = stress::read_report(stress_path(run, b.cell, b.corner));
      const double d = std::stod(r.key("max_difference"));
      judge("stress", !r.rows.empty() && d <= 0.01,
            where + ": " + std::to_string(r.rows.size()) + " pMOS, " + r.key("cycles") +
                " cycles, largest change of a fraction over the second half " + fmt(d, 3) + " (bound 0.01)");
    } catch (const std::exception& e) {
      judge("stress", false, where + ": " + e.what());
    }
  }
}

M1Expect m1_expect(const Options& o) {
  M1Expect m1;
  m1.devices = device::parse_devices(get(o, "m1-devices", "all"));
  for (std::istringstream in(get(o, "m1-corners", "TT,FF,SS"));;) {
    std::string c;
    if (!std::getline(in, c, ',')) break;
    m1.corners.push_back(c);
  }
  m1.points = std::stoi(get(o, "m1-points", "1000"));
  return m1;
}

// Histogram of c-arc errors in units of their bound, every table and build.
std::string histogram(const std::vector<verify::Value>& all) {
  std::map<int, int> hist;
  for (auto& v : all) hist[std::min(10, static_cast<int>(v.score * 10))]++;
  std::ostringstream rep;
  rep << "\nc-arc error histogram: |error| / max(5 %, 2 ps), " << all.size() << " values:\n\n```\n";
  for (auto& [bin, n] : hist)
    rep << (bin == 10 ? ">=1.0  " : fmt(bin / 10.0, 2) + "-" + fmt((bin + 1) / 10.0, 2)) << "\t"
        << std::string(std::min(n, 100), '#') << " " << n << "\n";
  return rep.str() + "```\n";
}

// The figures and their verdicts: a miss passes only when UNMET.md lists its id.
struct Book {
  std::set<std::string> unmet;
  std::ostringstream rep;
  int misses = 0, excused = 0, met = 0;
  JudgeFn fn() {
    return [this](const std::string& id, bool ok, const std::string& line) {
      const std::string status = ok ? "met" : (unmet.count(id) ? "UNMET (listed)" : "MISS");
      if (ok) ++met;
      else (unmet.count(id) ? excused : misses)++;
      rep << "| " << id << " | " << line << " | " << status << " |\n";
    };
  }
};

}  // namespace

// mural verify-build --run DIR --cell C --corner K --scenario S --points N: the figures of one
// build alone (logic, c-arc, sense, pin; fresh: d; a flop: tables and c-constraint), for a cell
// a user adds to a copy of the catalogue (README: adding a cell); exit 1 on any miss.
int cmd_verify_build(const Options& o) {
  const catalogue::Build b{need(o, "cell"), need(o, "corner"), need(o, "scenario")};
  const auto& cat = catalogue::get();
  bool row = false;
  for (auto& x : cat.builds()) row = row || (x.cell == b.cell && x.corner == b.corner && x.scenario == b.scenario);
  if (!row) throw std::invalid_argument(b.cell + " " + b.corner + " " + b.scenario + " is not a build of " + cat.path);
  const std::string run = need(o, "run");
  const int required = static_cast<int>(whole_number("points", need(o, "points"), 1, 100000));
  Book book{{}, {}};
  const JudgeFn judge = book.fn();
  std::vector<verify::Value> values;
  std::ostringstream pins;
  verify_logic(run, {b}, judge);
  verify_build(run, b, required, judge, values);
  if (b.scenario == "fresh") verify_shipped(run, b, judge, pins);
  verify_constraints(run, {b}, judge);
  verify_constraint_builds(run, required, {b}, judge);
  std::cout << book.rep.str() << histogram(values) << pins.str() << "verify-build: " << book.met << " met, "
            << book.misses << " miss(es)\n";
  return book.misses || !book.met ? 1 : 0;
}

int cmd_verify(const Options& o) {
  const std::string run = need(o, "run");
  const int required = std::stoi(need(o, "points"));
  const std::string sample = get(o, "sample", "all");
  if (sample != "all" && sample != "ci") throw std::invalid_argument("--sample is all or ci, not " + sample);
  const auto builds = catalogue::get().builds(sample == "ci");
  Book book{unmet_ids(need(o, "unmet")), {}};
  const JudgeFn judge = book.fn();
  book.rep << "| figure | what | status |\n|---|---|---|\n";
  std::vector<verify::Value> all_values;
  verify_logic(run, builds, judge);                                                // logic
  verify_stress(run, builds, judge);                                               // stress
  for (const auto& b : builds) verify_build(run, b, required, judge, all_values);  // c-arc, sense, pin
  verify_constraint_builds(run, required, builds, judge);                          // c-constraint
  std::ostringstream pin_ratio;
  pin_ratio << "\nPin capacitance, fresh, Mural / shipped NLDM:\n\n| cell corner | pin | rise | fall |\n|---|---|---|---|\n";
  for (const auto& b : builds)
    if (b.scenario == "fresh") verify_shipped(run, b, judge, pin_ratio);  // d
  verify_constraints(run, builds, judge);                                 // tables, d of constraints
  verify_paths(run, judge);                                               // c-path
  verify_period(run, judge);                                              // c-period
  verify_faults(run, need(o, "faults"), builds, control_cells(sample == "ci"), judge);  // e
  verify_m1(run, m1_expect(o), judge);                                    // Milestone 1
  const std::string sens_text = verify_sens(run, required, sample == "ci", judge);        // sens
  book.rep << histogram(all_values) << sens_text << pin_ratio.str();
  for (auto [file, title] : {std::pair{"/sta/lifetime.txt", "OpenSTA lifetime report"},
                             std::pair{"/device/report.txt", "Device and ageing"},
                             std::pair{"/ageing/report.md", "NBTI per cell and condition (mural ageing)"}})
    if (fs::exists(run + file)) book.rep << "\n" << title << ":\n\n```\n" << read_file(run + file) << "```\n";
  write_file(need(o, "report"), book.rep.str());
  std::cout << book.rep.str() << "\nverify: " << book.met << " met, " << book.misses << " miss(es), " << book.excused
            << " listed in UNMET.md\n";
  return book.misses ? 1 : 0;
}

// mural report: the same judgement written to --report for the reader of the main job, exiting 0
// when it was written whatever it found (make test's gate is mural verify, under ctest).
int cmd_report(const Options& o) {
  cmd_verify(o);
  return 0;
}

}  // namespace mural::app
