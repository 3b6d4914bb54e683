// Minimum pulse width of a flop's clock, by the pushout search of
// measure/constraint_search.hh with a floor. Written below for a rising-edge flop; for a
// falling-edge one (ArcSpec::active = Fall) the clock idles high and the roles of the two
// pulses swap: the low pulse (fall_constraint) starts with the active edge and captures on it,
// the high pulse (rise_constraint) ends with it. The tables stay as the kit names them:
// rise_constraint = high pulse, fall_constraint = low pulse.
//
// Width w: time between the pulse's two 50 % crossings (the header's input thresholds).
// Both edges are linear ramps of the point's slew (full swing = slew x derate / (hi - lo)).
// A pulse must reach the far slew threshold (90 % for a high pulse, 10 % for a low one):
// a narrower, triangular pulse has no transition of the slew the index names. So the width
// has a floor, w_clamp, the width of the triangular pulse whose peak is exactly that
// threshold (slew x derate with 50/10/90 % thresholds). A narrower-than-full pulse is
// triangular: its peak is lowered and its ramps shortened so their slope stays VDD / full ramp.
//
//  high pulse (rise_constraint): stored old, D = new settled with CLK low; CLK rises, stays
//    high, falls after w. Pass: QN reaches the new rail and is settled there (2 % of VDD)
//    after the falling edge, CLK rise (50 %) -> QN (50 %) <= 1.1 x the delay of a relaxed
//    pulse (300 ps flat top).
//  low pulse (fall_constraint): stored old, D = old, CLK low; CLK rises (nothing changes),
//    D moves to new while CLK is high (its ramp starts kRelaxedGap after the clock's rise
//    ends and ends kRelaxedGap before its fall starts), CLK falls, stays low w, rises again.
//    Pass: QN switches to new on that second rise, settles, and its delay from the second
//    rise <= 1.1 x the delay with a relaxed low pulse (300 ps flat bottom).
// MPW = max(w_clamp, smallest passing w), to 0.1 ps, worst over new = 1 and new = 0.
// Every probe is one transient on a circuit parsed once per (cell, scenario, kind, new level):
// decks/ff_init.sp settles the state, decks/ff_arc.sp holds it by .ic, decks/capture.ctl sets the
// load, the clock (PWL) and the data source per probe.
#pragma once
#include <string>
#include <vector>

#include "cell/arc.hh"
#include "measure/constraint_search.hh"

namespace mural::cell {

enum class PulseKind { High, Low };
inline const char* name(PulseKind k) { return k == PulseKind::High ? "high" : "low"; }
// The Liberty table of a kind: rise_constraint = high pulse, fall_constraint = low pulse.
inline const char* table_of(PulseKind k) { return k == PulseKind::High ? "rise_constraint" : "fall_constraint"; }
constexpr PulseKind kPulseKinds[] = {PulseKind::High, PulseKind::Low};
// The pulse whose leading edge is the active edge (it captures on that edge): the high pulse of
// a rising-edge flop, the low pulse of a falling-edge one. The other pulse ends with it.
inline bool capture_pulse(PulseKind k, Edge active) { return (k == PulseKind::High) == (active == Edge::Rise); }

// One pulse as drawn: depth reached (fraction of VDD away from the base level), the leading
// and trailing ramps (scaled with the depth) and the flat part at the depth.
struct PulseShape {
  double depth = 1, lead = 0, trail = 0, flat = 0;  // -, s, s, s
};

// Geometry of a pulse away from its base level (0 for a high pulse, VDD for a low one), in
// fractions of VDD measured from the base. Pure, so unit-tested without ngspice.
struct PulseGeometry {
  double lead_full = 0, trail_full = 0;  // s, full-swing ramps of the leading and trailing edges
  double lead_th = 0, trail_th = 0;      // distance of each edge's 50 % threshold from the base
  double far = 0;                        // depth the pulse must reach: the far slew threshold
  double w_clamp() const;                // width of the triangular pulse of depth `far`
  double w_full() const;                 // narrowest full-swing pulse (no flat part)
  // The pulse of width w >= w_clamp (throws std::invalid_argument below it).
  PulseShape shape(double w) const;
};
// The geometry of a kind at the corner's thresholds for full ramps ramp_rise / ramp_fall.
PulseGeometry pulse_geometry(const Corner& c, PulseKind k, double ramp_rise, double ramp_fall);

struct MpwValue {
  double slew = 0;       // s, clock transition: index_1 of the shipped min_pulse_width table
  PulseKind kind = PulseKind::High;
  double new_level = 0;  // V, the D level the pulse must capture
  double w_clamp = 0;
  measure::SearchResult search;  // value (>= w_clamp), fail, relaxed delay, simulations, clamped
};

constexpr double kMpwRelaxedFlat = 300e-12;  // flat top (bottom) of the relaxed pulse

measure::SearchSpec mpw_spec(const Context& ctx, PulseKind k, double slew);
// The circuit of one kind and new level: stored = the opposite of new; D = new (capture
// pulse) or the stored level (the other) with the clock idle.
FfCircuit mpw_circuit(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, PulseKind k,
                      double new_level);
// "cell C arc CLK (min_pulse_width) corner TT scenario S high pulse new 1 clock slew 20ps"
std::string mpw_tag(const Context& ctx, const ArcSpec& a, PulseKind k, double new_level, double slew);
// One probe (one transient) at width w: captured and settled before the measured clock
// edge's 50 % point + window, and that edge's clock-to-output delay.
measure::Probe probe_mpw(const Context& ctx, const ArcSpec& a, const FfCircuit& ff, PulseKind k, double slew,
                         double load, double w, double window, spice::Job* last = nullptr);
// Every slew of one kind and new level on one circuit, in order, each search warm-started
// (cell/constraint.hh) from the previous slew's value (a neighbour at its floor: from this
// slew's floor), unless `warm` is false; the first slew from `seed`'s first value when given
// (the other data level of the same table), else cold. Each simulates its own relaxed pulse
// (a row of this table is one point). `load` on the output. Throws
// spice::SimError naming cell, arc, corner, scenario, point and the deck of the last probe.
std::vector<MpwValue> simulate_mpw(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, PulseKind k,
                                   double new_level, const std::vector<double>& slews, double load,
                                   bool warm = true, const std::vector<MpwValue>* seed = nullptr);

}  // namespace mural::cell
