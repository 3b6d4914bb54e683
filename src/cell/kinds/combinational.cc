// Kind::Combinational: input -> output of a cell without state. Stimulus: decks/comb_arc.sp
// with every other input tied at its ArcSpec::ties level, one edge job per point and input
// edge (decks/edge.ctl), pin charge by decks/pins.ctl (cell/arc.cc). Tables on the shipped
// combinational group's index, on the output pin.
#include "cell/kinds/kind.hh"

namespace mural::cell {
namespace {

class Combinational : public KindBuilder {
 public:
  Kind kind() const override { return Kind::Combinational; }
  std::string pin(const ArcSpec& a) const override { return a.output; }
  KindIndex index(const Shipped& sh, const ArcSpec& a) const override {
    return delay_index(sh, a, "");  // the kit writes no timing_type on combinational groups
  }
  KindOutput measure(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                     const KindIndex& ix) const override {
    return delay_tables(ctx, a, net, ix, pin(a));
  }
};

}  // namespace

std::unique_ptr<KindBuilder> make_combinational() { return std::make_unique<Combinational>(); }

}  // namespace mural::cell
