// c-constraint: the independent check of the constraint tables (src/check/constraint_check),
// judged per table. Pure: rows in, a verdict out, so the gate is unit-tested at its edges.
//
// A table's rows are grouped by point. A point counts when both sides carry all their rows
// (one on setup/hold; one per data level, two, on min_pulse_width). Its +1 ps side is met when
// every row of it passes, its -1 ps side when at least one row fails (for min_pulse_width the
// value is the worst over both data levels: at V - 1 ps one level at least must fail).
// The table is met with at least `required` points, all of them met on both sides.
#pragma once
#include <string>
#include <vector>

#include "check/constraint_check.hh"

namespace mural::verify {

struct ConstraintSummary {
  int points = 0;    // complete points
  int plus_ok = 0;   // points whose V + 1 ps side passes
  int minus_ok = 0;  // points whose V - 1 ps side fails, as it must
  int met = 0;       // points met on both sides
  int incomplete = 0;  // points missing a side or a data level
  std::string first_bad;  // the first point not met, for the report
};
// rows: those of one table (pin, timing_type, table) of one file.
ConstraintSummary summarise_constraint(const std::vector<check::ConstraintRow>& rows, bool mpw);
bool constraint_met(const ConstraintSummary& s, int required);

}  // namespace mural::verify
