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
#include "cell/library.hh"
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
  tsv << "condition\ttemp_c\talpha\tage_s\tdvth_mv\n";
  for (const std::string cond : {"WC", "Nom", "BC"})
    for (double age : {ageing::kMonth, ageing::kYear, 10 * ageing::kYear}) {
      const auto& cd = ageing::condition(cond);
      const double dv = dvth_for(f, c, {"", cond, age});
      tsv << cond << '\t' << cd.temp_c << '\t' << cd.alpha << '\t' << age << '\t' << dv * 1e3 << '\n';
    }
  rep << "dVth (mV) at Vdd = " << c.vdd << " V, |Vth| = " << f.vth * 1e3 << " mV:\n" << tsv.str();
  write_file(env.run + "/device/report.txt", rep.str());
  write_file(env.run + "/device/dvth.tsv", tsv.str());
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

int cmd_char(const Options& o) {
  Env env(o);
  env.start_spice();
  const std::string cell_name = need(o, "cell");
  const auto& scen = scenario(need(o, "scenario"));
  const int n_val = std::stoi(get(o, "validate", "4"));
  ArcRun a = prepare(cell_name);
  const cell::Corner c = cell::corner_from(a.header, kCorner);
  const DeviceFacts f = device_facts(env, c, nullptr);
  const double dv = dvth_for(f, c, scen);
  const auto net = kit::apply(env.kit.cell(cell_name), ageing_edits(env.kit.cell(cell_name), dv));
  const std::string work = env.run + "/char/" + cell_name + "_" + scen.name;
  kit::write_ready(net, work);
  cell::Context ctx{env.kit, env.cache, work + "/failed", c, scen.name};

  const auto ch = cell::characterise(ctx, a.spec, net, a.grid);
  liberty::Library lib;
  lib.name = "mural_" + cell_name + "_" + kCorner + "_" + scen.name;
  lib.header = a.header;
  lib.comments = {"Written by mural from its own ngspice runs: " + env.kit.netlist_path() + ", corner " + kCorner +
                      ", scenario " + scen.name,
                  "NBTI dVth on every pMOS gate: " + std::to_string(dv * 1e3) + " mV"};
  const double max_cap = a.grid.loads.back();
  lib.cells.push_back(cell::to_liberty(a.spec, ch, env.kit.cell_area(cell_name), max_cap));
  const std::string out = lib_path(env.run, cell_name, scen.name);
  write_file(out, liberty::write_library(lib));

  // Read the written file back: the checks judge the file, not the in-memory model.
  const auto back = liberty::parse_file(out);
  const auto arc = liberty::read_timing_arc(back, liberty::read_header(back), cell_name, a.spec.arc.output,
                                            a.spec.arc.related, a.timing_type());
  const auto pts = cell::validation_points(a.grid, n_val, kSeed);
  auto checks = cell::compare_direct(a.spec, arc, direct_runs(ctx, a.spec, net, pts), scen.name);
  if (scen.name == "fresh") {
    const auto shipped_arc = liberty::read_timing_arc(a.shipped, liberty::read_header(a.shipped), cell_name,
                                                      a.spec.arc.output, a.spec.arc.related,
                                                      a.timing_type());
    for (auto& k : cell::compare_shipped(a.spec, arc, shipped_arc)) checks.push_back(k);
  }
  std::string tsv = cell::checks_tsv_header();
  for (auto& k : checks) tsv += cell::to_tsv(k);
  write_file(work + "/checks.tsv", tsv);
  std::cout << "wrote " << out << " (dVth " << dv * 1e3 << " mV), " << checks.size() << " checks, "
            << spice::Session::instance().runs() << " ngspice runs\n";
  return 0;
}

int cmd_merge(const Options& o) {
  const std::string run = need(o, "run");
  const std::string scen = need(o, "scenario");
  std::vector<std::string> parts;
  for (auto& c : cell::cell_names()) parts.push_back(lib_path(run, c, scen));
  const std::string out = run + "/lib/mural_" + kCorner + "_" + scen + ".lib";
  write_file(out, merge_libraries(parts, "mural_" + std::string(kCorner) + "_" + scen));
  std::cout << "wrote " << out << "\n";
  return 0;
}

}  // namespace

int dispatch(const std::string& cmd, const Options& opt) {
  if (cmd == "device") return cmd_device(opt);
  if (cmd == "kit") return cmd_kit(opt);
  if (cmd == "char") return cmd_char(opt);
  if (cmd == "merge") return cmd_merge(opt);
  if (cmd == "path") return cmd_path(opt);
  if (cmd == "faults") return cmd_faults(opt);
  if (cmd == "verify") return cmd_verify(opt);
  if (cmd == "accuracy") return cmd_accuracy(opt);
  if (cmd == "bench") return cmd_bench(opt);
  throw std::invalid_argument("unknown command " + cmd);
}

}  // namespace mural::app
