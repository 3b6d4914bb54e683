#include "kit/kit.hh"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "util/files.hh"

namespace fs = std::filesystem;

namespace mural::kit {
namespace {

std::string slurp(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw NoKit("nokit: cannot read " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}

std::vector<std::string> split_ws(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> out;
  for (std::string t; in >> t;) out.push_back(t);
  return out;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// Drops Calibre's "$X=..." style annotations, which ngspice would misread.
std::string strip_dollar(const std::string& line) {
  std::string out;
  for (auto& tok : split_ws(line))
    if (tok[0] != '$') out += (out.empty() ? "" : " ") + tok;
  return out;
}

double param_value(const std::vector<std::string>& toks, const std::string& key) {
  for (auto& t : toks) {
    auto eq = t.find('=');
    if (eq != std::string::npos && lower(t.substr(0, eq)) == key) return std::stod(t.substr(eq + 1));
  }
  return NAN;
}

// The lines of a SPICE text with '+' continuations appended to the line they continue.
std::vector<std::string> join_lines(const std::string& text) {
  std::vector<std::string> out;
  out.reserve(text.size() / 32);
  for (size_t pos = 0; pos < text.size();) {
    size_t end = text.find('\n', pos);
    if (end == std::string::npos) end = text.size();
    if (text[pos] == '+' && !out.empty())
      out.back().append(" ").append(text, pos + 1, end - pos - 1);
    else
      out.emplace_back(text, pos, end - pos);
    pos = end + 1;
  }
  return out;
}

// A plain number ("2e-08"): NaN for anything else (a SPICE scale suffix such as "20n" included).
double plain_number(const std::string& s) {
  if (s.empty()) return NAN;
  char* end = nullptr;
  const double v = std::strtod(s.c_str(), &end);
  return *end == '\0' && std::isfinite(v) ? v : NAN;
}

DeviceLength length_of_lines(const std::vector<std::string>& lines, const std::string& where) {
  DeviceLength r;
  r.netlist = where;
  std::string cell, first;  // the current subckt; the first transistor, "M0 of cell X"
  for (auto& line : lines) {
    const size_t b = line.find_first_not_of(" \t");
    if (b == std::string::npos) continue;
    const char c0 = line[b];
    if (c0 != 'M' && c0 != 'm' && c0 != '.') continue;  // only .subckt and transistor lines matter
    const auto toks = split_ws(line);
    if (c0 == '.') {
      if (lower(toks[0]) == ".subckt" && toks.size() > 1) cell = toks[1];
      continue;
    }
    const std::string who = toks[0] + " of cell " + (cell.empty() ? "(none)" : cell);
    double l = NAN;
    for (auto& t : toks) {
      const auto eq = t.find('=');
      if (eq != std::string::npos && lower(t.substr(0, eq)) == "l") l = plain_number(t.substr(eq + 1));
    }
    if (!(l > 0)) throw NoKit("nokit: transistor " + who + " in " + where + " has no L as a plain number");
    if (r.transistors == 0) {
      r.l = l;
      first = who;
    } else if (std::fabs(l - r.l) > 1e-9 * r.l) {
      char b[160];
      std::snprintf(b, sizeof b, " has L = %.6g m, %s has L = %.6g m", l, first.c_str(), r.l);
      throw NoKit("nokit: the transistors of " + where + " do not share one length: " + who + b);
    }
    ++r.transistors;
  }
  if (r.transistors == 0) throw NoKit("nokit: no transistor in " + where);
  return r;
}

}  // namespace

DeviceLength uniform_length(const std::string& text, const std::string& where) {
  return length_of_lines(join_lines(text), where);
}

std::string shown_path(const std::string& path) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return path;
  std::string r = root;
  while (r.size() > 1 && r.back() == '/') r.pop_back();
  if (path.compare(0, r.size() + 1, r + "/") != 0) return path;
  return "$PDK_ROOT" + path.substr(r.size());
}

std::string default_root() {
  const char* p = std::getenv("PDK_ROOT");
  if (!p || !*p) throw NoKit("nokit: PDK_ROOT is not set");
  return std::string(p) + "/asap7";
}

Kit::Kit(std::string root, std::string flavour) : root_(std::move(root)), flavour_(std::move(flavour)) {
  if (!fs::is_directory(root_)) throw NoKit("nokit: kit path " + root_ + " does not exist");
  for (const std::string& need : {osdi(), netlist_path(), root_ + "/models/ngspice/7nm_TT.pm"})
    if (!fs::is_regular_file(need)) throw NoKit("nokit: " + root_ + " holds no ASAP7 (missing " + need + ")");
}

std::string Kit::osdi() const { return root_ + "/models/osdi/bsimcmg.osdi"; }
std::string Kit::netlist_path() const { return root_ + "/netlist/asap7sc7p5t_28_" + flavour_ + ".sp"; }

const std::string& Kit::model_card(const std::string& corner) const {
  auto it = cards_.find(corner);
  if (it != cards_.end()) return it->second;
  const std::string path = root_ + "/models/ngspice/7nm_" + corner + ".pm";
  if (!fs::is_regular_file(path)) throw NoKit("nokit: no model card for corner " + corner + " at " + path);
  return cards_[corner] = slurp(path);
}

double card_param(const std::string& card, const std::string& model, const std::string& param, const std::string& where) {
  std::istringstream in(card);
  bool inside = false;
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l[0] == '+') l[0] = ' ';
    for (auto& ch : l)
      if (ch == '=') ch = ' ';
    auto toks = split_ws(l);
    if (toks.empty() || toks[0][0] == '*') continue;
    if (lower(toks[0]) == ".model") {
      inside = toks.size() > 1 && lower(toks[1]) == lower(model);
      continue;
    }
    if (!inside) continue;
    for (size_t i = 0; i + 1 < toks.size(); i += 2)
      if (lower(toks[i]) == lower(param)) return std::stod(toks[i + 1]);
  }
  throw NoKit("nokit: parameter " + param + " of model " + model + " not in " + where);
}

