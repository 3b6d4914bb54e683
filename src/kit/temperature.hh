// Temperatures carry their unit in their type. SPICE's .temp and Liberty's nom_temperature
// are Celsius; Boltzmann factors (the NBTI Arrhenius term, the thermal voltage of the
// compact model) want kelvin. Neither converts to the other implicitly, and neither is a
// bare double: passing one where the other is wanted does not compile.
#pragma once
#include <stdexcept>
#include <string>

namespace mural::kit {

constexpr double kZeroCelsiusInKelvin = 273.15;
constexpr double kBoltzmannEv = 8.617333262e-5;  // eV/K (CODATA 2018); kT/q in volts per kelvin

class Celsius {
 public:
  explicit constexpr Celsius(double c) : c_(c) {}
  constexpr double value() const { return c_; }
  bool operator==(const Celsius& o) const { return c_ == o.c_; }

 private:
  double c_;
};

// Constructing a Kelvin from a value below 150 K throws: that is a Celsius figure passed where
// kelvin is wanted.
class Kelvin {
 public:
  explicit Kelvin(double k) : k_(k) {
    if (!(k >= 150.0 && k <= 1000.0))
      throw std::invalid_argument("temperature " + std::to_string(k) +
                                  " K is outside 150..1000 K: a Celsius value passed where kelvin is wanted?");
  }
  double value() const { return k_; }

 private:
  double k_;
};

inline Kelvin to_kelvin(Celsius c) { return Kelvin(c.value() + kZeroCelsiusInKelvin); }
inline Celsius to_celsius(Kelvin k) { return Celsius(k.value() - kZeroCelsiusInKelvin); }
// kT/q in volts.
inline double thermal_voltage(Kelvin t) { return kBoltzmannEv * t.value(); }

}  // namespace mural::kit
