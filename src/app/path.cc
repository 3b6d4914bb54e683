// Figure c (paths): stage 1 of the pipeline (r1/CLK -> r2/D) simulated at transistor level
// against OpenSTA's arrival at the same endpoint and edge, fresh and WC 10 years. Bound 10%.
//
// The deck is generated from the gate netlist OpenSTA times (tests/cases/pipeline.v): one X
// line per instance in the kit subckt's port order, each used cell's (aged) subckt once, the
// SDC's wire capacitor on every net the SDC loads, and the primary inputs as sources: the
// clock with OpenSTA's clock transition, d toggling, every other input held at the
// non-controlling level of the path gate it feeds (so stage 1 is sensitised). The whole
// pipeline is simulated, so every net carries its real load.
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "app/common.hh"
#include "deck/netlist.hh"
#include "deck/template.hh"
#include "measure/waveform.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

using measure::Edge;

// The path the deck measures: from the launching register's clock pin to the capturing
// register's data pin of stage 1.
constexpr const char* kStart = "r1/CLK";
constexpr const char* kEnd = "r2/D";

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

struct StaPath {
  double arrival = 0;           // s, at the endpoint
  Edge end_edge = Edge::Rise;
  double clock_slew = 0;        // s, at the start pin
  std::vector<std::string> pins;
};

// The pin lines of one corner in sta/lifetime.tcl's paths.txt: the worst path to r2/D.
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

