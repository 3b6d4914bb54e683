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
//   e      every planted fault of the plant table caught, the controls clean
//   sens   every (flop, table, unseen scenario): aged value predicted from sensitivities
//          within max(5 %, 2 ps) of the direct run, >= --points points (src/app/sens.cc)
// The expected set comes from the catalogue, the scenarios and the plant table, never from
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
#include "app/path.hh"
#include "app/reference.hh"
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

}  // namespace

int cmd_verify(const Options& o) {
  const std::string run = need(o, "run");
  const auto unmet = unmet_ids(need(o, "unmet"));
  const int required = std::stoi(need(o, "points"));
  std::ostringstream rep;
  int misses = 0, excused = 0, met = 0;
  auto judge = [&](const std::string& id, bool ok, const std::string& line) {
    std::string status = ok ? "met" : (unmet.count(id) ? "UNMET (listed)" : "MISS");
    if (ok) ++met;
    else (unmet.count(id) ? excused : misses)++;
    rep << "| " << id << " | " << line << " | " << status << " |\n";
  };

  rep << "| figure | what | status |\n|---|---|---|\n";
  std::vector<verify::Value> all_values;
  for (const auto& name : cell::cell_names()) {
    const auto& spec = cell::spec(name);
    for (const auto& scen : ageing::scenarios()) {
      const std::string lp = lib_path(run, name, scen.name);
      const std::string rp = check::reference_path(run, name, kCorner, scen.name);
      const std::string where = name + " " + scen.name;
      std::vector<std::string> expected;  // every (arc, table) of this cell
      for (auto& arc : spec.arcs)
        for (auto& t : cell::delay_tables()) expected.push_back(arc.name() + " " + t);
      verify::CellJudgement j;
      try {
        if (!fs::exists(lp)) throw std::runtime_error("no Liberty " + lp);
        if (!fs::exists(rp)) throw std::runtime_error("no independent reference " + rp);
        const auto lib = liberty::parse_file(lp);
        const auto ref = check::read_reference(rp);
        // Both files must describe the same cell, corner, scenario and shift.
        const std::string dv_lib = comment_field(lib, "dvth_mv");
        const auto hv = [&](const std::string& k) { return ref.header.count(k) ? ref.header.at(k) : ""; };
        if (hv("cell") != name || hv("scenario") != scen.name || hv("corner") != kCorner)
          throw std::runtime_error(rp + " is not the reference of " + where);
        if (dv_lib.empty() || hv("dvth_mv").empty() ||
            std::fabs(std::stod(dv_lib) - std::stod(hv("dvth_mv"))) > 1e-6 * std::max(1.0, std::fabs(std::stod(dv_lib))))
          throw std::runtime_error("dVth of " + lp + " (" + dv_lib + " mV) and of " + rp + " (" + hv("dvth_mv") +
                                   " mV) differ: not from the same run");
        j = verify::judge_cell(lib, spec, ref, scen.name);
      } catch (const std::exception& e) {
        judge("c-arc", false, where + ": " + e.what());
        continue;
      }
      const auto sums = verify::summarise(j.values);
      for (auto& arc_table : expected) {
        const std::string key = name + " " + arc_table + " " + scen.name;
        const auto it = sums.find(key);
        if (it == sums.end()) {
          judge("c-arc", false, key + ": no point of the reference on this table");
          continue;
        }
        const auto& s = it->second;
        const auto& w = s.worst;
        judge("c-arc", s.points >= required && s.outside == 0,
              key + ": " + std::to_string(s.points) + " points (" + std::to_string(required) + " required), " +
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
              where + " " + arc.name() + ": " + std::to_string(n.first) + " reference edges, " +
                  std::to_string(n.second) + " whose output edge is not the one the file claims");
      }
      const auto pins = verify::summarise(j.pins);
      for (auto& pin : spec.inputs())
        for (const std::string attr : {"rise_capacitance", "fall_capacitance"}) {
          const std::string key = name + " " + pin + " " + attr + " " + scen.name;
          const auto it = pins.find(key);
          if (it == pins.end()) {
            judge("pin", false, key + ": no reference pin charge");
            continue;
          }
          const auto& w = it->second.worst;
          judge("pin", it->second.outside == 0,
                key + ": " + std::to_string(it->second.points) + " reference runs, worst " + fmt(w.rel() * 100) +
                    " % (Liberty " + fmt(w.model * 1e15, 4) + " fF, reference " + fmt(w.reference * 1e15, 4) + " fF)");
        }
    }
  }

  // c-constraint: setup, hold and min_pulse_width values against the independent check.
  verify_constraint(run, required, judge);

  // d: fresh tables against the shipped ones, per table; pin capacitance ratio reported.
  std::ostringstream pin_ratio;
  pin_ratio << "\nPin capacitance, fresh, Mural / shipped NLDM:\n\n| cell | pin | rise | fall |\n|---|---|---|---|\n";
  for (const auto& name : cell::cell_names()) {
    const auto& spec = cell::spec(name);
    try {
      const ArcRun a = prepare(name);
      const auto ours = liberty::parse_file(lib_path(run, name, "fresh"));
      std::map<std::string, std::vector<double>> by_table;
      for (auto& v : verify::compare_shipped(spec, ours, a.shipped)) by_table[v.arc + " " + v.table].push_back(v.rel());
      for (auto& arc : spec.arcs)
        for (auto& t : cell::delay_tables()) {
          const std::string key = arc.name() + " " + t;
          const auto& v = by_table[key];
          if (v.empty()) {
            judge("d", false, name + " " + key + ": no comparison with the shipped table");
            continue;
          }
          double mx = 0;
          for (double x : v) mx = std::max(mx, std::fabs(x));
          judge("d", v.size() >= 49 && verify::shipped_median_ok(v, true),
                name + " " + key + " vs shipped NLDM (" + std::to_string(v.size()) + " values): median |err| " +
                    fmt(verify::median_abs(v) * 100) + " %, max " + fmt(mx * 100) + " %");
        }
      for (auto& pin : spec.inputs()) {
        pin_ratio << "| " << name << " | " << pin;
        for (const std::string attr : {"rise_capacitance", "fall_capacitance"})
          pin_ratio << " | " << fmt(verify::pin_capacitance(ours, name, pin, attr) / verify::pin_capacitance(a.shipped, name, pin, attr), 4);
        pin_ratio << " |\n";
      }
    } catch (const std::exception& e) {
      judge("d", false, name + ": " + e.what());
    }
  }

  // tables, d: the constraint tables of every scenario, and fresh against the shipped ones.
  verify_constraints(run, judge);

  // c-path
  std::set<std::string> seen_path;
  if (fs::exists(run + "/path/path.tsv")) {
    for (auto& r : read_tsv(run + "/path/path.tsv")) {
      const double sta = std::stod(r.at(2)), spice = std::stod(r.at(3));
      seen_path.insert(r[0]);
      judge("c-path", verify::within_path(spice, sta),
            "pipeline r1/CLK->r2/D " + r[0] + " (" + r[1] + "): OpenSTA " + r[2] + " ps, ngspice " + r[3] + " ps, " +
                fmt((sta - spice) / spice * 100) + " %");
    }
  }
  for (const std::string s : {"fresh", "wc_10y"})
    if (!seen_path.count(s)) judge("c-path", false, "no path comparison for " + s + " in " + run + "/path/path.tsv");
  verify_period(run, judge);  // c-period

  // e: every plant of the table, and a control per cell.
  std::map<std::string, std::vector<std::string>> fault_rows;
  if (fs::exists(run + "/faults/faults.tsv"))
    for (auto& r : read_tsv(run + "/faults/faults.tsv")) fault_rows[r.at(0)] = r;
  auto fault_line = [](const std::vector<std::string>& r) {
    return r[0] + " on " + r[1] + " " + r[2] + " (" + r[3] + "): " + r[5] + " of " + r[4] + " values outside, worst " +
           r[6] + " % / " + r[7] + " ps";
  };
  for (const auto& p : plants()) {
    const auto it = fault_rows.find(p.name);
    if (it == fault_rows.end()) judge("e", false, "plant " + p.name + ": no result in " + run + "/faults/faults.tsv");
    else judge("e", it->second.at(8) == "caught", fault_line(it->second));
  }
  for (const auto& name : cell::cell_names()) {
    const auto it = fault_rows.find("control " + name);
    if (it == fault_rows.end()) judge("e", false, "control " + name + ": no result");
    else judge("e", it->second.at(8) == "clean", fault_line(it->second));
  }

  // Milestone 1: sweeps, fit, playback, Ion/Ioff, shift, the Celsius plant.
  M1Expect m1;
  m1.devices = device::parse_devices(get(o, "m1-devices", "all"));
  for (std::istringstream in(get(o, "m1-corners", "TT,FF,SS")); ;) {
    std::string c;
    if (!std::getline(in, c, ',')) break;
    m1.corners.push_back(c);
  }
  m1.points = std::stoi(get(o, "m1-points", "1000"));
  verify_m1(run, m1, judge);

  // sens: aged CK->Q, setup and hold predicted from sensitivities, against direct runs.
  const std::string sens_text = verify_sens(run, required, judge);

  // Histogram of c-arc errors in units of their bound, every table and scenario.
  std::map<int, int> hist;
  for (auto& v : all_values) hist[std::min(10, static_cast<int>(v.score * 10))]++;
  rep << "\nc-arc error histogram: |error| / max(5 %, 2 ps), " << all_values.size() << " values:\n\n```\n";
  for (auto& [bin, n] : hist)
    rep << (bin == 10 ? ">=1.0  " : fmt(bin / 10.0, 2) + "-" + fmt((bin + 1) / 10.0, 2)) << "\t"
        << std::string(std::min(n, 100), '#') << " " << n << "\n";
  rep << "```\n" << sens_text << pin_ratio.str();
  for (auto [file, title] : {std::pair{"/sta/lifetime.txt", "OpenSTA lifetime report"},
                             std::pair{"/device/report.txt", "Device and ageing"}})
    if (fs::exists(run + file)) {
      std::ifstream f(run + file);
      rep << "\n" << title << ":\n\n```\n" << f.rdbuf() << "```\n";
    }
  write_file(need(o, "report"), rep.str());
  std::cout << rep.str() << "\nverify: " << met << " met, " << misses << " miss(es), " << excused
            << " listed in UNMET.md\n";
  return misses ? 1 : 0;
}

}  // namespace mural::app
