// From measured arcs to Liberty: the catalogue of cells this issue characterises, the
// table grid (chosen inside the shipped tables' index range), and the checks against
// direct runs and against the shipped tables.
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "cell/arc.hh"
#include "liberty/liberty.hh"

namespace mural::cell {

struct PinSpec {
  std::string name, direction, function;
  bool clock = false;
};

struct CellSpec {
  std::string name;
  std::vector<PinSpec> pins;
  ArcSpec arc;                     // the characterised arc
  std::optional<liberty::Ff> ff;
  std::string shipped_group;       // shipped Liberty family holding the cell: "SEQ", "INVBUF"
};

const CellSpec& spec(const std::string& cell);
std::vector<std::string> cell_names();
// Shipped NLDM file of a family and corner under $FLOW_HOME (throws NoKit when absent).
std::string shipped_liberty(const std::string& family, const std::string& corner);
// Header values of the corner as the characterisation uses them.
Corner corner_from(const liberty::Header& h, const std::string& corner);

struct Grid {
  std::vector<double> slews, loads;  // SI
};
// Three points of each shipped 7-point axis of the arc's cell_rise table (see library.cc).
Grid choose_grid(const liberty::Table& shipped);

// Tables of one arc on the grid, pin capacitances averaged over the grid.
struct Characterised {
  liberty::TimingArc arc;
  double related_cap[2] = {0, 0}, data_cap[2] = {0, 0};
};
Characterised characterise(const Context& ctx, const CellSpec& s, const kit::CellNetlist& net, const Grid& g);
liberty::Cell to_liberty(const CellSpec& s, const Characterised& c, double area, double max_cap);

// One compared value.
struct Check {
  std::string cell, arc, table, scenario, against;  // against: "direct" or "shipped"
  double slew = 0, load = 0, reference = 0, model = 0;
  double abs_err() const { return model - reference; }
  double rel_err() const { return (model - reference) / reference; }
};
// Bound for direct-run checks: 5% or 2 ps, whichever is larger.
bool within_direct(const Check& c);
// Bound of the fast decks against a reference run of the same point (reltol 1e-4, 0.25 ps
// maximum step): max(0.1 ps, 0.2 % of the reference), issue 5.
constexpr double kNumericsAbs = 0.1e-12, kNumericsRel = 0.002;
bool within_numerics(double reference, double value);

// Points off the grid, inside its range, drawn log-uniformly with a fixed seed.
std::vector<Point> validation_points(const Grid& g, int n, unsigned seed);
// Model values from a Liberty arc (as read back from the written file) for an input edge.
// timing_sense decides which output edge, and so which table, an input edge maps to.
std::vector<Check> compare_direct(const CellSpec& s, const liberty::TimingArc& model, const std::vector<Measured>& direct,
                                  const std::string& scenario);
std::vector<Check> compare_shipped(const CellSpec& s, const liberty::TimingArc& ours, const liberty::TimingArc& shipped);

std::string checks_tsv_header();
std::string to_tsv(const Check& c);
std::vector<Check> read_checks(const std::string& path);

}  // namespace mural::cell
