// Liberty writer. Like OpenSTA's LibertyWriter, one short function per group,
// nested the way the file is. Model numbers are SI; output is in the header's
// time_unit and capacitive_load_unit.
#include "liberty/liberty.hh"

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <deque>

namespace mural::liberty {

namespace {

// Tables in the order they are written; the first four are delay tables.
const char* const kTables[] = {"cell_rise",       "rise_transition", "cell_fall",
                               "fall_transition", "rise_constraint", "fall_constraint"};

std::string num(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.10g", v);
  return buf;
}

// 0: delay table, 1: constraint table, -1: unknown.
int table_kind(const std::string& name) {
  for (int i = 0; i < 6; ++i)
    if (name == kTables[i]) return i < 4 ? 0 : 1;
  return -1;
}

// One table axis as written: Liberty variable name and index in file units.
struct Axis {
  std::string variable, index;
};

class Writer {
public:
  explicit Writer(const Library& lib) : lib_(lib), h_(lib.header) {}

  std::string write_library() {
    for (const std::string& c : lib_.comments) line("/* " + comment_text(c) + " */");
    open("library", lib_.name.empty() ? h_.library_name : lib_.name);
    write_header();
    write_templates();
    for (const Cell& c : lib_.cells) write_cell(c);
    close();
    return out_;
  }

private:
  void write_header() {
    if (!lib_.comment.empty()) attr("comment", quote(lib_.comment));
    attr("delay_model", h_.delay_model.empty() ? "table_lookup" : h_.delay_model);
    attr("time_unit", quote(h_.time_unit));
    attr("voltage_unit", quote(h_.voltage_unit));
    attr("current_unit", quote(h_.current_unit));
    attr("leakage_power_unit", quote(h_.leakage_power_unit));
    attr("pulling_resistance_unit", quote(h_.pulling_resistance_unit));
    line("capacitive_load_unit (" + h_.capacitive_load_unit + ");");
    attr("input_threshold_pct_rise", num(h_.input_threshold_pct_rise));
    attr("input_threshold_pct_fall", num(h_.input_threshold_pct_fall));
    attr("output_threshold_pct_rise", num(h_.output_threshold_pct_rise));
    attr("output_threshold_pct_fall", num(h_.output_threshold_pct_fall));
    attr("slew_lower_threshold_pct_rise", num(h_.slew_lower_threshold_pct_rise));
    attr("slew_lower_threshold_pct_fall", num(h_.slew_lower_threshold_pct_fall));
    attr("slew_upper_threshold_pct_rise", num(h_.slew_upper_threshold_pct_rise));
    attr("slew_upper_threshold_pct_fall", num(h_.slew_upper_threshold_pct_fall));
    attr("slew_derate_from_library", num(h_.slew_derate_from_library));
    attr("nom_process", num(h_.nom_process));
    attr("nom_temperature", num(h_.nom_temperature));
    attr("nom_voltage", num(h_.nom_voltage));
    for (const auto& [name, volts] : h_.voltage_map)
      line("voltage_map (" + name + ", " + num(volts) + ");");
    for (const OperatingConditions& oc : h_.operating_conditions) write_operating_conditions(oc);
    if (!h_.default_operating_conditions.empty())
      attr("default_operating_conditions", h_.default_operating_conditions);
    for (const VoltageGroup& vg : h_.voltage_groups) write_voltage_group(vg);
  }

  void write_operating_conditions(const OperatingConditions& oc) {
    open("operating_conditions", oc.name);
    number_attr("process", oc.process, 1);
    number_attr("temperature", oc.temperature, 1);
    number_attr("voltage", oc.voltage, 1);
    close();
  }

  void write_voltage_group(const VoltageGroup& vg) {
    open(vg.type, vg.name);
    for (const auto& [name, value] : vg.attrs) attr(name, value);
    close();
  }

  // lu_table_template groups for the distinct axes used by the tables.
  void write_templates() {
    for (const Cell& c : lib_.cells)
      for (const Pin& p : c.pins)
        for (const TimingArc& arc : p.timing)
          for (const auto& [name, t] : arc.tables) template_for(name, t);
    for (const Template& t : templates_) {
      open("lu_table_template", t.name);
      for (size_t k = 0; k < t.axes.size(); ++k)
        attr("variable_" + std::to_string(k + 1), t.axes[k].variable);
      for (size_t k = 0; k < t.axes.size(); ++k)
        line("index_" + std::to_string(k + 1) + " (\"" + t.axes[k].index + "\");");
      close();
    }
  }

  void write_cell(const Cell& c) {
    open("cell", c.name);
    if (!c.comment.empty()) line("/* " + comment_text(c.comment) + " */");
    number_attr("area", c.area, 1);
    for (const PgPin& pg : c.pg_pins) write_pg_pin(pg);
    if (c.ff) write_ff(*c.ff);
    if (c.latch) write_latch(*c.latch);
    for (const Pin& p : c.pins) write_pin(p);
    close();
  }

  void write_pg_pin(const PgPin& pg) {
    open("pg_pin", pg.name);
    attr("voltage_name", quote(pg.voltage_name));
    attr("pg_type", pg.pg_type);
    close();
  }

  void write_ff(const Ff& ff) {
    open("ff", ff.iq + ", " + ff.iqn);
    attr("clocked_on", quote(ff.clocked_on));
    attr("next_state", quote(ff.next_state));
    close();
  }

  void write_latch(const Latch& l) {
    open("latch", l.iq + ", " + l.iqn);
    attr("enable", quote(l.enable));
    attr("data_in", quote(l.data_in));
    close();
  }

