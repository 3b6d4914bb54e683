// NLDM tables: OpenSTA-style lookup and reading timing arcs from a parsed library.
#include "liberty/liberty.hh"

#include <cstdlib>
#include <sstream>

namespace mural::liberty {

namespace {

// OpenSTA TableAxis::findAxisIndex: lower point of the interval holding v;
// values outside the axis use the first or last interval (extrapolation).
size_t axis_index(const std::vector<double>& axis, double v) {
  size_t max = axis.size() - 1;
  if (max == 0 || v <= axis[0]) return 0;
  if (v >= axis[max]) return max - 1;
  size_t lo = 0, hi = max;  // axis[lo] <= v < axis[hi]
  while (hi - lo > 1) {
    size_t mid = (lo + hi) / 2;
    (v >= axis[mid] ? lo : hi) = mid;
  }
  return lo;
}

double fraction(const std::vector<double>& axis, size_t i, double v) {
  return (v - axis[i]) / (axis[i + 1] - axis[i]);
}

}  // namespace

// Same arithmetic as OpenSTA Table2::findValue (and Table1 for 1-point axes).
double Table::lookup(double x1, double x2) const {
  long n1 = values.rows(), n2 = values.cols();
  if (n1 < 1 || n2 < 1 || (n1 > 1 && long(index_1.size()) != n1) ||
      (n2 > 1 && long(index_2.size()) != n2))
    throw Error("liberty table: values shape does not match its indices");
  if (n1 == 1 && n2 == 1) return values(0, 0);
  if (n1 == 1) {
    size_t j = axis_index(index_2, x2);
    double d2 = fraction(index_2, j, x2);
    return (1 - d2) * values(0, j) + d2 * values(0, j + 1);
  }
  size_t i = axis_index(index_1, x1);
  double d1 = fraction(index_1, i, x1);
  if (n2 == 1) return (1 - d1) * values(i, 0) + d1 * values(i + 1, 0);
  size_t j = axis_index(index_2, x2);
  double d2 = fraction(index_2, j, x2);
  return (1 - d1) * (1 - d2) * values(i, j) + d1 * (1 - d2) * values(i + 1, j) +
         d1 * d2 * values(i + 1, j + 1) + (1 - d1) * d2 * values(i, j + 1);
}

namespace {

const char* const kTableNames[] = {"cell_rise",       "cell_fall",      "rise_transition",
                                   "fall_transition", "rise_constraint", "fall_constraint"};

class ArcReader {
public:
  ArcReader(const Group& lib, const Header& h, std::string ctx)
      : lib_(lib), h_(h), ctx_(std::move(ctx)) {}

  [[noreturn]] void fail(int line, const std::string& what) const {
    throw Error(lib_.file + ":" + std::to_string(line) + ": " + ctx_ + ": " + what);
  }

  Table table(const Group& g) const {
    if (g.args.size() != 1) fail(g.line, g.type + " needs one template name");
    const Attr* vals = g.attr("values");
    if (!vals || !vals->complex) fail(g.line, g.type + " has no values");
    Table t;
    if (g.args[0] == "scalar") {
      std::vector<double> v = numbers(*vals, g.type + " values");
      if (v.size() != 1) fail(vals->line, "scalar " + g.type + " needs one value");
      t.values = Eigen::MatrixXd::Constant(1, 1, v[0] * h_.time_scale);
      return t;
    }
    const Group& tmpl = lib_.child("lu_table_template", g.args[0], lib_.file);
    if (tmpl.attr("variable_3")) fail(tmpl.line, "3-D table templates are not supported");
    std::vector<double> axis[2];
    bool swap = false;
    int dims = 0;
    for (int k = 0; k < 2; ++k) {
      std::string n = std::to_string(k + 1);
      const Attr* var = tmpl.attr("variable_" + n);
      if (!var) break;
      ++dims;
      const Attr* idx = g.attr("index_" + n);
      if (!idx) idx = tmpl.attr("index_" + n);
      if (!idx) fail(g.line, g.type + " has no index_" + n);
      double scale = 0;
      bool second_role = false;  // load or related pin transition
      if (var->value == "input_net_transition" || var->value == "constrained_pin_transition") {
        scale = h_.time_scale;
      } else if (var->value == "related_pin_transition") {
        scale = h_.time_scale;
        second_role = true;
      } else if (var->value == "total_output_net_capacitance") {
        scale = h_.cap_scale;
        second_role = true;
      } else {
        fail(var->line, "unsupported table variable '" + var->value + "'");
      }
      if (k == 0) swap = second_role;
      axis[k] = numbers(*idx, g.type + " index_" + n);
      for (double& x : axis[k]) x *= scale;
    }
    if (dims == 0) fail(tmpl.line, "template " + g.args[0] + " has no variable_1");
    // Raw matrix: rows along variable_1, columns along variable_2.
    size_t rows = axis[0].size(), cols = dims == 2 ? axis[1].size() : 1;
    std::vector<std::vector<double>> raw;
    for (size_t r = 0; r < vals->values.size(); ++r)
      raw.push_back(numbers_of(vals->values[r], vals->line, g.type + " values"));
    if (dims == 1 && raw.size() == 1) {  // 1-D: one row listing variable_1 points
      for (double v : raw[0]) raw.push_back({v});
      raw.erase(raw.begin());
    }
    if (raw.size() != rows) fail(vals->line, g.type + " values has " +
                                 std::to_string(raw.size()) + " rows, expected " +
                                 std::to_string(rows));
    Eigen::MatrixXd m(rows, cols);
    for (size_t r = 0; r < rows; ++r) {
      if (raw[r].size() != cols)
        fail(vals->line, g.type + " values row " + std::to_string(r + 1) + " has " +
                             std::to_string(raw[r].size()) + " entries, expected " +
                             std::to_string(cols));
      for (size_t c = 0; c < cols; ++c) m(r, c) = raw[r][c] * h_.time_scale;
    }
    // Our convention: index_1 is the input (constrained pin) transition and
    // index_2 the load (related pin transition). A template whose variable_1
    // is total_output_net_capacitance or related_pin_transition is swapped
    // (transposed) here.
    if (swap) {
      t.index_2 = axis[0];
      t.index_1 = axis[1];
      t.values = m.transpose();
    } else {
      t.index_1 = axis[0];
      t.index_2 = axis[1];
      t.values = m;
    }
    return t;
  }

private:
  std::vector<double> numbers(const Attr& a, const std::string& what) const {
    std::vector<double> out;
    for (const std::string& s : a.values) {
      std::vector<double> part = numbers_of(s, a.line, what);
      out.insert(out.end(), part.begin(), part.end());
    }
    return out;
  }

