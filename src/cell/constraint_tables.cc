#include "cell/constraint_tables.hh"

#include <algorithm>
#include <stdexcept>

#include "cell/constraint.hh"
#include "cell/mpw.hh"

namespace mural::cell {

ConstraintTables characterise_constraints(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                          const ConstraintIndex& ix, double load) {
  if (a.kind != Kind::ClockEdge || a.data.empty())
    throw std::logic_error("constraints of " + a.cell + " " + a.name() + ": not a rising-edge arc with a data pin");
  if (ix.constrained.empty() || ix.related.empty() || ix.mpw.empty())
    throw std::invalid_argument("constraints of " + a.cell + ": empty table index");
  ConstraintTables out;
  const size_t n1 = ix.constrained.size(), n2 = ix.related.size();
  std::vector<ConstraintPoint> pts;
  for (double c : ix.constrained)
    for (double r : ix.related) pts.push_back({c, r});
  for (ConstraintKind k : {ConstraintKind::Setup, ConstraintKind::Hold}) {
    liberty::TimingArc ta;
    ta.related_pin = a.related;
    ta.timing_type = std::string(name(k)) + "_rising";
    for (Edge e : kEdges) {
      liberty::Table& t = ta.tables[e == Edge::Rise ? "rise_constraint" : "fall_constraint"];
      t.index_1 = ix.constrained;
      t.index_2 = ix.related;
      t.values = Eigen::MatrixXd::Zero(n1, n2);
      const auto vals = simulate_constraint(ctx, a, net, k, e, pts, load);
      for (size_t p = 0; p < vals.size(); ++p) {
        t.values(p / n2, p % n2) = vals[p].search.value;
        out.rows.push_back({ta.timing_type, e == Edge::Rise ? "rise_constraint" : "fall_constraint",
                            vals[p].p.constrained, vals[p].p.related, -1, -1, true, vals[p].search});
      }
    }
    out.data_pin.push_back(ta);
  }
  liberty::TimingArc& mpw = out.clock_pin;
  mpw.related_pin = a.related;
  mpw.timing_type = "min_pulse_width";
  for (PulseKind k : kPulseKinds) {
    liberty::Table& t = mpw.tables[table_of(k)];
    t.index_1 = ix.mpw;
    t.values = Eigen::MatrixXd::Zero(ix.mpw.size(), 1);
    const size_t first = out.rows.size();
    for (double level : {ctx.corner.vdd, 0.0})
      for (const auto& v : simulate_mpw(ctx, a, net, k, level, ix.mpw, load))
        out.rows.push_back({mpw.timing_type, table_of(k), v.slew, 0, v.new_level, v.w_clamp, false, v.search});
    // The worst (largest) over both data levels, per slew.
    for (size_t i = 0; i < ix.mpw.size(); ++i) {
      ConstraintRow* worst = nullptr;
      for (size_t r = first; r < out.rows.size(); ++r)
        if (out.rows[r].constrained == ix.mpw[i] && (!worst || out.rows[r].search.value > worst->search.value))
          worst = &out.rows[r];
      worst->kept = true;
      t.values(i, 0) = worst->search.value;
    }
  }
  return out;
}

}  // namespace mural::cell
