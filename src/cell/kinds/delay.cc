// The delay tables shared by the two delay kinds (kinds/combinational.cc, kinds/clock_edge.cc):
// cell_rise, cell_fall, rise_transition and fall_transition on the shipped 2-D index (input or
// clock transition x output load), by cell::simulate_all (cell/arc.cc), with pin charge.
#include <stdexcept>

#include "cell/kinds/kind.hh"
#include "cell/library.hh"

namespace mural::cell {

KindIndex delay_index(const Shipped& sh, const ArcSpec& a, const std::string& timing_type_or_empty) {
  try {
    // The index of the shipped table of the same cell, arc and corner, never typed.
    const auto t = liberty::read_timing_table(sh.lib, sh.header, a.cell, a.output, a.related, timing_type_or_empty,
                                              "cell_rise");
    const Grid g = index_of(t);
    return {g.slews, g.loads, 0};
  } catch (const std::exception& e) {
    throw std::runtime_error(kind_tag(a, sh.corner) + ": no index to characterise on in the shipped " + sh.path +
                             ": " + e.what());
  }
}

KindOutput delay_tables(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, const KindIndex& ix,
                        const std::string& pin) {
  if (ix.index_1.empty() || ix.index_2.empty())
    throw std::invalid_argument(kind_tag(a, ctx.corner.name) + ": empty delay index");
  KindOutput out;
  liberty::TimingArc ta;
  ta.related_pin = a.related;
  ta.timing_sense = a.timing_sense;
  ta.timing_type = a.timing_type;
  for (auto& name : delay_tables()) {
    auto& t = ta.tables[name];
    t.index_1 = ix.index_1;
    t.index_2 = ix.index_2;
    t.values = Eigen::MatrixXd::Zero(ix.index_1.size(), ix.index_2.size());
  }
  std::vector<Point> pts;
  for (double sl : ix.index_1)
    for (double ld : ix.index_2) pts.push_back({sl, ld});
  const auto ms = simulate_all(ctx, a, net, pts, true);
  for (size_t k = 0; k < pts.size(); ++k) {
    const size_t i = k / ix.index_2.size(), j = k % ix.index_2.size();
    const Measured& m = ms[k];
    for (Edge e : kEdges) {
      ta.tables[table_name(true, e)].values(i, j) = m.delay[idx(e)];
      ta.tables[table_name(false, e)].values(i, j) = m.transition[idx(e)];
      out.cap_sum[a.related][idx(e)] += m.related_cap[idx(e)];
      if (!a.data.empty()) out.cap_sum[a.data][idx(e)] += m.data_cap[idx(e)];
    }
    out.cap_count[a.related]++;
    if (!a.data.empty()) out.cap_count[a.data]++;
  }
  out.groups.push_back({pin, ta});
  out.max_transition[a.related] = ix.index_1.back();
  if (!a.data.empty()) out.max_transition[a.data] = ix.index_1.back();
  out.max_capacitance[a.output] = ix.index_2.back();
  return out;
}

}  // namespace mural::cell
