// Kind::SetupHold: a data-like pin (ArcSpec::data) against the flop's active clock edge,
// setup_<edge> and hold_<edge> (rising or falling by ArcSpec::active), each with
// rise_constraint (data rising) and fall_constraint (data falling); index_1 the data
// transition, index_2 the clock transition, as the shipped tables of the pin have them.
// Stimulus and measurement: the pushout search of cell/constraint.hh (decks/ff_init.sp,
// ff_arc.sp, capture.ctl), every probe on the smallest load of the shipped clock-to-output
// index. With several sensitising states of the other inputs (ArcSpec::states: a scan flop's D
// under SE = 0 with SI at 0 and at 1), every state is searched and the table keeps the worst
// (largest) value per point: one unconditional table, its rows naming each state and which
// one was kept. Groups on the constrained pin.
#include <stdexcept>

#include "cell/constraint.hh"
#include "cell/kinds/kind.hh"

namespace mural::cell {

std::string state_text(const std::map<std::string, int>& ties) {
  std::string s;
  for (auto& [pin, level] : ties) s += (s.empty() ? "" : " ") + pin + "=" + std::to_string(level);
  return s.empty() ? "-" : s;
}

namespace {

constexpr ConstraintKind kConstraintKinds[] = {ConstraintKind::Setup, ConstraintKind::Hold};

std::string type_of(ConstraintKind k, const ArcSpec& a) { return std::string(name(k)) + "_" + edge_word(a.active); }
const char* table_of(Edge data) { return data == Edge::Rise ? "rise_constraint" : "fall_constraint"; }

class SetupHold : public KindBuilder {
 public:
  Kind kind() const override { return Kind::SetupHold; }
  std::string pin(const ArcSpec& a) const override { return a.data; }

  KindIndex index(const Shipped& sh, const ArcSpec& a) const override {
    if (a.timing_type != type_of(ConstraintKind::Setup, a))
      throw std::logic_error(kind_tag(a, sh.corner) + ": timing_type is not " + type_of(ConstraintKind::Setup, a));
    return constraint_index(sh, a, type_of(ConstraintKind::Setup, a), type_of(ConstraintKind::Hold, a));
  }

  KindOutput measure(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                     const KindIndex& ix) const override {
    if (a.data.empty() || ix.index_1.empty() || ix.index_2.empty() || !(ix.load > 0))
      throw std::invalid_argument(kind_tag(a, ctx.corner.name) + ": no constrained pin, index or load");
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
        const size_t first = out.rows.size();
        const auto states = a.states.empty() ? std::vector<std::map<std::string, int>>{a.ties} : a.states;
        std::vector<ConstraintValue> seed;  // the first state's values: the others start from them
        for (const auto& st : states) {
          ArcSpec as = a;
          as.ties = st;
          const auto vals = simulate_constraint(ctx, as, net, k, e, pts, ix.load, 0, true, seed.empty() ? nullptr : &seed);
          if (seed.empty()) seed = vals;
          for (size_t p = 0; p < vals.size(); ++p)
            out.rows.push_back({a.data + " vs " + a.related, ta.timing_type, table_of(e), vals[p].p.constrained,
                                vals[p].p.related, -1, -1, false, vals[p].search, state_text(st)});
        }
        // The worst (largest) over the states, per point.
        for (size_t p = 0; p < pts.size(); ++p) {
          ConstraintRow* worst = nullptr;
          for (size_t r = first + p; r < out.rows.size(); r += pts.size())
            if (!worst || out.rows[r].search.value > worst->search.value) worst = &out.rows[r];
          worst->kept = true;
          t.values(p / n2, p % n2) = worst->search.value;
        }
      }
      out.groups.push_back({pin(a), ta});
    }
    if (a.charge) {  // a pin no delay arc measures: its charge on the first sensitising state
      const std::vector<double> slews{ix.index_1.front(), ix.index_1[ix.index_1.size() / 2], ix.index_1.back()};
      const auto c = data_pin_charge(ctx, a, net, slews);
      out.cap_sum[a.data] = c;
      out.cap_count[a.data] = 1;
      out.max_transition[a.data] = ix.index_1.back();
    }
    return out;
  }
};

}  // namespace

KindIndex constraint_index(const Shipped& sh, const ArcSpec& a, const std::string& setup_type,
                           const std::string& hold_type) {
  KindIndex ix;
  // One index for the four tables (as the kit's constraint_template_7x7). The kit writes, for a
  // scan flop, when-conditioned groups beside the unconditional one: the unconditional one's.
  for (const std::string& type : {setup_type, hold_type})
    for (Edge e : kEdges) {
      liberty::Table t;
      try {
        t = liberty::read_timing_table(sh.lib, sh.header, a.cell, a.data, a.related, type, table_of(e));
      } catch (const std::exception& ex) {
        throw std::runtime_error(kind_tag(a, sh.corner) + ": no shipped " + type + " " + table_of(e) + " in " + sh.path +
                                 ": " + ex.what());
      }
      if (ix.index_1.empty()) ix.index_1 = t.index_1, ix.index_2 = t.index_2;
      if (t.index_1 != ix.index_1 || t.index_2 != ix.index_2)
        throw std::runtime_error(kind_tag(a, sh.corner) + ": " + sh.path + ": " + type + " " + table_of(e) +
                                 " is not on the index of " + setup_type + " rise_constraint");
    }
  if (ix.index_1.size() < 2 || ix.index_2.size() < 2)
    throw std::runtime_error(kind_tag(a, sh.corner) + ": " + sh.path + ": constraint index too short to characterise on");
  ix.load = shipped_clock_to_output(sh, a).index_2.front();
  return ix;
}

std::unique_ptr<KindBuilder> make_setup_hold() { return std::make_unique<SetupHold>(); }

}  // namespace mural::cell
