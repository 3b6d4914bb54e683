// One `ngspice -b` process, for the decks that are judged by ngspice's own output (the
// independent reference of the cells, the .op check of Ion/Ioff): a plain runner, no stimulus
// and no measurement in it. Standard input is an empty pipe, so nothing depends on /dev/null.
#pragma once
#include <string>
#include <vector>

namespace mural::spice {

struct BatchRun {
  int status = 0;     // wait status
  double cpu_s = 0;   // the child's user + system CPU
};

// Runs `ngspice <args>` in cwd with stdout and stderr to the files out and err there, one
// process, waited for; stopped (SIGXCPU) past cpu_limit_s of CPU.
BatchRun run_ngspice(const std::string& cwd, const std::vector<std::string>& args, const std::string& out,
                     const std::string& err, long cpu_limit_s);
// The wait status in words ("exit status 1", "killed by signal 24 (over its CPU limit of 120 s)").
std::string batch_status_text(int status, long cpu_limit_s);

}  // namespace mural::spice
