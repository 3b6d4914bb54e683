// mural stress --run DIR --cell C --corner K [--kit K] [--seed N] [--hold PIN=0|1[,PIN=0|1]]
//              [--max-cycles N] [--tmax-ps X]
// Each pMOS's stressed fraction from a seeded workload transient (src/stress/stress.hh):
// DIR/stress/<cell>_<corner>.tsv (read by stress::read_report), .md (the human report) and .sp
// (the rendered deck of the last run). Fails naming cell and corner when the fractions do not
// settle within the cycle limit, and naming the deck when a run fails.
#include <chrono>
#include <iostream>

#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "cell/library.hh"
#include "stress/report.hh"

namespace mural::app {

int cmd_stress(const Options& o) {
  Env env(o);
  const std::string cell_name = need(o, "cell"), corner_name = need(o, "corner");
  const auto& cat = catalogue::get();
  const auto& row = cat.cell(cell_name);  // throws naming the catalogue
  cat.corner(corner_name);
  require_logic(env.run, row, corner_name, "stress");
  const auto corner = cell::corner(corner_name);
  const unsigned seed = static_cast<unsigned>(whole_number("seed", get(o, "seed", std::to_string(kSeed)), 0, 4294967295UL));
  const std::string hold_text = get(o, "hold", "");
  const auto hold = hold_text.empty() ? std::map<std::string, int>{} : stress::parse_hold(hold_text);
  stress::Workload w;
  w.max_cycles = static_cast<int>(whole_number("max-cycles", get(o, "max-cycles", std::to_string(w.max_cycles)), 1, 65536));
  if (o.count("tmax-ps")) w.tmax = whole_number("tmax-ps", o.at("tmax-ps"), 1, 100) * 1e-12;

  env.start_spice();
  const double vth = device_facts(env, corner, nullptr).vth;  // the chain's pMOS |Vth| at this corner
  const std::string base = env.run + "/stress/" + cell_name + "_" + corner_name;
  const auto wall0 = std::chrono::steady_clock::now();
  const auto out = stress::measure(row, env.kit, corner, vth, seed, hold, env.run + "/stress/failed", w);
  const stress::Context ctx{cell_name, corner_name, hold_text, base + ".sp", env.kit.netlist_path(), corner.temp.value(),
                            std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count(), w};
  write_file(base + ".sp", out.job.deck());
  write_file(base + ".md", stress::report_md(ctx, out));
  write_file(base + ".tsv", stress::report_tsv(ctx, out));
  stress::read_report(base + ".tsv");  // what was written reads back

  std::cout << "stress " << cell_name << " " << corner_name << ": " << out.devices.size() << " pMOS, "
            << out.plan.cycles << " cycles (largest difference " << out.history.back().difference << "), "
            << out.runs << " ngspice run(s), " << out.cpu_s << " CPU-s; wrote " << base << ".tsv, .md, .sp\n";
  for (auto& d : out.devices)
    std::cout << "  " << d.dev.name << " gate " << d.dev.gate_net << " " << d.cls << " " << d.toggles_per_cycle
              << " toggles/cycle, stressed " << d.fraction << "\n";
  return 0;
}

}  // namespace mural::app
