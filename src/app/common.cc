#include "app/common.hh"

#include <filesystem>
#include <algorithm>
#include <fstream>
#include <random>
#include <ostream>

#include "ageing/nbti.hh"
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

Env::Env(const Options& o)
    : run(need(o, "run")), kit(o.count("kit") ? o.at("kit") : kit::default_root()), cache(get(o, "cache", need(o, "run") + "/cache")) {}
void Env::start_spice() { spice::Session::instance().load_osdi(kit.osdi()); }

void write_file(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  const std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp);
    if (!f) throw std::runtime_error("cannot write " + path);
    f << text;
  }
  fs::rename(tmp, path);  // nothing half-written is left under the final name
}

const ageing::Scenario& scenario(const std::string& name) {
  for (auto& s : ageing::scenarios())
    if (s.name == name) return s;
  throw std::invalid_argument("unknown scenario " + name);
}

// ---------------------------------------------------------------- device


DeviceFacts device_facts(Env& env, const cell::Corner& c, std::ostream* report) {
  device::Context dc{env.kit, env.cache, env.run + "/device/failed"};
  const auto fresh = device::idvg(dc, kPmos, kCorner, 1, 0.05, c.temp_c, 0.0, c.vdd);
  DeviceFacts f;
  f.vth = device::vth(dc, fresh);
  f.cox = device::cox(env.kit, kCorner, kPmos);
  ageing::Model m;
  m.cox = f.cox;
  f.ea = ageing::calibrate_ea(m);
  m.ea_ev = f.ea;
  f.table_v_err = ageing::table_v_check(m);
  if (report) {
    const auto shifted = device::idvg(dc, kPmos, kCorner, 1, 0.05, c.temp_c, 0.05, c.vdd);
    const double vth_s = device::vth(dc, shifted);
    *report << "pmos_rvt, 1 fin, " << kCorner << " " << c.temp_c << " C, |Vds| = 50 mV\n"
            << "  threshold rule: |Vgs| at |Id| = 100 nA * nfin*(2*hfin+tfin)/L = "
            << device::i_crit(env.kit, kCorner, kPmos, 1) * 1e9 << " nA\n"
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
  return ageing::delta_vth(m, c.vdd, f.vth, ageing::Kelvin::from_celsius(cond.temp_c), cond.alpha, s.age_s);
}

cell::Corner tt_corner() {
  const auto h = liberty::read_header(cell::shipped_liberty("SEQ", kCorner));
  return cell::corner_from(h, kCorner);
}

kit::Edits ageing_edits(const kit::CellNetlist& net, double dvth) {
  kit::Edits e;
  // Issue 2: one shift for every pMOS (per-transistor stress probability comes later).
  for (auto& d : net.devices)
    if (device::is_pmos(d.model)) e.gate_shift[d.name] = dvth;
  return e;
}

std::string ArcRun::timing_type() const {
  return spec.arc.timing_type == "combinational" ? "" : spec.arc.timing_type;
}

ArcRun prepare(const std::string& cell_name) {
  ArcRun a{cell::spec(cell_name), {}, {}, {}, {}, {}};
  a.shipped_path = cell::shipped_liberty(a.spec.shipped_group, kCorner);
  a.shipped = liberty::parse_file(a.shipped_path);
  a.header = liberty::read_header(cell::shipped_liberty("SEQ", kCorner));
  const auto t = liberty::read_timing_table(a.shipped, liberty::read_header(a.shipped), a.spec.name, a.spec.arc.output,
                                            a.spec.arc.related, a.spec.arc.kind == cell::Kind::RisingEdge ? "rising_edge" : "",
                                            "cell_rise");
  a.grid = cell::choose_grid(t);
  a.index = {t.index_1, t.index_2};
  return a;
}

std::string lib_path(const std::string& run, const std::string& cell, const std::string& scen) {
  return run + "/char/" + cell + "_" + kCorner + "_" + scen + ".lib";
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

std::vector<cell::Measured> direct_runs(const cell::Context& ctx, const cell::CellSpec& s, const kit::CellNetlist& net,
                                        const std::vector<cell::Point>& pts) {
  return cell::simulate_all(ctx, s.arc, net, pts, false);
}

}  // namespace mural::app