  void write_pin(const Pin& p) {
    open("pin", p.name);
    attr("direction", p.direction);
    if (p.clock) attr("clock", "true");
    number_attr("capacitance", p.capacitance, h_.cap_scale);
    number_attr("rise_capacitance", p.rise_capacitance, h_.cap_scale);
    number_attr("fall_capacitance", p.fall_capacitance, h_.cap_scale);
    number_attr("max_capacitance", p.max_capacitance, h_.cap_scale);
    number_attr("max_transition", p.max_transition, h_.time_scale);
    if (!p.function.empty()) attr("function", quote(p.function));
    for (const TimingArc& arc : p.timing) write_timing(arc);
    close();
  }

  void write_timing(const TimingArc& arc) {
    open("timing", "");
    attr("related_pin", quote(arc.related_pin));
    if (!arc.timing_sense.empty()) attr("timing_sense", arc.timing_sense);
    if (!arc.timing_type.empty()) attr("timing_type", arc.timing_type);
    if (!arc.when.empty()) attr("when", quote(arc.when));
    for (const char* name : kTables) {
      auto it = arc.tables.find(name);
      if (it != arc.tables.end()) write_table(name, it->second);
    }
    close();
  }

  void write_table(const std::string& name, const Table& t) {
    const Template& tmpl = template_for(name, t);
    open(name, tmpl.name);
    for (size_t k = 0; k < tmpl.axes.size(); ++k)
      line("index_" + std::to_string(k + 1) + " (\"" + tmpl.axes[k].index + "\");");
    const Eigen::MatrixXd& v = t.values;
    if (tmpl.axes.size() < 2) {  // scalar or 1-D: a single row
      line("values (\"" + row(std::vector<double>(v.data(), v.data() + v.size())) + "\");");
    } else {
      line("values ( \\");
      for (long r = 0; r < v.rows(); ++r) {
        std::vector<double> vr(v.cols());
        for (long c = 0; c < v.cols(); ++c) vr[c] = v(r, c);
        line("  \"" + row(vr) + "\"" + (r + 1 < v.rows() ? ", \\" : " \\"));
      }
      line(");");
    }
    close();
  }

  struct Template {
    std::string name;
    std::vector<Axis> axes;
    std::string key;
  };

  // The template (created on first use) matching a table's kind and axes.
  const Template& template_for(const std::string& name, const Table& t) {
    int kind = table_kind(name);
    bool delay = kind == 0;
    if (kind < 0)
      throw Error("write_library: unknown table '" + name + "'");
    long n1 = std::max<long>(1, t.index_1.size()), n2 = std::max<long>(1, t.index_2.size());
    if (t.values.rows() != n1 || t.values.cols() != n2)
      throw Error("write_library: table " + name + " is " + std::to_string(t.values.rows()) +
                  "x" + std::to_string(t.values.cols()) + " but its indices are " +
                  std::to_string(t.index_1.size()) + "x" + std::to_string(t.index_2.size()));
    std::vector<Axis> axes;
    if (!t.index_1.empty())
      axes.push_back({delay ? "input_net_transition" : "constrained_pin_transition",
                      row(t.index_1, h_.time_scale)});
    if (!t.index_2.empty())
      axes.push_back({delay ? "total_output_net_capacitance" : "related_pin_transition",
                      row(t.index_2, delay ? h_.cap_scale : h_.time_scale)});
    if (axes.empty()) return scalar_;
    std::string key = delay ? "delay" : "constraint";
    for (const Axis& a : axes) key += "|" + a.variable + "|" + a.index;
    for (const Template& tm : templates_)
      if (tm.key == key) return tm;
    std::string size = std::to_string(n1) + (axes.size() == 2 ? "x" + std::to_string(n2) : "");
    if (axes.size() == 1 && t.index_1.empty()) size = std::to_string(n2);
    // Named by a digest of its axes, so files written apart (one per cell) can be merged:
    // two templates of the same name are then always the same template.
    uint64_t h = 1469598103934665603ull;
    for (unsigned char ch : key) h = (h ^ ch) * 1099511628211ull;
    char digest[9];
    std::snprintf(digest, sizeof digest, "%08x", static_cast<unsigned>(h ^ (h >> 32)));
    std::string base = (delay ? "delay_template_" : "constraint_template_") + size + "_" + digest;
    templates_.push_back({base, axes, key});
    return templates_.back();
  }

  // Comma-separated numbers, converted from SI by dividing by scale.
  std::string row(const std::vector<double>& v, double scale = 0) const {
    double s = scale ? scale : h_.time_scale;
    std::string r;
    for (size_t i = 0; i < v.size(); ++i) r += (i ? ", " : "") + num(v[i] / s);
    return r;
  }

  static std::string quote(const std::string& s) { return "\"" + s + "\""; }

  static std::string comment_text(std::string s) {
    for (size_t p; (p = s.find("*/")) != std::string::npos;) s.replace(p, 2, "* /");
    return s;
  }

  void number_attr(const std::string& name, double v, double scale) {
    if (!std::isnan(v)) attr(name, num(v / scale));
  }

  void attr(const std::string& name, const std::string& value) {
    line(name + " : " + value + ";");
  }

  void open(const std::string& type, const std::string& arg) {
    line(type + " (" + arg + ") {");
    ++depth_;
  }

  void close() {
    --depth_;
    line("}");
  }

  void line(const std::string& s) {
    out_.append(2 * depth_, ' ');
    out_ += s;
    out_ += '\n';
  }

  const Library& lib_;
  const Header& h_;
  std::deque<Template> templates_;  // deque: references stay valid on push_back
  Template scalar_{"scalar", {}, ""};
  std::string out_;
  int depth_ = 0;
};

}  // namespace

std::string write_library(const Library& lib) { return Writer(lib).write_library(); }

}  // namespace mural::liberty
