// mural: one chain from a shifted fin to a failing STA path. `mural --help` lists the commands,
// `mural COMMAND --help` one command's options and an example (the table in src/app/commands.cc).
#include <cstdio>
#include <exception>
#include <map>
#include <string>

#include "app/commands.hh"

namespace {
bool is_help(const std::string& a) { return a == "--help" || a == "-h" || a == "help"; }
}  // namespace

int main(int argc, char** argv) {
  using mural::app::command;
  if (argc < 2 || is_help(argv[1])) {
    std::fputs(mural::app::usage().c_str(), argc < 2 ? stderr : stdout);
    return argc < 2 ? 2 : 0;
  }
  const std::string cmd = argv[1];
  const auto* spec = command(cmd);
  if (!spec) {
    std::fprintf(stderr, "mural: unknown command %s\n\n%s", cmd.c_str(), mural::app::usage().c_str());
    return 2;
  }
  std::map<std::string, std::string> opt;
  for (int i = 2; i < argc; ++i) {
    std::string a = argv[i];
    if (is_help(a)) {
      std::fputs(mural::app::help(*spec).c_str(), stdout);
      return 0;
    }
    if (a.rfind("--", 0) != 0 || a.size() < 3 || i + 1 >= argc) {
      std::fprintf(stderr, "mural %s: bad argument %s (options are --name value; mural %s --help)\n", cmd.c_str(),
                   a.c_str(), cmd.c_str());
      return 2;
    }
    opt[a.substr(2)] = argv[++i];
  }
  try {
    mural::app::check_options(*spec, opt);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "mural %s: error: %s\n", cmd.c_str(), e.what());
    return 2;
  }
  try {
    return mural::app::dispatch(cmd, opt);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "mural %s: error: %s\n", cmd.c_str(), e.what());
    return 1;
  }
}
