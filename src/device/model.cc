#include "device/model.hh"

#include <algorithm>
#include <cmath>
#include <string>

#include "deck/template.hh"

namespace mural::device {
namespace {

// The model is written once, as a template over its number type: double for current(), Ex (the
// text of an ngspice expression) for bsource_expr(). Both are the same formula by construction;
// only the guards that keep double arithmetic exact at the ends of its range (log1p, expm1)
// differ, and they compute the same function.
struct Ex {
  std::string s;
  Ex(double v) : s(v < 0 ? "(" + deck::num(v) + ")" : deck::num(v)) {}
  explicit Ex(std::string t) : s(std::move(t)) {}
};
Ex operator+(const Ex& a, const Ex& b) { return Ex("(" + a.s + "+" + b.s + ")"); }
Ex operator-(const Ex& a, const Ex& b) { return Ex("(" + a.s + "-" + b.s + ")"); }
Ex operator*(const Ex& a, const Ex& b) { return Ex("(" + a.s + "*" + b.s + ")"); }
Ex operator/(const Ex& a, const Ex& b) { return Ex("(" + a.s + "/" + b.s + ")"); }
Ex operator-(const Ex& a) { return Ex("(-" + a.s + ")"); }
Ex exp(const Ex& a) { return Ex("exp(" + a.s + ")"); }
Ex log(const Ex& a) { return Ex("ln(" + a.s + ")"); }
Ex pow(const Ex& a, const Ex& b) { return Ex("pow(" + a.s + "," + b.s + ")"); }
// ln(1 + e^x); |x| stays below ~60 over 0..1 V, where the plain form is exact enough in ngspice.
Ex softplus(const Ex& x) { return Ex("ln(1+exp(" + x.s + "))"); }
// (1 - e^(-x^q))^(1/q)
Ex knee(const Ex& x, const Ex& q) { return pow(Ex(1.0) - exp(-pow(x, q)), Ex(1.0) / q); }
// ln(1 + x)
Ex log1p(const Ex& x) { return log(Ex(1.0) + x); }

double softplus(double x) { return x > 30 ? x + std::log1p(std::exp(-x)) : std::log1p(std::exp(x)); }
double knee(double x, double q) { return x <= 0 ? 0.0 : std::pow(-std::expm1(-std::pow(x, q)), 1 / q); }
using std::exp, std::log, std::log1p, std::pow;

double logistic(double x) { return 1 / (1 + std::exp(-x)); }

enum class Kind { Free, Log, Range };
struct Bound {
  const char* name;
  Kind kind;
  double lo, hi;
};
// Ranges: physical, and wide: a fitted value at a bound is a sign that something else is wrong.
constexpr Bound kBounds[Params::Count] = {
    {"vth", Kind::Free, 0, 0},       {"ss", Kind::Free, 0, 0},         {"sd", Kind::Range, -0.3, 0.6},
    {"sg", Kind::Range, -1, 1},      {"eta", Kind::Range, -0.05, 0.3}, {"v0", Kind::Range, 0.02, 0.32},
    {"pv", Kind::Range, 1.5, 10},
    {"kappa", Kind::Range, 0.8, 1.3}, {"ln_k", Kind::Free, 0, 0},      {"alpha", Kind::Range, 0.8, 2.6},
    {"th1", Kind::Free, 0, 0},       {"th2", Kind::Free, 0, 0},        {"kv", Kind::Range, 0.02, 3},
    {"ec", Kind::Range, 0.02, 5},    {"qm", Kind::Range, 0, 3},        {"vq", Kind::Range, 0.04, 0.5},
    {"ki", Kind::Range, 0.6, 4},      {"dq", Kind::Range, -0.5, 3},
    {"pd", Kind::Range, 0, 0.3},     {"pvag", Kind::Range, 0, 50},        {"pc", Kind::Range, 0.005, 1},
    {"pcg", Kind::Range, 0, 3},      {"ecl", Kind::Range, 0.02, 3},
    {"vk", Kind::Range, 0, 0.3},     {"mx", Kind::Range, 1.5, 12},     {"a", Kind::Log, 0, 0},
    {"b", Kind::Range, 0.001, 1},    {"e_gidl", Kind::Range, -0.5, 0.5}, {"c", Kind::Range, 0.01, 5}};

template <class V>
V model(const Params& P, const V& vg, const V& vd, double phit) {
  using I = Params;
  auto c = [&](int i) { return V(P.value(i)); };
  const V one(1.0);
  const V v0 = c(I::V0);
  const V pv = c(I::Pv);
  const V vdx = pow(pow(vd, pv) + pow(v0, pv), one / pv) - v0;
  const V vov = vg - c(I::Vth) + c(I::Eta) * vdx;
  const V s = V(P.value(I::SS) / std::log(10.0)) * (one + c(I::Sd) * vdx + c(I::Sg) * vov);
  const V alpha = c(I::Alpha);
  const V w = alpha * s;
  const V veff = w * softplus(vov / w);
  const V isat = V(std::exp(P.value(I::LnK))) * pow(veff, alpha) / (one + c(I::Th1) * veff + c(I::Th2) * veff * veff);
  const V kp(P.value(I::Kappa) * phit);
  const V wi = c(I::Ki) * s;
  const V vi = wi * softplus(vov / wi);
  const V t = c(I::Kv) * vi;
  const V vdsat = kp + t / (one + t / c(I::Ec));
  const V x = vd / vdsat + V(kKneeFloor);
  const V fi = vi / (vi + c(I::Vq));
  const V q = one + (c(I::Qm) + c(I::Dq) * x * x / (one + x * x)) * fi;
  const V fd = knee(x, q);
  const V mx = c(I::Mx);
  const V vde = vd / pow(one + pow(vd / (vdsat + c(I::Vk)), mx), one / mx);
  const V v2 = vi + V(2 * phit);
  const V moc = one + c(I::Pd) * (vd - vde) * (vdsat + v2) / (v2 * v2 * (one + c(I::Pvag) * vi));
  const V pc = c(I::Pc) + c(I::Pcg) * vi;
  const V mclm = one + pc * log1p((vd - vde) / (pc * (vdsat + c(I::Ecl))));
  V i = isat * fd * moc * mclm;
  if (P.gidl) {
    const V gs(kGidlSmooth);
    const V u = gs * softplus((vd - vg - c(I::EGidl)) / gs) + V(kGidlFloor);
    const V vd3 = vd * vd * vd;
    i = i + c(I::A) * u * exp(-c(I::B) / u) * vd3 / (c(I::C) + vd3);
  }
  return i;
}

}  // namespace

const char* Params::name(int i) { return kBounds[i].name; }

double Params::value(int i) const {
  const Bound& b = kBounds[i];
  switch (b.kind) {
    case Kind::Free: return p[i];
    case Kind::Log: return std::exp(p[i]);
    case Kind::Range: return b.lo + (b.hi - b.lo) * logistic(p[i]);
  }
  return p[i];
}

void Params::set(int i, double v) {
  const Bound& b = kBounds[i];
  switch (b.kind) {
    case Kind::Free: p[i] = v; break;
    case Kind::Log: p[i] = std::log(v); break;
    case Kind::Range: {
      const double f = std::clamp((v - b.lo) / (b.hi - b.lo), 1e-9, 1 - 1e-9);
      p[i] = std::log(f / (1 - f));
      break;
    }
  }
}

double current(const Params& P, double vg, double vd, double phit) { return model<double>(P, vg, vd, phit); }

std::string bsource_expr(const Params& P, const std::string& vg, const std::string& vd, double phit) {
  return model<Ex>(P, Ex("(" + vg + ")"), Ex("(" + vd + ")"), phit).s;
}

}  // namespace mural::device
