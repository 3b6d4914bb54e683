// Ageing scenarios of the chain: fresh and the WC condition at three ages; and the ageing
// points the sensitivity check (mural sens) predicts and simulates directly, never
// characterised into Liberty.
#pragma once
#include <string>
#include <vector>

namespace mural::ageing {

struct Scenario {
  std::string name;       // "fresh", "wc_1mo", ...
  std::string condition;  // "WC", "Nom", "BC" ("" for fresh)
  double age_s;
};

constexpr double kMonth = 365.25 * 86400 / 12, kYear = 365.25 * 86400;

inline const std::vector<Scenario>& scenarios() {
  static const std::vector<Scenario> all{{"fresh", "", 0},
                                         {"wc_1mo", "WC", kMonth},
                                         {"wc_1y", "WC", kYear},
                                         {"wc_10y", "WC", 10 * kYear}};
  return all;
}

// Ageing points the sensitivity prediction never saw (issue 8, item 8): mural sens predicts
// each value from fresh and a small shift, and compares with a direct run at these. A list of
// their own, not a role in scenarios(): every loop over scenarios() (Liberty, merge, STA,
// c-arc, Makefile, CMake) stays as it is, and nothing here can slip into the Liberty set.
// dVth from eq. (1) (app::dvth_for): Nom 1 y 68.8 mV, BC 10 y 64.5 mV at TT.
inline const std::vector<Scenario>& unseen_scenarios() {
  static const std::vector<Scenario> all{{"nom_1y", "Nom", kYear}, {"bc_10y", "BC", 10 * kYear}};
  return all;
}

}  // namespace mural::ageing
