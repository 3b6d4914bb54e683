#include "cell/arc.hh"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "deck/template.hh"

namespace mural::cell {

const double kFastStepCap = 1e-12;  // the fast decks' maximum step (Numerics::tmax_cap), s

namespace {

using deck::num;

// Edge windows. An edge job ends when its output is within kSettle x VDD of its rail and the
// input ramp and its charge window are over (ngspice `stop when`); one that has not settled
// kWindow after its ramp fails. Nothing here sizes a window by a guess of the delay.
constexpr double kSettle = 0.02;
constexpr double kLead = 10e-12;          // before the input ramp starts
constexpr double kChargeWindow = 20e-12;  // an edge job runs at least its ramp + this
// Pin charge: each input edge of a pin job is followed by kPinWindow of nothing. Measured on
// NAND2xp33 (5 ps ramp, 0.36 fF): after the output settles, the pin current keeps a tail of
// about 15 nA decaying with tau ~ 250 ps, about 2 % of the charge; 1 ns takes all of it.
constexpr double kPinWindow = 1e-9;
constexpr double kWindow = 5e-9;          // limit of an edge's window after its ramp
constexpr double kStepPerRamp = 0.1;      // tmax = min(tmax_cap, ramp x this)
constexpr double kTstep = 0.1e-12;        // ngspice's print step: sets its first step only
// Flop state set-up: clock pulse, data move, then a quiet stretch of n x kInitQuiet before the
// end, n from 2 up to kInitQuietMax: the set-up runs until its nodes are quiet (the criterion
// below, checked over the last kInitQuiet), as an edge job runs until its output has settled;
// the first n that meets it is used, and none fails loudly. Measured: every state of DFFHQNx1
// is quiet at n = 2; DFFHQNx3 wc_1mo, D=0, the output stage's gate node n_m13_g still moved
// 1.008 mV over the last 100 ps at n = 2, and 0.125 mV over the 200 ps after it.
// Every node that ends at a rail (within kSettle x VDD: the storage nodes, the output, the
// clock buffers) must have moved less than kInitDrift over the last kInitQuiet. A node that
// ends between the rails is a stack node isolated by an off transistor, which leaks slowly
// for nanoseconds whatever the window; its value is kept as it is.
constexpr double kInitEdge = 10e-12, kInitQuiet = 100e-12, kInitDrift = 1e-3;
constexpr int kInitQuietMin = 2, kInitQuietMax = 8;

// Linear ramp whose lo..hi crossing lasts slew x derate (Liberty: a library transition times
// slew_derate_from_library is the time between the slew thresholds): full swing takes
// slew x derate / (hi - lo).
double full_ramp(const Corner& c, Edge e, double slew) {
  return slew * c.derate / (c.slew_hi[idx(e)] - c.slew_lo[idx(e)]);
}

double ramp_of(const Context& ctx, Edge e, double slew) { return full_ramp(ctx.corner, e, slew); }

double tmax_for(const Context& ctx, double ramp) { return std::min(ctx.numerics.tmax_cap, ramp * kStepPerRamp); }

// One PULSE source as `alter` sets it: v1 -> v2 at td over tr, back over tf after pw.
struct Pulse {
  std::string source;
  double v1, v2, td, tr, tf, pw, per;
  std::string alter() const {
    return "alter @" + source + "[pulse] = [ " + num(v1) + " " + num(v2) + " " + num(td) + " " + num(tr) + " " +
           num(tf) + " " + num(pw) + " " + num(per) + " ]";
  }
};
Pulse level(const std::string& src, double v) { return {src, v, v, kLead, 1e-11, 1e-11, 1, 2}; }
Pulse edge(const std::string& src, double from, double to, double td, double ramp) {
  return {src, from, to, td, ramp, ramp, 1, 2};
}

using deck::control_lines;

std::string alters(const std::vector<Pulse>& ps) {
  std::string s;
  for (auto& p : ps) s += (s.empty() ? "" : "\n") + p.alter();
  return s;
}

std::string join(const std::vector<std::string>& v) {
  std::string s;
  for (auto& x : v) s += (s.empty() ? "" : " ") + x;
  return s;
}

std::string tag(const Context& ctx, const ArcSpec& a, const std::string& what) {
  return "cell " + a.cell + " arc " + a.related + "->" + a.output + " corner " + ctx.corner.name + " scenario " +
         ctx.scenario + " " + what;
}
std::string point_tag(const Point& p) {
  std::ostringstream t;
  t << "slew " << p.slew * 1e12 << "ps load " << p.load * 1e15 << "fF";
  return t.str();
}

spice::Result run(const Context& ctx, const spice::Job& job, const std::string& t) {
  if (ctx.record) ctx.record->push_back(job);

  return spice::run_cached(job, t, ctx.cache, ctx.fail_dir);
}

// Charge drawn through a source from the start of its ramp until its current has settled, as
// a capacitance against vdd: the whole input transition and the Miller charge of the output
// edge it causes. Settled: the current left at t1, flowing on for kPinTau (the slowest decay
// seen, see kPinWindow), would add less than kPinSettled to the charge.
constexpr double kPinTau = 250e-12, kPinSettled = 0.005;
double pin_cap(const spice::Result& r, const std::string& src, double t0, double t1, double vdd) {
  const auto& t = r.at("time");
  const auto& i = r.at("i(" + src + ")");
  const double q = std::fabs(measure::integrate(t, i, t0, t1));
  const double left = std::fabs(measure::at(t, i, t1)) * kPinTau;
  if (!(left <= kPinSettled * q))
    throw measure::MeasureError("current of " + src + " has not settled " + num((t1 - t0) * 1e12) +
                                " ps after its ramp began: it would add " + num(left / q * 100) + " % more charge");
  return q / vdd;
}

deck::Vars circuit_vars(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net) {
  const Corner& c = ctx.corner;
  return {{"cell", a.cell},
          {"related", a.related},
          {"output", a.output},
          {"corner", c.name},
          {"scenario", ctx.scenario},
          {"models", ctx.kit.model_card(c.name)},
          {"subckt", net.text()},
          {"temp_c", num(c.temp.value())},
          {"options", ctx.numerics.options},
          {"vdd", num(c.vdd)},
          {"ports", join(net.ports)}};
}

// The job of one measured edge: input `in` ramps from `from` to `to`, the output moves
// toward its rail `out`.
struct EdgeJob {
  spice::Job job;
  double t0 = 0, ramp = 0;
};
EdgeJob edge_job(const Context& ctx, const ArcSpec& a, const std::string& circuit, const Point& p, Edge in, Edge out,
                 std::vector<Pulse> others = {}) {
  const double vdd = ctx.corner.vdd, ramp = ramp_of(ctx, in, p.slew);
  others.insert(others.begin(), in == Edge::Rise ? edge("v" + a.related, 0, vdd, kLead, ramp)
                                                 : edge("v" + a.related, vdd, 0, kLead, ramp));
  deck::Vars v{{"load", num(p.load)},
               {"sources", alters(others)},
               {"settle_pct", num(kSettle * 100)},
               {"t_settle_from", num(kLead + ramp + kChargeWindow)},
               {"output", a.output},
               {"cmp", out == Edge::Rise ? ">" : "<"},
               {"settle_level", num(out == Edge::Rise ? (1 - kSettle) * vdd : kSettle * vdd)},
               {"tstep", num(kTstep)},
               {"tstop", num(kLead + ramp + kWindow)},
               {"tmax", num(tmax_for(ctx, ramp))}};
  return {{circuit, control_lines(deck::render_file("edge.ctl", v))}, kLead, ramp};
}

// Delay and transition of one settled edge, from the run's own waveforms.
void measure_edge(const Context& ctx, const ArcSpec& a, const spice::Result& r, const EdgeJob& j, Edge in, Edge out,
                  const std::string& t, Measured& m) {
  const Corner& c = ctx.corner;
  const double vdd = c.vdd;
  try {
    if (!r.stopped)
      throw measure::MeasureError("output did not settle within " + num(kSettle * 100) + " % of its rail " +
                                  num(kWindow * 1e9) + " ns after the input ramp");
    const auto& time = r.at("time");
    const auto& vin = r.at("v(" + a.related + ")");
    const auto& vout = r.at("v(" + a.output + ")");
    const double start = measure::at(time, vout, j.t0);
    if (std::fabs(start - (out == Edge::Rise ? 0 : vdd)) > kSettle * vdd)
      throw measure::MeasureError("output was at " + num(start) + " V, not at its rail, when the input edge began");
    const double tin = measure::cross(time, vin, c.in_th[idx(in)] * vdd, in, j.t0);
    const double tout = measure::cross(time, vout, c.out_th[idx(out)] * vdd, out, j.t0);
    m.delay[idx(out)] = tout - tin;
    m.transition[idx(out)] =
        measure::transition(time, vout, vdd, c.slew_lo[idx(out)], c.slew_hi[idx(out)], out, j.t0, c.derate);
  } catch (const measure::MeasureError& e) {
    throw spice::SimError(spice::keep_failed(
        j.job, ctx.fail_dir,
        t + ": input " + measure::name(in) + ", output " + measure::name(out) + ": " + e.what() + " [deck " +
            spice::job_key(j.job, spice::Session::instance().identity()) + "]"));
  }
}

// Pin charge of a combinational arc at one slew: the related pin rises, then falls, each
// edge followed by kPinWindow; returns {rise, fall} capacitance.
std::array<double, 2> comb_pins(const Context& ctx, const ArcSpec& a, const std::string& circuit, double slew,
                                std::vector<Pulse> others = {}) {
  const double vdd = ctx.corner.vdd;
  const double rr = ramp_of(ctx, Edge::Rise, slew), rf = ramp_of(ctx, Edge::Fall, slew);
  const double t_rise = kLead, t_fall = t_rise + rr + kPinWindow, tstop = t_fall + rf + kPinWindow;
  std::vector<Pulse> src{{"v" + a.related, 0, vdd, t_rise, rr, rf, t_fall - t_rise - rr, 1}};
  src.insert(src.end(), others.begin(), others.end());
  deck::Vars v{{"edges", a.related + " rises, then falls"},
               {"load", num(0.72e-15)},
               {"sources", alters(src)},
               {"tstep", num(kTstep)},
               {"tstop", num(tstop)},
               {"tmax", num(tmax_for(ctx, std::min(rr, rf)))}};
  const spice::Job job{circuit, control_lines(deck::render_file("pins.ctl", v))};
  const std::string t = tag(ctx, a, "pin charge slew " + num(slew * 1e12) + "ps");
  const auto r = run(ctx, job, t);
  const std::string src_name = "v" + a.related;
  try {
    return {pin_cap(r, src_name, t_rise, t_rise + rr + kPinWindow, vdd),
            pin_cap(r, src_name, t_fall, t_fall + rf + kPinWindow, vdd)};
  } catch (const measure::MeasureError& e) {
    throw spice::SimError(spice::keep_failed(job, ctx.fail_dir, t + ": " + e.what()));
  }
}

// Slews of the pin-charge jobs: the first, middle and last of the points' distinct slews. A
// settled pin charge is a difference of two DC states, so it hardly depends on the slew; the
// three span the index and cost 3/7 of all seven (the flop's pin jobs are most of its cost).
std::vector<double> pin_slews(const std::vector<Point>& pts) {
  std::vector<double> s;
  for (auto& p : pts) s.push_back(p.slew);
  std::sort(s.begin(), s.end());
  s.erase(std::unique(s.begin(), s.end()), s.end());
  if (s.size() <= 3) return s;
  return {s.front(), s[s.size() / 2], s.back()};
}

// Mean over the pin slews of each of n charges, copied into every point.
template <size_t N, class F>
std::array<double, N> mean_over(const std::vector<double>& slews, F measure) {
  std::array<double, N> sum{};
  for (double sl : slews) {
    const auto v = measure(sl);
    for (size_t k = 0; k < N; ++k) sum[k] += v[k] / slews.size();
  }
  return sum;
}

std::vector<Measured> simulate_comb(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                    const std::vector<Point>& pts, bool pins) {
  auto v = circuit_vars(ctx, a, net);
  v["ties"] = tie_sources(ctx, a);
  const std::string circuit = deck::render_file("comb_arc.sp", v);
  std::vector<Measured> out(pts.size());
  for (size_t i = 0; i < pts.size(); ++i) {
    out[i].p = pts[i];
    for (Edge in_e : kEdges) {
      const Edge out_e = a.output_edge(in_e);
      const std::string t = tag(ctx, a, point_tag(pts[i]) + " input " + measure::name(in_e));
      const EdgeJob j = edge_job(ctx, a, circuit, pts[i], in_e, out_e);
      const auto r = run(ctx, j.job, t);
      measure_edge(ctx, a, r, j, in_e, out_e, t, out[i]);
    }
  }
  if (pins) {
    const auto c = mean_over<2>(pin_slews(pts), [&](double sl) { return comb_pins(ctx, a, circuit, sl); });
    for (auto& m : out) m.related_cap[0] = c[0], m.related_cap[1] = c[1];
  }
  return out;
}

// A flop state: data level d at the measured clock edge, the opposite value captured before.
struct FfState {
  double d = 0;
  std::string circuit;
  Edge out = Edge::Rise;  // the output edge the clock edge produces from this state
};

// The state: `q` captured by a clock pulse (the active edge at ck_a, back at ck_b), then data
// moved to `d` while the clock is idle. `purpose`, when not empty, names the state in the
// deck's comment and the error tags.
FfState ff_state(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, double q, double d,
                 const std::string& purpose, bool reopen = false) {
  const double vdd = ctx.corner.vdd;
  const double idle = clock_idle(ctx.corner, a.active), act = clock_active(ctx.corner, a.active);
  auto v = circuit_vars(ctx, a, net);
  const double ck_a = 2 * kInitEdge, ck_b = ck_a + 10 * kInitEdge, d_at = ck_b + 10 * kInitEdge;
  // reopen (a latch): the clock makes its active (opening) edge again after the data move.
  const double ck_c = d_at + 10 * kInitEdge, t_events = reopen ? ck_c + kInitEdge : d_at + kInitEdge;
  std::ostringstream ck, dp;
  ck << "0 " << num(idle) << " " << num(ck_a) << " " << num(idle) << " " << num(ck_a + kInitEdge) << " " << num(act)
     << " " << num(ck_b) << " " << num(act) << " " << num(ck_b + kInitEdge) << " " << num(idle);
  if (reopen) ck << " " << num(ck_c) << " " << num(idle) << " " << num(ck_c + kInitEdge) << " " << num(act);
  dp << "0 " << num(q) << " " << num(d_at) << " " << num(q) << " " << num(d_at + kInitEdge) << " " << num(d);
  v["data"] = a.data;
  v["idle"] = std::string(a.active == Edge::Rise ? "low" : "high") +
              (reopen ? std::string(", then the clock makes its active edge again (the latch opens)") : "");
  v["ties"] = tie_sources(ctx, a);
  v["q"] = num(q);
  v["d"] = num(d);
  v["related_pwl"] = ck.str();
  v["data_pwl"] = dp.str();
  v["tstep"] = num(kTstep);
  v["tmax"] = num(ctx.numerics.tmax_cap);
  const std::string t =
      tag(ctx, a, "state set-up " + a.data + "=" + num(d) + (purpose.empty() ? "" : " stored " + num(q) + " for " + purpose));
  std::string ic, id;
  spice::Result r;
  spice::Job init;
  for (int n = kInitQuietMin;; ++n) {
    const double tstop = t_events + n * kInitQuiet;
    v["tstop"] = num(tstop);
    init = {deck::render_file("ff_init.sp", v), {}};
    r = run(ctx, init, t);
    const auto& time = r.at("time");
    // Every node voltage at the end, checked quiet over the last kInitQuiet.
    ic.clear();
    double worst = 0;
    std::string worst_node;
    for (auto& [name, vec] : r.vecs) {
      if (name.rfind("v(", 0) != 0 || name.find('#') != std::string::npos) continue;  // currents, device-internal
      const std::string node = name.substr(2, name.size() - 3);
      const double end = vec.back(), before = measure::at(time, vec, tstop - kInitQuiet);
      const bool at_rail = std::fabs(end) < kSettle * vdd || std::fabs(end - vdd) < kSettle * vdd;
      if (at_rail && std::fabs(end - before) > worst) worst = std::fabs(end - before), worst_node = node;
      if (node == "vdd" || node == "vss" || node == a.related || node == a.data || a.ties.count(node))
        continue;  // driven by sources
      ic += ".ic v(" + node + ")=" + num(end) + "\n";
    }
    id = " [deck " + spice::job_key(init, spice::Session::instance().identity()) + "]";
    if (worst <= kInitDrift) break;
    if (n == kInitQuietMax)
      throw spice::SimError(spice::keep_failed(init, ctx.fail_dir,
                                               t + ": state not settled after " + num(n * kInitQuiet * 1e12) +
                                                   " ps of quiet, node " + worst_node + " moved " + num(worst * 1e3) +
                                                   " mV over the last " + num(kInitQuiet * 1e12) + " ps" + id));
  }
  const double qo = r.at("v(" + a.output + ")").back();
  FfState s;
  s.d = d;
  if (qo < kSettle * vdd)
    s.out = Edge::Rise;
  else if (qo > (1 - kSettle) * vdd)
    s.out = Edge::Fall;
  else
    throw spice::SimError(spice::keep_failed(init, ctx.fail_dir, t + ": output at " + num(qo) +
                                                                      " V after set-up, not at a rail" + id));
  v.erase("q");
  v.erase("related_pwl");
  v.erase("data_pwl");
  v.erase("tstep");
  v.erase("tstop");
  v.erase("tmax");
  v.erase("idle");
  // The circuit is the flop's clock-to-output circuit whichever kind uses it.
  v["timing_type"] = std::string(edge_word(a.active)) + "_edge";
  v["clock_idle"] = num(idle);
  v["clock_active"] = num(act);
  v["state"] = purpose.empty() ? a.data + "=" + num(d) + ", output " + measure::name(s.out) + "s at the clock edge"
                               : a.data + "=" + num(d) + ", stored " + num(q) + ", output " + measure::name(s.out) +
                                     "s when the new value is captured, for " + purpose;
  v["ic"] = ic;
  s.circuit = deck::render_file("ff_arc.sp", v);
  return s;
}

// Pin charge of a flop at one slew, on the state whose data is high: data falls and rises,
// then the clock makes its active edge and goes back; returns {clock rise, clock fall, data
// rise, data fall}.
std::array<double, 4> ff_pins(const Context& ctx, const ArcSpec& a, const FfState& s, double slew) {
  const Corner& c = ctx.corner;
  const double vdd = c.vdd;
  const double rr = ramp_of(ctx, Edge::Rise, slew), rf = ramp_of(ctx, Edge::Fall, slew);
  const Edge ck1 = a.active, ck2 = measure::opposite(a.active);
  const double r1 = ramp_of(ctx, ck1, slew), r2 = ramp_of(ctx, ck2, slew);
  // Each edge starts when the previous one's window is over: its ramp plus kPinWindow.
  const double d_fall = kLead, d_rise = d_fall + rf + kPinWindow;
  const double t_ck1 = d_rise + rr + kPinWindow, t_ck2 = t_ck1 + r1 + kPinWindow;
  const double tstop = t_ck2 + r2 + kPinWindow;
  const std::vector<Pulse> src{
      {"v" + a.data, vdd, 0, d_fall, rf, rr, d_rise - d_fall - rf, 1},
      {"v" + a.related, clock_idle(c, a.active), clock_active(c, a.active), t_ck1, r1, r2, t_ck2 - t_ck1 - r1, 1}};
  const std::string ck_edges = a.active == Edge::Rise ? " rises and falls" : " falls and rises";
  deck::Vars v{{"edges", a.data + " falls and rises, then " + a.related + ck_edges},
               {"load", num(0.72e-15)},
               {"sources", alters(src)},
               {"tstep", num(kTstep)},
               {"tstop", num(tstop)},
               {"tmax", num(tmax_for(ctx, std::min(rr, rf)))}};
  const spice::Job job{s.circuit, control_lines(deck::render_file("pins.ctl", v))};
  const std::string t = tag(ctx, a, "pin charge slew " + num(slew * 1e12) + "ps");
  const auto r = run(ctx, job, t);
  const std::string ck = "v" + a.related, dd = "v" + a.data;
  try {
    std::array<double, 4> cap{};
    cap[idx(ck1)] = pin_cap(r, ck, t_ck1, t_ck1 + r1 + kPinWindow, vdd);
    cap[idx(ck2)] = pin_cap(r, ck, t_ck2, t_ck2 + r2 + kPinWindow, vdd);
    cap[2] = pin_cap(r, dd, d_rise, d_rise + rr + kPinWindow, vdd);
    cap[3] = pin_cap(r, dd, d_fall, d_fall + rf + kPinWindow, vdd);
    return cap;
  } catch (const measure::MeasureError& e) {
    throw spice::SimError(spice::keep_failed(job, ctx.fail_dir, t + ": " + e.what()));
  }
}

std::vector<Measured> simulate_ff(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                  const std::vector<Point>& pts, bool pins) {
  const double vdd = ctx.corner.vdd;
  std::vector<Measured> out(pts.size());
  for (size_t i = 0; i < pts.size(); ++i) out[i].p = pts[i];
  std::vector<Edge> seen;
  for (double d : {vdd, 0.0}) {  // one circuit per state, all its jobs together
    const FfState s = ff_state(ctx, a, net, d > 0 ? 0 : vdd, d, "");
    seen.push_back(s.out);
    for (size_t i = 0; i < pts.size(); ++i) {
      const std::string t = tag(ctx, a, point_tag(pts[i]) + " " + a.data + "=" + num(d));
      const EdgeJob j = edge_job(ctx, a, s.circuit, pts[i], a.active, s.out, {level("v" + a.data, d)});
      measure_edge(ctx, a, run(ctx, j.job, t), j, a.active, s.out, t, out[i]);
    }
    if (!pins || d == 0) continue;
    const auto c = mean_over<4>(pin_slews(pts), [&](double sl) { return ff_pins(ctx, a, s, sl); });
    for (auto& m : out) m.related_cap[0] = c[0], m.related_cap[1] = c[1], m.data_cap[0] = c[2], m.data_cap[1] = c[3];
  }
  if (seen[0] == seen[1])
    throw spice::SimError(tag(ctx, a, "") + ": both data levels give a " + measure::name(seen[0]) +
                          " output edge; the flop does not capture");
  return out;
}

// A latch's data -> output arc while it is held open (ArcSpec::latch, a Combinational arc whose
// ties hold the enable at its open level). Not from a free operating point: an aged latch's
// open-state operating point failed to converge (DLLx1 wc_10y, "trouble with node n_m0_g"), so
// each input edge gets a circuit whose state decks/ff_init.sp settles (a pulse stores the first
// data level, then the latch opens again) and decks/ff_arc.sp holds by .ic, as a flop's; every
// job drives the enable at its open level.
std::vector<Measured> simulate_latch_data(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                          const std::vector<Point>& pts, bool pins) {
  if (a.ties.size() != 1)
    throw std::logic_error(tag(ctx, a, "") + ": a latch's data arc holds exactly its enable, not " +
                           std::to_string(a.ties.size()) + " pins");
  const double vdd = ctx.corner.vdd;
  // The enable as the clock of the state set-up: its opening edge is the active one.
  ArcSpec st = a;
  st.related = a.ties.begin()->first;
  st.data = a.related;
  st.ties.clear();
  st.active = a.ties.begin()->second ? Edge::Rise : Edge::Fall;
  const double open = clock_active(ctx.corner, st.active);
  const std::vector<Pulse> held{level("v" + st.related, open)};
  std::vector<Measured> out(pts.size());
  for (size_t i = 0; i < pts.size(); ++i) out[i].p = pts[i];
  std::string rise_circuit;
  for (Edge in_e : kEdges) {
    const double d0 = in_e == Edge::Rise ? 0 : vdd;
    const FfState s = ff_state(ctx, st, net, d0, d0, a.related + "->" + a.output + " held open, input " + measure::name(in_e),
                               true);
    if (in_e == Edge::Rise) rise_circuit = s.circuit;
    const Edge out_e = a.output_edge(in_e);
    if (s.out != out_e)
      throw spice::SimError(tag(ctx, a, "") + ": held open with " + a.related + " at " + num(d0) + " V, the output is not at the rail an input " +
                            measure::name(in_e) + " moves it from");
    for (size_t i = 0; i < pts.size(); ++i) {
      const std::string t = tag(ctx, a, point_tag(pts[i]) + " input " + measure::name(in_e));
      const EdgeJob j = edge_job(ctx, a, s.circuit, pts[i], in_e, out_e, held);
      measure_edge(ctx, a, run(ctx, j.job, t), j, in_e, out_e, t, out[i]);
    }
  }
  if (pins) {
    const auto c = mean_over<2>(pin_slews(pts), [&](double sl) { return comb_pins(ctx, a, rise_circuit, sl, held); });
    for (auto& m : out) m.related_cap[0] = c[0], m.related_cap[1] = c[1];
  }
  return out;
}

}  // namespace

double input_ramp(const Context& ctx, Edge e, double slew) { return ramp_of(ctx, e, slew); }

std::array<double, 2> data_pin_charge(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                      const std::vector<double>& slews) {
  if (a.data.empty() || slews.empty())
    throw std::logic_error(tag(ctx, a, "") + ": pin charge needs a data pin and slews");
  const double vdd = ctx.corner.vdd;
  // Every sensitising state (a.states; else a.ties): the largest charge per edge, the load STA
  // must assume (measured: SDFHx2's SE 0.80 fF with D=1 SI=0, 1.05 fF with D=0 SI=1).
  const auto states = a.states.empty() ? std::vector<std::map<std::string, int>>{a.ties} : a.states;
  std::array<double, 2> out{0, 0};
  for (const auto& st : states) {
    ArcSpec as = a;
    as.ties = st;
    const FfState s = ff_state(ctx, as, net, 0, vdd, "pin charge of " + a.data);
    const auto c = mean_over<4>(slews, [&](double sl) { return ff_pins(ctx, as, s, sl); });
    out[0] = std::max(out[0], c[2]);
    out[1] = std::max(out[1], c[3]);
  }
  return out;
}
double step_cap(const Context& ctx, double ramp) { return tmax_for(ctx, ramp); }

FfCircuit ff_circuit(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, double q, double d,
                     const std::string& purpose, bool reopen) {
  const FfState s = ff_state(ctx, a, net, q, d, purpose, reopen);
  return {q, d, s.circuit, s.out};
}

std::string pulse_alter(const std::string& source, double v1, double v2, double td, double ramp) {
  return edge(source, v1, v2, td, ramp).alter();
}

double clock_idle(const Corner& c, Edge active) { return active == Edge::Rise ? 0.0 : c.vdd; }
double clock_active(const Corner& c, Edge active) { return active == Edge::Rise ? c.vdd : 0.0; }

std::string tie_sources(const Context& ctx, const ArcSpec& a) {
  std::string ties;
  for (auto& [pin, level] : a.ties) {
    if (level != 0 && level != 1)
      throw std::logic_error("cell " + a.cell + " arc " + a.name() + " corner " + ctx.corner.name + ": tie " + pin +
                             " at level " + std::to_string(level) + ", not 0 or 1");
    if (pin == a.related || pin == a.data || pin == a.output)
      throw std::logic_error("cell " + a.cell + " arc " + a.name() + " corner " + ctx.corner.name + ": pin " + pin +
                             " is both tied and toggled");
    ties += "V" + pin + " " + pin + " 0 DC " + num(level ? ctx.corner.vdd : 0.0) + "\n";
  }
  return ties;
}

Edge ArcSpec::output_edge(Edge in) const {
  if (timing_sense == "positive_unate") return in;
  if (timing_sense == "negative_unate") return measure::opposite(in);
  throw std::logic_error("output_edge: arc " + related + "->" + output + " is " + timing_sense);
}

std::vector<Measured> simulate_all(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                   const std::vector<Point>& pts, bool pins) {
  if (a.kind == Kind::Combinational) return a.latch ? simulate_latch_data(ctx, a, net, pts, pins) : simulate_comb(ctx, a, net, pts, pins);
  if (a.kind == Kind::ClockEdge) return simulate_ff(ctx, a, net, pts, pins);
  throw std::logic_error("cell " + a.cell + " arc " + a.name() + " corner " + ctx.corner.name + ": " + kind_name(a.kind) +
                         " is not a delay arc");
}

}  // namespace mural::cell
