// Arc kinds as a registry. Every cell::Kind (cell/arc.hh) has one builder, in a file of its own
// under src/cell/kinds/, registered in kinds/registry.cc. A builder
//   - reads its table index from the shipped Liberty of the cell and corner (never typed),
//   - builds its stimulus and measures its tables (on the stimulus and measurement code of
//     cell/arc.cc, cell/constraint.cc and cell/mpw.cc),
//   - returns Liberty timing groups with the pin each belongs on, and the pin charge it measured.
// cell::characterise (cell/library.hh) loops over CellSpec::arcs and CellSpec::constraints
// through builder(kind); cell::to_liberty puts each group on its pin. Adding a kind (latch
// D->Q, clear/preset, recovery/removal) is one file here, its enumerator in cell::Kind and
// one line in registry.cc (its reference deck in src/check is the reference's own).
#pragma once
#include <array>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cell/arc.hh"
#include "cell/constraint_tables.hh"
#include "liberty/liberty.hh"

namespace mural::cell {

// The shipped Liberty of the cell's family at one corner, parsed.
struct Shipped {
  const liberty::Group& lib;
  const liberty::Header& header;  // of lib
  std::string path;
  std::string corner;
};

// Table index of one arc or constraint, read from the shipped Liberty (SI).
struct KindIndex {
  std::vector<double> index_1, index_2;  // index_2 empty for a 1-D table (min_pulse_width)
  // Constraint kinds: the output load of every probe, the smallest load of the shipped
  // clock-to-output index of the same cell (0 for the delay kinds, whose loads are index_2).
  double load = 0;
};

// One Liberty timing group and the pin of the cell it belongs on.
struct PinGroup {
  std::string pin;
  liberty::TimingArc group;
};

// What one arc or constraint gives the cell.
struct KindOutput {
  std::vector<PinGroup> groups;
  // Pin charge as {rise, fall} sums over `count` points, per input pin: characterise()
  // takes each arc's mean, and the largest over the arcs that measured a pin.
  std::map<std::string, std::array<double, 2>> cap_sum;
  std::map<std::string, int> cap_count;
  std::map<std::string, double> max_transition;   // input pin -> the last transition of its index
  std::map<std::string, double> max_capacitance;  // output pin -> the last load of its index
  std::vector<ConstraintRow> rows;                // constraint kinds: one row per search
};

class KindBuilder {
 public:
  virtual ~KindBuilder() = default;
  virtual Kind kind() const = 0;
  // The pin the kind's groups belong on: the output (delay arcs), the constrained pin
  // (setup/hold), the clock (min_pulse_width).
  virtual std::string pin(const ArcSpec& a) const = 0;
  // Throws naming cell, arc, corner and the shipped file when the table is absent or not a
  // table to characterise on.
  virtual KindIndex index(const Shipped& sh, const ArcSpec& a) const = 0;
  // Every table of the arc at every index point. Throws spice::SimError naming cell, arc,
  // corner, scenario, point and the kept deck of the failing run.
  virtual KindOutput measure(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                             const KindIndex& ix) const = 0;
};

// The builder of a kind; throws std::logic_error naming the kind when none is registered.
const KindBuilder& builder(Kind k);

// One factory per kind file (kinds/<kind>.cc), called by the registry only.
std::unique_ptr<KindBuilder> make_combinational();
std::unique_ptr<KindBuilder> make_clock_edge();
std::unique_ptr<KindBuilder> make_setup_hold();
std::unique_ptr<KindBuilder> make_min_pulse_width();
std::unique_ptr<KindBuilder> make_latch_setup_hold();

// "SE=0 SI=1": the tie levels of a sensitising state ("-" when none).
std::string state_text(const std::map<std::string, int>& ties);
// The shipped constraint index shared by setup_<edge> and hold_<edge> of a.data against a.related
// (rise and fall constraint on one index), read for the kinds SetupHold and LatchSetupHold.
KindIndex constraint_index(const Shipped& sh, const ArcSpec& a, const std::string& setup_type,
                           const std::string& hold_type);

// Shared by the kinds: "cell C arc A->Y (combinational) corner TT" and the index readers.
std::string kind_tag(const ArcSpec& a, const std::string& corner);
// The shipped clock-to-output delay table index of a flop's clock edge (cell_rise of the
// rising_edge or falling_edge group of a.output related to a.related).
liberty::Table shipped_clock_to_output(const Shipped& sh, const ArcSpec& a);
// The delay tables of one delay arc (cell_rise, cell_fall, rise_transition, fall_transition)
// on the index, the pin charge of its related pin (and data pin), and the index ends.
KindOutput delay_tables(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, const KindIndex& ix,
                        const std::string& pin);
KindIndex delay_index(const Shipped& sh, const ArcSpec& a, const std::string& timing_type_or_empty);

}  // namespace mural::cell