  std::vector<double> numbers_of(const std::string& s, int line,
                                 const std::string& what) const {
    std::vector<double> out;
    const char* p = s.c_str();
    while (true) {
      while (*p == ' ' || *p == '\t' || *p == ',' || *p == '\n' || *p == '\r') ++p;
      if (!*p) break;
      char* e = nullptr;
      double v = std::strtod(p, &e);
      if (e == p || !std::isfinite(v) ||
          (*e && *e != ',' && *e != ' ' && *e != '\t' && *e != '\n' && *e != '\r'))
        fail(line, what + ": bad number in '" + s + "'");
      out.push_back(v);
      p = e;
    }
    return out;
  }

  const Group& lib_;
  const Header& h_;
  std::string ctx_;
};

bool lists_pin(const std::string& related, const std::string& pin) {
  std::istringstream in(related);
  std::string w;
  while (in >> w)
    if (w == pin) return true;
  return false;
}

std::string attr_value(const Group& g, const char* name) {
  const Attr* a = g.attr(name);
  return a ? a->value : "";
}

}  // namespace

namespace {

// Every timing group of cell/pin matching related_pin and timing_type, read; throws when none.
std::vector<TimingArc> matching_arcs(const Group& lib, const Header& h, const std::string& cell,
                                     const std::string& pin, const std::string& related_pin,
                                     const std::string& timing_type, bool unique) {
  std::string ctx = "cell " + cell + " pin " + pin + " related_pin " + related_pin +
                    (timing_type.empty() ? "" : " timing_type " + timing_type);
  const Group& p = lib.child("cell", cell, lib.file).child("pin", pin, lib.file);
  ArcReader reader(lib, h, ctx);
  std::vector<const Group*> found;
  for (const Group* t : p.find_all("timing")) {
    if (!lists_pin(attr_value(*t, "related_pin"), related_pin)) continue;
    std::string type = attr_value(*t, "timing_type");
    if (type.empty()) type = "combinational";  // Liberty default
    if (!timing_type.empty() && type != timing_type) continue;
    found.push_back(t);
  }
  if (found.empty()) reader.fail(p.line, "no matching timing group");
  // Several groups of one arc with `when` conditions beside one without (a scan flop's): the
  // unconditional group is the arc's table.
  if (unique && found.size() > 1) {
    std::vector<const Group*> plain;
    for (const Group* f : found)
      if (attr_value(*f, "when").empty()) plain.push_back(f);
    if (plain.size() == 1) found = plain;
  }
  if (unique && found.size() > 1)
    reader.fail(found[0]->line, std::to_string(found.size()) + " timing groups match; ambiguous");
  std::vector<TimingArc> arcs;
  for (const Group* f : found) {
    TimingArc arc;
    arc.related_pin = related_pin;
    arc.timing_sense = attr_value(*f, "timing_sense");
    arc.timing_type = attr_value(*f, "timing_type");
    arc.when = attr_value(*f, "when");
    for (const char* name : kTableNames)
      if (const Group* g = f->find(name)) arc.tables[name] = reader.table(*g);
    arcs.push_back(arc);
  }
  return arcs;
}

}  // namespace

TimingArc read_timing_arc(const Group& lib, const Header& h, const std::string& cell,
                          const std::string& pin, const std::string& related_pin,
                          const std::string& timing_type) {
  return matching_arcs(lib, h, cell, pin, related_pin, timing_type, true).at(0);
}

std::vector<TimingArc> read_timing_arcs(const Group& lib, const Header& h, const std::string& cell,
                                        const std::string& pin, const std::string& related_pin,
                                        const std::string& timing_type) {
  return matching_arcs(lib, h, cell, pin, related_pin, timing_type, false);
}

Table read_timing_table(const Group& lib, const Header& h, const std::string& cell,
                        const std::string& pin, const std::string& related_pin,
                        const std::string& timing_type, const std::string& table_name) {
  TimingArc arc = read_timing_arc(lib, h, cell, pin, related_pin, timing_type);
  auto it = arc.tables.find(table_name);
  if (it == arc.tables.end())
    throw Error(lib.file + ": cell " + cell + " pin " + pin + " related_pin " + related_pin +
                ": timing group has no table " + table_name);
  return it->second;
}

double read_pin_capacitance(const Group& lib, const Header& h, const std::string& cell,
                            const std::string& pin) {
  const Group& p = lib.child("cell", cell, lib.file).child("pin", pin, lib.file);
  const Attr* a = p.attr("capacitance");
  char* e = nullptr;
  double v = a ? std::strtod(a->value.c_str(), &e) : 0;
  if (!a || a->complex || e == a->value.c_str() || *e)
    throw Error(lib.file + ":" + std::to_string(a ? a->line : p.line) + ": cell " + cell +
                " pin " + pin + ": missing or bad capacitance");
  return v * h.cap_scale;
}

}  // namespace mural::liberty
