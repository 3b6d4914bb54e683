// Figure e: planted faults. Each is planted in a copy of what the chain wrote (the Liberty
// text, or the netlist) and must be caught by a value outside its tolerance on its arc,
// with every ngspice run converging. The unplanted control must pass on the same points.
#include <cmath>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

#include "app/common.hh"

namespace mural::app {
namespace {

struct Outcome {
  std::string fault, cell, arc;
  int points = 0, outside = 0;
  double worst_pct = 0, worst_ps = 0;
  bool caught() const { return outside > 0; }
};

std::string slurp(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read " + path + " (run mural char first)");
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}

std::string replace_all(std::string s, const std::string& a, const std::string& b) {
  for (size_t p = s.find(a); p != std::string::npos; p = s.find(a, p + b.size())) s.replace(p, a.size(), b);
  return s;
}

Outcome judge(const std::string& fault, const ArcRun& a, const std::string& lib_text,
              const std::vector<cell::Measured>& direct) {
  const auto lib = liberty::parse_text(lib_text, fault);
  const auto arc = liberty::read_timing_arc(lib, liberty::read_header(lib), a.spec.name, a.spec.arc.output,
                                            a.spec.arc.related, a.timing_type());
  Outcome o{fault, a.spec.name, a.spec.arc.related + "->" + a.spec.arc.output};
  for (auto& c : cell::compare_direct(a.spec, arc, direct, "fresh")) {
    ++o.points;
    if (!cell::within_direct(c)) ++o.outside;
    if (std::fabs(c.rel_err()) * 100 > std::fabs(o.worst_pct)) {
      o.worst_pct = c.rel_err() * 100;
      o.worst_ps = c.abs_err() * 1e12;
    }
  }
  return o;
}

// The pMOS whose drain the output pin's parasitic network joins: the output pull-up.
std::string output_pullup(const kit::CellNetlist& net, const std::string& pin) {
  const std::string head = "x_PM_" + net.name + "%" + pin + " ";
  for (auto& l : net.lines) {
    if (l.rfind(head, 0) != 0) continue;
    std::istringstream in(l);
    for (std::string tok; in >> tok;) {
      std::smatch m;
      if (!std::regex_match(tok, m, std::regex("N_(M[0-9]+)_d"))) continue;
      for (auto& d : net.devices)
        if (d.name == m[1].str() && d.model.rfind("pmos", 0) == 0) return d.name;
    }
  }
  throw std::runtime_error("no pMOS drain on the " + pin + " network of " + net.name);
}

}  // namespace

int cmd_faults(const Options& o) {
  Env env(o);
  env.start_spice();
  const int n_val = std::stoi(get(o, "validate", "4"));
  const std::string work = env.run + "/faults";
  std::vector<Outcome> all;
  for (const std::string name : {"INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"}) {
    const ArcRun a = prepare(name);
    const cell::Corner c = cell::corner_from(a.header, kCorner);
    const auto net = env.kit.cell(name);
    cell::Context ctx{env.kit, env.cache, work + "/failed", c, "fresh"};
    const auto pts = cell::validation_points(a.grid, n_val, kSeed);
    const auto direct = direct_runs(ctx, a.spec, net, pts);  // same decks as mural char: cache hits
    const std::string text = slurp(lib_path(env.run, name, "fresh"));
    all.push_back(judge("none (control)", a, text, direct));
    if (name == "INVx1_ASAP7_75t_R") {
      // rise and fall swapped on the arc (delay and transition tables)
      std::string sw = replace_all(text, "cell_rise", "@CR@");
      sw = replace_all(replace_all(sw, "cell_fall", "cell_rise"), "@CR@", "cell_fall");
      sw = replace_all(sw, "rise_transition", "@RT@");
      sw = replace_all(replace_all(sw, "fall_transition", "rise_transition"), "@RT@", "fall_transition");
      all.push_back(judge("rise/fall swapped", a, sw, direct));
      all.push_back(judge("wrong timing_sense (positive_unate)", a,
                          replace_all(text, "timing_sense : negative_unate", "timing_sense : positive_unate"), direct));
    } else {
      const std::string unit = replace_all(text, "time_unit : \"1ps\"", "time_unit : \"1ns\"");
      if (unit == text) throw std::runtime_error("faults: time_unit \"1ps\" not found in " + lib_path(env.run, name, "fresh"));
      all.push_back(judge("time unit off by 1000 (1ns for 1ps)", a, unit, direct));
      const std::string dev = output_pullup(net, a.spec.arc.output);
      kit::Edits e;
      e.l_scale[dev] = 2.0;
      const auto faulty = kit::apply(net, e);
      cell::Context fctx = ctx;
      fctx.scenario = "fault-L2-" + dev;
      all.push_back(judge("length of " + dev + " doubled", a, text, direct_runs(fctx, a.spec, faulty, pts)));
    }
  }
  std::ostringstream tsv;
  tsv << "fault\tcell\tarc\tpoints\toutside_tolerance\tworst_err_pct\tworst_err_ps\tcaught\n";
  int bad = 0;
  for (auto& x : all) {
    const bool control = x.fault.rfind("none", 0) == 0;
    const bool ok = control ? !x.caught() : x.caught();
    bad += !ok;
    tsv << x.fault << '\t' << x.cell << '\t' << x.arc << '\t' << x.points << '\t' << x.outside << '\t' << x.worst_pct
        << '\t' << x.worst_ps << '\t' << (control ? (ok ? "control clean" : "CONTROL FAILS") : (ok ? "yes" : "NO"))
        << '\n';
  }
  write_file(work + "/faults.tsv", tsv.str());
  std::cout << tsv.str();
  // The table is the result; mural verify judges it (figure e) against UNMET.md.
  std::cout << (bad ? "faults: " + std::to_string(bad) + " not as expected\n" : "faults: all caught, control clean\n");
  return 0;
}

}  // namespace mural::app
