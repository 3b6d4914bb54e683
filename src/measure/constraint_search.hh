// Search of a setup or hold constraint: the smallest offset at which a flop still passes the
// pushout criterion. Pure: the simulation is a callback, so the search is unit-tested on
// analytic pass/fail functions without ngspice.
//
// Criterion (the "delay pushout" criterion of commercial characterisers, e.g. Cadence
// Liberate's and Synopsys SiliconSmart's default for setup/hold: the constraint is the
// offset at which the clock-to-output delay has grown by a given fraction, 10 % here, over
// its value at a relaxed offset). Why pushout and not "last offset that captures": near
// the capture boundary the flop goes metastable and its clock-to-output delay diverges; a
// constraint at the bare capture boundary would promise a clock-to-output delay that the
// delay tables (measured with relaxed data) do not cover. 10 % bounds that error.
//
// Offset x: setup, the clock's 50 % point minus the data's 50 % point (data first);
// hold, the data's 50 % point minus the clock's (data moves after the clock). A probe at x
// passes when the flop captured (its output reached the new rail and settled) with a delay
// <= (1 + pushout) x the delay at the relaxed offset. Passing is taken to be monotone in x:
// every x above the constraint passes, every x below fails.
#pragma once
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace mural::measure {

struct Probe {
  bool captured = false;  // output reached and settled at its new rail within the window
  double delay = 0;       // clock 50 % to output 50 %, when captured
};

struct SearchSpec {
  double relaxed = 0;      // offset far from the boundary; must capture; its delay is the reference
  double pushout = 0.10;   // pass: delay <= (1 + pushout) x relaxed delay
  double start = 0;        // first offset probed after the relaxed one
  double step = 0;         // first bracketing step (doubles at every further step)
  double lowest = 0;       // no fail at or above this: the bracket cannot be found
  double tol = 0;          // the constraint is known to within tol (final bracket width)
  int max_bracket = 0;     // simulations allowed to bracket (the relaxed one included)
  int max_refine = 0;      // simulations allowed after bracketing
  // Optional floor (NaN: none): the smallest value the constraint may take (a minimum pulse
  // width cannot be narrower than the pulse that still has its transition). With a floor,
  // the first probe after the relaxed one is at the floor (start and lowest are ignored);
  // when it passes, the value is the floor and the result is marked clamped.
  double floor = std::numeric_limits<double>::quiet_NaN();
  // Optional absolute target (NaN: none, the target is (1 + pushout) x the relaxed delay): a
  // probe passes when it captured with a "delay" <= target. A latch's hold (cell/latch.hh)
  // judges the output's disturbance in volts against a fixed fraction of VDD this way; the
  // relaxed probe must pass it.
  double target = std::numeric_limits<double>::quiet_NaN();
  // Optional warm start (NaN: none, the cold search above): `guess` is the value already
  // found at a neighbouring point of the same table (cell/constraint.hh). The warm bracket is
  // [guess - warm, guess + warm] (warm a few tolerances), kept inside (lowest (or the floor),
  // relaxed): its centre is probed first, then the end the centre's result points to (with a
  // lower end at the floor, the floor first: a pass there ends the search, clamped). The
  // bracket held (SearchResult::held) when that end lies on the other side of the boundary.
  // When it does not, the bracket widens on that side by steps 2 warm, 4 warm, ... (doubling),
  // up to the relaxed offset or down to lowest (the floor) at worst; once a probe's g has used
  // half the margin between the relaxed delay and the target, a step goes further when the
  // secant through the last two probes (or, for the second probe, `slope`) puts the root
  // further: half a tolerance past that root, at most four doubling steps beyond the end. The
  // probes of the bracket count against max_bracket.
  double guess = std::numeric_limits<double>::quiet_NaN();
  double warm = 0;
  // Optional shared reference (NaN: none, the relaxed offset is simulated first): the delay
  // already measured at the relaxed offset of another point with the same reference
  // (cell/constraint.hh: the relaxed delay does not depend on the data slew). The target is taken from it and the
  // relaxed offset of this point is simulated only when the bracket widens up to it. With an
  // absolute target it is the relaxed probe's result (which must pass the target).
  double reference = std::numeric_limits<double>::quiet_NaN();
  // Optional (NaN: none): dg/dx near the root at the neighbouring point (its SearchResult::slope),
  // g = delay - target. With it, the centre's g places the second probe.
  double slope = std::numeric_limits<double>::quiet_NaN();
};

struct SearchResult {
  double value = 0;        // smallest passing offset found (the pass end of the final bracket)
  double fail = 0;         // largest failing offset found; value - fail <= tol
  double relaxed = 0;      // the relaxed offset of this point (SearchSpec::relaxed)
  double relaxed_delay = 0, target = 0;
  int bracket_sims = 0, refine_sims = 0;
  bool clamped = false;    // the probe at the floor passed: value = floor, fail undefined (NaN)
  bool warm = false;       // started from SearchSpec::guess
  bool held = false;       // warm, and the warm bracket held (its upper end passed, its lower end failed)
  bool shared = false;     // the reference was SearchSpec::reference (not simulated for this point)
  double slope = std::numeric_limits<double>::quiet_NaN();  // dg/dx across the final bracket (NaN: its
                                                            // failing end did not capture, or clamped)
  int sims() const { return bracket_sims + refine_sims; }
  std::vector<double> probed;  // every offset simulated, in order (relaxed first)
};

// Thrown when the relaxed offset fails, no failing offset is found down to `lowest`
// within max_bracket simulations, or the bracket is not narrowed to tol within max_refine.
// The caller adds cell, arc, corner and the deck of the last probe.
class SearchError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One refinement step: the next offset to probe strictly inside the bracket (lo fails, hi
// passes), from g = delay - target at its ends (lo_g may be +inf: the flop did not capture).
// Regula falsi through the ends when both carry a finite g (lo_g > 0 >= hi_g; the caller's
// Illinois weights halve a kept end's g); else the secant through the two passing samples
// nearest the boundary (`pass`, sorted by offset), never past the middle (near a capture
// boundary g is convex, the secant lands past the root); else, or when `stalled`, the middle.
// Keeps margin x tol from both ends (the middle when the bracket is narrower than 2 margin tol).
struct Sample {
  double x = 0, g = 0;
};
double secant_step(const Sample& lo, const Sample& hi, const std::vector<Sample>& pass, bool stalled, double tol,
                   double margin = 0.95);

// A cold search brackets the constraint by stepping from `start` (or the floor) (down while it
// passes, up while it fails, steps doubling); a warm one from its warm bracket (above). Then it
// narrows the bracket: on g(x) = delay - target (+inf when the flop did not capture), regula
// falsi (Illinois) when both ends carry a delay, the secant through the two passing probes
// nearest the boundary when the failing end has none, bisection when neither applies or the
// bracket did not halve over the last two probes (secant_step). Every probe keeps 0.95 tol from
// the bracket ends (the middle when the bracket is narrower than 1.9 tol), so a good estimate
// ends the search in one or two probes. The value is the passing end of the final bracket.
SearchResult search_constraint(const SearchSpec& spec, const std::function<Probe(double)>& probe);

}  // namespace mural::measure
