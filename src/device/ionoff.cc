#include "device/ionoff.hh"

#include <algorithm>

#include "catalogue/catalogue.hh"
#include "cell/library.hh"

#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace mural::device {

std::vector<std::string> corners() { return catalogue::get().corner_names(); }

std::vector<std::string> corners_fast_to_slow() {
  auto c = corners();
  std::vector<std::pair<double, std::string>> by;
  for (auto& n : c) by.push_back({-cell::corner(n).vdd, n});
  std::sort(by.begin(), by.end());
  c.clear();
  for (auto& [v, n] : by) c.push_back(n);
  return c;
}
namespace {

constexpr double kVoltTol = 1e-6;

std::string fmt(double v, int digits) {
  char b[40];
  std::snprintf(b, sizeof b, "%.*g", digits, v);
  return b;
}

const IonIoff* find(const std::vector<IonIoff>& all, const std::string& device, const std::string& corner) {
  for (auto& r : all)
    if (r.device == device && r.corner == corner) return &r;
  return nullptr;
}

std::string flavour_device(const std::string& type, const std::string& fl) {
  return std::string(type == "n" ? "nmos" : "pmos") + (fl == "R" ? "_rvt" : fl == "L" ? "_lvt" : "_slvt");
}

Ordering make(const std::string& what, std::vector<std::pair<std::string, double>> chain) {
  Ordering o{what, std::move(chain), Verdict::Missing, ""};
  o.verdict = strictly_decreasing(o.chain);
  for (size_t i = 0; i < o.chain.size(); ++i) {
    const auto& [label, v] = o.chain[i];
    if (i) o.detail += std::isnan(o.chain[i - 1].second) || std::isnan(v) ? " ? " : o.chain[i - 1].second > v ? " > " : " <= ";
    o.detail += label + " " + (std::isnan(v) ? std::string("missing") : fmt(v, 4));
  }
  return o;
}

std::string pct(double e) { return std::isnan(e) ? "n/a" : fmt(e * 100, 3) + " %"; }

}  // namespace

IonIoff ion_ioff(const DeviceSweeps& ds) {
  IonIoff r;
  r.device = ds.device, r.corner = ds.corner, r.vdd = ds.vdd, r.temp = ds.temp;
  const Curve* sat = nullptr;
  for (auto& c : ds.curves)
    if (c.kind == Kind::IdvgSat) sat = &c;
  const std::string who = ds.device + " (" + flavour_of(ds.device) + ") corner " + ds.corner;
  if (!sat) throw std::runtime_error("no idvg_sat curve for " + who);
  if (std::fabs(sat->fixed - ds.vdd) > kVoltTol)
    throw std::runtime_error("idvg_sat of " + who + " is at |Vds| = " + fmt(sat->fixed, 9) + " V, not Vdd");
  for (size_t i = 0; i < sat->vgs.size(); ++i) {
    if (std::fabs(sat->vds[i] - ds.vdd) > kVoltTol) continue;
    if (std::fabs(sat->vgs[i] - ds.vdd) <= kVoltTol) r.ion = sat->id[i];
    if (std::fabs(sat->vgs[i]) <= kVoltTol) r.ioff = sat->id[i];
  }
  if (std::isnan(r.ion)) throw std::runtime_error("idvg_sat of " + who + " has no point at |Vgs| = |Vds| = Vdd");
  if (std::isnan(r.ioff)) throw std::runtime_error("idvg_sat of " + who + " has no point at Vgs = 0, |Vds| = Vdd");
  return r;
}

double rel_err(double sweep, double op) { return std::fabs(sweep / op - 1.0); }
bool within_gate(double sweep, double op) { return rel_err(sweep, op) <= kOpTol; }  // NaN compares false

const char* verdict_name(Verdict v) {
  switch (v) {
    case Verdict::Pass: return "pass";
    case Verdict::Fail: return "FAIL";
    case Verdict::Missing: return "missing";
  }
  return "?";
}

Verdict strictly_decreasing(const std::vector<std::pair<std::string, double>>& chain) {
  for (auto& [l, v] : chain)
    if (std::isnan(v)) return Verdict::Missing;
  for (size_t i = 1; i < chain.size(); ++i)
    if (!(chain[i - 1].second > chain[i].second)) return Verdict::Fail;
  return Verdict::Pass;
}

