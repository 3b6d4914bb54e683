// The commands of the independent reference (app/reference.hh): options, the cell at its
// corner and scenario, the loops over arcs, tables and points, the result files and what they
// print. Every deck, run, measurement and judgement is src/check's.
#include "app/reference.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "catalogue/logic.hh"
#include "check/constraint_check.hh"
#include "check/reference.hh"
#include "deck/template.hh"
#include "verify/constraint_gate.hh"

namespace mural::app {

PointsSeed points_and_seed(const Options& o) {
  PointsSeed p;
  p.points = static_cast<int>(whole_number("points", need(o, "points"), 1, 100000));
  p.seed = o.count("seed") ? static_cast<unsigned>(whole_number("seed", o.at("seed"), 0, 0xffffffffUL)) : kSeed;
  return p;
}

std::string reference_corner(const Options& o, const std::string& cell) {
  const std::string corner = need(o, "corner");
  const auto& cat = catalogue::get();
  cat.corner(corner);  // a corner row, or it throws naming it
  const auto& cs = cat.cell(cell).corners;
  if (std::find(cs.begin(), cs.end(), corner) == cs.end())
    throw std::invalid_argument("cell " + cell + " is not characterised at corner " + corner + " (its catalogue row, " +
                                cat.path + ", lists mural_corners without it)");
  return corner;
}

check::Target reference_target(Env& env, const ArcRun& a, const std::string& corner, const ageing::Scenario& s,
                               double& dv) {
  const cell::Corner c = cell::corner_from(a.header, corner);
  const kit::CellNetlist fresh = env.kit.cell(a.spec.name);
  CellAgeing ag{a.spec.name, corner, s.name, 0, {}, {}};
  if (!s.condition.empty()) {  // fresh has no shift; an aged scenario takes each pMOS's shift from the stress report
    env.start_spice();
    ag = cell_ageing(env.run, device_facts(env, c, nullptr), fresh, c, s);
  }
  dv = ag.full;
  return {env.kit, kit::apply(fresh, ageing_edits(ag)), check::levels_from(a.header), corner, s.name};
}

namespace {

std::string ps(double s) { return deck::num(s * 1e12); }

// The measured windows of an arc as a header field and as report lines.
std::string windows_field(const check::Windows& w) {
  std::ostringstream o;
  o << "S:" << ps(w.s_lo) << "ps@" << deck::num(w.load_lo * 1e15) << "fF," << ps(w.s_hi) << "ps@"
    << deck::num(w.load_hi * 1e15) << "fF;P:" << ps(w.p) << "ps";
  return o.str();
}

void report_windows(const check::Target& t, const cell::ArcSpec& arc, const check::Windows& w,
                    const std::vector<check::Probe>& probes, const std::string& what = "") {
  std::cout << "settle windows " << check::arc_tag(t, arc) << what << " (probes " << ps(check::kProbeWindow) << " ps long):\n";
  for (auto& p : probes)
    std::cout << "  probe slew " << ps(p.slew) << " ps load " << deck::num(p.load * 1e15) << " fF " << p.what << ": "
              << (p.switching ? "switching" : "pin") << " settle " << ps(p.settle) << " ps\n";
  std::cout << "  S " << ps(w.s_lo) << " ps at " << deck::num(w.load_lo * 1e15) << " fF, " << ps(w.s_hi) << " ps at "
            << deck::num(w.load_hi * 1e15) << " fF, P " << ps(w.p) << " ps -> settle " << ps(w.settle(w.load_lo)) << " .. "
            << ps(w.settle(w.load_hi)) << " ps, pin " << ps(w.pin()) << " ps\n";
}

// What a reference run is of: the cell at its corner and scenario, that scenario's dVth (V) and
// the sample of points.
struct RefCase {
  std::string cell, corner, scenario;
  double dv = 0;
  PointsSeed sample;
};

// The header fields both reference files carry: the case, the kit and the ngspice of the run.
std::map<std::string, std::string> case_header(const RefCase& c, const kit::Kit& kit, const check::Runner& runner) {
  char dvs[32];
  std::snprintf(dvs, sizeof dvs, "%.9g", c.dv * 1e3);
  return {{"cell", c.cell},
          {"corner", c.corner},
          {"scenario", c.scenario},
          {"dvth_mv", dvs},
          {"points", std::to_string(c.sample.points)},
          {"seed", std::to_string(c.sample.seed)},
          {"netlist", kit.netlist_path()},
          {"ngspice", runner.version()}};
}

// "<n> ngspice decks, <h> from cache" and, when decks ran, their CPU-s per `unit` (mean, max
// and total).
std::string runner_cost(const check::Runner& runner, const char* unit) {
  double sum = 0, worst = 0;
  for (double x : runner.cpu) sum += x, worst = std::max(worst, x);
  std::ostringstream o;
  o << runner.runs + runner.hits << " ngspice decks, " << runner.hits << " from cache";
  if (runner.runs) o << "; CPU-s per " << unit << " " << sum / runner.runs << " (max " << worst << ", total " << sum << ")";
  return o.str();
}

// One delay arc of mural check: its settle windows (reported, and a header field of `ref`),
// then the arc and pin rows of its sampled points, both edges (a flop: both data levels).
void check_arc(check::Runner& runner, const check::Target& t, const RefCase& c, const cell::ArcSpec& arc,
               const cell::Grid& grid, check::Reference& ref) {
  std::vector<check::Probe> probes;
  const check::Windows w = check::measure_windows(runner, t, arc, grid, &probes);
  report_windows(t, arc, w, probes);
  ref.header["window." + arc.related + "." + arc.output] = windows_field(w);
  const auto pts = check::sample_points(grid, c.sample.points, c.sample.seed, c.cell + " " + arc.name());
  for (auto& p : pts) {
    if (arc.kind == cell::Kind::Combinational) {
      const auto cp = check::measure_comb(runner, t, arc, w, p);
      for (int e = 0; e < 2; ++e) ref.arcs.push_back(cp.edge[e]), ref.pins.push_back(cp.pin[e]);
    } else {
      for (bool d_high : {true, false}) {
        const auto fp = check::measure_ff(runner, t, arc, w, p, d_high);
        ref.arcs.push_back(fp.edge);
        ref.pins.insert(ref.pins.end(), fp.pins.begin(), fp.pins.end());
      }
    }
  }
}

// One pin no delay arc toggles (check::charge_pin_arcs: a scan flop's SE, SI): in each of its
// sensitising states (ArcSpec::states; the pin's capacitance is the largest over them, as the
// characterisation writes it), the settle windows of its own deck (reported, and a header field
// of `ref`), then its charge at the points of the clock-edge arc's sample (the same points as that
// arc's, drawn from its index and key), both edges; one pin row per point and edge, the largest
// over the states.
void check_pin(check::Runner& runner, const check::Target& t, const RefCase& c, const cell::ArcSpec& arc,
               const cell::ArcSpec& clock_arc, const cell::Grid& grid, check::Reference& ref) {
  const auto pts = check::sample_points(grid, c.sample.points, c.sample.seed, c.cell + " " + clock_arc.name());
  const auto states = arc.states.empty() ? std::vector<std::map<std::string, int>>{arc.ties} : arc.states;
  std::vector<check::PinRow> best;
  for (size_t k = 0; k < states.size(); ++k) {
    cell::ArcSpec as = arc;
    as.ties = states[k];
    as.states = {states[k]};
    std::vector<check::Probe> probes;
    const check::Windows w = check::measure_pin_windows(runner, t, as, grid, &probes);
    std::string st, key;  // "D=0,SI=1" for the report, "D0SI1" in a header key (no '=')
    for (auto& [pin, level] : states[k]) {
      st += (st.empty() ? "" : ",") + pin + "=" + std::to_string(level);
      key += pin + std::to_string(level);
    }
    report_windows(t, as, w, probes, " pin " + arc.data + " (" + st + ")");
    ref.header["window.pin." + arc.data + (k ? "." + key : "")] = windows_field(w);
    for (size_t i = 0; i < pts.size(); ++i) {
      const auto pp = check::measure_pin(runner, t, as, w, pts[i]);
      for (int e = 0; e < 2; ++e) {
        const size_t at = 2 * i + e;
        if (best.size() <= at) best.resize(at + 1, pp.pin[e]);
        if (k == 0 || pp.pin[e].cap > best[at].cap) best[at] = pp.pin[e];
      }
    }
  }
  ref.pins.insert(ref.pins.end(), best.begin(), best.end());
}

// The clock-edge arc whose clock is the related pin of `arc` (the first), as its index in arcs.
size_t clock_arc_of(const std::vector<cell::ArcSpec>& arcs, const cell::ArcSpec& arc) {
  for (size_t i = 0; i < arcs.size(); ++i)
    if (arcs[i].kind == cell::Kind::ClockEdge && arcs[i].related == arc.related) return i;
  throw std::logic_error("cell " + arc.cell + " pin " + arc.data + ": no clock-edge arc of " + arc.related +
                         " to sample its points from");
}

// The decks a cell's arcs run on: check_comb.sp (combinational, a latch's D->Q held open),
// check_ff.sp (a flop's or a latch's clock edge), check_pin.sp (pins no delay arc toggles).
std::string decks_of(const std::vector<cell::ArcSpec>& arcs, bool pins) {
  bool comb = false, ff = false;
  for (auto& a : arcs) (a.kind == cell::Kind::Combinational ? comb : ff) = true;
  std::string s = std::string(comb ? "check_comb.sp" : "") + (comb && ff ? "," : "") + (ff ? "check_ff.sp" : "");
  return pins ? s + (s.empty() ? "" : ",") + "check_pin.sp" : s;
}

// mural check --enable-from FILE: the arcs of the cell that tie the latch's enable (a latch's
// D->Q), run with the enable held where the latch group of FILE says the latch is open, instead
// of the catalogue's (ArcSpec::ties): the reference of what that file claims. Their grids are
// kept beside them. `what` receives the enable and level for the header.
void arcs_as_file_says(const std::string& lp, ArcRun& a, std::string& what) {
  const auto lib = liberty::parse_file(lp);
  const liberty::Group* latch = lib.child("cell", a.spec.name, lp).find("latch");
  const liberty::Attr* en = latch ? latch->attr("enable") : nullptr;
  if (!en) throw std::runtime_error(lp + " has no latch group with an enable for " + a.spec.name);
  const catalogue::Expr e(en->value);
  if (e.variables().size() != 1)
    throw std::runtime_error("enable \"" + en->value + "\" of " + lp + " is not a function of one pin");
  const std::string pin = e.variables().front();
  const bool at1 = e.eval({{pin, true}}), at0 = e.eval({{pin, false}});
  if (at1 == at0) throw std::runtime_error("enable \"" + en->value + "\" of " + lp + " is constant");
  const int open = at1 ? 1 : 0;
  std::vector<cell::ArcSpec> arcs;
  std::vector<cell::Grid> grids;
  for (size_t i = 0; i < a.spec.arcs.size(); ++i) {
    auto arc = a.spec.arcs[i];
    if (!arc.ties.count(pin)) continue;
    arc.ties[pin] = open;
    arcs.push_back(arc);
    grids.push_back(a.grids.at(i));
  }
  if (arcs.empty()) throw std::runtime_error("no arc of " + a.spec.name + " ties " + pin);
  a.spec.arcs = arcs;
  a.grids = grids;
  what = pin + "=" + std::to_string(open) + "(enable:" + en->value + ")";
}

}  // namespace

int cmd_check(const Options& o) {
  Env env(o);
  RefCase c;
  c.cell = need(o, "cell");
  c.corner = reference_corner(o, c.cell);
  const auto& scen = scenario(need(o, "scenario"));
  c.scenario = scen.name;
  c.sample = points_and_seed(o);
  require_logic(env.run, catalogue::get().cell(c.cell), c.corner, "check");
  ArcRun a = prepare(c.cell, c.corner);
  // --enable-from FILE: the arcs that tie the latch enable, run as FILE's latch group says (--out required).
  const std::string from = get(o, "enable-from", "");
  std::string ties;
  if (!from.empty()) {
    if (!o.count("out")) throw std::invalid_argument("--enable-from needs --out (the reference of the run folder is the catalogue's)");
    arcs_as_file_says(from, a, ties);
  }
  const check::Target t = reference_target(env, a, c.corner, scen, c.dv);
  check::Runner runner(env.kit, env.run + "/check");

  check::Reference ref;
  ref.header = case_header(c, env.kit, runner);
  if (!from.empty()) {
    ref.header["enable_from"] = from;
    ref.header["ties"] = ties;
  }
  ref.header["osdi"] = env.kit.osdi();
  ref.header["numerics"] = "reltol=1e-4,abstol=1e-11";
  ref.header["max_step"] = "min(1ps,ramp/20)";
  ref.header["settle_rule"] = deck::num(check::kSettleMargin) + "xS(load)+" + ps(check::kSettleFloor) + "ps,pin:" +
                              deck::num(check::kSettleMargin) + "xP+" + ps(check::kSettleFloor) + "ps";
  // Pins no delay arc toggles (a scan flop's SE, SI); --enable-from runs only the arcs that tie
  // the latch enable.
  const auto pin_arcs = from.empty() ? check::charge_pin_arcs(a.spec) : std::vector<cell::ArcSpec>{};
  ref.header["decks"] = decks_of(a.spec.arcs, !pin_arcs.empty());
  for (size_t i = 0; i < a.spec.arcs.size(); ++i) check_arc(runner, t, c, a.spec.arcs[i], a.grids.at(i), ref);
  for (const auto& pa : pin_arcs) {
    const size_t ck = clock_arc_of(a.spec.arcs, pa);
    check_pin(runner, t, c, pa, a.spec.arcs[ck], a.grids.at(ck), ref);
  }
  const std::string out = get(o, "out", check::reference_path(env.run, c.cell, c.corner, c.scenario));
  write_file(out, check::to_text(ref));
  check::read_reference(out);  // what is judged later is the file: it must read back
  std::cout << "wrote " << out << " (dVth " << c.dv * 1e3 << " mV): " << ref.arcs.size() << " arc rows, "
            << ref.pins.size() << " pin rows; " << runner_cost(runner, "run") << "\n";
  return 0;
}

namespace {

// The values --<option> asks for (a comma list, each one the tables have: `field` of a table),
// or every one.
std::set<std::string> chosen(const Options& o, const std::string& option, const std::string& cell_name,
                             const std::vector<check::ConstraintTable>& tables,
                             const std::function<std::string(const check::ConstraintTable&)>& field) {
  std::set<std::string> all, pick;
  for (auto& tb : tables) all.insert(field(tb));
  if (!o.count(option)) return all;
  for (std::istringstream in(o.at(option));;) {
    std::string s;
    if (!std::getline(in, s, ',')) break;
    if (!all.count(s)) {
      std::string have;
      for (auto& x : all) have += (have.empty() ? "" : ",") + x;
      throw std::invalid_argument("--" + option + ": " + cell_name + " has no " + s + " tables (it has " + have + ")");
    }
    pick.insert(s);
  }
  return pick;
}

// The tables --timing-types and --pins ask for (each one of the cell's), or every one: their names.
std::set<std::string> chosen_tables(const Options& o, const std::string& cell_name,
                                    const std::vector<check::ConstraintTable>& tables) {
  const auto types = chosen(o, "timing-types", cell_name, tables, [](auto& tb) { return tb.timing_type; });
  const auto pins = chosen(o, "pins", cell_name, tables, [](auto& tb) { return tb.pin; });
  std::set<std::string> names;
  for (auto& tb : tables)
    if (types.count(tb.timing_type) && pins.count(tb.pin)) names.insert(tb.name());
  return names;
}

// The clock-edge arc of the flop or latch: its position in spec.arcs (the last one when there are several).
size_t clock_edge_arc(const ArcRun& a, const std::string& cell_name) {
  size_t ck = a.spec.arcs.size();
  for (size_t i = 0; i < a.spec.arcs.size(); ++i)
    if (a.spec.arcs[i].kind == cell::Kind::ClockEdge) ck = i;
  if (ck == a.spec.arcs.size()) throw std::invalid_argument(cell_name + " has no clock-edge arc");
  return ck;
}

// The header of the constraint file: the case, the Liberty checked, the load,
// the numerics and windows of the decks.
std::map<std::string, std::string> constraint_header(const RefCase& c, const kit::Kit& kit, const check::Runner& runner,
                                                     const std::string& lp, double load,
                                                     const check::Windows& w) {
  auto h = case_header(c, kit, runner);
  h["liberty"] = lp;
  h["load_ff"] = deck::num(load * 1e15);
  h["numerics"] = "reltol=1e-4,abstol=1e-11,max_step=" + deck::num(check::kStep);
  h["window"] = windows_field(w);
  h["decks"] = "check_constraint.sp,check_latch.sp,check_mpw.sp";
  return h;
}

// What the constraint decks run against: the cell as the reference runs it, the clock-edge
// arc's settle windows and the load of every deck.
struct ConstraintBench {
  check::Runner& runner;
  const check::Target& t;
  const check::Windows& w;
  double load;
};

// Points checked (each table's points drawn, and over all tables: points, those whose +1 ps
// captures all passed, those where a -1 ps capture failed).
struct ConstraintCounts {
  int pass_plus = 0, pass_minus = 0, n_points = 0;
  std::map<std::string, int> checked;  // table -> points drawn
};

// One point of a table at its Liberty value v: one deck per data level (mpw: "1" and "0") or per
// sensitising state of the other inputs (setup/hold: its state text, "-" when none; a latch's
// on decks/check_latch.sp), each [0] the reference, [1] v + 1 ps, [2] v - 1 ps; a row per deck
// and side appended to `rows`. Counts the point in `n`: +1 ps must pass in every deck, -1 ps
// fail in one at least.
void check_point(const ConstraintBench& b, const check::ConstraintTable& tb, const check::ConstraintPoint& p, double v,
                 std::vector<check::ConstraintRow>& rows, ConstraintCounts& n) {
  const std::vector<double> xs{v + check::kSide, v - check::kSide};
  std::vector<std::pair<std::string, std::vector<check::Capture>>> runs;
  if (tb.mpw())
    for (bool d_high : {true, false})
      runs.push_back({d_high ? "1" : "0", check::run_mpw(b.runner, b.t, b.w, tb, p.constrained, b.load, d_high, xs)});
  else if (tb.latch())
    runs.push_back({tb.states.at(0).text, check::run_latch(b.runner, b.t, b.w, tb, p, b.load, xs)});
  else
    for (size_t s = 0; s < tb.states.size(); ++s)
      runs.push_back({tb.states[s].text, check::run_constraint(b.runner, b.t, b.w, tb, p, b.load, xs, s)});
  bool plus_ok = true, minus_failed = false;
  for (auto& [d, caps] : runs) {
    for (int s = 0; s < 2; ++s) {
      const auto& cp = caps[1 + s];
      check::ConstraintRow row;
      row.pin = tb.pin, row.timing_type = tb.timing_type, row.table = tb.table;
      row.constrained = p.constrained, row.related = p.related, row.d = d, row.side = s == 0 ? 1 : -1;
      row.value = v, row.asked = cp.asked, row.measured = cp.measured, row.delay = cp.delay, row.d0 = caps[0].delay;
      row.settle = cp.settle;
      row.crossed = cp.crossed, row.settled = cp.settled, row.reached = cp.reached;
      row.why = check::fails_because(cp, caps[0].delay);
      row.pass = row.why.empty();
      if (s == 0) plus_ok = plus_ok && row.pass;
      else minus_failed = minus_failed || !row.pass;
      rows.push_back(row);
    }
  }
  ++n.n_points;
  n.pass_plus += plus_ok;
  n.pass_minus += minus_failed;
}

// Every table of `types` that the Liberty holds, at its sampled points; a table it lacks is
// said on stdout and skipped (not a run that failed: nothing to check; mural verify reports
// the table as a miss).
ConstraintCounts check_tables(const ConstraintBench& b, const liberty::Group& lib, const RefCase& c,
                              const std::vector<check::ConstraintTable>& tables, const std::set<std::string>& names,
                              std::vector<check::ConstraintRow>& rows) {
  const auto lh = liberty::read_header(lib);
  ConstraintCounts n;
  for (const auto& tb : tables) {
    if (!names.count(tb.name())) continue;
    liberty::Table table;
    try {
      table = liberty::read_timing_table(lib, lh, c.cell, tb.pin, tb.related, tb.timing_type, tb.table);
    } catch (const liberty::Error& e) {
      std::cout << "c-constraint " << c.cell << " " << tb.name() << " " << c.scenario << ": no table to check ("
                << e.what() << ")\n";
      continue;
    }
    const auto pts = check::constraint_points(table, c.sample.points, c.sample.seed, c.cell + " " + tb.name());
    n.checked[tb.name()] = static_cast<int>(pts.size());
    for (const auto& p : pts) check_point(b, tb, p, p.j < 0 ? table.values(p.i, 0) : table.values(p.i, p.j), rows, n);
  }
  return n;
}

// Each table checked as mural verify's c-constraint judges it, from the file written (shown
// here; verify decides).
void print_table_verdicts(const RefCase& c, const std::vector<check::ConstraintTable>& tables,
                          const std::map<std::string, int>& checked, const check::ConstraintResult& back) {
  for (const auto& tb : tables) {
    if (!checked.count(tb.name())) continue;
    std::vector<check::ConstraintRow> rows;
    for (auto& r : back.rows)
      if (r.table_key() == tb.name()) rows.push_back(r);
    const auto s = verify::summarise_constraint(rows, tb.levels());
    std::cout << "c-constraint " << c.cell << " " << tb.name() << " " << c.corner << " " << c.scenario << ": "
              << s.points << " points, +1 ps passes at " << s.plus_ok << ", -1 ps fails at " << s.minus_ok << ": "
              << (verify::constraint_met(s, checked.at(tb.name())) ? "met" : "NOT MET")
              << (s.first_bad.empty() ? "" : " (" + s.first_bad + ")") << "\n";
  }
}

}  // namespace

int cmd_check_constraint(const Options& o) {
  Env env(o);
  RefCase c;
  c.cell = need(o, "cell");
  c.corner = reference_corner(o, c.cell);
  const auto& scen = scenario(need(o, "scenario"));
  c.scenario = scen.name;
  c.sample = points_and_seed(o);
  // The run's own Liberty (no --lib) is checked only for a row mural logic confirmed.
  if (!o.count("lib")) require_logic(env.run, catalogue::get().cell(c.cell), c.corner, "check-constraint");
  ArcRun a = prepare(c.cell, c.corner);
  if (a.spec.constraints.empty()) throw std::invalid_argument(c.cell + " has no constraint arcs: it has no constraint tables");
  const auto tables = check::constraint_tables(a.spec);
  std::set<std::string> names = chosen_tables(o, c.cell, tables);
  // The clock-edge arc of the flop: its load index and its settle windows (the probes of
  // mural check at this corner and scenario; from the run's cache when mural check ran).
  const size_t ck = clock_edge_arc(a, c.cell);
  const double load = a.grids.at(ck).loads.front();  // the smallest load of the shipped clock -> output index
  const check::Target t = reference_target(env, a, c.corner, scen, c.dv);
  check::Runner runner(env.kit, env.run + "/check");
  std::vector<check::Probe> probes;
  const check::Windows w = check::measure_windows(runner, t, a.spec.arcs[ck], a.grids.at(ck), &probes);
  report_windows(t, a.spec.arcs[ck], w, probes);

  // The Liberty mural char wrote for this cell, corner and scenario, or --lib FILE.
  const std::string lp = get(o, "lib", lib_path(env.run, c.cell, c.corner, c.scenario));
  const auto lib = liberty::parse_file(lp);

  check::ConstraintResult res;
  res.header = constraint_header(c, env.kit, runner, lp, load, w);
  const ConstraintCounts n = check_tables({runner, t, w, load}, lib, c, tables, names, res.rows);
  const std::string out = get(o, "out", check::constraint_path(env.run, c.cell, c.corner, c.scenario));
  write_file(out, check::to_text(res));
  print_table_verdicts(c, tables, n.checked, check::read_constraint(out));  // the file must read back
  std::cout << "wrote " << out << " (dVth " << c.dv * 1e3 << " mV): " << n.n_points << " points, +1 ps passes at "
            << n.pass_plus << ", -1 ps fails at " << n.pass_minus << "; " << runner_cost(runner, "deck") << "\n";
  return 0;
}

}  // namespace mural::app

