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

namespace {

std::vector<BiasPoint> curve(const std::vector<BiasPoint>& s, Kind k) {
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
  const auto lin = curve(sweep, Kind::IdvgLin), sat = curve(sweep, Kind::IdvgSat);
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
    if (a.kind == Kind::Idvd) return std::fabs(a.vgs - b.vgs) < 1e-9;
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

  // Priors: residual eps * (value - prior) / sigma for every masked parameter that has one
  // (sigma > 0), so that a stage whose points do not determine a parameter leaves it near where
  // it was put; eps = 0 turns them off.
  const Params* prior = nullptr;
  const std::array<double, Params::Count>* sigma = nullptr;
  double eps = 0;

  int inputs() const { return static_cast<int>(mask.size()); }
  int values() const { return static_cast<int>(pts->size() + (eps > 0 ? mask.size() : 0)); }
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
    if (eps > 0)
      for (size_t k = 0; k < mask.size(); ++k) {
        const int j = mask[k];
        const double sg = (*sigma)[j];
        f[pts->size() + k] = sg > 0 ? eps * (p.value(j) - prior->value(j)) / sg : 0.0;
      }
    return 0;
  }
};

struct Stage {
  std::vector<BiasPoint> pts;
  std::vector<int> mask;
  int power = 2;
  const Params* prior = nullptr;
  const std::array<double, Params::Count>* sigma = nullptr;
  double eps = 0;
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
  prob.prior = st.prior;
  prob.sigma = st.sigma;
  prob.eps = st.prior ? st.eps : 0;
  Eigen::NumericalDiff<Problem> nd(prob);
  Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Problem>> lm(nd);
  lm.parameters.maxfev = max_evals;
  lm.parameters.xtol = 1e-5;
  lm.parameters.ftol = 1e-7;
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

// One start: the staged fit from an initial alpha, Vdsat-law slope Kv and knee sharpness Qm.
bool attempt(Params& p, const std::vector<BiasPoint>& train, double vdd, double phit, const Extracted& ex, double a0,
             double kv0, double qm0, const FitOptions& opt, int& evals) {
  using P = Params;
  // The start: extraction where a parameter has an extracted counterpart, BSIM-CMG's value where
  // it has one (the DIBL onset), a plain physical guess elsewhere.
  p = Params{};
  p.set(P::Vth, ex.vth_lin);
  p.set(P::SS, ex.ss_mv_dec * 1e-3);
  p.set(P::Sd, 0);
  p.set(P::Sg, 0);
  p.set(P::Eta, std::max(0.0, ex.dibl_mv_v * 1e-3));
  p.set(P::V0, 0.1);  // BSIM-CMG's vdsx = sqrt(vds^2 + 0.01) - 0.1
  p.set(P::Pv, 2);
  p.set(P::Kappa, std::clamp(ex.ss_mv_dec * 1e-3 / std::log(10.0) / phit, 0.9, 1.2));  // n, as BSIM-CMG's nVtm
  p.set(P::Alpha, a0);
  p.set(P::Th1, 0);
  p.set(P::Th2, 0);
  p.set(P::Kv, kv0);
  p.set(P::Ec, 0.3);
  p.set(P::Qm, qm0);
  p.set(P::Vq, 0.07);
  p.set(P::Ki, 2);
  p.set(P::Dq, 0);
  p.set(P::Pd, 0.01);
  p.set(P::Pvag, 1);
  p.set(P::Pc, 0.1);
  p.set(P::Pcg, 0.1);
  p.set(P::Ecl, 0.3);
  p.set(P::Vk, 0.05);
  p.set(P::Mx, 4);
  p.set(P::A, 1e-30);
  p.set(P::B, 0.03);
  p.set(P::EGidl, 0.05);
  p.set(P::C, 0.5);
  p.gidl = false;
  p.set(P::LnK, 0);
  p.set(P::LnK, std::log(ex.ion / current(p, vdd, vdd, phit)));
  // Priors: the start, with these widths (physical units); none on Vth, SS, K (the points always
  // determine them) nor on A (its scale is the data's).
  Params prior = p;
  std::array<double, P::Count> sigma{};
  sigma[P::Sd] = 0.05, sigma[P::Sg] = 0.2, sigma[P::Eta] = 0.03, sigma[P::V0] = 0.05, sigma[P::Pv] = 2;
  sigma[P::Kappa] = 0.05;
  sigma[P::Alpha] = 0.3, sigma[P::Th1] = 1, sigma[P::Th2] = 2;
  sigma[P::Kv] = 0.3, sigma[P::Ec] = 0.5, sigma[P::Qm] = 0.5, sigma[P::Vq] = 0.05, sigma[P::Ki] = 0.5, sigma[P::Dq] = 0.3;
  sigma[P::Pd] = 0.02, sigma[P::Pvag] = 10, sigma[P::Pc] = 0.1, sigma[P::Pcg] = 0.5, sigma[P::Ecl] = 0.3;
  sigma[P::Vk] = 0.03, sigma[P::Mx] = 2;
  sigma[P::B] = 0.1, sigma[P::EGidl] = 0.2, sigma[P::C] = 0.5;
  bool ok = true;
  auto stage = [&](const std::vector<int>& mask, const std::vector<BiasPoint>& pts, int power, double eps) {
    ok = run_stage(p, {pts, mask, power, &prior, &sigma, eps}, phit, opt.max_evals, evals) && ok;
  };
  auto is_sat = [&](const BiasPoint& b) { return b.kind == Kind::IdvgSat; };
  // GIDL: the off-state current at |Vds| = Vdd against the channel's exponential, extrapolated
  // from |Vgs| = 60..140 mV of the same sweep down to |Vgs| <= 30 mV: more than 3 % above it is
  // GIDL (the nMOS of the kit; its pMOS have none below 1.1 V).
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  int n = 0;
  for (auto& b : train)
    if (is_sat(b) && b.vgs >= 0.06 && b.vgs <= 0.14) {
      const double y = std::log(b.id);
      sx += b.vgs, sy += y, sxx += b.vgs * b.vgs, sxy += b.vgs * y, ++n;
    }
  double excess = 0;
  int m = 0;
  if (n >= 3) {
    const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx), icpt = (sy - slope * sx) / n;
    for (auto& b : train)
      if (is_sat(b) && b.vgs <= 0.03) excess += b.id / std::exp(icpt + slope * b.vgs) - 1, ++m;
  }
  if (m > 0) excess /= m;
  const bool gidl = excess > 0.03;
  // 1. Barrier, on the points whose gate is below threshold at every drain bias (|Vgs| at least
  //    80 mV below the threshold at Vdd): slope, DIBL, diffusion law and the drain terms that act
  //    there; first without the corner where GIDL can live (|Vgs| < 120 mV, |Vds| > 200 mV), then
  //    with it and GIDL.
  auto deep = pick(train, [&](auto& b) { return b.vgs < ex.vth_sat - 0.08; });
  auto corner = [](const BiasPoint& b) { return b.vgs < 0.12 && b.vds > 0.2; };
  std::vector<int> sub{P::Vth, P::SS, P::Sd, P::Sg, P::Eta, P::V0, P::Pv, P::Kappa, P::Pd, P::Pc, P::Ecl, P::Vk, P::Mx};
  stage(sub, pick(deep, [&](auto& b) { return !(gidl && corner(b)); }), 2, 0.01);
  if (gidl) {
    p.gidl = true;
    // A from the excess at |Vgs| = 0, |Vds| = Vdd over the shape at the starting B, E and C.
    const double vd3 = vdd * vdd * vdd, u = vdd - p.value(P::EGidl);
    const double shape = u * std::exp(-p.value(P::B) / u) * vd3 / (p.value(P::C) + vd3);
    p.set(P::A, excess * current(p, 0, vdd, phit) / shape);
    sub.insert(sub.end(), {P::A, P::B, P::EGidl, P::C});
  }
  stage(sub, deep, 2, 0.01);
  // kappa is a subthreshold quantity: from here on it is held near the value the barrier stage
  // gave it (it may move a little, to share a kink of the reference's low-|Vds| law between its
  // two sides, but not to patch moderate inversion, which it does not govern).
  prior.set(P::Kappa, p.value(P::Kappa));
  sigma[P::Kappa] = 0.02;
  // 2. Drive, on the Id-Vgs sweep at Vdd above threshold.
  auto strong = pick(train, [&](auto& b) { return b.vgs > p.value(P::Vth) + 0.1; });
  stage({P::LnK, P::Alpha, P::Th1, P::Th2}, pick(strong, is_sat), 2, 0.01);
  // 3. Every parameter on every point, the priors fading out, so that each parameter moves away
  //    from its start only as far as the points ask; then the L4, L6 and L8 norms of the log
  //    error, so that the worst point, not the mean, is what the last stages push down.
  std::vector<int> all;
  for (int i = 0; i < P::Count; ++i)
    if (p.gidl || (i != P::A && i != P::B && i != P::EGidl && i != P::C)) all.push_back(i);
  for (double eps : {0.1, 0.03, 0.01, 0.003}) stage(all, train, 2, eps);
  for (int pw : {4, 6, 8}) stage(all, train, pw, 0.003);
  return ok;
}

}  // namespace

