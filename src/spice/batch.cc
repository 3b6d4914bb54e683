#include "spice/batch.hh"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <csignal>
#include <cstring>
#include <stdexcept>

namespace mural::spice {

BatchRun run_ngspice(const std::string& cwd, const std::vector<std::string>& args, const std::string& out,
                     const std::string& err, long cpu_limit_s) {
  std::vector<std::string> all{"ngspice"};
  all.insert(all.end(), args.begin(), args.end());
  std::vector<char*> argv;
  for (auto& a : all) argv.push_back(const_cast<char*>(a.c_str()));
  argv.push_back(nullptr);
  const std::string out_path = cwd + "/" + out, err_path = cwd + "/" + err;
  // Standard input: an empty pipe (EOF at once), so nothing depends on /dev/null.
  int in[2];
  if (pipe(in) != 0) throw std::runtime_error(std::string("cannot start ngspice: ") + std::strerror(errno));
  const pid_t pid = fork();
  if (pid < 0) {
    close(in[0]), close(in[1]);
    throw std::runtime_error(std::string("cannot start ngspice: ") + std::strerror(errno));
  }
  if (pid == 0) {
    // Child: only async-signal-safe calls until exec.
    close(in[1]);
    if (chdir(cwd.c_str()) != 0) _exit(126);
    const int o = open(out_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    const int e = open(err_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (o < 0 || e < 0) _exit(126);
    dup2(in[0], 0);
    dup2(o, 1);
    dup2(e, 2);
    rlimit cpu{static_cast<rlim_t>(cpu_limit_s), static_cast<rlim_t>(cpu_limit_s + 5)};
    setrlimit(RLIMIT_CPU, &cpu);
    execvp("ngspice", argv.data());
    _exit(127);
  }
  close(in[0]), close(in[1]);
  BatchRun p;
  rusage ru{};
  while (wait4(pid, &p.status, 0, &ru) < 0)
    if (errno != EINTR) throw std::runtime_error(std::string("waiting for ngspice: ") + std::strerror(errno));
  p.cpu_s = ru.ru_utime.tv_sec + ru.ru_utime.tv_usec * 1e-6 + ru.ru_stime.tv_sec + ru.ru_stime.tv_usec * 1e-6;
  return p;
}


std::string batch_status_text(int status, long cpu_limit_s) {
  if (WIFEXITED(status) && WEXITSTATUS(status) == 126) return "exit status 126 (could not enter its folder or open its output files)";
  if (WIFEXITED(status) && WEXITSTATUS(status) == 127) return "exit status 127 (ngspice not found on PATH)";
  if (WIFEXITED(status)) return "exit status " + std::to_string(WEXITSTATUS(status));
  if (WIFSIGNALED(status)) {
    const int s = WTERMSIG(status);
    return "killed by signal " + std::to_string(s) +
           (s == SIGXCPU ? " (over its CPU limit of " + std::to_string(cpu_limit_s) + " s)" : "");
  }
  return "status " + std::to_string(status);
}

}  // namespace mural::spice
