// The catalogue: cells, corners and ageing scenarios as rows of one data file in the
// repository (cells/catalogue.lib, Liberty syntax; the file says why). Everything that loops
// over cells, corners or scenarios reads them here: the Makefile through `mural list`, the
// characterisation, the reference and verify. Nothing here knows a cell, corner or scenario
// by name.
#pragma once
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "catalogue/logic.hh"

namespace mural::catalogue {

// Every catalogue failure names the file, the row and the line.
struct CatalogueError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A pin and its role, in Liberty's own attributes.
struct Pin {
  std::string name, direction;   // input, output
  std::string function;          // output: Liberty function ("IQN", "!(A * B)")
  std::string nextstate_type;    // input: data, scan_in, scan_enable, preset, clear ("" none)
  bool clock = false;            // clock : true
  bool gate_enable = false;      // clock_gate_enable_pin : true
  bool gate_test = false;        // clock_gate_test_pin : true
};

// The state of a sequential cell: Liberty's ff or latch group, as written.
struct State {
  std::string group;       // "ff" or "latch"
  std::string iq, iqn;
  std::string clocked_on;  // ff: clocked_on; latch: enable
  std::string next_state;  // ff: next_state; latch: data_in
  std::string clear, preset, clear_preset_var1, clear_preset_var2;
};

struct Cell {
  std::string name, family;          // family: the shipped NLDM family ("SEQ", "INVBUF", "SIMPLE")
  std::vector<std::string> corners;  // where it is characterised
  // mural_scenarios: the scenarios it is characterised at, of its corners' (empty: all of them).
  std::vector<std::string> scenarios;
  // The CI sample (mural_ci): "corner:scenario" words, "corner:*" for all of a corner's
  // scenarios, or "none"; empty: every build of the cell is in the sample.
  std::vector<std::string> ci;
  bool bench = false;  // mural_bench : true: in make bench's sample (one cell per arc kind)
  bool sens = false;   // mural_sens : true: its aged values predicted from sensitivities (mural sens)
  std::vector<Pin> pins;
  std::optional<State> state;
  int line = 0;
  const Pin& pin(const std::string& name) const;  // throws CatalogueError
  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
};

struct Corner {
  std::string name, model_card, nldm;  // nldm: the token of the shipped NLDM file names ("TT")
  std::vector<std::string> scenarios;  // characterised at this corner
  int line = 0;
};

struct Scenario {
  std::string name, condition;  // condition: "WC", "Nom", "BC", "" when fresh
  double age_s = 0;
  bool unseen = false;          // a prediction point only: never a Liberty file
  bool ci = false;              // an unseen point of the CI sample (mural_ci : true)
};

// One (cell, corner, scenario) the chain builds: one Liberty file.
struct Build {
  std::string cell, corner, scenario;
};

struct Catalogue {
  std::string path;
  std::vector<Cell> cells;
  std::vector<Corner> corners;
  std::vector<Scenario> scenarios;  // in file order, unseen ones too
  const Cell& cell(const std::string& name) const;          // throws CatalogueError
  const Corner& corner(const std::string& name) const;      // throws CatalogueError
  const Scenario& scenario(const std::string& name) const;  // throws CatalogueError
  std::vector<std::string> cell_names() const;
  std::vector<std::string> corner_names() const;
  // Every (cell, corner, scenario): each cell at each of its corners, each corner's scenarios;
  // with ci, only the CI sample's (each cell's mural_ci).
  std::vector<Build> builds(bool ci = false) const;
};

// The logic a cell row states, as one line (pins with direction, function and roles; the ff or
// latch group): what mural logic confirmed, written into its report, and compared by the
// commands that need a confirmed row (a report of another row is not this row's).
std::string logic_signature(const Cell& c);

// Each row of a catalogue file as canonical text (its attributes and groups, one a line; comments
// and layout dropped), keyed "cell_<name>", "corner_<name>", "scenario_<name>": make's stamps
// (mural list --rows), rewritten only when a row's text changes.
std::map<std::string, std::string> row_texts(const std::string& path);

// Reads and checks a catalogue: every row complete, every name once, every expression
// parsed, every corner and scenario a row names defined; throws CatalogueError naming the row.
Catalogue read(const std::string& path);
// The catalogue of this process: $MURAL_CATALOGUE when set, else cells/catalogue.lib of the
// source tree. Read once.
const Catalogue& get();
std::string default_path();

}  // namespace mural::catalogue
