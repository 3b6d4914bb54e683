// `mural check-constraint`: the independent check of every setup, hold and minimum pulse
// width value a written Liberty claims (issue 8, item 4).
//
// For a seeded sample of index points per table, the value V is read from the Liberty file
// and one deck per point (and data level) runs three captures in one clocked sequence
// (decks/check_constraint.sp or decks/check_mpw.sp, each with its episode template): the
// relaxed reference, V + 1 ps and V - 1 ps. The criterion is the one the characterisation
// implements (setup/hold: 10 % CLK->QN pushout over the relaxed offset, QN settled at its new
// rail; min_pulse_width: the same on the pulse, and the pulse must reach the far slew
// threshold), written here again from its statement: at V + 1 ps the flop must pass, at
// V - 1 ps it must fail. Every number is measured by ngspice's own `.meas`; this file renders
// the decks, runs them through check::Runner and judges the measures. Nothing here calls the
// characterisation's stimulus or measurement code (src/cell, src/measure, decks/ff_*.sp,
// *.ctl).
//
// A latch (issue 15; cell::Kind::LatchSetupHold, setup_<closing edge> and hold_<closing edge>
// of its data pin) has decks of its own, decks/check_latch.sp with decks/check_latch_episode.sp,
// and the criterion of the characterisation's statement (src/cell/latch.hh), written here again:
//   setup  the latch, open with D at d0 and the output settled, gets D -> d1 and its closing
//          edge `offset` apart (closing 50 % - data 50 %); it passes when the output crossed to
//          d1's side, is within kRail x VDD of that rail at the window's end, entered that band
//          for the last time no later than kSettleDeadline x (1 + kPushout) x d0 after the
//          closing edge's 50 % point, and its D (50 %) -> output (50 %, last crossing) delay is
//          <= (1 + kPushout) x d0, d0 being the same delay at the relaxed offset (the data ramp
//          ends kRelaxedGap before the closing ramp starts: the transparent D -> Q delay);
//   hold   the same pair with D moving `offset` after the closing edge (data 50 % - closing
//          50 %); it passes when the output never leaves the kHoldBand x VDD band around its old
//          rail from the first ramp until kSettleDeadline x (1 + kPushout) x d0 after the data
//          ramp ended (d0: the transparent delay of the same deck's relaxed setup episode); the
//          relaxed hold (the data ramp starts kRelaxedGap after the closing ramp ends) must pass.
// A scan flop's setup/hold (cell::ArcSpec::states) is run once per sensitising state of the
// other inputs: V + 1 ps must pass in every state, V - 1 ps fail in at least one (the table is
// the worst over the states). The output's sense in each state (QN = not the stored level, or a
// latch's Q = it) comes from the cell's logic (catalogue next_state / data_in and the output's
// function), never from the arc's name.
#pragma once
#include <cmath>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "check/check.hh"
#include "liberty/liberty.hh"

