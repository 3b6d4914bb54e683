#include "check/check.hh"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>

#include "deck/template.hh"
#include "spice/batch.hh"
#include "spice/cache.hh"  // fnv1a64 only
#include "util/files.hh"

namespace fs = std::filesystem;

namespace mural::check {
namespace {

using deck::num;

// A run that takes more CPU than this is stopped (SIGXCPU) and reported as failed: the
// slowest reference deck on the kit (flop, 5 ps slew, 46 fF) needs a few seconds.
constexpr long kCpuLimitS = 120;

std::string hex(uint64_t h) {
  char b[17];
  std::snprintf(b, sizeof b, "%016llx", static_cast<unsigned long long>(h));
  return b;
}


// Lines of ngspice's output that say the run went wrong. A failed .meas is not one of them:
// which ones may fail is for the caller to judge.
std::string error_lines(const std::string& text) {
  std::istringstream in(text);
  std::string found;
  for (std::string l; std::getline(in, l);) {
    const bool meas = l.rfind("Error: measure", 0) == 0 || l.find(" failed!") != std::string::npos;
    const bool bad = (l.rfind("Error", 0) == 0 && !meas) || l.find("Timestep too small") != std::string::npos ||
                     l.find("aborted") != std::string::npos || l.find("singular matrix") != std::string::npos ||
                     l.find("Fatal") != std::string::npos;
    if (bad) found += (found.empty() ? "" : " | ") + l;
  }
  return found;
}

// ": " and the last n non-blank lines of a text, joined by " | " ("" when there are none).
std::string last_lines(const std::string& text, int n) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);)
    if (l.find_first_not_of(" \t\r") != std::string::npos) lines.push_back(l);
  std::string s;
  for (size_t i = lines.size() > static_cast<size_t>(n) ? lines.size() - n : 0; i < lines.size(); ++i)
    s += (s.empty() ? ": " : " | ") + lines[i];
  return s;
}

// Cache file: a magic line, "cpu_s <x>", "m <name> <value>" lines, then "end <fnv1a64 of all before>".
constexpr char kCacheMagic[] = "mural-check-cache 1\n";

std::string encode(const Runner::Out& o) {
  std::string s = kCacheMagic;
  char b[128];
  std::snprintf(b, sizeof b, "cpu_s %.6g\n", o.cpu_s);
  s += b;
  for (auto& [k, v] : o.meas) {
    std::snprintf(b, sizeof b, " %.17g\n", v);
    s += "m " + k + b;
  }
  return s + "end " + hex(spice::fnv1a64(s)) + "\n";
}

bool decode(const std::string& text, Runner::Out& o) {
  const size_t end = text.rfind("end ");
  if (text.rfind(kCacheMagic, 0) != 0 || end == std::string::npos || text.back() != '\n') return false;
  const std::string body = text.substr(0, end);
  if (text.substr(end + 4, text.size() - end - 5) != hex(spice::fnv1a64(body))) return false;
  std::istringstream in(body.substr(std::strlen(kCacheMagic)));
  std::string tag;
  if (!(in >> tag) || tag != "cpu_s" || !(in >> o.cpu_s)) return false;
  while (in >> tag) {
    std::string name;
    double v = 0;
    if (tag != "m" || !(in >> name >> v)) return false;
    o.meas[name] = v;
  }
  return true;
}

// Thrown by the judging code below; the caller adds the tag and keeps the deck.
struct Bad : std::runtime_error {
  using std::runtime_error::runtime_error;
};

using Meas = std::map<std::string, double>;

double need(const Meas& m, const std::string& name) {
  auto it = m.find(name);
  if (it == m.end()) throw Bad("measure " + name + " failed (ngspice printed no value for it)");
  return it->second;
}

// 0 or 1 for a voltage within kRail x VDD of that rail, -1 otherwise.
int rail_of(double v, double vdd) {
  if (std::fabs(v) <= kRail * vdd) return 0;
  if (std::fabs(v - vdd) <= kRail * vdd) return 1;
  return -1;
}

std::string mv(double v) { return num(v * 1e3) + " mV"; }

// The output edge that happened in window `p` (e_ of check_comb.sp, r_ of check_ff.sp) and its delay
// and transition, from the deck's measures alone: both crossings are measured, whichever the
// arc's sense would predict.
void judge_output(const Meas& m, const std::string& p, double vdd, ArcRow& row) {
  const double v0 = need(m, p + "_o_start"), v1 = need(m, p + "_o_end");
  const int s = rail_of(v0, vdd), e = rail_of(v1, vdd);
  if (s < 0) throw Bad("output at " + mv(v0) + ", not at a rail, when the input edge began");
  if (e < 0)
    throw Bad("output at " + mv(v1) + " at the end of its window, not within " + num(kRail * 100) +
              " % of a rail: not settled");
  const bool rise = m.count(p + "_delay_rise"), fall = m.count(p + "_delay_fall");
  if (rise && fall) throw Bad("output crossed its threshold both ways in one window");
  if (rise || fall) {
    if (s != (rise ? 0 : 1) || e != (rise ? 1 : 0))
      throw Bad(std::string("output ") + (rise ? "rise" : "fall") + " crossing, but it went from " + mv(v0) + " to " +
                mv(v1));
    row.out_edge = rise ? "rise" : "fall";
    row.delay = need(m, p + (rise ? "_delay_rise" : "_delay_fall"));
    row.transition = need(m, p + (rise ? "_tran_rise" : "_tran_fall"));
    if (!(row.transition > 0)) throw Bad("transition " + num(row.transition) + " s is not positive");
  } else {
    if (s != e) throw Bad("output went from " + mv(v0) + " to " + mv(v1) + " without a measured crossing");
    row.out_edge = "none";
    row.delay = row.transition = NAN;
  }
}

