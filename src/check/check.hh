// `mural check`: the independent transistor-level reference of issue 6 (item 2).
//
// Each point is one `ngspice -b` process on a deck rendered from decks/check_comb.sp,
// decks/check_ff.sp or (a pin no delay arc toggles) decks/check_pin.sp: the stimulus is a PWL
// whose ramps the deck computes from .param values (slew, slew thresholds, derate), and every
// number is measured by ngspice's own `.meas` with the header's thresholds and derate. This
// file only draws the points, renders the decks, runs ngspice, reads the `.meas` lines of its
// stdout and judges whether the run settled. Nothing here calls the characterisation's
// stimulus or measurement code (src/cell arc.cc, decks/comb_arc.sp, ff_*.sp, edge.ctl,
// ff_pins.ctl, src/measure) or its libngspice session (src/spice/session). Nothing here
// includes src/app: the commands that drive the reference (mural check, mural
// check-constraint) live in src/app/reference.cc.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "kit/temperature.hh"

#include "cell/library.hh"
#include "check/reference.hh"
#include "kit/kit.hh"
#include "liberty/liberty.hh"

namespace mural::check {

// Levels of the corner, from the Liberty header: VDD, temperature, the thresholds as
// fractions of VDD ([0] rise, [1] fall) and slew_derate_from_library. Throws when the header
// lacks any of them (nothing is assumed).
struct Levels {
  double vdd = 0, derate = 0;
  kit::Celsius temp{0.0};
  double in[2] = {0, 0}, out[2] = {0, 0}, lo[2] = {0, 0}, hi[2] = {0, 0};
};
Levels levels_from(const liberty::Header& h);

// N points of one arc, log-uniform inside [first, last] of the index on both axes, each
// coordinate at least kOffIndex (relative) away from every index value, drawn by a
// std::mt19937 seeded from `seed` mixed with fnv1a64(key) (key: cell and arc).
constexpr double kOffIndex = 0.05;
std::vector<cell::Point> sample_points(const cell::Grid& index, int n, unsigned seed, const std::string& key);
bool off_index(double x, const std::vector<double>& index);

// Settle windows, measured by the run (measure_windows below), never typed per cell.
//
// A window is the time an edge owns after its input ramp ends: an edge that switches the
// output (a combinational input edge, a flop's active clock edge, the flop deck's set-up pulse)
// owns `settle`, one that does not (a flop's data edge, its inactive clock edge) owns `pin`.
//
// The rule. Per (cell, arc, corner, scenario) the reference runs its own decks as probes at
// the slowest points of the arc's index: the largest slew at the smallest and the largest
// load, every edge and data level, with every window kProbeWindow long. In each window
// ngspice's .meas gives the last time the output entered the 2 % band of the rail it ends at
// (CROSS=LAST on kRail x VDD from that rail) and the last time the pin current was at
// kCurrentSettled of its peak (CROSS=LAST on +-the highest rung of a ladder of levels at or
// below kCurrentSettled x the peak, all measured in the same run, so the time is never early);
// the later of the two, counted from the 50 % point of the
// window's input ramp (the set-up pulse's: from its end), is the probe's settle time. A probe
// window that ends unsettled fails (no default). Then, counted from the END of the ramp,
//   settle(load) = kSettleMargin x S(load) + kSettleFloor,  S linear in load through
//                  S(l_min) and S(l_max), each the largest switching-edge settle time over the
//                  probes at that load (both edges or data levels);
//   pin          = kSettleMargin x P + kSettleFloor,  P the largest non-switching settle time.
// Why the largest slew covers the others: the ramp ends after its 50 % point, and the time
// from that point to a settled output (delay plus tail) grows with the slew. Measured on
// INVx1 TT fresh, 46.08 fF, input fall: 657 ps from the 50 % point at 5 ps, 771 ps at 320 ps.
// Every point measured later is still judged settled by its own measures, or fails.
// 2.5 ns: the slowest settle measured, from the ramp's 50 % point, is 0.8 ns (DFFLQNx2 TT
// fresh, 320 ps, 92 fF); an unsettled probe fails rather than being cut short.
constexpr double kProbeWindow = 2.5e-9;
constexpr double kSettleMargin = 1.5, kSettleFloor = 50e-12;

// One probe window's settle time from its reference point (0 when it was settled then).
struct Probe {
  double slew = 0, load = 0;
  bool switching = true;  // the edge switched (or may switch) the output
  double settle = 0;      // s
  std::string what;       // "input rise", "D=0.7V clock fall", ...: for the report
};
struct Windows {
  double load_lo = 0, load_hi = 0;  // F, the probed loads
  double s_lo = 0, s_hi = 0;        // s, S at load_lo and load_hi
  double p = 0;                     // s, P
  double settle(double load) const;  // s, the rule above
  double pin() const;                // s
};
// The rule applied to a set of probes (pure; throws when the probes lack either load).
Windows windows_from(const std::vector<Probe>& probes);
// The deck windows the probes themselves run with.
struct Span {
  double settle = 0, pin = 0;
};
// Judging a window: the output is within kRail x VDD of a rail, the pin current within
// kCurrentSettled of its peak in the window.
constexpr double kRail = 0.02, kCurrentSettled = 0.02;

// Numerics of every reference deck: reltol 1e-4, abstol 1e-11 and maximum step
// min(kStepCap, ramp / 20) (the decks say why).
constexpr double kStepCap = 1e-12;

// Runs decks as separate `ngspice -b` processes (one thread each, via .spiceinit), with a
// cache of their `.meas` results keyed by the deck, the .spiceinit, ngspice's version and the
// bytes of bsimcmg.osdi. dir is <run>/check: work/, cache/ and failed/ live under it.
class Runner {
 public:
  Runner(const kit::Kit& kit, std::string dir);
  ~Runner();  // removes work/ when nothing is left in it
  struct Out {
    std::map<std::string, double> meas;  // every .meas that succeeded, SI
    double cpu_s = 0;                     // user + system CPU of the ngspice process (of the original run when cached)
    bool cached = false;
    std::string key;                      // 16 hex digits
  };
  // Runs a deck (or returns the cached result). Throws std::runtime_error, prefixed by tag,
  // when ngspice fails, reports an error or prints no measurements; the deck is then kept.
  Out run(const std::string& deck, const std::string& tag);
  // Keeps deck, .spiceinit, ngspice's output and the message under failed/<key>/ and returns
  // the message with "[deck <key>]" and the kept path appended.
  std::string keep_failed(const std::string& deck, const std::string& key, const std::string& message) const;
  std::string key(const std::string& deck) const;
  const std::string& version() const { return version_; }
  const std::string& spiceinit() const { return spiceinit_; }
  int runs = 0, hits = 0;
  std::vector<double> cpu;  // CPU-s of each run executed in this process (not cache hits)

