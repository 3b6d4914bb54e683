// One libngspice session per process. Decks are passed in memory (ngSpice_Circ);
// vectors stream into memory through the SendInitData/SendData callbacks.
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
  const std::vector<double>& at(const std::string& name) const;
  bool empty() const { return vecs.empty(); }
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
  // Runs one deck (full text, one analysis line, no .control block). Throws SimError.
  Result run(const std::string& deck, const std::string& tag);
  // Messages of the last run (stdout and stderr of ngspice), for error reports.
  const std::string& log() const { return log_; }
  int runs() const { return runs_; }

 private:
  Session();
  static int on_char(char* text, int id, void* self);
  static int on_stat(char* text, int id, void* self);
  static int on_exit(int status, bool unload, bool quit, int id, void* self);
  static int on_data(::vecvaluesall* data, int count, int id, void* self);
  static int on_init_data(::vecinfoall* info, int id, void* self);
  static int on_bg(bool running, int id, void* self);
  void command(const std::string& cmd);

  std::string osdi_;
  std::string log_;
  bool error_seen_ = false;
  bool exited_ = false;
  int runs_ = 0;
  std::vector<std::string> names_;
  std::vector<std::vector<double>> columns_;
};

}  // namespace mural::spice
