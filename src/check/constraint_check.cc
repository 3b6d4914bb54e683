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

#include "app/common.hh"
#include "deck/template.hh"
#include "spice/cache.hh"  // fnv1a64 only
#include "verify/constraint_gate.hh"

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
// Maximum step of the constraint decks: about kStepCap, but not a round fraction of the decks'
// round intervals (20, 50, 150 ps, ramps of slew / 0.8): with exactly 1 ps, the steps of a
// quiet stretch summed to within 1e-23 s short of a PWL corner (an mpw deck at 320 ps, at
// 3.293 ns, fresh and wc_10y alike), ngspice stepped to it with a 1e-23 s step and stopped
// with "Timestep too small"; 0.95, 0.9871, 0.99 and 0.999 ps ran the same deck through.
constexpr double kStep = 0.9871e-12;
// A level as a fraction of VDD, printed by ngspice to 7 digits.
constexpr double kPeakDigits = 1e-6;

double full_ramp(const Levels& lv, double slew, int edge) { return slew * lv.derate / (lv.hi[edge] - lv.lo[edge]); }

deck::Vars common_vars(const Target& t, const cell::ArcSpec& arc, double load, int episodes) {
  const Levels& lv = t.lv;
  const Windows& w = windows(arc.cell);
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
          {"settle", num(w.base + w.per_farad * load)},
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

std::string tag_of(const Target& t, const cell::ArcSpec& arc, const ConstraintTable& tb, const std::string& point) {
  return "cell " + arc.cell + " " + tb.name() + " (related " + tb.related + ") corner " + t.corner + " scenario " +
         t.scenario + " " + point;
}

}  // namespace

// ---------------------------------------------------------------- tables, points, criterion

