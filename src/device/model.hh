// The compact model Milestone 1 fits to the kit's BSIM-CMG devices: alpha-power drive
// (Sakurai-Newton: K, alpha and a Vdsat law) made smooth from subthreshold to saturation, with
// the DIBL, mobility, output-resistance and leakage terms the 5 % playback bound needed, each
// named after the BSIM-CMG effect it stands for. Magnitudes throughout: vg = |Vgs|,
// vd = |Vds| (source at 0), current |Id| in A per fin. sp(x) = ln(1 + e^x).
//
// Barrier (subthreshold and threshold):
//   vdx   = (vd^pv + v0^pv)^(1/pv) - v0       drain bias the barrier sees: quiet below ~v0, then ~vd
//                                            (BSIM-CMG's DIBL is negligible under ~70 mV; measured)
//   vov   = vg - Vth + eta vdx               DIBL
//   s     = SS/ln 10 (1 + sd vdx + sg vov)   subthreshold slope, V per e-fold, degraded by the drain
//                                            (BSIM's CDSCD) and the gate
//   Veff  = w sp(vov / w), w = alpha s       e^(vov/w) below Vth, vov above
// Drive:
//   Isat  = K Veff^alpha / (1 + th1 Veff + th2 Veff^2)    alpha-power; mobility degradation (BSIM's UA/UB)
// Vdsat law and the drain:
//   vi    = wi sp(vov / wi), wi = ki s       inversion measure the drain laws use
//   Vdsat = kappa phi_t + Kv vi / (1 + Kv vi / Ec)          Vdsat law: kappa phi_t below threshold,
//                                            ~Kv vi above, bent over by velocity saturation (Ec)
//   x     = vd / Vdsat,  q = 1 + (qm + dq x^2/(1+x^2)) vi/(vi + vq)
//   Fd    = (1 - exp(-x^q))^(1/q)            below threshold 1 - e^(-vd/(kappa phi_t)): the diffusion
//                                            law; a knee that sharpens with inversion above
// Beyond saturation:
//   vde   = vd / (1 + (vd/(Vdsat + vk))^mx)^(1/mx)          the part of vd the channel holds
//   Mdibl = 1 + pd (vd - vde)(Vdsat + v2) / (v2^2 (1 + pvag vi)), v2 = vi + 2 phi_t
//                                            output resistance from DIBL (BSIM's PDIBL, PVAG)
//   Mclm  = 1 + pc' ln(1 + (vd - vde)/(pc' (Vdsat + ecl))), pc' = pc + pcg vi
//                                            channel-length modulation (BSIM's PCLM, PCLMG)
// Leakage (nMOS; fitted only where the off-state current shows it):
//   Igidl = A u e^(-B/u) vd^3/(C + vd^3), u = smooth max(vd - vg - E, 0)   GIDL, drain to bulk
//
//   I = Isat Fd Mdibl Mclm + Igidl
//
// phi_t = kT/q with T in kelvin is part of the model (the diffusion law and the Vdsat floor):
// the thermal voltage is computed from a kit::Kelvin, never from a bare number.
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
