#include "catalogue/catalogue.hh"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "liberty/liberty.hh"

namespace mural::catalogue {
namespace {

std::string where(const std::string& path, const liberty::Group& g) {
  return "catalogue " + path + " line " + std::to_string(g.line) + ", " + g.type + " (" +
         (g.args.empty() ? std::string() : g.args[0]) + ")";
}

std::string value(const liberty::Group& g, const std::string& name, const std::string& path, bool required) {
  const liberty::Attr* a = g.attr(name);
  if (!a) {
    if (required) throw CatalogueError(where(path, g) + ": no " + name);
    return "";
  }
  return a->value;
}

bool flag(const liberty::Group& g, const std::string& name, const std::string& path) {
  const std::string v = value(g, name, path, false);
  if (v.empty() || v == "false") return false;
  if (v == "true") return true;
  throw CatalogueError(where(path, g) + ": " + name + " is '" + v + "', not true or false");
}

std::vector<std::string> words(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> w;
  for (std::string x; in >> x;) w.push_back(x);
  return w;
}

// "0", "1 month", "10 years" ... as seconds (a year of 365.25 days, a month a twelfth of it).
double age_seconds(const std::string& s, const std::string& at) {
  const auto w = words(s);
  constexpr double kYear = 365.25 * 86400;
  if (w.size() == 1 && w[0] == "0") return 0;
  if (w.size() == 2) {
    char* end = nullptr;
    const double n = std::strtod(w[0].c_str(), &end);
    if (*end == '\0' && n > 0) {
      if (w[1] == "month" || w[1] == "months") return n * kYear / 12;
      if (w[1] == "year" || w[1] == "years") return n * kYear;
      if (w[1] == "hour" || w[1] == "hours") return n * 3600;
    }
  }
  throw CatalogueError(at + ": age '" + s + "' is not 0 or '<n> month(s)|year(s)|hour(s)'");
}

void check_expr(const std::string& text, const std::string& at, const std::string& what) {
  try {
    Expr e(text);
  } catch (const LogicError& e) {
    throw CatalogueError(at + ": " + what + ": " + e.what());
  }
}

Cell read_cell(const liberty::Group& g, const std::string& path) {
  const std::string at = where(path, g);
  Cell c;
  if (g.args.size() != 1) throw CatalogueError(at + ": a cell has one name");
  c.name = g.args[0];
  c.line = g.line;
  c.family = value(g, "mural_family", path, true);
  c.corners = words(value(g, "mural_corners", path, true));
  if (c.corners.empty()) throw CatalogueError(at + ": mural_corners names no corner");
  c.ci = words(value(g, "mural_ci", path, false));
  c.scenarios = words(value(g, "mural_scenarios", path, false));
  c.bench = flag(g, "mural_bench", path);
  c.sens = flag(g, "mural_sens", path);
  for (auto& w : c.ci)
    if (w.find(':') == std::string::npos && !(w == "none" && c.ci.size() == 1))
      throw CatalogueError(at + ": mural_ci word '" + w + "' is not corner:scenario (or none alone)");
  std::set<std::string> seen;
  for (const liberty::Group* p : g.find_all("pin")) {
    Pin pin;
    const std::string pat = where(path, *p) + " of cell " + c.name;
    if (p->args.size() != 1) throw CatalogueError(pat + ": a pin has one name");
    pin.name = p->args[0];
    if (!seen.insert(pin.name).second) throw CatalogueError(pat + ": pin named twice");
    pin.direction = value(*p, "direction", path, true);
    if (pin.direction != "input" && pin.direction != "output")
      throw CatalogueError(pat + ": direction " + pin.direction + " (input or output)");
    pin.function = value(*p, "function", path, false);
    pin.nextstate_type = value(*p, "nextstate_type", path, false);
    pin.clock = flag(*p, "clock", path);
    pin.gate_enable = flag(*p, "clock_gate_enable_pin", path);
    pin.gate_test = flag(*p, "clock_gate_test_pin", path);
    static const std::set<std::string> kNext{"", "data", "scan_in", "scan_enable", "preset", "clear", "load"};
    if (!kNext.count(pin.nextstate_type)) throw CatalogueError(pat + ": nextstate_type " + pin.nextstate_type);
    if (pin.direction == "output" && pin.function.empty()) throw CatalogueError(pat + ": an output needs a function");
    if (pin.direction == "input" && !pin.function.empty()) throw CatalogueError(pat + ": an input has no function");
    if (pin.direction == "output" && (pin.clock || pin.gate_enable || pin.gate_test || !pin.nextstate_type.empty()))
      throw CatalogueError(pat + ": clock, clock_gate_*_pin and nextstate_type are roles of an input, not of an output");
    if (!pin.function.empty()) check_expr(pin.function, pat, "function");
    c.pins.push_back(pin);
  }
  if (c.inputs().empty() || c.outputs().empty()) throw CatalogueError(at + ": a cell needs an input and an output");
  for (const std::string kind : {"ff", "latch"})
    if (const liberty::Group* s = g.find(kind)) {
      if (c.state) throw CatalogueError(at + ": more than one ff or latch group");
      const std::string sat = where(path, *s) + " of cell " + c.name;
      if (s->args.size() != 2) throw CatalogueError(sat + ": " + kind + " (IQ, IQN) names two internal states");
      State st;
      st.group = kind;
      st.iq = s->args[0], st.iqn = s->args[1];
      st.clocked_on = value(*s, kind == "ff" ? "clocked_on" : "enable", path, true);
      st.next_state = value(*s, kind == "ff" ? "next_state" : "data_in", path, true);
      st.clear = value(*s, "clear", path, false);
      st.preset = value(*s, "preset", path, false);
      st.clear_preset_var1 = value(*s, "clear_preset_var1", path, false);
      st.clear_preset_var2 = value(*s, "clear_preset_var2", path, false);
      for (auto* e : {&st.clocked_on, &st.next_state, &st.clear, &st.preset})
        if (!e->empty()) check_expr(*e, sat, "expression");
      c.state = st;
    }
  if (g.find("statetable"))
    throw CatalogueError(at + ": statetable is not read yet (a clock gate's state: issue 16)");
  // Every variable of every expression is a pin or an internal state.
  std::set<std::string> names;
  for (auto& p : c.pins) names.insert(p.name);
  if (c.state) names.insert(c.state->iq), names.insert(c.state->iqn);
  auto known = [&](const std::string& text, const std::string& what) {
    if (text.empty()) return;
    const Expr e(text);
    for (auto& v : e.variables())
      if (!names.count(v)) throw CatalogueError(at + ": " + what + " \"" + text + "\" names " + v + ", not a pin of the cell");
  };
  for (auto& p : c.pins) known(p.function, "function of " + p.name);
  if (c.state) {
    known(c.state->clocked_on, c.state->group == "ff" ? "clocked_on" : "enable");
    known(c.state->next_state, c.state->group == "ff" ? "next_state" : "data_in");
    known(c.state->clear, "clear");
    known(c.state->preset, "preset");
  }
  // Roles against the state: the clock pins are what clocked_on (enable) names, and a data or
  // scan pin is named by next_state (data_in).
  auto named = [](const std::string& text, const std::string& pin) {
    if (text.empty()) return false;
    const auto v = Expr(text).variables();
    return std::find(v.begin(), v.end(), pin) != v.end();
  };
  for (auto& p : c.pins) {
    if (p.clock && !c.state)
      throw CatalogueError(at + ": pin " + p.name + " is a clock (clock : true) but the cell has no ff or latch group");
    if (!c.state) continue;
    const bool ff = c.state->group == "ff";
    const std::string con = ff ? "clocked_on" : "enable", nxt = ff ? "next_state" : "data_in";
    if (p.clock != named(c.state->clocked_on, p.name))
      throw CatalogueError(at + ": pin " + p.name + (p.clock ? " is a clock (clock : true) but " + con + " \"" +
                                                                   c.state->clocked_on + "\" does not name it"
                                                             : " is named by " + con + " \"" + c.state->clocked_on +
                                                                   "\" but has no clock : true"));
    const std::string& t = p.nextstate_type;
    if ((t == "data" || t == "scan_in" || t == "scan_enable") && !named(c.state->next_state, p.name))
      throw CatalogueError(at + ": pin " + p.name + " has nextstate_type " + t + " but " + nxt + " \"" +
                           c.state->next_state + "\" does not name it");
  }
  return c;
}

// " line N, in cell (X) of line M": the row a parse error's line falls in ("" when the error names
// no line of the file).
std::string garbled_row(const std::string& path, const std::string& error) {
  const std::regex at(std::regex_replace(path, std::regex(R"([.^$|()\[\]{}*+?\\])"), R"(\$&)") + R"(:(\d+):)");
  std::smatch m;
  if (!std::regex_search(error, m, at)) return "";
  const int line = std::stoi(m[1]);
  std::ifstream f(path);
  std::string l, row;
  int row_line = 0;
  static const std::regex start(R"(^\s*((cell|mural_corner|mural_scenario)\s*\([^)]*\)))");
  for (int n = 1; n <= line && std::getline(f, l); ++n) {
    std::smatch r;
    if (std::regex_search(l, r, start)) row = r[1], row_line = n;
  }
  return " line " + std::to_string(line) +
         (row.empty() ? std::string() : ", in the row " + row + " of line " + std::to_string(row_line));
}

}  // namespace

const Pin& Cell::pin(const std::string& n) const {
  for (auto& p : pins)
    if (p.name == n) return p;
  throw CatalogueError("cell " + name + " has no pin " + n);
}
std::vector<std::string> Cell::inputs() const {
  std::vector<std::string> v;
  for (auto& p : pins)
    if (p.direction == "input") v.push_back(p.name);
  return v;
}
std::vector<std::string> Cell::outputs() const {
  std::vector<std::string> v;
  for (auto& p : pins)
    if (p.direction == "output") v.push_back(p.name);
  return v;
}

const Cell& Catalogue::cell(const std::string& n) const {
  for (auto& c : cells)
    if (c.name == n) return c;
  throw CatalogueError("cell " + n + " is not in the catalogue " + path);
}
const Corner& Catalogue::corner(const std::string& n) const {
  for (auto& c : corners)
    if (c.name == n) return c;
  throw CatalogueError("corner " + n + " is not a row of the catalogue " + path);
}
const Scenario& Catalogue::scenario(const std::string& n) const {
  for (auto& s : scenarios)
    if (s.name == n) return s;
  throw CatalogueError("scenario " + n + " is not a row of the catalogue " + path);
}
std::vector<std::string> Catalogue::cell_names() const {
  std::vector<std::string> v;
  for (auto& c : cells) v.push_back(c.name);
  return v;
}
std::vector<std::string> Catalogue::corner_names() const {
  std::vector<std::string> v;
  for (auto& c : corners) v.push_back(c.name);
  return v;
}
std::vector<Build> Catalogue::builds(bool ci) const {
  std::vector<Build> b;
  for (auto& c : cells)
    for (auto& k : c.corners)
      for (auto& s : corner(k).scenarios) {
        if (!c.scenarios.empty() && std::find(c.scenarios.begin(), c.scenarios.end(), s) == c.scenarios.end()) continue;
        bool in = !ci || c.ci.empty();  // "none": no build of the cell in the sample
        for (auto& w : c.ci) in = in || w == k + ":" + s || w == k + ":*";
        if (in) b.push_back({c.name, k, s});
      }
  return b;
}

Catalogue read(const std::string& path) {
  liberty::Group lib;
  try {
    lib = liberty::parse_file(path);
  } catch (const std::exception& e) {
    throw CatalogueError("catalogue " + path + garbled_row(path, e.what()) + ": " + e.what());
  }
  Catalogue cat;
  cat.path = path;
  std::set<std::string> names;
  for (const liberty::Group* g : lib.find_all("mural_scenario")) {
    const std::string at = where(path, *g);
    if (g->args.size() != 1 || !names.insert("scenario " + g->args[0]).second)
      throw CatalogueError(at + ": a scenario has one name, used once");
    Scenario s;
    s.name = g->args[0];
    s.condition = value(*g, "condition", path, true);
    if (s.condition == "none") s.condition.clear();
    s.age_s = age_seconds(value(*g, "age", path, true), at);
    if (s.condition.empty() != (s.age_s == 0)) throw CatalogueError(at + ": a condition needs an age, and none none");
    const std::string use = value(*g, "mural_use", path, false);
    if (!use.empty() && use != "unseen") throw CatalogueError(at + ": mural_use is '" + use + "', not unseen");
    s.unseen = use == "unseen";
    const std::string ci = value(*g, "mural_ci", path, false);
    if (!ci.empty() && (ci != "true" || !s.unseen))
      throw CatalogueError(at + ": mural_ci : true marks an unseen point of the CI sample; not '" + ci + "' here");
    s.ci = ci == "true";
    cat.scenarios.push_back(s);
  }
  for (const liberty::Group* g : lib.find_all("mural_corner")) {
    const std::string at = where(path, *g);
    if (g->args.size() != 1 || !names.insert("corner " + g->args[0]).second)
      throw CatalogueError(at + ": a corner has one name, used once");
    Corner c;
    c.name = g->args[0];
    c.line = g->line;
    c.model_card = value(*g, "model_card", path, true);
    c.nldm = value(*g, "nldm", path, true);
    c.scenarios = words(value(*g, "mural_scenarios", path, true));
    for (auto& s : c.scenarios) {
      const Scenario& row = cat.scenario(s);
      if (row.unseen) throw CatalogueError(at + ": scenario " + s + " is a prediction point, never characterised");
    }
    cat.corners.push_back(c);
  }
  for (const liberty::Group* g : lib.find_all("cell")) {
    Cell c = read_cell(*g, path);
    if (!names.insert("cell " + c.name).second) throw CatalogueError(where(path, *g) + ": cell named twice");
    for (auto& k : c.corners) {
      try {
        cat.corner(k);
      } catch (const CatalogueError& e) {
        throw CatalogueError(where(path, *g) + ": " + e.what());
      }
    }
    for (auto& s : c.scenarios) {
      bool ok = false;
      for (auto& k : c.corners) {
        const auto& sc = cat.corner(k).scenarios;
        ok = ok || std::find(sc.begin(), sc.end(), s) != sc.end();
      }
      if (!ok) throw CatalogueError(where(path, *g) + ": mural_scenarios names " + s + ", a scenario of none of its corners");
    }
    for (auto& w : c.ci) {
      if (w == "none" && c.ci.size() == 1) continue;
      const std::string k = w.substr(0, w.find(':')), s = w.substr(w.find(':') + 1);
      bool ok = std::find(c.corners.begin(), c.corners.end(), k) != c.corners.end();
      if (ok && s != "*") {
        const auto& sc = cat.corner(k).scenarios;
        ok = std::find(sc.begin(), sc.end(), s) != sc.end() &&
             (c.scenarios.empty() || std::find(c.scenarios.begin(), c.scenarios.end(), s) != c.scenarios.end());
      }
      if (!ok) throw CatalogueError(where(path, *g) + ": mural_ci names " + w + ", not a build of the cell");
    }
    cat.cells.push_back(c);
  }
  if (cat.cells.empty() || cat.corners.empty() || cat.scenarios.empty())
    throw CatalogueError("catalogue " + path + ": needs cells, corners and scenarios");
  return cat;
}

namespace {
void canonical(const liberty::Group& g, const std::string& indent, std::string& out) {
  out += indent + g.type + " (";
  for (size_t i = 0; i < g.args.size(); ++i) out += (i ? ", " : "") + g.args[i];
  out += ") {\n";
  for (auto& a : g.attrs) {
    out += indent + "  " + a.name;
    if (a.complex) {
      out += " (";
      for (size_t i = 0; i < a.values.size(); ++i) out += (i ? ", \"" : "\"") + a.values[i] + "\"";
      out += ");\n";
    } else {
      out += " : \"" + a.value + "\";\n";
    }
  }
  for (auto& s : g.groups) canonical(s, indent + "  ", out);
  out += indent + "}\n";
}
}  // namespace

std::map<std::string, std::string> row_texts(const std::string& path) {
  const liberty::Group lib = liberty::parse_file(path);
  std::map<std::string, std::string> rows;
  for (auto& [type, key] : {std::pair<const char*, const char*>{"cell", "cell_"}, {"mural_corner", "corner_"},
                            {"mural_scenario", "scenario_"}})
    for (const liberty::Group* g : lib.find_all(type)) {
      if (g->args.size() != 1) throw CatalogueError(where(path, *g) + ": a row has one name");
      canonical(*g, "", rows[key + g->args[0]]);
    }
  return rows;
}

std::string logic_signature(const Cell& c) {
  std::string s;
  for (auto& p : c.pins) {
    s += (s.empty() ? "" : "; ") + p.name + " " + p.direction;
    if (!p.function.empty()) s += " function \"" + p.function + "\"";
    if (!p.nextstate_type.empty()) s += " nextstate_type " + p.nextstate_type;
    if (p.clock) s += " clock";
    if (p.gate_enable) s += " clock_gate_enable_pin";
    if (p.gate_test) s += " clock_gate_test_pin";
  }
  if (c.state) {
    const auto& st = *c.state;
    const bool ff = st.group == "ff";
    s += "; " + st.group + " (" + st.iq + ", " + st.iqn + ") " + (ff ? "clocked_on" : "enable") + " \"" +
         st.clocked_on + "\" " + (ff ? "next_state" : "data_in") + " \"" + st.next_state + "\"";
    for (auto& [k, v] : {std::pair<const char*, const std::string*>{"clear", &st.clear}, {"preset", &st.preset},
                         {"clear_preset_var1", &st.clear_preset_var1}, {"clear_preset_var2", &st.clear_preset_var2}})
      if (!v->empty()) s += std::string(" ") + k + " \"" + *v + "\"";
  }
  return s;
}

std::string default_path() {
  if (const char* p = std::getenv("MURAL_CATALOGUE"); p && *p) return p;
  return std::string(MURAL_SOURCE_DIR) + "/cells/catalogue.lib";
}

const Catalogue& get() {
  static const Catalogue cat = read(default_path());
  return cat;
}

}  // namespace mural::catalogue