std::vector<Ordering> check_orderings(const std::vector<IonIoff>& all) {
  auto val = [&](const std::string& dev, const std::string& corner, bool on) {
    const IonIoff* r = find(all, dev, corner);
    return r ? (on ? r->ion : r->ioff) : NAN;
  };
  std::vector<Ordering> out;
  for (const std::string type : {"n", "p"})
    for (const std::string& corner : corners())
      for (bool on : {true, false}) {
        std::vector<std::pair<std::string, double>> chain;
        for (const std::string fl : {"SL", "L", "R"}) chain.push_back({fl, val(flavour_device(type, fl), corner, on)});
        out.push_back(make(std::string(on ? "Ion" : "Ioff") + " " + type + " " + corner + ": SL > L > R", chain));
      }
  for (const std::string type : {"n", "p"})
    for (const std::string fl : {"R", "L", "SL"}) {
      std::vector<std::pair<std::string, double>> chain;
      for (const std::string& corner : corners_fast_to_slow()) chain.push_back({corner, val(flavour_device(type, fl), corner, true)});
      out.push_back(make("Ion " + type + " " + fl + ": FF > TT > SS", chain));
    }
  return out;
}

std::vector<std::string> missing(const std::vector<IonIoff>& all) {
  std::vector<std::string> out;
  for (const std::string& corner : corners())
    for (auto& d : all_devices())
      if (!find(all, d, corner)) out.push_back(d + " " + corner);
  return out;
}

const char* const kIonoffHeader =
    "device\tflavour\ttype\tcorner\tvdd\ttemp_c\tion_a\tioff_a\tswe\tion_op_a\tioff_op_a\tion_err\tioff_err";

std::string format_ionoff_tsv(const std::vector<IonIoff>& all) {
  std::string s = std::string(kIonoffHeader) + "\n";
  for (auto& r : all)
    s += r.device + "\t" + flavour_of(r.device) + "\t" + type_of(r.device) + "\t" + r.corner + "\t" + fmt(r.vdd, 9) +
         "\t" + fmt(r.temp.value(), 9) + "\t" + fmt(r.ion, 10) + "\t" + fmt(r.ioff, 10) + "\t" + fmt(r.swe(), 6) + "\t" +
         fmt(r.ion_op, 10) + "\t" + fmt(r.ioff_op, 10) + "\t" + fmt(rel_err(r.ion, r.ion_op), 4) + "\t" +
         fmt(rel_err(r.ioff, r.ioff_op), 4) + "\n";
  return s;
}

std::string format_ionoff_md(const std::vector<IonIoff>& all, const std::vector<Ordering>& orders,
                             const std::vector<std::string>& miss) {
  std::ostringstream o;
  o << "# Ion, Ioff and SwE per fin (Milestone 1)\n\n"
    << "From the sweeps (`run/device/sweep_<corner>.tsv`, idvg_sat): Ion = |Id| at |Vgs| = |Vds| = Vdd, "
    << "Ioff = |Id| at Vgs = 0, |Vds| = Vdd, SwE = Ion / Ioff; one fin, nominal Vdd and temperature of the "
    << "shipped header of each corner. The `.op` columns are the relative differences to an independent "
    << "`ngspice -b` run of `decks/ionoff_op.sp` (gate: " << fmt(kOpTol * 100, 3) << " %).\n\n"
    << "| device | flavour | type | corner | Vdd (V) | T (C) | Ion (uA) | Ioff (nA) | SwE | Ion vs .op | Ioff vs .op |\n"
    << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& r : all)
    o << "| " << r.device << " | " << flavour_of(r.device) << " | " << type_of(r.device) << " | " << r.corner << " | "
      << fmt(r.vdd, 4) << " | " << fmt(r.temp.value(), 4) << " | " << fmt(r.ion * 1e6, 4) << " | "
      << fmt(r.ioff * 1e9, 4) << " | " << fmt(r.swe(), 4) << " | " << pct(rel_err(r.ion, r.ion_op))
      << (within_gate(r.ion, r.ion_op) ? "" : " FAIL") << " | " << pct(rel_err(r.ioff, r.ioff_op))
      << (within_gate(r.ioff, r.ioff_op) ? "" : " FAIL") << " |\n";
  o << "\n## Orderings\n\n";
  for (auto& ord : orders) o << "- " << verdict_name(ord.verdict) << ": " << ord.what << " (" << ord.detail << ")\n";
  o << "\n## Missing from the sweeps\n\n";
  if (miss.empty()) o << "none\n";
  for (auto& m : miss) o << "- " << m << "\n";
  return o.str();
}

}  // namespace mural::device
