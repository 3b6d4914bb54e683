// `mural check`: the independent transistor-level reference of issue 6 (item 2).
//
// Each point is one `ngspice -b` process on a deck rendered from decks/check_comb.sp or
// decks/check_ff.sp: the stimulus is a PWL whose ramps the deck computes from .param values
// (slew, slew thresholds, derate), and every number is measured by ngspice's own `.meas`
// with the header's thresholds and derate. This file only draws the points, renders the
// decks, runs ngspice, reads the `.meas` lines of its stdout and judges whether the run
// settled. Nothing here calls the characterisation's stimulus or measurement code (src/cell
// arc.cc, decks/comb_arc.sp, ff_*.sp, edge.ctl, ff_pins.ctl, src/measure) or its libngspice
// session (src/spice/session).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "kit/temperature.hh"

#include "app/commands.hh"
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

// Settle windows of a cell, measured on the kit (wc_10y, slew 320 ps, the largest load): an
// edge that switches the output is given base + per_farad x load after its ramp; an edge
// that does not (flop: data edge, falling clock) pin after its ramp. Throws for a cell
// without measured windows.
struct Windows {
  double base, per_farad, pin;
};
const Windows& windows(const std::string& cell);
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

// A cell as the reference runs it: its netlist with the ageing shift already applied.
struct Target {
  const kit::Kit& kit;
  kit::CellNetlist net;
  Levels lv;
  std::string corner, scenario;
};

// One combinational point: both input edges of the arc's related pin (one deck each, each
// from the operating point with the input at its starting level).
struct CombPoint {
  ArcRow edge[2];  // [input rise, input fall]
  PinRow pin[2];
};
CombPoint measure_comb(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Point& p);

// One flop point at one data level: the measured clock edge, and the pin rows of the run
// (d_high: clock rise, clock fall, data rise; d low: data fall).
struct FfPoint {
  ArcRow edge;
  std::vector<PinRow> pins;
};
FfPoint measure_ff(Runner& r, const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool d_high);

// The rendered decks (exposed for the tests).
std::string comb_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool rising);
std::string ff_deck(const Target& t, const cell::ArcSpec& arc, const cell::Point& p, bool d_high);

}  // namespace mural::check

namespace mural::ageing {
struct Scenario;
}
namespace mural::app {
struct Env;
struct ArcRun;
// mural check --run DIR [--kit K] --cell C --scenario S --points N [--seed X]
int cmd_check(const Options& o);
// The reference commands' common options: --points (1..100000) and --seed (the project's seed
// when absent), whole decimal numbers.
struct PointsSeed {
  int points = 0;
  unsigned seed = 0;
};
PointsSeed points_and_seed(const Options& o);
// The cell as the reference runs it in a scenario: the levels of the shipped header and the
// kit netlist with the scenario's NBTI shift on every pMOS gate (the characterisation's dVth,
// none when fresh); `dv` receives that shift.
check::Target reference_target(Env& env, const ArcRun& a, const ageing::Scenario& s, double& dv);
}  // namespace mural::app
