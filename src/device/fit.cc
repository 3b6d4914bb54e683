#include "device/fit.hh"

#include <Eigen/Dense>
#include <unsupported/Eigen/NonLinearOptimization>
#include <unsupported/Eigen/NumericalDiff>
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <random>

#include "measure/waveform.hh"

namespace mural::device {

const char* curve_kind_name(CurveKind k) {
  switch (k) {
    case CurveKind::IdVgLin: return "idvg_lin";
    case CurveKind::IdVgSat: return "idvg_sat";
    case CurveKind::IdVd: return "idvd";
  }
  return "?";
}

CurveKind curve_kind_from(const std::string& n) {
  if (n == "idvg_lin") return CurveKind::IdVgLin;
  if (n == "idvg_sat") return CurveKind::IdVgSat;
  if (n == "idvd") return CurveKind::IdVd;
  throw std::invalid_argument("unknown sweep kind " + n);
}

namespace {

std::vector<BiasPoint> curve(const std::vector<BiasPoint>& s, CurveKind k) {
  std::vector<BiasPoint> out;
  for (auto& b : s)
    if (b.kind == k) out.push_back(b);
  std::sort(out.begin(), out.end(), [](auto& a, auto& b) { return a.vgs < b.vgs; });
  return out;
}

}  // namespace

Extracted extract(const std::vector<BiasPoint>& sweep, double vdd, double i_crit, const std::string& tag) {
  Extracted e;
  e.i_crit = i_crit;
  const auto lin = curve(sweep, CurveKind::IdVgLin), sat = curve(sweep, CurveKind::IdVgSat);
  if (lin.size() < 10 || sat.size() < 10) throw FitError(tag + ": extraction needs both Id-Vgs sweeps");
  auto vth = [&](const std::vector<BiasPoint>& c) {
    std::vector<double> vg, id;
    for (auto& b : c) vg.push_back(b.vgs), id.push_back(b.id);
    try {
      return measure::vth_constant_current(vg, id, i_crit);
    } catch (const measure::MeasureError& x) {
      throw FitError(tag + ": " + x.what());
    }
  };
  e.vth_lin = vth(lin);
  e.vth_sat = vth(sat);
  e.dibl_mv_v = (e.vth_lin - e.vth_sat) / (vdd - 0.05) * 1e3;
  // SS: least squares of vg on log10(id) over 1e-4..1e-1 of the critical current.
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  int n = 0;
  for (auto& b : lin)
    if (b.id >= 1e-4 * i_crit && b.id <= 1e-1 * i_crit) {
      const double x = std::log10(b.id);
      sx += x, sy += b.vgs, sxx += x * x, sxy += x * b.vgs, ++n;
    }
  if (n < 5) throw FitError(tag + ": fewer than 5 subthreshold points for SS");
  e.ss_mv_dec = (n * sxy - sx * sy) / (n * sxx - sx * sx) * 1e3;
  e.ion = sat.back().id;
  e.ioff = sat.front().id;
  if (std::fabs(sat.back().vgs - vdd) > 1e-9 || sat.front().vgs > 1e-12)
    throw FitError(tag + ": Id-Vgs at Vdd does not span 0..Vdd");
  return e;
}

void split_half(const std::vector<BiasPoint>& sweep, unsigned seed, std::vector<BiasPoint>& train,
                std::vector<BiasPoint>& unseen) {
  // Per curve (kind and fixed bias), Fisher-Yates with mt19937's raw output: the same on every
  // standard library, unlike std::shuffle.
  std::mt19937 rng(seed);
  std::vector<std::vector<BiasPoint>> curves;
  auto same = [](const BiasPoint& a, const BiasPoint& b) {
    if (a.kind != b.kind) return false;
    if (a.kind == CurveKind::IdVd) return std::fabs(a.vgs - b.vgs) < 1e-9;
    return true;
  };
  for (auto& b : sweep) {
    if (b.vds < 0.010 - 1e-12) continue;
    auto it = std::find_if(curves.begin(), curves.end(), [&](auto& c) { return same(c.front(), b); });
    if (it == curves.end())
      curves.push_back({b});
    else
      it->push_back(b);
  }
  for (auto& c : curves) {
    std::vector<size_t> idx(c.size());
    for (size_t i = 0; i < idx.size(); ++i) idx[i] = i;
    for (size_t i = idx.size(); i > 1; --i) std::swap(idx[i - 1], idx[rng() % i]);
    for (size_t i = 0; i < idx.size(); ++i) (i < idx.size() / 2 ? train : unseen).push_back(c[idx[i]]);
  }
}

namespace {

using Eigen::VectorXd;

// Residuals of a masked parameter subset over a point subset, for Eigen's LM.
struct Problem {
  using Scalar = double;
  using InputType = VectorXd;
  using ValueType = VectorXd;
  using JacobianType = Eigen::MatrixXd;
  enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };

