#include "cell/latch.hh"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "deck/template.hh"

namespace mural::cell {
namespace {

using deck::num;

// As cell/constraint.cc: settle band, lead, charge window, print step, first window.
constexpr double kSettle = 0.02, kLead = 10e-12, kChargeWindow = 20e-12, kTstep = 0.1e-12, kWindow = 5e-9;
constexpr double kStart = 0, kStep = 16e-12, kTol = 0.1e-12;
constexpr int kMaxBracket = 8, kMaxRefine = 16;
// The opening edge's ramp ends kOpenLead before any other ramp starts.
constexpr double kOpenLead = 100e-12;

double th_frac(const Corner& c, Edge e) { return e == Edge::Rise ? c.in_th[0] : 1 - c.in_th[1]; }

Edge closing(const ArcSpec& a) { return measure::opposite(a.active); }

struct Timing {
  double t_o0 = 0, t_d0 = 0, t_c0 = 0, t_c50 = 0, t_d50 = 0, ro = 0, rd = 0, rc = 0;
};

// Ramp starts for an offset: the opening edge first (at kLead), then data and the closing edge.
Timing timing(const Context& ctx, const ArcSpec& a, ConstraintKind k, Edge data, const ConstraintPoint& p,
              double offset) {
  const Corner& c = ctx.corner;
  Timing t;
  t.rd = input_ramp(ctx, data, p.constrained);
  t.rc = input_ramp(ctx, closing(a), p.related);
  t.ro = input_ramp(ctx, a.active, p.related);
  const double c50 = 0, d50 = k == ConstraintKind::Setup ? c50 - offset : c50 + offset;
  const double c0 = c50 - t.rc * th_frac(c, closing(a)), d0 = d50 - t.rd * th_frac(c, data);
  const double shift = kLead + t.ro + kOpenLead - std::min(c0, d0);
  t.t_o0 = kLead;
  t.t_c0 = c0 + shift;
  t.t_d0 = d0 + shift;
  t.t_c50 = c50 + shift;
  t.t_d50 = d50 + shift;
  return t;
}

std::string point_tag(ConstraintKind k, Edge data, const ConstraintPoint& p) {
  std::ostringstream o;
  o << name(k) << " data " << measure::name(data) << " data slew " << p.constrained * 1e12 << "ps clock slew "
    << p.related * 1e12 << "ps";
  return o.str();
}

// The last crossing of `level` in direction `e` at or before t_end (the output's final edge).
double last_cross(const std::vector<double>& t, const std::vector<double>& v, double level, Edge e, double t_end) {
  for (size_t i = t.size(); i-- > 1;) {
    if (t[i] > t_end) continue;
    const bool up = v[i - 1] < level && v[i] >= level, down = v[i - 1] > level && v[i] <= level;
    if ((e == Edge::Rise && up) || (e == Edge::Fall && down))
      return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]);
  }
  throw measure::MeasureError("output never crossed " + num(level) + " V " + measure::name(e) + "ing");
}

}  // namespace

FfCircuit latch_circuit(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, Edge data) {
  if (!a.latch) throw std::logic_error(latch_tag(ctx, a, ConstraintKind::Setup, data, {}) + ": not a latch");
  const double vdd = ctx.corner.vdd, d0 = data == Edge::Rise ? 0 : vdd;
  // One circuit for setup and hold of a data edge (their relaxed setup probes are the same job).
  return ff_circuit(ctx, a, net, d0, d0, "setup and hold " + std::string(measure::name(data)) + "_constraint, latch open",
                    true);
}

std::string latch_tag(const Context& ctx, const ArcSpec& a, ConstraintKind kind, Edge data, const ConstraintPoint& p) {
  return "cell " + a.cell + " arc " + a.data + " vs " + a.related + " (" + name(kind) + "_" + edge_word(closing(a)) +
         ") corner " + ctx.corner.name + " scenario " + ctx.scenario + " " + point_tag(kind, data, p);
}