// The input ramp of window `p` as the deck measured it (between the slew thresholds, over the
// derate) against the point's slew: what the deck computed from its .param values must be the
// Liberty slew. kSlewTol covers the 6 digits ngspice prints.
constexpr double kSlewTol = 1e-3;
void judge_input(const Meas& m, const std::string& p, double slew) {
  const double got = need(m, p + "_in_slew");
  if (!(std::fabs(got / slew - 1) <= kSlewTol))
    throw Bad("input ramp measures " + num(got * 1e12) + " ps between the slew thresholds over the derate, not the point's " +
              num(slew * 1e12) + " ps");
}

// Charge through a pin's source over window `p` as a capacitance against VDD, once its current
// has settled by the window's end. ngspice's i(V) flows into the source's + terminal, so a rising
// pin (charge delivered into the cell) integrates to a negative charge, a falling one positive.
double judge_pin(const Meas& m, const std::string& p, double vdd, bool rising) {
  const double q = need(m, p + "_q"), i_end = need(m, p + "_i_end");
  if (!(rising ? q < 0 : q > 0))
    throw Bad("pin charge " + num(q) + " C has the wrong sign for a " + (rising ? "rising" : "falling") + " pin");
  const double peak = std::max(std::fabs(need(m, p + "_i_max")), std::fabs(need(m, p + "_i_min")));
  if (!(std::fabs(i_end) <= kCurrentSettled * peak))
    throw Bad("pin current at the end of its window is " + num(std::fabs(i_end) / peak * 100) + " % of its peak (over " +
              num(kCurrentSettled * 100) + " %): not settled");
  return std::fabs(q) / vdd;
}

std::string join(const std::vector<std::string>& v) {
  std::string s;
  for (auto& x : v) s += (s.empty() ? "" : " ") + x;
  return s;
}

deck::Vars common_vars(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, const Span& span,
                       const std::string& probe) {
  const Levels& lv = t.lv;
  if (!(span.settle > 0) || !(span.pin > 0)) throw std::logic_error(arc_tag(t, arc) + ": deck windows not positive");
  return {{"cell", arc.cell},
          {"related", arc.related},
          {"output", arc.output},
          {"corner", t.corner},
          {"scenario", t.scenario},
          {"vdd", num(lv.vdd)},
          {"temp_c", num(lv.temp.value())},
          {"slew", num(p.slew)},
          {"load", num(p.load)},
          {"derate", num(lv.derate)},
          {"in_rise", num(lv.in[0])},
          {"in_fall", num(lv.in[1])},
          {"out_rise", num(lv.out[0])},
          {"out_fall", num(lv.out[1])},
          {"lo_rise", num(lv.lo[0])},
          {"hi_rise", num(lv.hi[0])},
          {"lo_fall", num(lv.lo[1])},
          {"hi_fall", num(lv.hi[1])},
          {"settle", num(span.settle)},
          {"step_cap", num(kStepCap)},
          {"probe", probe},
          {"models", t.kit.model_card(t.corner)},
          {"subckt", t.net.text()},
          {"ports", join(t.net.ports)}};
}

std::string point_tag(const Target& t, const cell::ArcSpec& arc, const cell::Point& p) {
  std::ostringstream o;
  o << arc_tag(t, arc) << " slew " << p.slew * 1e12 << "ps load " << p.load * 1e15 << "fF";
  return o.str();
}

bool active_rise(const cell::ArcSpec& arc) { return arc.active == cell::Edge::Rise; }

}  // namespace

// ---------------------------------------------------------------- levels, points, windows