FitResult fit(const std::vector<BiasPoint>& train, double vdd, double phit, const Extracted& ex, const std::string& tag,
              const FitOptions& opt, const std::vector<BiasPoint>* validate) {
  FitResult best;
  double best_err = INFINITY;
  FitResult r;
  for (double a0 : {1.3, 1.8})
    for (double kv0 : {0.3, 0.8})
      for (double qm0 : {0.3, 1.0}) {
        Params p;
        ++r.starts;
        bool ok = false;
        try {
          ok = attempt(p, train, vdd, phit, ex, a0, kv0, qm0, opt, r.evals);
        } catch (const FitError& e) {
          throw FitError(tag + ": " + e.what());
        }
        if (!ok) continue;
        ++r.converged_starts;
        // The start kept: the lowest worst error over the training points and, when given, the
        // other half of the sweep points (model selection on points the start never fitted).
        double e = max_err(p, train, phit);
        if (validate) e = std::max(e, max_err(p, *validate, phit));
        if (e < best_err) best_err = e, best.params = p;
      }
  if (r.converged_starts == 0 || !std::isfinite(best_err))
    throw FitError(tag + ": no start of the fit converged within " + std::to_string(opt.max_evals) +
                   " evaluations per stage");
  best.train_max_err = max_err(best.params, train, phit);
  best.evals = r.evals;
  best.starts = r.starts;
  best.converged_starts = r.converged_starts;
  return best;
}

}  // namespace mural::device

namespace mural::device {

Params fit_threshold(const Params& base, const std::vector<BiasPoint>& train, double phit, const std::string& tag,
                     const FitOptions& opt) {
  Params p = base;
  int evals = 0;
  bool ok = run_stage(p, {train, {Params::Vth}, 2}, phit, opt.max_evals, evals);
  for (int pw : {4, 6, 8}) ok = run_stage(p, {train, {Params::Vth}, pw}, phit, opt.max_evals, evals) && ok;
  if (!ok) throw FitError(tag + ": the threshold-only fit did not converge within " + std::to_string(opt.max_evals) +
                          " evaluations per stage");
  return p;
}

}  // namespace mural::device
