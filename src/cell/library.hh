// From measured arcs to Liberty: the catalogue of cells Mural characterises, each arc's table
// index (the shipped 7x7 index of the same cell, arc and corner, read at run time), and the
// Liberty cell written from the measured tables.
#pragma once
#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "catalogue/catalogue.hh"
#include "cell/arc.hh"
#include "cell/kinds/kind.hh"
#include "liberty/liberty.hh"

namespace mural::cell {

struct PinSpec {
  std::string name, direction, function;
  bool clock = false;
};

// A cell as the chain characterises it, derived from its catalogue row (catalogue/catalogue.hh):
// the arcs follow from the pins' roles and the cell's logic, never from a list.
struct CellSpec {
  std::string name;
  std::vector<PinSpec> pins;
  std::vector<ArcSpec> arcs;         // delay arcs (Combinational, ClockEdge), one per related pin and output
  std::vector<ArcSpec> constraints;  // SetupHold or LatchSetupHold (one per data-like pin), MinPulseWidth (the clock)
  std::optional<liberty::Ff> ff;
  std::optional<liberty::Latch> latch;
  std::string shipped_group;       // shipped Liberty family holding the cell: "SEQ", "INVBUF", "SIMPLE"
  const ArcSpec& arc(const std::string& related) const;
  std::vector<std::string> inputs() const;
};

// The spec of a catalogue cell (throws naming the row when its roles or logic give no arc, or
// an arc that no input vector sensitises).
const CellSpec& spec(const std::string& cell);
CellSpec derive(const catalogue::Cell& row);
std::vector<std::string> cell_names();
// Shipped NLDM file of a family and corner (a corner row of the catalogue; its nldm token
// names the files) under $FLOW_HOME (throws NoKit when absent).
std::string shipped_liberty(const std::string& family, const std::string& corner);
// Header values of the corner as the characterisation uses them.
Corner corner_from(const liberty::Header& h, const std::string& corner);
// A corner row of the catalogue with its VDD, temperature and thresholds read from the
// shipped SEQ header of that corner (throws naming the row when the kit lacks it).
Corner corner(const std::string& name);

// Table index of one arc: input transitions (index_1) and output loads (index_2), SI.
struct Grid {
  std::vector<double> slews, loads;
};
// The whole index of the shipped table (7x7 in the kit); throws when it is not a 2-D table.
Grid index_of(const liberty::Table& shipped);
// The index of a delay arc (Combinational, ClockEdge) read by its kind from the shipped Liberty.
Grid delay_grid(const Shipped& sh, const ArcSpec& a);

const char* table_name(bool delay, Edge output_edge);
// The four delay tables of an arc, in a fixed order.
const std::array<std::string, 4>& delay_tables();

// Measured tables of every arc and constraint of a cell and the pin capacitances of its inputs.
struct Characterised {
  // Every timing group with its pin, in the order of CellSpec::arcs, then CellSpec::constraints.
  std::vector<PinGroup> groups;
  std::map<std::string, std::array<double, 2>> pin_cap;  // input pin -> {rise, fall}, F
  std::map<std::string, double> max_transition;          // input pin -> end of its delay index
  std::map<std::string, double> max_capacitance;         // output pin -> end of its load index
  std::vector<ConstraintRow> rows;                       // constraint kinds: one per search
  // One line per arc and constraint: kind, tables, ngspice runs and CPU-s.
  std::vector<std::string> log;
};
// What characterise() measures: the delay arcs only (mural char --scope delay), or
// every arc and constraint.
enum class Scope { DelayArcs, All };
// Every arc (and, with Scope::All, every constraint) of s through its kind's builder
// (cell/kinds/kind.hh): index from the shipped Liberty `sh`, stimulus, measurement.
Characterised characterise(const Context& ctx, const CellSpec& s, const kit::CellNetlist& net, const Shipped& sh,
                           Scope scope);
// Each group on its pin (the builder's pin()); max_capacitance on the outputs and
// max_transition on the inputs are the delay index ends, as the kit's library writes them.
liberty::Cell to_liberty(const CellSpec& s, const Characterised& c, double area);

// Bound of the fast decks against a reference run of the same point (reltol 1e-4, 0.25 ps
// maximum step): max(0.1 ps, 0.2 % of the reference), issue 5.
constexpr double kNumericsAbs = 0.1e-12, kNumericsRel = 0.002;
bool within_numerics(double reference, double value);

}  // namespace mural::cell
