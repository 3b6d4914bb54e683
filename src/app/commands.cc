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
#include "logic/logic_sim.hh"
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
  require_logic(env.run, catalogue::get().cell(cell_name), a.corner, "char");
  const cell::Corner c = cell::corner_from(a.header, a.corner);
  const auto fresh = netlist.empty() ? env.kit.cell(cell_name) : kit::read_cell(netlist, cell_name);
  if (!netlist.empty()) logic::check_pins(catalogue::get().cell(cell_name), fresh, catalogue::get().path);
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

namespace {

// The options every command with a run folder reads (Env).
const std::vector<OptionSpec> kRunOptions = {
    {"run", "DIR: the run folder (required)"},
    {"kit", "K: the kit's folder (default $PDK_ROOT/asap7)"},
    {"cache", "D: the ngspice result cache (default DIR/cache)"},
};

std::vector<OptionSpec> with_run(std::vector<OptionSpec> own) {
  own.insert(own.begin(), kRunOptions.begin(), kRunOptions.end());
  return own;
}

const OptionSpec kCell{"cell", "C: a cell row of the catalogue"};
const OptionSpec kCorner{"corner", "K: a corner row of the catalogue"};
const OptionSpec kScenario{"scenario", "S: a scenario row of the catalogue"};
const OptionSpec kSample{"sample", "all|ci: every build, or the catalogue's CI sample (mural_ci)"};
const OptionSpec kSeedOpt{"seed", "N: the seed of the point sample (default the project's)"};

}  // namespace

