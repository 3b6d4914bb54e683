// The pass/fail gates of the sign-off figures, as pure functions of measured numbers, so
// each can be unit-tested just inside and just past its limit. The bounds are the brief's
// (shared/refs/brief.md); tests/unit/test_spec.cc reads the brief and compares.
#pragma once
#include <string>
#include <vector>

namespace mural::verify {

// c-arc: a table value against an independent transistor-level run at a point the table
// never saw: |model - reference| <= max(5 % of |reference|, 2 ps).
inline constexpr double kArcRel = 0.05;
inline constexpr double kArcAbs = 2e-12;  // s
// c-path: a whole timed path against a transistor-level run: 10 %.
inline constexpr double kPathRel = 0.10;
// d: median |relative error| per table against the kit's shipped tables: 10 % for
// extracted netlists (.sp, with parasitics), 25 % for plain ones (.cdl).
inline constexpr double kShippedMedianExtracted = 0.10;
inline constexpr double kShippedMedianPlain = 0.25;
// d, constraint tables (setup, hold, minimum pulse width): a constraint crosses zero, so a
// relative error is undefined there. Its error is normalised by the shipped CLK->Q delay of
// the same cell at the same clock slew and the smallest load of its index (the mean of
// cell_rise and cell_fall): |ours - shipped| / that delay, median per table <= 10 % (the
// brief's figure for extracted netlists, not widened). Measured on main's fresh 7x7 setup and
// hold: medians 1.5..4.1 %.
inline constexpr double kConstraintMedian = 0.10;
// Pin capacitance against the independent reference (issue 6, item 9): 5 %.
inline constexpr double kPinCapRel = 0.05;
// Milestone 1. Playback of the fitted model against BSIM-CMG at unseen bias points: every
// point within 5 %. Ion and Ioff of the sweeps against a separate .op deck: 1 %. A known
// gate-series shift recovered by the extractor and by the fitted model's threshold, and
// the gate source against a real card change over strong inversion: 5 %.
inline constexpr double kPlaybackRel = 0.05;
inline constexpr double kOpRel = 0.01;
inline constexpr double kShiftRel = 0.05;
bool within_playback(double err);      // err = I_model / I_bsim - 1
bool within_op(double err);            // err = I_sweep / I_op - 1
bool shift_recovered(double err);      // err = recovered / applied - 1, or the card-vs-gate current error
// Lifetime guard band of the Calimera paper: the path may slow by 15 %.
inline constexpr double kGuardBand = 0.15;

// Allowed |error| of one c-arc value, and the value's error in units of that allowance
// (<= 1 passes).
double arc_allowance(double reference);
double arc_score(double reference, double model);
bool within_arc(double reference, double model);
bool within_path(double reference, double model);
bool within_pin_cap(double reference, double model);
// Median of |relative errors| (the values given are relative errors, any sign).
double median_abs(std::vector<double> rel_errors);
bool shipped_median_ok(const std::vector<double>& rel_errors, bool extracted);
// One constraint value against the shipped one, normalised by the shipped CLK->Q delay
// `ckq` (> 0, else std::invalid_argument): |ours - shipped| / ckq.
double constraint_error(double shipped, double ours, double ckq);
bool constraint_median_ok(const std::vector<double>& normalised_errors);
// A planted fault is caught when at least one value on its arc is outside its tolerance;
// the unplanted control passes when none is.
bool fault_caught(int values_outside);
bool control_clean(int values_outside);

}  // namespace mural::verify
