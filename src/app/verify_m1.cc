// Milestone 1 figures for mural verify. The expected set is given (devices and corners of the
// fit sample, the playback point count), never read off the run folder:
//   m1-sweep     per corner: all six devices, 2 Id-Vgs + 5 Id-Vds each, whole curves, the card
//                parsed once and the OSDI loaded once by the worker
//   m1-ionoff    per device and corner: Ion and Ioff of the sweeps within 1 % of the .op deck
//   m1-order     Ion and Ioff SLVT > LVT > R per type and corner; Ion FF > TT > SS
//   m1-fit       per device and corner of the sample: a fit written
//   m1-playback  per device and corner of the sample: every unseen point within 5 %
//   m1-shift-a   37 mV in series with the pMOS gate recovered within 5 % (extractor, model Vth)
//   m1-shift-b   the gate source against a real phig change: Id-Vgs within 5 % over strong inversion
//   m1-celsius   Celsius passed where kelvin is wanted, caught by values: the playback and Table V
#include <algorithm>
#include <cstdio>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "app/common.hh"
#include "device/ionoff.hh"
#include "device/fitfile.hh"
#include "device/playback.hh"
#include "device/sweep.hh"
#include "verify/gates.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

std::string sci(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g", v);
  return b;
}

std::string pct(double v) {
  std::ostringstream o;
  o.precision(3);
  o << v * 100 << " %";
  return o.str();
}

std::vector<std::map<std::string, std::string>> read_named_tsv(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("no file " + path);
  std::string l;
  std::getline(f, l);
  std::vector<std::string> head;
  std::istringstream h(l);
  for (std::string c; std::getline(h, c, '\t');) head.push_back(c);
  std::vector<std::map<std::string, std::string>> rows;
  while (std::getline(f, l)) {
    if (l.empty()) continue;
    std::istringstream in(l);
    std::map<std::string, std::string> r;
    size_t i = 0;
    for (std::string c; std::getline(in, c, '\t'); ++i)
      if (i < head.size()) r[head[i]] = c;
    rows.push_back(r);
  }
  return rows;
}

std::string report_value(const std::string& path, const std::string& key) {
  std::ifstream f(path);
  for (std::string l; std::getline(f, l);)
    if (l.rfind(key, 0) == 0) {
      std::istringstream in(l.substr(key.size()));
      std::string v;
      in >> v;
      return v;
    }
  return "";
}

}  // namespace

