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
#include <iostream>
#include <random>
#include <sstream>
#include <stdexcept>

#include "app/common.hh"
#include "deck/template.hh"
#include "spice/batch.hh"
#include "spice/cache.hh"  // fnv1a64 only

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

deck::Vars common_vars(const Target& t, const cell::ArcSpec& arc, const cell::Point& p) {
  const Levels& lv = t.lv;
  const Windows& w = windows(arc.cell);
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
          {"settle", num(w.base + w.per_farad * p.load)},
          {"step_cap", num(kStepCap)},
          {"models", t.kit.model_card(t.corner)},
          {"subckt", t.net.text()},
          {"ports", join(t.net.ports)}};
}

std::string point_tag(const Target& t, const cell::ArcSpec& arc, const cell::Point& p) {
  std::ostringstream o;
  o << "cell " << arc.cell << " arc " << arc.name() << " corner " << t.corner << " scenario " << t.scenario << " slew "
    << p.slew * 1e12 << "ps load " << p.load * 1e15 << "fF";
  return o.str();
}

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

const Windows& windows(const std::string& cell) {
  // Measured on the kit at wc_10y, slew 320 ps and the largest load of the index: the output
  // within 1 % of its rail after (past the ramp) INVx1 1.18 ns at 46 fF, NAND2xp33 and
  // NOR2xp33 1.7 ns at 23 fF, DFFHQNx1 0.92 ns at 46 fF (QN rising); the windows below leave
  // a margin on top, and every run is judged settled or fails. BUFx2_ASAP7_75t_R (its index
  // goes to 92.16 fF): fresh, 0.615 ns rising and 0.452 ns falling at 92.16 fF; 150 ps +
  // 15 ps/fF gives 1.53 ns there, room for the aged pull-up.
  static const std::map<std::string, Windows> all{
      {"INVx1_ASAP7_75t_R", {150e-12, 30e-12 / 1e-15, 150e-12}},
      {"BUFx2_ASAP7_75t_R", {150e-12, 15e-12 / 1e-15, 150e-12}},
      {"NAND2xp33_ASAP7_75t_R", {150e-12, 80e-12 / 1e-15, 150e-12}},
      {"NOR2xp33_ASAP7_75t_R", {150e-12, 80e-12 / 1e-15, 150e-12}},
      {"DFFHQNx1_ASAP7_75t_R", {150e-12, 25e-12 / 1e-15, 150e-12}}};
  auto it = all.find(cell);
  if (it == all.end()) throw std::invalid_argument("no settle windows measured for cell " + cell);
  return it->second;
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
  osdi_digest_ = hex(spice::fnv1a64(app::read_file(kit.osdi())));
  fs::create_directories(dir_ + "/work");
  const std::string probe = dir_ + "/work/version." + std::to_string(getpid());
  fs::create_directories(probe);
  const auto p = spice::run_ngspice(probe, {"-v"}, "out", "err", kCpuLimitS);
  const std::string text = app::read_file(probe + "/out");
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
  app::write_file(d + "/deck.sp", deck);
  app::write_file(d + "/.spiceinit", spiceinit_);
  const std::string msg = message + " [deck " + key + "]; deck kept at " + d + "/deck.sp (cd there; ngspice -b deck.sp)";
  app::write_file(d + "/error.txt", msg + "\n");
  return msg;
}