measure::SearchSpec latch_spec(const Context& ctx, const ArcSpec& a, ConstraintKind kind, Edge data,
                               const ConstraintPoint& p) {
  const Corner& c = ctx.corner;
  const double rd = input_ramp(ctx, data, p.constrained), rc = input_ramp(ctx, closing(a), p.related);
  measure::SearchSpec s;
  s.relaxed = kind == ConstraintKind::Setup ? rd * (1 - th_frac(c, data)) + kRelaxedGap + rc * th_frac(c, closing(a))
                                            : rc * (1 - th_frac(c, closing(a))) + kRelaxedGap + rd * th_frac(c, data);
  s.pushout = 0.10;
  s.start = kStart;
  s.step = kStep;
  s.lowest = -s.relaxed;
  s.tol = kTol;
  s.max_bracket = kMaxBracket;
  s.max_refine = kMaxRefine;
  if (kind == ConstraintKind::Hold) s.target = kHoldBand * c.vdd;
  return s;
}

measure::Probe probe_latch(const Context& ctx, const ArcSpec& a, const FfCircuit& ff, ConstraintKind kind, Edge data,
                           const ConstraintPoint& p, double load, double offset, double window, double dq,
                           spice::Job* last) {
  const Corner& c = ctx.corner;
  const double vdd = c.vdd;
  const double d0 = ff.d, d1 = vdd - d0;
  const double open_lvl = clock_active(c, a.active), closed_lvl = clock_idle(c, a.active);
  const Timing tm = timing(ctx, a, kind, data, p, offset);
  const std::string tag = latch_tag(ctx, a, kind, data, p) + " offset " + num(offset * 1e12) + "ps";
  // The clock: closed, opens at t_o0, closes at t_c0 (PWL: one source, two edges).
  std::ostringstream ck;
  ck << "alter @v" << a.related << "[pwl] = [ 0 " << num(closed_lvl) << " " << num(tm.t_o0) << " " << num(closed_lvl)
     << " " << num(tm.t_o0 + tm.ro) << " " << num(open_lvl) << " " << num(tm.t_c0) << " " << num(open_lvl) << " "
     << num(tm.t_c0 + tm.rc) << " " << num(closed_lvl) << " ]";
  const std::string sources = pulse_alter("v" + a.data, d0, d1, tm.t_d0, tm.rd) + "\n" + ck.str();
  const double t_first = std::min(tm.t_d0, tm.t_c0), t_last = std::max(tm.t_c0 + tm.rc, tm.t_d0 + tm.rd);
  const Edge out = ff.out;  // the output's edge toward d1's level
  // Setup: stop once the output has settled at d1's rail after the last ramp (as the flop's
  // capture). Hold: stop as soon as the output leaves the band around d0's rail (fails), else
  // run the whole hold window.
  const double from = kind == ConstraintKind::Setup ? t_last + kChargeWindow : t_first;
  const double until = kind == ConstraintKind::Setup
                           ? std::max(from + kChargeWindow, tm.t_c50 + window)
                           : tm.t_d0 + tm.rd + kFailWindow * 1.1 * dq + kChargeWindow;
  const double tstop = until + kChargeWindow;
  const double old_rail = out == Edge::Rise ? 0 : vdd;
  const double level = kind == ConstraintKind::Setup ? (out == Edge::Rise ? (1 - kSettle) * vdd : kSettle * vdd)
                                                     : (out == Edge::Rise ? kHoldBand * vdd : (1 - kHoldBand) * vdd);
  deck::Vars v{{"load", num(load)},
               {"sources", sources},
               {"settle_pct", num((kind == ConstraintKind::Setup ? kSettle : kHoldBand) * 100)},
               {"t_settle_from", num(from)},
               {"t_settle_until", num(until)},
               {"output", a.output},
               {"cmp", out == Edge::Rise ? ">" : "<"},
               {"settle_level", num(level)},
               {"tstep", num(kTstep)},
               {"tstop", num(tstop)},
               {"tmax", num(step_cap(ctx, std::min({tm.rd, tm.rc, tm.ro})))}};
  const spice::Job job{ff.circuit, deck::control_lines(deck::render_file("capture.ctl", v))};
  if (last) *last = job;
  if (ctx.record) ctx.record->push_back(job);
  const auto r = spice::run_cached(job, tag, ctx.cache, ctx.fail_dir);
  measure::Probe pr;
  try {
    const auto& time = r.at("time");
    const auto& vo = r.at("v(" + a.output + ")");
    const double start = measure::at(time, vo, t_first);
    if (std::fabs(start - old_rail) > kSettle * vdd)
      throw measure::MeasureError("output was at " + num(start) + " V, not at d0's rail, before the edges");
    if (kind == ConstraintKind::Setup) {
      if (r.stopped) {
        const auto& vd = r.at("v(" + a.data + ")");
        const double tin = measure::cross(time, vd, c.in_th[idx(data)] * vdd, data, tm.t_d0);
        const double tout = last_cross(time, vo, c.out_th[idx(out)] * vdd, out, time.back());
        pr.captured = true;
        pr.delay = tout - tin;
      }
    } else {
      double worst = 0;
      for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= t_first) worst = std::max(worst, std::fabs(vo[i] - old_rail));
      pr.captured = !r.stopped;
      pr.delay = worst;
    }
  } catch (const measure::MeasureError& e) {
    throw spice::SimError(spice::keep_failed(
        job, ctx.fail_dir, tag + ": " + e.what() + " [deck " + spice::job_key(job, spice::Session::instance().identity()) + "]"));
  }
  return pr;
}

