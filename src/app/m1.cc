// Milestone 1 after the sweeps:
// mural fit      --run DIR [--kit K] --corner C [--devices LIST]   extraction and fit per device
// mural playback --run DIR [--kit K] --corner C [--points N]
// mural shift    --run DIR [--kit K] --corner C [--devices LIST] [--shift-mv 37]
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <sstream>

#include "app/common.hh"
#include "deck/template.hh"
#include "device/fitfile.hh"
#include "device/playback.hh"
#include "device/shift.hh"
#include "device/sweep.hh"
#include "measure/waveform.hh"
#include "spice/cache.hh"

namespace mural::app {
namespace {

std::string dev_path(const std::string& run, const std::string& what, const std::string& corner,
                     const std::string& ext = "tsv") {
  return run + "/device/" + what + "_" + corner + "." + ext;
}

std::vector<device::BiasPoint> to_points(const device::DeviceSweeps& ds) {
  std::vector<device::BiasPoint> out;
  for (auto& c : ds.curves) {
    for (size_t i = 0; i < c.vgs.size(); ++i) out.push_back({c.kind, c.vgs[i], c.vds[i], c.id[i]});
  }
  return out;
}

const device::DeviceSweeps& find_sweep(const std::vector<device::DeviceSweeps>& all, const std::string& dev,
                                       const std::string& path) {
  for (auto& d : all)
    if (d.device == dev) return d;
  throw std::runtime_error(path + " holds no sweeps of " + dev + " (run mural sweep first)");
}

std::string short_id(const std::string& text) {
  char b[17];
  std::snprintf(b, sizeof b, "%08llx", static_cast<unsigned long long>(spice::fnv1a64(text) & 0xffffffffULL));
  return b;
}

std::string fit_tag(const std::string& dev, const device::CornerSpec& c) {
  return "fit " + dev + " (flavour " + device::flavour_of(dev) + ", corner " + c.name + ", sweep deck " +
         short_id(device::corner_circuit(c)) + ")";
}

double model_phit(const device::CornerSpec& c) { return kit::thermal_voltage(kit::to_kelvin(c.temp)); }

// Extraction and fit of one device from its sweeps.
device::DeviceFit fit_one(const Env& env, const device::CornerSpec& c, const device::DeviceSweeps& ds,
                          std::vector<device::BiasPoint>* train_out = nullptr) {
  const auto pts = to_points(ds);
  const std::string tag = fit_tag(ds.device, c);
  device::DeviceFit f;
  f.device = ds.device, f.flavour = device::flavour_of(ds.device), f.type = device::type_of(ds.device);
  f.corner = c.name, f.vdd = c.vdd, f.temp_c = c.temp.value();
  f.ex = device::extract(pts, c.vdd, device::i_crit(env.kit, c.name, ds.device, 1), tag);
  std::vector<device::BiasPoint> train, unseen;
  device::split_half(pts, kSeed, train, unseen);
  f.fit = device::fit(train, c.vdd, model_phit(c), f.ex, tag, {}, &unseen);
  f.train_points = static_cast<int>(train.size());
  if (train_out) *train_out = train;
  return f;
}

// The fit's rows of <fitcurve>: every swept point, BSIM-CMG against the fitted model, and
// whether the point was one of the training half.
std::string fit_curve_rows(const device::DeviceFit& f, const device::DeviceSweeps& ds,
                           const std::vector<device::BiasPoint>& train, const std::string& corner, double phit) {
  auto used = [&](const device::BiasPoint& b) {
    for (auto& t : train)
      if (t.kind == b.kind && t.vgs == b.vgs && t.vds == b.vds) return true;
    return false;
  };
  using deck::num;
  std::ostringstream curve;
  for (auto& b : to_points(ds))
    curve << ds.device << '\t' << f.flavour << '\t' << f.type << '\t' << corner << '\t' << device::kind_name(b.kind) << '\t'
          << num(b.vgs) << '\t' << num(b.vds) << '\t' << num(b.id) << '\t'
          << num(device::current(f.fit.params, b.vgs, b.vds, phit)) << '\t' << (used(b) ? 1 : 0) << '\n';
  return curve.str();
}

// One device's line of the fit report: the extracted figures, the model's and the fit's cost.
std::string fit_report_line(const device::DeviceFit& f) {
  std::ostringstream rep;
  const auto& p = f.fit.params;
  rep << f.device << ": vth_lin " << f.ex.vth_lin * 1e3 << " mV, vth_sat " << f.ex.vth_sat * 1e3 << " mV, SS "
      << f.ex.ss_mv_dec << " mV/dec, DIBL " << f.ex.dibl_mv_v << " mV/V | model Vth "
      << p.value(device::Params::Vth) * 1e3 << " mV, SS " << p.value(device::Params::SS) * 1e3 << " mV/dec, K "
      << std::exp(p.value(device::Params::LnK)) << " A/V^alpha, alpha " << p.value(device::Params::Alpha) << ", Kv "
      << p.value(device::Params::Kv) << ", GIDL " << (p.gidl ? "yes" : "no") << " | " << f.train_points
      << " training points, worst " << f.fit.train_max_err * 100 << " %, " << f.fit.converged_starts << "/"
      << f.fit.starts << " starts converged, " << f.fit.evals << " evaluations\n";
  return rep.str();
}

// Playback points of every fitted device: n seeded points each, with the region of each.
std::vector<device::PlayPoint> playback_sample(const std::vector<device::DeviceFit>& fits, const device::CornerSpec& c,
                                               const std::string& corner, int n) {
  std::vector<device::PlayPoint> pts;
  for (auto& f : fits) {
    auto p = device::playback_points(f.device, c.vdd, n, kSeed ^ static_cast<unsigned>(spice::fnv1a64(f.device + corner)));
    for (auto& q : p) q.region = device::region_of(q.vgs, f.ex.vth_lin);
    pts.insert(pts.end(), p.begin(), p.end());
  }
  return pts;
}

// Worst and median |error| per device and region, one line per device.
std::string playback_summary(const std::vector<device::DeviceFit>& fits, const std::vector<device::PlayPoint>& pts) {
  std::ostringstream rep;
  for (auto& f : fits) {
    rep << f.device;
    for (const char* reg : {"sub", "near", "strong", ""}) {
      std::vector<double> e;
      for (auto& p : pts)
        if (p.device == f.device && (!*reg || p.region == reg)) e.push_back(std::fabs(p.err()));
      std::sort(e.begin(), e.end());
      if (e.empty()) {
        rep << "  " << (*reg ? reg : "all") << " -";
        continue;
      }
      char b[96];
      std::snprintf(b, sizeof b, "  %s n=%zu worst %.2f%% median %.2f%%", *reg ? reg : "all", e.size(), 100 * e.back(),
                    100 * e[e.size() / 2]);
      rep << b;
    }
    rep << "\n";
  }
  return rep.str();
}

// One pMOS shifted two ways: (a) a gate-series source, read back by the extractor and by the
// fitted model's threshold; (b) the card's gate work function, against the same gate shift.
struct ShiftResult {
  const device::DeviceFit* f0 = nullptr;  // the fresh fit
  device::DeviceFit fs;                   // extraction and Vth refit of the shifted sweeps
  double dv_ext = 0, dv_fit = 0;          // V
  double phig = 0;                        // the card's phig before the change
  device::CardVsGate cg;
};

ShiftResult shift_device(const Env& env, device::Context& ctx, const device::CornerSpec& c, const std::string& corner,
                         const std::string& dev, double shift, const std::vector<device::DeviceFit>& fresh_fits) {
  if (device::type_of(dev) != "p") throw std::invalid_argument("shift: " + dev + " is not a pMOS (Calimera shifts the pMOS gate)");
  ShiftResult r;
  for (auto& f : fresh_fits)
    if (f.device == dev) r.f0 = &f;
  if (!r.f0) throw std::runtime_error("shift: no fit of " + dev + " at " + corner + " (run mural fit first)");
  const device::DeviceFit& f0 = *r.f0;
  // (a) a gate-series shift that is not a multiple of the 5 mV step
  const auto shifted = device::sweep_corner(ctx, c, {dev}, {{dev, shift}}).at(0);
  const auto spts = to_points(shifted);
  r.fs.ex = device::extract(spts, c.vdd, device::i_crit(env.kit, c.name, dev, 1), fit_tag(dev, c) + " shifted");
  std::vector<device::BiasPoint> strain, sunseen;
  device::split_half(spts, kSeed, strain, sunseen);
  // The fitted model reads the shift as its threshold: the fresh fit's parameters, Vth refitted.
  r.fs.fit.params = device::fit_threshold(f0.fit.params, strain, model_phit(c), fit_tag(dev, c) + " shifted");
  r.dv_ext = r.fs.ex.vth_lin - f0.ex.vth_lin;
  r.dv_fit = r.fs.fit.params.value(device::Params::Vth) - f0.fit.params.value(device::Params::Vth);
  // (b) a real change of the device in a copy of the card: its gate work function
  r.phig = kit::card_param(c.card, dev, "phig", "corner " + corner);
  r.cg = device::card_vs_gate(ctx, c, dev, "phig", r.phig - shift,  // lower phig: a larger |Vth|
                              device::i_crit(env.kit, corner, dev, 1));
  return r;
}

// One device's row of shift_<corner>.tsv and its lines of the report.
void print_shift(const ShiftResult& r, const std::string& corner, const std::string& dev, double shift,
                 std::ostream& tsv, std::ostream& rep) {
  using deck::num;
  const device::DeviceFit& f0 = *r.f0;
  const double dv_ext = r.dv_ext, dv_fit = r.dv_fit, phig = r.phig;
  const double phig2 = r.cg.to, dv_card = r.cg.dv_card, worst = r.cg.worst;
  const int npts = r.cg.points;
  tsv << corner << '\t' << dev << '\t' << num(shift * 1e3) << '\t' << num(f0.ex.vth_lin * 1e3) << '\t'
      << num(r.fs.ex.vth_lin * 1e3) << '\t' << num(dv_ext * 1e3) << '\t' << num(dv_ext / shift - 1) << '\t'
      << num(f0.fit.params.value(device::Params::Vth) * 1e3) << '\t' << num(r.fs.fit.params.value(device::Params::Vth) * 1e3)
      << '\t' << num(dv_fit * 1e3) << '\t' << num(dv_fit / shift - 1) << "\tphig\t" << num(phig) << '\t' << num(phig2)
      << '\t' << num(dv_card * 1e3) << '\t' << npts << '\t' << num(worst) << '\n';
  char b[512];
  std::snprintf(b, sizeof b,
                "%s %s: (a) %.1f mV in series with the gate: extractor %.2f mV (%+.2f %%), fitted model's Vth "
                "%.2f mV (%+.2f %%)\n    (b) phig %.4f -> %.4f in a copy of the card moves vth_lin by %.2f mV; the "
                "same shift as a gate source gives Id-Vgs within %.3f %% of the card's over strong inversion (%d "
                "points, |Vgs| > vth + 50 mV, both |Vds|)\n",
                corner.c_str(), dev.c_str(), shift * 1e3, dv_ext * 1e3, 100 * (dv_ext / shift - 1), dv_fit * 1e3,
                100 * (dv_fit / shift - 1), phig, phig2, dv_card * 1e3, 100 * worst, npts);
  rep << b;
}

}  // namespace

int cmd_fit(const Options& o) {
  Env env(o);
  const std::string corner = need(o, "corner");
  const auto devices = device::parse_devices(get(o, "devices", "all"));
  const auto c = device::corner_spec(env.kit, corner);
  const std::string sp = dev_path(env.run, "sweep", corner);
  const auto sweeps = device::read_sweeps(sp);
  const double phit = model_phit(c);
  std::vector<device::DeviceFit> fits;
  std::vector<std::string> failed;
  std::ostringstream curve, rep;
  curve << "device\tflavour\ttype\tcorner\tkind\tvgs\tvds\tid_bsim\tid_model\tin_fit\n";
  rep << "mural fit, corner " << corner << " (" << c.vdd << " V, " << c.temp.value() << " C, phi_t "
      << phit * 1e3 << " mV)\n";
  for (auto& dev : devices) {
    const auto& ds = find_sweep(sweeps, dev, sp);
    std::vector<device::BiasPoint> train;
    try {
      fits.push_back(fit_one(env, c, ds, &train));
    } catch (const device::FitError& e) {
      failed.push_back(e.what());
      std::cerr << "FIT FAILED: " << e.what() << "\n";
      continue;
    }
    curve << fit_curve_rows(fits.back(), ds, train, corner, phit);
    rep << fit_report_line(fits.back());
  }
  write_file(dev_path(env.run, "fit", corner), device::format_fits(fits));
  write_file(dev_path(env.run, "fitcurve", corner), curve.str());
  write_file(dev_path(env.run, "fit", corner, "txt"), rep.str());
  std::cout << rep.str();
  if (!failed.empty()) {
    std::string all;
    for (auto& f : failed) all += "\n  " + f;
    throw std::runtime_error("fit failed for " + std::to_string(failed.size()) + " device(s); no parameters written for them:" + all);
  }
  return 0;
}

int cmd_playback(const Options& o) {
  Env env(o);
  env.start_spice();
  const std::string corner = need(o, "corner");
  const int n = std::stoi(get(o, "points", "1000"));
  const auto c = device::corner_spec(env.kit, corner);
  const auto fits = device::read_fits(dev_path(env.run, "fit", corner));
  if (fits.empty()) throw std::runtime_error(dev_path(env.run, "fit", corner) + " holds no fitted device");
  // The model's thermal voltage wants kelvin (tests/plants/celsius-for-kelvin.patch plants the
  // corner's Celsius figure here).
  const double phit = model_phit(c);
  const std::string out = dev_path(env.run, "playback", corner);
  auto pts = playback_sample(fits, c, corner, n);
  device::Context ctx{env.kit, env.cache, env.run + "/device/failed"};
  device::run_playback(ctx, c, fits, pts, phit,
                       "playback corner " + corner + " (" +
                           std::to_string(fits.size()) + " devices)");
  write_file(out, device::format_playback(pts, corner));
  std::ostringstream rep;
  rep << "playback, corner " << corner << ", " << n
      << " unseen points per device, phi_t written " << phit * 1e3 << " mV\n"
      << playback_summary(fits, pts);
  write_file(out.substr(0, out.size() - 3) + "txt", rep.str());
  std::cout << rep.str();
  return 0;
}

int cmd_shift(const Options& o) {
  Env env(o);
  env.start_spice();
  const std::string corner = need(o, "corner");
  const double shift = std::stod(get(o, "shift-mv", "37")) * 1e-3;
  const auto devices = device::parse_devices(get(o, "devices", "pmos_rvt"));
  const auto c = device::corner_spec(env.kit, corner);
  device::Context ctx{env.kit, env.cache, env.run + "/device/failed"};
  const auto fresh_fits = device::read_fits(dev_path(env.run, "fit", corner));
  std::ostringstream tsv, rep;
  tsv << "corner\tdevice\tshift_mv\tvth0_mv\tvth_shift_mv\tdv_extractor_mv\terr_extractor\tvth_fit0_mv\tvth_fit_shift_mv"
         "\tdv_fit_mv\terr_fit\tcard_param\tcard_from\tcard_to\tdv_card_mv\tstrong_points\tstrong_max_err\n";
  for (auto& dev : devices)
    print_shift(shift_device(env, ctx, c, corner, dev, shift, fresh_fits), corner, dev, shift, tsv, rep);
  write_file(dev_path(env.run, "shift", corner), tsv.str());
  write_file(dev_path(env.run, "shift", corner, "txt"), rep.str());
  std::cout << rep.str();
  return 0;
}

}  // namespace mural::app
