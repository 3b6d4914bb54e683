#include "app/commands.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "ageing/nbti.hh"
#include "ageing/scenario.hh"
#include "app/common.hh"
#include "app/path.hh"
#include "catalogue/catalogue.hh"
#include "cell/library.hh"
#include "app/reference.hh"
#include "device/device.hh"
#include "kit/kit.hh"
#include "liberty/liberty.hh"
#include "spice/cache.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

int cmd_device(const Options& o) {
  Env env(o);
  env.start_spice();
  const auto c = tt_corner();
  std::ostringstream rep;
  const auto f = device_facts(env, c, &rep);
  std::ostringstream tsv;
  // Every aged scenario row, characterised or unseen: the dVth of a pMOS stressed all the time
  // the block is active (stress ratio alpha); each device's own is this x fraction^(1/6).
  tsv << "scenario\tcondition\ttemp_c\talpha\tage_s\tdvth_mv\n";
  for (auto& sc : catalogue::get().scenarios) {
    if (sc.condition.empty()) continue;
    const auto& cd = ageing::condition(sc.condition);
    const double dv = dvth_for(f, c, scenario(sc.name));
    tsv << sc.name << '\t' << sc.condition << '\t' << cd.temp.value() << '\t' << cd.alpha << '\t' << sc.age_s << '\t'
        << dv * 1e3 << '\n';
  }
  rep << "dVth (mV) of " << aged_pmos(env.kit) << " at " << c.name << ", Vdd = " << c.vdd << " V, |Vth| = "
      << f.vth * 1e3 << " mV:\n" << tsv.str();
  const std::string vth = pmos_vth_table(env, &rep);
  write_file(env.run + "/device/report.txt", rep.str());
  write_file(env.run + "/device/dvth.tsv", tsv.str());
  write_file(env.run + "/device/vth.tsv", vth);
  // Table V of Rossi et al., 100 h row, recomputed from eq. (1) with Ea fitted on the 10 h row
  // (device_facts), at the burn-in temperature in kelvin; verify's m1-celsius reads it.
  std::ostringstream tv;
  tv << "what\tvalue\ttolerance\n"
     << "Table V 100 h recomputed at " << ageing::kTableVTemp.value() << " C ("
     << kit::to_kelvin(ageing::kTableVTemp).value() << " K), relative error\t" << f.table_v_err << '\t'
     << ageing::kTableVTol << '\n';
  write_file(env.run + "/device/table_v.tsv", tv.str());
  std::cout << rep.str();
  return 0;
}

// ---------------------------------------------------------------- kit

int cmd_kit(const Options& o) {
  Env env(o);
  for (auto& name : cell::cell_names()) {
    const auto p = kit::write_ready(env.kit.cell(name), env.run + "/kit");
    std::cout << "wrote " << p << "\n";
  }
  return 0;
}

// ---------------------------------------------------------------- char

// The Liberty library of one characterised cell: the corner's shipped header, the comment
// naming cell, corner, scenario and dVth, and the netlist it was characterised from.
liberty::Library char_library(const Env& env, const ArcRun& a, const CellAgeing& ag, const std::string& netlist,
                              const cell::Characterised& ch) {
  const std::string& scen = ag.scenario;
  const std::string& name = a.spec.name;
  liberty::Library lib;
  lib.name = "mural_" + name + "_" + a.corner + "_" + scen;
  lib.header = a.header;
  lib.comment = lib_comment(name, a.corner, scen, ag.full, ag.max_shift());
  lib.comments = {"Written by mural from its own ngspice runs: " + netlist + ", corner " + a.corner + ", scenario " + scen,
                  ag.shift.empty() ? std::string("NBTI: fresh, no shift")
                                   : "NBTI, each pMOS by its own stress (" + stress_path("run", name, a.corner) +
                                         "): fully stressed " + std::to_string(ag.full * 1e3) + " mV; " + shift_text(ag)};
  lib.cells.push_back(cell::to_liberty(a.spec, ch, env.kit.cell_area(name)));
  return lib;
}

// What is judged later is the file: it must parse, and every table must read back as written.
void check_read_back(const std::string& out, const std::string& cell_name, const cell::Characterised& ch) {
  const auto back = liberty::parse_file(out);
  for (auto& [pin, g] : ch.groups)
    for (auto& [table, t] : g.tables) {
      const auto r = liberty::read_timing_table(back, liberty::read_header(back), cell_name, pin, g.related_pin,
                                                g.timing_type, table);
      bool same = r.values.rows() == t.values.rows() && r.values.cols() == t.values.cols();
      for (long i = 0; same && i < t.values.size(); ++i)  // written with 10 digits
        same = std::fabs(r.values.data()[i] - t.values.data()[i]) <= 1e-9 * std::fabs(t.values.data()[i]) + 1e-18;
      if (!same) throw std::runtime_error(out + ": " + pin + " " + g.timing_type + " " + table + " reads back otherwise");
    }
}

