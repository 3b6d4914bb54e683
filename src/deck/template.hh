// SPICE deck templates from decks/, rendered in memory. Placeholders are {{name}};
// a placeholder without a value, or a value without a placeholder, is an error.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace mural::deck {

using Vars = std::map<std::string, std::string>;

class TemplateError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

std::string render(const std::string& tmpl, const Vars& vars, const std::string& name = "template");
// Reads decks/<name> from the source tree (or $MURAL_DECKS) and renders it.
std::string render_file(const std::string& name, const Vars& vars);
std::string decks_dir();
// The command lines of a .ctl template as rendered: every line that is neither empty nor a
// comment (`*`), in order.
std::vector<std::string> control_lines(const std::string& text);
// Number in engineering-free SPICE form with enough digits ("1.234567e-12").
std::string num(double v);

}  // namespace mural::deck
