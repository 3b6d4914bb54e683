// The compact model Milestone 1 fits to the kit's BSIM-CMG devices: alpha-power drive
// (Sakurai-Newton: K, alpha and a Vdsat law) made smooth from subthreshold to saturation, with
// the drain terms BSIM-CMG itself has. Magnitudes throughout: vg = |Vgs|, vd = |Vds| (source and
// bulk at 0), current |Id| in A per fin; sp(x) = ln(1 + e^x); phi_t = kT/q, T in kelvin.
//
// Barrier (what sets the current below threshold):
//   vdx   = (vd^pv + v0^pv)^(1/pv) - v0        drain bias the barrier sees: ~0 below the onset v0,
//                                              vd - v0 above. BSIM-CMG's vdsx is pv = 2, v0 = 0.1 V;
//                                              the reference is flat to ~60 mV and then linear,
//                                              which wants pv > 2.
//   vov   = vg - Vth + eta vdx                 DIBL: the threshold falls with the drain bias
//   s     = SS/ln10 (1 + sd vdx + sg vov)      slope factor n phi_t, degraded by the drain (BSIM's
//                                              CDSCD) and by the gate (the pMOS subthreshold current
//                                              is not quite exponential in vg)
// Drive:
//   Veff  = w sp(vov / w), w = alpha s         e^(vov/w) below threshold, vov above
//   Isat  = K Veff^alpha / (1 + th1 Veff + th2 Veff^2)   alpha-power, mobility terms (BSIM's UA/UB)
// Knee (linear region to saturation):
//   vi    = wi sp(vov / wi), wi = ki s         inversion level for the drain laws; ki sets how fast
//                                              they pass threshold (EKV's is 2 n phi_t)
//   Vdsat = kappa phi_t + t / (1 + t/Ec), t = Kv vi    Vdsat law: kappa phi_t below threshold, Kv vi
//                                              above it, bent by velocity saturation (Ec)
//   x     = vd / Vdsat
//   q     = 1 + (qm + dq x^2/(1 + x^2)) vi/(vi + vq)   sharpness of the knee: 1 below threshold; above
//                                              it qm at low vd and qm + dq through the knee (the linear
//                                              region and the knee do not bend alike)
//   Fd    = (1 - exp(-x^q))^(1/q)              drain factor
// Beyond saturation (BSIM-CMG's Moc and Mclm):
//   vde   = vd / (1 + (vd/(Vdsat + vk))^mx)^(1/mx)     effective drain voltage: vd, clamped at
//                                              Vdsat + vk; vd - vde is what saturation leaves over
//   v2    = vi + 2 phi_t
//   Moc   = 1 + pd (vd - vde)(Vdsat + v2) / (v2^2 (1 + pvag vi))   DIBL output resistance (BSIM's
//                                              PDIBL, PVAG): large below threshold, fading above
//   Mclm  = 1 + pc ln(1 + (vd - vde)/(pc (Vdsat + ecl))), pc = pc0 + pcg vi   channel-length
//                                              modulation (BSIM's PCLM + PCLMG qia)
// GIDL, drain to bulk (BSIM4 / BSIM-CMG form, used for the nMOS):
//   u     = 10 mV sp((vd - vg - E)/10 mV) + 1 uV          the gate-drain field, ~(Vdg - E)+
//   G     = A u exp(-B/u) vd^3 / (C + vd^3)    band-to-band tunnelling, times the drain-bulk factor
//
//   I     = Isat Fd Moc Mclm + G
//
// Below threshold vi -> 0, so q -> 1 and Vdsat -> kappa phi_t: I = K w^alpha e^(vov/s)
// (1 - e^(-vd/(kappa phi_t))) Moc Mclm, the slope is SS whatever alpha is, the drain factor is the
// diffusion law (kappa ~ 1: BSIM-CMG's own law is 1 - e^(-vd/(n phi_t))), and Moc, Mclm and DIBL
// set in above their onsets (60..100 mV).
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
// Added to vd/Vdsat in the drain factor, so that its derivative stays finite at vd = 0 (where
// ngspice differentiates the B-source expression); it moves the current by 1e-9 of Isat.
constexpr double kKneeFloor = 1e-9;

// |Id| (A per fin) at |Vgs| = vg, |Vds| = vd.
double current(const Params& p, double vg, double vd, double phit);

// The same model as an ngspice B-source expression in the node voltages given (e.g. "-v(g1)"
// and "-v(d1)" for a pMOS): the current it returns is |Id|. phit is written in as a number.
std::string bsource_expr(const Params& p, const std::string& vg, const std::string& vd, double phit);

}  // namespace mural::device