std::string with_card_param(const std::string& card, const std::string& model, const std::string& param, double value) {
  std::istringstream in(card);
  std::ostringstream out;
  bool inside = false, done = false;
  const std::regex re("(^|[\\s+])(" + param + ")(\\s*=\\s*)([-+0-9.eE]+)", std::regex::icase);
  for (std::string l; std::getline(in, l);) {
    auto toks = split_ws(l);
    if (!toks.empty() && lower(toks[0]) == ".model") inside = toks.size() > 1 && lower(toks[1]) == lower(model);
    std::smatch m;
    if (inside && !done && !toks.empty() && toks[0][0] != '*' && std::regex_search(l, m, re)) {
      char buf[64];
      std::snprintf(buf, sizeof buf, "%.10g", value);
      l = m.prefix().str() + m[1].str() + m[2].str() + m[3].str() + buf + m.suffix().str();
      done = true;
    }
    out << l << '\n';
  }
  if (!done) throw NoKit("nokit: parameter " + param + " of model " + model + " not in the card to edit");
  return out.str();
}

double Kit::model_param(const std::string& corner, const std::string& model, const std::string& param) const {
  return card_param(model_card(corner), model, param, "corner " + corner);
}

const std::vector<std::string>& Kit::joined() const {
  if (joined_.empty()) joined_ = join_lines(slurp(netlist_path()));
  return joined_;
}

const DeviceLength& Kit::device_length() const {
  if (length_.transistors == 0) length_ = length_of_lines(joined(), netlist_path());
  return length_;
}

namespace {

// The cell `name` (its subckt and its parasitic subckts PM_<name>%...) from a netlist's joined
// lines; `where` names the netlist in errors.
CellNetlist cell_of_lines(const std::vector<std::string>& lines, const std::string& name, const std::string& where) {
  CellNetlist c;
  c.name = name;
  const std::string pm = "PM_" + name + "%";
  bool keep = false, top = false;
  for (auto& raw : lines) {
    // Only .subckt lines and the kept blocks are tokenised: the netlist has 60,000 lines
    // and splitting all of them was most of a process's fixed cost.
    if (!keep) {
      const size_t b = raw.find_first_not_of(" \t");
      if (b == std::string::npos || (raw.compare(b, 7, ".subckt") != 0 && raw.compare(b, 7, ".SUBCKT") != 0)) continue;
    }
    auto toks = split_ws(raw);
    if (toks.empty() || toks[0][0] == '*') continue;
    if (lower(toks[0]) == ".subckt" && toks.size() > 1) {
      keep = toks[1] == name || toks[1].rfind(pm, 0) == 0;
      top = toks[1] == name;
      if (top) c.ports.assign(toks.begin() + 2, toks.end());
    }
    if (!keep) continue;
    std::string line = strip_dollar(raw);
    if (top && (toks[0][0] == 'M' || toks[0][0] == 'm')) {
      Device d;
      d.name = toks[0];
      d.drain = toks[1];
      d.gate = toks[2];
      d.source = toks[3];
      d.bulk = toks[4];
      d.model = toks[5];
      d.l = param_value(toks, "l");
      d.nfin = static_cast<int>(param_value(toks, "nfin"));
      if (std::isnan(d.l) || d.nfin <= 0) throw NoKit("nokit: device " + d.name + " of " + name + " lacks L or nfin");
      c.devices.push_back(d);
      line.clear();  // written from the Device record by apply()
    }
    if (!line.empty()) c.lines.push_back(line);
    if (lower(toks[0]) == ".ends") keep = top = false;
  }
  if (c.ports.empty()) throw NoKit("nokit: cell " + name + " not in " + where);
  return apply(c, {});
}

}  // namespace

