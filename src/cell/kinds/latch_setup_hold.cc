// Kind::LatchSetupHold: a latch's data pin against its closing edge (the opposite of
// ArcSpec::active, the opening edge): setup_<closing> and hold_<closing>, each with
// rise_constraint (data rising) and fall_constraint (data falling); index_1 the data
// transition, index_2 the clock transition, as the shipped tables of the pin have them.
// Stimulus and measurement: cell/latch.hh (the latch held open by decks/ff_init.sp and
// ff_arc.sp, one probe per offset by decks/capture.ctl; setup by D->Q pushout, hold by the
// output's disturbance), every probe on the smallest load of the shipped CLK->Q index. Groups
// on the data pin.
#include <stdexcept>

#include "cell/kinds/kind.hh"
#include "cell/latch.hh"

namespace mural::cell {
namespace {

constexpr ConstraintKind kConstraintKinds[] = {ConstraintKind::Setup, ConstraintKind::Hold};

std::string type_of(ConstraintKind k, const ArcSpec& a) {
  return std::string(name(k)) + "_" + edge_word(measure::opposite(a.active));
}
const char* table_of(Edge data) { return data == Edge::Rise ? "rise_constraint" : "fall_constraint"; }

class LatchSetupHold : public KindBuilder {
 public:
  Kind kind() const override { return Kind::LatchSetupHold; }
  std::string pin(const ArcSpec& a) const override { return a.data; }

  KindIndex index(const Shipped& sh, const ArcSpec& a) const override {
    if (!a.latch) throw std::logic_error(kind_tag(a, sh.corner) + ": not a latch's arc");
    if (a.timing_type != type_of(ConstraintKind::Setup, a))
      throw std::logic_error(kind_tag(a, sh.corner) + ": timing_type is not " + type_of(ConstraintKind::Setup, a));
    return constraint_index(sh, a, type_of(ConstraintKind::Setup, a), type_of(ConstraintKind::Hold, a));
  }

  KindOutput measure(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                     const KindIndex& ix) const override {
    if (a.data.empty() || ix.index_1.empty() || ix.index_2.empty() || !(ix.load > 0))
      throw std::invalid_argument(kind_tag(a, ctx.corner.name) + ": no data pin, index or load");
    KindOutput out;
    const size_t n2 = ix.index_2.size();
    std::vector<ConstraintPoint> pts;
    for (double c : ix.index_1)
      for (double r : ix.index_2) pts.push_back({c, r});
    for (ConstraintKind k : kConstraintKinds) {
      liberty::TimingArc ta;
      ta.related_pin = a.related;
      ta.timing_type = type_of(k, a);
      for (Edge e : kEdges) {
        liberty::Table& t = ta.tables[table_of(e)];
        t.index_1 = ix.index_1;
        t.index_2 = ix.index_2;
        t.values = Eigen::MatrixXd::Zero(ix.index_1.size(), n2);
        const auto vals = simulate_latch_constraint(ctx, a, net, k, e, pts, ix.load);
        for (size_t p = 0; p < vals.size(); ++p) {
          t.values(p / n2, p % n2) = vals[p].search.value;
          out.rows.push_back({a.data + " vs " + a.related, ta.timing_type, table_of(e), vals[p].p.constrained,
                              vals[p].p.related, -1, -1, true, vals[p].search, state_text(a.ties)});
        }
      }
      out.groups.push_back({pin(a), ta});
    }
    return out;
  }
};

}  // namespace

std::unique_ptr<KindBuilder> make_latch_setup_hold() { return std::make_unique<LatchSetupHold>(); }

}  // namespace mural::cell