int cmd_path(const Options& o) {
  Env env(o);
  env.start_spice();
  const std::string paths = need(o, "paths");
  const double wire_ff = std::stod(need(o, "wire-ff"));
  const double wire = wire_ff * 1e-15;
  const std::string netlist_file = get(o, "netlist", std::string(MURAL_SOURCE_DIR) + "/tests/cases/pipeline.v");
  // the constraints OpenSTA ran with, written beside paths.txt by sta/lifetime.tcl
  const std::string sdc = get(o, "sdc", (fs::path(paths).parent_path() / "pipeline.sdc").string());
  const deck::Module m = deck::parse_verilog(read_text(netlist_file), netlist_file);

  // Wire capacitors: every net the SDC loads, at the SDC's value, which must be --wire-ff.
  std::vector<std::string> loaded;
  const auto loads = sdc_net_loads(sdc);
  for (auto& net : m.nets())
    for (auto& [pat, ff] : loads)
      if (deck::glob_match(pat, net)) {
        if (std::abs(ff - wire_ff) > 1e-9 * std::max(1.0, wire_ff))
          throw std::runtime_error(sdc + " loads net " + net + " with " + deck::num(ff) + " fF, --wire-ff is " +
                                   deck::num(wire_ff));
        loaded.push_back(net);
        break;
      }
  if (loaded.empty()) throw std::runtime_error(sdc + ": no set_load on any net of " + netlist_file);
  std::ostringstream wires;
  for (size_t k = 0; k < loaded.size(); ++k) wires << "Cw" << k << ' ' << loaded[k] << " 0 " << deck::num(wire) << '\n';

  const cell::Corner c = tt_corner();
  const DeviceFacts f = device_facts(env, c, nullptr);
  std::ostringstream tsv;
  tsv << "scenario\tedge\tsta_ps\tspice_ps\terr_pct\n";
  for (const std::string scen_name : {"fresh", "wc_10y"}) {
    const auto& scen = scenario(scen_name);
    const StaPath sp = read_sta_path(paths, scen_name);
    const double dv = dvth_for(f, c, scen);

    // Clock and data of the launching register, the endpoint's net.
    const auto [start_inst, clk_pin] = split_pin(kStart);
    const deck::Instance& r_start = m.instance(start_inst);
    const cell::CellSpec& start_spec = cell::spec(r_start.cell);
    const cell::ArcSpec& launch = start_spec.arc(clk_pin);
    if (launch.kind != cell::Kind::RisingEdge) throw std::runtime_error(std::string(kStart) + " is not a register clock pin");
    const std::string clk = r_start.net(clk_pin), d = r_start.net(launch.data);
    const std::string q_start = r_start.net(launch.output);
    const auto [end_inst, end_pin] = split_pin(kEnd);
    const std::string end_net = m.instance(end_inst).net(end_pin);
    if (!m.is_input(clk) || !m.is_input(d))
      throw std::runtime_error(netlist_file + ": " + kStart + " clock " + clk + " and data " + d + " must be primary inputs");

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
    for (auto& in : m.inputs) {
      if (in == clk || in == d) continue;
      if (!level.count(in))
        throw std::runtime_error("primary input " + in + " of " + netlist_file +
                                 " is no side input of the path " + kStart + " -> " + kEnd + "; no level for it");
      std::string up = in;
      for (char& ch : up) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
      side << 'V' << up << ' ' << in << " 0 DC " << deck::num(level[in] ? c.vdd : 0.0) << '\n';
    }

    // Each used cell's subckt once (aged), and one X line per instance.
    std::ostringstream subckts, insts;
    std::set<std::string> done;
    for (auto& inst : m.instances) {
      const auto net = env.kit.cell(inst.cell);
      if (done.insert(inst.cell).second) subckts << kit::apply(net, ageing_edits(net, dv)).text() << '\n';
      insts << deck::instance_line(inst, net.ports) << '\n';
    }

    // Clock: rising edges at 200 ps + k period, ramps of OpenSTA's clock transition as
    // Liberty defines it (the time between the slew thresholds, divided by the derate).
    // d: low for the warm-up edge 0, high for edge 1, low for edge 2; the endpoint makes
    // both edges, after edge 1 and after edge 2, in an order the chain decides.
    const double rise_ramp = sp.clock_slew * c.derate / (c.slew_hi[0] - c.slew_lo[0]);
    const double fall_ramp = sp.clock_slew * c.derate / (c.slew_hi[1] - c.slew_lo[1]);
    const double half = 600e-12, period = 2 * half;
    std::ostringstream ck, dp;
    ck << "0 0";
    double edges[3];
    for (int k = 0; k < 3; ++k) {
      edges[k] = 200e-12 + k * period;
      ck << ' ' << edges[k] << " 0 " << edges[k] + rise_ramp << ' ' << c.vdd << ' ' << edges[k] + half << ' ' << c.vdd
         << ' ' << edges[k] + half + fall_ramp << " 0";
    }
    const double dr = edges[1] - 0.5 * half, df = edges[2] - 0.5 * half;
    dp << "0 0 " << dr << " 0 " << dr + 25e-12 << ' ' << c.vdd << ' ' << df << ' ' << c.vdd << ' ' << df + 25e-12
       << " 0";

    std::string route;
    for (auto& p : sp.pins) route += (route.empty() ? "" : " -> ") + p;
    using deck::num;
    const std::string deck = deck::render_file(
        "pipeline_path.sp",
        {{"module", m.name}, {"netlist", fs::path(netlist_file).filename().string()},
         {"path", route + " (" + measure::name(sp.end_edge) + " at " + kEnd + ")"},
         {"scenario", scen.name}, {"corner", kCorner}, {"slew_ps", num(sp.clock_slew * 1e12)},
         {"wire_ff", num(wire_ff)}, {"models", env.kit.model_card(kCorner)}, {"subckts", subckts.str()},
         {"temp_c", num(c.temp.value())}, {"vdd", num(c.vdd)}, {"clk", clk}, {"clk_pwl", ck.str()}, {"d", d},
         {"d_pwl", dp.str()}, {"side_inputs", side.str()}, {"instances", insts.str()}, {"wires", wires.str()},
         {"save", "v(" + clk + ") v(" + q_start + ") v(" + end_net + ")"}, {"tstop", num(edges[2] + period)}});
    const std::string work = env.run + "/path/" + scen.name;
    write_file(work + "/pipeline_path.sp", deck);
    auto r = spice::run_cached(deck, std::string("path ") + kStart + "->" + kEnd + " corner TT scenario " + scen.name,
                               env.cache, work + "/failed");
    const auto& t = r.at("time");
    auto vec = [&](const std::string& net) {
      std::string key = "v(" + net + ")";
      for (char& ch : key) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
      return r.at(key);
    };
    const auto vclk = vec(clk), vend = vec(end_net);
    // The clock edge after which the endpoint makes OpenSTA's end edge, before the next one.
    const double end_level = c.out_th[sp.end_edge == Edge::Rise ? 0 : 1] * c.vdd;
    double tck = 0, tend = 0;
    int edge_k = -1;
    for (int k = 1; k < 3 && edge_k < 0; ++k) {
      tck = measure::cross(t, vclk, c.in_th[0] * c.vdd, Edge::Rise, edges[k]);
      try {
        tend = measure::cross(t, vend, end_level, sp.end_edge, tck);
      } catch (const measure::MeasureError&) {
        continue;
      }
      if (tend < edges[k] + period) edge_k = k;
    }
    if (edge_k < 0)
      throw std::runtime_error("path " + scen.name + ": " + kEnd + " (net " + end_net + ") makes no " +
                               measure::name(sp.end_edge) + " edge after clock edge 1 or 2; deck " + work +
                               "/pipeline_path.sp");
    const double spice_arr = tend - tck;
    const double err = (sp.arrival - spice_arr) / spice_arr;
    std::cerr << "path " << scen.name << ": " << kEnd << ' ' << measure::name(sp.end_edge) << " after clock edge "
              << edge_k << ", deck " << work << "/pipeline_path.sp\n";
    tsv << scen.name << '\t' << measure::name(sp.end_edge) << '\t' << sp.arrival * 1e12 << '\t' << spice_arr * 1e12
        << '\t' << err * 100 << '\n';
  }
  write_file(env.run + "/path/path.tsv", tsv.str());
  std::cout << tsv.str();
  return 0;
}

}  // namespace mural::app
