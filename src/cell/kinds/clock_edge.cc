// Kind::ClockEdge: the clock's active edge (ArcSpec::active) to an output of a flop,
// rising_edge or falling_edge. Stimulus: the state set up by decks/ff_init.sp (stored value
// captured by one clock pulse, data moved with the clock idle, ties driven) and held by .ic in
// decks/ff_arc.sp; one edge job per point and data level (decks/edge.ctl), pin charge of the
// clock and the data pin by decks/pins.ctl (cell/arc.cc). Tables on the shipped clock edge
// group's index, on the output pin.
#include "cell/kinds/kind.hh"

namespace mural::cell {
namespace {

class ClockEdge : public KindBuilder {
 public:
  Kind kind() const override { return Kind::ClockEdge; }
  std::string pin(const ArcSpec& a) const override { return a.output; }
  KindIndex index(const Shipped& sh, const ArcSpec& a) const override { return delay_index(sh, a, a.timing_type); }
  KindOutput measure(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                     const KindIndex& ix) const override {
    if (a.data.empty()) throw std::logic_error(kind_tag(a, ctx.corner.name) + ": a clock edge arc needs its data pin");
    return delay_tables(ctx, a, net, ix, pin(a));
  }
};

}  // namespace

std::unique_ptr<KindBuilder> make_clock_edge() { return std::make_unique<ClockEdge>(); }

}  // namespace mural::cell
