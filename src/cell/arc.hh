// Timing arcs of a cell, measured by transient runs of its ngspice-ready netlist.
#pragma once
#include <array>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.hh"
#include "kit/temperature.hh"
#include "measure/waveform.hh"
#include "spice/cache.hh"

namespace mural::cell {

using measure::Edge;
constexpr std::array<Edge, 2> kEdges{Edge::Rise, Edge::Fall};
inline int idx(Edge e) { return e == Edge::Rise ? 0 : 1; }

// Corner and measurement thresholds, read from the shipped Liberty header of the corner.
struct Corner {
  std::string name;               // "TT"
  double vdd = 0;                 // nom_voltage
  kit::Celsius temp{0.0};         // nom_temperature
  double in_th[2] = {0, 0};       // input_threshold_pct_{rise,fall} / 100
  double out_th[2] = {0, 0};      // output_threshold_pct_{rise,fall} / 100
  double slew_lo[2] = {0, 0};     // slew_lower_threshold_pct_{rise,fall} / 100
  double slew_hi[2] = {0, 0};     // slew_upper_threshold_pct_{rise,fall} / 100
  double derate = 1;              // slew_derate_from_library
};

// Arc kinds, derived from the catalogue's pin roles and logic (cell/library.cc):
//   Combinational  input -> output of a cell without state
//   ClockEdge      clock -> output of a flop (rising_edge / falling_edge by `active`)
//   SetupHold      a data-like pin (data, scan_in, scan_enable) against the active clock edge
//   MinPulseWidth  the clock's high and low pulses (a latch: only the pulse that opens and
//                  closes it)
//   LatchSetupHold the data pin of a latch against its closing edge (setup_<closing edge>,
//                  hold_<closing edge>)
// A latch's transparent D->Q arc is a Combinational arc with the enable tied at its open level;
// its CLK->Q arc is a ClockEdge arc on the opening edge. Room for clear/preset and
// recovery/removal (issue 16).
enum class Kind { Combinational, ClockEdge, SetupHold, MinPulseWidth, LatchSetupHold };
// Every kind, for the registry (cell/kinds/kind.hh) and its tests.
constexpr std::array<Kind, 5> kKinds{Kind::Combinational, Kind::ClockEdge, Kind::SetupHold, Kind::MinPulseWidth,
                                     Kind::LatchSetupHold};
const char* kind_name(Kind k);
// "rising" or "falling": the word of an active clock edge in Liberty's timing types
// (rising_edge, setup_rising, hold_falling, ...).
inline const char* edge_word(Edge active) { return active == Edge::Rise ? "rising" : "falling"; }

struct ArcSpec {
  std::string cell, related, output, timing_sense, timing_type;
  Kind kind = Kind::Combinational;
  // ClockEdge, MinPulseWidth: the data pin whose level sets the captured value;
  // SetupHold: the constrained pin.
  std::string data;
  // Every other input, held at a logic level (0 or 1) that sensitises the arc, found from the
  // catalogue's logic (non-controlling: 1 on a NAND, 0 on a NOR; a flop's scan enable at
  // functional mode). No pin is left floating.
  std::map<std::string, int> ties;
  Edge active = Edge::Rise;  // the clock's active edge (ClockEdge, SetupHold, MinPulseWidth)
  // The cell's state is a latch: `active` is the enable's opening edge (the latch is open
  // while the clock is at clock_active), its closing edge the opposite.
  bool latch = false;
  // SetupHold: every assignment of the other inputs under which next_state follows the
  // constrained pin (each sensitising state; `ties` is the first). The table is the worst
  // (largest) over them. Empty: `ties` alone.
  std::vector<std::map<std::string, int>> states;
  // SetupHold: the constrained pin is one no delay arc toggles (a scan flop's SE and SI): the
  // kind measures its pin charge itself (cell::data_pin_charge).
  bool charge = false;
  // Output edge produced by an input edge, for unate arcs.
  Edge output_edge(Edge in) const;
  std::string name() const { return related + "->" + output; }
};

struct Point {
  double slew = 0;  // s, input (or clock) transition as Liberty defines it
  double load = 0;  // F
};

// One transient at one point: delays and transitions per output edge, pin capacitances.
struct Measured {
  Point p;
  double delay[2] = {0, 0};       // [rise, fall] of the output
  double transition[2] = {0, 0};
  double related_cap[2] = {0, 0}; // rise/fall capacitance of the related pin
  double data_cap[2] = {0, 0};    // rise/fall capacitance of the data pin (ClockEdge only)
};

// Numerical settings of the transient: the .options line of every circuit and the cap on
// the maximum step (tmax = min(cap, input ramp / 10); ngspice chooses the step below it).
// abstol: ngspice's default (1e-12 A) on branch currents is below the gate-tunnelling
// currents (nA, igcmod=1 in the kit's cards) that flow through the NBTI series sources of an
// aged flop: Newton fails to settle them in quiet stretches and the step collapses to 1e-18 s.
// Measured on DFFHQNx1 wc_10y, one 4 ns pin-charge job: 77,202 steps (9 CPU-min) at 1e-12;
// over its first 1.5 ns 6,830 steps at 1e-12 and 2,423 at 1e-11 or 1e-10, with the same
// charge to 6 digits. Switching currents are tens of uA, so 1e-11 A costs no accuracy (the
// issue-5 accuracy gate runs against the reference numerics, which keep ngspice's default).
// The fast decks' step cap, kFastStepCap (1 ps), is defined in arc.cc.
extern const double kFastStepCap;  // s
struct Numerics {
  std::string options = "reltol=1e-3 abstol=1e-11";  // reltol: ngspice's default, written out
  double tmax_cap = kFastStepCap;
  static Numerics reference() { return {"reltol=1e-4", 0.25e-12}; }
};

struct Context {
  const kit::Kit& kit;
  const spice::Cache& cache;
  std::string fail_dir;
  Corner corner;
  std::string scenario;  // for error tags
  Numerics numerics = {};
  std::vector<spice::Job>* record = nullptr;  // when set, every job is appended (benchmark)
  // Issue 21: relaxed references (cell/constraint.hh) already measured for this cell, shared
  // across its constraint tables; set by characterise (none: each table keeps its own).
  std::map<std::string, double>* references = nullptr;
};

// Every point of one arc. Jobs run grouped by circuit (one parse per cell, corner, scenario
// and state): first the state set-up of a flop, then one job per point and edge, then, with
// pins, one pin-charge job per distinct slew. Pin capacitances are filled only with pins.
std::vector<Measured> simulate_all(const Context& ctx, const ArcSpec& arc, const kit::CellNetlist& net,
                                   const std::vector<Point>& pts, bool pins);

// Pieces of the flop decks that the constraint search (cell/constraint.hh) shares.
// Full-swing length of a linear input ramp whose slew thresholds are `slew` apart (derated).
double input_ramp(const Context& ctx, Edge e, double slew);
// Maximum time step of a transient whose fastest ramp is `ramp`.
double step_cap(const Context& ctx, double ramp);
// A flop circuit (decks/ff_arc.sp) held by .ic in the state that decks/ff_init.sp settles:
// `q` captured by a clock pulse (the arc's active edge, then back), then data moved to `d`
// with the clock at its idle level (low for a rising-edge flop, high for a falling-edge one).
// Every pin in a.ties is driven at its level. `out` is the edge of the output when the
// opposite of q is captured. `purpose` names it in comments.
struct FfCircuit {
  double q = 0, d = 0;
  std::string circuit;
  Edge out = Edge::Rise;
};
// reopen: a latch's state held open: after the data move the clock makes its active (opening)
// edge again, so the circuit ends with the clock at its active level and the output = d.
FfCircuit ff_circuit(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, double q, double d,
                     const std::string& purpose, bool reopen = false);
// `alter` line of a PULSE source making one edge v1 -> v2 at td over ramp.
std::string pulse_alter(const std::string& source, double v1, double v2, double td, double ramp);
// Clock levels of a flop whose active edge is `active`: idle before it, and after it.
double clock_idle(const Corner& c, Edge active);
double clock_active(const Corner& c, Edge active);
// Pin charge {rise, fall} of a flop's data-like pin a.data (a.related the clock), as the
// clock-edge arc measures its data pin: on the state with data high, data falls and rises with
// the clock idle (then the clock makes its edge and goes back), each edge's charge until its
// current settles, over VDD; the mean over `slews`, the largest over the sensitising states
// (a.states, else a.ties).
std::array<double, 2> data_pin_charge(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                      const std::vector<double>& slews);
// The DC sources holding every pin of a.ties at its level, one deck line each ("" when none).
std::string tie_sources(const Context& ctx, const ArcSpec& a);

}  // namespace mural::cell
