// Ageing scenarios of the chain: fresh and the WC condition at three ages.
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

}  // namespace mural::ageing