// ---------------------------------------------------------------- figure c-constraint


namespace mural::app {
namespace {

// Points of the shipped min_pulse_width index of one table (rise_constraint or fall_constraint:
// a negative latch carries the fall table only) of a cell's clock pin (the written table must
// be checked at all of them when the sample asks for that many): the expected count comes
// from the kit, never from the file under test.
int shipped_mpw_points(const ArcRun& a, const std::string& clock_pin, const std::string& table) {
  const liberty::Group& pin = a.shipped.child("cell", a.spec.name, a.shipped_path).child("pin", clock_pin, a.shipped_path);
  for (const liberty::Group* t : pin.find_all("timing")) {
    const liberty::Attr* type = t->attr("timing_type");
    if (!type || type->value != "min_pulse_width") continue;
    const liberty::Group* g = t->find(table);
    const liberty::Attr* idx = g ? g->attr("index_1") : nullptr;
    if (!idx) continue;
    int n = 0;
    for (auto& s : idx->values)
      for (std::istringstream in(s); ;) {
        std::string x;
        if (!std::getline(in, x, ',')) break;
        if (x.find_first_not_of(" \t") != std::string::npos) ++n;
      }
    return n;
  }
  throw std::runtime_error(a.shipped_path + ": " + a.spec.name + " pin " + clock_pin + " has no min_pulse_width " + table +
                           " index");
}

std::string comment_dvth(const liberty::Group& lib) {
  const liberty::Attr* a = lib.attr("comment");
  if (!a) return "";
  std::istringstream in(a->value);
  for (std::string kv; in >> kv;)
    if (kv.rfind("dvth_mv=", 0) == 0) return kv.substr(8);
  return "";
}

}  // namespace

void verify_constraint_builds(const std::string& run, int required, const std::vector<catalogue::Build>& builds,
                              const std::function<void(const std::string&, bool, const std::string&)>& judge) {
  for (const auto& b : builds) {
    const std::string& name = b.cell;
    const auto& spec = cell::spec(name);
    if (spec.constraints.empty()) continue;
    const auto tables = check::constraint_tables(spec);
    std::map<std::string, int> mpw_points;  // per min_pulse_width table
    try {
      bool any = false;
      const ArcRun run_of = prepare(name, b.corner);
      for (auto& tb : tables)
        if (tb.mpw()) mpw_points[tb.name()] = shipped_mpw_points(run_of, tb.related, tb.table), any = true;
      if (!any) throw std::runtime_error(name + " has no min_pulse_width arc");
    } catch (const std::exception& e) {
      for (auto& tb : tables) judge("c-constraint", false, name + " " + b.corner + " " + tb.name() + ": " + e.what());
      continue;
    }
    {
      const ageing::Scenario scen{b.scenario, "", 0};
      const std::string cp = check::constraint_path(run, name, b.corner, scen.name);
      const std::string lp = lib_path(run, name, b.corner, scen.name);
      check::ConstraintResult res;
      std::map<std::string, liberty::Table> lib_tables;
      try {
        if (!std::filesystem::exists(cp)) throw std::runtime_error("no constraint check " + cp);
        res = check::read_constraint(cp);
        if (res.header.at("cell") != name || res.header.at("scenario") != scen.name || res.header.at("corner") != b.corner)
          throw std::runtime_error(cp + " is not the constraint check of " + name + " " + scen.name);
        if (!std::filesystem::exists(lp)) throw std::runtime_error("no Liberty " + lp);
        const auto lib = liberty::parse_file(lp);
        const std::string dv = comment_dvth(lib), dc = res.header.at("dvth_mv");
        if (dv.empty() || std::fabs(std::stod(dv) - std::stod(dc)) > 1e-6 * std::max(1.0, std::fabs(std::stod(dv))))
          throw std::runtime_error("dVth of " + lp + " (" + dv + " mV) and of " + cp + " (" + dc + " mV) differ: not from the same run");
        const auto h = liberty::read_header(lib);
        for (auto& tb : tables)
          try {
            lib_tables[tb.name()] = liberty::read_timing_table(lib, h, name, tb.pin, tb.related, tb.timing_type, tb.table);
          } catch (const std::exception&) {
            // a table the Liberty lacks is a miss of that table below
          }
      } catch (const std::exception& e) {
        for (auto& tb : tables) judge("c-constraint", false, name + " " + b.corner + " " + tb.name() + " " + scen.name + ": " + e.what());
        continue;
      }
      for (auto& tb : tables) {
        const std::string key = name + " " + b.corner + " " + tb.name() + " " + scen.name;
        const auto lt = lib_tables.find(tb.name());
        if (lt == lib_tables.end()) {
          judge("c-constraint", false, key + ": no such table in " + lp);
          continue;
        }
        std::vector<check::ConstraintRow> rows;
        std::string stale;
        for (auto& r : res.rows) {
          if (r.table_key() != tb.name()) continue;
          rows.push_back(r);
          // The value checked must be the file's value at that index point.
          const auto& t = lt->second;
          double v = NAN;
          for (size_t i = 0; i < t.index_1.size(); ++i)
            for (size_t j = 0; j < std::max<size_t>(1, t.index_2.size()); ++j)
              if (std::fabs(t.index_1[i] - r.constrained) <= 1e-6 * t.index_1[i] &&
                  (t.index_2.empty() || std::fabs(t.index_2[j] - r.related) <= 1e-6 * t.index_2[j]))
                v = t.values(i, t.index_2.empty() ? 0 : j);
          if (!(std::fabs(v - r.value) <= 1e-16) && stale.empty())
            stale = "checked " + deck::num(r.value * 1e12) + " ps at " + deck::num(r.constrained * 1e12) + "/" +
                    deck::num(r.related * 1e12) + " ps, the Liberty holds " + deck::num(v * 1e12) + " ps there";
        }
        const int req = tb.mpw() ? std::min(required, mpw_points.at(tb.name())) : required;
        const auto s = verify::summarise_constraint(rows, tb.levels());
        std::ostringstream line;
        line << key << ": " << s.points << " points (" << req << " required), +1 ps passes at " << s.plus_ok << ", -1 ps fails at "
             << s.minus_ok;
        if (s.incomplete) line << ", " << s.incomplete << " incomplete";
        if (!s.first_bad.empty()) line << "; first not met " << s.first_bad;
        if (!stale.empty()) line << "; not the check of this Liberty: " << stale;
        judge("c-constraint", stale.empty() && verify::constraint_met(s, req), line.str());
      }
    }
  }
}

}  // namespace mural::app
