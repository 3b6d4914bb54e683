// One libngspice session per process. Circuits are passed in memory (ngSpice_Circ);
// vectors stream into memory through the SendInitData/SendData callbacks.
//
// A Job is a circuit plus the interactive commands run on it (alter, stop, tran). The
// session keeps the last circuit parsed, so a run of jobs on one circuit (one cell, corner
// and scenario) parses the model card and the netlist once; each job changes the load and
// the sources with `alter`. The same job renders as a standalone deck with a .control block
// for `ngspice -b` (the benchmark, and the deck kept beside a failure).
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct vecvaluesall;
struct vecinfoall;

namespace mural::spice {

// Vectors of one analysis, keyed by lower-case ngspice name ("time", "v(qn)", "i(vdd)").
struct Result {
  std::map<std::string, std::vector<double>> vecs;
  bool stopped = false;  // the analysis ended at its `stop when` breakpoint, not at tstop
  const std::vector<double>& at(const std::string& name) const;
  bool empty() const { return vecs.empty(); }
};

struct Job {
  std::string circuit;                // netlist text with its .end, no .control block
  std::vector<std::string> commands;  // run on the loaded circuit; none means `run`
  // Standalone deck for `ngspice -b`: the circuit with the commands as a .control block.
  std::string deck() const;
};

// A run that did not converge or did not parse. what() carries the tag given by the caller
// (cell, arc, corner, short id) and the last ngspice messages.
class SimError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

class Session {
 public:
  static Session& instance();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  // Loads the OSDI model library once; later calls with the same path do nothing.
  void load_osdi(const std::string& path);
  // Runs one job; parses its circuit only when it differs from the one loaded. Throws SimError.
  Result run(const Job& job, const std::string& tag);
  // What a cached result depends on besides the job: ngspice's version and the OSDI bytes.
  const std::string& identity() const { return identity_; }
  const std::string& osdi() const { return osdi_; }
  // Messages of the last run (stdout and stderr of ngspice), for error reports.
  const std::string& log() const { return log_; }
  int runs() const { return runs_; }
  int parses() const { return parses_; }
  int osdi_loads() const { return osdi_loads_; }  // `osdi` commands sent: 0 or 1 per process
  // Process CPU-seconds spent parsing circuits and running jobs, for the benchmark.
  double parse_cpu_s() const { return parse_cpu_s_; }
  double run_cpu_s() const { return run_cpu_s_; }

 private:
  Session();
  static int on_char(char* text, int id, void* self);
  static int on_stat(char* text, int id, void* self);
  static int on_exit(int status, bool unload, bool quit, int id, void* self);
  static int on_data(::vecvaluesall* data, int count, int id, void* self);
  static int on_init_data(::vecinfoall* info, int id, void* self);
  static int on_bg(bool running, int id, void* self);
  void command(const std::string& cmd);
  void load_circuit(const std::string& circuit, const std::string& tag);
  void unload_circuit();

  std::string osdi_, version_, identity_;
  std::string loaded_;  // text of the circuit ngspice holds, "" when none
  std::string log_;
  bool error_seen_ = false;
  bool exited_ = false;
  int runs_ = 0, parses_ = 0, osdi_loads_ = 0;
  double parse_cpu_s_ = 0, run_cpu_s_ = 0;
  std::vector<std::string> names_;
  std::vector<std::vector<double>> columns_;
};

}  // namespace mural::spice