Runner::Out Runner::run(const std::string& deck, const std::string& tag) {
  Out o;
  o.key = key(deck);
  const std::string cache_path = dir_ + "/cache/" + o.key + ".out";
  if (fs::exists(cache_path)) {
    if (decode(app::read_file(cache_path), o)) {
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
  app::write_file(work + "/deck.sp", deck);
  app::write_file(work + "/.spiceinit", spiceinit_);
  const auto p = spice::run_ngspice(work, {"-b", "deck.sp"}, "ngspice.out", "ngspice.err", kCpuLimitS);
  ++runs;
  cpu.push_back(p.cpu_s);
  o.cpu_s = p.cpu_s;
  const std::string out = app::read_file(work + "/ngspice.out"), err = app::read_file(work + "/ngspice.err");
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
  app::write_file(cache_path, encode(o));  // whole file or nothing (temp file, then rename)
  return o;
}

// ---------------------------------------------------------------- decks and points

std::string comb_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool rising) {
  if (arc.kind != cell::Kind::Combinational) throw std::logic_error("comb_deck: " + arc.name() + " is not combinational");
  auto v = common_vars(t, arc, p);
  std::string ties;
  for (auto& [pin, level] : arc.ties) {
    if (level != 0 && level != 1) throw std::logic_error("tie level of " + pin + " is not 0 or 1");
    ties += "V" + pin + " " + pin + " 0 DC " + num(level ? t.lv.vdd : 0.0) + "\n";
  }
  v["ties"] = ties;
  v["rising"] = rising ? "1" : "0";
  v["in_edge"] = rising ? "rise" : "fall";
  return deck::render_file("check_comb.sp", v);
}

std::string ff_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool d_high) {
  if (arc.kind != cell::Kind::ClockEdge || arc.data.empty())
    throw std::logic_error("ff_deck: " + arc.name() + " is not a rising_edge arc with a data pin");
  auto v = common_vars(t, arc, p);
  v["data"] = arc.data;
  v["timing_type"] = arc.timing_type;
  v["d_level"] = num(d_high ? t.lv.vdd : 0.0);
  v["d_prev"] = num(d_high ? 0.0 : t.lv.vdd);
  v["pin_settle"] = num(windows(arc.cell).pin);
  return deck::render_file("check_ff.sp", v);
}

CombPoint measure_comb(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Point& p) {
  CombPoint cp;
  const char* edges[2] = {"rise", "fall"};
  for (int e = 0; e < 2; ++e) {
    const std::string deck = comb_deck(t, arc, p, e == 0);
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

FfPoint measure_ff(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool d_high) {
  const std::string deck = ff_deck(t, arc, p, d_high);
  const std::string tag = point_tag(t, arc, p) + " " + arc.data + "=" + num(d_high ? t.lv.vdd : 0.0) + "V";
  const auto out = r.run(deck, tag);
  const auto& m = out.meas;
  const double vdd = t.lv.vdd;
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
    stage = "clock rise";
    ArcRow& a = fp.edge;
    a.cell = arc.cell, a.related = arc.related, a.output = arc.output, a.in_edge = "rise";
    a.slew = p.slew, a.load = p.load;
    need(m, "r_tin");
    judge_input(m, "r", p.slew);
    judge_output(m, "r", vdd, a);
    const double ck_rise = judge_pin(m, "r", vdd, true);
    stage = "clock fall";
    judge_input(m, "f", p.slew);
    const double f_lo = need(m, "f_o_min"), f_hi = need(m, "f_o_max"), f_end = need(m, "f_o_end");
    const int held = rail_of(need(m, "r_o_end"), vdd);
    if (rail_of(f_lo, vdd) != held || rail_of(f_hi, vdd) != held || rail_of(f_end, vdd) != held)
      throw Bad("output left its rail (between " + mv(f_lo) + " and " + mv(f_hi) + ") on the falling clock edge");
    const double ck_fall = judge_pin(m, "f", vdd, false);
    if (d_high) {
      fp.pins.push_back({arc.cell, arc.related, "rise", p.slew, p.load, ck_rise});
      fp.pins.push_back({arc.cell, arc.related, "fall", p.slew, p.load, ck_fall});
      fp.pins.push_back({arc.cell, arc.data, "rise", p.slew, p.load, d_cap});
    } else {
      fp.pins.push_back({arc.cell, arc.data, "fall", p.slew, p.load, d_cap});
    }
  } catch (const Bad& b) {
    throw std::runtime_error(r.keep_failed(deck, out.key, tag + " " + stage + ": " + b.what()));
  }
  return fp;
}

}  // namespace mural::check

