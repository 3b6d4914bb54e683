// Each cell's logic confirmed from its transistor netlist by simulation (mural logic).
//
// ngspice drives every input vector of a cell and the observed outputs are judged against the
// catalogue's logic (cells/catalogue.lib: function, ff clocked_on / next_state, latch enable /
// data_in):
//   combinational  every one of the 2^n input vectors, as one slow PWL staircase in one
//                  transient (decks/logic_comb.sp); each output judged over the end of its step.
//   ff             one clocked sequence (decks/logic_ff.sp): the data vectors (every input but
//                  the clock, at every combination) in a de Bruijn order, so that every vector is
//                  captured after every other vector (hence from every reachable stored state).
//                  Per step: data set while the clock is idle (output holds), the active edge
//                  (output = function with IQ = next_state), the data moved to a vector of the
//                  other next state while the clock stays at its active level (output holds), the
//                  inactive edge (output holds: no capture on it).
//   latch          one enabled sequence (decks/logic_latch.sp): the data vectors (every input but
//                  the enable pin) in the same de Bruijn order, so that the latch opens on every
//                  vector after every other vector (hence from both stored states where reachable).
//                  Per step, with S the stored state and k the step's vector:
//                    A  closed, data moved to a vector whose data_in differs from S   holds S
//                       (after the previous step's closing edge: no capture while closed)
//                    B  closed, data moved to k                                       holds S
//                    C  the enabling edge                     output = function(IQ = data_in(k))
//                    D  open, data moved to a vector of the other data_in        output follows
//                    E  open, data moved back to k                               output follows
//                       (D and E show the transparency both ways in every step)
//                    F  the closing edge                                          holds data_in(k)
//                  and after the last step one more A (no capture while closed).
// Every deck starts from every node at 0 V with `uic` and a supply ramp: no operating point.
// A logic level is within kRail x VDD of a rail over the whole judged window; anything else is
// not a logic value and fails naming the vector.
//
// The catalogue's logic is also compared with the shipped library's function strings, as
// Boolean functions over every assignment (never as text). The shipped file is read for that
// comparison only.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "catalogue/catalogue.hh"
#include "cell/arc.hh"
#include "kit/kit.hh"
#include "liberty/liberty.hh"
#include "spice/cache.hh"

