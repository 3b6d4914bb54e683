#pragma once
#include <map>
#include <string>
#include <vector>

namespace mural::app {
using Options = std::map<std::string, std::string>;
struct OptionSpec {
  const char* name;  // without the leading --
  const char* text;  // one line: the value and what it does
};
struct CommandSpec {
  const char* name;
  const char* summary;  // one line
  std::vector<OptionSpec> options;
  const char* example;
  int (*fn)(const Options&);
};
// Every command, in the order mural --help lists them (src/app/commands.cc).
const std::vector<CommandSpec>& commands();
const CommandSpec* command(const std::string& name);  // nullptr when there is none
std::string usage();                                  // mural --help
std::string help(const CommandSpec& c);               // mural CMD --help
// Throws naming the command's valid options when opt holds one it does not declare.
void check_options(const CommandSpec& c, const Options& opt);
// Checks the options, then runs the command; throws on an unknown command or option.
int dispatch(const std::string& cmd, const Options& opt);
}  // namespace mural::app
