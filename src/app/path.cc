// Figure c (paths): stage 1 of the pipeline (r1/CLK -> r2/D) simulated at transistor level
// against OpenSTA's arrival at the same endpoint and edge, fresh and WC 10 years. Bound 10%.
//
// The deck is generated from the gate netlist OpenSTA times (tests/cases/pipeline.v): one X
// line per instance in the kit subckt's port order, each used cell's (aged) subckt once, the
// SDC's wire capacitor on every net the SDC loads, and the primary inputs as sources: the
// clock with OpenSTA's clock transition, d toggling, every other input held at the
// non-controlling level of the path gate it feeds (so stage 1 is sensitised). The whole
// pipeline is simulated, so every net carries its real load. The circuit is built by
// pipeline_circuit (shared with the failing-period search, period.cc); this file adds the
// arrival stimulus and measurement.
#include "app/path.hh"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "deck/template.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

using measure::Edge;
constexpr const char* kStart = kPathStart;
constexpr const char* kEnd = kPathEnd;

std::map<std::string, std::string> fields(const std::string& line) {
  std::map<std::string, std::string> f;
  std::istringstream in(line);
  for (std::string kv; in >> kv;) {
    const auto eq = kv.find('=');
    if (eq != std::string::npos) f[kv.substr(0, eq)] = kv.substr(eq + 1);
  }
  return f;
}

std::string read_text(const std::string& file) {
  std::ifstream f(file);
  if (!f) throw std::runtime_error("cannot read " + file);
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}

std::pair<std::string, std::string> split_pin(const std::string& inst_pin) {
  const auto slash = inst_pin.rfind('/');
  if (slash == std::string::npos) throw std::runtime_error("not an instance pin: " + inst_pin);
  return {inst_pin.substr(0, slash), inst_pin.substr(slash + 1)};
}

// `set_load <value> [get_nets {<pattern> ...}]` lines of an SDC: value (SDC units, fF here)
// per pattern.
std::vector<std::pair<std::string, double>> sdc_net_loads(const std::string& file) {
  std::vector<std::pair<std::string, double>> loads;
  std::istringstream in(read_text(file));
  for (std::string line; std::getline(in, line);) {
    std::istringstream w(line);
    std::string cmd, value;
    w >> cmd >> value;
    if (cmd != "set_load") continue;
    const auto open = line.find("[get_nets");
    const auto close = line.find(']', open);
    if (open == std::string::npos || close == std::string::npos)
      throw std::runtime_error(file + ": set_load without [get_nets ...]: " + line);
    std::string list = line.substr(open + 9, close - open - 9);
    for (char& ch : list)
      if (ch == '{' || ch == '}') ch = ' ';
    std::istringstream pats(list);
    for (std::string pat; pats >> pat;) loads.emplace_back(pat, std::stod(value));
  }
  return loads;
}

}  // namespace

StaPath read_sta_path(const std::string& file, const std::string& corner) {
  std::ifstream f(file);
  if (!f) throw std::runtime_error("cannot read OpenSTA paths " + file);
  StaPath p;
  bool have = false;
  for (std::string line; std::getline(f, line);) {
    if (line.empty() || line[0] == '#') continue;
    auto kv = fields(line);
    if (kv["corner"] != corner || !kv.count("pin")) continue;
    if (p.pins.empty()) p.clock_slew = std::stod(kv["slew_ps"]) * 1e-12;
    p.pins.push_back(kv["pin"]);
    p.arrival = std::stod(kv["arrival_ps"]) * 1e-12;  // last pin line is the endpoint
    p.end_edge = kv["edge"] == "rise" ? Edge::Rise : Edge::Fall;
    have = true;
  }
  if (!have) throw std::runtime_error(file + ": no pin lines for corner " + corner);
  if (p.pins.front() != kStart || p.pins.back() != kEnd)
    throw std::runtime_error(file + ": the path of corner " + corner + " runs " + p.pins.front() + " -> " +
                             p.pins.back() + "; mural path measures " + kStart + " -> " + kEnd);
  return p;
}