std::vector<ConstraintTable> constraint_tables(const cell::ArcSpec& a) {
  if (a.kind != cell::Kind::ClockEdge || a.data.empty())
    throw std::invalid_argument("constraint tables: " + a.name() + " is not a rising_edge arc with a data pin");
  std::vector<ConstraintTable> t;
  for (const std::string type : {"setup_rising", "hold_rising"})
    for (const std::string tab : {"rise_constraint", "fall_constraint"}) t.push_back({a.data, a.related, type, tab});
  for (const std::string tab : {"rise_constraint", "fall_constraint"})
    t.push_back({a.related, a.related, "min_pulse_width", tab});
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
  if (!c.reached) return "pulse peak " + num(c.peak * 100) + " % short of the far slew threshold";
  if (!c.crossed) return "no capture";
  if (!c.settled) return "not settled (output " + mv(c.o_end) + " at the window's end)";
  if (!(c.delay <= (1 + kPushout) * d0)) return "delay " + num(c.delay / d0) + " x d0";
  if (!(c.settle <= kSettleDeadline * (1 + kPushout) * d0))
    return "settled " + num(c.settle / d0) + " x d0 after the clock, past " + num(kSettleDeadline * (1 + kPushout)) + " x d0";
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

double relaxed_offset(const Levels& lv, const ConstraintTable& tb, const ConstraintPoint& p) {
  const int de = tb.data_rise() ? 0 : 1;
  const double rc = full_ramp(lv, p.related, 0), rd = full_ramp(lv, p.constrained, de);
  const double thc = lv.in[0], thd = tb.data_rise() ? lv.in[0] : 1 - lv.in[1];
  return tb.setup() ? rd * (1 - thd) + kRelaxedGap + rc * thc : rc * (1 - thc) + kRelaxedGap + rd * thd;
}

// ---------------------------------------------------------------- decks

std::string constraint_deck(const Target& t, const cell::ArcSpec& arc, const ConstraintTable& tb,
                            const ConstraintPoint& p, double load, const std::vector<double>& offsets) {
  if (tb.mpw()) throw std::logic_error("constraint_deck: " + tb.name() + " is a pulse width");
  std::vector<std::string> what;
  const auto values = episode_values("x_relaxed", offsets, what);
  auto v = common_vars(t, arc, load, static_cast<int>(values.size()));
  v["timing_type"] = tb.timing_type;
  v["table"] = tb.table;
  v["slew_d"] = num(p.constrained);
  v["slew_c"] = num(p.related);
  v["setup"] = tb.setup() ? "1" : "0";
  v["d_rise"] = tb.data_rise() ? "1" : "0";
  v["episode_lines"] = episodes("check_constraint_episode.sp", arc, what, values, "offset", false);
  return deck::render_file("check_constraint.sp", v);
}

std::string mpw_deck(const Target& t, const cell::ArcSpec& arc, const ConstraintTable& tb, double slew, double load,
                     bool d_high, const std::vector<double>& widths) {
  if (!tb.mpw()) throw std::logic_error("mpw_deck: " + tb.name() + " is not a pulse width");
  std::vector<std::string> what;
  const auto values = episode_values("w_relaxed", widths, what);
  auto v = common_vars(t, arc, load, static_cast<int>(values.size()));
  v["table"] = tb.table;
  v["pulse"] = tb.high() ? "high" : "low";
  v["high"] = tb.high() ? "1" : "0";
  v["slew"] = num(slew);
  v["d_new"] = num(d_high ? t.lv.vdd : 0.0);
  v["episode_lines"] = episodes("check_mpw_episode.sp", arc, what, values, "width", true);
  return deck::render_file("check_mpw.sp", v);
}

std::vector<Capture> run_constraint(Runner& r, const Target& t, const cell::ArcSpec& arc, const ConstraintTable& tb,
                                    const ConstraintPoint& p, double load, const std::vector<double>& offsets) {
  const std::string deck = constraint_deck(t, arc, tb, p, load, offsets);
  const std::string tag =
      tag_of(t, arc, tb, "data slew " + ps(p.constrained) + " clock slew " + ps(p.related) + " load " + num(load * 1e15) + " fF");
  const auto out = r.run(deck, tag);
  const double vdd = t.lv.vdd;
  // QN = not the stored level: setup stores d0 and captures d1, hold stores d1 and keeps d0.
  const int d0 = tb.data_rise() ? 0 : 1, d1 = 1 - d0;
  const int old = tb.setup() ? 1 - d0 : 1 - d1, neu = 1 - old;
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

std::vector<Capture> run_mpw(Runner& r, const Target& t, const cell::ArcSpec& arc, const ConstraintTable& tb,
                             double slew, double load, bool d_high, const std::vector<double>& widths) {
  const std::string deck = mpw_deck(t, arc, tb, slew, load, d_high, widths);
  const std::string tag = tag_of(t, arc, tb, "clock slew " + ps(slew) + " load " + num(load * 1e15) + " fF " + arc.data + "=" +
                                                 (d_high ? "1" : "0"));
  const auto out = r.run(deck, tag);
  const Levels& lv = t.lv;
  const double vdd = lv.vdd;
  const int neu = d_high ? 0 : 1, old = 1 - neu;  // QN = not D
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

// ---------------------------------------------------------------- the planted fault

std::string swap_constraint_tables(const std::string& text, const std::string& timing_type, const std::string& where) {
  const std::string key = "timing_type : " + timing_type + ";";
  const size_t at = text.find(key);
  if (at == std::string::npos || text.find(key, at + 1) != std::string::npos)
    throw std::runtime_error("plant: " + where + " has " + (at == std::string::npos ? "no" : "more than one") +
                             " timing group of " + timing_type);
  // The enclosing group: the '{' before the attribute that no '}' closes, to its matching '}'.
  size_t open = at;
  for (int depth = 0; open-- > 0;) {
    if (text[open] == '}') ++depth;
    if (text[open] == '{' && depth-- == 0) break;
  }
  size_t end = open;
  for (int depth = 0; open != std::string::npos && end < text.size(); ++end) {
    if (text[end] == '{') ++depth;
    if (text[end] == '}' && --depth == 0) break;
  }
  // ... and that group must be a timing group: "timing ()" since the previous statement.
  std::string head;
  if (open != std::string::npos) {
    const size_t from = text.find_last_of(";{}", open - 1);
    for (size_t i = from == std::string::npos ? 0 : from + 1; i < open; ++i)
      if (!std::isspace(static_cast<unsigned char>(text[i]))) head += text[i];
  }
  if (open == std::string::npos || end >= text.size() || head != "timing()")
    throw std::runtime_error("plant: cannot delimit the timing group of " + timing_type + " in " + where);
  std::string g = text.substr(open, end - open);
  const std::string a = "rise_constraint", b = "fall_constraint", tmp = "@@swap@@";
  if (g.find(a) == std::string::npos || g.find(b) == std::string::npos)
    throw std::runtime_error("plant: the " + timing_type + " group of " + where + " lacks " + a + " or " + b);
  auto all = [&g](const std::string& x, const std::string& y) {
    for (size_t p = g.find(x); p != std::string::npos; p = g.find(x, p + y.size())) g.replace(p, x.size(), y);
  };
  all(a, tmp), all(b, a), all(tmp, b);
  return text.substr(0, open) + g + text.substr(end);
}

bool is_constraint_plant(const std::string& plant) { return plant == "setup-rise-fall-swapped"; }

std::string plant_constraint_path(const std::string& run, const std::string& plant, const std::string& cell,
                                  const std::string& corner, const std::string& scenario) {
  return run + "/faults/" + plant + "/" + cell + "_" + corner + "_" + scenario + ".constraint.tsv";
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
    if (x.d != "-" && x.d != "0" && x.d != "1") fail(n, "d must be -, 0 or 1, not '" + x.d + "'");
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

// ---------------------------------------------------------------- command

namespace mural::app {

int cmd_check_constraint(const Options& o) {
  Env env(o);
  const std::string cell_name = need(o, "cell");
  const auto& scen = scenario(need(o, "scenario"));
  const auto [points, seed] = points_and_seed(o);
  std::set<std::string> types;
  for (std::istringstream in(get(o, "timing-types", "setup_rising,hold_rising,min_pulse_width"));;) {
    std::string s;
    if (!std::getline(in, s, ',')) break;
    if (s != "setup_rising" && s != "hold_rising" && s != "min_pulse_width")
      throw std::invalid_argument("--timing-types: unknown timing type '" + s + "'");
    types.insert(s);
  }
  ArcRun a = prepare(cell_name);
  if (!a.spec.ff) throw std::invalid_argument(cell_name + " is not a flop: it has no constraint tables");
  const cell::ArcSpec& arc = a.spec.arcs.at(0);
  const double load = a.grids.at(0).loads.front();  // the smallest load of the shipped CLK->QN index
  double dv = 0;
  const check::Target t = reference_target(env, a, scen, dv);
  check::Runner runner(env.kit, env.run + "/check");

  const std::string lp = get(o, "lib", lib_path(env.run, cell_name, scen.name));
  const std::string plant_name = get(o, "plant", "");
  if (!plant_name.empty()) {
    const Plant& pl = plant(plant_name);
    if (!check::is_constraint_plant(pl.name) || pl.cell != cell_name || pl.scenario != scen.name)
      throw std::invalid_argument("plant " + plant_name + " is not a constraint plant of " + cell_name + " " + scen.name);
  }
  // The planted text is made here, in memory, from what char wrote (as mural faults does). A
  // Liberty without the group to plant gives a result without rows: mural faults then finds
  // the plant not caught.
  std::string text = read_file(lp);
  if (!plant_name.empty()) try {
      text = check::swap_constraint_tables(text, "setup_rising", lp);
    } catch (const std::runtime_error& e) {
      std::cout << "c-constraint " << cell_name << " " << scen.name << ": " << e.what() << "\n";
      types.clear();
    }
  const auto lib = liberty::parse_text(text, lp + (plant_name.empty() ? "" : " (" + plant_name + ")"));
  const auto lh = liberty::read_header(lib);

  check::ConstraintResult res;
  char dvs[32];
  std::snprintf(dvs, sizeof dvs, "%.9g", dv * 1e3);
  res.header = {{"cell", cell_name},
                {"corner", a.corner},
                {"scenario", scen.name},
                {"dvth_mv", dvs},
                {"points", std::to_string(points)},
                {"seed", std::to_string(seed)},
                {"liberty", lp},
                {"plant", plant_name.empty() ? "none" : plant_name},
                {"load_ff", deck::num(load * 1e15)},
                {"netlist", env.kit.netlist_path()},
                {"ngspice", runner.version()},
                {"numerics", "reltol=1e-4,abstol=1e-11,max_step=" + deck::num(check::kStep)},
                {"decks", "check_constraint.sp,check_mpw.sp"}};
  int pass_plus = 0, pass_minus = 0, n_points = 0;
  std::map<std::string, int> checked;  // table -> points drawn
  for (const auto& tb : check::constraint_tables(arc)) {
    if (!types.count(tb.timing_type)) continue;
    liberty::Table table;
    try {
      table = liberty::read_timing_table(lib, lh, cell_name, tb.pin, tb.related, tb.timing_type, tb.table);
    } catch (const liberty::Error& e) {
      // Not a run that failed: nothing to check. mural verify reports the table as a miss.
      std::cout << "c-constraint " << cell_name << " " << tb.name() << " " << scen.name << ": no table to check (" << e.what()
                << ")\n";
      continue;
    }
    const auto pts = check::constraint_points(table, points, seed, cell_name + " " + tb.name());
    checked[tb.name()] = static_cast<int>(pts.size());
    for (const auto& p : pts) {
      const double v = p.j < 0 ? table.values(p.i, 0) : table.values(p.i, p.j);
      const std::vector<double> xs{v + check::kSide, v - check::kSide};
      // One deck per point (and data level): [0] relaxed, [1] V + 1 ps, [2] V - 1 ps.
      std::vector<std::pair<std::string, std::vector<check::Capture>>> runs;
      if (tb.mpw())
        for (bool d_high : {true, false})
          runs.push_back({d_high ? "1" : "0", check::run_mpw(runner, t, arc, tb, p.constrained, load, d_high, xs)});
      else
        runs.push_back({"-", check::run_constraint(runner, t, arc, tb, p, load, xs)});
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
          res.rows.push_back(row);
        }
      }
      ++n_points;
      pass_plus += plus_ok;
      pass_minus += minus_failed;
    }
  }
  const std::string out =
      get(o, "out", plant_name.empty() ? check::constraint_path(env.run, cell_name, a.corner, scen.name)
                                       : check::plant_constraint_path(env.run, plant_name, cell_name, a.corner, scen.name));
  write_file(out, check::to_text(res));
  const auto back = check::read_constraint(out);  // what is judged later is the file: it must read back
  // Each table as mural verify's c-constraint judges it (shown here; verify decides).
  for (const auto& tb : check::constraint_tables(arc)) {
    if (!checked.count(tb.name())) continue;
    std::vector<check::ConstraintRow> rows;
    for (auto& r : back.rows)
      if (r.table_key() == tb.name()) rows.push_back(r);
    const auto s = verify::summarise_constraint(rows, tb.mpw());
    std::cout << "c-constraint " << cell_name << " " << tb.name() << " " << scen.name << ": " << s.points
              << " points, +1 ps passes at " << s.plus_ok << ", -1 ps fails at " << s.minus_ok << ": "
              << (verify::constraint_met(s, checked.at(tb.name())) ? "met" : "NOT MET") << (s.first_bad.empty() ? "" : " (" + s.first_bad + ")")
              << "\n";
  }
  double sum = 0, worst = 0;
  for (double x : runner.cpu) sum += x, worst = std::max(worst, x);
  std::cout << "wrote " << out << " (dVth " << dv * 1e3 << " mV): " << n_points << " points, +1 ps passes at " << pass_plus
            << ", -1 ps fails at " << pass_minus << "; " << runner.runs + runner.hits << " ngspice decks, " << runner.hits
            << " from cache";
  if (runner.runs) std::cout << "; CPU-s per deck " << sum / runner.runs << " (max " << worst << ", total " << sum << ")";
  std::cout << "\n";
  return 0;
}

}  // namespace mural::app

// ---------------------------------------------------------------- figure c-constraint


namespace mural::app {
namespace {

// Points of the shipped min_pulse_width index of a cell's clock pin (the written table must
// be checked at all of them when the sample asks for that many): the expected count comes
// from the kit, never from the file under test.
int shipped_mpw_points(const ArcRun& a, const std::string& clock_pin) {
  const liberty::Group& pin = a.shipped.child("cell", a.spec.name, a.shipped_path).child("pin", clock_pin, a.shipped_path);
  for (const liberty::Group* t : pin.find_all("timing")) {
    const liberty::Attr* type = t->attr("timing_type");
    if (!type || type->value != "min_pulse_width") continue;
    const liberty::Group* g = t->find("rise_constraint");
    const liberty::Attr* idx = g ? g->attr("index_1") : nullptr;
    if (!idx) break;
    int n = 0;
    for (auto& s : idx->values)
      for (std::istringstream in(s); ;) {
        std::string x;
        if (!std::getline(in, x, ',')) break;
        if (x.find_first_not_of(" \t") != std::string::npos) ++n;
      }
    return n;
  }
  throw std::runtime_error(a.shipped_path + ": " + a.spec.name + " pin " + clock_pin + " has no min_pulse_width index");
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
    if (!spec.ff) continue;
    const auto tables = check::constraint_tables(spec.arcs.at(0));
    int mpw_points = 0;
    try {
      mpw_points = shipped_mpw_points(prepare(name, b.corner), spec.arcs.at(0).related);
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
        const int req = tb.mpw() ? std::min(required, mpw_points) : required;
        const auto s = verify::summarise_constraint(rows, tb.mpw());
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
