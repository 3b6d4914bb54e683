// mural constraint: setup_rising and hold_rising of the catalogue's flop, rise and fall, at
// points of the shipped constraint index, by the pushout search of cell/constraint.hh.
#include <ctime>
#include <iostream>
#include <sstream>

#include "app/common.hh"
#include "cell/constraint.hh"

namespace mural::app {

int cmd_constraint(const Options& o) {
  Env env(o);
  env.start_spice();
  const auto& scen = scenario(need(o, "scenario"));
  const std::string np = need(o, "points");
  const int n = np == "all" ? -1 : std::stoi(np);
  if (n == 0 || n < -1) throw std::invalid_argument("--points must be a positive count or all");
  std::string cell_name;
  for (auto& c : cell::cell_names())
    if (cell::spec(c).ff) cell_name = c;
  if (cell_name.empty()) throw std::logic_error("no flop in the catalogue");
  cell_name = get(o, "cell", cell_name);

  ArcRun a = prepare(cell_name);
  const cell::Corner c = cell::corner_from(a.header, a.corner);
  const DeviceFacts f = device_facts(env, c, nullptr);
  const double dv = dvth_for(f, c, scen);
  const auto net = kit::apply(env.kit.cell(cell_name), ageing_edits(env.kit.cell(cell_name), dv));
  const cell::ArcSpec& arc = a.spec.arcs.at(0);
  if (arc.kind != cell::Kind::ClockEdge) throw std::logic_error(cell_name + " has no rising-edge arc");
  const std::string work = env.run + "/constraint/" + cell_name + "_" + scen.name;
  kit::write_ready(net, work);
  cell::Context ctx{env.kit, env.cache, work + "/failed", c, scen.name};

  // The shipped tables: index (D transition x CLK transition) and the values compared with.
  const auto sh = liberty::read_header(a.shipped);
  const cell::ConstraintKind kinds[] = {cell::ConstraintKind::Setup, cell::ConstraintKind::Hold};
  std::map<std::pair<int, int>, liberty::Table> shipped;
  for (auto k : kinds)
    for (auto e : cell::kEdges) {
      auto t = liberty::read_timing_table(a.shipped, sh, cell_name, arc.data, arc.related,
                                          std::string(cell::name(k)) + "_rising",
                                          e == cell::Edge::Rise ? "rise_constraint" : "fall_constraint");
      shipped[{static_cast<int>(k), cell::idx(e)}] = t;
    }
  const auto& t0 = shipped.begin()->second;
  for (auto& [key, t] : shipped)
    if (t.index_1 != t0.index_1 || t.index_2 != t0.index_2)
      throw std::runtime_error("shipped setup/hold tables of " + cell_name + " do not share one index");
  const cell::Grid index{t0.index_1, t0.index_2};
  std::vector<cell::ConstraintPoint> pts;
  for (auto& p : index_points(index, n, kSeed)) pts.push_back({p.slew, p.load});
  // Output load: the smallest load of the shipped CLK->QN index.
  const double load = a.grids.at(0).loads.front();

  auto& ses = spice::Session::instance();
  const int runs0 = ses.runs();
  const double cpu0 = ses.run_cpu_s() + ses.parse_cpu_s();
  const std::clock_t clk0 = std::clock();
  std::ostringstream tsv;
  tsv << "point\tconstrained_slew_ps\trelated_slew_ps\tkind\tedge\tvalue_ps\tsimulations\tbracket_sims\trefine_sims"
         "\tfail_ps\trelaxed_offset_ps\trelaxed_delay_ps\tshipped_ps\tprobed_ps\n";
  int sims = 0, refine = 0, searches = 0;
  for (auto k : kinds)
    for (auto e : cell::kEdges) {
      const auto vals = cell::simulate_constraint(ctx, arc, net, k, e, pts, load);
      const auto& st = shipped.at({static_cast<int>(k), cell::idx(e)});
      for (size_t i = 0; i < vals.size(); ++i) {
        const auto& v = vals[i];
        tsv << i << '\t' << v.p.constrained * 1e12 << '\t' << v.p.related * 1e12 << '\t' << cell::name(k) << '\t'
            << measure::name(e) << '\t' << v.search.value * 1e12 << '\t' << v.search.sims() << '\t'
            << v.search.bracket_sims << '\t' << v.search.refine_sims << '\t' << v.search.fail * 1e12 << '\t'
            << v.search.probed.front() * 1e12 << '\t' << v.search.relaxed_delay * 1e12 << '\t'
            << st.lookup(v.p.constrained, v.p.related) * 1e12 << '\t';
        for (size_t j = 0; j < v.search.probed.size(); ++j) tsv << (j ? "," : "") << v.search.probed[j] * 1e12;
        tsv << '\n';
        sims += v.search.sims();
        refine += v.search.refine_sims;
        ++searches;
      }
    }
  const int runs = ses.runs() - runs0;
  const double cpu = ses.run_cpu_s() + ses.parse_cpu_s() - cpu0;
  const double proc_cpu = double(std::clock() - clk0) / CLOCKS_PER_SEC;
  const std::string base = env.run + "/constraint/" + cell_name + "_" + home_corner() + "_" + scen.name;
  write_file(base + ".tsv", tsv.str());
  std::ostringstream rep;
  rep << cell_name << " " << home_corner() << " " << scen.name << " (dVth " << dv * 1e3 << " mV): setup_rising and "
      << "hold_rising, rise and fall, at " << pts.size() << " point(s) of the shipped constraint index\n"
      << "criterion: 10 % CLK->" << arc.output << " pushout over the relaxed offset (data ramp "
      << cell::kRelaxedGap * 1e12 << " ps clear of the clock ramp); output load " << load * 1e15
      << " fF (smallest of the shipped CLK->" << arc.output << " index); tolerance 0.1 ps\n"
      << "searches: " << searches << ", simulations: " << sims << ", mean per point " << double(sims) / searches
      << " (after bracketing " << double(refine) / searches << ")\n"
      << "ngspice runs (state set-ups included, cache hits excluded): " << runs << ", CPU-s in ngspice " << cpu
      << " (parse + run), process CPU-s " << proc_cpu << ", CPU-s per run " << (runs ? cpu / runs : 0) << "\n";
  write_file(base + ".report.txt", rep.str());
  std::cout << rep.str() << tsv.str();
  return 0;
}

}  // namespace mural::app