  const std::vector<BiasPoint>* pts;
  Params base;
  std::vector<int> mask;
  double phit = 0;
  int power = 2;  // residual r -> r |r/sc|^((power-2)/2): sum of squares = sum |r|^power / sc^(power-2)
  double sc = 0.02;
  mutable int* evals = nullptr;

  int inputs() const { return static_cast<int>(mask.size()); }
  int values() const { return static_cast<int>(pts->size()); }
  Params at(const VectorXd& x) const {
    Params p = base;
    for (size_t k = 0; k < mask.size(); ++k) p[mask[k]] = x[k];
    return p;
  }
  int operator()(const VectorXd& x, VectorXd& f) const {
    const Params p = at(x);
    if (evals) ++*evals;
    for (size_t i = 0; i < pts->size(); ++i) {
      const auto& b = (*pts)[i];
      double r = std::log(current(p, b.vgs, b.vds, phit) / b.id);
      if (!std::isfinite(r)) r = 50;  // a step into a region where the model is undefined: reject it
      if (power > 2) r *= std::pow(std::fabs(r / sc), (power - 2) / 2.0);
      f[i] = r;
    }
    return 0;
  }
};

struct Stage {
  std::vector<BiasPoint> pts;
  std::vector<int> mask;
  int power = 2;
};

// One LM run; returns false when it did not converge within the evaluation count.
bool run_stage(Params& p, const Stage& st, double phit, int max_evals, int& evals) {
  if (st.pts.size() < st.mask.size() + 1) return true;  // nothing to fit on in this sample
  Problem prob;
  prob.pts = &st.pts;
  prob.base = p;
  prob.mask = st.mask;
  prob.phit = phit;
  prob.power = st.power;
  prob.evals = &evals;
  Eigen::NumericalDiff<Problem> nd(prob);
  Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Problem>> lm(nd);
  lm.parameters.maxfev = max_evals;
  lm.parameters.xtol = 1e-8;
  lm.parameters.ftol = 1e-8;
  VectorXd x(st.mask.size());
  for (size_t k = 0; k < st.mask.size(); ++k) x[k] = p[st.mask[k]];
  const auto status = lm.minimize(x);
  const Params q = prob.at(x);
  // Keep the step only if it is finite.
  for (double v : q.p)
    if (!std::isfinite(v)) return false;
  p = q;
  return status != Eigen::LevenbergMarquardtSpace::TooManyFunctionEvaluation &&
         status != Eigen::LevenbergMarquardtSpace::ImproperInputParameters;
}

double max_err(const Params& p, const std::vector<BiasPoint>& pts, double phit) {
  double m = 0;
  for (auto& b : pts) {
    const double e = std::fabs(rel_err(p, b, phit));
    m = std::isfinite(e) ? std::max(m, e) : 1e9;
  }
  return m;
}

template <class F>
std::vector<BiasPoint> pick(const std::vector<BiasPoint>& pts, F f) {
  std::vector<BiasPoint> out;
  for (auto& b : pts)
    if (f(b)) out.push_back(b);
  return out;
}

// One start: the staged fit from an initial alpha, Vdsat-law corner Vc and exponent beta.
bool attempt(Params& p, const std::vector<BiasPoint>& train, double vdd, double phit, const Extracted& ex, double a0,
             double vc0, double b0, const FitOptions& opt, int& evals) {
  using P = Params;
  p = Params{};
  p[P::Vth] = ex.vth_lin;
  p[P::SS] = ex.ss_mv_dec * 1e-3;
  p[P::Alpha] = a0;
  p[P::Eta] = ex.dibl_mv_v * 1e-3;
  p[P::LnKv] = std::log(0.5);
  p[P::Beta] = b0;
  p[P::LnQ1] = 0;
  p[P::Qe] = 1;
  p[P::Lambda] = 0.05;
  p[P::LnA] = -60;
  p[P::LnB] = std::log(1.5);
  p[P::Vc] = std::log((vc0 - kVcMin) / (kVcMin + kVcSpan - vc0));  // logistic inverse
  p[P::V0] = 0;  // onset at 75 mV
  p.gidl = false;
  p[P::LnK] = 0;
  p[P::LnK] = std::log(ex.ion / current(p, vdd, vdd, phit));
  bool ok = true;
  auto stage = [&](std::vector<int> mask, const std::vector<BiasPoint>& pts, int power = 2) {
    ok = run_stage(p, {pts, mask, power}, phit, opt.max_evals, evals) && ok;
  };
  // Subthreshold: points below a third of the threshold rule's current, without the GIDL corner.
  const double i_th = ex.i_crit;
  auto is_sat = [&](const BiasPoint& b) { return b.kind == CurveKind::IdVgSat; };
  auto deep = pick(train, [&](auto& b) { return b.id < i_th / 3; });
  stage({P::Vth, P::SS, P::Eta, P::V0, P::LnKappa}, pick(deep, [&](auto& b) { return !(is_sat(b) && b.vgs <= 0.05); }));
  // GIDL: used when the off-state current at high |Vds| exceeds the channel's by more than 2 %.
  std::vector<double> rest, scale;
  for (auto& b : train)
    if (b.kind == CurveKind::IdVd && b.vgs < 1e-9 && b.vds > 0.7 * vdd) {
      const double shape = b.vds * std::exp(-1.5 / b.vds);
      rest.push_back((b.id - current(p, b.vgs, b.vds, phit)) / shape);
      scale.push_back(b.id / shape);
    }
  auto median = [](std::vector<double> v) {
    if (v.empty()) return 0.0;
    std::nth_element(v.begin(), v.begin() + v.size() / 2, v.end());
    return v[v.size() / 2];
  };
  std::vector<int> G;
  if (!rest.empty() && median(rest) > 0.02 * median(scale)) {
    p.gidl = true;
    p[P::LnA] = std::log(median(rest));
    p[P::LnGamma] = 0;
    G = {P::LnA, P::LnB, P::LnGamma};
  }
  std::vector<int> m1{P::Vth, P::SS, P::Eta, P::V0, P::LnKappa};
  m1.insert(m1.end(), G.begin(), G.end());
  stage(m1, deep);
  auto strong = pick(train, [&](auto& b) { return b.vgs > p[P::Vth] + 0.1; });
  stage({P::LnK, P::Alpha, P::Th1, P::Th2, P::Lambda}, pick(strong, is_sat));
  stage({P::LnKv, P::Beta, P::Vc}, pick(train, [](auto& b) { return b.kind == CurveKind::IdVgLin; }));
  stage({P::LnK, P::Alpha, P::Th1, P::Th2, P::LnKv, P::Beta, P::LnQ1, P::Qe, P::Lambda}, strong);
  std::vector<int> all;
  for (int i = 0; i < P::Count; ++i)
    if (p.gidl || (i != P::LnA && i != P::LnB && i != P::LnGamma)) all.push_back(i);
  stage(all, train);
  for (int pw : {4, 6, 8}) stage(all, train, pw);
  return ok;
}

}  // namespace

FitResult fit(const std::vector<BiasPoint>& train, double vdd, double phit, const Extracted& ex, const std::string& tag,
              const FitOptions& opt) {
  FitResult best;
  double best_err = INFINITY;
  FitResult r;
  for (double a0 : {1.3, 1.8})
    for (double vc0 : {0.02, 0.2})
      for (double b0 : {0.6, 1.0}) {
        Params p;
        ++r.starts;
        bool ok = false;
        try {
          ok = attempt(p, train, vdd, phit, ex, a0, vc0, b0, opt, r.evals);
        } catch (const FitError& e) {
          throw FitError(tag + ": " + e.what());
        }
        if (!ok) continue;
        ++r.converged_starts;
        const double e = max_err(p, train, phit);
        if (e < best_err) best_err = e, best.params = p;
      }
  if (r.converged_starts == 0 || !std::isfinite(best_err))
    throw FitError(tag + ": no start of the fit converged within " + std::to_string(opt.max_evals) +
                   " evaluations per stage");
  best.train_max_err = best_err;
  best.evals = r.evals;
  best.starts = r.starts;
  best.converged_starts = r.converged_starts;
  return best;
}

}  // namespace mural::device
