// Stress probability per pMOS from a seeded workload transient (mural stress; issue 14, item 2).
//
// The workload (decks/stress_workload.sp, one transient of the cell's transistor netlist):
//   cycle k        [t_c0 + k T, t_c0 + (k+1) T), T = Workload::period (1 ns)
//   clock pins     (catalogue pin role `clock : true`) a square wave at 50 % duty: rising edge at
//                  T/4 of each cycle, falling edge at 3T/4; every edge a ramp of Workload::edge.
//   other inputs   each a seeded random sequence, one value per cycle, changed at the cycle start,
//                  which is the middle of the clock's low phase (a quarter period from either clock
//                  edge, so well clear of setup and hold, for a rising- or falling-edge flop);
//                  value k holds over cycle k (value 0 from power-up), so a measured window of whole
//                  cycles holds whole blocks of values. A combinational cell gets the same sequences
//                  at the same times. `--hold PIN=0|1` holds an input at a level instead.
//   the sequences  of the n random inputs (catalogue order of the inputs that are neither clocks
//                  nor held), from one std::mt19937 seeded with seed_seq{seed}: first `warmup`
//                  vectors of one bit per input ((r >> 31) & 1), then blocks of
//                  max(Workload::block, 2^n) cycles (16 for n <= 4) in which each of the 2^n input
//                  vectors appears equally often, in an order shuffled by Fisher-Yates (swap with
//                  index r % (j+1)). So every input's signal probability is 0.5 exactly over every
//                  block of the measured window, and so is every joint probability (each vector
//                  1/2^n): a stack whose stress needs two inputs at once converges as fast as one
//                  input's device. For one input this is 16 cycles with exactly 8 ones. Only the
//                  mt19937 engine is used (its output is fixed by the standard; the library's
//                  distributions and std::shuffle are not), so a seed gives the same sequences on
//                  every platform, and the sequences of N cycles are a prefix of those of 2N.
//   start          every node at 0 V (uic), VDD ramps over Workload::pwr; the cycles start half a
//                  period later; the first `warmup` (2) cycles and the ramp are not measured.
//
// The rule (stressed fraction of one pMOS, every device of the cell netlist with a pmos model):
//   s(t) = max(V(d), V(s)) - V(g) - |Vth|
//   the source is the higher-potential of the two channel terminals (drain and source nets) at
//   each time point; |Vth| is the chain's pMOS threshold at the corner (app::device_facts: pmos_rvt,
//   constant current at |Vds| = 50 mV, the corner's temperature). s is evaluated at ngspice's own
//   (non-uniform) time points and taken linear between two consecutive points; a step whose ends
//   differ in sign counts up to its linear zero crossing; the window ends are interpolated.
//   stressed_fraction = (time of the measured window with s(t) > 0) / (length of the window).
//
// Convergence: N measured cycles from Workload::start_cycles (32), compared over the first N/2
// and all N; while some device differs by more than kTolerance (0.01), N doubles (a new run whose
// sequences extend the old), up to a limit by count (max_cycles); reaching it is an Error naming
// the cell and the corner.
//
// Device class, from the same run: the toggles of the gate node over the measured window (a toggle
// is a crossing of kHigh x VDD upwards after the node was below kLow x VDD, or of kLow x VDD
// downwards after it was above kHigh x VDD; the state at the window start is the side of VDD/2):
//   clock   toggles per cycle >= kClockToggles (1.5): it follows the clock (two per cycle)
//   data    toggles, less often
//   static  no toggle in the measured window
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "catalogue/catalogue.hh"
#include "cell/arc.hh"
#include "kit/kit.hh"
#include "spice/session.hh"

