#include "app/shipped_constraints.hh"

#include <stdexcept>

namespace mural::app {

ShippedConstraints read_shipped_constraints(const ArcRun& a, const std::string& cell_name, const cell::ArcSpec& arc) {
  const auto sh = liberty::read_header(a.shipped);
  ShippedConstraints out;
  for (auto k : kSetupHold)
    for (auto e : cell::kEdges)
      out.tables[{static_cast<int>(k), cell::idx(e)}] =
          liberty::read_timing_table(a.shipped, sh, cell_name, arc.data, arc.related,
                                     std::string(cell::name(k)) + "_rising",
                                     e == cell::Edge::Rise ? "rise_constraint" : "fall_constraint");
  const auto& t0 = out.tables.begin()->second;
  for (auto& [key, t] : out.tables)
    if (t.index_1 != t0.index_1 || t.index_2 != t0.index_2)
      throw std::runtime_error("shipped setup/hold tables of " + cell_name + " do not share one index");
  out.index = {t0.index_1, t0.index_2};
  return out;
}

}  // namespace mural::app