std::map<Edge, StaCheck> read_sta_checks(const std::string& file, const std::string& corner) {
  std::ifstream f(file);
  if (!f) throw std::runtime_error("cannot read OpenSTA paths " + file);
  std::map<Edge, StaCheck> out;
  for (std::string line; std::getline(f, line);) {
    if (line.empty() || line[0] == '#') continue;
    auto kv = fields(line);
    if (kv["corner"] != corner || !kv.count("check_end")) continue;
    if (kv["check_end"] != kEnd)
      throw std::runtime_error(file + ": check_end line of corner " + corner + " at " + kv["check_end"] +
                               ", the period search checks " + kEnd);
    for (const char* k : {"edge", "arrival_ps", "setup_ps", "path_ps", "sta_worst"})
      if (!kv.count(k)) throw std::runtime_error(file + ": check_end line without " + k + ": " + line);
    const Edge e = kv["edge"] == "rise" ? Edge::Rise : Edge::Fall;
    if (out.count(e)) throw std::runtime_error(file + ": two check_end lines for " + corner + " " + kv["edge"]);
    StaCheck c;
    c.arrival = std::stod(kv["arrival_ps"]) * 1e-12;
    c.setup = std::stod(kv["setup_ps"]) * 1e-12;
    c.path = std::stod(kv["path_ps"]) * 1e-12;
    c.sta_worst = kv["sta_worst"] == "yes";
    out[e] = c;
  }
  if (out.size() != 2)
    throw std::runtime_error(file + ": corner " + corner + " needs check_end lines for both data edges at " + kEnd +
                             " (sta/lifetime.tcl writes them), found " + std::to_string(out.size()));
  if (out[Edge::Rise].sta_worst == out[Edge::Fall].sta_worst)
    throw std::runtime_error(file + ": corner " + corner + ": not exactly one check_end line with sta_worst=yes");
  return out;
}

PipelineInputs pipeline_inputs(const Options& o) {
  PipelineInputs in;
  in.paths = need(o, "paths");
  in.wire_ff = std::stod(need(o, "wire-ff"));
  in.netlist_file = get(o, "netlist", std::string(MURAL_SOURCE_DIR) + "/tests/cases/pipeline.v");
  // the constraints OpenSTA ran with, written beside paths.txt by sta/lifetime.tcl
  in.sdc = get(o, "sdc", (fs::path(in.paths).parent_path() / "pipeline.sdc").string());
  in.m = deck::parse_verilog(read_text(in.netlist_file), in.netlist_file);
  // Wire capacitors: every net the SDC loads, at the SDC's value, which must be --wire-ff.
  const auto loads = sdc_net_loads(in.sdc);
  for (auto& net : in.m.nets())
    for (auto& [pat, ff] : loads)
      if (deck::glob_match(pat, net)) {
        if (std::abs(ff - in.wire_ff) > 1e-9 * std::max(1.0, in.wire_ff))
          throw std::runtime_error(in.sdc + " loads net " + net + " with " + deck::num(ff) + " fF, --wire-ff is " +
                                   deck::num(in.wire_ff));
        in.loaded.push_back(net);
        break;
      }
  if (in.loaded.empty()) throw std::runtime_error(in.sdc + ": no set_load on any net of " + in.netlist_file);
  return in;
}

