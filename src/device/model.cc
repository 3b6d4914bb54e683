#include "device/model.hh"

#include <cmath>
#include <sstream>

#include "deck/template.hh"

namespace mural::device {
namespace {

double softplus(double x) { return x > 30 ? x + std::log1p(std::exp(-x)) : std::log1p(std::exp(x)); }

}  // namespace

const char* Params::name(int i) {
  static const char* names[Count] = {"vth",  "ss",     "ln_k", "alpha", "eta", "th1",      "th2",       "ln_kv", "beta",
                                     "ln_q1", "qe",    "lambda", "ln_a", "ln_b", "v0", "ln_kappa", "ln_gamma", "vc"};
  return names[i];
}

double dibl_onset(const Params& P) { return kDiblOnsetMax / (1 + std::exp(-P[Params::V0])); }
double vdsat_corner(const Params& P) { return kVcMin + kVcSpan / (1 + std::exp(-P[Params::Vc])); }

double current(const Params& P, double vg, double vd, double phit) {
  const double s = P[Params::SS] / std::log(10.0);
  const double alpha = P[Params::Alpha];
  const double w = alpha * s;
  const double d = kDiblSmooth, v0 = dibl_onset(P);
  const double vdx = d * (softplus((vd - v0) / d) - softplus(-v0 / d));
  const double vov = vg - P[Params::Vth] + P[Params::Eta] * vdx;
  const double veff = w * softplus(vov / w);
  const double isat = std::exp(P[Params::LnK]) * std::pow(veff, alpha) /
                      (1 + P[Params::Th1] * veff + P[Params::Th2] * veff * veff);
  const double kp = std::exp(P[Params::LnKappa]) * phit;
  const double z = std::exp(P[Params::LnKv]) * veff * std::pow(veff + vdsat_corner(P), P[Params::Beta] - 1) / kp;
  const double vdsat = z < 1e-8 ? kp * (1 + z / 2) : kp * z / (-std::expm1(-z));
  const double q = 1 + std::exp(P[Params::LnQ1]) * std::pow(veff, P[Params::Qe]);
  const double x = vd / vdsat;
  const double fd = x <= 0 ? 0.0 : std::pow(-std::expm1(-std::pow(x, q)), 1 / q);
  double i = isat * fd * (1 + P[Params::Lambda] * vd);
  if (P.gidl && vd > 1e-3)
    i += std::exp(P[Params::LnA]) * vd * std::exp(-std::exp(P[Params::LnB]) / vd - std::exp(P[Params::LnGamma]) * vg);
  return i;
}

std::string bsource_expr(const Params& P, const std::string& vg, const std::string& vd, double phit) {
  using deck::num;
  auto n = [&](int i) { return num(P[i]); };
  // ln(1+exp(x)) is safe here: |x| stays below ~60 over 0..1 V.
  auto sp = [](const std::string& x) { return "ln(1+exp(" + x + "))"; };
  const std::string s = "(" + n(Params::SS) + "/ln(10))";
  const std::string w = "(" + n(Params::Alpha) + "*" + s + ")";
  const std::string d = num(kDiblSmooth), v0 = num(dibl_onset(P));
  const std::string vdx = "(" + d + "*(" + sp("(" + vd + "-(" + v0 + "))/" + d) + "-" + sp("-(" + v0 + ")/" + d) + "))";
  const std::string vov = "(" + vg + "-(" + n(Params::Vth) + ")+(" + n(Params::Eta) + ")*" + vdx + ")";
  const std::string veff = "(" + w + "*" + sp(vov + "/" + w) + ")";
  const std::string isat = "(exp(" + n(Params::LnK) + ")*pow(" + veff + "," + n(Params::Alpha) + ")/(1+(" + n(Params::Th1) +
                           ")*" + veff + "+(" + n(Params::Th2) + ")*" + veff + "*" + veff + "))";
  const std::string kp = "(exp(" + n(Params::LnKappa) + ")*" + num(phit) + ")";
  const std::string z = "(exp(" + n(Params::LnKv) + ")*" + veff + "*pow(" + veff + "+" + num(vdsat_corner(P)) + "," +
                        n(Params::Beta) + "-1)/" + kp + ")";
  const std::string vdsat = "(" + kp + "*" + z + "/(1-exp(-" + z + ")))";
  const std::string q = "(1+exp(" + n(Params::LnQ1) + ")*pow(" + veff + "," + n(Params::Qe) + "))";
  const std::string x = "(" + vd + "/" + vdsat + ")";
  const std::string fd = "pow(1-exp(-pow(" + x + "," + q + ")),1/" + q + ")";
  std::string e = isat + "*" + fd + "*(1+(" + n(Params::Lambda) + ")*" + vd + ")";
  if (P.gidl)
    e += "+exp(" + n(Params::LnA) + ")*" + vd + "*exp(-exp(" + n(Params::LnB) + ")/" + vd + "-exp(" + n(Params::LnGamma) +
         ")*" + vg + ")";
  return e;
}

}  // namespace mural::device
