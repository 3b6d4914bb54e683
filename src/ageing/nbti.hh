// Long-term NBTI threshold shift, equation (1) of Rossi et al., "Reliable Power Gating with
// NBTI Aging Benefits", Section II (Background on power gating and NBTI aging):
//
//   dVth = K_lt * sqrt(Cox * (Vdd - Vth)) * exp(-Ea / (k T)) * alpha^(1/6) * t^(1/6)
//
// Units are explicit: Cox in F/m^2, volts, kelvin, seconds; dVth in volts.
// Constants and where they come from:
//   K_lt = 2.7 V^1/2 F^-1/2 s^-1/6   paper, text under eq. (1)
//   n    = 1/6 (time and alpha exponent)  paper, eq. (1)
//   k    = 8.617333262e-5 eV/K       Boltzmann constant (CODATA 2018)
//   Ea   = fitted here, see calibrate_ea(): the paper's "Ea ~ 0.8 eV" with K_lt = 2.7 puts
//          exp(-Ea/kT) near 1e-11 and dVth near 1e-10 V, so it cannot reproduce the paper's own
//          Table V. We keep K_lt and fit Ea to Table V's first row (47 mV after 10 h burn-in at
//          105 C, 1.3 V, alpha = 1, Vth0 = 0.5808 V), with the Cox of the kit's pMOS card, and
//          use Table V's second row (70 mV after 100 h) as the recomputed pass mark.
#pragma once
#include <stdexcept>
#include <string>

#include "kit/temperature.hh"

namespace mural::ageing {

using kit::Celsius;
using kit::Kelvin;

struct Model {
  double k_lt = 2.7;          // V^1/2 F^-1/2 s^-1/6
  double n = 1.0 / 6.0;       // exponent of alpha and t
  double ea_ev = 0.0;         // activation energy, eV (fitted, see above)
  double cox = 0.0;           // F/m^2
};

using kit::kBoltzmannEv;

// dVth in volts; vdd, vth in volts (|Vth| of the pMOS), t in seconds, alpha in [0, 1].
double delta_vth(const Model& m, double vdd, double vth, Kelvin temp, double alpha, double t_seconds);

// Table V of the paper: burn-in at 105 C, 1.3 V, alpha 1, Vth0 0.5808 V.
struct TableVRow {
  double hours, dvth_mv;
};
constexpr TableVRow kTableV10h{10, 47};
constexpr TableVRow kTableV100h{100, 70};
constexpr double kTableVVdd = 1.3, kTableVVth = 0.5808;
constexpr Celsius kTableVTemp{105};
// Pass mark: Table V's 100 h row recomputed within 3 %.
constexpr double kTableVTol = 0.03;

// Ea that makes eq. (1) give row.dvth_mv with model's K_lt, n and Cox.
double calibrate_ea(const Model& m, const TableVRow& row = kTableV10h);
// Relative error of eq. (1) against Table V's 100 h row (the pass mark), at the burn-in
// temperature (Table V's 105 C unless a test passes another).
double table_v_check(const Model& m);
double table_v_check(const Model& m, Kelvin burn_in);

// The paper's three operating conditions (Section V).
struct Condition {
  std::string name;
  Celsius temp;
  double alpha;
};
const Condition& condition(const std::string& name);  // "WC", "Nom", "BC"

// The stress ratio of one pMOS under a condition (issue 14, item 2): alpha is the fraction of
// operating time the block is active (powered and clocked, running its workload); for the rest
// it is power-gated, as in Rossi et al.'s setting, and no pMOS is stressed. While active, a
// device is stressed for the fraction of time its workload transient measured (mural stress).
// Its stress ratio in eq. (1) is therefore alpha * fraction. With eq. (1)'s alpha^n, every
// device's dVth is the fully stressed device's dVth times fraction^n: at one corner the shifts
// of a cell keep fixed ratios across conditions and ages (one scalar per condition and age).
double stress_ratio(const Condition& c, double fraction);
// fraction^n: the device's dVth relative to a device stressed all the active time.
double stress_weight(const Model& m, double fraction);

}  // namespace mural::ageing
