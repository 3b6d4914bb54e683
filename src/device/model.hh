// The compact model Milestone 1 fits to the kit's BSIM-CMG devices: alpha-power drive
// (Sakurai-Newton: K, alpha and a Vdsat law) made smooth from subthreshold to saturation.
// Magnitudes throughout: vg = |Vgs|, vd = |Vds| (source at 0), current |Id| in A per fin.
//
//   s     = SS / ln 10                       subthreshold slope, V per e-fold
//   w     = alpha * s                        width of the smooth threshold
//   vdx   = d*(sp((vd-v0)/d) - sp(-v0/d))    drain bias the barrier sees (DIBL sets in at v0, d = 20 mV)
//   vov   = vg - Vth + eta*vdx               DIBL
//   Veff  = w * sp(vov / w)                  sp(x) = ln(1 + e^x): e^(vov/w) below Vth, vov above
//   Isat  = K Veff^alpha / (1 + th1 Veff + th2 Veff^2)      alpha-power, mobility terms (BSIM's UA/UB form)
//   Vv    = Kv Veff (Veff + Vc)^(beta - 1)   Vdsat law: ~Veff near threshold, ~Veff^beta above
//   Vdsat = kp * z / (1 - e^-z), z = Vv/kp, kp = kappa*phi_t   -> kappa*phi_t below threshold
//   q     = 1 + q1 Veff^qe
//   Fd    = (1 - exp(-(vd/Vdsat)^q))^(1/q)   -> 1 - e^(-vd/phi_t) below threshold, sharp knee above
//   I     = Isat Fd (1 + lambda vd) + A vd exp(-B/vd - gamma vg)      (the last term: GIDL, drain to bulk)
//
// Below threshold I = K w^alpha e^(vov/s) (1 - e^(-vd/phi_t)): the slope is SS whatever alpha is, and
// the drain factor is the diffusion law, so phi_t = kT/q with T in kelvin is part of the model.
#pragma once
#include <array>
#include <string>
#include <vector>

#include "kit/temperature.hh"

namespace mural::device {

// Fitted parameters. Each is stored as an unconstrained number x that an LM step may move
// anywhere: Free ones are their value, Log ones are e^x (positive), and Range ones are
// lo + (hi - lo) / (1 + e^-x), bounded to a physical range so that no step can drive them where
// the model stops depending on them or where one term starts doing another's job (a drain-
// modulation term bending the low-Vds law, say). value()/set() convert.
struct Params {
  enum Index {
    Vth, SS, Sd, Sg, Eta, V0, Pv, Kappa,  // barrier: threshold, slope, drain and gate on the slope, DIBL, diffusion law
    LnK, Alpha, Th1, Th2,             // drive: alpha-power, mobility
    Kv, Ec, Qm, Vq, Ki, Dq,           // Vdsat law, knee sharpness (low |Vds| and at the knee), width of their threshold
    Pd, Pvag, Pc, Pcg, Ecl, Vk, Mx,   // beyond saturation: DIBL output resistance, CLM, their onset
    A, B, EGidl, C,                   // GIDL
    Count
  };
  std::array<double, Count> p{};
  double& operator[](int i) { return p[i]; }
  double operator[](int i) const { return p[i]; }
  bool gidl = false;  // the GIDL term is used (A, B, E, C fitted) or absent
  static const char* name(int i);
  double value(int i) const;        // the physical value
  void set(int i, double v);        // store the physical value v (clamped into its range)
};

// Thermal voltage of the model: wants kelvin.
struct ModelTemp {
  kit::Kelvin t;
  double phit() const { return kit::thermal_voltage(t); }
};

// GIDL: the smoothing of its threshold and a floor that keeps B/u finite, volts.
constexpr double kGidlSmooth = 0.01, kGidlFloor = 1e-6;

// |Id| (A per fin) at |Vgs| = vg, |Vds| = vd.
double current(const Params& p, double vg, double vd, double phit);

// The same model as an ngspice B-source expression in the node voltages given (e.g. "-v(g1)"
// and "-v(d1)" for a pMOS): the current it returns is |Id|. phit is written in as a number.
std::string bsource_expr(const Params& p, const std::string& vg, const std::string& vd, double phit);

}  // namespace mural::device