namespace mural::stress {

constexpr double kSignalProbability = 0.5;  // per block, exactly
constexpr double kTolerance = 0.01;         // largest difference, first N/2 against all N cycles
constexpr double kClockToggles = 1.5;       // toggles per cycle from which a gate follows the clock
constexpr double kLow = 0.3, kHigh = 0.7;   // toggle thresholds, fractions of VDD

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Workload {
  double period = 1e-9;       // comfortably longer than the cells' delays (tens of ps)
  double edge = 20e-12;       // every input and clock ramp
  double pwr = 20e-12;        // supply ramp 0 -> VDD
  double load = 1e-15;        // on every output
  // ngspice's maximum step: a tenth of the edge, as decks/logic_*.sp. At 5 ps the trapezoidal
  // steps fail ("timestep too small" on NAND2xp33's stack node, seed 7 or 10, both inputs rising
  // together); 1 ps moves no fraction by more than 1e-4 against 2 ps (DFFHQNx1, TT, 32 cycles: 7e-5).
  double tmax = 2e-12;
  int block = 16;             // cycles per block with exactly block/2 ones
  int warmup = 2;             // cycles not measured after the ramp
  int start_cycles = 32;      // measured cycles of the first run
  int max_cycles = 1024;      // the limit of the doubling
  double t_cycle0() const { return pwr + period / 2; }
};

// ---------------------------------------------------------------- pieces (unit-tested)

// Cycles per block for n random inputs: max(block_min, 2^n).
int block_length(int inputs, int block_min);
// values[i]: input i's warmup + cycles values (cycles a multiple of block_length(inputs, block_min)).
std::vector<std::vector<int>> sequences(unsigned seed, int inputs, int warmup, int cycles, int block_min);
// Changes per measured cycle: value k differs from value k-1, k over the measured cycles.
double toggle_rate(const std::vector<int>& seq, int warmup);
// Fraction of [t0, t1] where the piecewise-linear f (at times t) is > 0.
double positive_fraction(const std::vector<double>& t, const std::vector<double>& f, double t0, double t1);
// The rule above on one device's node waveforms; *ever: s(t) > 0 at some instant of the window.
double stressed_fraction(const std::vector<double>& t, const std::vector<double>& vg, const std::vector<double>& vd,
                         const std::vector<double>& vs, double vth, double t0, double t1, bool* ever = nullptr);
// Toggles of v over [t0, t1] (the hysteresis above).
int toggles(const std::vector<double>& t, const std::vector<double>& v, double vdd, double t0, double t1);
std::string classify(double toggles_per_cycle);

// ---------------------------------------------------------------- the run

struct Plan {
  std::vector<std::string> inputs, outputs, clocks, data;  // data: inputs but clocks, catalogue order
  std::map<std::string, int> hold;                         // held inputs and their level
  std::map<std::string, std::vector<int>> seq;             // data input -> warmup + cycles values
  std::map<std::string, std::vector<std::pair<double, double>>> pwl;  // input -> (t, V)
  int cycles = 0, warmup = 0;
  double t_meas0 = 0, tstop = 0;  // the measured window
};
// Throws Error naming the cell for a held pin that is not a data input or a level not 0/1.
Plan plan(const catalogue::Cell& c, double vdd, int cycles, unsigned seed, const std::map<std::string, int>& hold,
          const Workload& w = {});
// "B=1,A=0" -> {B:1, A:0}; throws Error naming the text.
std::map<std::string, int> parse_hold(const std::string& text);

// The vector name of a terminal on VSS, which the deck makes node 0 (never saved; 0 V).
inline constexpr const char* kGround = "0";

// One pMOS and the saved vectors of its terminals.
struct Pmos {
  // The kit's nets of the terminals: a port (VDD, CLK ...) or the name of the parasitic network
  // (x_PM_<cell>%<net>) that holds the terminal's node.
  std::string name, model, gate_net, drain_net, source_net;
  std::string vg, vd, vs;             // vector names: v(<port>), v(xdut.<node>), or kGround
};
std::vector<Pmos> pmos_devices(const kit::CellNetlist& net);

spice::Job job(const Plan& p, const catalogue::Cell& c, const kit::CellNetlist& net, const std::string& model_card,
               const cell::Corner& corner, const std::vector<Pmos>& devs, unsigned seed, const Workload& w = {});

struct DeviceResult {
  Pmos dev;
  double fraction = 0;       // over all N measured cycles
  double fraction_half = 0;  // over the first N/2
  int toggles = 0;
  double toggles_per_cycle = 0;
  std::string cls;
  bool ever = false;         // s(t) > 0 at some instant of the window
};
// Every device judged on a run of plan p.
std::vector<DeviceResult> judge(const Plan& p, const std::vector<Pmos>& devs, const spice::Result& r, double vdd,
                                double vth, const Workload& w = {});
double max_difference(const std::vector<DeviceResult>& rs);
// The device of the largest difference.
const DeviceResult& worst(const std::vector<DeviceResult>& rs);

struct Outcome {
  Plan plan;
  std::vector<DeviceResult> devices;
  struct Step {
    int cycles = 0;
    double difference = 0;  // largest |all N - first N/2| over the devices
    std::string device;     // the device it is at
    double half = 0, all = 0;
  };
  std::vector<Step> history;  // per run
  spice::Job job;                               // the last run's
  unsigned seed = 0;
  double vth = 0, vdd = 0;
  int runs = 0;
  double cpu_s = 0;  // ngspice CPU-s (parse + run) of every run
  double toggle_rate = 0;  // mean over the random (not held) data inputs, from the sequences
};
// Doubling from w.start_cycles to convergence. Throws Error (limit reached, naming cell and corner)
// and spice::SimError (a failed run, the deck kept under fail_dir).
Outcome measure(const catalogue::Cell& c, const kit::Kit& kit, const cell::Corner& corner, double vth, unsigned seed,
                const std::map<std::string, int>& hold, const std::string& fail_dir, const Workload& w = {});

}  // namespace mural::stress
