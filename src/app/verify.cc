// Reads what the chain measured and judges each figure against its bound:
//   c-arc   every arc, every scenario: worst error vs direct runs <= max(5 %, 2 ps)
//   c-path  pipeline path, fresh and WC 10 y: |OpenSTA - transistor level| <= 10 %
//   d       per arc, fresh: median |error| vs the shipped NLDM tables <= 10 %
//   e       planted faults: every one caught, control clean
// A miss passes only when UNMET.md lists its figure id; anything else fails.
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "app/common.hh"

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

std::vector<std::vector<std::string>> read_tsv(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read " + path);
  std::vector<std::vector<std::string>> rows;
  std::string l;
  std::getline(f, l);
  while (std::getline(f, l)) {
    std::vector<std::string> r;
    std::istringstream in(l);
    for (std::string c; std::getline(in, c, '\t');) r.push_back(c);
    if (!r.empty()) rows.push_back(r);
  }
  return rows;
}

}  // namespace

int cmd_verify(const Options& o) {
  const std::string run = need(o, "run");
  const auto unmet = unmet_ids(need(o, "unmet"));
  std::ostringstream rep;
  int misses = 0, excused = 0;
  auto judge = [&](const std::string& id, bool ok, const std::string& line) {
    std::string status = ok ? "met" : (unmet.count(id) ? "UNMET (listed)" : "MISS");
    if (!ok) (unmet.count(id) ? excused : misses)++;
    rep << "| " << id << " | " << line << " | " << status << " |\n";
  };

  std::vector<cell::Check> checks;
  for (auto& e : fs::directory_iterator(run + "/char"))
    if (fs::is_regular_file(e.path() / "checks.tsv"))
      for (auto& c : cell::read_checks((e.path() / "checks.tsv").string())) checks.push_back(c);
  if (checks.empty()) throw std::runtime_error("no checks under " + run + "/char (run the chain first)");

  rep << "| figure | what | status |\n|---|---|---|\n";
  // c-arc: worst per (cell, arc, scenario); histogram of errors over all direct points.
  std::map<std::string, std::pair<const cell::Check*, int>> worst;
  std::map<int, int> hist;  // |err| in 1 % bins
  int n_direct = 0;
  for (auto& c : checks) {
    if (c.against != "direct") continue;
    ++n_direct;
    hist[std::min(10, static_cast<int>(std::fabs(c.rel_err()) * 100))]++;
    const std::string key = c.cell + " " + c.arc + " " + c.scenario;
    auto& w = worst[key];
    if (!cell::within_direct(c)) w.second++;
    // "worst" in units of the bound: error over max(5 %, 2 ps)
    auto score = [](const cell::Check* k) {
      return std::fabs(k->abs_err()) / std::max(0.05 * std::fabs(k->reference), 2e-12);
    };
    if (!w.first || score(&c) > score(w.first)) w.first = &c;
  }
  for (auto& [key, w] : worst) {
    std::ostringstream l;
    l.precision(3);
    l << key << ": worst " << w.first->table << " at " << w.first->slew * 1e12 << " ps, " << w.first->load * 1e15
      << " fF: " << w.first->rel_err() * 100 << " % (" << w.first->abs_err() * 1e12 << " ps), " << w.second
      << " outside max(5 %, 2 ps)";
    judge("c-arc", w.second == 0, l.str());
  }
  // d: median |rel err| per arc against the shipped tables.
  std::map<std::string, std::vector<double>> ship;
  for (auto& c : checks)
    if (c.against == "shipped") ship[c.cell + " " + c.arc].push_back(std::fabs(c.rel_err()));
  for (auto& [key, v] : ship) {
    std::sort(v.begin(), v.end());
    const double med = v.size() % 2 ? v[v.size() / 2] : 0.5 * (v[v.size() / 2 - 1] + v[v.size() / 2]);
    std::ostringstream l;
    l.precision(3);
    l << key << " vs shipped NLDM (" << v.size() << " values): median |err| " << med * 100 << " %, max "
      << v.back() * 100 << " %";
    judge("d", med <= 0.10, l.str());
  }
  if (ship.empty()) judge("d", false, "no comparison against the shipped tables was made");
  // c-path
  if (fs::exists(run + "/path/path.tsv")) {
    for (auto& r : read_tsv(run + "/path/path.tsv")) {
      const double err = std::stod(r.at(4));
      judge("c-path", std::fabs(err) <= 10.0,
            "pipeline r1/CLK->r2/D " + r[0] + " (" + r[1] + "): OpenSTA " + r[2] + " ps, ngspice " + r[3] + " ps, " +
                r[4] + " %");
    }
  } else {
    judge("c-path", false, "no path comparison (" + run + "/path/path.tsv missing)");
  }
  // e
  if (fs::exists(run + "/faults/faults.tsv")) {
    for (auto& r : read_tsv(run + "/faults/faults.tsv")) {
      const bool ok = r.at(7) == "yes" || r.at(7) == "control clean";
      judge("e", ok, r[0] + " on " + r[1] + " " + r[2] + ": " + r[4] + "/" + r[3] + " outside, worst " + r[5] + " %");
    }
  } else {
    judge("e", false, "no planted-fault results (" + run + "/faults/faults.tsv missing)");
  }
  rep << "\nDirect-run error histogram, all arcs and scenarios (" << n_direct << " values, |err| in %):\n\n```\n";
  for (auto& [bin, n] : hist)
    rep << (bin == 10 ? ">=10" : std::to_string(bin) + "-" + std::to_string(bin + 1)) << "\t" << std::string(n, '#')
        << " " << n << "\n";
  rep << "```\n";
  if (fs::exists(run + "/sta/lifetime.txt")) {
    std::ifstream f(run + "/sta/lifetime.txt");
    rep << "\nOpenSTA lifetime report:\n\n```\n" << f.rdbuf() << "```\n";
  }
  if (fs::exists(run + "/device/report.txt")) {
    std::ifstream f(run + "/device/report.txt");
    rep << "\nDevice and ageing:\n\n```\n" << f.rdbuf() << "```\n";
  }
  write_file(need(o, "report"), rep.str());
  std::cout << rep.str() << "\nverify: " << misses << " miss(es), " << excused << " listed in UNMET.md\n";
  return misses ? 1 : 0;
}

}  // namespace mural::app
