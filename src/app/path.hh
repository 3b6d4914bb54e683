// The pipeline at transistor level (tests/cases/pipeline.v, decks/pipeline_path.sp), shared by
// the two path checks against OpenSTA (sta/lifetime.tcl's paths.txt):
//   c-path   (path.cc)   r1/CLK -> r2/D arrival, fresh and WC 10 years;
//   c-period (period.cc) the failing clock period of stage 1 by search, against OpenSTA's
//                        arrival + setup at r2/D.
// Both simulate the whole pipeline with the SDC's clock transition and wire loads; only the
// stimulus (clock and d) and the measurement differ.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "app/common.hh"
#include "deck/netlist.hh"
#include "measure/waveform.hh"

namespace mural::app {

// The path both checks measure: from the launching register's clock pin to the capturing
// register's data pin of stage 1.
inline constexpr const char* kPathStart = "r1/CLK";
inline constexpr const char* kPathEnd = "r2/D";

struct StaPath {
  double arrival = 0;  // s, at the endpoint
  measure::Edge end_edge = measure::Edge::Rise;
  double clock_slew = 0;  // s, at the start pin
  std::vector<std::string> pins;
};

// The pin lines of one corner in paths.txt: the worst path to r2/D.
StaPath read_sta_path(const std::string& file, const std::string& corner);

// OpenSTA at r2/D for one data edge (a check_end line of paths.txt): arrival, the library
// setup time it applied (its margin), their sum, and whether this edge is OpenSTA's worst.
struct StaCheck {
  double arrival = 0, setup = 0, path = 0;  // s
  bool sta_worst = false;
};
std::map<measure::Edge, StaCheck> read_sta_checks(const std::string& file, const std::string& corner);

// What `--paths`, `--wire-ff`, `--netlist` and `--sdc` give, read once for every scenario.
struct PipelineInputs {
  std::string paths, netlist_file, sdc;
  double wire_ff = 0;
  deck::Module m;
  std::vector<std::string> loaded;  // nets the SDC loads (each gets one Cw of wire_ff)
};
PipelineInputs pipeline_inputs(const Options& o);

// One scenario's pipeline: every instance (aged subckts), the wire capacitors, the side inputs
// held at their non-controlling levels for OpenSTA's path `sp`; the stimulus comes per run.
struct PipelineCircuit {
  cell::Corner c;
  std::string scenario;
  StaPath sp;
  std::string clk, d;      // primary inputs: the clock and r1's data
  std::string q_start;     // r1's output net
  std::string end_net;     // r2/D's net
  std::string end_q;       // r2's output net (the capturing register's QN)
  double rise_ramp = 0, fall_ramp = 0;  // s, full 0..VDD clock ramps for OpenSTA's clock slew
  std::string route;                    // OpenSTA's pins, " -> " joined
  // Vars of decks/pipeline_path.sp except the stimulus, the measured path, save and tstop.
  std::map<std::string, std::string> vars;
  // decks/pipeline_path.sp with this stimulus; `what` is the deck's "measured:" comment.
  std::string render(const std::string& clk_pwl, const std::string& d_pwl, double tstop, const std::string& what,
                     const std::vector<std::string>& save_nets) const;
};
PipelineCircuit pipeline_circuit(Env& env, const PipelineInputs& in, const cell::Corner& c, const DeviceFacts& f,
                                 const std::string& scenario);

// PWL points "t v t v ..." of a clock from 0 V: a rising ramp starting at each rise[k], high
// for high[k] (ramp start to ramp start), then falling; the last edge stays high when its
// high time is < 0.
std::string clock_pwl(const std::vector<double>& rise, const std::vector<double>& high, double rise_ramp,
                      double fall_ramp, double vdd);

int cmd_period(const Options& o);  // period.cc
// Figure c-period of mural verify: judges run/path/period.tsv (period.cc).
void verify_period(const std::string& run, const JudgeFn& judge);

}  // namespace mural::app
