// mural constraint: setup_rising and hold_rising of the catalogue's flop, rise and fall, at
// points of the shipped constraint index, by the pushout search of cell/constraint.hh.
#include <ctime>
#include <iostream>
#include <sstream>

#include "app/common.hh"
#include "app/shipped_constraints.hh"
#include "cell/constraint.hh"

namespace mural::app {
namespace {


// Every search of the four tables at every point: the TSV's rows (with the shipped value
// beside each), the search counts and what ngspice and the process spent on them.
struct ConstraintRun {
  std::string tsv;
  int sims = 0, refine = 0, searches = 0;
  int runs = 0;         // ngspice runs (cache hits excluded)
  double cpu = 0;       // CPU-s in ngspice, parse + run
  double proc_cpu = 0;  // process CPU-s
};

ConstraintRun run_constraints(const cell::Context& ctx, const cell::ArcSpec& arc, const kit::CellNetlist& net,
                              const std::vector<cell::ConstraintPoint>& pts, double load,
                              const ShippedConstraints& shipped) {
  auto& ses = spice::Session::instance();
  const int runs0 = ses.runs();
  const double cpu0 = ses.run_cpu_s() + ses.parse_cpu_s();
  const std::clock_t clk0 = std::clock();
  ConstraintRun r;
  std::ostringstream tsv;
  tsv << "point\tconstrained_slew_ps\trelated_slew_ps\tkind\tedge\tvalue_ps\tsimulations\tbracket_sims\trefine_sims"
         "\tfail_ps\trelaxed_offset_ps\trelaxed_delay_ps\tshipped_ps\tprobed_ps\n";
  for (auto k : kSetupHold)
    for (auto e : cell::kEdges) {
      const auto vals = cell::simulate_constraint(ctx, arc, net, k, e, pts, load);
      const auto& st = shipped.tables.at({static_cast<int>(k), cell::idx(e)});
      for (size_t i = 0; i < vals.size(); ++i) {
        const auto& v = vals[i];
        tsv << i << '\t' << v.p.constrained * 1e12 << '\t' << v.p.related * 1e12 << '\t' << cell::name(k) << '\t'
            << measure::name(e) << '\t' << v.search.value * 1e12 << '\t' << v.search.sims() << '\t'
            << v.search.bracket_sims << '\t' << v.search.refine_sims << '\t' << v.search.fail * 1e12 << '\t'
            << v.search.relaxed * 1e12 << '\t' << v.search.relaxed_delay * 1e12 << '\t'
            << st.lookup(v.p.constrained, v.p.related) * 1e12 << '\t';
        for (size_t j = 0; j < v.search.probed.size(); ++j) tsv << (j ? "," : "") << v.search.probed[j] * 1e12;
        tsv << '\n';
        r.sims += v.search.sims();
        r.refine += v.search.refine_sims;
        ++r.searches;
      }
    }
  r.runs = ses.runs() - runs0;
  r.cpu = ses.run_cpu_s() + ses.parse_cpu_s() - cpu0;
  r.proc_cpu = double(std::clock() - clk0) / CLOCKS_PER_SEC;
  r.tsv = tsv.str();
  return r;
}

std::string constraint_report(const std::string& cell_name, const std::string& scen_name, double dv,
                              const cell::ArcSpec& arc, size_t points, double load, const ConstraintRun& r) {
  std::ostringstream rep;
  rep << cell_name << " " << home_corner() << " " << scen_name << " (dVth " << dv * 1e3 << " mV): setup_rising and "
      << "hold_rising, rise and fall, at " << points << " point(s) of the shipped constraint index\n"
      << "criterion: 10 % CLK->" << arc.output << " pushout over the relaxed offset (data ramp "
      << cell::kRelaxedGap * 1e12 << " ps clear of the clock ramp); output load " << load * 1e15
      << " fF (smallest of the shipped CLK->" << arc.output << " index); tolerance 0.1 ps\n"
      << "searches: " << r.searches << ", simulations: " << r.sims << ", mean per point " << double(r.sims) / r.searches
      << " (after bracketing " << double(r.refine) / r.searches << ")\n"
      << "ngspice runs (state set-ups included, cache hits excluded): " << r.runs << ", CPU-s in ngspice " << r.cpu
      << " (parse + run), process CPU-s " << r.proc_cpu << ", CPU-s per run " << (r.runs ? r.cpu / r.runs : 0) << "\n";
  return rep.str();
}

}  // namespace

int cmd_constraint(const Options& o) {
  Env env(o);
  env.start_spice();
  const auto& scen = scenario(need(o, "scenario"));
  const std::string np = need(o, "points");
  const int n = np == "all" ? -1 : std::stoi(np);
  if (n == 0 || n < -1) throw std::invalid_argument("--points must be a positive count or all");
  const std::string cell_name = need(o, "cell");

  ArcRun a = prepare(cell_name);
  const cell::Corner c = cell::corner_from(a.header, a.corner);
  const DeviceFacts f = device_facts(env, c, nullptr);
  const auto fresh = env.kit.cell(cell_name);
  const CellAgeing ag = cell_ageing(env.run, f, fresh, c, scen);
  const double dv = ag.full;
  const auto net = kit::apply(fresh, ageing_edits(ag));
  const cell::ArcSpec& arc = a.spec.arcs.at(0);
  if (arc.kind != cell::Kind::ClockEdge || arc.active != cell::Edge::Rise)
    throw std::invalid_argument("mural constraint studies a rising-edge flop; " + cell_name +
                                " is not one (mural char characterises every flop's constraints)");
  const std::string work = env.run + "/constraint/" + cell_name + "_" + scen.name;
  kit::write_ready(net, work);
  cell::Context ctx{env.kit, env.cache, work + "/failed", c, scen.name};

  // The shipped tables: index (D transition x CLK transition) and the values compared with.
  const ShippedConstraints shipped = read_shipped_constraints(a, cell_name, arc);
  std::vector<cell::ConstraintPoint> pts;
  for (auto& p : index_points(shipped.index, n, kSeed)) pts.push_back({p.slew, p.load});
  // Output load: the smallest load of the shipped CLK->QN index.
  const double load = a.grids.at(0).loads.front();

  const ConstraintRun r = run_constraints(ctx, arc, net, pts, load, shipped);
  const std::string base = env.run + "/constraint/" + cell_name + "_" + home_corner() + "_" + scen.name;
  write_file(base + ".tsv", r.tsv);
  const std::string rep = constraint_report(cell_name, scen.name, dv, arc, pts.size(), load, r);
  write_file(base + ".report.txt", rep);
  std::cout << rep << r.tsv;
  return 0;
}

}  // namespace mural::app