void verify_m1(const std::string& run, const M1Expect& ex, const JudgeFn& judge) {
  const std::vector<std::string> corners = device::corners();  // the catalogue's corner rows
  // m1-sweep
  for (auto& c : corners) {
    const std::string p = run + "/device/sweep_" + c + ".tsv";
    try {
      const auto all = device::read_sweeps(p);
      const auto spec = device::corner_spec(kit::Kit(kit::default_root()), c);
      const size_t n = device::sweep_steps(spec.vdd) + 1;
      for (auto& d : device::all_devices()) {
        int whole = 0;
        for (auto& s : all)
          if (s.device == d)
            for (auto& cv : s.curves) whole += cv.vgs.size() == n;
        judge("m1-sweep", whole == 7, c + " " + d + ": " + std::to_string(whole) + " of 7 curves with " +
                                          std::to_string(n) + " points each (0.." + std::to_string(spec.vdd) + " V)");
      }
      const std::string rp = run + "/device/sweep_" + c + ".txt";
      const std::string parses = report_value(rp, "ngspice parses"), osdi = report_value(rp, "OSDI loads");
      const std::string hits = report_value(rp, "cache hits"), miss = report_value(rp, "cache misses");
      judge("m1-sweep", (parses == "1" || (parses == "0" && miss == "0")) && osdi == "1",
            c + ": one worker parsed the corner's circuit (and card) " + parses + " time(s), loaded the OSDI " + osdi +
                " time(s); cache " + hits + " hits, " + miss + " misses");
      const std::string rr = run + "/device/sweep_" + c + ".rerun.txt";
      const std::string jobs = report_value(rr, "jobs"), rh = report_value(rr, "cache hits"),
                        rm = report_value(rr, "cache misses"), rp2 = report_value(rr, "ngspice parses");
      std::string same;
      {
        std::ifstream f(rr);
        for (std::string l; std::getline(f, l);)
          if (l.find("identical to the first run:") != std::string::npos) same = l.substr(l.rfind(' ') + 1);
      }
      judge("m1-sweep", !jobs.empty() && rh == jobs && rm == "0" && rp2 == "0" && same == "yes",
            c + " rerun: cache " + rh + " hits, " + rm + " misses of " + jobs + " jobs, " + rp2 +
                " parses, results identical: " + same);
    } catch (const std::exception& e) {
      judge("m1-sweep", false, c + ": " + e.what());
    }
  }
  // m1-ionoff and m1-order
  std::map<std::string, std::map<std::string, std::string>> io;  // device corner -> row
  try {
    for (auto& r : read_named_tsv(run + "/device/ionoff.tsv")) io[r["device"] + " " + r["corner"]] = r;
  } catch (const std::exception& e) {
    judge("m1-ionoff", false, e.what());
  }
  auto val = [&](const std::string& d, const std::string& c, const std::string& k) {
    auto it = io.find(d + " " + c);
    return it == io.end() || !it->second.count(k) ? NAN : std::stod(it->second[k]);
  };
  for (auto& c : corners)
    for (auto& d : device::all_devices()) {
      const double ei = val(d, c, "ion_err"), eo = val(d, c, "ioff_err");
      judge("m1-ionoff", verify::within_op(ei) && verify::within_op(eo),
            d + " " + c + ": Ion " + sci(val(d, c, "ion_a") * 1e6) + " uA, Ioff " + sci(val(d, c, "ioff_a") * 1e9) +
                " nA, SwE " + sci(val(d, c, "swe")) +
                "; against the .op deck " + pct(ei) + ", " + pct(eo));
    }
  for (const std::string t : {"nmos", "pmos"}) {
    for (auto& c : corners)
      for (const std::string k : {"ion_a", "ioff_a"}) {
        const double r = val(t + "_rvt", c, k), l = val(t + "_lvt", c, k), s = val(t + "_slvt", c, k);
        judge("m1-order", s > l && l > r,
              t + " " + c + " " + k + ": SLVT " + sci(s) + " > LVT " + sci(l) + " > R " + sci(r) + " A");
      }
    for (const std::string f : {"rvt", "lvt", "slvt"}) {
      // Ion falls from the highest-supply corner to the lowest (FF > TT > SS).
      bool ordered = true;
      std::string line = t + "_" + f + " Ion:";
      double before = 0;
      for (const std::string& c : device::corners_fast_to_slow()) {
        const double v = val(t + "_" + f, c, "ion_a");
        if (line.back() != ':') ordered = ordered && before > v, line += " >";
        line += " " + c + " " + sci(v);
        before = v;
      }
      judge("m1-order", ordered, line + " A");
    }
  }
  // m1-fit and m1-playback, on the sample
  for (auto& c : ex.corners) {
    std::map<std::string, device::DeviceFit> fits;
    std::vector<device::PlayPoint> pts;
    try {
      for (auto& f : device::read_fits(run + "/device/fit_" + c + ".tsv")) fits[f.device] = f;
    } catch (const std::exception& e) {
      judge("m1-fit", false, c + ": " + e.what());
    }
    try {
      pts = device::read_playback(run + "/device/playback_" + c + ".tsv");
    } catch (const std::exception& e) {
      judge("m1-playback", false, c + ": " + e.what());
    }
    for (auto& d : ex.devices) {
      const auto it = fits.find(d);
      if (it == fits.end()) {
        judge("m1-fit", false, d + " " + c + ": no fitted parameters");
      } else {
        const auto& f = it->second;
        const auto& p = f.fit.params;
        std::ostringstream line;
        line.precision(4);
        line << d << " " << c << ": vth_lin " << f.ex.vth_lin * 1e3 << " mV, SS " << f.ex.ss_mv_dec << " mV/dec, DIBL "
             << f.ex.dibl_mv_v << " mV/V; model Vth " << p.value(device::Params::Vth) * 1e3 << " mV, SS "
             << p.value(device::Params::SS) * 1e3 << " mV/dec, alpha " << p.value(device::Params::Alpha) << ", K "
             << std::exp(p.value(device::Params::LnK)) << "; " << f.train_points << " training points, worst "
             << f.fit.train_max_err * 100 << " %";
        judge("m1-fit", f.train_points > 100, line.str());
      }
      std::map<std::string, std::vector<double>> by;
      for (auto& q : pts)
        if (q.device == d) by[q.region].push_back(q.err()), by["all"].push_back(q.err());
      auto& a = by["all"];
      double worst = 0;
      bool finite = true;
      for (double e : a) {
        finite = finite && std::isfinite(e);
        worst = std::max(worst, std::fabs(e));
      }
      std::ostringstream line;
      line << d << " " << c << ": " << a.size() << " unseen points (" << ex.points << " required), worst " << pct(worst);
      for (const std::string r : {"sub", "near", "strong"}) {
        auto v = by[r];
        for (auto& x : v) x = std::fabs(x);
        std::sort(v.begin(), v.end());
        if (!v.empty()) line << "; " << r << " " << v.size() << " pts worst " << pct(v.back()) << " median " << pct(v[v.size() / 2]);
      }
      judge("m1-playback", static_cast<int>(a.size()) >= ex.points && finite && verify::within_playback(worst), line.str());
    }
  }
  // m1-shift-a, m1-shift-b
  try {
    auto rows = read_named_tsv(run + "/device/shift_TT.tsv");
    bool seen = false;
    for (auto& r : rows) {
      if (r["device"] != "pmos_rvt") continue;
      seen = true;
      const double ea = std::stod(r["err_extractor"]), ef = std::stod(r["err_fit"]);
      judge("m1-shift-a", verify::shift_recovered(ea) && verify::shift_recovered(ef),
            "TT pmos_rvt, " + r["shift_mv"] + " mV in series with the gate: extractor " + r["dv_extractor_mv"] + " mV (" +
                pct(ea) + "), fitted model's Vth " + r["dv_fit_mv"] + " mV (" + pct(ef) + ")");
      const double eb = std::stod(r["strong_max_err"]);
      judge("m1-shift-b", std::stoi(r["strong_points"]) >= 50 && verify::shift_recovered(eb),
            "TT pmos_rvt, phig " + r["card_from"] + " -> " + r["card_to"] + " moves vth_lin " + r["dv_card_mv"] +
                " mV; that gate source against the card: worst " + pct(eb) + " over " + r["strong_points"] +
                " strong-inversion points");
    }
    if (!seen) judge("m1-shift-a", false, "no pmos_rvt row in shift_TT.tsv");
  } catch (const std::exception& e) {
    judge("m1-shift-a", false, e.what());
  }
  // m1-celsius: Table V of Rossi et al. recomputed at the burn-in temperature in kelvin, within
  // its tolerance (the clean side; the fault of the Celsius figure passed as kelvin is planted by
  // tests/plants/celsius-for-kelvin.patch and judged in figure e from its test's result file).
  try {
    auto rows = read_named_tsv(run + "/device/table_v.tsv");
    if (rows.empty()) judge("m1-celsius", false, run + "/device/table_v.tsv holds no row");
    for (auto& r : rows) {
      const double v = std::stod(r["value"]), tol = std::stod(r["tolerance"]);
      judge("m1-celsius", std::fabs(v) <= tol, r["what"] + " " + r["value"] + " against tolerance " + r["tolerance"]);
    }
  } catch (const std::exception& e) {
    judge("m1-celsius", false, e.what());
  }
}

}  // namespace mural::app
