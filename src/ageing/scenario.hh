// Ageing scenarios of the chain, read from the catalogue's rows.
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

// The scenario rows of the catalogue (cells/catalogue.lib), in file order: those characterised
// into Liberty (scenarios(); which corner runs which is the corner row's), and the ageing
// points the sensitivity prediction never saw (unseen_scenarios(), mural_use : unseen; issue 8,
// item 8), never a Liberty file.
const std::vector<Scenario>& scenarios();
const std::vector<Scenario>& unseen_scenarios();
// The unseen points of a sample: all of them, or (ci) those marked mural_ci : true.
std::vector<Scenario> unseen_sample(bool ci);

}  // namespace mural::ageing