namespace mural::check {

// The criterion: a capture passes when the output reached its new rail, settled there
// (within kRail x VDD at the window's end, and entered that band for the last time no later
// than kSettleDeadline x the target after the clock's 50 % point, as the README's criterion
// says) and its delay is <= (1 + kPushout) x the relaxed one (the target); a pulse must also
// reach the far slew threshold. The check probes V +- kSide. Why the deadline: a narrow clock
// pulse can leave an output that crosses its threshold in time but then crawls to its rail
// (measured: DFFHQNx1 wc_10y, 54.4 ps high pulse at 5 ps, QN at 50 % 69 ps after the clock,
// not within 2 % of VDD 154 ps after it); that output is not a clean capture.
constexpr double kPushout = 0.10;
constexpr double kSettleDeadline = 2.0;
// A latch's hold: the band around the output's old rail it must not leave (fraction of VDD).
constexpr double kHoldBand = 0.10;
// A latch's setup: the output must be at its new rail "after the closing ramp (plus the 20 ps
// charge window)" (the statement, src/cell/latch.hh): its settle deadline is never earlier than
// the end of the later ramp plus twice kChargeWindow (the window opens one charge window after
// that end and stays open at least one more). Measured on DLLx1 TT fresh, setup_rising
// fall_constraint, data 5 ps, clock 160 ps (a 200 ps closing ramp): the output settles 69.5 ps
// after the closing edge's 50 % point at V + 1 ps, past 2.2 x d0 = 56.8 ps and before the
// closing ramp ends (100 ps).
constexpr double kChargeWindow = 20e-12;
constexpr double kSide = 1e-12;
// Relaxed offset (data ramp ends 300 ps before the clock ramp starts, or starts 300 ps after
// it ends) and relaxed pulse (300 ps flat top or bottom).
constexpr double kRelaxedGap = 300e-12;
// Maximum step of the constraint decks: about kStepCap, but not a round fraction of the decks'
// round intervals (20, 50, 150 ps, ramps of slew / 0.8): with exactly 1 ps, the steps of a
// quiet stretch summed to within 1e-23 s short of a PWL corner (an mpw deck at 320 ps, at
// 3.293 ns, fresh and wc_10y alike), ngspice stepped to it with a 1e-23 s step and stopped
// with "Timestep too small"; 0.95, 0.9871, 0.99 and 0.999 ps ran the same deck through.
constexpr double kStep = 0.9871e-12;
// The decks must produce the offset or width asked for, and the point's slews.
constexpr double kOffsetTol = 0.01e-12;

// A constraint table of the flop as the Liberty format names it, with the constraint arc it
// belongs to (cell::CellSpec::constraints: SetupHold of one data-like pin, or MinPulseWidth of
// the clock; its active edge, data pin, output and ties drive the decks).
// One state of the inputs a table's decks tie (cell::ArcSpec::ties, or one of ArcSpec::states)
// and the output's sense in it.
struct TableState {
  std::map<std::string, int> ties;
  std::string text = "-";  // state_text(ties): the d column of its result rows
  bool inv = true;         // the output is the inverse of the level stored (QN), else that level
};
// "-" for no ties, else "PIN=L,PIN=L" in pin order, without blanks (a result file's d column).
std::string state_text(const std::map<std::string, int>& ties);
bool is_state_text(const std::string& s);
struct ConstraintTable {
  std::string pin, related, timing_type, table;
  cell::ArcSpec arc;
  // Setup/hold: every sensitising state of the arc (ArcSpec::states; its ties when there are
  // none); min_pulse_width: the arc's ties. Never empty.
  std::vector<TableState> states;
  bool mpw() const { return timing_type == "min_pulse_width"; }
  bool latch() const { return arc.kind == cell::Kind::LatchSetupHold; }
  bool setup() const { return timing_type.rfind("setup_", 0) == 0; }
  bool data_rise() const { return table == "rise_constraint"; }  // setup/hold: the data edge
  bool high() const { return table == "rise_constraint"; }       // mpw: high pulse
  // The clock edge the table is measured against: a flop's active edge, a latch's closing edge
  // (the opposite of its opening edge, ArcSpec::active).
  cell::Edge clock_edge() const;
  // The d values of a complete point of this table: min_pulse_width "0" and "1" (data levels),
  // setup/hold the text of each state.
  std::set<std::string> levels() const;
  std::string name() const { return pin + " " + timing_type + " " + table; }
};
// Every constraint table of a sequential cell, from its constraint arcs: setup_<edge> and
// hold_<edge> (rise/fall_constraint: the data edge) on each SetupHold pin and on a latch's data
// pin (LatchSetupHold, <edge> its closing edge), min_pulse_width (rise = high pulse, fall = low
// pulse) on the clock: both for a flop, for a latch the pulse that opens and closes it only.
// Throws for a cell without constraint arcs, and (naming cell and pin) when the output does not
// follow the constrained pin in a state.
std::vector<ConstraintTable> constraint_tables(const cell::CellSpec& spec);
// A point of a table: its index position (j = -1 on a 1-D table) and slews.
struct ConstraintPoint {
  int i = 0, j = -1;
  double constrained = 0, related = 0;  // s (a 1-D mpw point: related = constrained, the clock slew)
};
// n points of the table's index, drawn without repeats by a std::mt19937 seeded from seed
// mixed with fnv1a64(key); all of them when n >= the index's size.
std::vector<ConstraintPoint> constraint_points(const liberty::Table& t, int n, unsigned seed, const std::string& key);

// One capture of a deck as its .meas lines give it.
struct Capture {
  // A latch's hold (judged by the band, not by a pushout): delay is the time from the end of
  // the data ramp to the output's first exit from the kHoldBand band (NaN: it never left),
  // crossed whether it left, settled whether it ended at its old rail, excursion how far it went.
  bool band = false;
  double excursion = 0;    // V
  double asked = 0;        // s, offset or width the deck was asked for
  double measured = 0;     // s, as measured between the 50 % points
  double delay = 0;        // s, clock 50 % -> the output's last crossing of its threshold (NaN: none)
  double o_end = 0;        // V, the output at the window's end
  double settle = NAN;     // s, clock 50 % -> the output's last entry into its new rail's band (NaN: none)
  double settle_floor = 0; // s, from the clock's 50 % point: the settle deadline is never earlier (a latch's setup)
  double peak = 0;         // mpw: fraction of VDD the pulse reached from its base (1 for setup/hold)
  bool crossed = false;    // the output crossed its threshold in the window
  bool settled = false;    // ... and ended within kRail x VDD of its new rail
  bool reached = true;     // mpw: the pulse reached the far slew threshold
  int crossings = 0;       // 1: a clean edge; 2 or more: the output came back (first != last)
};
// Pass or fail of a capture against the relaxed delay d0, and why it failed ("" on a pass). The
// settle deadline: kSettleDeadline x (1 + kPushout) x d0 after the clock's 50 % point, or
// c.settle_floor when later.
std::string fails_because(const Capture& c, double d0);
bool passes(const Capture& c, double d0);

// One deck of a setup/hold point: the relaxed capture first, then one per offset.
// Throws (the deck kept) when the deck does not do what it was asked: wrong slews or offsets,
// no settled state before a capture, a relaxed capture that does not pass its own settling.
// `w`: the settle windows of the flop's clock-edge arc (check::measure_windows), at `load`.
// `state`: the index in tb.states whose ties the deck drives.
std::vector<Capture> run_constraint(Runner& r, const Target& t, const Windows& w, const ConstraintTable& tb,
                                    const ConstraintPoint& p, double load, const std::vector<double>& offsets,
                                    size_t state = 0);
// One deck of a latch's setup or hold point (decks/check_latch.sp): [0] the relaxed setup
// episode (its delay is d0, the transparent D -> Q delay), then one per offset; a hold deck also
// runs the relaxed hold, which must pass (not returned). Throws (the deck kept) as
// run_constraint, and when the latch's state cannot be set (the opening leaves the output off
// its old rail), the relaxed setup does not pass D through, the relaxed hold fails, or a hold
// window ends before kSettleDeadline x (1 + kPushout) x d0 after the data ramp.
std::vector<Capture> run_latch(Runner& r, const Target& t, const Windows& w, const ConstraintTable& tb,
                               const ConstraintPoint& p, double load, const std::vector<double>& offsets);
std::string latch_deck(const Target& t, const Windows& w, const ConstraintTable& tb, const ConstraintPoint& p,
                       double load, const std::vector<double>& offsets);
// One deck of an mpw point at one data level (the level the pulse must store).
std::vector<Capture> run_mpw(Runner& r, const Target& t, const Windows& w, const ConstraintTable& tb, double slew,
                             double load, bool d_high, const std::vector<double>& widths);
std::string constraint_deck(const Target& t, const Windows& w, const ConstraintTable& tb, const ConstraintPoint& p,
                            double load, const std::vector<double>& offsets, size_t state = 0);
std::string mpw_deck(const Target& t, const Windows& w, const ConstraintTable& tb, double slew, double load,
                     bool d_high, const std::vector<double>& widths);
// Width of the triangular pulse whose peak is exactly the far slew threshold (the narrowest
// pulse with the transition the index names): slew x derate for 50/10/90 % thresholds.
double mpw_clamp(const Levels& lv, double slew, bool high);
// Width of the relaxed pulse (300 ps flat top or bottom) between its 50 % points.
double relaxed_width(const Levels& lv, double slew, bool high);
// The relaxed offset of a setup or hold point between the 50 % points (the clock's edge is
// tb.clock_edge()); `setup` says which kind (default: the table's).
double relaxed_offset(const Levels& lv, const ConstraintTable& tb, const ConstraintPoint& p);
double relaxed_offset(const Levels& lv, const ConstraintTable& tb, const ConstraintPoint& p, bool setup);

// ---------------------------------------------------------------- the result file
// <run>/check/<cell>_<corner>_<scenario>.constraint.tsv: a '#' header line of key=value fields
// (cell, corner, scenario, dvth_mv, points, seed, ...), a column line, then one row per point,
// side and data level (d = 0 or 1 on mpw; on setup/hold the state of the other inputs,
// state_text: "-" when none, "SE=0,SI=1" on a scan flop).
struct ConstraintRow {
  std::string pin, timing_type, table;
  double constrained = 0, related = 0;  // s
  std::string d = "-";
  int side = 0;                          // +1 or -1
  double value = 0, asked = 0, measured = 0, delay = 0, d0 = 0;  // s (delay NaN: no crossing)
  double settle = NAN;  // s, clock 50 % -> the output's last entry into its new rail's band (NaN: none)
  bool crossed = false, settled = false, reached = true, pass = false;
  std::string why;                       // why the capture failed, "-" when it passed
  double ratio() const { return delay / d0; }
  std::string table_key() const { return pin + " " + timing_type + " " + table; }
};
struct ConstraintResult {
  std::map<std::string, std::string> header;
  std::vector<ConstraintRow> rows;
};
std::string constraint_path(const std::string& run, const std::string& cell, const std::string& corner,
                            const std::string& scenario);
std::string to_text(const ConstraintResult& r);
// Throws std::runtime_error naming the file and line for anything malformed.
ConstraintResult read_constraint(const std::string& path);

}  // namespace mural::check
