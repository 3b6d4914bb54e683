// mural sens: each aged CK->Q, setup and hold value predicted from the fresh value and a
// sensitivity to dVth extracted at small shifts (verify/sens.hh), against direct runs at the
// ageing points the extraction never saw (ageing::unseen_scenarios()).
//   mural sens --run DIR --kit K --cell C --points N [--study-mv 5,20,40]
// On N seeded points of each shipped index (the 7x7 CK->Q index: cell_rise, cell_fall,
// rise_transition, fall_transition; the 7x7 constraint index: setup_rising and hold_rising,
// rise_constraint and fall_constraint) it runs dVth = 0, h, 2h and every unseen scenario,
// with the characterisation's own functions (cell::simulate_all, cell::simulate_constraint)
// and the run's cache, so runs that coincide with the characterisation's are not repeated.
// --study-mv: extra shifts whose raw values go to <cell>_TT_study.tsv (how h was chosen).
// Writes DIR/sens/<cell>_TT.tsv (one row per table, point and unseen scenario) and
// <cell>_TT.report.md; `mural verify` judges the TSV (figure id sens).
#include <algorithm>
#include <cmath>
#include <ctime>
#include <iostream>
#include <map>
#include <sstream>

#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "app/shipped_constraints.hh"
#include "cell/constraint.hh"
#include "verify/gates.hh"
#include "verify/sens.hh"

