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
      cache(get(o, "cache", run + "/cache")) {}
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

std::string lib_comment(const std::string& cell, const std::string& corner, const std::string& scenario, double dvth,
                        const std::string& plant, double dvth_max) {
  std::ostringstream o;
  o.precision(9);
  o << "mural: cell=" << cell << " corner=" << corner << " scenario=" << scenario << " dvth_mv=" << dvth * 1e3;
  if (dvth_max > 0) o << " dvth_max_mv=" << dvth_max * 1e3;
  o << " plant=" << (plant.empty() ? "none" : plant);
  return o.str();
}

const std::vector<Plant>& plants() {
  static const std::vector<Plant> all{
      {"uniform-alpha", "DFFHQNx1_ASAP7_75t_R", "wc_10y", Plant::Netlist,
       "every pMOS given the condition's alpha instead of its own stress ratio (one shift on all pMOS, as before issue 14)"},
      {"l2-output", "DFFHQNx1_ASAP7_75t_R", "fresh", Plant::Netlist,
       "length of the output pull-up (the pMOS on the QN network) doubled in the netlist"},
      {"ramp-0-100", "INVx1_ASAP7_75t_R", "fresh", Plant::Measurement,
       "input ramp 0-100 % = slew instead of 10-90 % = slew"},
      {"transition-x1.12", "INVx1_ASAP7_75t_R", "fresh", Plant::Measurement, "every measured transition x 1.12"},
      {"rise-fall-swapped", "INVx1_ASAP7_75t_R", "wc_10y", Plant::Liberty,
       "cell_rise/cell_fall and rise_transition/fall_transition swapped"},
      {"timing-sense-positive", "INVx1_ASAP7_75t_R", "fresh", Plant::Liberty,
       "timing_sense positive_unate on the inverter"},
      {"time-unit-1ns", "DFFHQNx1_ASAP7_75t_R", "fresh", Plant::Liberty, "time_unit \"1ns\" for values in ps"},
      {"cap-unit-1pf", "NAND2xp33_ASAP7_75t_R", "fresh", Plant::Liberty,
       "capacitive_load_unit (1,pf) for values in fF"},
      // judged by the constraint check (src/check/constraint_check.cc), not the issue-6 reference
      {"setup-rise-fall-swapped", "DFFHQNx1_ASAP7_75t_R", "fresh", Plant::Liberty,
       "setup_rising rise_constraint and fall_constraint swapped"},
      // issue 15: a latch and the scan flop. The first is judged by values against a reference
      // of its own (mural check --plant: D->Q run where the planted latch group says the latch
      // is open); the other two by the constraint check.
      {"latch-enable-inverted", "DHLx1_ASAP7_75t_R", "fresh", Plant::Liberty,
       "enable \"!CLK\" in the latch group of a latch open while CLK is high"},
      {"latch-setup-hold-swapped", "DHLx1_ASAP7_75t_R", "fresh", Plant::Liberty,
       "setup_falling and hold_falling tables of D exchanged"},
      {"scan-se-si-swapped", "SDFHx2_ASAP7_75t_R", "fresh", Plant::Liberty,
       "pins SE and SI exchanged (their timing groups and capacitances)"}};
  return all;
}

std::vector<Plant> sample_plants(bool ci) {
  std::vector<Plant> v;
  for (auto& p : plants())
    for (auto& b : catalogue::get().builds(ci))
      if (b.cell == p.cell && b.corner == home_corner() && b.scenario == p.scenario) {
        v.push_back(p);
        break;
      }
  return v;
}

namespace {

// Replaces every `a` by `b`; throws when `a` is absent, so a plant never silently does nothing.
std::string replace_every(std::string s, const std::string& a, const std::string& b, const std::string& where) {
  if (s.find(a) == std::string::npos) throw std::runtime_error("plant: '" + a + "' not found in " + where);
  for (size_t p = s.find(a); p != std::string::npos; p = s.find(a, p + b.size())) s.replace(p, a.size(), b);
  return s;
}

std::string swap_words(std::string s, const std::string& a, const std::string& b, const std::string& where) {
  s = replace_every(s, a, "@@SWAP@@", where);
  s = replace_every(s, b, a, where);
  return replace_every(s, "@@SWAP@@", b, where);
}

// The timing_type of the first constraint arc of `kind` of the plant's cell (setup_<edge>).
std::string setup_type(const Plant& p, cell::Kind kind) {
  for (auto& a : cell::spec(p.cell).constraints)
    if (a.kind == kind) return a.timing_type;
  throw std::logic_error("plant " + p.name + ": " + p.cell + " has no " + cell::kind_name(kind) + " arc");
}

}  // namespace

std::string planted_liberty(const Plant& p, const std::string& text, const std::string& where) {
  if (p.name == "rise-fall-swapped")
    return swap_words(swap_words(text, "cell_rise", "cell_fall", where), "rise_transition", "fall_transition", where);
  if (p.name == "timing-sense-positive")
    return replace_every(text, "timing_sense : negative_unate", "timing_sense : positive_unate", where);
  if (p.name == "time-unit-1ns") return replace_every(text, "time_unit : \"1ps\"", "time_unit : \"1ns\"", where);
  if (p.name == "cap-unit-1pf")
    return replace_every(text, "capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)", where);
  if (p.name == "setup-rise-fall-swapped")
    return check::swap_constraint_tables(text, setup_type(p, cell::Kind::SetupHold), where);
  if (p.name == "latch-setup-hold-swapped") {
    const std::string setup = setup_type(p, cell::Kind::LatchSetupHold);
    return check::swap_timing_types(text, setup, "hold_" + setup.substr(6), where);
  }
  if (p.name == "scan-se-si-swapped") return check::swap_pin_groups(text, "SE", "SI", where);
  if (p.name == "latch-enable-inverted") {
    const auto& latch = cell::spec(p.cell).latch;
    if (!latch) throw std::logic_error("plant " + p.name + ": " + p.cell + " is not a latch");
    const std::string en = "enable : \"" + latch->enable + "\";";
    if (text.find(en) == std::string::npos || text.find(en) != text.rfind(en))
      throw std::runtime_error("plant: " + where + " has no single '" + en + "'");
    bool bare = true;  // a pin name: "!CLK"; an expression: "!(...)"
    for (char c : latch->enable) bare = bare && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
    return replace_every(text, en, "enable : \"!" + (bare ? latch->enable : "(" + latch->enable + ")") + "\";", where);
  }
  throw std::logic_error("plant " + p.name + " has no Liberty edit");
}

bool is_reference_plant(const std::string& plant) { return plant == "latch-enable-inverted"; }

std::string plant_reference_path(const std::string& run, const Plant& p) {
  return run + "/faults/" + p.name + "/" + p.cell + "_" + home_corner() + "_" + p.scenario + ".tsv";
}

const Plant& plant(const std::string& name) {
  for (auto& p : plants())
    if (p.name == name) return p;
  throw std::invalid_argument("unknown plant " + name);
}

std::string plant_lib_path(const std::string& run, const Plant& p) {
  return run + "/faults/" + p.name + "/" + p.cell + "_" + home_corner() + "_" + p.scenario + ".lib";
}

}  // namespace mural::app