// ---------------------------------------------------------------- command

namespace mural::app {

PointsSeed points_and_seed(const Options& o) {
  PointsSeed p;
  p.points = static_cast<int>(whole_number("points", need(o, "points"), 1, 100000));
  p.seed = o.count("seed") ? static_cast<unsigned>(whole_number("seed", o.at("seed"), 0, 0xffffffffUL)) : kSeed;
  return p;
}

check::Target reference_target(Env& env, const ArcRun& a, const ageing::Scenario& s, double& dv) {
  const cell::Corner c = cell::corner_from(a.header, a.corner);
  dv = 0;
  if (!s.condition.empty()) {  // fresh has no shift; an aged scenario takes the characterisation's
    env.start_spice();
    dv = dvth_for(device_facts(env, c, nullptr), c, s);
  }
  const kit::CellNetlist fresh = env.kit.cell(a.spec.name);
  return {env.kit, kit::apply(fresh, ageing_edits(fresh, dv)), check::levels_from(a.header), a.corner, s.name};
}

int cmd_check(const Options& o) {
  Env env(o);
  const std::string cell_name = need(o, "cell");
  const auto& scen = scenario(need(o, "scenario"));
  const auto [points, seed] = points_and_seed(o);
  ArcRun a = prepare(cell_name);
  double dv = 0;
  const check::Target t = reference_target(env, a, scen, dv);
  check::Runner runner(env.kit, env.run + "/check");

  check::Reference ref;
  char dvs[32];
  std::snprintf(dvs, sizeof dvs, "%.9g", dv * 1e3);
  ref.header = {{"cell", cell_name},
                {"corner", a.corner},
                {"scenario", scen.name},
                {"dvth_mv", dvs},
                {"points", std::to_string(points)},
                {"seed", std::to_string(seed)},
                {"netlist", env.kit.netlist_path()},
                {"osdi", env.kit.osdi()},
                {"ngspice", runner.version()},
                {"numerics", "reltol=1e-4,abstol=1e-11"},
                {"max_step", "min(1ps,ramp/20)"},
                {"decks", a.spec.ff ? "check_ff.sp" : "check_comb.sp"}};
  for (size_t i = 0; i < a.spec.arcs.size(); ++i) {
    const auto& arc = a.spec.arcs[i];
    const auto pts = check::sample_points(a.grids.at(i), points, seed, cell_name + " " + arc.name());
    for (auto& p : pts) {
      if (arc.kind == cell::Kind::Combinational) {
        const auto cp = check::measure_comb(runner, t, arc, p);
        for (int e = 0; e < 2; ++e) ref.arcs.push_back(cp.edge[e]), ref.pins.push_back(cp.pin[e]);
      } else {
        for (bool d_high : {true, false}) {
          const auto fp = check::measure_ff(runner, t, arc, p, d_high);
          ref.arcs.push_back(fp.edge);
          ref.pins.insert(ref.pins.end(), fp.pins.begin(), fp.pins.end());
        }
      }
    }
  }
  const std::string out = check::reference_path(env.run, cell_name, a.corner, scen.name);
  write_file(out, check::to_text(ref));
  check::read_reference(out);  // what is judged later is the file: it must read back
  double sum = 0, worst = 0;
  for (double x : runner.cpu) sum += x, worst = std::max(worst, x);
  std::cout << "wrote " << out << " (dVth " << dv * 1e3 << " mV): " << ref.arcs.size() << " arc rows, " << ref.pins.size()
            << " pin rows; " << runner.runs + runner.hits << " ngspice decks, " << runner.hits << " from cache";
  if (runner.runs)
    std::cout << "; CPU-s per run " << sum / runner.runs << " (max " << worst << ", total " << sum << ")";
  std::cout << "\n";
  return 0;
}

}  // namespace mural::app