// One Liberty file per cell, corner and scenario: every arc and constraint through its kind
// (cell/kinds/), each on the shipped index of this cell and corner, pin capacitances, and the
// header of the corner's shipped library. --netlist FILE: the cell's subckt from that file (a
// netlist of the kit's form) instead of the kit's; --scope delay: the delay arcs only.
int cmd_char(const Options& o) {
  Env env(o);
  env.start_spice();
  const std::string cell_name = need(o, "cell"), netlist = get(o, "netlist", ""), scope = get(o, "scope", "all");
  if (scope != "all" && scope != "delay") throw std::invalid_argument("--scope is all or delay, not " + scope);
  const auto& scen = scenario(need(o, "scenario"));
  const ArcRun a = prepare(cell_name, need(o, "corner"));
  const cell::Corner c = cell::corner_from(a.header, a.corner);
  const auto fresh = netlist.empty() ? env.kit.cell(cell_name) : kit::read_cell(netlist, cell_name);
  const CellAgeing ag = cell_ageing(env.run, device_facts(env, c, nullptr), fresh, c, scen);
  const auto net = kit::apply(fresh, ageing_edits(ag));
  const std::string out = lib_path(env.run, cell_name, a.corner, scen.name);
  const std::string work = env.run + "/char/" + cell_name + "_" + a.corner + "_" + scen.name;
  cell::Context ctx{env.kit, env.cache, work + "/failed", c, scen.name};
  kit::write_ready(net, work);
  const auto shipped_header = liberty::read_header(a.shipped);
  const cell::Shipped shipped{a.shipped, shipped_header, a.shipped_path, c.name};
  const auto ch = cell::characterise(ctx, a.spec, net, shipped, scope == "delay" ? cell::Scope::DelayArcs : cell::Scope::All);
  char_constraints(cell_name, ch, out.substr(0, out.size() - 4) + ".constraint.tsv");
  write_file(out, liberty::write_library(char_library(env, a, ag, kit::shown_path(netlist.empty() ? env.kit.netlist_path() : netlist), ch)));
  check_read_back(out, cell_name, ch);
  // What this build cost (make bench reads it): ngspice CPU-s (parse + run) and runs; cache hits cost none.
  auto& ses = spice::Session::instance();
  std::ostringstream cost;
  cost << "cell\tcorner\tscenario\tngspice_runs\tngspice_cpu_s\n"
       << cell_name << '\t' << a.corner << '\t' << scen.name << '\t' << ses.runs() << '\t'
       << ses.run_cpu_s() + ses.parse_cpu_s() << '\n';
  write_file(out.substr(0, out.size() - 4) + ".cost.tsv", cost.str());
  std::cout << "wrote " << out << " (dVth fully stressed " << ag.full * 1e3 << " mV, largest " << ag.max_shift() * 1e3 << " mV), " << a.spec.arcs.size() << " arc(s), "
            << spice::Session::instance().runs() << " ngspice runs\n";
  return 0;
}

int cmd_merge(const Options& o) {
  const std::string run = need(o, "run");
  const std::string corner = need(o, "corner"), scen = need(o, "scenario"), sample = get(o, "sample", "all");
  if (sample != "all" && sample != "ci") throw std::invalid_argument("--sample is all or ci, not " + sample);
  std::vector<std::string> parts;
  for (auto& b : catalogue::get().builds(sample == "ci"))
    if (b.corner == corner && b.scenario == scen) parts.push_back(lib_path(run, b.cell, corner, scen));
  if (parts.empty()) throw std::invalid_argument("no cell of the catalogue is built at " + corner + " " + scen);
  const std::string out = run + "/lib/mural_" + corner + "_" + scen + ".lib";
  write_file(out, merge_libraries(parts, "mural_" + corner + "_" + scen));
  std::cout << "wrote " << out << "\n";
  return 0;
}

}  // namespace

int dispatch(const std::string& cmd, const Options& opt) {
  if (cmd == "list") return cmd_list(opt);  // src/app/list.cc
  if (cmd == "device") return cmd_device(opt);
  if (cmd == "kit") return cmd_kit(opt);
  if (cmd == "char") return cmd_char(opt);
  if (cmd == "merge") return cmd_merge(opt);
  if (cmd == "path") return cmd_path(opt);
  if (cmd == "period") return cmd_period(opt);  // src/app/period.cc
  if (cmd == "spef") return cmd_spef(opt);
  if (cmd == "faults") return cmd_faults(opt);
  if (cmd == "judge") return cmd_judge(opt);
  if (cmd == "verify") return cmd_verify(opt);
  if (cmd == "report") return cmd_report(opt);
  if (cmd == "verify-build") return cmd_verify_build(opt);
  if (cmd == "regress") return cmd_regress(opt);
  if (cmd == "accuracy") return cmd_accuracy(opt);
  if (cmd == "bench") return cmd_bench(opt);
  if (cmd == "check") return cmd_check(opt);
  if (cmd == "check-constraint") return cmd_check_constraint(opt);
  if (cmd == "fit") return cmd_fit(opt);
  if (cmd == "playback") return cmd_playback(opt);
  if (cmd == "shift") return cmd_shift(opt);
  if (cmd == "sweep") return cmd_sweep(opt);
  if (cmd == "ionoff") return cmd_ionoff(opt);
  if (cmd == "constraint") return cmd_constraint(opt);
  if (cmd == "sens") return cmd_sens(opt);
  if (cmd == "logic") return cmd_logic(opt);  // src/app/logic.cc
  if (cmd == "ageing") return cmd_ageing(opt);  // src/app/ageing_report.cc
  if (cmd == "stress") return cmd_stress(opt);  // src/app/stress.cc
  throw std::invalid_argument("unknown command " + cmd);
}

}  // namespace mural::app