std::vector<ConstraintValue> simulate_latch_constraint(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                                       ConstraintKind kind, Edge data,
                                                       const std::vector<ConstraintPoint>& pts, double load,
                                                       double tol, bool warm) {
  const FfCircuit ff = latch_circuit(ctx, a, net, data);
  // The setup's reference, the transparent D->Q delay, is simulated at every point: shared down
  // a data-slew column it differs from the point's own by at most 0.05 ps (main's DHLx1 and
  // DLLx1), inside the numerics bound, but where D->Q pushes out slowly (DLLx1 setup
  // rise_constraint at clock slew 320 ps) 1.1 x that moved the value by up to 0.34 ps. The hold
  // window's D->Q is the same job (served by the run's cache after the setup search). The
  // relaxed hold's disturbance only has to lie inside the band (the target is the band, not
  // it): one relaxed hold probe per data slew, shared down its column (issue 21).
  auto transparent = [&](const ConstraintPoint& p, const std::string& tag) {
    // The relaxed setup probe (the setup search's first probe at this point, the same job).
    const auto s = latch_spec(ctx, a, ConstraintKind::Setup, data, p);
    const auto pr = probe_latch(ctx, a, ff, ConstraintKind::Setup, data, p, load, s.relaxed, kWindow, 0);
    if (!pr.captured) throw spice::SimError(tag + ": the relaxed setup probe (transparent D->Q) does not capture");
    return pr.delay;
  };
  const auto found = search_table(
      pts, warm,
      [&](const ConstraintPoint& p) {
        auto spec = latch_spec(ctx, a, kind, data, p);
        if (tol > 0) spec.tol = tol;
        return spec;
      },
      [&](const ConstraintPoint& p) {
        if (kind == ConstraintKind::Setup) return std::string();  // its own reference at every point
        std::ostringstream o;
        o << "latch " << a.data << " " << measure::name(data) << " hold data slew " << p.constrained << " load "
          << load;
        for (auto& [pin, level] : a.ties) o << " " << pin << "=" << level;
        return o.str();
      },
      [&](const measure::SearchSpec& spec, const ConstraintPoint& p) {
        const std::string tag = latch_tag(ctx, a, kind, data, p);
        const double dq = kind == ConstraintKind::Hold ? transparent(p, tag) : 0;
        return search_capture(ctx, spec, tag, [&](double x, double window, spice::Job* last) {
          return probe_latch(ctx, a, ff, kind, data, p, load, x, window, dq, last);
        });
      });
  std::vector<ConstraintValue> res;
  for (size_t k = 0; k < pts.size(); ++k) res.push_back({pts[k], kind, data, found[k]});
  return res;
}

}  // namespace mural::cell
