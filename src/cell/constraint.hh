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
#include <map>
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
// slew, smallest first. A point's search starts from the values already found at its
// neighbours of the same table: along the data slew (the previous data slew of its row), or
// for a row's first point along the clock slew (the same data slew in the previous row). The
// guess is the neighbour's value moved by what the table did one step before:
//  - inside the table (both a previous data slew and a previous row), one of three rules:
//    the neighbour's value plus the change the previous row saw between the same two data
//    slews, v(i-1, j) + v(i, j-1) - v(i-1, j-1); that plus the change of that change one data
//    slew back, or one row back (second differences); the rule taken is the one that would
//    have guessed the neighbour (i-1, j) best;
//  - on the table's first row or first column (only one direction known): extrapolated along
//    that line from the neighbour and the points before it: quadratic in the index with two
//    before it, linear in the slew with one, the neighbour's value alone with none.
// (Measured on main's values at TT fresh, inside the tables of DFFHQNx1, DFFLQNx2, DHLx1 and
// DLLx1: the first rule alone misses by 0.09-0.19 ps median, 0.61-1.13 ps at the 90th
// percentile; the choice among the three by 0.08-0.13 / 0.31-0.70 ps; along a line the
// quadratic rule by 0.5-0.8 ps median, the neighbour's value alone by 5.6 ps on DFFLQNx2.)
// The warm bracket is guess +- kWarm x tol (kWarmLine x tol along a line, where the guesses
// miss by more); measure/constraint_search.hh widens it by doubling when it does not hold. Points that are not a full grid (mural sens' seeded sample)
// are searched cold, in their order.
constexpr double kWarm = 1.0;       // half width of the warm bracket, in tolerances
constexpr double kWarmLine = 3.0;   // the same for a guess extrapolated along one line (first row or column)
constexpr int kMaxWarmBracket = 12;  // simulations allowed to bracket a warm search (reference included)
// A guess: sum of weight x value over points searched before.
using Terms = std::vector<std::pair<int, double>>;
struct PlanStep {
  size_t point = 0;    // index into the points
  int neighbour = -1;  // the point whose value warm-starts this one (-1: cold)
  // Candidate rules: the guess at this point, and the same rule's guess at the neighbour
  // (empty: it cannot be judged there). The first is taken unless another judged better.
  std::vector<std::pair<Terms, Terms>> rules;
  bool line = false;  // the guess is an extrapolation along one line: the wider warm bracket
};
// The guess of a step from the values found so far (indexed like the points).
double plan_guess(const PlanStep& st, const std::vector<double>& values);
std::vector<PlanStep> search_plan(const std::vector<ConstraintPoint>& pts, bool warm);

// The searches of one table in plan order. `spec_of` gives a point's search settings; `ref_of`
// the key of the relaxed reference the point shares ("": its own, simulated); `run` runs one
// search (cell::search_capture with the point's probe). The first search of a key simulates
// the relaxed offset, the later ones take its delay as SearchSpec::reference. `book` holds the
// references by key (Context::references: shared with the cell's other tables; null: this
// table's own). `seed` (optional, warm only): the same points already searched for another
// sensitising state of the same table; the plan's first point (otherwise cold) starts from its
// value there. Returns the results in the order of `pts`.
std::vector<measure::SearchResult> search_table(
    const std::vector<ConstraintPoint>& pts, bool warm,
    const std::function<measure::SearchSpec(const ConstraintPoint&)>& spec_of,
    const std::function<std::string(const ConstraintPoint&)>& ref_of,
    const std::function<measure::SearchResult(const measure::SearchSpec&, const ConstraintPoint&)>& run,
    const std::vector<measure::SearchResult>* seed = nullptr, std::map<std::string, double>* book = nullptr);
// Sets a warm start on `spec`: the guess (not below a floor), the neighbour's slope, the warm
// bracket's half width (kWarm x tol, kWarmLine x tol for a guess along one line) and the
// bracket cap (kMaxWarmBracket).
void warm_start(measure::SearchSpec& spec, double guess, double slope, bool line = false);
// The relaxed reference of a flop (CLK->output with the data edge far away, or a pulse's flat
// part 300 ps): one per clock slew, load, output edge and input levels at the capturing edge
// (the sensitising state and the captured data level). Measured on DFFLQNx2 TT fresh (main's
// run): at each clock slew the relaxed delays of every data slew of setup and hold and of the
// pulse-width searches with the same output edge agree within 0.02 ps (the numerics bound is
// max(0.1 ps, 0.2 %)). So the setup, hold and pulse-width tables of a flop share them.
std::string flop_reference_key(const ArcSpec& a, Edge out, double captured, double clock_slew, double load);

// Every point of one kind and data edge, on one circuit; `load` on the output. Throws
// spice::SimError naming cell, arc, corner, scenario, point and the deck of the last probe.
// `tol` > 0 replaces the search's tolerance (0.1 ps): mural sens extracts its sensitivities
// from values searched to 0.01 ps (a 0.1 ps quantum, divided by a 10 mV shift, is noise).
// `warm`: warm starts and the row's shared relaxed reference (above); false: every point a
// cold search with its own relaxed probe, as before issue 21 (mural sens). `seed`: the same
// points searched in another sensitising state (search_table).
std::vector<ConstraintValue> simulate_constraint(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                                 ConstraintKind kind, Edge data,
                                                 const std::vector<ConstraintPoint>& pts, double load, double tol = 0,
                                                 bool warm = true, const std::vector<ConstraintValue>* seed = nullptr);

}  // namespace mural::cell
