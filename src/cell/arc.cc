#include "cell/arc.hh"

#include <cmath>
#include <sstream>

#include "deck/template.hh"

namespace mural::cell {
namespace {

using deck::num;

// Linear ramp whose lo..hi crossing lasts `slew` (times derate): full swing takes slew/(hi-lo).
double full_ramp(const Corner& c, Edge e, double slew) {
  return slew / c.derate / (c.slew_hi[idx(e)] - c.slew_lo[idx(e)]);
}

struct Pwl {
  std::ostringstream s;
  double level = 0;
  void start(double v) { s << "0 " << num(v); level = v; }
  // A ramp to v starting at t lasting len.
  void ramp(double t, double len, double v) {
    s << " " << num(t) << " " << num(level) << " " << num(t + len) << " " << num(v);
    level = v;
  }
  std::string str() const { return s.str(); }
};

std::string tag(const Context& ctx, const ArcSpec& a, const Point& p) {
  std::ostringstream t;
  t << "cell " << a.cell << " arc " << a.related << "->" << a.output << " corner " << ctx.corner.name
    << " scenario " << ctx.scenario << " slew " << p.slew * 1e12 << "ps load " << p.load * 1e15 << "fF";
  return t.str();
}

std::string join(const std::vector<std::string>& v) {
  std::string s;
  for (auto& x : v) s += (s.empty() ? "" : " ") + x;
  return s;
}

// Charge drawn through a source over [t0, t1], as a capacitance against vdd.
double pin_cap(const spice::Result& r, const std::string& src, double t0, double t1, double vdd) {
  return std::fabs(measure::integrate(r.at("time"), r.at("i(" + src + ")"), t0, t1)) / vdd;
}

}  // namespace

Edge ArcSpec::output_edge(Edge in) const {
  if (timing_sense == "positive_unate") return in;
  if (timing_sense == "negative_unate") return measure::opposite(in);
  throw std::logic_error("output_edge: arc " + related + "->" + output + " is " + timing_sense);
}

Measured simulate(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, const Point& p) {
  const Corner& c = ctx.corner;
  const double vdd = c.vdd;
  Measured m;
  m.p = p;
  // Settling window after each edge: generous against the slowest output in range.
  const double settle = 400e-12 + 20.0 * p.load / 1e-15 * 1e-12;
  deck::Vars v{{"cell", a.cell},
               {"related", a.related},
               {"output", a.output},
               {"corner", c.name},
               {"slew_ps", num(p.slew * 1e12)},
               {"slew_lo", num(c.slew_lo[0])},
               {"slew_hi", num(c.slew_hi[0])},
               {"load_ff", num(p.load * 1e15)},
               {"models", ctx.kit.model_card(c.name)},
               {"subckt", net.text()},
               {"temp_c", num(c.temp_c)},
               {"vdd", num(vdd)},
               {"ports", join(net.ports)},
               {"load", num(p.load)},
               {"tstep", "1e-12"}};
  const std::string t = tag(ctx, a, p);
  const std::string src = "v" + a.related;

  if (a.kind == Kind::Combinational) {
    // Input rises at t_r, falls at t_f; one measured output edge each.
    // uic start: let the output settle to its rest level before the first edge.
    const double t_r = settle, r_len = full_ramp(c, Edge::Rise, p.slew);
    const double t_f = t_r + r_len + settle, f_len = full_ramp(c, Edge::Fall, p.slew);
    Pwl in;
    in.start(0);
    in.ramp(t_r, r_len, vdd);
    in.ramp(t_f, f_len, 0);
    v["related_pwl"] = in.str();
    v["ties"] = "";
    v["tstop"] = num(t_f + f_len + settle);
    auto r = spice::run_cached(deck::render_file("comb_arc.sp", v), t, ctx.cache, ctx.fail_dir);
    const auto& time = r.at("time");
    const auto& vin = r.at("v(" + a.related + ")");
    const auto& vout = r.at("v(" + a.output + ")");
    const double starts[2] = {t_r, t_f}, lens[2] = {r_len, f_len};
    for (Edge in_e : kEdges) {
      const Edge out_e = a.output_edge(in_e);
      const double t0 = starts[idx(in_e)];
      try {
        const double tin = measure::cross(time, vin, c.in_th[idx(in_e)] * vdd, in_e, t0);
        const double tout = measure::cross(time, vout, c.out_th[idx(out_e)] * vdd, out_e, t0);
        m.delay[idx(out_e)] = tout - tin;
        m.transition[idx(out_e)] =
            measure::transition(time, vout, vdd, c.slew_lo[idx(out_e)], c.slew_hi[idx(out_e)], out_e, t0, c.derate);
      } catch (const measure::MeasureError& e) {
        throw spice::SimError(t + ": output " + measure::name(out_e) + ": " + e.what());
      }
      m.related_cap[idx(in_e)] = pin_cap(r, src, t0, t0 + lens[idx(in_e)] + 20e-12, vdd);
    }
    return m;
  }

  // Rising-edge arc. Clock edges: warm-up (data low), then edge 1 with data high (output
  // falls for a QN pin, rises for Q), then edge 2 with data low.
  const double ck_r = full_ramp(c, Edge::Rise, p.slew), ck_f = full_ramp(c, Edge::Fall, p.slew);
  const double half = std::max(ck_r, ck_f) + settle;
  const double period = 2 * half;
  const double d_len = full_ramp(c, Edge::Rise, 20e-12);  // data slew fixed at 20 ps
  Pwl ck, d;
  ck.start(0);
  d.start(0);
  double edges[3];
  for (int k = 0; k < 3; ++k) {
    edges[k] = 50e-12 + k * period;
    ck.ramp(edges[k], ck_r, vdd);
    ck.ramp(edges[k] + half, ck_f, 0);
  }
  // Data moves in the middle of the clock-low phase, half a phase before the next edge.
  const double d_rise = edges[1] - 0.5 * half, d_fall = edges[2] - 0.5 * half;
  d.ramp(d_rise, d_len, vdd);
  d.ramp(d_fall, d_len, 0);
  v["timing_type"] = a.timing_type;
  v["data"] = a.data;
  v["related_pwl"] = ck.str();
  v["data_pwl"] = d.str();
  v["tstop"] = num(edges[2] + period);
  auto r = spice::run_cached(deck::render_file("ff_arc.sp", v), t, ctx.cache, ctx.fail_dir);
  const auto& time = r.at("time");
  const auto& vck = r.at("v(" + a.related + ")");
  const auto& vout = r.at("v(" + a.output + ")");
  // Output level after edge 1 tells the polarity (QN falls, Q rises); check it flips at edge 2.
  const bool inverting = measure::at(time, vout, edges[1] + half - 1e-12) < 0.5 * vdd;
  for (int k = 1; k <= 2; ++k) {
    const Edge out_e = (k == 1) == inverting ? Edge::Fall : Edge::Rise;
    try {
      const double tin = measure::cross(time, vck, c.in_th[0] * vdd, Edge::Rise, edges[k]);
      const double tout = measure::cross(time, vout, c.out_th[idx(out_e)] * vdd, out_e, edges[k]);
      if (tout > edges[k] + half) throw measure::MeasureError("output did not switch within the clock-high phase");
      m.delay[idx(out_e)] = tout - tin;
      m.transition[idx(out_e)] = measure::transition(time, vout, vdd, c.slew_lo[idx(out_e)],
                                                     c.slew_hi[idx(out_e)], out_e, edges[k], c.derate);
    } catch (const measure::MeasureError& e) {
      throw spice::SimError(t + ": clock edge " + std::to_string(k) + ", output " + measure::name(out_e) + ": " +
                            e.what());
    }
  }
  m.related_cap[0] = pin_cap(r, src, edges[1], edges[1] + ck_r + 20e-12, vdd);
  m.related_cap[1] = pin_cap(r, src, edges[1] + half, edges[1] + half + ck_f + 20e-12, vdd);
  m.data_cap[0] = pin_cap(r, "v" + a.data, d_rise, d_rise + d_len + 20e-12, vdd);
  m.data_cap[1] = pin_cap(r, "v" + a.data, d_fall, d_fall + d_len + 20e-12, vdd);
  return m;
}

}  // namespace mural::cell