namespace mural::logic {

// A logic level: within this fraction of VDD of a rail, over the whole judged window.
constexpr double kRail = 0.10;

// Stimulus timing (s). Nothing here is a guess of a delay: every judged window must show the
// output at a rail throughout, so a slower cell fails loudly instead of passing late.
struct Timing {
  double pwr = 20e-12;     // supply ramp 0 -> VDD from t = 0 (every node starts at 0 V, uic)
  double edge = 20e-12;    // every input and clock ramp
  double phase = 200e-12;  // one vector (combinational) or one phase of a flop step
  double check = 50e-12;   // the end of a switching phase that is judged
  double load = 1e-15;     // on every output
  double tmax = 2e-12;     // ngspice's maximum step
};

// A catalogue row that the kit netlist or the simulator cannot take (pins, unsupported logic).
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The catalogue's pins against the kit netlist's ports minus VDD and VSS, both ways; throws
// Error naming the catalogue row (file and line) and the pin.
void check_pins(const catalogue::Cell& c, const kit::CellNetlist& net, const std::string& catalogue_path);

// One judged window.
struct Check {
  int step = 0;                         // combinational: vector index; ff, latch: sequence step
  std::string event;                    // "vector", "data, CLK=0", "CLK rise (capture)" ...
  std::map<std::string, int> inputs;    // every input's level in the window (the clock's after its edge)
  int state_before = -1;                // ff, latch: IQ before the event (-1 unknown, at power-up); comb: -1
  int state_after = -1;                 // ff, latch: IQ after the event
  bool capture = false;                 // IQ set from next_state / data_in: a flop's active edge; a
                                        // latch's enabling edge and every data move while it is open
  double t0 = 0, t1 = 0;                // window judged
  std::map<std::string, int> expected;  // output pin -> level
};

struct Plan {
  bool sequential = false;                   // ff or latch
  bool latch = false;                        // latch (sequential too)
  std::vector<std::string> inputs, outputs;  // catalogue order
  std::string clock;                         // ff: the clock pin (the variable of clocked_on); latch: the enable pin
  bool active_rise = true;                   // ff: clocked_on goes 0 -> 1 when the clock rises;
                                             // latch: enable goes 0 -> 1 (opens) when the pin rises
  std::vector<std::string> data;             // ff, latch: every input but the clock (enable)
  std::map<std::string, std::vector<std::pair<double, double>>> pwl;  // input -> (t, V)
  double tstop = 0;
  std::vector<Check> checks;
  // ff: captures per (stored state before, data vector as text); latch: openings (enabling
  // edges) per (stored state before, data vector as text).
  std::map<std::pair<int, std::string>, int> coverage;
};

// The stimulus and the expected outputs of a catalogue cell (no simulation). Throws Error naming
// the cell for logic it cannot drive (clear/preset, a clock or enable expression of more than one
// pin, a next_state or data_in that reads the state, a statetable).
Plan plan(const catalogue::Cell& c, double vdd, const Timing& tm = {});
// "A=1 B=0" in the given order.
std::string vector_text(const std::map<std::string, int>& v, const std::vector<std::string>& order);
// The de Bruijn sequence of order 2 over n symbols, as a path: every ordered pair (a, b)
// appears once as consecutive entries; n*n + 1 entries.
std::vector<int> de_bruijn2(int n);

struct Row {
  Check check;
  std::string pin;
  double v_min = 0, v_max = 0;
  int observed = -1;  // 0, 1, or -1: not within kRail x VDD of one rail over the whole window
  bool ok() const { return observed == check.expected.at(pin); }
  std::string verdict() const { return observed < 0 ? "NOT-A-LEVEL" : ok() ? "ok" : "MISMATCH"; }
};

// Every check of the plan judged on the run's vectors (time, v(<pin>)).
std::vector<Row> judge(const Plan& p, const spice::Result& r, double vdd);
// Minimum and maximum of a waveform over [t0, t1], the ends interpolated.
std::pair<double, double> range(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1);

// The deck of a plan: decks/logic_comb.sp, decks/logic_ff.sp or decks/logic_latch.sp rendered.
spice::Job job(const Plan& p, const catalogue::Cell& c, const kit::CellNetlist& net, const std::string& model_card,
               const cell::Corner& corner, const Timing& tm = {});

struct Outcome {
  Plan plan;
  std::vector<Row> rows;
  spice::Job job;
  bool cache_hit = false;
  int runs = 0;         // ngspice runs this cell took (0 on a cache hit)
  double cpu_s = 0;     // ngspice CPU-s (parse + run) this cell took
};
// Pins checked, plan, one transient (through the cache), every check judged. Throws Error for
// the catalogue row, spice::SimError for a failed run (the deck kept under fail_dir).
Outcome simulate(const catalogue::Cell& c, const std::string& catalogue_path, const kit::Kit& kit,
                 const cell::Corner& corner, const spice::Cache& cache, const std::string& fail_dir,
                 const Timing& tm = {});

// The failing rows in words, each naming the cell, the corner, the pin, the input vector and the
// catalogue's expression; empty when every row passes.
std::vector<std::string> failures(const catalogue::Cell& c, const std::string& corner, const Outcome& o);

// ---------------------------------------------------------------- shipped comparison

// a and b equal over every assignment of the union of their variables, b's variables renamed by
// rename_b first (a shipped ff's or latch's IQ/IQN onto the catalogue's). On a difference,
// *witness gets the first assignment that tells them apart ("A=1 B=0: 0 against 1").
bool same_function(const catalogue::Expr& a, const catalogue::Expr& b,
                   const std::map<std::string, std::string>& rename_b, std::string* witness);

struct Comparison {
  std::string what;      // "pin Y function", "ff next_state", "pin D direction", "cell"
  std::string catalogue, shipped;
  bool equal = false;
  std::string detail;    // the telling assignment, or why there is nothing to compare
};
// Catalogue row against the shipped cell of the same name in a parsed shipped library: the pin
// set and directions, each output's function, ff clocked_on / next_state and latch enable /
// data_in (and either's clear / preset).
std::vector<Comparison> compare_shipped(const catalogue::Cell& c, const liberty::Group& shipped);

}  // namespace mural::logic
