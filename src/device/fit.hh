// Extraction and fit of the compact model (device/model.hh) to BSIM-CMG sweeps.
//
// Extraction first, from the sweeps, by rules stated here:
//   threshold  constant current: the |Vgs| at which |Id| = 100 nA * (2 Hfin + Tfin) / L (per fin),
//              on Id-Vgs at |Vds| = 50 mV (vth_lin) and at |Vds| = Vdd (vth_sat). For a FinFET the
//              width is quantised and wraps the fin, so the current is normalised by the fin's
//              effective width 2 Hfin + Tfin; a constant current reads the same point of the curve
//              however mobility and series resistance bend the strong-inversion part (which moves
//              the max-gm extrapolation), and a rigid shift of the curve moves it by exactly the shift.
//   SS         regression of |Vgs| on log10 |Id| over 1e-4..1e-1 of that current at 50 mV, mV/decade.
//   DIBL       (vth_lin - vth_sat) / (Vdd - 50 mV), mV/V.
// Then Eigen's Levenberg-Marquardt (unsupported/Eigen/NonLinearOptimization, MINPACK's lmder with
// a forward-difference Jacobian, from Debian's libeigen3-dev) fits ln(I_model / I_bsim) in stages,
// each parameter first on the points it governs:
//   1. barrier: the points whose gate is below threshold at every drain bias (|Vgs| at least
//      80 mV under the threshold at Vdd): SS and its drain and gate terms, Vth, DIBL and its
//      onset, the diffusion law (kappa) and the drain terms that act there; then GIDL, when the
//      off-state current at Vdd stands more than 3 % above the channel's exponential;
//   2. drive: K, alpha and the mobility terms on the Id-Vgs sweep at Vdd above threshold;
//   3. everything on every training point, with priors (each parameter held to its start with a
//      stated width, by a residual eps (value - start) / width) whose weight eps fades from 0.1
//      to 0.003, so that a parameter moves only as far as the points ask; kappa is held near its
//      stage-1 value;
//   4. the L4, L6 and L8 norms of the log error, so that the worst point, not the mean, is what
//      the last stages push down.
// Eight starts (alpha, the Vdsat-law slope and the knee sharpness); the one with the smallest
// worst training error is kept. Bounded parameters (model.hh) keep every step physical.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

#include "device/kind.hh"
#include "device/model.hh"

namespace mural::device {


struct BiasPoint {
  Kind kind;
  double vgs, vds, id;  // magnitudes, A per fin
};

struct Extracted {
  double vth_lin = 0, vth_sat = 0;  // V
  double ss_mv_dec = 0;             // mV/decade at 50 mV
  double dibl_mv_v = 0;
  double ion = 0, ioff = 0;         // A per fin, from the sweeps (|Vgs| = Vdd and 0, |Vds| = Vdd)
  double i_crit = 0;                // the threshold rule's current, A
};

// A fit that does not converge within its evaluation count, or extraction on a sweep that
// lacks what a rule needs. what() carries the tag (device, flavour, corner, deck id).
class FitError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

Extracted extract(const std::vector<BiasPoint>& sweep, double vdd, double i_crit, const std::string& tag);

// The points a fit may use: |Vds| >= 10 mV, then a seeded half of every curve (the same seed
// gives the same half). The other half goes to `unseen`.
void split_half(const std::vector<BiasPoint>& sweep, unsigned seed, std::vector<BiasPoint>& train,
                std::vector<BiasPoint>& unseen);

struct FitOptions {
  int max_evals = 20000;  // per stage; a stage that needs more has not converged
};

struct FitResult {
  Params params;
  double train_max_err = 0;  // worst |I_model / I_bsim - 1| over the training points
  int evals = 0;             // model evaluations over all stages and starts
  int starts = 0, converged_starts = 0;
};

// Eight seeded starts; the one kept has the lowest worst error over the training points and,
// when `validate` is given (the other half of the sweep points), over those too.
FitResult fit(const std::vector<BiasPoint>& train, double vdd, double phit, const Extracted& ex, const std::string& tag,
              const FitOptions& opt = {}, const std::vector<BiasPoint>* validate = nullptr);

// The fitted model's threshold on other sweeps of the same device: every parameter of `base`
// kept, Vth alone fitted (L2, then L4..L8 like the last stages of fit()). A shift that is a pure
// threshold shift moves Vth alone; this is how the fitted model reads it.
Params fit_threshold(const Params& base, const std::vector<BiasPoint>& train, double phit, const std::string& tag,
                     const FitOptions& opt = {});

// Relative error of the model at a point.
inline double rel_err(const Params& p, const BiasPoint& b, double phit) { return current(p, b.vgs, b.vds, phit) / b.id - 1; }

}  // namespace mural::device