// One row per command: its one-line summary, its options (each a name and a line), an example.
// main.cc prints them for --help and refuses an option a command does not declare.
const std::vector<CommandSpec>& commands() {
  static const std::vector<CommandSpec> t = {
      {"list", "the catalogue's rows (cells/catalogue.lib or $MURAL_CATALOGUE)",
       {{"what", "cells|corners|scenarios|builds|libsets|cellcorners|arcs|make|sta|bench (required)"},
        {"corner", "K: only this corner's rows"}, kSample, {"cell", "C: the cell (--what arcs)"},
        {"rows", "DIR: with --what make, also one stamp file per row in DIR, rewritten only when the row changes"}},
       "mural list --what builds --sample ci", cmd_list},
      {"device", "Id-Vgs, Vth, the 50 mV proof and the NBTI shift per scenario: DIR/device/",
       with_run({}), "mural device --run run", cmd_device},
      {"kit", "ngspice-ready cell netlists into DIR/kit", with_run({}), "mural kit --run run", cmd_kit},
      {"logic", "the cell's logic from its netlist by simulation: DIR/logic/<cell>_<corner>.{tsv,md,sp}",
       with_run({kCell, kCorner}), "mural logic --run run --cell INVx1_ASAP7_75t_R --corner TT", cmd_logic},
      {"stress", "each pMOS's stressed fraction from a seeded workload: DIR/stress/<cell>_<corner>.{tsv,md,sp}",
       with_run({kCell, kCorner, {"seed", "N: the workload's seed"}, {"hold", "PIN=0|1[,PIN=0|1]: inputs held static"},
                 {"max-cycles", "N: cycle limit of the workload"}, {"tmax-ps", "X: the largest step, ps (1..100)"}}),
       "mural stress --run run --cell DFFHQNx1_ASAP7_75t_R --corner TT", cmd_stress},
      {"char", "one Liberty file of a cell, corner and scenario: DIR/char/<cell>_<corner>_<scenario>.lib",
       with_run({kCell, kCorner, kScenario, {"netlist", "FILE: the cell's subckt from this netlist, not the kit's"},
                 {"scope", "all|delay: every arc, or the delay arcs only"}}),
       "mural char --run run --cell INVx1_ASAP7_75t_R --corner TT --scenario fresh", cmd_char},
      {"check", "the independent reference of a build: DIR/check/<cell>_<corner>_<scenario>.tsv",
       with_run({kCell, kCorner, kScenario, {"points", "N: off-grid points per arc (required)"}, kSeedOpt,
                 {"enable-from", "FILE: the latch enable's arcs as FILE's latch group says (needs --out)"},
                 {"out", "FILE: write here instead of the run folder"}}),
       "mural check --run run --cell INVx1_ASAP7_75t_R --corner TT --scenario fresh --points 8", cmd_check},
      {"check-constraint", "setup, hold and min_pulse_width of a Liberty file checked at V +- 1 ps",
       with_run({kCell, kCorner, kScenario, {"points", "N: points per table (required)"}, kSeedOpt,
                 {"lib", "FILE: the Liberty file (default the build's in DIR/char)"},
                 {"out", "FILE: write here instead of the run folder"},
                 {"timing-types", "T,T: only these timing types"}, {"pins", "P,P: only these pins"}}),
       "mural check-constraint --run run --cell DFFHQNx1_ASAP7_75t_R --corner TT --scenario fresh --points 8",
       cmd_check_constraint},
      {"verify-build", "one build's figures alone (a cell added by a row); exit 1 on a miss",
       {{"run", "DIR: the run folder (required)"}, kCell, kCorner, kScenario,
        {"points", "N: reference points per arc required"}},
       "mural verify-build --run run --cell INVx1_ASAP7_75t_R --corner TT --scenario fresh --points 8",
       cmd_verify_build},
      {"merge", "one library per corner and scenario: DIR/lib/mural_<corner>_<scenario>.lib",
       {{"run", "DIR: the run folder (required)"}, kCorner, kScenario, kSample},
       "mural merge --run run --corner TT --scenario fresh", cmd_merge},
      {"regress", "every Liberty value of two runs compared, max(0.1 ps, 0.2 %)",
       {{"before", "RUN: the old run folder"}, {"after", "RUN: the new run folder"}, {"report", "FILE: the report"}},
       "mural regress --before old/run --after run", cmd_regress},
      {"path", "stage 1 of the pipeline at transistor level against OpenSTA: DIR/path/path.tsv",
       with_run({{"paths", "FILE: OpenSTA's paths (RUN/sta/paths.txt)"}, {"wire-ff", "F: lumped wire load per net, fF"},
                 {"netlist", "V: the pipeline's netlist (default tests/cases/pipeline.v)"},
                 {"sdc", "S: the SDC (default pipeline.sdc beside --paths)"}}),
       "mural path --run run --paths run/sta/paths.txt --wire-ff 1.0", cmd_path},
      {"period", "the failing clock period of stage 1 by search at transistor level: DIR/path/period.tsv",
       with_run({{"paths", "FILE: OpenSTA's paths (RUN/sta/paths.txt)"}, {"wire-ff", "F: lumped wire load per net, fF"},
                 {"netlist", "V: the pipeline's netlist"}, {"sdc", "S: the SDC"}}),
       "mural period --run run --paths run/sta/paths.txt --wire-ff 1.0", cmd_period},
      {"spef", "SPEF of the lumped wires on the set_load nets",
       {{"wire-ff", "F: lumped wire load per net, fF"}, {"out", "FILE: the SPEF written"},
        {"netlist", "V: the pipeline's netlist"}, {"nets", "'n1_* n2_*': the nets"}},
       "mural spef --netlist tests/cases/pipeline.v --wire-ff 1.0 --out pipeline.spef", cmd_spef},
      {"judge", "one Liberty file against the independent reference",
       {{"run", "DIR: the run folder"}, kCell, kScenario, {"lib", "FILE: the Liberty file judged"},
        {"ref", "REF: the reference (default the run's)"}, {"constraint", "FILE: a constraint check to judge instead"},
        {"out", "OUT: the verdicts"}},
       "mural judge --run run --cell INVx1_ASAP7_75t_R --scenario fresh --lib run/char/INVx1_ASAP7_75t_R_TT_fresh.lib --out judged.tsv",
       cmd_judge},
      {"faults", "the chain's own fresh libraries judged as the planted ones are (the controls)",
       {{"run", "DIR: the run folder"}, kSample}, "mural faults --run run --sample ci", cmd_faults},
      {"verify", "every figure of the run; exit 1 on a miss",
       {{"run", "DIR: the run folder"}, {"unmet", "UNMET.md"}, {"faults", "LIST: tests/plants/plants.list"},
        {"report", "FILE: the report written"}, {"points", "N: reference points per arc required"}, kSample,
        {"m1-devices", "L: the fit's devices"}, {"m1-corners", "L: the fit's corners"},
        {"m1-points", "N: playback points per device"}},
       "mural verify --run run --unmet UNMET.md --faults tests/plants/plants.list --report run/report.md --points 8",
       cmd_verify},
      {"report", "as verify, exit 0 once the report is written (make's main job)", {}, "", cmd_report},
      {"accuracy", "fast decks against reference numerics",
       with_run({kCell, {"points", "N|all: points per arc"}, kSeedOpt}),
       "mural accuracy --run run --cell INVx1_ASAP7_75t_R --points 8", cmd_accuracy},
      {"bench", "CPU-s per point, three ways (make bench)",
       with_run({kCell, {"points", "N|all: points per arc"}, kSeedOpt, {"repeat", "N: repeats"},
                 {"out", "FILE: rows appended"}, {"mode", "the child's mode (internal)"},
                 {"record", "DIR: the child's decks (internal)"}}),
       "mural bench --run run --cell INVx1_ASAP7_75t_R --points 2", cmd_bench},
      {"sweep", "Id-Vgs/Id-Vds of the six devices at one corner: DIR/device/sweep_<corner>.tsv",
       with_run({kCorner, {"devices", "nmos_rvt,...: the devices (default all)"},
                 {"rerun", "1: a second run, measuring the cache"}}),
       "mural sweep --run run --corner TT", cmd_sweep},
      {"ionoff", "Ion/Ioff/SwE from the sweeps, .op check, orderings", with_run({}), "mural ionoff --run run",
       cmd_ionoff},
      {"fit", "extraction and compact-model fit: DIR/device/fit_<corner>.tsv",
       with_run({kCorner, {"devices", "L: the devices (default all)"}}), "mural fit --run run --corner TT", cmd_fit},
      {"playback", "the fit as a B source against BSIM-CMG",
       with_run({kCorner, {"points", "N: unseen bias points per device"}}),
       "mural playback --run run --corner TT --points 1000", cmd_playback},
      {"shift", "gate-series shift (a) and card change (b)",
       with_run({kCorner, {"devices", "L: the devices"}, {"shift-mv", "X: the shift, mV (default 37)"}}),
       "mural shift --run run --corner TT --devices pmos_rvt --shift-mv 37", cmd_shift},
      {"constraint", "setup_rising/hold_rising of the flop at points of the shipped constraint index",
       with_run({kCell, kScenario, {"points", "N|all: points"}}),
       "mural constraint --run run --cell DFFHQNx1_ASAP7_75t_R --scenario fresh --points 2", cmd_constraint},
      {"sens", "aged values predicted from sensitivities against direct runs at the unseen points",
       with_run({kCell, {"points", "N: points per table"}, kSample, {"h-mv", "X: the small shift, mV"},
                 {"extract-tol-ps", "X: the extraction's tolerance, ps"}, {"study-mv", "X,Y: shifts of the study"}}),
       "mural sens --run run --cell DFFHQNx1_ASAP7_75t_R --points 8", cmd_sens},
      {"ageing", "per cell and condition: the delay increase, shifts per pMOS class, lifetime: DIR/ageing/report.md",
       {{"run", "DIR: the run folder"}, kSample}, "mural ageing --run run --sample ci", cmd_ageing},
  };
  return t;
}

