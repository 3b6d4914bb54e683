#include "cell/mpw.hh"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "cell/constraint.hh"
#include "deck/template.hh"

namespace mural::cell {
namespace {

using deck::num;

// As the constraint probes (cell/constraint.cc): lead before the first ramp.
constexpr double kLead = 10e-12;
// Search: from the floor up, first step 16 ps (the kit's widths are within 40 ps of their
// floor), 0.1 ps; at most 8 simulations to bracket (relaxed and floor included), 16 after.
constexpr double kStep = 16e-12, kTol = 0.1e-12;
constexpr int kMaxBracket = 8, kMaxRefine = 16;

// Times of one probe: the clock's PWL corners, the data ramp, and the measured edge.
struct Timing {
  std::vector<std::pair<double, double>> clock;  // (t, V)
  double d0 = 0, d_ramp = 0;                     // data ramp start and length (low pulse)
  double t_edge = 0;      // start of the measured clock edge (rise of a high pulse, second rise of a low one)
  double t_edge50 = 0;    // its 50 % crossing
  double t_last = 0;      // end of the last ramp
  double min_ramp = 0;    // shortest ramp drawn
};

// The pulse starts from the level `base` (0 for a high pulse, VDD for a low one). A capture
// pulse (capture_pulse()) starts from the clock's idle level with the active edge; the other
// one needs the clock at its far level first: one full active edge (it re-captures the stored
// level, nothing changes), D moves in the middle of that phase, then the pulse.
Timing timing(const Context& ctx, Edge active, PulseKind k, double slew, double w, Edge data) {
  const Corner& c = ctx.corner;
  const double vdd = c.vdd;
  const double rr = input_ramp(ctx, Edge::Rise, slew), rf = input_ramp(ctx, Edge::Fall, slew);
  const PulseGeometry g = pulse_geometry(c, k, rr, rf);
  const PulseShape s = g.shape(w);
  const bool capture = capture_pulse(k, active);
  const double idle = clock_idle(c, active);
  const double base = k == PulseKind::High ? 0 : vdd, peak = k == PulseKind::High ? s.depth * vdd : (1 - s.depth) * vdd;
  if (capture != (base == idle)) throw std::logic_error("mpw timing: a capture pulse starts from the idle level");
  Timing t;
  t.clock = {{0, idle}};
  double t0 = kLead;  // start of the pulse's leading edge
  double r_first = 0;
  if (!capture) {
    r_first = input_ramp(ctx, active, slew);
    t.clock.push_back({kLead, idle});
    t.clock.push_back({kLead + r_first, base});
    t.d_ramp = input_ramp(ctx, data, slew);
    t.d0 = kLead + r_first + kRelaxedGap;
    t0 = t.d0 + t.d_ramp + kRelaxedGap;
  }
  t.clock.push_back({t0, base});
  t.clock.push_back({t0 + s.lead, peak});
  if (s.flat > 0) t.clock.push_back({t0 + s.lead + s.flat, peak});
  t.t_last = t0 + s.lead + s.flat + s.trail;
  t.clock.push_back({t.t_last, base});
  t.min_ramp = std::min(s.lead, s.trail);
  if (capture) {  // the measured edge leads the pulse
    t.t_edge = t0;
    t.t_edge50 = t0 + g.lead_th * g.lead_full;
  } else {  // it ends the pulse
    t.t_edge = t0 + s.lead + s.flat;
    t.t_edge50 = t.t_edge + (s.depth - g.trail_th) * g.trail_full;
    t.min_ramp = std::min({t.min_ramp, r_first, t.d_ramp});
  }
  return t;
}

// The captured data level as the setup and hold searches name it (exactly 0 or VDD).
double vdd_level(const Context& ctx, double level) { return level > 0.5 * ctx.corner.vdd ? ctx.corner.vdd : 0.0; }

std::string pwl_alter(const std::string& source, const std::vector<std::pair<double, double>>& pts) {
  std::string s = "alter @" + source + "[pwl] = [";
  for (auto& [t, v] : pts) s += " " + num(t) + " " + num(v);
  return s + " ]";
}

}  // namespace

double PulseGeometry::w_clamp() const { return (far - lead_th) * lead_full + (far - trail_th) * trail_full; }
double PulseGeometry::w_full() const { return (1 - lead_th) * lead_full + (1 - trail_th) * trail_full; }

PulseShape PulseGeometry::shape(double w) const {
  // Depth p (lead_full + trail_full) = w + lead_th lead_full + trail_th trail_full while the
  // pulse is triangular; full swing and a flat part beyond w_full.
  if (!(w >= w_clamp() * (1 - 1e-12)))
    throw std::invalid_argument("pulse width " + num(w * 1e12) + " ps is below its floor " + num(w_clamp() * 1e12) +
                                " ps");
  PulseShape s;
  if (w >= w_full()) {
    s.depth = 1;
    s.flat = w - w_full();
  } else {
    s.depth = (w + lead_th * lead_full + trail_th * trail_full) / (lead_full + trail_full);
    s.flat = 0;
  }
  s.lead = s.depth * lead_full;
  s.trail = s.depth * trail_full;
  return s;
}

PulseGeometry pulse_geometry(const Corner& c, PulseKind k, double ramp_rise, double ramp_fall) {
  PulseGeometry g;
  if (k == PulseKind::High) {  // rises from 0, falls back: thresholds measured from 0
    g.lead_full = ramp_rise;
    g.trail_full = ramp_fall;
    g.lead_th = c.in_th[idx(Edge::Rise)];
    g.trail_th = c.in_th[idx(Edge::Fall)];
    g.far = std::max(c.slew_hi[0], c.slew_hi[1]);
  } else {  // falls from VDD, rises back: thresholds measured down from VDD
    g.lead_full = ramp_fall;
    g.trail_full = ramp_rise;
    g.lead_th = 1 - c.in_th[idx(Edge::Fall)];
    g.trail_th = 1 - c.in_th[idx(Edge::Rise)];
    g.far = std::max(1 - c.slew_lo[0], 1 - c.slew_lo[1]);
  }
  return g;
}

measure::SearchSpec mpw_spec(const Context& ctx, PulseKind k, double slew) {
  const PulseGeometry g =
      pulse_geometry(ctx.corner, k, input_ramp(ctx, Edge::Rise, slew), input_ramp(ctx, Edge::Fall, slew));
  measure::SearchSpec s;
  s.relaxed = g.w_full() + kMpwRelaxedFlat;
  s.pushout = 0.10;
  s.floor = g.w_clamp();
  s.start = s.floor;
  s.lowest = s.floor;
  s.step = kStep;
  s.tol = kTol;
  s.max_bracket = kMaxBracket;
  s.max_refine = kMaxRefine;
  return s;
}

FfCircuit mpw_circuit(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, PulseKind k,
                      double new_level) {
  const double old = ctx.corner.vdd - new_level;
  const std::string purpose = std::string("min_pulse_width ") + name(k) + " pulse, new " + num(new_level);
  return ff_circuit(ctx, a, net, old, capture_pulse(k, a.active) ? new_level : old, purpose);
}

std::string mpw_tag(const Context& ctx, const ArcSpec& a, PulseKind k, double new_level, double slew) {
  std::ostringstream o;
  o << "cell " << a.cell << " arc " << a.related << " (min_pulse_width) corner " << ctx.corner.name << " scenario "
    << ctx.scenario << " " << name(k) << " pulse " << a.data << " new " << new_level << " V clock slew "
    << slew * 1e12 << "ps";
  return o.str();
}

measure::Probe probe_mpw(const Context& ctx, const ArcSpec& a, const FfCircuit& ff, PulseKind k, double slew,
                         double load, double w, double window, spice::Job* last) {
  const double vdd = ctx.corner.vdd;
  const double old = ff.q, nw = vdd - old;  // stored level, level to capture
  const Timing tm = timing(ctx, a.active, k, slew, w, nw > old ? Edge::Rise : Edge::Fall);
  Capture cap;
  cap.sources = pwl_alter("v" + a.related, tm.clock) + "\n" +
                (capture_pulse(k, a.active) ? pulse_alter("v" + a.data, nw, nw, kLead, kLead)
                                            : pulse_alter("v" + a.data, old, nw, tm.d0, tm.d_ramp));
  cap.t_first = kLead;
  cap.t_edge = tm.t_edge;
  cap.t_edge50 = tm.t_edge50;
  cap.t_last = tm.t_last;
  cap.min_ramp = tm.min_ramp;
  return run_capture(ctx, a, ff, cap, load, window, mpw_tag(ctx, a, k, nw, slew) + " width " + num(w * 1e12) + "ps", last);
}

std::vector<MpwValue> simulate_mpw(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, PulseKind k,
                                   double new_level, const std::vector<double>& slews, double load, bool warm,
                                   const std::vector<MpwValue>* seed) {
  if (seed && seed->size() != slews.size()) throw std::logic_error("simulate_mpw: a seed of other slews");
  const FfCircuit ff = mpw_circuit(ctx, a, net, k, new_level);
  std::vector<MpwValue> res;
  for (size_t i = 0; i < slews.size(); ++i) {
    const double sl = slews[i];
    MpwValue mv;
    mv.slew = sl;
    mv.kind = k;
    mv.new_level = new_level;
    auto spec = mpw_spec(ctx, k, sl);
    mv.w_clamp = spec.floor;
    // Warm start (cell/constraint.hh), the table being slew x data level: the second level from
    // the first level's value at this slew moved by the change between the levels at the
    // previous slew; the first level along the slew from the previous slews (quadratic in the
    // index with three, linear in the slew with two, the previous value with one); never below
    // this slew's floor, and at the floor when the value it starts from was at its floor (the
    // floor is probed first). The first slew of the first level is a cold search.
    if (warm && (i > 0 || seed)) {
      auto v = [&](size_t j) { return res[j].search.value; };
      double guess = 0, slope = NAN;
      if (seed) {
        const auto& sd = *seed;
        // The other level at its floor here: this one from its floor too.
        guess = sd[i].search.clamped ? spec.floor : sd[i].search.value + (i > 0 ? v(i - 1) - sd[i - 1].search.value : 0);
        slope = (i > 0 ? res[i - 1] : sd[i]).search.slope;
      } else {
        if (res[i - 1].search.clamped)  // the previous slew at its floor: this one from its floor
          guess = spec.floor;
        else if (i >= 3)
          guess = 3 * v(i - 1) - 3 * v(i - 2) + v(i - 3);
        else if (i == 2)
          guess = v(1) + (v(1) - v(0)) * (slews[2] - slews[1]) / (slews[1] - slews[0]);
        else
          guess = v(0);
        slope = res[i - 1].search.slope;
      }
      warm_start(spec, guess, slope, !seed);
    }
    // A flop's relaxed pulse gives its clock-to-output delay at this slew, the same as the setup
    // and hold searches' relaxed reference (cell/constraint.hh, flop_reference_key): shared.
    const std::string key = warm && !a.latch ? flop_reference_key(a, ff.out, vdd_level(ctx, new_level), sl, load) : "";
    if (!key.empty() && ctx.references) {
      const auto it = ctx.references->find(key);
      if (it != ctx.references->end()) spec.reference = it->second;
    }
    mv.search = search_capture(ctx, spec, mpw_tag(ctx, a, k, new_level, sl), [&](double w, double window, spice::Job* last) {
      return probe_mpw(ctx, a, ff, k, sl, load, w, window, last);
    });
    if (!key.empty() && ctx.references && !mv.search.shared) (*ctx.references)[key] = mv.search.relaxed_delay;
    res.push_back(mv);
  }
  return res;
}

}  // namespace mural::cell
