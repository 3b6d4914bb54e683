#include "app/common.hh"

#include <cstdio>
#include <filesystem>
#include <algorithm>
#include <fstream>
#include <random>
#include <ostream>
#include <regex>
#include <sstream>

#include "ageing/nbti.hh"
#include "catalogue/catalogue.hh"
#include "check/constraint_check.hh"
#include "device/device.hh"
#include "device/ionoff.hh"
#include "device/sweep.hh"
#include "logic/logic_sim.hh"
#include "stress/report.hh"

namespace fs = std::filesystem;

namespace mural::app {


std::string need(const Options& o, const std::string& k) {
  auto it = o.find(k);
  if (it == o.end()) throw std::invalid_argument("missing --" + k);
  return it->second;
}
std::string get(const Options& o, const std::string& k, const std::string& dflt) {
  auto it = o.find(k);
  return it == o.end() ? dflt : it->second;
}

namespace {
std::string absolute_dir(const std::string& d) {
  std::string a = fs::absolute(d).lexically_normal().string();
  while (a.size() > 1 && a.back() == '/') a.pop_back();
  return a;
}
}  // namespace

unsigned long whole_number(const std::string& key, const std::string& s, unsigned long lo, unsigned long hi) {
  const bool digits = !s.empty() && s.size() <= 10 && s.find_first_not_of("0123456789") == std::string::npos;
  const unsigned long v = digits ? std::stoul(s) : 0;
  if (!digits || v < lo || v > hi)
    throw std::invalid_argument("--" + key + " must be a whole number from " + std::to_string(lo) + " to " +
                                std::to_string(hi) + ", not '" + s + "'");
  return v;
}

Env::Env(const Options& o)
    // Absolute: ngspice batch runs work in folders of their own (check::Runner).
    : run(absolute_dir(need(o, "run"))),
      kit(o.count("kit") ? o.at("kit") : kit::default_root()),
      cache(get(o, "cache", run + "/cache")) {
  check_rows_against_kit(catalogue::get(), kit);
}

void check_rows_against_kit(const catalogue::Catalogue& cat, const kit::Kit& kit) {
  for (auto& c : cat.cells) {
    const std::string at = "catalogue " + cat.path + " line " + std::to_string(c.line) + ", cell (" + c.name + ")";
    kit::CellNetlist net;
    try {
      net = kit.cell(c.name);
    } catch (const kit::NoKit&) {
      throw catalogue::CatalogueError(at + ": the kit netlist " + kit::shown_path(kit.netlist_path()) +
                                      " has no subckt " + c.name);
    }
    try {
      logic::check_pins(c, net, cat.path);  // names the row: file, line, cell
    } catch (const logic::Error& e) {
      throw catalogue::CatalogueError(e.what());
    }
  }
  for (auto& k : cat.corners) {
    const std::string at = "catalogue " + cat.path + " line " + std::to_string(k.line) + ", mural_corner (" + k.name + ")";
    const std::string card = kit.root() + "/models/ngspice/" + k.model_card;
    if (!fs::is_regular_file(card))
      throw catalogue::CatalogueError(at + ": the kit has no model card " + k.model_card + " (no file " +
                                      kit::shown_path(card) + ")");
    try {
      kit.model_card(k.name);  // the card the decks read for this corner
    } catch (const kit::NoKit& e) {
      throw catalogue::CatalogueError(at + ": " + e.what());
    }
  }
}

std::string logic_report(const std::string& run, const std::string& cell, const std::string& corner) {
  return run + "/logic/" + cell + "_" + corner + ".tsv";
}

void require_logic(const std::string& run, const catalogue::Cell& row, const std::string& corner,
                   const std::string& cmd) {
  const std::string tsv = logic_report(run, row.name, corner), md = tsv.substr(0, tsv.size() - 4) + ".md";
  const std::string make = "`mural logic --run " + run + " --cell " + row.name + " --corner " + corner + "`";
  const std::string head = "mural " + cmd + " refuses " + row.name + " at " + corner + ": ";
  if (!fs::is_regular_file(tsv) || !fs::is_regular_file(md))
    throw std::runtime_error(head + "no logic report " + tsv + " (and .md); " + make +
                             " makes it (the cell's logic confirmed from its netlist)");
  int rows = 0, bad = 0;
  for (auto& r : read_tsv(tsv)) ++rows, bad += r.back() != "ok";
  const std::string text = read_file(md);
  if (rows == 0 || bad > 0)
    throw std::runtime_error(head + "the logic report " + tsv + " failed (" + std::to_string(bad) + " of " +
                             std::to_string(rows) + " judged windows not ok); fix the catalogue row and rerun " + make);
  if (text.find("| DIFFER:") != std::string::npos)
    throw std::runtime_error(head + "the logic report " + md + " finds the shipped library's logic differing from the catalogue's; fix the row and rerun " + make);
  const std::string want = catalogue::logic_signature(row);
  const auto at = text.find(kLogicRowLine);
  std::string had;
  if (at != std::string::npos) {
    const auto from = at + std::string(kLogicRowLine).size();
    had = text.substr(from, text.find('\n', from) - from);
    if (had.size() >= 2 && had.front() == '`' && had.back() == '`') had = had.substr(1, had.size() - 2);
  }
  if (had != want)
    throw std::runtime_error(head + "the logic report " + md + " was made from another row of the cell (" +
                             (had.empty() ? std::string("it names no row") : "`" + had + "`") + ", the catalogue " +
                             catalogue::get().path + " line " + std::to_string(row.line) + " now states `" + want +
                             "`); rerun " + make);
}
void Env::start_spice() { spice::Session::instance().load_osdi(kit.osdi()); }

const ageing::Scenario& scenario(const std::string& name) {
  for (auto* list : {&ageing::scenarios(), &ageing::unseen_scenarios()})
    for (auto& s : *list)
      if (s.name == name) return s;
  throw std::invalid_argument("unknown scenario " + name);
}

// ---------------------------------------------------------------- device


std::string aged_pmos(const kit::Kit& kit) { return device::device_of("p", kit.flavour()); }

double vth_lin(Env& env, const cell::Corner& c, const std::string& model, double vshift) {
  device::Context dc{env.kit, env.cache, env.run + "/device/failed"};
  const auto s = device::idvg(dc, model, c.name, 1, device::kVdsLin, c.temp, vshift, c.vdd);
  try {
    return device::vth(dc, s);
  } catch (const std::exception& e) {
    throw std::runtime_error("vth_lin of " + model + " corner " + c.name + " (decks/idvg.sp, 1 fin, |Vds| = 50 mV, gate shift " +
                             std::to_string(vshift) + " V): " + e.what());
  }
}

DeviceFacts device_facts(Env& env, const cell::Corner& c, std::ostream* report) {
  // The threshold that enters the NBTI model: the pMOS of the kit's flavour at the cells' L.
  const std::string pmos = aged_pmos(env.kit);
  const auto& len = env.kit.device_length();
  DeviceFacts f;
  f.vth = vth_lin(env, c, pmos, 0.0);
  f.cox = device::cox(env.kit, c.name, pmos);
  ageing::Model m;
  m.cox = f.cox;
  f.ea = ageing::calibrate_ea(m);
  m.ea_ev = f.ea;
  f.table_v_err = ageing::table_v_check(m);
  if (report) {
    const double vth_s = vth_lin(env, c, pmos, 0.05);
    *report << pmos << " (the pMOS of the kit's flavour " << env.kit.flavour() << "), 1 fin, L = " << len.l * 1e9
            << " nm, " << c.name << " " << c.temp.value() << " C, |Vds| = 50 mV\n"
            << "  L: the cells' L, the one L of all " << len.transistors << " transistors of " << len.netlist
            << " (the card's default l, " << env.kit.model_param(c.name, pmos, "l") * 1e9
            << " nm, is not the device of a cell)\n"
            << "  threshold rule: |Vgs| at |Id| = 100 nA * nfin*(2*hfin+tfin)/L = "
            << device::i_crit(env.kit, c.name, pmos, 1) * 1e9 << " nA\n"
            << "  |Vth| fresh             = " << f.vth * 1e3 << " mV\n"
            << "  |Vth| with +50 mV gate source = " << vth_s * 1e3 << " mV, recovered shift "
            << (vth_s - f.vth) * 1e3 << " mV (error " << ((vth_s - f.vth) / 0.05 - 1) * 100 << " %)\n"
            << "NBTI, eq. (1) of Rossi et al.: K_lt = 2.7, n = 1/6, Cox = epsrox*eps0/eot = " << f.cox
            << " F/m^2\n  Ea fitted to Table V (47 mV, 10 h) = " << f.ea << " eV; Table V 100 h recomputed: "
            << 70 * (1 + f.table_v_err) << " mV against 70 mV printed (" << f.table_v_err * 100 << " %)\n";
  }
  return f;
}

std::string pmos_vth_table(Env& env, std::ostream* report) {
  const auto& len = env.kit.device_length();
  std::ostringstream tsv;
  tsv << "corner\tmodel\tl_nm\tvth_lin_mv\n";
  if (report)
    *report << "|Vth| of every pMOS flavour at L = " << len.l * 1e9 << " nm (the cells' L, " << len.netlist
            << "), per corner row of the catalogue:\n"
            << "  rule: vth_lin = |Vgs| at which |Id| of one fin reaches I_crit = 100 nA * nfin*(2*hfin+tfin)/L\n"
            << "  (hfin, tfin from the corner's card, L the cells' L) on Id-Vgs at |Vds| = 50 mV, |Vgs| 0..Vdd in\n"
            << "  5 mV steps at the corner's Vdd and temperature (shipped header), interpolated in log|Id|\n";
  for (auto& name : device::corners()) {
    const cell::Corner c = cell::corner(name);
    for (auto& d : device::all_devices()) {
      if (device::type_of(d) != "p") continue;
      const double v = vth_lin(env, c, d, 0.0);
      char b[160];
      std::snprintf(b, sizeof b, "%s\t%s\t%.6g\t%.6g\n", name.c_str(), d.c_str(), len.l * 1e9, v * 1e3);
      tsv << b;
      if (report) {
        std::snprintf(b, sizeof b, "  %-3s %-9s %g V %g C  I_crit %.1f nA  |Vth| %.1f mV\n", name.c_str(), d.c_str(),
                      c.vdd, c.temp.value(), device::i_crit(env.kit, name, d, 1) * 1e9, v * 1e3);
        *report << b;
      }
    }
  }
  return tsv.str();
}

double dvth_for(const DeviceFacts& f, const cell::Corner& c, const ageing::Scenario& s) {
  if (s.condition.empty()) return 0.0;
  const auto& cond = ageing::condition(s.condition);
  ageing::Model m;
  m.cox = f.cox;
  m.ea_ev = f.ea;
  return ageing::delta_vth(m, c.vdd, f.vth, kit::to_kelvin(cond.temp), cond.alpha, s.age_s);
}

std::string home_corner() { return catalogue::get().corners.at(0).name; }

cell::Corner tt_corner() { return cell::corner(home_corner()); }

std::vector<std::string> control_cells(bool ci) {
  std::vector<std::string> v;
  for (auto& b : catalogue::get().builds(ci))
    if (b.corner == home_corner() && b.scenario == "fresh") v.push_back(b.cell);
  return v;
}

std::vector<std::string> path_scenarios() {
  // fresh and the worst: the oldest age of the condition with the largest stress (alpha; the
  // paper's temperatures rise with it), among the home corner's rows.
  const auto& cat = catalogue::get();
  const auto& rows = cat.corners.at(0).scenarios;
  std::string worst;
  for (auto& n : rows) {
    const auto& s = cat.scenario(n);
    if (s.condition.empty()) continue;
    if (worst.empty()) { worst = n; continue; }
    const auto& w = cat.scenario(worst);
    const double a = ageing::condition(s.condition).alpha, aw = ageing::condition(w.condition).alpha;
    if (a > aw || (a == aw && s.age_s > w.age_s)) worst = n;
  }
  if (worst.empty()) return {rows.front()};
  return {rows.front(), worst};
}

std::string stress_path(const std::string& run, const std::string& cell, const std::string& corner) {
  return run + "/stress/" + cell + "_" + corner + ".tsv";
}

std::map<std::string, double> stress_fractions(const std::string& run, const kit::CellNetlist& net,
                                               const std::string& corner) {
  const std::string path = stress_path(run, net.name, corner);
  const auto rep = stress::read_report(path);
  std::map<std::string, double> f;
  for (auto& d : net.devices)
    if (device::is_pmos(d.model)) f[d.name] = rep.device(d.name).stressed_fraction;  // throws naming the file
  return f;
}

double CellAgeing::max_shift() const {
  double m = 0;
  for (auto& [d, v] : shift) m = std::max(m, v);
  return m;
}

CellAgeing cell_ageing(const std::string& run, const DeviceFacts& f, const kit::CellNetlist& net, const cell::Corner& c,
                       const ageing::Scenario& s) {
  CellAgeing a{net.name, c.name, s.name, 0, {}, {}};
  if (s.condition.empty()) return a;
  a.full = dvth_for(f, c, s);
  a.fraction = stress_fractions(run, net, c.name);
  const auto& cond = ageing::condition(s.condition);
  ageing::Model m;
  m.cox = f.cox;
  m.ea_ev = f.ea;
  for (auto& [dev, frac] : a.fraction) {
    a.shift[dev] = ageing::delta_vth(m, c.vdd, f.vth, kit::to_kelvin(cond.temp), ageing::stress_ratio(cond, frac), s.age_s);
  }
  return a;
}

CellAgeing scaled_ageing(const CellAgeing& a, double full, const std::string& name) {
  CellAgeing b = a;
  b.scenario = name;
  b.full = full;
  b.shift.clear();
  const ageing::Model m;
  for (auto& [dev, frac] : a.fraction) b.shift[dev] = full * ageing::stress_weight(m, frac);
  return b;
}

kit::Edits ageing_edits(const CellAgeing& a) {
  kit::Edits e;
  e.gate_shift = a.shift;
  return e;
}

std::string shift_text(const CellAgeing& a) {
  std::ostringstream o;
  o.precision(4);
  o << "dVth per pMOS (mV):";
  for (auto& [d, v] : a.shift) o << ' ' << d << '=' << v * 1e3;
  return o.str();
}

std::string timing_type_arg(const cell::ArcSpec& a) {
  return a.timing_type == "combinational" ? "" : a.timing_type;
}

ArcRun prepare(const std::string& cell_name) { return prepare(cell_name, home_corner()); }

ArcRun prepare(const std::string& cell_name, const std::string& corner) {
  ArcRun a{corner, cell::spec(cell_name), {}, {}, {}, {}, {}};
  a.shipped_path = cell::shipped_liberty(a.spec.shipped_group, corner);
  a.shipped = liberty::parse_file(a.shipped_path);
  a.header = liberty::read_header(cell::shipped_liberty("SEQ", corner));
  const auto sh = liberty::read_header(a.shipped);
  // Each arc's index, read by its kind (cell/kinds/) from the shipped table, never typed.
  const cell::Shipped shipped{a.shipped, sh, a.shipped_path, corner};
  for (auto& arc : a.spec.arcs) a.grids.push_back(cell::delay_grid(shipped, arc));
  a.index = a.grids.at(0);
  return a;
}

std::string lib_path(const std::string& run, const std::string& cell, const std::string& scen) {
  return lib_path(run, cell, home_corner(), scen);
}

std::string lib_path(const std::string& run, const std::string& cell, const std::string& corner, const std::string& scen) {
  return run + "/char/" + cell + "_" + corner + "_" + scen + ".lib";
}

std::vector<cell::Point> index_points(const cell::Grid& index, int n, unsigned seed) {
  std::vector<cell::Point> all;
  for (double s : index.slews)
    for (double l : index.loads) all.push_back({s, l});
  if (n < 0 || n >= static_cast<int>(all.size())) return all;
  std::mt19937 rng(seed);
  std::shuffle(all.begin(), all.end(), rng);
  all.resize(n);
  return all;
}

std::string lib_comment(const std::string& cell, const std::string& corner, const std::string& scenario, double dvth,
                        double dvth_max) {
  std::ostringstream o;
  o.precision(9);
  o << "mural: cell=" << cell << " corner=" << corner << " scenario=" << scenario << " dvth_mv=" << dvth * 1e3;
  if (dvth_max > 0) o << " dvth_max_mv=" << dvth_max * 1e3;
  return o.str();
}

}  // namespace mural::app