 private:
  std::string dir_, spiceinit_, version_, osdi_digest_;
};

// Parses the `.meas` results of an ngspice batch run: "name = value" lines after
// "Measurements for Transient Analysis"; "failed" results are left out.
std::map<std::string, double> parse_measures(const std::string& stdout_text);

// A cell as the reference runs it: its netlist with the ageing shift already applied, the
// levels of its corner, and the corner's model card (kit.model_card(corner)).
struct Target {
  const kit::Kit& kit;
  kit::CellNetlist net;
  Levels lv;
  std::string corner, scenario;
};

// "cell C arc A->Y corner K scenario S": the start of every error of the reference.
std::string arc_tag(const Target& t, const cell::ArcSpec& arc);

// The settle windows of one delay arc (combinational or clock edge) at the target's corner and
// scenario, by the probes of the rule above, at the corners of `index`. Throws (the deck kept)
// naming cell, arc, corner and scenario when a probe fails or never settles. `probes`, when
// given, receives every probe window (for the report).
Windows measure_windows(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Grid& index,
                        std::vector<Probe>* probes = nullptr);

// One combinational point: both input edges of the arc's related pin (one deck each, each
// from the operating point with the input at its starting level).
struct CombPoint {
  ArcRow edge[2];  // [input rise, input fall]
  PinRow pin[2];
};
CombPoint measure_comb(Runner& r, const Target& t, const cell::ArcSpec& arc, const Windows& w, const cell::Point& p);

// One flop point at one data level: the measured (active) clock edge, and the pin rows of the
// run (d_high: both clock edges and the data rise; d low: the data fall). A latch's data pin is
// not among them (measured closed here; its D->Q deck measures it open, where it samples).
struct FfPoint {
  ArcRow edge;
  std::vector<PinRow> pins;
};
FfPoint measure_ff(Runner& r, const Target& t, const cell::ArcSpec& arc, const Windows& w, const cell::Point& p,
                   bool d_high);

// The rendered decks (exposed for the tests), with the windows of a point (w.settle(load),
// w.pin()) or any others (the probes). `probe`: extra .meas lines, appended to the deck.
std::string comb_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool rising, const Span& span,
                      const std::string& probe = "");
std::string ff_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool d_high, const Span& span,
                    const std::string& probe = "");
// ---------------------------------------------------------------- inputs no delay arc toggles
//
// A pin that no delay arc toggles (neither a delay arc's related pin nor a clock-edge arc's data
// pin) but a setup/hold arc constrains (a scan flop's SE and SI) gets its pin rows from its own
// deck, decks/check_pin.sp: the flop, from every node at 0 V, clocked once (a set-up pulse with
// the pin low), then, with the clock idle (the master open, sampling it), the pin goes up to
// VDD, falls and rises; each measured edge's charge through the pin's source over its window,
// over VDD (as check_ff.sp measures the data pin, whose charge is measured with the clock idle
// too). The other inputs hold the pin's first sensitising state, ArcSpec::states.front() (the
// catalogue's: the state the characterisation measures it in). The output must hold its rail
// through every pin edge.
//
// The constraint arcs of those pins, one per pin (the first of spec.constraints constraining
// it), in that order. Throws std::logic_error naming the cell when such a pin is constrained
// only by a latch's arc (no deck here for it) or its state leaves an input undriven.
std::vector<cell::ArcSpec> charge_pin_arcs(const cell::CellSpec& spec);
// The state a pin deck holds the other inputs in: arc.states.front(), or arc.ties when the arc
// lists no states.
const std::map<std::string, int>& pin_state(const cell::ArcSpec& arc);
// The settle windows of a pin deck, by the rule above applied to probes of the pin deck itself
// (largest slew of `index`, its smallest and largest load): the set-up pulse's window is a
// switching one, the pin's edges (up, fall, rise) non-switching ones.
Windows measure_pin_windows(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Grid& index,
                            std::vector<Probe>* probes = nullptr);
// One point of a pin: its rows [rise, fall] (cell, arc.data, edge, slew, load, cap).
struct PinPoint {
  PinRow pin[2];
};
PinPoint measure_pin(Runner& r, const Target& t, const cell::ArcSpec& arc, const Windows& w, const cell::Point& p);
std::string pin_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, const Span& span,
                     const std::string& probe = "");

// DC sources holding every input the arc does not toggle at its tie level (ArcSpec::ties):
// "V<pin> <pin> 0 DC <level>" lines. Throws for a level other than 0 or 1.
std::string tie_lines(const cell::ArcSpec& arc, double vdd);

}  // namespace mural::check
