// Kind::MinPulseWidth: the clock's high pulse (rise_constraint) and low pulse
// (fall_constraint), as the kit writes them for a rising- and a falling-edge flop alike;
// index_1 the clock transition (the shipped 1-D index, one for the kit's when-conditioned
// groups). Stimulus and measurement: the pulse-width search of cell/mpw.hh for both data
// levels (the pulse that starts with the active edge captures on it; the other ends with it),
// each value the larger of the two, unconditional. A latch (ArcSpec::latch) has one pulse, the
// one that opens and closes it (the high pulse of a positive latch, the low pulse of a negative
// one: the kit's latches carry that table only); the other pulse captures nothing. Group on the
// clock pin.
#include <stdexcept>

#include "cell/kinds/kind.hh"
#include "cell/mpw.hh"

namespace mural::cell {
namespace {

// The pulses of the clock to characterise: both for a flop, the opening one for a latch.
std::vector<PulseKind> pulses(const ArcSpec& a) {
  std::vector<PulseKind> v;
  for (PulseKind k : kPulseKinds)
    if (!a.latch || capture_pulse(k, a.active)) v.push_back(k);
  return v;
}

class MinPulseWidth : public KindBuilder {
 public:
  Kind kind() const override { return Kind::MinPulseWidth; }
  std::string pin(const ArcSpec& a) const override { return a.related; }

  KindIndex index(const Shipped& sh, const ArcSpec& a) const override {
    KindIndex ix;
    std::vector<liberty::TimingArc> groups;
    try {
      groups = liberty::read_timing_arcs(sh.lib, sh.header, a.cell, a.related, a.related, "min_pulse_width");
    } catch (const std::exception& e) {
      throw std::runtime_error(kind_tag(a, sh.corner) + ": no shipped min_pulse_width in " + sh.path + ": " + e.what());
    }
    for (const auto& g : groups)
      for (PulseKind k : pulses(a)) {
        const auto it = g.tables.find(table_of(k));
        if (it == g.tables.end())
          throw std::runtime_error(kind_tag(a, sh.corner) + ": " + sh.path + ": min_pulse_width (when " + g.when +
                                   ") has no " + table_of(k));
        if (ix.index_1.empty()) ix.index_1 = it->second.index_1;
        if (it->second.index_1 != ix.index_1 || !it->second.index_2.empty())
          throw std::runtime_error(kind_tag(a, sh.corner) + ": " + sh.path +
                                   ": min_pulse_width tables do not share one 1-D index");
      }
    if (ix.index_1.size() < 2)
      throw std::runtime_error(kind_tag(a, sh.corner) + ": " + sh.path + ": min_pulse_width index too short");
    ix.load = shipped_clock_to_output(sh, a).index_2.front();
    return ix;
  }

  KindOutput measure(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                     const KindIndex& ix) const override {
    if (a.data.empty() || ix.index_1.empty() || !(ix.load > 0))
      throw std::invalid_argument(kind_tag(a, ctx.corner.name) + ": no data pin, index or load");
    KindOutput out;
    liberty::TimingArc mpw;
    mpw.related_pin = a.related;
    mpw.timing_type = "min_pulse_width";
    for (PulseKind k : pulses(a)) {
      liberty::Table& t = mpw.tables[table_of(k)];
      t.index_1 = ix.index_1;
      t.values = Eigen::MatrixXd::Zero(ix.index_1.size(), 1);
      const size_t first = out.rows.size();
      std::vector<MpwValue> seed;  // the first level's values: the second starts from them
      for (double level : {ctx.corner.vdd, 0.0}) {
        const auto vals = simulate_mpw(ctx, a, net, k, level, ix.index_1, ix.load, true, seed.empty() ? nullptr : &seed);
        for (const auto& v : vals)
          out.rows.push_back({a.data + " vs " + a.related, mpw.timing_type, table_of(k), v.slew, 0, v.new_level,
                              v.w_clamp, false, v.search});
        if (seed.empty()) seed = vals;
      }
      // The worst (largest) over both data levels, per slew.
      for (size_t i = 0; i < ix.index_1.size(); ++i) {
        ConstraintRow* worst = nullptr;
        for (size_t r = first; r < out.rows.size(); ++r)
          if (out.rows[r].constrained == ix.index_1[i] && (!worst || out.rows[r].search.value > worst->search.value))
            worst = &out.rows[r];
        if (!worst) throw std::logic_error(kind_tag(a, ctx.corner.name) + ": no min_pulse_width search at a slew");
        worst->kept = true;
        t.values(i, 0) = worst->search.value;
      }
    }
    out.groups.push_back({pin(a), mpw});
    return out;
  }
};

}  // namespace

std::unique_ptr<KindBuilder> make_min_pulse_width() { return std::make_unique<MinPulseWidth>(); }

}  // namespace mural::cell
