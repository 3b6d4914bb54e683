// The shipped setup/hold tables of a flop's clock arc, as mural constraint and mural sens read
// them: setup_rising and hold_rising, rise_constraint and fall_constraint, on one shared
// (D transition x CLK transition) index.
#pragma once
#include <map>
#include <string>
#include <utility>

#include "app/common.hh"
#include "cell/constraint.hh"

namespace mural::app {

// The setup and hold kinds in the order both commands run and report them.
inline constexpr cell::ConstraintKind kSetupHold[] = {cell::ConstraintKind::Setup, cell::ConstraintKind::Hold};

struct ShippedConstraints {
  // (int(kind), idx(data edge)) -> the shipped table
  std::map<std::pair<int, int>, liberty::Table> tables;
  cell::Grid index;  // their one index: slews = index_1 (D), loads = index_2 (CLK)
};
// Reads the four tables of `arc` (data pin, related clock) of `cell_name` from a.shipped;
// throws when they do not share one index.
ShippedConstraints read_shipped_constraints(const ArcRun& a, const std::string& cell_name, const cell::ArcSpec& arc);

}  // namespace mural::app
