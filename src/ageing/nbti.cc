#include "ageing/nbti.hh"

#include <cmath>
#include <string>
#include <vector>

namespace mural::ageing {

double delta_vth(const Model& m, double vdd, double vth, Kelvin temp, double alpha, double t_seconds) {
  if (m.cox <= 0) throw std::invalid_argument("NBTI model: Cox not set");
  if (alpha < 0 || alpha > 1) throw std::invalid_argument("NBTI model: alpha outside [0, 1]");
  if (t_seconds < 0) throw std::invalid_argument("NBTI model: negative time");
  if (vdd <= vth) return 0.0;  // no inversion, no stress
  return m.k_lt * std::sqrt(m.cox * (vdd - vth)) * std::exp(-m.ea_ev / (kBoltzmannEv * temp.value())) *
         std::pow(alpha, m.n) * std::pow(t_seconds, m.n);
}

double calibrate_ea(const Model& m, const TableVRow& row) {
  const Kelvin t = kit::to_kelvin(kTableVTemp);
  Model unit = m;
  unit.ea_ev = 0.0;
  const double without_arrhenius = delta_vth(unit, kTableVVdd, kTableVVth, t, 1.0, row.hours * 3600.0);
  // dVth = without * exp(-Ea/kT)  =>  Ea = kT * ln(without / dVth)
  return kBoltzmannEv * t.value() * std::log(without_arrhenius / (row.dvth_mv * 1e-3));
}

double table_v_check(const Model& m) { return table_v_check(m, kit::to_kelvin(kTableVTemp)); }

double table_v_check(const Model& m, Kelvin burn_in) {
  const double dv = delta_vth(m, kTableVVdd, kTableVVth, burn_in, 1.0, kTableV100h.hours * 3600.0);
  return dv / (kTableV100h.dvth_mv * 1e-3) - 1.0;
}

const Condition& condition(const std::string& name) {
  static const std::vector<Condition> all{{"WC", Celsius(100), 0.75}, {"Nom", Celsius(75), 0.5}, {"BC", Celsius(50), 0.25}};
  for (auto& c : all)
    if (c.name == name) return c;
  throw std::invalid_argument("unknown ageing condition " + name);
}

double stress_ratio(const Condition& c, double fraction) {
  if (!(fraction >= 0 && fraction <= 1)) throw std::invalid_argument("stress fraction outside [0, 1]");
  return c.alpha * fraction;
}

double stress_weight(const Model& m, double fraction) {
  if (!(fraction >= 0 && fraction <= 1)) throw std::invalid_argument("stress fraction outside [0, 1]");
  return std::pow(fraction, m.n);
}

}  // namespace mural::ageing