PipelineCircuit pipeline_circuit(Env& env, const PipelineInputs& in, const cell::Corner& c, const DeviceFacts& f,
                                 const std::string& scen_name) {
  const deck::Module& m = in.m;
  const auto& scen = scenario(scen_name);
  PipelineCircuit pc;
  pc.c = c;
  pc.scenario = scen.name;
  pc.sp = read_sta_path(in.paths, scen.name);
  const StaPath& sp = pc.sp;

  std::ostringstream wires;
  for (size_t k = 0; k < in.loaded.size(); ++k)
    wires << "Cw" << k << ' ' << in.loaded[k] << " 0 " << deck::num(in.wire_ff * 1e-15) << '\n';

  // Clock and data of the launching register, the endpoint's net, the capturing register's output.
  const auto [start_inst, clk_pin] = split_pin(kStart);
  const deck::Instance& r_start = m.instance(start_inst);
  const cell::ArcSpec& launch = cell::spec(r_start.cell).arc(clk_pin);
  if (launch.kind != cell::Kind::ClockEdge) throw std::runtime_error(std::string(kStart) + " is not a register clock pin");
  pc.clk = r_start.net(clk_pin);
  pc.d = r_start.net(launch.data);
  pc.q_start = r_start.net(launch.output);
  const auto [end_inst, end_pin] = split_pin(kEnd);
  const deck::Instance& r_end = m.instance(end_inst);
  pc.end_net = r_end.net(end_pin);
  const cell::CellSpec& end_spec = cell::spec(r_end.cell);
  for (auto& a : end_spec.arcs)
    if (a.kind == cell::Kind::ClockEdge && a.data == end_pin) pc.end_q = r_end.net(a.output);
  if (pc.end_q.empty()) throw std::runtime_error(std::string(kEnd) + " is not the data pin of a rising-edge register");
  if (r_end.net(launch.related) != pc.clk)
    throw std::runtime_error(in.netlist_file + ": " + kEnd + "'s register is not clocked by " + pc.clk);
  if (!m.is_input(pc.clk) || !m.is_input(pc.d))
    throw std::runtime_error(in.netlist_file + ": " + kStart + " clock " + pc.clk + " and data " + pc.d +
                             " must be primary inputs");

  // Side inputs of the gates on the path at their non-controlling level (the catalogue's
  // ties of the arc the path takes); every other primary input must be one of them.
  std::map<std::string, int> level;
  for (auto& ip : sp.pins) {
    const auto [inst_name, pin] = split_pin(ip);
    const deck::Instance& inst = m.instance(inst_name);
    const cell::CellSpec& s = cell::spec(inst.cell);
    bool is_arc_input = false;
    for (auto& a : s.arcs) is_arc_input |= a.related == pin && a.kind == cell::Kind::Combinational;
    if (!is_arc_input) continue;
    for (auto& [other, v] : s.arc(pin).ties) {
      const std::string& net = inst.net(other);
      if (!m.is_input(net))
        throw std::runtime_error("side input " + inst_name + "/" + other + " of the path is net " + net +
                                 ", not a primary input: the deck cannot hold it at its non-controlling level");
      if (level.count(net) && level[net] != v)
        throw std::runtime_error("primary input " + net + " must be both 0 and 1 to sensitise the path");
      level[net] = v;
    }
  }
  std::ostringstream side;
  for (auto& inp : m.inputs) {
    if (inp == pc.clk || inp == pc.d) continue;
    if (!level.count(inp))
      throw std::runtime_error("primary input " + inp + " of " + in.netlist_file + " is no side input of the path " +
                               kStart + " -> " + kEnd + "; no level for it");
    std::string up = inp;
    for (char& ch : up) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
    side << 'V' << up << ' ' << inp << " 0 DC " << deck::num(level[inp] ? c.vdd : 0.0) << '\n';
  }

  // Each used cell's subckt once (aged), and one X line per instance.
  std::ostringstream subckts, insts;
  std::set<std::string> done;
  for (auto& inst : m.instances) {
    const auto net = env.kit.cell(inst.cell);
    if (done.insert(inst.cell).second)
      subckts << kit::apply(net, ageing_edits(cell_ageing(env.run, f, net, c, scen))).text() << '\n';
    insts << deck::instance_line(inst, net.ports) << '\n';
  }

  // Clock ramps of OpenSTA's clock transition as Liberty defines it (the time between the
  // slew thresholds, divided by the derate).
  pc.rise_ramp = sp.clock_slew * c.derate / (c.slew_hi[0] - c.slew_lo[0]);
  pc.fall_ramp = sp.clock_slew * c.derate / (c.slew_hi[1] - c.slew_lo[1]);
  for (auto& p : sp.pins) pc.route += (pc.route.empty() ? "" : " -> ") + p;
  using deck::num;
  pc.vars = {{"module", m.name}, {"netlist", fs::path(in.netlist_file).filename().string()},
             {"scenario", scen.name}, {"corner", home_corner()}, {"slew_ps", num(sp.clock_slew * 1e12)},
             {"wire_ff", num(in.wire_ff)}, {"models", env.kit.model_card(home_corner())}, {"subckts", subckts.str()},
             {"temp_c", num(c.temp.value())}, {"vdd", num(c.vdd)}, {"clk", pc.clk}, {"d", pc.d},
             {"side_inputs", side.str()}, {"instances", insts.str()}, {"wires", wires.str()}};
  return pc;
}

std::string PipelineCircuit::render(const std::string& clk_pwl, const std::string& d_pwl, double tstop,
                                    const std::string& what, const std::vector<std::string>& save_nets) const {
  deck::Vars v(vars.begin(), vars.end());
  std::string save;
  for (auto& n : save_nets) save += (save.empty() ? "v(" : " v(") + n + ")";
  v["path"] = what;
  v["clk_pwl"] = clk_pwl;
  v["d_pwl"] = d_pwl;
  v["save"] = save;
  v["tstop"] = deck::num(tstop);
  return deck::render_file("pipeline_path.sp", v);
}

std::string clock_pwl(const std::vector<double>& rise, const std::vector<double>& high, double rise_ramp,
                      double fall_ramp, double vdd) {
  if (rise.size() != high.size()) throw std::invalid_argument("clock_pwl: one high time per rising edge");
  std::ostringstream ck;
  ck << "0 0";
  for (size_t k = 0; k < rise.size(); ++k) {
    ck << ' ' << rise[k] << " 0 " << rise[k] + rise_ramp << ' ' << vdd;
    if (high[k] >= 0) ck << ' ' << rise[k] + high[k] << ' ' << vdd << ' ' << rise[k] + high[k] + fall_ramp << " 0";
  }
  return ck.str();
}

