// Setup and hold of a latch's data pin against its closing edge (ArcSpec::latch; the closing
// edge is the opposite of ArcSpec::active, the opening edge). Written for a positive latch
// (DHLx1: open while CLK is high, closing edge CLK falling, setup_falling / hold_falling); a
// negative latch is the same with the clock levels exchanged.
//
// One circuit per data edge (decks/ff_init.sp settles it, decks/ff_arc.sp holds it by .ic):
// the latch open, D at its first level d0 long enough that Q = d0. Each probe (decks/
// capture.ctl) moves D from d0 to d1 and closes the latch (one clock edge), `offset` apart:
//
//  setup (rise_constraint: D rising, fall_constraint: D falling): D moves `offset` before the
//    closing edge (50 % to 50 %). Pass: the latch keeps d1, Q at d1's rail within 2 % of VDD
//    after the closing ramp (plus the 20 ps charge window), and D (50 %) -> Q (50 %, its last
//    crossing) <= 1.1 x the same delay at a relaxed offset (D's ramp ends kRelaxedGap = 300 ps
//    before the closing ramp starts: the transparent D->Q delay). The flop's pushout criterion
//    (cell/constraint.hh, measure/constraint_search.hh) with the delay that a latch's setup
//    pushes out: data to output. The same search (bracket, regula falsi, 0.1 ps).
//  hold (rise_constraint: D rising, fall_constraint: D falling): D moves `offset` after the
//    closing edge. Pass: the latch keeps d0: Q never moves more than kHoldBand (10 %) of VDD
//    away from d0's rail, from the first ramp until (1 + 10 %) x kFailWindow x the transparent
//    D->Q delay of the same point after D's ramp ends. A latch's output makes no edge at its
//    closing edge (it already follows D), so there is no clock-to-output delay to push out:
//    hold is judged by the disturbance the late data edge causes. The relaxed hold (D's ramp
//    starts 300 ps after the closing ramp ends) must pass. The same search, with the band as
//    an absolute target (SearchSpec::target).
// Offsets as for the flop: setup = closing 50 % - data 50 %; hold = data 50 % - closing 50 %.
// The latch opens at the start of every probe, kOpenLead before any other ramp (the .ic state
// is already open; the edge only keeps the clock source's waveform one edge).
#pragma once
#include <string>
#include <vector>

#include "cell/constraint.hh"

namespace mural::cell {

constexpr double kHoldBand = 0.10;  // fraction of VDD

// The circuit of one data edge: latch open, D = d0 = the edge's first level, Q = data_in.
FfCircuit latch_circuit(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net, Edge data);
measure::SearchSpec latch_spec(const Context& ctx, const ArcSpec& a, ConstraintKind kind, Edge data,
                               const ConstraintPoint& p);
// "cell C arc D vs CLK (setup_falling) corner TT scenario S setup data rise ..."
std::string latch_tag(const Context& ctx, const ArcSpec& a, ConstraintKind kind, Edge data, const ConstraintPoint& p);
// One probe at `offset`. Setup: captured and settled, delay D -> Q. Hold: captured = Q stayed
// inside the band, delay = the largest excursion from d0's rail (V); `dq` is the point's
// transparent D->Q delay (the relaxed setup probe's), which sizes the hold window.
measure::Probe probe_latch(const Context& ctx, const ArcSpec& a, const FfCircuit& ff, ConstraintKind kind, Edge data,
                           const ConstraintPoint& p, double load, double offset, double window, double dq,
                           spice::Job* last = nullptr);
// Every point of one kind and data edge on one circuit. Throws spice::SimError naming cell,
// arc, corner, scenario, point and the deck of the last probe.
std::vector<ConstraintValue> simulate_latch_constraint(const Context& ctx, const ArcSpec& a, const kit::CellNetlist& net,
                                                       ConstraintKind kind, Edge data,
                                                       const std::vector<ConstraintPoint>& pts, double load,
                                                       double tol = 0, bool warm = true);

}  // namespace mural::cell