Levels levels_from(const liberty::Header& h) {
  Levels l;
  const std::pair<const char*, double> all[] = {{"nom_voltage", h.nom_voltage},
                                                 {"nom_temperature", h.nom_temperature},
                                                 {"slew_derate_from_library", h.slew_derate_from_library},
                                                 {"input_threshold_pct_rise", h.input_threshold_pct_rise},
                                                 {"input_threshold_pct_fall", h.input_threshold_pct_fall},
                                                 {"output_threshold_pct_rise", h.output_threshold_pct_rise},
                                                 {"output_threshold_pct_fall", h.output_threshold_pct_fall},
                                                 {"slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise},
                                                 {"slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall},
                                                 {"slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise},
                                                 {"slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall}};
  for (auto& [name, v] : all)
    if (!std::isfinite(v)) throw std::runtime_error("Liberty header " + h.library_name + " lacks " + name);
  l.vdd = h.nom_voltage;
  l.temp = kit::Celsius(h.nom_temperature);
  l.derate = h.slew_derate_from_library;
  l.in[0] = h.input_threshold_pct_rise / 100, l.in[1] = h.input_threshold_pct_fall / 100;
  l.out[0] = h.output_threshold_pct_rise / 100, l.out[1] = h.output_threshold_pct_fall / 100;
  l.lo[0] = h.slew_lower_threshold_pct_rise / 100, l.lo[1] = h.slew_lower_threshold_pct_fall / 100;
  l.hi[0] = h.slew_upper_threshold_pct_rise / 100, l.hi[1] = h.slew_upper_threshold_pct_fall / 100;
  for (int e = 0; e < 2; ++e)
    if (!(l.lo[e] < l.hi[e])) throw std::runtime_error("Liberty header " + h.library_name + ": slew thresholds out of order");
  if (!(l.vdd > 0) || !(l.derate > 0)) throw std::runtime_error("Liberty header " + h.library_name + ": VDD or derate not positive");
  return l;
}

bool off_index(double x, const std::vector<double>& index) {
  for (double v : index)
    if (std::fabs(x - v) < kOffIndex * v) return false;
  return true;
}

std::vector<cell::Point> sample_points(const cell::Grid& g, int n, unsigned seed, const std::string& key) {
  if (n < 1) throw std::invalid_argument("points must be at least 1");
  if (g.slews.size() < 2 || g.loads.size() < 2) throw std::invalid_argument("index of " + key + " is not 2-D");
  const uint64_t h = spice::fnv1a64(key);
  std::seed_seq seq{seed, static_cast<unsigned>(h & 0xffffffffu), static_cast<unsigned>(h >> 32)};
  std::mt19937 rng(seq);
  auto draw = [&](const std::vector<double>& axis, const char* what) {
    std::uniform_real_distribution<double> u(std::log(axis.front()), std::log(axis.back()));
    for (int tries = 0; tries < 10000; ++tries) {
      const double x = std::exp(u(rng));
      if (x >= axis.front() && x <= axis.back() && off_index(x, axis)) return x;
    }
    throw std::runtime_error(std::string("no ") + what + " off the index of " + key);
  };
  std::vector<cell::Point> pts;
  for (int i = 0; i < n; ++i) {
    const double s = draw(g.slews, "slew");
    pts.push_back({s, draw(g.loads, "load")});
  }
  return pts;
}

// ---------------------------------------------------------------- runner

std::map<std::string, double> parse_measures(const std::string& text) {
  std::map<std::string, double> out;
  const size_t at = text.find("Measurements for Transient Analysis");
  if (at == std::string::npos) return out;
  std::istringstream in(text.substr(at));
  std::string l;
  std::getline(in, l);
  while (std::getline(in, l)) {
    if (l.find("Total analysis time") != std::string::npos || l.find("Total elapsed time") != std::string::npos) break;
    std::istringstream ls(l);
    std::string name, eq, val;
    if (!(ls >> name >> eq >> val) || eq != "=") continue;
    bool ident = !name.empty() && (std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_');
    for (char c : name) ident = ident && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
    if (!ident || val == "failed") continue;
    char* end = nullptr;
    const double v = std::strtod(val.c_str(), &end);
    if (*end != '\0' || !std::isfinite(v)) continue;
    out[name] = v;
  }
  return out;
}

Runner::Runner(const kit::Kit& kit, std::string dir) : dir_(std::move(dir)) {
  // One thread per ngspice run, the OSDI library loaded before the deck is parsed.
  spiceinit_ = "* written by mural check\nset num_threads=1\nosdi " + kit.osdi() + "\n";
  osdi_digest_ = hex(spice::fnv1a64(util::read_file(kit.osdi())));
  fs::create_directories(dir_ + "/work");
  const std::string probe = dir_ + "/work/version." + std::to_string(getpid());
  fs::create_directories(probe);
  const auto p = spice::run_ngspice(probe, {"-v"}, "out", "err", kCpuLimitS);
  const std::string text = util::read_file(probe + "/out");
  fs::remove_all(probe);
  const size_t v = text.find("ngspice-");
  if (!WIFEXITED(p.status) || WEXITSTATUS(p.status) != 0 || v == std::string::npos)
    throw std::runtime_error("ngspice -v: " + spice::batch_status_text(p.status, kCpuLimitS) + ", no version printed (is ngspice on PATH?)");
  version_ = text.substr(v, text.find_first_of(" \t\n", v) - v);
}

Runner::~Runner() {
  std::error_code ec;
  fs::remove(dir_ + "/work", ec);  // only when empty
}

std::string Runner::key(const std::string& deck) const {
  return hex(spice::fnv1a64("mural-check-v1\n" + version_ + "\nosdi " + osdi_digest_ + "\n" + spiceinit_ + "\n" + deck));
}

std::string Runner::keep_failed(const std::string& deck, const std::string& key, const std::string& message) const {
  const std::string d = dir_ + "/failed/" + key;
  fs::create_directories(d);
  util::write_file(d + "/deck.sp", deck);
  util::write_file(d + "/.spiceinit", spiceinit_);
  const std::string msg = message + " [deck " + key + "]; deck kept at " + d + "/deck.sp (cd there; ngspice -b deck.sp)";
  util::write_file(d + "/error.txt", msg + "\n");
  return msg;
}

Runner::Out Runner::run(const std::string& deck, const std::string& tag) {
  Out o;
  o.key = key(deck);
  const std::string cache_path = dir_ + "/cache/" + o.key + ".out";
  if (fs::exists(cache_path)) {
    if (decode(util::read_file(cache_path), o)) {
      o.cached = true;
      ++hits;
      return o;
    }
    fs::remove(cache_path);  // damaged or partial: run again
    o = Out{};
    o.key = key(deck);
  }
  const std::string work = dir_ + "/work/" + o.key + "." + std::to_string(getpid());
  fs::remove_all(work);
  fs::create_directories(work);
  util::write_file(work + "/deck.sp", deck);
  util::write_file(work + "/.spiceinit", spiceinit_);
  const auto p = spice::run_ngspice(work, {"-b", "deck.sp"}, "ngspice.out", "ngspice.err", kCpuLimitS);
  ++runs;
  cpu.push_back(p.cpu_s);
  o.cpu_s = p.cpu_s;
  const std::string out = util::read_file(work + "/ngspice.out"), err = util::read_file(work + "/ngspice.err");
  std::string why;
  if (!WIFEXITED(p.status) || WEXITSTATUS(p.status) != 0) why = "ngspice " + spice::batch_status_text(p.status, kCpuLimitS) + last_lines(err, 3);
  const std::string errs = error_lines(err + "\n" + out);
  if (why.empty() && !errs.empty()) why = "ngspice reported: " + errs;
  if (why.empty() && out.find("Measurements for Transient Analysis") == std::string::npos)
    why = "ngspice printed no measurements (the transient did not finish)";
  if (!why.empty()) {
    const std::string d = dir_ + "/failed/" + o.key;
    fs::remove_all(d);
    fs::create_directories(d.substr(0, d.rfind('/')));
    fs::rename(work, d);
    throw std::runtime_error(keep_failed(deck, o.key, tag + ": " + why));
  }
  o.meas = parse_measures(out);
  fs::remove_all(work);
  fs::create_directories(dir_ + "/cache");
  util::write_file(cache_path, encode(o));  // whole file or nothing (temp file, then rename)
  return o;
}

// ---------------------------------------------------------------- decks and points

std::string arc_tag(const Target& t, const cell::ArcSpec& arc) {
  return "cell " + arc.cell + " arc " + arc.name() + " corner " + t.corner + " scenario " + t.scenario;
}

std::string tie_lines(const cell::ArcSpec& arc, double vdd) {
  std::string ties;
  for (auto& [pin, level] : arc.ties) {
    if (level != 0 && level != 1)
      throw std::logic_error("cell " + arc.cell + " arc " + arc.name() + ": tie level of " + pin + " is not 0 or 1");
    ties += "V" + pin + " " + pin + " 0 DC " + num(level ? vdd : 0.0) + "\n";
  }
  return ties;
}

std::string comb_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool rising, const Span& span,
                      const std::string& probe) {
  if (arc.kind != cell::Kind::Combinational) throw std::logic_error("comb_deck: " + arc.name() + " is not combinational");
  auto v = common_vars(t, arc, p, span, probe);
  v["ties"] = tie_lines(arc, t.lv.vdd);
  v["rising"] = rising ? "1" : "0";
  v["in_edge"] = rising ? "rise" : "fall";
  // A latch held open: its state from power-up, not an operating point (the deck says why).
  v["powerup"] = arc.latch ? "1" : "0";
  v["uic"] = arc.latch ? "uic" : "";
  return deck::render_file("check_comb.sp", v);
}

std::string ff_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool d_high, const Span& span,
                    const std::string& probe) {
  if (arc.kind != cell::Kind::ClockEdge || arc.data.empty())
    throw std::logic_error("ff_deck: " + arc.name() + " is not a clock-edge arc with a data pin");
  auto v = common_vars(t, arc, p, span, probe);
  v["data"] = arc.data;
  v["timing_type"] = arc.timing_type;
  v["active"] = active_rise(arc) ? "rising" : "falling";
  v["act"] = active_rise(arc) ? "1" : "0";
  v["d_level"] = num(d_high ? t.lv.vdd : 0.0);
  v["d_prev"] = num(d_high ? 0.0 : t.lv.vdd);
  v["pin_settle"] = num(span.pin);
  v["ties"] = tie_lines(arc, t.lv.vdd);
  return deck::render_file("check_ff.sp", v);
}

// ---------------------------------------------------------------- inputs no delay arc toggles

std::vector<cell::ArcSpec> charge_pin_arcs(const cell::CellSpec& spec) {
  std::set<std::string> toggled;
  for (auto& a : spec.arcs) {
    toggled.insert(a.related);
    if (a.kind == cell::Kind::ClockEdge && !a.latch && !a.data.empty()) toggled.insert(a.data);
  }
  std::vector<cell::ArcSpec> out;
  std::set<std::string> seen;
  for (auto& c : spec.constraints) {
    if (c.kind != cell::Kind::SetupHold && c.kind != cell::Kind::LatchSetupHold) continue;
    if (c.data.empty() || toggled.count(c.data) || seen.count(c.data)) continue;
    if (c.kind == cell::Kind::LatchSetupHold)
      throw std::logic_error("cell " + spec.name + " pin " + c.data + ": constrained by a latch's " + c.timing_type +
                             " arc and toggled by no delay arc; decks/check_pin.sp runs a flop's pins only");
    const auto& st = pin_state(c);
    for (auto& in : spec.inputs())
      if (in != c.related && in != c.data && !st.count(in))
        throw std::logic_error("cell " + spec.name + " pin " + c.data + ": its state leaves input " + in + " undriven");
    for (auto& [pin, level] : st)
      if (pin == c.related || pin == c.data)
        throw std::logic_error("cell " + spec.name + " pin " + c.data + ": its state holds " + pin + ", which the deck moves");
    seen.insert(c.data);
    out.push_back(c);
  }
  return out;
}

const std::map<std::string, int>& pin_state(const cell::ArcSpec& arc) {
  return arc.states.empty() ? arc.ties : arc.states.front();
}

std::string pin_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, const Span& span,
                     const std::string& probe) {
  if (arc.kind != cell::Kind::SetupHold || arc.data.empty())
    throw std::logic_error("pin_deck: " + arc_tag(t, arc) + " is not a flop's setup/hold arc with a constrained pin");
  cell::ArcSpec held = arc;
  held.ties = pin_state(arc);
  std::string state;
  for (auto& [pin, level] : held.ties) state += (state.empty() ? "" : " ") + pin + "=" + std::to_string(level);
  auto v = common_vars(t, arc, p, span, probe);
  v["pin"] = arc.data;
  v["timing_type"] = arc.timing_type;
  v["state"] = state.empty() ? "(no other input)" : state;
  v["active"] = active_rise(arc) ? "rising" : "falling";
  v["act"] = active_rise(arc) ? "1" : "0";
  v["pin_settle"] = num(span.pin);
  v["ties"] = tie_lines(held, t.lv.vdd);
  return deck::render_file("check_pin.sp", v);
}

// ---------------------------------------------------------------- settle windows

double Windows::settle(double load) const {
  const double s = load_hi > load_lo ? s_lo + (s_hi - s_lo) * (load - load_lo) / (load_hi - load_lo) : std::max(s_lo, s_hi);
  return kSettleMargin * std::max(s, 0.0) + kSettleFloor;
}

double Windows::pin() const { return kSettleMargin * p + kSettleFloor; }

Windows windows_from(const std::vector<Probe>& probes) {
  if (probes.empty()) throw std::invalid_argument("settle windows: no probes");
  Windows w;
  w.load_lo = w.load_hi = probes[0].load;
  for (auto& q : probes) w.load_lo = std::min(w.load_lo, q.load), w.load_hi = std::max(w.load_hi, q.load);
  bool lo = false, hi = false;
  for (auto& q : probes) {
    if (!(q.settle >= 0) || !std::isfinite(q.settle)) throw std::invalid_argument("settle windows: probe " + q.what + " has no settle time");
    if (!q.switching) {
      w.p = std::max(w.p, q.settle);
      continue;
    }
    if (q.load == w.load_lo) w.s_lo = std::max(w.s_lo, q.settle), lo = true;
    if (q.load == w.load_hi) w.s_hi = std::max(w.s_hi, q.settle), hi = true;
  }
  if (!lo || !hi) throw std::invalid_argument("settle windows: no switching probe at the smallest or the largest load");
  return w;
}

namespace {

// One window of a probe deck: its prefix in the deck's .meas names, the source of the pin it
// measures (none: the output only), its span and the time settling is counted from (the 50 %
// point of its input ramp; the set-up pulse: its end) as deck expressions.
struct ProbeWindow {
  std::string p, src, from, to, ref;
  bool switching;
  std::string what;
};

// Pin-current levels whose last crossings a probe measures, in one run with the peak: a ladder
// from kLadderLow up in steps of 10^(1/kLadderPerDecade). The level used is the highest rung
// at or below kCurrentSettled x the peak, so its last crossing comes no earlier than that of the
// exact level: the window can only come out longer (by at most one rung's decay), never short.
constexpr double kLadderLow = 1e-10, kLadderHigh = 1e-2;
constexpr int kLadderPerDecade = 8;
std::vector<double> ladder() {
  std::vector<double> v;
  for (int k = 0;; ++k) {
    const double x = kLadderLow * std::pow(10.0, double(k) / kLadderPerDecade);
    if (x > kLadderHigh) return v;
    v.push_back(x);
  }
}

// The probe's .meas lines of one window: the output's last entry into each rail's kRail band,
// its level at the window's end; with a pin source, the last crossings of +-each rung of the
// ladder by its current and the current at the window's end (the peak: the deck's own
// *_i_max, *_i_min of the same window).
std::string probe_lines(const ProbeWindow& w, const std::string& out, double vdd) {
  const std::string span = " FROM={" + w.from + "} TO={" + w.to + "}";
  std::string s = "* probe window " + w.p + " (" + w.what + ")\n";
  s += ".meas tran " + w.p + "_p_ref PARAM='" + w.ref + "'\n";
  s += ".meas tran " + w.p + "_p_oend FIND v(" + out + ") AT={" + w.to + "}\n";
  s += ".meas tran " + w.p + "_p_band0 WHEN v(" + out + ")=" + num(kRail * vdd) + " CROSS=LAST" + span + "\n";
  s += ".meas tran " + w.p + "_p_band1 WHEN v(" + out + ")=" + num((1 - kRail) * vdd) + " CROSS=LAST" + span + "\n";
  if (!w.src.empty()) {
    const auto rungs = ladder();
    for (size_t k = 0; k < rungs.size(); ++k) {
      s += ".meas tran " + w.p + "_p_ihi" + std::to_string(k) + " WHEN i(" + w.src + ")=" + num(rungs[k]) + " CROSS=LAST" + span + "\n";
      s += ".meas tran " + w.p + "_p_ilo" + std::to_string(k) + " WHEN i(" + w.src + ")=" + num(-rungs[k]) + " CROSS=LAST" + span + "\n";
    }
    s += ".meas tran " + w.p + "_p_iend FIND i(" + w.src + ") AT={" + w.to + "}\n";
  }
  return s;
}

// Probes of one deck at one point, one run: every window's settle time (the output's band, and
// the pin current's last crossing of the ladder rung at or below kCurrentSettled x its peak).
// Appends one Probe per window.
void probe_deck(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Point& pt,
                const std::function<std::string(const std::string&)>& render, const std::vector<ProbeWindow>& wins,
                const std::string& what, std::vector<Probe>& probes) {
  const double vdd = t.lv.vdd;
  const std::string tag = point_tag(t, arc, pt) + " settle probe " + what;
  std::string lines;
  for (auto& w : wins) lines += probe_lines(w, arc.output, vdd);
  const std::string deck = render(lines);
  const auto o = r.run(deck, tag);
  const auto& m = o.meas;
  const auto rungs = ladder();
  try {
    for (auto& w : wins) {
      const double end = need(m, w.p + "_p_ref"), v_end = need(m, w.p + "_p_oend");
      const int rail = rail_of(v_end, vdd);
      if (rail < 0)
        throw Bad("window " + w.p + " (" + w.what + "): output at " + mv(v_end) + " " + num(kProbeWindow * 1e12) +
                  " ps after its ramp, not within " + num(kRail * 100) + " % of a rail: never settles");
      double last = end;  // settled at the reference time unless a crossing says later
      const std::string band = w.p + (rail ? "_p_band1" : "_p_band0");
      if (m.count(band)) last = std::max(last, m.at(band));
      if (!w.src.empty()) {
        const double th = kCurrentSettled * std::max(std::fabs(need(m, w.p + "_i_max")), std::fabs(need(m, w.p + "_i_min")));
        int k = -1;
        for (size_t j = 0; j < rungs.size(); ++j)
          if (rungs[j] <= th) k = static_cast<int>(j);
        if (k < 0) throw Bad("window " + w.p + " (" + w.what + "): pin current peak below the ladder's lowest rung");
        const double i_end = need(m, w.p + "_p_iend");
        if (!(std::fabs(i_end) < rungs[k]))
          throw Bad("window " + w.p + " (" + w.what + "): pin current " + num(std::fabs(i_end)) + " A at the window's end, over " +
                    num(rungs[k]) + " A (at most " + num(kCurrentSettled * 100) + " % of its peak): never settles");
        for (const char* x : {"_p_ihi", "_p_ilo"})
          if (m.count(w.p + x + std::to_string(k))) last = std::max(last, m.at(w.p + x + std::to_string(k)));
      }
      probes.push_back({pt.slew, pt.load, w.switching, last - end, what + " " + w.what});
    }
  } catch (const Bad& b) {
    throw std::runtime_error(r.keep_failed(deck, o.key, tag + ": " + b.what()));
  }
}

}  // namespace

Windows measure_windows(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Grid& index,
                        std::vector<Probe>* out) {
  if (index.slews.empty() || index.loads.empty()) throw std::invalid_argument(arc_tag(t, arc) + ": empty index");
  const Span span{kProbeWindow, kProbeWindow};
  std::vector<Probe> probes;
  const double slew = index.slews.back();
  for (double load : {index.loads.front(), index.loads.back()}) {
    const cell::Point p{slew, load};
    if (arc.kind == cell::Kind::Combinational) {
      for (bool rising : {true, false})
        probe_deck(r, t, arc, p, [&](const std::string& pr) { return comb_deck(t, arc, p, rising, span, pr); },
                   {{"e", "VIN", "t_0", "t_end", "t_0+ramp*(rising ? in_rise : 1-in_fall)", true, "input edge"}},
                   std::string("input ") + (rising ? "rise" : "fall"), probes);
    } else if (arc.kind == cell::Kind::ClockEdge) {
      for (bool d_high : {true, false})
        probe_deck(r, t, arc, p, [&](const std::string& pr) { return ff_deck(t, arc, p, d_high, span, pr); },
                   {{"s", "", "t_c0", "t_d0", "t_c1", true, "set-up pulse"},
                    {"d", "VD", "t_d0", "t_ck", "t_d0+ramp_d*(d_level > d_prev ? in_rise : 1-in_fall)", false, "data edge"},
                    {"r", "VCK", "t_ck", "t_cf", "t_ck+ramp_a*(act ? in_rise : 1-in_fall)", true, "active clock edge"},
                    {"f", "VCK", "t_cf", "t_end", "t_cf+ramp_b*(act ? 1-in_fall : in_rise)", false, "inactive clock edge"}},
                   arc.data + "=" + (d_high ? "1" : "0"), probes);
    } else {
      throw std::logic_error(arc_tag(t, arc) + ": settle windows are measured on delay arcs");
    }
  }
  if (out) out->insert(out->end(), probes.begin(), probes.end());
  try {
    return windows_from(probes);
  } catch (const std::invalid_argument& e) {
    throw std::runtime_error(arc_tag(t, arc) + ": " + e.what());
  }
}

Windows measure_pin_windows(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Grid& index,
                            std::vector<Probe>* out) {
  if (index.slews.empty() || index.loads.empty()) throw std::invalid_argument(arc_tag(t, arc) + ": empty index");
  const Span span{kProbeWindow, kProbeWindow};
  std::vector<Probe> probes;
  const double slew = index.slews.back();
  for (double load : {index.loads.front(), index.loads.back()}) {
    const cell::Point p{slew, load};
    probe_deck(r, t, arc, p, [&](const std::string& pr) { return pin_deck(t, arc, p, span, pr); },
               {{"s", "", "t_c0", "t_u0", "t_c1", true, "set-up pulse"},
                {"u", "VPIN", "t_u0", "t_f", "t_u0+t_edge*in_rise", false, arc.data + " up (the state)"},
                {"f", "VPIN", "t_f", "t_r", "t_f+ramp_f*(1-in_fall)", false, arc.data + " fall"},
                {"r", "VPIN", "t_r", "t_end", "t_r+ramp_r*in_rise", false, arc.data + " rise"}},
               "pin " + arc.data, probes);
  }
  if (out) out->insert(out->end(), probes.begin(), probes.end());
  try {
    return windows_from(probes);
  } catch (const std::invalid_argument& e) {
    throw std::runtime_error(arc_tag(t, arc) + " pin " + arc.data + ": " + e.what());
  }
}

// ---------------------------------------------------------------- points

CombPoint measure_comb(Runner& r, const Target& t, const cell::ArcSpec& arc, const Windows& w, const cell::Point& p) {
  CombPoint cp;
  const char* edges[2] = {"rise", "fall"};
  const Span span{w.settle(p.load), w.pin()};
  for (int e = 0; e < 2; ++e) {
    const std::string deck = comb_deck(t, arc, p, e == 0, span);
    const std::string tag = point_tag(t, arc, p) + " input " + edges[e];
    const auto out = r.run(deck, tag);
    try {
      ArcRow& a = cp.edge[e];
      a.cell = arc.cell, a.related = arc.related, a.output = arc.output, a.in_edge = edges[e];
      a.slew = p.slew, a.load = p.load;
      need(out.meas, "e_tin");
      judge_input(out.meas, "e", p.slew);
      judge_output(out.meas, "e", t.lv.vdd, a);
      cp.pin[e] = {arc.cell, arc.related, edges[e], p.slew, p.load, judge_pin(out.meas, "e", t.lv.vdd, e == 0)};
    } catch (const Bad& b) {
      throw std::runtime_error(r.keep_failed(deck, out.key, tag + ": " + b.what()));
    }
  }
  return cp;
}

FfPoint measure_ff(Runner& r, const Target& t, const cell::ArcSpec& arc, const Windows& w, const cell::Point& p,
                   bool d_high) {
  const std::string deck = ff_deck(t, arc, p, d_high, {w.settle(p.load), w.pin()});
  const std::string tag = point_tag(t, arc, p) + " " + arc.data + "=" + num(d_high ? t.lv.vdd : 0.0) + "V";
  const auto out = r.run(deck, tag);
  const auto& m = out.meas;
  const double vdd = t.lv.vdd;
  const bool act = active_rise(arc);
  const std::string a_edge = act ? "rise" : "fall", b_edge = act ? "fall" : "rise";
  FfPoint fp;
  std::string stage = "state";
  try {
    // The state the set-up pulse left: the output at one rail through the data edge.
    const double lo = need(m, "s_o_min"), hi = need(m, "s_o_max");
    if (rail_of(lo, vdd) < 0 || rail_of(lo, vdd) != rail_of(hi, vdd))
      throw Bad("output between " + mv(lo) + " and " + mv(hi) + " while the data moved: the set-up pulse left no settled state");
    stage = "data edge";
    judge_input(m, "d", p.slew);
    const double d_cap = judge_pin(m, "d", vdd, d_high);
    stage = "clock " + a_edge + " (active)";
    ArcRow& a = fp.edge;
    a.cell = arc.cell, a.related = arc.related, a.output = arc.output, a.in_edge = a_edge;
    a.slew = p.slew, a.load = p.load;
    need(m, "r_tin");
    judge_input(m, "r", p.slew);
    judge_output(m, "r", vdd, a);
    const double ck_a = judge_pin(m, "r", vdd, act);
    stage = "clock " + b_edge + " (inactive)";
    judge_input(m, "f", p.slew);
    const double f_lo = need(m, "f_o_min"), f_hi = need(m, "f_o_max"), f_end = need(m, "f_o_end");
    const int held = rail_of(need(m, "r_o_end"), vdd);
    if (rail_of(f_lo, vdd) != held || rail_of(f_hi, vdd) != held || rail_of(f_end, vdd) != held)
      throw Bad("output left its rail (between " + mv(f_lo) + " and " + mv(f_hi) + ") on the inactive clock edge");
    const double ck_b = judge_pin(m, "f", vdd, !act);
    // The data pin's charge is measured where the cell samples it: a flop's data edge comes with
    // the clock idle, its master open; a latch's comes here closed (the set-up pulse stored the
    // old level), so its data pin is measured by its D->Q deck instead, open (check_comb.sp with
    // the enable tied open). Measured on DHLx1 TT fresh: D rise 0.489..0.493 fF closed, 0.542..
    // 0.544 fF open; D fall 0.449..0.453 closed, 0.542..0.544 open (the shipped NLDM: 0.557,
    // 0.551 fF).
    if (d_high) {
      fp.pins.push_back({arc.cell, arc.related, "rise", p.slew, p.load, act ? ck_a : ck_b});
      fp.pins.push_back({arc.cell, arc.related, "fall", p.slew, p.load, act ? ck_b : ck_a});
      if (!arc.latch) fp.pins.push_back({arc.cell, arc.data, "rise", p.slew, p.load, d_cap});
    } else if (!arc.latch) {
      fp.pins.push_back({arc.cell, arc.data, "fall", p.slew, p.load, d_cap});
    }
  } catch (const Bad& b) {
    throw std::runtime_error(r.keep_failed(deck, out.key, tag + " " + stage + ": " + b.what()));
  }
  return fp;
}

PinPoint measure_pin(Runner& r, const Target& t, const cell::ArcSpec& arc, const Windows& w, const cell::Point& p) {
  const std::string deck = pin_deck(t, arc, p, {w.settle(p.load), w.pin()});
  const std::string tag = point_tag(t, arc, p) + " pin " + arc.data + " charge";
  const auto out = r.run(deck, tag);
  const auto& m = out.meas;
  const double vdd = t.lv.vdd;
  PinPoint pp;
  std::string stage = "state";
  try {
    // The output holds one rail from the state set-up through every pin edge (the clock idle).
    const double lo = need(m, "o_min"), hi = need(m, "o_max");
    if (rail_of(lo, vdd) < 0 || rail_of(lo, vdd) != rail_of(hi, vdd))
      throw Bad("output between " + mv(lo) + " and " + mv(hi) + " while " + arc.data +
                " moved with the clock idle: not a held state");
    // The pin settled high before its measured fall.
    const double u_end = need(m, "u_i_end");
    const double u_peak = std::max(std::fabs(need(m, "u_i_max")), std::fabs(need(m, "u_i_min")));
    if (!(std::fabs(u_end) <= kCurrentSettled * u_peak))
      throw Bad("pin current " + num(std::fabs(u_end)) + " A when the measured fall begins, over " +
                num(kCurrentSettled * 100) + " % of its peak: the state is not settled");
    stage = arc.data + " fall";
    judge_input(m, "f", p.slew);
    const double fall = judge_pin(m, "f", vdd, false);
    stage = arc.data + " rise";
    judge_input(m, "r", p.slew);
    const double rise = judge_pin(m, "r", vdd, true);
    pp.pin[0] = {arc.cell, arc.data, "rise", p.slew, p.load, rise};
    pp.pin[1] = {arc.cell, arc.data, "fall", p.slew, p.load, fall};
  } catch (const Bad& b) {
    throw std::runtime_error(r.keep_failed(deck, out.key, tag + " " + stage + ": " + b.what()));
  }
  return pp;
}

}  // namespace mural::check
