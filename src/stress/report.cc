#include "stress/report.hh"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "ageing/nbti.hh"

namespace mural::stress {

const std::vector<std::string> kHeaderKeys{"cell",       "corner",
                                           "seed",       "cycles",
                                           "period_ps",  "signal_probability",
                                           "toggle_rate", "vth_mv",
                                           "rule",       "devices"};
const std::vector<std::string> kColumns{"device",           "model",           "gate_net",     "class",
                                        "toggles_per_cycle", "stressed_fraction", "ever_stressed",
                                        "drain_net",         "source_net"};
const char* const kRule =
    "fraction of the measured window with max(V(d),V(s)) - V(g) > |Vth|, s(t) linear between ngspice time points, "
    "crossings interpolated";

namespace {

std::vector<std::string> split_tab(const std::string& s) {
  std::vector<std::string> out;
  std::string cur;
  for (char ch : s) {
    if (ch == '\t') {
      out.push_back(cur);
      cur.clear();
    } else {
      cur += ch;
    }
  }
  out.push_back(cur);
  return out;
}

double number(const std::string& s, const std::string& where) {
  size_t used = 0;
  double v = NAN;
  try {
    v = std::stod(s, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (s.empty() || used != s.size() || !std::isfinite(v)) throw Error(where + ": '" + s + "' is not a number");
  return v;
}

const std::vector<std::string> kConditions{"WC", "Nom", "BC"};

}  // namespace

const Row& Report::device(const std::string& name) const {
  for (auto& r : rows)
    if (r.device == name) return r;
  throw Error(path + ": no row for device " + name + " (" + std::to_string(rows.size()) + " rows)");
}

const std::string& Report::key(const std::string& k) const {
  auto it = header.find(k);
  if (it == header.end()) throw Error(path + ": no header line # " + k + "=...");
  return it->second;
}

Report read_report(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error(path + ": cannot read the stress report");
  Report r;
  r.path = path;
  bool columns = false;
  std::set<std::string> seen;
  int line_no = 0;
  for (std::string l; std::getline(f, l);) {
    ++line_no;
    const std::string where = path + " line " + std::to_string(line_no);
    if (l.empty()) throw Error(where + ": empty line");
    if (l[0] == '#') {
      if (columns) throw Error(where + ": header line after the column line");
      const auto eq = l.find('=');
      if (l.rfind("# ", 0) != 0 || eq == std::string::npos || eq <= 2)
        throw Error(where + ": header line is not '# key=value'");
      const std::string k = l.substr(2, eq - 2);
      if (r.header.count(k)) throw Error(where + ": header key " + k + " twice");
      r.header[k] = l.substr(eq + 1);
      continue;
    }
    const auto f_ = split_tab(l);
    if (!columns) {
      if (f_ != kColumns) {
        std::string want;
        for (auto& c : kColumns) want += (want.empty() ? "" : ", ") + c;
        throw Error(where + ": column line is not " + want + " (tab-separated)");
      }
      for (auto& k : kHeaderKeys)
        if (!r.header.count(k)) throw Error(where + ": header lacks # " + k + "=... before the column line");
      columns = true;
      continue;
    }
    if (f_.size() != kColumns.size())
      throw Error(where + ": " + std::to_string(f_.size()) + " fields, not " + std::to_string(kColumns.size()));
    Row row;
    row.device = f_[0];
    row.model = f_[1];
    row.gate_net = f_[2];
    row.cls = f_[3];
    if (row.device.empty() || row.model.empty() || row.gate_net.empty()) throw Error(where + ": empty field");
    if (!seen.insert(row.device).second) throw Error(where + ": device " + row.device + " twice");
    if (row.cls != "clock" && row.cls != "data" && row.cls != "static")
      throw Error(where + ": class '" + row.cls + "' is not clock, data or static");
    row.toggles_per_cycle = number(f_[4], where + " toggles_per_cycle");
    row.stressed_fraction = number(f_[5], where + " stressed_fraction");
    if (row.toggles_per_cycle < 0) throw Error(where + ": negative toggles_per_cycle");
    if (row.stressed_fraction < 0 || row.stressed_fraction > 1)
      throw Error(where + ": stressed_fraction " + f_[5] + " outside [0, 1]");
    if (f_[6] != "0" && f_[6] != "1") throw Error(where + ": ever_stressed '" + f_[6] + "' is not 0 or 1");
    row.ever_stressed = f_[6] == "1";
    row.drain_net = f_[7];
    row.source_net = f_[8];
    if (row.drain_net.empty() || row.source_net.empty()) throw Error(where + ": empty field");
    r.rows.push_back(row);
  }
  const std::string end = path + " line " + std::to_string(line_no);
  if (!columns) throw Error(end + ": no column line (incomplete file)");
  const double n = number(r.header.at("devices"), path + " header devices");
  if (n != static_cast<double>(r.rows.size()))
    throw Error(end + ": " + std::to_string(r.rows.size()) + " device rows, the header says devices=" +
                r.header.at("devices") + " (incomplete file)");
  if (r.rows.empty()) throw Error(end + ": no device row");
  return r;
}

std::string report_tsv(const Context& ctx, const Outcome& o) {
  std::ostringstream t;
  t.precision(6);
  const auto& w = ctx.workload;
  t << "# cell=" << ctx.cell << "\n# corner=" << ctx.corner << "\n# seed=" << o.seed << "\n# cycles=" << o.plan.cycles
    << "\n# period_ps=" << w.period * 1e12 << "\n# signal_probability=" << kSignalProbability
    << "\n# toggle_rate=" << o.toggle_rate << "\n# vth_mv=" << o.vth * 1e3 << "\n# rule=" << kRule
    << "\n# devices=" << o.devices.size() << "\n# hold=" << (ctx.hold_text.empty() ? "none" : ctx.hold_text)
    << "\n# warmup_cycles=" << w.warmup << "\n# edge_ps=" << w.edge * 1e12 << "\n# load_ff=" << w.load * 1e15
    << "\n# tmax_ps=" << w.tmax * 1e12 << "\n# max_difference=" << o.history.back().difference << "\n";
  for (size_t k = 0; k < kColumns.size(); ++k) t << (k ? "\t" : "") << kColumns[k];
  t << "\n";
  for (auto& d : o.devices)
    t << d.dev.name << '\t' << d.dev.model << '\t' << d.dev.gate_net << '\t' << d.cls << '\t' << d.toggles_per_cycle
      << '\t' << d.fraction << '\t' << (d.ever ? 1 : 0) << '\t' << d.dev.drain_net << '\t' << d.dev.source_net
      << "\n";
  return t.str();
}

std::string report_md(const Context& ctx, const Outcome& o) {
  const auto& w = ctx.workload;
  const auto& p = o.plan;
  std::ostringstream m;
  m.precision(4);
  m << "# Stress per pMOS of " << ctx.cell << " at " << ctx.corner << "\n\n"
    << "Netlist: `" << ctx.netlist_path << "`.  Corner " << ctx.corner << ": VDD " << o.vdd << " V, " << ctx.temp_c
    << " C.  Deck: `" << ctx.deck_path << "` (the last run).\n\n## Stimulus\n\n"
    << "- Period " << w.period * 1e12 << " ps, edges " << w.edge * 1e12 << " ps (0-100 %), load " << w.load * 1e15
    << " fF on every output; supply ramp " << w.pwr * 1e12 << " ps from 0 V (uic), cycles from "
    << w.t_cycle0() * 1e12 << " ps; the first " << w.warmup << " cycles and the ramp are not measured.\n";
  m << "- Clock pin(s) (catalogue `clock : true`): ";
  if (p.clocks.empty()) m << "none (combinational: the data sequences at the same period)";
  for (auto& ck : p.clocks) m << ck << " ";
  if (!p.clocks.empty()) m << "square wave, 50 % duty, rising at T/4 and falling at 3T/4 of each cycle";
  m << ".\n- Data inputs, one value per cycle, changed at each cycle start (the middle of the clock's low phase, "
       "a quarter period from either clock edge):\n";
  for (auto& d : p.data) {
    if (p.hold.count(d)) {
      m << "  - " << d << ": held at " << p.hold.at(d) << " (`--hold`)\n";
      continue;
    }
    const auto& s = p.seq.at(d);
    int ones = 0;
    for (size_t k = p.warmup; k < s.size(); ++k) ones += s[k];
    m << "  - " << d << ": seeded random sequence, signal probability " << static_cast<double>(ones) / p.cycles
      << " over the window, toggle rate " << toggle_rate(s, p.warmup) << " changes per cycle (from the sequence)\n";
  }
  int random = 0;
  for (auto& d : p.data) random += !p.hold.count(d);
  if (random > 0)
    m << "- The random inputs' sequences (seed " << o.seed << "): blocks of " << block_length(random, w.block)
      << " cycles in which each of the " << (1 << random) << " input vectors appears equally often, seeded "
      << "Fisher-Yates order: signal probability " << kSignalProbability
      << " exactly per input and per block, every joint probability exact too (src/stress/stress.hh).\n";
  m << "- Numerics: ngspice's default reltol (1e-3), abstol 1e-11, maximum step " << w.tmax * 1e12
    << " ps; VSS is the ground node (decks/stress_workload.sp says why).\n";
  m << "\n## Rule\n\nA pMOS is stressed while max(V(d), V(s)) - V(g) > |Vth|: the source is the higher of its two "
       "channel terminals at each time point, |Vth| = "
    << o.vth * 1e3
    << " mV is the chain's pMOS threshold at this corner (pmos_rvt, constant current at |Vds| = 50 mV). "
       "s(t) = max(V(d), V(s)) - V(g) - |Vth| is evaluated at ngspice's own time points and taken linear "
       "between them; a step whose ends differ in sign counts up to its linear zero crossing. The stressed "
       "fraction is the time with s > 0 over the measured window. Class from the gate node's toggles "
       "(a crossing of "
    << kHigh * 100 << " % VDD upwards after being below " << kLow * 100
    << " %, or the reverse): `clock` at >= " << kClockToggles
    << " toggles per cycle, `data` fewer, `static` none.\n\n## Convergence\n\n"
       "Each device's fraction over the first N/2 measured cycles against all N; N doubles from "
    << w.start_cycles << " until the largest difference is <= " << kTolerance << " (limit " << w.max_cycles
    << " cycles).\n\n| N | largest difference | at device | its fraction, first N/2 | all N |\n|---|---|---|---|---|\n";
  for (auto& h : o.history)
    m << "| " << h.cycles << " | " << h.difference << " | " << h.device << " | " << h.half << " | " << h.all << " |\n";
  m << "\nReached at N = " << p.cycles << " cycles; " << o.runs << " ngspice run(s), " << o.cpu_s
    << " CPU-s in ngspice, " << ctx.wall_s << " s wall.\n\n## Devices\n\n"
    << "Nets: a port, or the kit's parasitic network holding the terminal (x_PM_" << ctx.cell
    << "%<net>).\n\n"
    << "| device | model | gate net | drain, source nets | class | toggles/cycle | fraction (N/2) | stressed fraction "
       "| ever stressed |\n|---|---|---|---|---|---|---|---|---|\n";
  for (auto& d : o.devices)
    m << "| " << d.dev.name << " | " << d.dev.model << " | " << d.dev.gate_net << " | " << d.dev.drain_net << ", "
      << d.dev.source_net << " | " << d.cls << " | " << d.toggles_per_cycle << " | " << d.fraction_half << " | "
      << d.fraction << " | " << (d.ever ? "yes" : "no") << " |\n";
  m << "\n## Stress ratio per condition\n\nalpha is the fraction of operating time the block is active (powered and "
       "clocked); the rest of the time it is power-gated (Rossi et al.'s setting), so no pMOS is stressed. "
       "Stress ratio = alpha_condition x stressed fraction.\n\n| device |";
  for (auto& c : kConditions) m << " " << c << " (alpha " << ageing::condition(c).alpha << ") |";
  m << "\n|---|";
  for (size_t k = 0; k < kConditions.size(); ++k) m << "---|";
  m << "\n";
  for (auto& d : o.devices) {
    m << "| " << d.dev.name << " |";
    for (auto& c : kConditions) m << " " << ageing::condition(c).alpha * d.fraction << " |";
    m << "\n";
  }
  return m.str();
}

}  // namespace mural::stress
