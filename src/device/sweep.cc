#include "device/sweep.hh"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "cell/library.hh"
#include "deck/template.hh"
#include "liberty/liberty.hh"
#include "spice/cache.hh"

namespace mural::device {
namespace {

using deck::num;

constexpr double kVoltTol = 1e-6;  // volts: a solved source voltage against the one asked for

using deck::control_lines;

std::string fmt(double v, int digits) {
  char b[40];
  std::snprintf(b, sizeof b, "%.*g", digits, v);
  return b;
}

double sign_of(const std::string& device) { return type_of(device) == "p" ? -1.0 : 1.0; }

struct Bias {
  double vd = 0, vg = 0, vsh = 0;
};

// One curve as a job: the swept source ("VG_X" or "VD_X") from 0 to +-Vdd, every other source
// of the circuit set explicitly.
Curve run_curve(const Context& ctx, const CornerSpec& c, const std::string& device, Kind kind, double fixed,
                double vshift, SweepStats* stats) {
  const double s = sign_of(device);
  const int n = sweep_steps(c.vdd);
  const bool gate_swept = kind != Kind::Idvd;
  std::string sources;
  for (auto& d : all_devices()) {
    Bias b;
    if (d == device) {
      b.vd = gate_swept ? s * fixed : 0.0;
      b.vg = gate_swept ? 0.0 : s * fixed;
      b.vsh = vshift;
    }
    sources += "alter vd_" + d + " = " + num(b.vd) + "\nalter vg_" + d + " = " + num(b.vg) + "\nalter vsh_" + d +
               " = " + num(b.vsh) + "\n";
  }
  sources.pop_back();
  std::ostringstream what;
  what << (gate_swept ? "Id-Vgs at |Vds| = " : "Id-Vds at |Vgs| = ") << num(fixed) << " V, gate shift " << num(vshift)
       << " V";
  const spice::Job job{corner_circuit(c),
                       control_lines(deck::render_file(
                           "device_sweep.ctl", {{"device", device},
                                                {"corner", c.name},
                                                {"what", what.str()},
                                                {"sources", sources},
                                                {"swept", (gate_swept ? "vg_" : "vd_") + device},
                                                {"stop", num(s * c.vdd)},
                                                {"step", num(s * c.vdd / n)}}))};
  const std::string tag = "device " + device + " flavour " + flavour_of(device) + " corner " + c.name + " " +
                          kind_name(kind) + " (" + what.str() + ")";
  spice::Session::instance().load_osdi(ctx.kit.osdi());  // once per process; the job key needs it
  bool hit = false;
  const spice::Result r = spice::run_cached(job, tag, ctx.cache, ctx.fail_dir, &hit);
  if (stats) {
    ++stats->jobs;
    ++(hit ? stats->hits : stats->misses);
  }
  Curve cv;
  cv.kind = kind;
  cv.fixed = fixed;
  try {
    const auto& vg = r.at("v(g_" + device + ")");
    const auto& vd = r.at("v(d_" + device + ")");
    const auto& id = r.at("i(vd_" + device + ")");
    if (vg.size() != static_cast<size_t>(n + 1) || vd.size() != vg.size() || id.size() != vg.size())
      throw spice::SimError("sweep returned " + std::to_string(vg.size()) + " points, not " + std::to_string(n + 1));
    const auto& swept = gate_swept ? vg : vd;
    const auto& held = gate_swept ? vd : vg;
    for (int i = 0; i <= n; ++i) {
      if (std::fabs(s * swept[i] - c.vdd * i / n) > kVoltTol)
        throw spice::SimError("swept voltage " + num(swept[i]) + " V at point " + std::to_string(i) + " is off its grid");
      if (std::fabs(s * held[i] - fixed) > kVoltTol)
        throw spice::SimError("held voltage " + num(held[i]) + " V, not " + num(s * fixed) + " V");
      if (!std::isfinite(id[i])) throw spice::SimError("drain current not finite at point " + std::to_string(i));
      cv.vgs.push_back(std::fabs(vg[i]));
      cv.vds.push_back(std::fabs(vd[i]));
      cv.id.push_back(std::fabs(id[i]) / kNfin);
    }
  } catch (const spice::SimError& e) {
    throw spice::SimError(spice::keep_failed(job, ctx.fail_dir,
                                             tag + " [deck " + spice::job_key(job, spice::Session::instance().identity()) +
                                                 "]: " + e.what()));
  }
  return cv;
}

}  // namespace

CornerSpec corner_spec(const kit::Kit& kit, const std::string& corner) {
  const auto h = liberty::read_header(cell::shipped_liberty("SEQ", corner));
  const cell::Corner c = cell::corner_from(h, corner);
  return {corner, c.vdd, c.temp, kit.model_card(corner), kit.device_length().l};
}

const std::vector<std::string>& all_devices() {
  static const std::vector<std::string> d{"nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt", "pmos_lvt", "pmos_slvt"};
  return d;
}

std::string flavour_of(const std::string& device) {
  const auto at = device.find('_');
  const std::string f = at == std::string::npos ? "" : device.substr(at + 1);
  if (f == "rvt") return "R";
  if (f == "lvt") return "L";
  if (f == "slvt") return "SL";
  throw std::invalid_argument("device " + device + " has no flavour rvt, lvt or slvt");
}

std::string type_of(const std::string& device) {
  if (device.rfind("nmos", 0) == 0) return "n";
  if (device.rfind("pmos", 0) == 0) return "p";
  throw std::invalid_argument("device " + device + " is neither nmos nor pmos");
}

std::string device_of(const std::string& type, const std::string& flavour) {
  for (auto& d : all_devices())
    if (type_of(d) == type && flavour_of(d) == flavour) return d;
  throw std::invalid_argument("no device of type '" + type + "' and flavour '" + flavour + "' (R, L or SL)");
}

double device_l(const CornerSpec& c) {
  if (!(c.l > 0)) throw std::invalid_argument("corner " + c.name + ": no device length l (corner_spec reads it from the kit's netlist)");
  return c.l;
}

std::vector<std::string> parse_devices(const std::string& list) {
  if (list.empty() || list == "all") return all_devices();
  std::vector<std::string> out;
  std::istringstream in(list);
  for (std::string d; std::getline(in, d, ',');) {
    bool known = false;
    for (auto& a : all_devices()) known = known || a == d;
    if (!known) throw std::invalid_argument("unknown device '" + d + "' (nmos_rvt, nmos_lvt, nmos_slvt, pmos_rvt, pmos_lvt, pmos_slvt)");
    out.push_back(d);
  }
  return out;
}

const char* kind_name(Kind k) {
  switch (k) {
    case Kind::IdvgLin: return "idvg_lin";
    case Kind::IdvgSat: return "idvg_sat";
    case Kind::Idvd: return "idvd";
  }
  return "?";
}

Kind kind_from(const std::string& name) {
  for (Kind k : {Kind::IdvgLin, Kind::IdvgSat, Kind::Idvd})
    if (name == kind_name(k)) return k;
  throw std::invalid_argument("unknown sweep kind '" + name + "'");
}

const Curve& DeviceSweeps::curve(Kind kind, double fixed) const {
  for (auto& c : curves)
    if (c.kind == kind && std::fabs(c.fixed - fixed) <= kVoltTol) return c;
  throw std::runtime_error("no " + std::string(kind_name(kind)) + " curve at " + num(fixed) + " V for " + device +
                           " corner " + corner);
}

int sweep_steps(double vdd) {
  const int n = static_cast<int>(std::lround(vdd / kStepTarget));
  if (n < 1) throw std::invalid_argument("Vdd " + num(vdd) + " V is too small to sweep");
  return n;
}

std::string corner_circuit(const CornerSpec& c) {
  deck::Vars v{{"corner", c.name}, {"temp_c", num(c.temp.value())}, {"models", c.card}, {"nfin", std::to_string(kNfin)}};
  v["l"] = num(device_l(c));
  return deck::render_file("device_corner.sp", v);
}

Curve idvg(const Context& ctx, const CornerSpec& c, const std::string& device, double vds_abs, double vshift,
           SweepStats* stats) {
  const Kind k = std::fabs(vds_abs - c.vdd) <= kVoltTol ? Kind::IdvgSat : Kind::IdvgLin;
  return run_curve(ctx, c, device, k, vds_abs, vshift, stats);
}

Curve idvd(const Context& ctx, const CornerSpec& c, const std::string& device, double vgs_abs, double vshift,
           SweepStats* stats) {
  return run_curve(ctx, c, device, Kind::Idvd, vgs_abs, vshift, stats);
}

std::vector<DeviceSweeps> sweep_corner(const Context& ctx, const CornerSpec& c, const std::vector<std::string>& devices,
                                       const Shifts& vshift, SweepStats* stats) {
  for (auto& [d, v] : vshift) {
    bool listed = false;
    for (auto& a : all_devices()) listed = listed || a == d;
    if (!listed) throw std::invalid_argument("gate shift given for unknown device " + d);
  }
  std::vector<DeviceSweeps> out;
  for (auto& d : devices) {
    (void)flavour_of(d);  // a name outside the six throws here
    (void)type_of(d);
    const auto it = vshift.find(d);
    const double sh = it == vshift.end() ? 0.0 : it->second;
    DeviceSweeps ds{d, c.name, c.vdd, c.temp, {}};
    ds.curves.push_back(idvg(ctx, c, d, kVdsLin, sh, stats));
    ds.curves.push_back(run_curve(ctx, c, d, Kind::IdvgSat, c.vdd, sh, stats));
    for (int k = 0; k <= kVgsSteps; ++k) ds.curves.push_back(idvd(ctx, c, d, k * c.vdd / kVgsSteps, sh, stats));
    out.push_back(std::move(ds));
  }
  return out;
}

// ---------------------------------------------------------------- TSV

const char* const kSweepHeader = "device\tflavour\ttype\tcorner\tvdd\ttemp_c\tkind\tvgs\tvds\tid";

std::string format_sweeps(const std::vector<DeviceSweeps>& all) {
  std::string s = std::string(kSweepHeader) + "\n";
  for (auto& ds : all) {
    const std::string head = ds.device + "\t" + flavour_of(ds.device) + "\t" + type_of(ds.device) + "\t" + ds.corner +
                             "\t" + fmt(ds.vdd, 9) + "\t" + fmt(ds.temp.value(), 9) + "\t";
    for (auto& c : ds.curves) {
      if (c.vds.size() != c.vgs.size() || c.id.size() != c.vgs.size())
        throw std::logic_error("curve of " + ds.device + " has columns of different lengths");
      for (size_t i = 0; i < c.vgs.size(); ++i)
        s += head + kind_name(c.kind) + "\t" + fmt(c.vgs[i], 12) + "\t" + fmt(c.vds[i], 12) + "\t" + fmt(c.id[i], 12) + "\n";
    }
  }
  return s;
}

std::vector<DeviceSweeps> parse_sweeps(const std::string& text, const std::string& name) {
  std::istringstream in(text);
  std::string line;
  if (!std::getline(in, line) || line != kSweepHeader)
    throw std::runtime_error(name + ": line 1 is not the header '" + std::string(kSweepHeader) + "'");
  std::vector<DeviceSweeps> out;
  int no = 1;
  auto number = [&](const std::string& f, const char* col) {
    char* end = nullptr;
    const double v = std::strtod(f.c_str(), &end);
    if (f.empty() || *end != '\0' || !std::isfinite(v))
      throw std::runtime_error(name + ": line " + std::to_string(no) + ": " + col + " '" + f + "' is not a number");
    return v;
  };
  while (std::getline(in, line)) {
    ++no;
    if (line.empty()) continue;
    std::vector<std::string> f;
    std::istringstream ls(line);
    for (std::string x; std::getline(ls, x, '\t');) f.push_back(x);
    if (f.size() != 10)
      throw std::runtime_error(name + ": line " + std::to_string(no) + " has " + std::to_string(f.size()) +
                               " fields, not 10");
    const std::string& dev = f[0];
    std::string where = name + ": line " + std::to_string(no);
    try {
      if (flavour_of(dev) != f[1] || type_of(dev) != f[2]) throw std::runtime_error("flavour or type does not match " + dev);
    } catch (const std::exception& e) {
      throw std::runtime_error(where + ": " + e.what());
    }
    const double vdd = number(f[4], "vdd"), temp = number(f[5], "temp_c");
    Kind kind;
    try {
      kind = kind_from(f[6]);
    } catch (const std::exception& e) {
      throw std::runtime_error(where + ": " + e.what());
    }
    const double vgs = number(f[7], "vgs"), vds = number(f[8], "vds"), id = number(f[9], "id");
    DeviceSweeps* ds = nullptr;
    for (auto& d : out)
      if (d.device == dev && d.corner == f[3]) ds = &d;
    if (!ds) {
      out.push_back({dev, f[3], vdd, kit::Celsius(temp), {}});
      ds = &out.back();
    } else if (ds->vdd != vdd || ds->temp.value() != temp) {
      throw std::runtime_error(where + ": vdd or temp_c differs from the earlier rows of " + dev + " " + f[3]);
    }
    const double fixed = kind == Kind::Idvd ? vgs : vds;
    if (ds->curves.empty() || ds->curves.back().kind != kind || std::fabs(ds->curves.back().fixed - fixed) > kVoltTol) {
      Curve c;
      c.kind = kind;
      c.fixed = fixed;
      ds->curves.push_back(c);
    }
    Curve& c = ds->curves.back();
    c.vgs.push_back(vgs);
    c.vds.push_back(vds);
    c.id.push_back(id);
  }
  return out;
}

std::vector<DeviceSweeps> read_sweeps(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw std::runtime_error("cannot read " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return parse_sweeps(ss.str(), path);
}

}  // namespace mural::device
