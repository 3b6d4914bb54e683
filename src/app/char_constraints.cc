// mural char, constraint part: the report of the constraint kinds (cell/kinds/setup_hold.cc,
// cell/kinds/min_pulse_width.cc), one row per search into
// <run>/char/<cell>_<corner>_<scenario>.constraint.tsv; and the shipped constraint index of a
// clock edge (mural verify), read by the same kinds.
#include <iostream>

#include "app/common.hh"
#include "cell/constraint_tables.hh"

namespace mural::app {

cell::ConstraintIndex shipped_constraint_index(const ArcRun& a, const cell::ArcSpec& arc) {
  const auto sh = liberty::read_header(a.shipped);
  // ArcRun names no corner yet (the lead's --corner work adds it); the corner only tags errors.
  const cell::Shipped shipped{a.shipped, sh, a.shipped_path, kCorner};
  cell::ConstraintIndex ix;
  bool setup_hold = false, mpw = false;
  for (const auto& c : a.spec.constraints) {
    if (c.related != arc.related || c.active != arc.active) continue;
    if (c.kind == cell::Kind::SetupHold && c.data == arc.data) {
      const auto k = cell::builder(c.kind).index(shipped, c);
      ix.constrained = k.index_1, ix.related = k.index_2, setup_hold = true;
    } else if (c.kind == cell::Kind::MinPulseWidth) {
      ix.mpw = cell::builder(c.kind).index(shipped, c).index_1, mpw = true;
    }
  }
  if (!setup_hold || !mpw)
    throw std::runtime_error("cell " + a.spec.name + " arc " + arc.name() + ": the catalogue gives no " +
                             (setup_hold ? "min_pulse_width" : "setup/hold of " + arc.data));
  return ix;
}

void char_constraints(const std::string& cell_name, const cell::Characterised& ch, const std::string& tsv_path) {
  for (const auto& l : ch.log) std::cout << l << "\n";
  if (ch.rows.empty()) return;
  write_file(tsv_path, cell::constraint_report(cell_name, ch.rows));
  int sims = 0, refine = 0, clamped = 0;
  for (const auto& r : ch.rows) sims += r.search.sims(), refine += r.search.refine_sims, clamped += r.search.clamped;
  const double n = static_cast<double>(ch.rows.size());
  std::cout << cell_name << " constraints: " << ch.rows.size() << " searches, " << sims << " simulations, mean "
            << sims / n << " per point (" << refine / n << " after bracketing), " << clamped
            << " min_pulse_width searches at their floor; wrote " << tsv_path << "\n";
}

}  // namespace mural::app