const CommandSpec* command(const std::string& name) {
  for (auto& c : commands())
    if (name == c.name) return &c;
  return nullptr;
}

const std::vector<OptionSpec>& options_of(const CommandSpec& c) {
  return c.fn == cmd_report ? command("verify")->options : c.options;
}

std::string usage() {
  std::ostringstream o;
  o << "usage: mural COMMAND [--option value ...]    mural COMMAND --help: its options and an example\n\n";
  for (auto& c : commands()) {
    char b[40];
    std::snprintf(b, sizeof b, "  %-17s ", c.name);
    o << b << c.summary << '\n';
  }
  return o.str();
}

std::string help(const CommandSpec& c) {
  std::ostringstream o;
  o << "mural " << c.name << ": " << c.summary << "\n\noptions:\n";
  for (auto& op : options_of(c)) {
    char b[40];
    std::snprintf(b, sizeof b, "  --%-15s ", op.name);
    o << b << op.text << '\n';
  }
  const std::string ex = c.fn == cmd_report ? std::string(command("verify")->example).replace(0, 12, "mural report")
                                            : std::string(c.example);
  o << "\nexample:\n  " << ex << '\n';
  return o.str();
}

void check_options(const CommandSpec& c, const Options& opt) {
  for (auto& [k, v] : opt) {
    bool known = false;
    for (auto& op : options_of(c)) known = known || k == op.name;
    if (known) continue;
    std::string valid;
    for (auto& op : options_of(c)) valid += (valid.empty() ? "--" : " --") + std::string(op.name);
    throw std::invalid_argument("unknown option --" + k + " for mural " + c.name + "; its options: " + valid +
                                " (mural " + c.name + " --help)");
  }
}

int dispatch(const std::string& cmd, const Options& opt) {
  const CommandSpec* c = command(cmd);
  if (!c) throw std::invalid_argument("unknown command " + cmd + " (mural --help lists them)");
  check_options(*c, opt);
  return c->fn(opt);
}

}  // namespace mural::app
