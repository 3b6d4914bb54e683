#include "ageing/scenario.hh"

#include "catalogue/catalogue.hh"

namespace mural::ageing {
namespace {
std::vector<Scenario> rows(bool unseen) {
  std::vector<Scenario> v;
  for (auto& s : catalogue::get().scenarios)
    if (s.unseen == unseen) v.push_back({s.name, s.condition, s.age_s});
  return v;
}
}  // namespace

const std::vector<Scenario>& scenarios() {
  static const std::vector<Scenario> all = rows(false);
  return all;
}
const std::vector<Scenario>& unseen_scenarios() {
  static const std::vector<Scenario> all = rows(true);
  return all;
}

std::vector<Scenario> unseen_sample(bool ci) {
  std::vector<Scenario> v;
  for (auto& s : catalogue::get().scenarios)
    if (s.unseen && (!ci || s.ci)) v.push_back({s.name, s.condition, s.age_s});
  return v;
}

}  // namespace mural::ageing
