#pragma once
#include <map>
#include <string>

namespace mural::app {
using Options = std::map<std::string, std::string>;
int dispatch(const std::string& cmd, const Options& opt);
}  // namespace mural::app