CellNetlist Kit::cell(const std::string& name) const { return cell_of_lines(joined(), name, netlist_path()); }

CellNetlist read_cell(const std::string& netlist, const std::string& name) {
  return cell_of_lines(join_lines(slurp(netlist)), name, netlist);
}

double Kit::cell_area(const std::string& name) const {
  const char* fh = std::getenv("FLOW_HOME");
  if (!fh) return NAN;
  const std::string lef = std::string(fh) + "/platforms/asap7/lef/asap7sc7p5t_28_" + flavour_ + "_1x_220121a.lef";
  std::ifstream f(lef);
  bool in = false;
  for (std::string l; std::getline(f, l);) {
    auto t = split_ws(l);
    if (t.size() >= 2 && t[0] == "MACRO") in = t[1] == name;
    if (in && t.size() >= 4 && t[0] == "SIZE") return std::stod(t[1]) * std::stod(t[3]);
  }
  return NAN;
}

std::string CellNetlist::text() const {
  std::string s;
  for (auto& l : lines) s += l + "\n";
  return s;
}

CellNetlist apply(const CellNetlist& cell, const Edits& edits) {
  auto check = [&](const std::string& dev) {
    for (auto& d : cell.devices)
      if (d.name == dev) return;
    throw std::runtime_error("edit names device " + dev + " which " + cell.name + " lacks");
  };
  for (auto& e : edits.gate_shift) check(e.first);
  for (auto& e : edits.l_scale) check(e.first);
  CellNetlist out = cell;
  out.lines.clear();
  // Rebuild: everything up to the top subckt header, then devices, then the rest.
  bool in_top = false;
  for (auto& l : cell.lines) {
    // skip previously generated device/shift lines
    if (in_top && (l.rfind("N", 0) == 0 || l.rfind("VNBTI_", 0) == 0)) continue;
    out.lines.push_back(l);
    auto toks = split_ws(l);
    if (toks.size() > 1 && lower(toks[0]) == ".subckt" && toks[1] == cell.name) {
      in_top = true;
      for (auto& d : cell.devices) {
        std::string gate = d.gate;
        auto gs = edits.gate_shift.find(d.name);
        if (gs != edits.gate_shift.end() && gs->second != 0.0) {
          gate = d.gate + "_nbti_" + d.name;
          char v[64];
          std::snprintf(v, sizeof v, "%.9g", gs->second);
          // V(gate_int) - V(gate) = shift: a positive shift makes a pMOS harder to turn on.
          out.lines.push_back("VNBTI_" + d.name + " " + gate + " " + d.gate + " DC " + v);
        }
        double l = d.l;
        auto ls = edits.l_scale.find(d.name);
        if (ls != edits.l_scale.end()) l *= ls->second;
        char buf[256];
        std::snprintf(buf, sizeof buf, "N%s %s %s %s %s %s l=%.9g nfin=%d", d.name.c_str(), d.drain.c_str(),
                      gate.c_str(), d.source.c_str(), d.bulk.c_str(), d.model.c_str(), l, d.nfin);
        out.lines.push_back(buf);
      }
    }
    if (!toks.empty() && lower(toks[0]) == ".ends") in_top = false;
  }
  return out;
}

std::string write_ready(const CellNetlist& cell, const std::string& dir) {
  fs::create_directories(dir);
  const std::string path = dir + "/" + cell.name + ".sp";
  util::write_file(path, "* " + cell.name + ": ngspice-ready form written by mural from the kit's extracted netlist\n" +
                             cell.text());
  return path;
}

}  // namespace mural::kit