namespace {

// The arrival run's stimulus and deck. Clock: rising edges at 200 ps + k period. d: low for
// the warm-up edge 0, high for edge 1, low for edge 2; the endpoint makes both edges, after
// edge 1 and after edge 2, in an order the chain decides.
struct PathRun {
  std::vector<double> edges;  // s, the clock's rising ramps start
  double period = 0;          // s
  std::string deck;
};

PathRun path_run(const PipelineCircuit& pc, const cell::Corner& c) {
  const StaPath& sp = pc.sp;
  PathRun run;
  const double half = 600e-12, period = 2 * half;
  run.period = period;
  std::vector<double>& edges = run.edges;
  std::vector<double> highs;
  for (int k = 0; k < 3; ++k) {
    edges.push_back(200e-12 + k * period);
    highs.push_back(half);
  }
  std::ostringstream dp;
  const double dr = edges[1] - 0.5 * half, df = edges[2] - 0.5 * half;
  dp << "0 0 " << dr << " 0 " << dr + 25e-12 << ' ' << c.vdd << ' ' << df << ' ' << c.vdd << ' ' << df + 25e-12
     << " 0";
  run.deck = pc.render(clock_pwl(edges, highs, pc.rise_ramp, pc.fall_ramp, c.vdd), dp.str(), edges[2] + period,
                       pc.route + " (" + measure::name(sp.end_edge) + " at " + kEnd + ")", {pc.clk, pc.q_start, pc.end_net});
  return run;
}

// The endpoint's arrival (s) after the clock edge (1 or 2, `edge_k`) after which it makes
// OpenSTA's end edge, before the next one; throws naming the deck when neither edge gives it.
struct PathArrival {
  double arrival = 0;
  int edge_k = -1;
};

PathArrival path_arrival(const spice::Result& r, const PipelineCircuit& pc, const cell::Corner& c, const PathRun& run,
                         const std::string& work) {
  const StaPath& sp = pc.sp;
  const auto& t = r.at("time");
  auto vec = [&](const std::string& net) {
    std::string key = "v(" + net + ")";
    for (char& ch : key) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    return r.at(key);
  };
  const auto vclk = vec(pc.clk), vend = vec(pc.end_net);
  const double end_level = c.out_th[sp.end_edge == Edge::Rise ? 0 : 1] * c.vdd;
  double tck = 0, tend = 0;
  int edge_k = -1;
  for (int k = 1; k < 3 && edge_k < 0; ++k) {
    tck = measure::cross(t, vclk, c.in_th[0] * c.vdd, Edge::Rise, run.edges[k]);
    try {
      tend = measure::cross(t, vend, end_level, sp.end_edge, tck);
    } catch (const measure::MeasureError&) {
      continue;
    }
    if (tend < run.edges[k] + run.period) edge_k = k;
  }
  if (edge_k < 0)
    throw std::runtime_error("path " + pc.scenario + ": " + kEnd + " (net " + pc.end_net + ") makes no " +
                             measure::name(sp.end_edge) + " edge after clock edge 1 or 2; deck " + work +
                             "/pipeline_path.sp");
  return {tend - tck, edge_k};
}

}  // namespace

int cmd_path(const Options& o) {
  Env env(o);
  env.start_spice();
  const PipelineInputs in = pipeline_inputs(o);
  const cell::Corner c = tt_corner();
  const DeviceFacts f = device_facts(env, c, nullptr);
  std::ostringstream tsv;
  tsv << "scenario\tedge\tsta_ps\tspice_ps\terr_pct\n";
  for (const std::string& scen_name : path_scenarios()) {
    const PipelineCircuit pc = pipeline_circuit(env, in, c, f, scen_name);
    const StaPath& sp = pc.sp;
    const PathRun run = path_run(pc, c);
    const std::string work = env.run + "/path/" + pc.scenario;
    write_file(work + "/pipeline_path.sp", run.deck);
    auto r = spice::run_cached(run.deck, std::string("path ") + kStart + "->" + kEnd + " corner TT scenario " + pc.scenario,
                               env.cache, work + "/failed");
    const PathArrival m = path_arrival(r, pc, c, run, work);
    const double spice_arr = m.arrival;
    const double err = (sp.arrival - spice_arr) / spice_arr;
    std::cerr << "path " << pc.scenario << ": " << kEnd << ' ' << measure::name(sp.end_edge) << " after clock edge "
              << m.edge_k << ", deck " << work << "/pipeline_path.sp\n";
    tsv << pc.scenario << '\t' << measure::name(sp.end_edge) << '\t' << sp.arrival * 1e12 << '\t' << spice_arr * 1e12
        << '\t' << err * 100 << '\n';
  }
  write_file(env.run + "/path/path.tsv", tsv.str());
  std::cout << tsv.str();
  return 0;
}

}  // namespace mural::app
