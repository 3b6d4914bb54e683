// Setup and hold constraints of a flop, by the pushout criterion of
// measure/constraint_search.hh (10 % CLK->output pushout over a relaxed offset). Written
// for a rising-edge flop below; a falling-edge flop (ArcSpec::active = Fall) is the same with
// "CLK rises" read as "CLK makes its active edge" (falls), every offset measured from that
// edge's input threshold, and the clock idle high.
//
//  setup, data rising (rise_constraint): D=0 stored 0; D rises, CLK rises `offset` later
//    (50 % to 50 %); the flop must capture 1 (QN falls) with delay <= 1.1 x relaxed.
//  setup, data falling (fall_constraint): D=1 stored 1; D falls, then CLK; QN must rise.
//  hold, data rising (rise_constraint): D=0 stored 1; CLK rises, D rises `offset` after
//    it; the flop must keep the 0 it captured at the clock (QN rises, settles, in time).
//  hold, data falling (fall_constraint): D=1 stored 0; CLK rises, D falls after it; QN falls.
//
// Relaxed offset: the data ramp ends kRelaxedGap (300 ps) before the clock ramp starts
// (setup), or starts kRelaxedGap after the clock ramp ends (hold); its CLK->output delay is
// the reference. Every probe is one transient on a circuit parsed once per (cell, scenario,
// kind, data edge): ff_init.sp settles the state, ff_arc.sp holds it by .ic, and
// decks/capture.ctl alters the load and both sources per probe (run_capture below, shared with
// the minimum pulse width of cell/mpw.hh).
#pragma once
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "cell/arc.hh"
#include "measure/constraint_search.hh"

namespace mural::cell {

enum class ConstraintKind { Setup, Hold };
inline const char* name(ConstraintKind k) { return k == ConstraintKind::Setup ? "setup" : "hold"; }

constexpr double kRelaxedGap = 300e-12;
// A probe that has not captured and settled kFailWindow x target after the clock's 50 %
// point fails (target = 1.1 x relaxed delay); the relaxed probe itself gets the edge jobs'
// 5 ns window.
constexpr double kFailWindow = 2.0;

struct ConstraintPoint {
  double constrained = 0;  // s, data (D) transition: index_1 of the shipped constraint table
  double related = 0;      // s, clock transition: index_2
};

struct ConstraintValue {
  ConstraintPoint p;
  ConstraintKind kind = ConstraintKind::Setup;
  Edge data = Edge::Rise;
  measure::SearchResult search;  // value, fail, relaxed delay, simulations
};

// The search's settings for one point (shared with the tests).
measure::SearchSpec constraint_spec(const Context& ctx, Edge active, ConstraintKind kind, Edge data,
                                    const ConstraintPoint& p);

// The circuit of one kind and data edge (state set by decks/ff_init.sp, held by .ic).
FfCircuit constraint_circuit(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, ConstraintKind kind,
                             Edge data);
// "cell C arc D vs CLK (setup_rising) corner TT scenario S setup data rise data slew ..."
// (setup_falling, hold_falling for a falling-edge flop)
std::string constraint_tag(const Context& ctx, const ArcSpec& a, ConstraintKind kind, Edge data,
                           const ConstraintPoint& p);
// One probe (one transient) at `offset`: captured and settled before tstop = clock 50 % +
// `window`, and the CLK->output delay. `last`, when given, receives the job run.
measure::Probe probe_constraint(const Context& ctx, const ArcSpec& a, const FfCircuit& ff, ConstraintKind kind,
                                Edge data, const ConstraintPoint& p, double load, double offset, double window,
                                spice::Job* last = nullptr);
// One capture probe on a flop circuit held in its state (decks/capture.ctl), shared by the
// setup/hold and the pulse-width probes: `sources` are the alter lines of the data and clock
// sources. The run stops once the output is within 2 % of VDD of its new rail after t_last +
// the charge window and before until = max(that + the charge window, t_edge50 + window) (the
// run goes on a little past `until`, so no stop falls on its last point). Judged: the output
// at its old rail at t_first and still there at t_edge, when the measured clock edge begins;
// captured = the stop fired; delay = the clock's input threshold of its active edge (a.active)
// after t_edge to the output's threshold. A run that breaks these throws spice::SimError naming `tag` and the deck.
struct Capture {
  std::string sources;
  double t_first = 0;   // the first ramp begins
  double t_edge = 0;    // the measured clock edge begins
  double t_edge50 = 0;  // its input-threshold crossing
  double t_last = 0;    // the last ramp ends
  double min_ramp = 0;  // the shortest ramp (the step cap)
};
measure::Probe run_capture(const Context& ctx, const ArcSpec& a, const FfCircuit& ff, const Capture& cap, double load,
                           double window, const std::string& tag, spice::Job* last);
// One point's search: `probe(x, window, last)` runs the probe at x; the relaxed probe gets the
// edge jobs' 5 ns window, every later one kFailWindow x the target. A search error becomes a
// spice::SimError naming `tag` and keeping the last probe's deck.
measure::SearchResult search_capture(const Context& ctx, const measure::SearchSpec& spec, const std::string& tag,
                                     const std::function<measure::Probe(double, double, spice::Job*)>& probe);

// Warm starts (issue 21). The points of a table that is a full grid (every data slew x every
// clock slew) are searched row by row, a row being one clock slew, and within a row by data
// slew, smallest first. A point's search starts from the value already found at its
// neighbour of the same table: the previous data slew of its row, or for a row's first point
// the same data slew in the previous row (the table's very first point is a cold search). The
// warm bracket is guess +- kWarm x tol; measure/constraint_search.hh widens it by doubling
// when it does not hold. Points that are not a full grid (mural sens' seeded sample) are
// searched cold, in their order.
constexpr double kWarm = 1.5;        // half width of the warm bracket, in tolerances
constexpr int kMaxWarmBracket = 12;  // simulations allowed to bracket a warm search (reference included)
struct PlanStep {
  size_t point = 0;    // index into the points
  int neighbour = -1;  // the point whose value warm-starts this one (-1: cold)
};
std::vector<PlanStep> search_plan(const std::vector<ConstraintPoint>& pts, bool warm);

// The searches of one table in plan order. `spec_of` gives a point's search settings; `row_of`
// the row whose relaxed reference the point shares (NaN: its own, simulated); `run` runs one
// search (cell::search_capture with the point's probe). The first search of a row simulates
// the relaxed offset, the others take its delay as SearchSpec::reference. Returns the results
// in the order of `pts`.
std::vector<measure::SearchResult> search_table(
    const std::vector<ConstraintPoint>& pts, bool warm,
    const std::function<measure::SearchSpec(const ConstraintPoint&)>& spec_of,
    const std::function<double(const ConstraintPoint&)>& row_of,
    const std::function<measure::SearchResult(const measure::SearchSpec&, const ConstraintPoint&)>& run);

// Every point of one kind and data edge, on one circuit; `load` on the output. Throws
// spice::SimError naming cell, arc, corner, scenario, point and the deck of the last probe.
// `tol` > 0 replaces the search's tolerance (0.1 ps): mural sens extracts its sensitivities
// from values searched to 0.01 ps (a 0.1 ps quantum, divided by a 10 mV shift, is noise).
// `warm`: warm starts and the row's shared relaxed reference (above); false: every point a
// cold search with its own relaxed probe, as before issue 21 (mural sens).
std::vector<ConstraintValue> simulate_constraint(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                                 ConstraintKind kind, Edge data,
                                                 const std::vector<ConstraintPoint>& pts, double load, double tol = 0,
                                                 bool warm = true);

}  // namespace mural::cell
