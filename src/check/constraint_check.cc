#include "check/constraint_check.hh"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>

#include "catalogue/logic.hh"
#include "deck/template.hh"
#include "spice/cache.hh"  // fnv1a64 only

namespace mural::check {
namespace {

using deck::num;
using Meas = std::map<std::string, double>;

// Thrown by the judging below; the caller adds the tag and keeps the deck.
struct Bad : std::runtime_error {
  using std::runtime_error::runtime_error;
};

double need(const Meas& m, const std::string& name) {
  auto it = m.find(name);
  if (it == m.end()) throw Bad("measure " + name + " failed (ngspice printed no value for it)");
  return it->second;
}
bool has(const Meas& m, const std::string& name) { return m.count(name) != 0; }

// 0 or 1 for a voltage within kRail x VDD of that rail, -1 otherwise.
int rail(double v, double vdd) {
  if (std::fabs(v) <= kRail * vdd) return 0;
  if (std::fabs(v - vdd) <= kRail * vdd) return 1;
  return -1;
}
std::string mv(double v) { return num(v * 1e3) + " mV"; }
std::string ps(double v) { return num(v * 1e12) + " ps"; }

// Slews measured by the deck against the point's: 6 digits printed.
constexpr double kSlewTol = 1e-3;
// A level as a fraction of VDD, printed by ngspice to 7 digits.
constexpr double kPeakDigits = 1e-6;

double full_ramp(const Levels& lv, double slew, int edge) { return slew * lv.derate / (lv.hi[edge] - lv.lo[edge]); }

bool active_rise(const cell::ArcSpec& arc) { return arc.active == cell::Edge::Rise; }

// Full ramp and 50 % point (fraction of the ramp elapsed there) of a clock edge.
double clock_ramp(const Levels& lv, cell::Edge e, double slew) { return full_ramp(lv, slew, e == cell::Edge::Rise ? 0 : 1); }
double clock_th(const Levels& lv, cell::Edge e) { return e == cell::Edge::Rise ? lv.in[0] : 1 - lv.in[1]; }

// The state's ties on the arc the decks drive.
cell::ArcSpec in_state(const ConstraintTable& tb, size_t state) {
  if (state >= tb.states.size())
    throw std::logic_error("cell " + tb.arc.cell + " " + tb.name() + ": no state " + std::to_string(state));
  cell::ArcSpec a = tb.arc;
  a.ties = tb.states[state].ties;
  return a;
}

deck::Vars common_vars(const Target& t, const Windows& w, const cell::ArcSpec& arc, double load, int episodes) {
  const Levels& lv = t.lv;
  std::string ports;
  for (auto& p : t.net.ports) ports += (ports.empty() ? "" : " ") + p;
  return {{"cell", arc.cell},
          {"related", arc.related},
          {"data", arc.data},
          {"output", arc.output},
          {"corner", t.corner},
          {"scenario", t.scenario},
          {"vdd", num(lv.vdd)},
          {"temp_c", num(lv.temp.value())},
          {"load", num(load)},
          {"derate", num(lv.derate)},
          {"in_rise", num(lv.in[0])},
          {"in_fall", num(lv.in[1])},
          {"out_rise", num(lv.out[0])},
          {"out_fall", num(lv.out[1])},
          {"lo_rise", num(lv.lo[0])},
          {"hi_rise", num(lv.hi[0])},
          {"lo_fall", num(lv.lo[1])},
          {"hi_fall", num(lv.hi[1])},
          {"settle", num(w.settle(load))},
          {"act", active_rise(arc) ? "1" : "0"},
          {"active", active_rise(arc) ? "rising" : "falling"},
          {"ties", tie_lines(arc, lv.vdd)},
          {"rail_band", num(kRail)},
          {"step_cap", num(kStep)},
          {"episodes", std::to_string(episodes)},
          {"models", t.kit.model_card(t.corner)},
          {"subckt", t.net.text()},
          {"ports", ports}};
}

// The episodes of a deck, each rendered from its template; the sources of episode k sit in
// series between nodes <pin>_k and <pin>_(k+1), the last one ending on the pin itself.
// `value` is the episode's offset or width as a .param expression. clock_in_two: the clock of an
// episode is two sources in series, through node <clock>_k m.
std::string episodes(const std::string& tmpl, const cell::ArcSpec& arc, const std::vector<std::string>& what,
                     const std::vector<std::string>& value, const std::string& value_name, bool clock_in_two) {
  std::string out;
  const int n = static_cast<int>(value.size());
  for (int k = 0; k < n; ++k) {
    const std::string kk = std::to_string(k);
    const bool last = k == n - 1;
    deck::Vars v{{"k", kk},
                 {"what", what[k]},
                 {value_name, value[k]},
                 {"t_start", k == 0 ? "{t_pwr+t_quiet}" : "{e" + std::to_string(k - 1) + "_end}"},
                 {"related", arc.related},
                 {"data", arc.data},
                 {"output", arc.output},
                 {"ck_from", "ck_" + kk},
                 {"ck_to", last ? arc.related : "ck_" + std::to_string(k + 1)},
                 {"d_from", "d_" + kk},
                 {"d_to", last ? arc.data : "d_" + std::to_string(k + 1)}};
    if (clock_in_two) v["ck_mid"] = "ck_" + kk + "m";
    out += deck::render_file(tmpl, v);
  }
  return out + ".param t_stop={e" + std::to_string(n - 1) + "_end}\n";
}

std::vector<std::string> episode_values(const std::string& relaxed, const std::vector<double>& xs,
                                        std::vector<std::string>& what) {
  std::vector<std::string> v{"{" + relaxed + "}"};
  what = {"relaxed"};
  for (size_t i = 0; i < xs.size(); ++i) {
    v.push_back("{" + num(xs[i]) + "}");
    what.push_back("probe " + std::to_string(i + 1));
  }
  return v;
}

void judge_slew(const Meas& m, const std::string& name, double slew, const std::string& what) {
  const double got = need(m, name);
  if (!(std::fabs(got / slew - 1) <= kSlewTol))
    throw Bad(what + " measures " + ps(got) + " between the slew thresholds over the derate, not the point's " + ps(slew));
}

// The output part of an episode: the old state held before it, where the output started and
// ended, its crossings and delay. old/neu: the rail (0 or 1) before and after a capture.
Capture judge_output(const Meas& m, const std::string& e, double vdd, int old, int neu) {
  const double s_lo = need(m, e + "_s_min"), s_hi = need(m, e + "_s_max");
  if (rail(s_lo, vdd) != old || rail(s_hi, vdd) != old)
    throw Bad(e + ": output between " + mv(s_lo) + " and " + mv(s_hi) + " before the measured edges, not at its old rail: " +
              "the restore left no settled state");
  const double o0 = need(m, e + "_o_start");
  if (rail(o0, vdd) != old) throw Bad(e + ": output at " + mv(o0) + " when the measured edges began, not at its old rail");
  Capture c;
  c.o_end = need(m, e + "_o_end");
  c.crossed = has(m, e + "_o_last");
  c.delay = c.crossed ? need(m, e + "_delay") : NAN;
  c.crossings = c.crossed ? (need(m, e + "_o_first") == need(m, e + "_o_last") ? 1 : 2) : 0;
  c.settled = c.crossed && rail(c.o_end, vdd) == neu;
  // When it settled: its last entry into the new rail's band, from the clock's 50 % point.
  const std::string band = e + (neu ? "_o_band1" : "_o_band0");
  if (c.settled && has(m, band)) c.settle = c.delay + need(m, band) - need(m, e + "_o_last");
  return c;
}

std::string tag_of(const Target& t, const cell::ArcSpec& arc, const ConstraintTable& tb, const std::string& point,
                   const std::string& deck, const std::string& state = "-") {
  return "cell " + arc.cell + " arc " + tb.pin + " vs " + tb.related + " (" + tb.timing_type + " " + tb.table + ") corner " +
         t.corner + " scenario " + t.scenario + (state == "-" ? "" : " state " + state) + " " + point + " deck " + deck;
}

// The output's level (0 or 1) once the cell has stored `level` of `data` with the other inputs
// at `ties`: the state variable from the ff's next_state or the latch's data_in, then the
// output's function of it.
int output_after(const cell::CellSpec& spec, const std::string& output, const std::string& data,
                 const std::map<std::string, int>& ties, int level) {
  std::string iq, iqn, next;
  if (spec.ff) iq = spec.ff->iq, iqn = spec.ff->iqn, next = spec.ff->next_state;
  else if (spec.latch) iq = spec.latch->iq, iqn = spec.latch->iqn, next = spec.latch->data_in;
  else throw std::invalid_argument("constraint tables: " + spec.name + " has no ff or latch group");
  std::map<std::string, bool> in;
  for (auto& [pin, l] : ties) in[pin] = l != 0;
  in[data] = level != 0;
  const bool q = catalogue::Expr(next).eval(in);
  std::string function;
  for (auto& p : spec.pins)
    if (p.name == output) function = p.function;
  if (function.empty()) throw std::invalid_argument("constraint tables: " + spec.name + " output " + output + " has no function");
  return catalogue::Expr(function).eval({{iq, q}, {iqn, !q}}) ? 1 : 0;
}

TableState table_state(const cell::CellSpec& spec, const cell::ArcSpec& a, const std::map<std::string, int>& ties) {
  TableState st{ties, state_text(ties), true};
  const int q0 = output_after(spec, a.output, a.data, ties, 0), q1 = output_after(spec, a.output, a.data, ties, 1);
  if (q0 == q1)
    throw std::invalid_argument("constraint tables: cell " + spec.name + " pin " + a.data + " state " + st.text + ": " +
                                a.output + " does not follow " + a.data);
  st.inv = q1 == 0;
  return st;
}

}  // namespace

// ---------------------------------------------------------------- tables, points, criterion

std::string state_text(const std::map<std::string, int>& ties) {
  std::string s;
  for (auto& [pin, level] : ties) s += (s.empty() ? "" : ",") + pin + "=" + std::to_string(level);
  return s.empty() ? "-" : s;
}

bool is_state_text(const std::string& s) {
  if (s == "-") return true;
  std::istringstream in(s);
  int n = 0;
  for (std::string kv; std::getline(in, kv, ',');) {
    const size_t eq = kv.find('=');
    if (eq == std::string::npos || eq == 0 || (kv.substr(eq + 1) != "0" && kv.substr(eq + 1) != "1")) return false;
    if (!(std::isalpha(static_cast<unsigned char>(kv[0])) || kv[0] == '_')) return false;
    for (size_t i = 0; i < eq; ++i)
      if (!(std::isalnum(static_cast<unsigned char>(kv[i])) || kv[i] == '_')) return false;
    ++n;
  }
  return n > 0 && s.back() != ',';
}

cell::Edge ConstraintTable::clock_edge() const {
  if (!latch()) return arc.active;
  return arc.active == cell::Edge::Rise ? cell::Edge::Fall : cell::Edge::Rise;
}

std::set<std::string> ConstraintTable::levels() const {
  if (mpw()) return {"0", "1"};
  std::set<std::string> v;
  for (auto& s : states) v.insert(s.text);
  return v;
}

std::vector<ConstraintTable> constraint_tables(const cell::CellSpec& spec) {
  std::vector<ConstraintTable> t;
  for (const auto& a : spec.constraints) {
    if (a.kind == cell::Kind::SetupHold || a.kind == cell::Kind::LatchSetupHold) {
      const std::string setup = a.timing_type;  // setup_rising or setup_falling
      if (setup.rfind("setup_", 0) != 0)
        throw std::invalid_argument("constraint tables: " + spec.name + " " + a.data + " has timing_type " + setup);
      const std::string hold = "hold_" + setup.substr(6);
      std::vector<TableState> states;
      for (const auto& st : a.states.empty() ? std::vector<std::map<std::string, int>>{a.ties} : a.states)
        states.push_back(table_state(spec, a, st));
      for (const std::string& type : {setup, hold})
        for (const std::string tab : {"rise_constraint", "fall_constraint"})
          t.push_back({a.data, a.related, type, tab, a, states});
    } else if (a.kind == cell::Kind::MinPulseWidth) {
      const std::vector<TableState> states{table_state(spec, a, a.ties)};
      for (const std::string tab : {"rise_constraint", "fall_constraint"}) {
        // A latch: only the pulse whose first edge opens it (high for a latch open high).
        if (a.latch && (tab == "rise_constraint") != (a.active == cell::Edge::Rise)) continue;
        t.push_back({a.related, a.related, "min_pulse_width", tab, a, states});
      }
    }
  }
  if (t.empty()) throw std::invalid_argument("constraint tables: " + spec.name + " has no constraint arcs");
  return t;
}

std::vector<ConstraintPoint> constraint_points(const liberty::Table& t, int n, unsigned seed, const std::string& key) {
  if (n < 1) throw std::invalid_argument("points must be at least 1");
  if (t.index_1.empty()) throw std::invalid_argument("table of " + key + " has no index_1");
  std::vector<ConstraintPoint> all;
  for (int i = 0; i < static_cast<int>(t.index_1.size()); ++i) {
    if (t.index_2.empty()) {
      all.push_back({i, -1, t.index_1[i], t.index_1[i]});
      continue;
    }
    for (int j = 0; j < static_cast<int>(t.index_2.size()); ++j) all.push_back({i, j, t.index_1[i], t.index_2[j]});
  }
  if (n >= static_cast<int>(all.size())) return all;
  const uint64_t h = spice::fnv1a64(key);
  std::seed_seq seq{seed, static_cast<unsigned>(h & 0xffffffffu), static_cast<unsigned>(h >> 32)};
  std::mt19937 rng(seq);
  std::shuffle(all.begin(), all.end(), rng);
  all.resize(n);
  std::sort(all.begin(), all.end(), [](auto& a, auto& b) { return a.i != b.i ? a.i < b.i : a.j < b.j; });
  return all;
}

std::string fails_because(const Capture& c, double d0) {
  if (c.band) {
    const double deadline = kSettleDeadline * (1 + kPushout) * d0;
    if (c.crossed && !(c.delay > deadline))
      return "left the " + num(kHoldBand * 100) + " % band around its old rail " + ps(c.delay) +
             " after the data ramp ended (" + num(c.delay / d0) + " x d0, inside " + num(kSettleDeadline * (1 + kPushout)) +
             " x d0; excursion " + mv(c.excursion) + ")";
    return "";
  }
  if (!c.reached) return "pulse peak " + num(c.peak * 100) + " % short of the far slew threshold";
  if (!c.crossed) return "no capture";
  if (!c.settled) return "not settled (output " + mv(c.o_end) + " at the window's end)";
  if (!(c.delay <= (1 + kPushout) * d0)) return "delay " + num(c.delay / d0) + " x d0";
  const double deadline = std::max(kSettleDeadline * (1 + kPushout) * d0, c.settle_floor);
  if (!(c.settle <= deadline))
    return "settled " + num(c.settle / d0) + " x d0 after the clock, past " +
           (deadline > kSettleDeadline * (1 + kPushout) * d0 ? ps(deadline) + " (the later ramp's end + " + ps(2 * kChargeWindow) + ")"
                                                              : num(kSettleDeadline * (1 + kPushout)) + " x d0");
  return "";
}
bool passes(const Capture& c, double d0) { return fails_because(c, d0).empty(); }


// The pulse's two edges: ramps r1, r2 and their 50 % levels g1, g2 as distances from the
// pulse's base (fractions of VDD); a high pulse rises first, a low one falls first.
namespace {
struct PulseEdges {
  double r1, r2, g1, g2, far;
};
PulseEdges pulse_edges(const Levels& lv, double slew, bool high) {
  return {full_ramp(lv, slew, high ? 0 : 1), full_ramp(lv, slew, high ? 1 : 0), high ? lv.in[0] : 1 - lv.in[1],
          high ? lv.in[1] : 1 - lv.in[0], high ? lv.hi[0] : 1 - lv.lo[1]};
}
}  // namespace

double relaxed_width(const Levels& lv, double slew, bool high) {
  const PulseEdges e = pulse_edges(lv, slew, high);
  return kRelaxedGap + e.r1 + e.r2 - e.g1 * e.r1 - e.g2 * e.r2;
}

double mpw_clamp(const Levels& lv, double slew, bool high) {
  const PulseEdges e = pulse_edges(lv, slew, high);
  return e.far * (e.r1 + e.r2) - e.g1 * e.r1 - e.g2 * e.r2;
}

double relaxed_offset(const Levels& lv, const ConstraintTable& tb, const ConstraintPoint& p, bool setup) {
  const int de = tb.data_rise() ? 0 : 1;
  const double rc = clock_ramp(lv, tb.clock_edge(), p.related), rd = full_ramp(lv, p.constrained, de);
  const double thc = clock_th(lv, tb.clock_edge()), thd = tb.data_rise() ? lv.in[0] : 1 - lv.in[1];
  return setup ? rd * (1 - thd) + kRelaxedGap + rc * thc : rc * (1 - thc) + kRelaxedGap + rd * thd;
}
double relaxed_offset(const Levels& lv, const ConstraintTable& tb, const ConstraintPoint& p) {
  return relaxed_offset(lv, tb, p, tb.setup());
}

// ---------------------------------------------------------------- decks

std::string constraint_deck(const Target& t, const Windows& w, const ConstraintTable& tb, const ConstraintPoint& p,
                            double load, const std::vector<double>& offsets, size_t state) {
  if (tb.mpw() || tb.arc.kind != cell::Kind::SetupHold)
    throw std::logic_error("constraint_deck: " + tb.name() + " is not a flop's setup or hold table");
  const cell::ArcSpec arc = in_state(tb, state);
  std::vector<std::string> what;
  const auto values = episode_values("x_relaxed", offsets, what);
  auto v = common_vars(t, w, arc, load, static_cast<int>(values.size()));
  v["inv"] = tb.states[state].inv ? "1" : "0";
  v["timing_type"] = tb.timing_type;
  v["table"] = tb.table;
  v["slew_d"] = num(p.constrained);
  v["slew_c"] = num(p.related);
  v["setup"] = tb.setup() ? "1" : "0";
  v["d_rise"] = tb.data_rise() ? "1" : "0";
  v["episode_lines"] = episodes("check_constraint_episode.sp", arc, what, values, "offset", false);
  return deck::render_file("check_constraint.sp", v);
}

std::string mpw_deck(const Target& t, const Windows& w, const ConstraintTable& tb, double slew, double load,
                     bool d_high, const std::vector<double>& widths) {
  if (!tb.mpw() || tb.arc.kind != cell::Kind::MinPulseWidth)
    throw std::logic_error("mpw_deck: " + tb.name() + " is not a pulse width");
  const cell::ArcSpec arc = in_state(tb, 0);
  std::vector<std::string> what;
  const auto values = episode_values("w_relaxed", widths, what);
  auto v = common_vars(t, w, arc, load, static_cast<int>(values.size()));
  v["inv"] = tb.states[0].inv ? "1" : "0";
  v["table"] = tb.table;
  v["pulse"] = tb.high() ? "high" : "low";
  v["high"] = tb.high() ? "1" : "0";
  v["slew"] = num(slew);
  v["d_new"] = num(d_high ? t.lv.vdd : 0.0);
  v["episode_lines"] = episodes("check_mpw_episode.sp", arc, what, values, "width", true);
  return deck::render_file("check_mpw.sp", v);
}

std::vector<Capture> run_constraint(Runner& r, const Target& t, const Windows& w, const ConstraintTable& tb,
                                    const ConstraintPoint& p, double load, const std::vector<double>& offsets,
                                    size_t state) {
  const cell::ArcSpec arc = in_state(tb, state);
  const std::string deck = constraint_deck(t, w, tb, p, load, offsets, state);
  const std::string tag =
      tag_of(t, arc, tb, "data slew " + ps(p.constrained) + " clock slew " + ps(p.related) + " load " + num(load * 1e15) + " fF",
             "check_constraint.sp", tb.states[state].text);
  const auto out = r.run(deck, tag);
  const double vdd = t.lv.vdd;
  // The output holds the stored level (or its inverse, QN): setup stores d0 and captures d1,
  // hold stores d1 and keeps d0.
  const bool inv = tb.states[state].inv;
  const int d0 = tb.data_rise() ? 0 : 1, d1 = 1 - d0;
  const int old = inv ? 1 - (tb.setup() ? d0 : d1) : (tb.setup() ? d0 : d1), neu = 1 - old;
  std::vector<Capture> caps;
  try {
    for (size_t k = 0; k <= offsets.size(); ++k) {
      const std::string e = "e" + std::to_string(k);
      judge_slew(out.meas, e + "_c_slew", p.related, e + " clock ramp");
      judge_slew(out.meas, e + "_d_slew", p.constrained, e + " data ramp");
      Capture c = judge_output(out.meas, e, vdd, old, neu);
      c.asked = k == 0 ? relaxed_offset(t.lv, tb, p) : offsets[k - 1];
      c.measured = need(out.meas, e + "_offset");
      c.peak = 1;
      if (!(std::fabs(c.measured - c.asked) <= kOffsetTol))
        throw Bad(e + ": offset measures " + ps(c.measured) + ", asked " + ps(c.asked));
      caps.push_back(c);
    }
    const Capture& c0 = caps[0];
    if (!c0.settled || c0.crossings != 1 || !(c0.delay > 0))
      throw Bad("the relaxed capture did not switch the output cleanly to its new rail (output " + mv(c0.o_end) +
                " at the window's end): no reference delay");
  } catch (const Bad& b) {
    throw std::runtime_error(r.keep_failed(deck, out.key, tag + ": " + b.what()));
  }
  return caps;
}

std::vector<Capture> run_mpw(Runner& r, const Target& t, const Windows& w, const ConstraintTable& tb, double slew,
                             double load, bool d_high, const std::vector<double>& widths) {
  const cell::ArcSpec arc = in_state(tb, 0);
  const std::string deck = mpw_deck(t, w, tb, slew, load, d_high, widths);
  const std::string tag = tag_of(t, arc, tb, "clock slew " + ps(slew) + " load " + num(load * 1e15) + " fF " + arc.data + "=" +
                                                 (d_high ? "1" : "0"), "check_mpw.sp");
  const auto out = r.run(deck, tag);
  const Levels& lv = t.lv;
  const double vdd = lv.vdd;
  const int neu = tb.states[0].inv ? (d_high ? 0 : 1) : (d_high ? 1 : 0), old = 1 - neu;  // the output stores D (or not D)
  const bool high = tb.high();
  const double far = pulse_edges(lv, slew, high).far;
  std::vector<Capture> caps;
  try {
    for (size_t k = 0; k <= widths.size(); ++k) {
      const std::string e = "e" + std::to_string(k);
      Capture c = judge_output(out.meas, e, vdd, old, neu);
      // How far the pulse went from its base (0 V for a high pulse, VDD for a low one).
      c.peak = high ? need(out.meas, e + "_c_max") / vdd : 1 - need(out.meas, e + "_c_min") / vdd;
      // The clamp pulse itself peaks exactly at the far threshold: within the 7 digits ngspice
      // prints, it counts as reaching it.
      c.reached = c.peak >= far - kPeakDigits;
      c.asked = k == 0 ? relaxed_width(lv, slew, high) : widths[k - 1];
      c.measured = need(out.meas, e + "_width");
      if (!(std::fabs(c.measured - c.asked) <= kOffsetTol))
        throw Bad(e + ": pulse width measures " + ps(c.measured) + ", asked " + ps(c.asked));
      // The edges' own slews, where the pulse has them: it crossed the far threshold (a pulse
      // peaking at it within the printed digits has no crossing to measure).
      if (c.peak > far + kPeakDigits || (has(out.meas, e + "_a_slew") && has(out.meas, e + "_b_slew"))) {
        judge_slew(out.meas, e + "_a_slew", slew, e + " first pulse edge");
        judge_slew(out.meas, e + "_b_slew", slew, e + " second pulse edge");
      }
      caps.push_back(c);
    }
    const Capture& c0 = caps[0];
    if (!c0.reached || !c0.settled || c0.crossings != 1 || !(c0.delay > 0))
      throw Bad("the relaxed pulse did not switch the output cleanly to its new rail (output " + mv(c0.o_end) +
                " at the window's end): no reference delay");
  } catch (const Bad& b) {
    throw std::runtime_error(r.keep_failed(deck, out.key, tag + ": " + b.what()));
  }
  return caps;
}

// ---------------------------------------------------------------- a latch's setup and hold

namespace {

// One episode of a latch deck: setup or hold, its offset as a .param expression, its name.
struct LatchEpisode {
  bool setup;
  std::string offset, what;
};

// The episodes of a latch deck: the relaxed setup, (hold) the relaxed hold, then one per offset
// of the table's own kind.
std::vector<LatchEpisode> latch_episodes(const ConstraintTable& tb, const std::vector<double>& offsets) {
  std::vector<LatchEpisode> e{{true, "{x_setup_relaxed}", "relaxed setup"}};
  if (!tb.setup()) e.push_back({false, "{x_hold_relaxed}", "relaxed hold"});
  for (size_t i = 0; i < offsets.size(); ++i)
    e.push_back({tb.setup(), "{" + num(offsets[i]) + "}", "probe " + std::to_string(i + 1)});
  return e;
}

}  // namespace

std::string latch_deck(const Target& t, const Windows& w, const ConstraintTable& tb, const ConstraintPoint& p,
                       double load, const std::vector<double>& offsets) {
  if (!tb.latch()) throw std::logic_error("latch_deck: " + tb.name() + " is not a latch's setup or hold table");
  const cell::ArcSpec arc = in_state(tb, 0);
  const auto eps = latch_episodes(tb, offsets);
  auto v = common_vars(t, w, arc, load, static_cast<int>(eps.size()));
  v.erase("act");
  v.erase("active");
  v["timing_type"] = tb.timing_type;
  v["table"] = tb.table;
  v["slew_d"] = num(p.constrained);
  v["slew_c"] = num(p.related);
  v["d_rise"] = tb.data_rise() ? "1" : "0";
  v["inv"] = tb.states[0].inv ? "1" : "0";
  v["open"] = active_rise(arc) ? "1" : "0";
  v["hold_band"] = num(kHoldBand);
  std::string lines;
  const int n = static_cast<int>(eps.size());
  for (int k = 0; k < n; ++k) {
    const std::string kk = std::to_string(k);
    const bool last = k == n - 1;
    lines += deck::render_file("check_latch_episode.sp",
                               {{"k", kk},
                                {"what", eps[k].what},
                                {"kind", eps[k].setup ? "setup" : "hold"},
                                {"setup", eps[k].setup ? "1" : "0"},
                                {"offset", eps[k].offset},
                                {"t_start", k == 0 ? "{t_pwr+t_quiet}" : "{e" + std::to_string(k - 1) + "_end}"},
                                {"related", arc.related},
                                {"data", arc.data},
                                {"output", arc.output},
                                {"ck_from", "ck_" + kk},
                                {"ck_to", last ? arc.related : "ck_" + std::to_string(k + 1)},
                                {"d_from", "d_" + kk},
                                {"d_to", last ? arc.data : "d_" + std::to_string(k + 1)}});
  }
  v["episode_lines"] = lines + ".param t_stop={e" + std::to_string(n - 1) + "_end}\n";
  return deck::render_file("check_latch.sp", v);
}

std::vector<Capture> run_latch(Runner& r, const Target& t, const Windows& w, const ConstraintTable& tb,
                               const ConstraintPoint& p, double load, const std::vector<double>& offsets) {
  const cell::ArcSpec arc = in_state(tb, 0);
  const std::string deck = latch_deck(t, w, tb, p, load, offsets);
  const std::string tag =
      tag_of(t, arc, tb, "data slew " + ps(p.constrained) + " clock slew " + ps(p.related) + " load " + num(load * 1e15) + " fF",
             "check_latch.sp", tb.states[0].text);
  const auto out = r.run(deck, tag);
  const auto& m = out.meas;
  const Levels& lv = t.lv;
  const double vdd = lv.vdd;
  const auto eps = latch_episodes(tb, offsets);
  // Through the open latch the output is d0 (or its inverse) before the pair and d1 after it.
  const int d0 = tb.data_rise() ? 0 : 1;
  const int old = tb.states[0].inv ? 1 - d0 : d0, neu = 1 - old;
  const int de = tb.data_rise() ? 0 : 1;
  const double rd = full_ramp(lv, p.constrained, de), thd = tb.data_rise() ? lv.in[0] : 1 - lv.in[1];
  const double rc = clock_ramp(lv, tb.clock_edge(), p.related), thc = clock_th(lv, tb.clock_edge());
  std::vector<Capture> caps;
  try {
    double dq = NAN;
    for (size_t k = 0; k < eps.size(); ++k) {
      const std::string e = "e" + std::to_string(k);
      judge_slew(m, e + "_c_slew", p.related, e + " closing clock ramp");
      judge_slew(m, e + "_d_slew", p.constrained, e + " data ramp");
      const double s_lo = need(m, e + "_s_min"), s_hi = need(m, e + "_s_max"), o0 = need(m, e + "_o_start");
      if (rail(s_lo, vdd) != old || rail(s_hi, vdd) != old || rail(o0, vdd) != old)
        throw Bad(e + ": output between " + mv(std::min(s_lo, o0)) + " and " + mv(std::max(s_hi, o0)) +
                  " before the measured edges, not at its old rail: the open latch did not pass " + arc.data + " = " +
                  (d0 ? "1" : "0") + " (its state cannot be set)");
      Capture c;
      c.asked = k == 0 ? relaxed_offset(lv, tb, p, true) : (!tb.setup() && k == 1) ? relaxed_offset(lv, tb, p, false)
                                                                                  : offsets[k - (tb.setup() ? 1 : 2)];
      c.measured = need(m, e + "_offset");
      c.peak = 1;
      if (!(std::fabs(c.measured - c.asked) <= kOffsetTol))
        throw Bad(e + ": offset measures " + ps(c.measured) + ", asked " + ps(c.asked));
      c.o_end = need(m, e + "_o_end");
      const double lo = need(m, e + "_o_min"), hi = need(m, e + "_o_max");
      c.excursion = old ? vdd - lo : hi;
      if (eps[k].setup) {
        c.crossed = has(m, e + "_o_last");
        c.delay = c.crossed ? need(m, e + "_delay") : NAN;
        c.crossings = c.crossed ? (need(m, e + "_o_first") == need(m, e + "_o_last") ? 1 : 2) : 0;
        c.settled = c.crossed && rail(c.o_end, vdd) == neu;
        // When it settled: its last entry into the new rail's band, from the closing edge's 50 % point.
        const std::string band = e + (neu ? "_o_band1" : "_o_band0");
        if (c.settled && has(m, band)) c.settle = need(m, band) - need(m, e + "_m_c50");
        // The later ramp's end, from the closing edge's 50 % point, plus two charge windows.
        const double c_end = rc * (1 - thc), d_end = need(m, e + "_m_d50") - need(m, e + "_m_c50") + rd * (1 - thd);
        c.settle_floor = std::max(c_end, d_end) + 2 * kChargeWindow;
      } else {
        c.band = true;
        // The end of the data ramp, from its measured 50 % point.
        const double d_end = need(m, e + "_m_d50") + rd * (1 - thd);
        c.crossed = has(m, e + "_h_exit");
        c.delay = c.crossed ? need(m, e + "_h_exit") - d_end : NAN;
        c.settled = rail(c.o_end, vdd) == old;
        const double window = need(m, e + "_win") - d_end;
        if (std::isfinite(dq) && !(window >= kSettleDeadline * (1 + kPushout) * dq))
          throw Bad(e + ": the hold window ends " + ps(window) + " after the data ramp, short of " +
                    num(kSettleDeadline * (1 + kPushout)) + " x d0 = " + ps(kSettleDeadline * (1 + kPushout) * dq));
      }
      if (k == 0) {
        if (!c.settled || c.crossings != 1 || !(c.delay > 0))
          throw Bad("the relaxed setup episode did not pass " + arc.data + " cleanly through the open latch (output " +
                    mv(c.o_end) + " at the window's end): no transparent D->Q delay, no reference");
        dq = c.delay;
      }
      if (!tb.setup() && k == 1) {
        if (!passes(c, dq))
          throw Bad("the relaxed hold episode fails its own criterion (" + fails_because(c, dq) + "): no reference");
        continue;  // not returned
      }
      caps.push_back(c);
    }
  } catch (const Bad& b) {
    throw std::runtime_error(r.keep_failed(deck, out.key, tag + ": " + b.what()));
  }
  return caps;
}

// ---------------------------------------------------------------- the result file

namespace {

const char* const kRequired[] = {"cell", "corner", "scenario", "dvth_mv", "points", "seed"};
const char* const kColumns =
    "pin\ttiming_type\ttable\tconstrained_ps\trelated_ps\td\tside\tvalue_ps\tasked_ps\tmeasured_ps\tdelay_ps\td0_ps\tsettle_ps\t"
    "ratio\tcrossed\tsettled\treached\tpass\twhy";

std::string fnum(double v) {
  if (std::isnan(v)) return "nan";
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

}  // namespace

std::string constraint_path(const std::string& run, const std::string& cell, const std::string& corner,
                            const std::string& scenario) {
  return run + "/check/" + cell + "_" + corner + "_" + scenario + ".constraint.tsv";
}

std::string to_text(const ConstraintResult& r) {
  for (auto k : kRequired)
    if (!r.header.count(k)) throw std::invalid_argument(std::string("constraint check header lacks ") + k);
  std::ostringstream o;
  o << "#";
  for (auto& [k, v] : r.header) o << " " << k << "=" << v;
  o << "\n" << kColumns << "\n";
  for (auto& x : r.rows)
    o << x.pin << '\t' << x.timing_type << '\t' << x.table << '\t' << fnum(x.constrained * 1e12) << '\t'
      << fnum(x.related * 1e12) << '\t' << x.d << '\t' << (x.side > 0 ? "+1" : "-1") << '\t' << fnum(x.value * 1e12) << '\t'
      << fnum(x.asked * 1e12) << '\t' << fnum(x.measured * 1e12) << '\t' << fnum(x.delay * 1e12) << '\t'
      << fnum(x.d0 * 1e12) << '\t' << fnum(x.settle * 1e12) << '\t' << fnum(x.ratio()) << '\t' << x.crossed << '\t' << x.settled << '\t' << x.reached
      << '\t' << x.pass << '\t' << (x.why.empty() ? "-" : x.why) << '\n';
  return o.str();
}

ConstraintResult read_constraint(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read " + path);
  auto fail = [&](int line, const std::string& what) -> void {
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
  };
  ConstraintResult r;
  std::string l;
  int n = 1;
  if (!std::getline(f, l) || l.rfind("#", 0) != 0) fail(1, "no '#' header line");
  {
    std::istringstream in(l.substr(1));
    for (std::string kv; in >> kv;) {
      const size_t eq = kv.find('=');
      if (eq == std::string::npos || eq == 0) fail(1, "header field '" + kv + "' is not key=value");
      r.header[kv.substr(0, eq)] = kv.substr(eq + 1);
    }
    for (auto k : kRequired)
      if (!r.header.count(k)) fail(1, std::string("header lacks ") + k);
  }
  ++n;
  if (!std::getline(f, l) || l != kColumns) fail(n, "not the column line of a constraint check");
  auto number = [&](const std::string& s, const std::string& field, bool nan_ok) {
    if (s == "nan" && nan_ok) return NAN * 1.0;
    char* end = nullptr;
    errno = 0;
    const double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(v)) fail(n, field + " is not a number: '" + s + "'");
    return v;
  };
  auto flag = [&](const std::string& s, const std::string& field) {
    if (s != "0" && s != "1") fail(n, field + " must be 0 or 1, not '" + s + "'");
    return s == "1";
  };
  while (std::getline(f, l)) {
    ++n;
    if (l.empty()) continue;
    std::vector<std::string> c;
    std::istringstream in(l);
    for (std::string x; std::getline(in, x, '\t');) c.push_back(x);
    if (c.size() != 19) fail(n, std::to_string(c.size()) + " fields, expected 19");
    ConstraintRow x;
    x.pin = c[0], x.timing_type = c[1], x.table = c[2];
    x.constrained = number(c[3], "constrained_ps", false) * 1e-12;
    x.related = number(c[4], "related_ps", false) * 1e-12;
    x.d = c[5];
    if (x.d != "0" && x.d != "1" && !is_state_text(x.d))
      fail(n, "d must be -, 0, 1 or a state PIN=L,PIN=L, not '" + x.d + "'");
    if (c[6] != "+1" && c[6] != "-1") fail(n, "side must be +1 or -1, not '" + c[6] + "'");
    x.side = c[6] == "+1" ? 1 : -1;
    x.value = number(c[7], "value_ps", false) * 1e-12;
    x.asked = number(c[8], "asked_ps", false) * 1e-12;
    x.measured = number(c[9], "measured_ps", false) * 1e-12;
    x.delay = number(c[10], "delay_ps", true) * 1e-12;
    x.d0 = number(c[11], "d0_ps", false) * 1e-12;
    x.settle = number(c[12], "settle_ps", true) * 1e-12;
    number(c[13], "ratio", true);
    x.crossed = flag(c[14], "crossed");
    x.settled = flag(c[15], "settled");
    x.reached = flag(c[16], "reached");
    x.pass = flag(c[17], "pass");
    x.why = c[18] == "-" ? "" : c[18];
    if (x.pass != x.why.empty()) fail(n, "pass and why disagree");
    r.rows.push_back(x);
  }
  return r;
}

}  // namespace mural::check
