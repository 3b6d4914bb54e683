// c-constraint: the independent check of the constraint tables (src/check/constraint_check),
// judged per table. Pure: rows in, a verdict out, so the gate is unit-tested at its edges.
//
// A table's rows are grouped by point. A point counts when both sides carry all their rows:
// one per expected level (the d column: on setup/hold one per sensitising state of the other
// inputs, "-" when none; on min_pulse_width one per data level, "0" and "1"); a side missing a
// level, or carrying one not expected, leaves the point incomplete. Its +1 ps side is met when
// every row of it passes, its -1 ps side when at least one row fails (the value is the worst
// over the levels: at V - 1 ps one level at least must fail).
// The table is met with at least `required` points, all of them met on both sides.
#pragma once
#include <set>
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
// want: the levels of a complete point (check::ConstraintTable::levels()).
ConstraintSummary summarise_constraint(const std::vector<check::ConstraintRow>& rows, const std::set<std::string>& want);
// The levels of a table without states: {"0", "1"} on min_pulse_width, {"-"} otherwise.
ConstraintSummary summarise_constraint(const std::vector<check::ConstraintRow>& rows, bool mpw);
bool constraint_met(const ConstraintSummary& s, int required);

}  // namespace mural::verify
