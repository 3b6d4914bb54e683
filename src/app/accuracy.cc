// Issue 5's accuracy gate: the fast decks (ngspice's own step under a cap, stop at settle)
// against a reference run of the same point at reltol 1e-4 with a 0.25 ps maximum step,
// on points of the shipped 7x7 index. Every delay and transition within max(0.1 ps, 0.2 %).
//   mural accuracy --run DIR --cell C [--points N|all] [--seed S]
#include <cmath>
#include <iostream>
#include <sstream>

#include "app/common.hh"

namespace mural::app {

namespace {

// The fast decks' values against the reference's at every point: accuracy.tsv's rows, how
// many values lie outside max(0.1 ps, 0.2 %), and the worst of them.
struct AccuracyTable {
  std::string tsv;
  int outside = 0, n = 0;
  std::string worst_at;
};

AccuracyTable compare_accuracy(const std::string& cell_name, const std::vector<cell::Point>& pts,
                               const std::vector<cell::Measured>& mf, const std::vector<cell::Measured>& mr) {
  AccuracyTable out;
  std::ostringstream tsv;
  tsv << "cell\ttable\tslew_ps\tload_ff\treference_ps\tfast_ps\terr_ps\terr_pct\tbound_ps\twithin\n";
  double worst = -1;  // worst |error| / bound
  for (size_t i = 0; i < pts.size(); ++i)
    for (cell::Edge e : cell::kEdges)
      for (bool delay : {true, false}) {
        const double r = delay ? mr[i].delay[cell::idx(e)] : mr[i].transition[cell::idx(e)];
        const double f = delay ? mf[i].delay[cell::idx(e)] : mf[i].transition[cell::idx(e)];
        const double bound = std::max(cell::kNumericsRel * std::fabs(r), cell::kNumericsAbs);
        const bool ok = cell::within_numerics(r, f);
        const std::string table = std::string(delay ? "cell_" : "") + measure::name(e) + (delay ? "" : "_transition");
        tsv << cell_name << '\t' << table << '\t' << pts[i].slew * 1e12 << '\t' << pts[i].load * 1e15 << '\t'
            << r * 1e12 << '\t' << f * 1e12 << '\t' << (f - r) * 1e12 << '\t' << (f - r) / r * 100 << '\t'
            << bound * 1e12 << '\t' << (ok ? "yes" : "NO") << '\n';
        ++out.n;
        out.outside += !ok;
        if (std::fabs(f - r) / bound > worst) {
          worst = std::fabs(f - r) / bound;
          std::ostringstream w;
          w.precision(3);
          w << table << " at " << pts[i].slew * 1e12 << " ps, " << pts[i].load * 1e15 << " fF: " << (f - r) * 1e12
            << " ps on " << r * 1e12 << " ps (" << worst * 100 << " % of its bound)";
          out.worst_at = w.str();
        }
      }
  out.tsv = tsv.str();
  return out;
}

}  // namespace

int cmd_accuracy(const Options& o) {
  Env env(o);
  env.start_spice();
  const std::string cell_name = need(o, "cell");
  const std::string np = get(o, "points", "all");
  const ArcRun a = prepare(cell_name);
  const cell::Corner c = cell::corner_from(a.header, a.corner);
  const auto pts = index_points(a.index, np == "all" ? -1 : std::stoi(np),
                                static_cast<unsigned>(std::stoul(get(o, "seed", std::to_string(kSeed)))));
  const auto net = env.kit.cell(cell_name);
  const std::string work = env.run + "/accuracy/" + cell_name;
  cell::Context fast{env.kit, env.cache, work + "/failed", c, "fresh"};
  cell::Context ref = fast;
  ref.numerics = cell::Numerics::reference();
  const auto mf = cell::simulate_all(fast, a.spec.arcs.at(0), net, pts, false);
  const auto mr = cell::simulate_all(ref, a.spec.arcs.at(0), net, pts, false);

  const AccuracyTable t = compare_accuracy(cell_name, pts, mf, mr);
  write_file(work + "/accuracy.tsv", t.tsv);
  std::cout << "accuracy " << cell_name << ": " << pts.size() << " points of the shipped " << a.index.slews.size()
            << "x" << a.index.loads.size() << " index, " << t.n << " values, " << t.outside
            << " outside max(0.1 ps, 0.2 %); worst " << t.worst_at << "\ntable: " << work << "/accuracy.tsv\n";
  return t.outside == 0 ? 0 : 1;
}

}  // namespace mural::app