namespace mural::app {
namespace {

// The small shift of the extraction, as the scalar of the per-device shifts (each pMOS at
// h x fraction^(1/6)). Measured (issue 14; `mural sens --points 5 --study-mv 40,80`, DFFHQNx1
// TT, unseen WC 2 y at 110 mV, Nom 3 y at 83 mV, BC 5 y at 57 mV): the quadratic through
// 0, h, 2h has its worst point at 79.6 % of max(5 %, 2 ps) with h = 10 mV (hold_rising
// rise_constraint, WC 2 y: 11 h out, Lagrange weights up to 99 on the runs' 0.01 ps noise), at
// 37.7 % with h = 20 mV and 12.7 % with h = 40 mV. 20 mV keeps 2h = 40 mV below every WC and
// Nom scalar and below the unseen BC point, with a margin of 2.6 on the bound.
constexpr double kShift = 20e-3;  // V
// Setup/hold of the extraction runs (dVth 0, h, 2h) are searched to this instead of the
// characterisation's 0.1 ps: the quadratic through three runs 10 mV apart, taken out to
// 65-69 mV, weighs their errors by up to 34 (Lagrange weights at 6.9 h). The direct runs keep
// the characterisation's 0.1 ps.
constexpr double kExtractTol = 0.01e-12;  // s

struct SensTable {
  std::string name;
  bool constraint = false;
  cell::ConstraintKind kind = cell::ConstraintKind::Setup;
  cell::Edge edge = cell::Edge::Rise;  // output edge (CK->Q) or data edge (constraints)
  bool delay = true;                   // CK->Q: delay or transition
};

const std::vector<SensTable>& sens_tables() {
  static const std::vector<SensTable> all = [] {
    std::vector<SensTable> t;
    for (bool delay : {true, false})
      for (auto e : cell::kEdges) t.push_back({cell::table_name(delay, e), false, {}, e, delay});
    for (auto k : {cell::ConstraintKind::Setup, cell::ConstraintKind::Hold})
      for (auto e : cell::kEdges)
        t.push_back({std::string(cell::name(k)) + "_rising " + (e == cell::Edge::Rise ? "rise" : "fall") + "_constraint",
                     true, k, e, false});
    return t;
  }();
  return all;
}

struct SensSetup {
  std::string cell_name;
  ArcRun a;
  cell::Corner c;
  cell::ArcSpec arc;
  std::vector<cell::Point> dpts;            // CK->Q: (CLK slew, QN load)
  std::vector<cell::ConstraintPoint> cpts;  // constraints: (D slew, CLK slew)
  double load = 0;                          // the constraints' output load
  CellAgeing base;                          // each pMOS's stressed fraction (mural stress), no shift
};

// table -> value (s) at every point of its index sample
using Values = std::map<std::string, std::vector<double>>;

struct Cost {
  int runs = 0;
  double cpu = 0;
};

// Every table at every sampled point, with each pMOS shifted as `ag` says; its scenario names
// the run in its decks and error tags (fresh keeps its name and no edit, so its decks are the
// characterisation's and the cache serves them).
Values measure_at(Env& env, const SensSetup& s, const CellAgeing& ag, double tol, Cost& cost) {
  auto& ses = spice::Session::instance();
  const int runs0 = ses.runs();
  const double cpu0 = ses.run_cpu_s() + ses.parse_cpu_s();
  const std::string& scen = ag.scenario;
  const auto net = kit::apply(env.kit.cell(s.cell_name), ageing_edits(ag));
  const std::string work = env.run + "/sens/work/" + s.cell_name + "_" + scen;
  kit::write_ready(net, work);
  cell::Context ctx{env.kit, env.cache, work + "/failed", s.c, scen};
  Values v;
  const auto m = cell::simulate_all(ctx, s.arc, net, s.dpts, false);
  for (auto& t : sens_tables()) {
    if (t.constraint) continue;
    for (auto& x : m) v[t.name].push_back(t.delay ? x.delay[cell::idx(t.edge)] : x.transition[cell::idx(t.edge)]);
  }
  for (auto& t : sens_tables()) {
    if (!t.constraint) continue;
    // Cold searches, each with its own relaxed probe: the seeded points are not neighbours.
    for (auto& x : cell::simulate_constraint(ctx, s.arc, net, t.kind, t.edge, s.cpts, s.load, tol, false))
      v[t.name].push_back(x.search.value);
  }
  cost.runs += ses.runs() - runs0;
  cost.cpu += ses.run_cpu_s() + ses.parse_cpu_s() - cpu0;
  return v;
}

// Index coordinates of point i of a table, in Liberty units: (slew ps, load fF) or (D slew
// ps, CLK slew ps).
std::pair<double, double> coords(const SensSetup& s, const SensTable& t, size_t i) {
  if (t.constraint) return {s.cpts[i].constrained * 1e12, s.cpts[i].related * 1e12};
  return {s.dpts[i].slew * 1e12, s.dpts[i].load * 1e15};
}
std::string at_text(const SensTable& t, std::pair<double, double> x) {
  std::ostringstream o;
  o.precision(4);
  if (t.constraint) o << "D " << x.first << " ps / CLK " << x.second << " ps";
  else o << x.first << " ps / " << x.second << " fF";
  return o.str();
}

std::vector<double> parse_mv_list(const std::string& s) {
  std::vector<double> out;
  std::istringstream in(s);
  for (std::string x; std::getline(in, x, ',');)
    if (!x.empty()) out.push_back(std::stod(x) * 1e-3);
  return out;
}

std::string fmt(double v, int prec = 3) {
  std::ostringstream o;
  o.precision(prec);
  o << v;
  return o.str();
}

// The flop of mural sens: its arc run, corner and CK->Q arc; throws when the cell is no flop.
SensSetup sens_flop(const std::string& cell_name) {
  SensSetup s;
  s.cell_name = cell_name;
  s.a = prepare(s.cell_name);
  if (!s.a.spec.ff) throw std::invalid_argument(s.cell_name + " is not a flop: mural sens predicts CK->Q, setup and hold");
  s.c = cell::corner_from(s.a.header, s.a.corner);
  s.arc = s.a.spec.arcs.at(0);
  return s;
}

// The sampled points: CK->Q on the shipped delay index; setup/hold on the shipped constraint
// index (one index for the four constraint tables, as mural constraint reads it); the
// constraints' output load.
void sample_points(SensSetup& s, int n) {
  s.dpts = index_points(s.a.grids.at(0), n, kSeed);
  const ShippedConstraints shipped = read_shipped_constraints(s.a, s.cell_name, s.arc);
  for (auto& p : index_points(shipped.index, n, kSeed)) s.cpts.push_back({p.slew, p.load});
  s.load = s.a.grids.at(0).loads.front();  // smallest load of the shipped CLK->QN index
}

std::string shift_name(double dv) { return "shift_" + fmt(dv * 1e3, 4) + "mV"; }

// An unseen scenario: its dVth and every table's values run directly at it.
struct Unseen {
  const ageing::Scenario* scen;
  double dv;
  Values v;
};

// The extraction runs (dVth 0, h, 2h) and the direct runs at every unseen scenario, with what
// each cost (by the name it ran under).
struct SensRuns {
  double h = 0;
  Values v0, vh, v2h;
  std::vector<Unseen> unseen;
  std::map<std::string, Cost> cost;
};

SensRuns sens_runs(Env& env, const SensSetup& s, const DeviceFacts& f, double h, double tol, bool ci) {
  SensRuns r;
  r.h = h;
  CellAgeing fresh = s.base;
  fresh.scenario = "fresh";
  r.v0 = measure_at(env, s, fresh, tol, r.cost["fresh"]);
  r.vh = measure_at(env, s, scaled_ageing(s.base, h, shift_name(h)), tol, r.cost[shift_name(h)]);
  r.v2h = measure_at(env, s, scaled_ageing(s.base, 2 * h, shift_name(2 * h)), tol, r.cost[shift_name(2 * h)]);
  // The direct runs: eq. (1) at each device's own stress ratio, not the scaling the prediction assumes.
  const auto net = env.kit.cell(s.cell_name);
  for (auto& u : ageing::unseen_sample(ci)) {
    const auto& sc = scenario(u.name);
    const CellAgeing ag = cell_ageing(env.run, f, net, s.c, sc);
    r.unseen.push_back({&sc, ag.full, measure_at(env, s, ag, 0, r.cost[sc.name])});
  }
  return r;
}

// The study: raw values at further shifts, for the choice of h (never used to predict), with
// the runs already made, to <cell>_<corner>_study.tsv. Nothing when `study` is empty.
void write_study(Env& env, const SensSetup& s, SensRuns& r, const std::vector<double>& study, double tol) {
  if (study.empty()) return;
  std::ostringstream st;
  st << "dvth_mv\ttable\tpoint\tindex_1\tindex_2\tvalue_ps\n";
  std::vector<std::pair<double, Values>> all{{0.0, r.v0}, {r.h, r.vh}, {2 * r.h, r.v2h}};
  for (auto& u : r.unseen) all.push_back({u.dv, u.v});
  for (double dv : study) all.push_back({dv, measure_at(env, s, scaled_ageing(s.base, dv, shift_name(dv)), tol, r.cost["study"])});
  for (auto& [dv, vals] : all)
    for (auto& t : sens_tables())
      for (size_t i = 0; i < vals.at(t.name).size(); ++i) {
        const auto x = coords(s, t, i);
        st << dv * 1e3 << '\t' << t.name << '\t' << i << '\t' << x.first << '\t' << x.second << '\t'
           << vals.at(t.name)[i] * 1e12 << '\n';
      }
  write_file(env.run + "/sens/" + s.cell_name + "_" + home_corner() + "_study.tsv", st.str());
}

// Every table, point and unseen scenario: the prediction against the direct run, as TSV text;
// `rows` gets the rows judged.
std::string sens_tsv(const SensSetup& s, const SensRuns& r, std::vector<verify::SensRow>& rows) {
  const double h = r.h;
  std::ostringstream tsv;
  tsv.precision(8);
  tsv << "cell\tscenario\tdvth_mv\th_mv\ttable\tpoint\tindex_1\tindex_2\tfresh_ps\tat_h_ps\tat_2h_ps"
         "\ts_ps_per_mv\ts2_ps_per_mv2\tpredicted_ps\tlinear_ps\tdirect_ps\terror_ps\tallowance_ps\tscore\n";
  for (auto& u : r.unseen)
    for (auto& t : sens_tables())
      for (size_t i = 0; i < r.v0.at(t.name).size(); ++i) {
        const auto x = coords(s, t, i);
        verify::SensRow row{s.cell_name, u.scen->name, t.name, at_text(t, x), u.dv, h,
                            {r.v0.at(t.name)[i], r.vh.at(t.name)[i], r.v2h.at(t.name)[i]}, u.v.at(t.name)[i]};
        const double p = verify::predict(row);
        tsv << s.cell_name << '\t' << u.scen->name << '\t' << u.dv * 1e3 << '\t' << h * 1e3 << '\t' << t.name << '\t'
            << i << '\t' << x.first << '\t' << x.second << '\t' << row.runs.fresh * 1e12 << '\t' << row.runs.at_h * 1e12
            << '\t' << row.runs.at_2h * 1e12 << '\t' << verify::sens_slope(row.runs, h) * 1e12 * 1e-3 << '\t'
            << verify::sens_curvature(row.runs, h) * 1e12 * 1e-6 << '\t' << p * 1e12 << '\t'
            << verify::predict_linear(row.runs, h, u.dv) * 1e12 << '\t' << row.direct * 1e12 << '\t'
            << (p - row.direct) * 1e12 << '\t' << verify::arc_allowance(row.direct) * 1e12 << '\t'
            << verify::arc_score(row.direct, p) << '\n';
        rows.push_back(row);
      }
  return tsv.str();
}

// <cell>_<corner>.report.md: quadratic and linear worst per table and scenario, the score
// histogram, and the runs and CPU each extraction and direct run cost.
std::string sens_report(const SensSetup& s, const SensRuns& r, const std::vector<verify::SensRow>& rows,
                        double proc_cpu) {
  const auto quad = verify::summarise_sens(rows);
  const auto lin = verify::summarise_sens(rows, [](const verify::SensRow& x) { return verify::predict_linear(x.runs, x.h, x.dv); });
  std::ostringstream rep;
  rep << "# Sensitivity prediction of aged values: " << s.cell_name << " " << home_corner() << "\n\n"
      << "Extraction at dVth = 0, h = " << r.h * 1e3 << " mV and 2h (quadratic through the three runs); "
      << "unseen points:";
  for (auto& u : r.unseen) rep << " " << u.scen->name << " (" << u.scen->condition << ", dVth " << fmt(u.dv * 1e3, 4) << " mV)";
  rep << ". " << s.dpts.size() << " points per CK->Q table (7x7 delay index), " << s.cpts.size()
      << " per constraint table (7x7 constraint index, output load " << s.load * 1e15 << " fF). Bound max(5 %, 2 ps).\n\n"
      << "| table | scenario | points | quadratic worst (of bound) | at | error ps | linear worst (of bound) |\n"
      << "|---|---|---|---|---|---|---|\n";
  for (auto& [key, q] : quad) {
    const auto& l = lin.at(key);
    rep << "| " << key.substr(0, key.rfind(' ')) << " | " << key.substr(key.rfind(' ') + 1) << " | " << q.points
        << " | " << fmt(q.worst_score * 100) << " % | " << q.worst_at << " | " << fmt(q.worst_err * 1e12) << " on "
        << fmt(q.worst_direct * 1e12) << " | " << fmt(l.worst_score * 100) << " % (" << l.outside << " outside) |\n";
  }
  rep << "\nHistogram of |predicted - direct| / max(5 %, 2 ps), per table, every unseen scenario ("
      << rows.size() << " values):\n\n" << verify::score_histogram(rows) << "\nngspice runs and CPU-s (parse + run; cache hits cost none):\n\n"
      << "| runs at | ngspice runs | CPU-s |\n|---|---|---|\n";
  double total = 0;
  for (auto& [k, c] : r.cost) {
    rep << "| " << k << " | " << c.runs << " | " << fmt(c.cpu) << " |\n";
    total += c.cpu;
  }
  rep << "| all | | " << fmt(total) << " (process " << fmt(proc_cpu) << ") |\n";
  return rep.str();
}

}  // namespace

std::string sens_path(const std::string& run, const std::string& cell) {
  return run + "/sens/" + cell + "_" + home_corner() + ".tsv";
}

int cmd_sens(const Options& o) {
  Env env(o);
  env.start_spice();
  const int n = std::stoi(need(o, "points"));
  if (n <= 0) throw std::invalid_argument("--points must be a positive count");
  SensSetup s = sens_flop(need(o, "cell"));
  const DeviceFacts f = device_facts(env, s.c, nullptr);
  sample_points(s, n);
  const bool ci = get(o, "sample", "all") == "ci";
  s.base = CellAgeing{s.cell_name, s.c.name, "fresh", 0, stress_fractions(env.run, env.kit.cell(s.cell_name), s.c.name), {}};

  const double h = o.count("h-mv") ? std::stod(o.at("h-mv")) * 1e-3 : kShift;
  const std::clock_t clk0 = std::clock();
  const double tol = o.count("extract-tol-ps") ? std::stod(o.at("extract-tol-ps")) * 1e-12 : kExtractTol;
  SensRuns r = sens_runs(env, s, f, h, tol, ci);
  write_study(env, s, r, parse_mv_list(get(o, "study-mv", "")), tol);
  const double proc_cpu = double(std::clock() - clk0) / CLOCKS_PER_SEC;

  std::vector<verify::SensRow> rows;
  write_file(sens_path(env.run, s.cell_name), sens_tsv(s, r, rows));
  const std::string rep = sens_report(s, r, rows, proc_cpu);
  write_file(env.run + "/sens/" + s.cell_name + "_" + home_corner() + ".report.md", rep);
  std::cout << rep << "wrote " << sens_path(env.run, s.cell_name) << "\n";
  return 0;
}

std::string verify_sens(const std::string& run, int required, bool ci, const JudgeFn& judge) {
  std::ostringstream text;
  // dVth of each unseen scenario as mural device wrote it: the rows must carry the same.
  std::map<std::string, double> dvth_mv;
  try {
    std::istringstream in(read_file(run + "/device/dvth.tsv"));
    std::string l;
    std::getline(in, l);
    for (std::string name, cond, temp, alpha, age, dv; in >> name >> cond >> temp >> alpha >> age >> dv;)
      dvth_mv[name] = std::stod(dv);
  } catch (const std::exception&) {
  }
  for (auto& c : catalogue::get().cells) {
    if (!c.sens) continue;
    const std::string& name = c.name;
    std::vector<verify::SensRow> rows;
    try {
      rows = verify::read_sens(sens_path(run, name));
      for (auto& r : rows) {
        if (r.cell != name) throw std::runtime_error(sens_path(run, name) + " holds rows of " + r.cell);
        const auto it = dvth_mv.find(r.scenario);
        if (it == dvth_mv.end()) throw std::runtime_error("no dVth of " + r.scenario + " in " + run + "/device/dvth.tsv");
        if (std::fabs(r.dv * 1e3 - it->second) > 1e-4 * std::max(1.0, it->second))
          throw std::runtime_error(r.scenario + " run at " + fmt(r.dv * 1e3, 6) + " mV, eq. (1) gives " +
                                   fmt(it->second, 6) + " mV: not from this run");
      }
    } catch (const std::exception& e) {
      judge("sens", false, name + ": " + e.what());
      continue;
    }
    const auto sums = verify::summarise_sens(rows);
    for (auto& t : sens_tables())
      for (auto& sc : ageing::unseen_sample(ci)) {
        const std::string key = t.name + " " + sc.name;
        const auto it = sums.find(key);
        if (it == sums.end()) {
          judge("sens", false, name + " " + key + ": no prediction against a direct run");
          continue;
        }
        const auto& q = it->second;
        judge("sens", verify::sens_ok(q, required),
              name + " " + key + ": " + std::to_string(q.points) + " points (" + std::to_string(required) +
                  " required), " + std::to_string(q.outside) + " outside; worst " + fmt(q.worst_err * 1e12) +
                  " ps on " + fmt(q.worst_direct * 1e12) + " ps at " + q.worst_at + ", " +
                  fmt(q.worst_score * 100) + " % of its bound");
      }
    text << "\nsens: " << name << ", |predicted - direct| / max(5 %, 2 ps) per table, unseen scenarios pooled ("
         << rows.size() << " values):\n\n" << verify::score_histogram(rows);
  }
  return text.str();
}

}  // namespace mural::app
