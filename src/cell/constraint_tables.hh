// The constraint kinds' report (cell/kinds/setup_hold.cc, cell/kinds/min_pulse_width.cc): one
// row per search, written by mural char to <run>/char/<cell>_<corner>_<scenario>.constraint.tsv;
// and the shipped constraint index of a flop's clock edge in one struct (mural verify).
#pragma once
#include <string>
#include <vector>

#include "measure/constraint_search.hh"

namespace mural::cell {

// One search: which table and point, the data level it captured (min_pulse_width), and
// whether its value is the table's (the larger of the two data levels for min_pulse_width).
struct ConstraintRow {
  std::string arc;  // "D vs CLK": the constrained (or data) pin against the clock
  std::string timing_type, table;
  double constrained = 0, related = 0;  // s; min_pulse_width: constrained = the clock slew, related = 0
  double new_level = -1;                // V, min_pulse_width only
  double floor = -1;                    // s, min_pulse_width only: w_clamp
  bool kept = true;
  measure::SearchResult search;
  // The levels of the other inputs during the search ("SE=0 SI=1"; "-" when none): a table
  // over several sensitising states keeps the worst (largest) search per point (kept).
  std::string state = "-";
};

// The report: a header line, then one line per row (columns as mural verify and the tests read them).
std::string constraint_report(const std::string& cell, const std::vector<ConstraintRow>& rows);

// Indices of the constraint tables of one clock edge (SI), as the SetupHold and MinPulseWidth
// kinds read them from the shipped library.
struct ConstraintIndex {
  std::vector<double> constrained, related;  // setup/hold: D transition (index_1), CLK transition (index_2)
  std::vector<double> mpw;                   // min_pulse_width: CLK transition (index_1)
};

}  // namespace mural::cell
