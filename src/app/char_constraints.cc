// mural char, constraint part: the report of the constraint kinds (cell/kinds/setup_hold.cc,
// cell/kinds/min_pulse_width.cc), one row per search into
// <run>/char/<cell>_<corner>_<scenario>.constraint.tsv.
#include <iostream>

#include "app/common.hh"
#include "cell/constraint_tables.hh"

namespace mural::app {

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
