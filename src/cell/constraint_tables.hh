// The constraint tables of a rising-edge arc, as Liberty timing groups (issue 8, item 3):
// setup_rising and hold_rising on the data pin (rise_constraint: data rising, fall_constraint:
// data falling; index_1 the data transition, index_2 the clock transition), and
// min_pulse_width on the clock pin (rise_constraint: high pulse, fall_constraint: low pulse;
// index_1 the clock transition), each value the worst over both data levels, unconditional.
// Searches by cell/constraint.hh and cell/mpw.hh; one row per search for the report.
#pragma once
#include <string>
#include <vector>

#include "cell/arc.hh"
#include "liberty/liberty.hh"
#include "measure/constraint_search.hh"

namespace mural::cell {

// Indices of the tables (SI), read from the shipped library by the caller.
struct ConstraintIndex {
  std::vector<double> constrained, related;  // setup/hold: D transition (index_1), CLK transition (index_2)
  std::vector<double> mpw;                   // min_pulse_width: CLK transition (index_1)
};

// One search: which table and point, the data level it captured (min_pulse_width), and
// whether its value is the table's (the larger of the two data levels for min_pulse_width).
struct ConstraintRow {
  std::string timing_type, table;
  double constrained = 0, related = 0;  // s; min_pulse_width: constrained = the clock slew, related = 0
  double new_level = -1;                // V, min_pulse_width only
  double floor = -1;                    // s, min_pulse_width only: w_clamp
  bool kept = true;
  measure::SearchResult search;
};

struct ConstraintTables {
  std::vector<liberty::TimingArc> data_pin;  // setup_rising, hold_rising (related pin: the clock)
  liberty::TimingArc clock_pin;              // min_pulse_width (related pin: the clock itself)
  std::vector<ConstraintRow> rows;
};

// `load` on the output (the smallest load of the shipped clock-to-output index).
ConstraintTables characterise_constraints(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                          const ConstraintIndex& index, double load);

}  // namespace mural::cell
