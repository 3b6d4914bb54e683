#include "deck/template.hh"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace mural::deck {

std::string render(const std::string& tmpl, const Vars& vars, const std::string& name) {
  std::string out;
  std::set<std::string> used;
  size_t pos = 0;
  while (true) {
    size_t open = tmpl.find("{{", pos);
    if (open == std::string::npos) break;
    size_t close = tmpl.find("}}", open);
    if (close == std::string::npos) throw TemplateError(name + ": unclosed {{ at offset " + std::to_string(open));
    out += tmpl.substr(pos, open - pos);
    const std::string key = tmpl.substr(open + 2, close - open - 2);
    auto it = vars.find(key);
    if (it == vars.end()) throw TemplateError(name + ": no value for {{" + key + "}}");
    out += it->second;
    used.insert(key);
    pos = close + 2;
  }
  out += tmpl.substr(pos);
  for (auto& [k, v] : vars)
    if (!used.count(k)) throw TemplateError(name + ": value given for {{" + k + "}} which the template lacks");
  return out;
}

std::string decks_dir() {
  if (const char* d = std::getenv("MURAL_DECKS")) return d;
  return std::string(MURAL_SOURCE_DIR) + "/decks";
}

std::string render_file(const std::string& name, const Vars& vars) {
  const std::string path = decks_dir() + "/" + name;
  std::ifstream f(path);
  if (!f) throw TemplateError("cannot read deck template " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return render(ss.str(), vars, path);
}

std::string num(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.9g", v);
  return buf;
}

std::vector<std::string> control_lines(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);)
    if (!l.empty() && l[0] != '*') out.push_back(l);
  return out;
}

}  // namespace mural::deck
