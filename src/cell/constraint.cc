#include "cell/constraint.hh"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "deck/template.hh"

namespace mural::cell {
namespace {

using deck::num;

// As the edge jobs of cell/arc.cc: settle band, lead before the first ramp, charge window
// after the last, print step, window of a probe with no target yet.
constexpr double kSettle = 0.02, kLead = 10e-12, kChargeWindow = 20e-12, kTstep = 0.1e-12, kWindow = 5e-9;
// Search: first probe at offset 0, first step 16 ps (the kit's constraints are within
// +-50 ps), down to -relaxed at most; 0.1 ps; at most 8 simulations to bracket (relaxed one
// included) and 16 after.
constexpr double kStart = 0, kStep = 16e-12, kTol = 0.1e-12;
constexpr int kMaxBracket = 8, kMaxRefine = 16;

// Fraction of a linear ramp elapsed at the input threshold of its edge.
double th_frac(const Corner& c, Edge e) { return e == Edge::Rise ? c.in_th[0] : 1 - c.in_th[1]; }

struct Timing {
  double t_d0 = 0, t_c0 = 0, t_c50 = 0, rd = 0, rc = 0;
};

// Ramp starts of data and the clock's active edge for an offset; the first ramp starts at kLead.
Timing timing(const Context& ctx, Edge active, ConstraintKind k, Edge data, const ConstraintPoint& p, double offset) {
  const Corner& c = ctx.corner;
  Timing t;
  t.rd = input_ramp(ctx, data, p.constrained);
  t.rc = input_ramp(ctx, active, p.related);
  const double c50 = 0, d50 = k == ConstraintKind::Setup ? c50 - offset : c50 + offset;
  double c0 = c50 - t.rc * th_frac(c, active), d0 = d50 - t.rd * th_frac(c, data);
  const double shift = kLead - std::min(c0, d0);
  t.t_c0 = c0 + shift;
  t.t_d0 = d0 + shift;
  t.t_c50 = c50 + shift;
  return t;
}

std::string point_tag(ConstraintKind k, Edge data, const ConstraintPoint& p) {
  std::ostringstream o;
  o << name(k) << " data " << measure::name(data) << " data slew " << p.constrained * 1e12 << "ps clock slew "
    << p.related * 1e12 << "ps";
  return o.str();
}

}  // namespace

measure::SearchSpec constraint_spec(const Context& ctx, Edge active, ConstraintKind kind, Edge data,
                                    const ConstraintPoint& p) {
  const Corner& c = ctx.corner;
  const double rd = input_ramp(ctx, data, p.constrained), rc = input_ramp(ctx, active, p.related);
  measure::SearchSpec s;
  // Setup: data's ramp ends kRelaxedGap before the clock's starts; hold: starts after it ends.
  s.relaxed = kind == ConstraintKind::Setup
                  ? rd * (1 - th_frac(c, data)) + kRelaxedGap + rc * th_frac(c, active)
                  : rc * (1 - th_frac(c, active)) + kRelaxedGap + rd * th_frac(c, data);
  s.pushout = 0.10;
  s.start = kStart;
  s.step = kStep;
  s.lowest = -s.relaxed;
  s.tol = kTol;
  s.max_bracket = kMaxBracket;
  s.max_refine = kMaxRefine;
  return s;
}

FfCircuit constraint_circuit(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, ConstraintKind kind,
                             Edge data) {
  const double vdd = ctx.corner.vdd;
  const double d0 = data == Edge::Rise ? 0 : vdd, d1 = vdd - d0;
  // Setup: stored = D's first level, D moves, the clock captures the new level.
  // Hold: stored = the level D moves to; the clock captures D's first level, then D moves.
  const double q = kind == ConstraintKind::Setup ? d0 : d1;
  const std::string purpose = std::string(name(kind)) + " " + measure::name(data) + "_constraint";
  return ff_circuit(ctx, a, net, q, d0, purpose);
}

std::string constraint_tag(const Context& ctx, const ArcSpec& a, ConstraintKind kind, Edge data,
                           const ConstraintPoint& p) {
  return "cell " + a.cell + " arc " + a.data + " vs " + a.related + " (" + name(kind) + "_" + edge_word(a.active) +
         ") corner " +
         ctx.corner.name + " scenario " + ctx.scenario + " " + point_tag(kind, data, p);
}

measure::Probe run_capture(const Context& ctx, const ArcSpec& a, const FfCircuit& ff, const Capture& cap, double load,
                           double window, const std::string& tag, spice::Job* last) {
  const Corner& c = ctx.corner;
  const double vdd = c.vdd;
  const Edge out = ff.out;
  // The stop may fire only before `until`, the end of the judged window; the run goes on
  // kChargeWindow past it. A stop on a transient's very last point leaves ngspice's analysis
  // paused, and the next job's `tran` then fails ("breakpoint in the past"; met by the
  // minimum pulse width search, cell/mpw.cc).
  const double t_from = cap.t_last + kChargeWindow;
  const double until = std::max(t_from + kChargeWindow, cap.t_edge50 + window), tstop = until + kChargeWindow;
  deck::Vars v{{"load", num(load)},
               {"sources", cap.sources},
               {"settle_pct", num(kSettle * 100)},
               {"t_settle_from", num(t_from)},
               {"t_settle_until", num(until)},
               {"output", a.output},
               {"cmp", out == Edge::Rise ? ">" : "<"},
               {"settle_level", num(out == Edge::Rise ? (1 - kSettle) * vdd : kSettle * vdd)},
               {"tstep", num(kTstep)},
               {"tstop", num(tstop)},
               {"tmax", num(step_cap(ctx, cap.min_ramp))}};
  const spice::Job job{ff.circuit, deck::control_lines(deck::render_file("capture.ctl", v))};
  if (last) *last = job;
  if (ctx.record) ctx.record->push_back(job);
  const auto r = spice::run_cached(job, tag, ctx.cache, ctx.fail_dir);
  measure::Probe pr;
  try {
    const auto& time = r.at("time");
    const auto& vck = r.at("v(" + a.related + ")");
    const auto& vo = r.at("v(" + a.output + ")");
    const double start = measure::at(time, vo, cap.t_first);
    if (std::fabs(start - (out == Edge::Rise ? 0 : vdd)) > kSettle * vdd)
      throw measure::MeasureError("output was at " + num(start) + " V, not at its rail, before the edges");
    // Nothing is captured before the measured clock edge begins (a low pulse's first rise
    // re-captures the stored level).
    const double at_edge = measure::at(time, vo, cap.t_edge);
    if (std::fabs(at_edge - start) > kSettle * vdd)
      throw measure::MeasureError("output moved to " + num(at_edge) + " V before the measured clock edge");
    if (r.stopped) {
      const double tin = measure::cross(time, vck, c.in_th[idx(a.active)] * vdd, a.active, cap.t_edge);
      const double tout = measure::cross(time, vo, c.out_th[idx(out)] * vdd, out, cap.t_edge);
      pr.captured = true;
      pr.delay = tout - tin;
    }
  } catch (const measure::MeasureError& e) {
    throw spice::SimError(spice::keep_failed(
        job, ctx.fail_dir,
        tag + ": " + e.what() + " [deck " + spice::job_key(job, spice::Session::instance().identity()) + "]"));
  }
  return pr;
}

measure::SearchResult search_capture(const Context& ctx, const measure::SearchSpec& spec, const std::string& tag,
                                     const std::function<measure::Probe(double, double, spice::Job*)>& probe) {
  spice::Job last;
  // Until the relaxed probe gives the target (a shared reference gives it at once).
  double window = std::isfinite(spec.reference) && !std::isfinite(spec.target)
                      ? kFailWindow * (1 + spec.pushout) * spec.reference
                      : kWindow;
  try {
    return measure::search_constraint(spec, [&](double x) {
      const auto pr = probe(x, window, &last);
      if (window == kWindow && x == spec.relaxed && pr.captured) window = kFailWindow * (1 + spec.pushout) * pr.delay;
      return pr;
    });
  } catch (const measure::SearchError& e) {
    throw spice::SimError(spice::keep_failed(
        last, ctx.fail_dir, tag + ": " + e.what() + " [deck " + spice::job_key(last, spice::Session::instance().identity()) + "]"));
  }
}

measure::Probe probe_constraint(const Context& ctx, const ArcSpec& a, const FfCircuit& ff, ConstraintKind kind,
                                Edge data, const ConstraintPoint& p, double load, double offset, double window,
                                spice::Job* last) {
  const double vdd = ctx.corner.vdd;
  const double d0 = ff.d, d1 = vdd - d0;
  const Timing tm = timing(ctx, a.active, kind, data, p, offset);
  Capture cap;
  cap.sources = pulse_alter("v" + a.data, d0, d1, tm.t_d0, tm.rd) + "\n" +
                pulse_alter("v" + a.related, clock_idle(ctx.corner, a.active), clock_active(ctx.corner, a.active),
                            tm.t_c0, tm.rc);
  cap.t_first = std::min(tm.t_c0, tm.t_d0);
  cap.t_edge = tm.t_c0;
  cap.t_edge50 = tm.t_c50;
  cap.t_last = std::max(tm.t_c0 + tm.rc, tm.t_d0 + tm.rd);
  cap.min_ramp = std::min(tm.rd, tm.rc);
  return run_capture(ctx, a, ff, cap, load, window,
                     constraint_tag(ctx, a, kind, data, p) + " offset " + num(offset * 1e12) + "ps", last);
}

std::vector<PlanStep> search_plan(const std::vector<ConstraintPoint>& pts, bool warm) {
  std::vector<double> ds, cs;  // data slews, clock slews
  for (const auto& p : pts) {
    ds.push_back(p.constrained);
    cs.push_back(p.related);
  }
  for (auto* v : {&ds, &cs}) {
    std::sort(v->begin(), v->end());
    v->erase(std::unique(v->begin(), v->end()), v->end());
  }
  std::vector<PlanStep> plan;
  const size_t ni = ds.size(), nj = cs.size();
  std::vector<int> at(ni * nj, -1);  // grid cell (i data slew, j clock slew) -> point
  bool grid = warm && at.size() == pts.size();
  for (size_t k = 0; grid && k < pts.size(); ++k) {
    const size_t i = std::lower_bound(ds.begin(), ds.end(), pts[k].constrained) - ds.begin();
    const size_t j = std::lower_bound(cs.begin(), cs.end(), pts[k].related) - cs.begin();
    int& cell = at[j * ni + i];
    if (cell >= 0) grid = false;  // a point twice: not a grid
    cell = static_cast<int>(k);
  }
  if (!grid) {
    for (size_t k = 0; k < pts.size(); ++k) plan.push_back({k, -1, {}});
    return plan;
  }
  auto P = [&](size_t i, size_t j) { return at[j * ni + i]; };
  // Extrapolation along one line of the table: the neighbour (index m-1 on the line) and up to
  // two points before it, at slews s (index m is the point itself).
  auto line = [](const std::vector<int>& pt, const std::vector<double>& s) -> Terms {
    const size_t m = pt.size() - 1;
    if (m >= 3) return {{pt[m - 1], 3.0}, {pt[m - 2], -3.0}, {pt[m - 3], 1.0}};
    if (m == 2) {
      const double r = (s[2] - s[1]) / (s[1] - s[0]);
      return {{pt[1], 1 + r}, {pt[0], -r}};
    }
    return {{pt[0], 1.0}};
  };
  // The inside rules at (i, j), i >= 1 and j >= 1; empty when a rule needs points off the grid.
  auto p2 = [&](size_t i, size_t j) -> Terms { return {{P(i - 1, j), 1.0}, {P(i, j - 1), 1.0}, {P(i - 1, j - 1), -1.0}}; };
  auto p3row = [&](size_t i, size_t j) -> Terms {
    if (i < 2) return {};
    Terms t = p2(i, j);
    for (auto x : Terms{{P(i - 1, j), 1.0}, {P(i - 1, j - 1), -1.0}, {P(i - 2, j), -1.0}, {P(i - 2, j - 1), 1.0}})
      t.push_back(x);
    return t;
  };
  auto p3col = [&](size_t i, size_t j) -> Terms {
    if (j < 2) return {};
    Terms t = p2(i, j);
    for (auto x : Terms{{P(i, j - 1), 1.0}, {P(i - 1, j - 1), -1.0}, {P(i, j - 2), -1.0}, {P(i - 1, j - 2), 1.0}})
      t.push_back(x);
    return t;
  };
  for (size_t j = 0; j < nj; ++j)
    for (size_t i = 0; i < ni; ++i) {
      PlanStep st{static_cast<size_t>(P(i, j)), -1, {}};
      if (i > 0 && j > 0) {  // inside: judged at the neighbour (i-1, j)
        st.neighbour = P(i - 1, j);
        st.rules.push_back({p2(i, j), i >= 2 ? p2(i - 1, j) : Terms{}});
        if (i >= 2) st.rules.push_back({p3row(i, j), i >= 3 ? p3row(i - 1, j) : Terms{}});
        if (j >= 2) st.rules.push_back({p3col(i, j), i >= 2 ? p3col(i - 1, j) : Terms{}});
      } else if (i > 0 || j > 0) {  // the first row along the data slew, the first column along the clock slew
        std::vector<int> pt;
        std::vector<double> sl;
        const size_t m = i > 0 ? i : j;
        for (size_t k = m >= 3 ? m - 3 : 0; k <= m; ++k) {
          pt.push_back(i > 0 ? P(k, 0) : P(0, k));
          sl.push_back(i > 0 ? ds[k] : cs[k]);
        }
        st.neighbour = pt[pt.size() - 2];
        st.rules.push_back({line(pt, sl), {}});
        st.line = true;
      }
      plan.push_back(st);
    }
  return plan;
}

double plan_guess(const PlanStep& st, const std::vector<double>& values) {
  auto eval = [&](const Terms& t) {
    double g = 0;
    for (auto& [k, w] : t) g += w * values[k];
    return g;
  };
  size_t best = 0;
  double err = std::numeric_limits<double>::infinity();
  for (size_t r = 0; r < st.rules.size(); ++r) {
    if (st.rules[r].second.empty()) continue;
    const double e = std::fabs(eval(st.rules[r].second) - values[st.neighbour]);
    if (e < err) err = e, best = r;
  }
  return eval(st.rules.at(best).first);
}

void warm_start(measure::SearchSpec& spec, double guess, double slope, bool line) {
  spec.guess = std::isnan(spec.floor) ? guess : std::max(guess, spec.floor);
  spec.slope = slope;
  spec.warm = (line ? kWarmLine : kWarm) * spec.tol;
  spec.max_bracket = std::max(spec.max_bracket, kMaxWarmBracket);
}

std::string flop_reference_key(const ArcSpec& a, Edge out, double captured, double clock_slew, double load) {
  std::ostringstream o;
  o << "flop " << a.related << " " << edge_word(a.active) << " -> " << a.output << " " << measure::name(out)
    << " clock slew " << clock_slew << " load " << load << " inputs " << a.data << "=" << captured;
  for (auto& [pin, level] : a.ties) o << " " << pin << "=" << level;
  return o.str();
}

std::vector<measure::SearchResult> search_table(
    const std::vector<ConstraintPoint>& pts, bool warm,
    const std::function<measure::SearchSpec(const ConstraintPoint&)>& spec_of,
    const std::function<std::string(const ConstraintPoint&)>& ref_of,
    const std::function<measure::SearchResult(const measure::SearchSpec&, const ConstraintPoint&)>& run,
    const std::vector<measure::SearchResult>* seed, std::map<std::string, double>* book) {
  if (seed && seed->size() != pts.size()) throw std::logic_error("search_table: a seed of other points");
  std::vector<measure::SearchResult> res(pts.size());
  std::map<std::string, double> own;
  std::map<std::string, double>& refs = book ? *book : own;
  std::vector<double> values;
  for (const PlanStep& st : search_plan(pts, warm)) {
    const ConstraintPoint& p = pts[st.point];
    measure::SearchSpec spec = spec_of(p);
    if (st.neighbour >= 0) {
      values.resize(res.size());
      for (size_t k = 0; k < res.size(); ++k) values[k] = res[k].value;
      warm_start(spec, plan_guess(st, values), res[st.neighbour].slope, st.line);
    } else if (warm && seed) {
      warm_start(spec, (*seed)[st.point].value, (*seed)[st.point].slope);
    }
    const std::string key = warm ? ref_of(p) : std::string();
    const auto it = key.empty() ? refs.end() : refs.find(key);
    if (it != refs.end()) spec.reference = it->second;
    res[st.point] = run(spec, p);
    if (!key.empty() && it == refs.end()) refs[key] = res[st.point].relaxed_delay;
  }
  return res;
}

std::vector<ConstraintValue> simulate_constraint(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                                 ConstraintKind kind, Edge data,
                                                 const std::vector<ConstraintPoint>& pts, double load, double tol,
                                                 bool warm, const std::vector<ConstraintValue>* seed) {
  std::vector<measure::SearchResult> seeds;
  if (seed)
    for (const auto& v : *seed) seeds.push_back(v.search);
  const FfCircuit ff = constraint_circuit(ctx, a, net, kind, data);
  const double vdd = ctx.corner.vdd;
  // The flop's relaxed reference (CLK->output with the data edge 300 ps away) does not depend
  // on the data slew: one per clock slew (row), shared with the cell's other tables
  // (flop_reference_key).
  const auto found = search_table(
      pts, warm,
      [&](const ConstraintPoint& p) {
        auto spec = constraint_spec(ctx, a.active, kind, data, p);
        if (tol > 0) spec.tol = tol;
        return spec;
      },
      [&](const ConstraintPoint& p) {
        const double captured = kind == ConstraintKind::Setup ? vdd - ff.d : ff.d;
        return flop_reference_key(a, ff.out, captured, p.related, load);
      },
      [&](const measure::SearchSpec& spec, const ConstraintPoint& p) {
        return search_capture(ctx, spec, constraint_tag(ctx, a, kind, data, p),
                              [&](double x, double window, spice::Job* last) {
                                return probe_constraint(ctx, a, ff, kind, data, p, load, x, window, last);
                              });
      },
      seed ? &seeds : nullptr, ctx.references);
  std::vector<ConstraintValue> res;
  for (size_t k = 0; k < pts.size(); ++k) res.push_back({pts[k], kind, data, found[k]});
  return res;
}

}  // namespace mural::cell
