#include "app/common.hh"

#include <filesystem>
#include <algorithm>
#include <fstream>
#include <random>
#include <ostream>
#include <regex>
#include <sstream>

#include "ageing/nbti.hh"
#include "catalogue/catalogue.hh"
#include "device/device.hh"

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


DeviceFacts device_facts(Env& env, const cell::Corner& c, std::ostream* report) {
  device::Context dc{env.kit, env.cache, env.run + "/device/failed"};
  const auto fresh = device::idvg(dc, kPmos, c.name, 1, 0.05, c.temp, 0.0, c.vdd);
  DeviceFacts f;
  f.vth = device::vth(dc, fresh);
  f.cox = device::cox(env.kit, c.name, kPmos);
  ageing::Model m;
  m.cox = f.cox;
  f.ea = ageing::calibrate_ea(m);
  m.ea_ev = f.ea;
  f.table_v_err = ageing::table_v_check(m);
  if (report) {
    const auto shifted = device::idvg(dc, kPmos, c.name, 1, 0.05, c.temp, 0.05, c.vdd);
    const double vth_s = device::vth(dc, shifted);
    *report << "pmos_rvt, 1 fin, " << c.name << " " << c.temp.value() << " C, |Vds| = 50 mV\n"
            << "  threshold rule: |Vgs| at |Id| = 100 nA * nfin*(2*hfin+tfin)/L = "
            << device::i_crit(env.kit, c.name, kPmos, 1) * 1e9 << " nA\n"
            << "  |Vth| fresh             = " << f.vth * 1e3 << " mV\n"
            << "  |Vth| with +50 mV gate source = " << vth_s * 1e3 << " mV, recovered shift "
            << (vth_s - f.vth) * 1e3 << " mV (error " << ((vth_s - f.vth) / 0.05 - 1) * 100 << " %)\n"
            << "NBTI, eq. (1) of Rossi et al.: K_lt = 2.7, n = 1/6, Cox = epsrox*eps0/eot = " << f.cox
            << " F/m^2\n  Ea fitted to Table V (47 mV, 10 h) = " << f.ea << " eV; Table V 100 h recomputed: "
            << 70 * (1 + f.table_v_err) << " mV against 70 mV printed (" << f.table_v_err * 100 << " %)\n";
  }
  return f;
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
  const auto& cat = catalogue::get();
  const auto& s = cat.corners.at(0).scenarios;
  // The worst condition: the first of the home corner's aged scenarios in catalogue row order.
  std::string cond, oldest;
  for (auto& r : cat.scenarios)
    if (!r.condition.empty() && std::find(s.begin(), s.end(), r.name) != s.end()) {
      cond = r.condition;
      break;
    }
  for (auto& n : s)
    if (cat.scenario(n).condition == cond && !cond.empty() &&
        (oldest.empty() || cat.scenario(n).age_s > cat.scenario(oldest).age_s))
      oldest = n;
  if (oldest.empty())
    throw std::runtime_error(cat.path + ": home corner " + cat.corners.at(0).name + " has no aged scenario");
  return {s.front(), oldest};
}

kit::Edits ageing_edits(const kit::CellNetlist& net, double dvth) {
  kit::Edits e;
  // Issue 2: one shift for every pMOS (per-transistor stress probability comes later).
  for (auto& d : net.devices)
    if (device::is_pmos(d.model)) e.gate_shift[d.name] = dvth;
  return e;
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
                        const std::string& plant) {
  std::ostringstream o;
  o.precision(9);
  o << "mural: cell=" << cell << " corner=" << corner << " scenario=" << scenario << " dvth_mv=" << dvth * 1e3
    << " plant=" << (plant.empty() ? "none" : plant);
  return o.str();
}

const std::vector<Plant>& plants() {
  static const std::vector<Plant> all{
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
       "setup_rising rise_constraint and fall_constraint swapped"}};
  return all;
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
