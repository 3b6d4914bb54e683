// Mural Liberty support: a generic Liberty parser, the library header,
// NLDM tables (lookup as OpenSTA does), and a Liberty writer.
// All numbers in the model (Table, Pin, Header scales) are SI: s, F, V.
#pragma once

#include <Eigen/Dense>
#include <cmath>
#include <limits>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace mural::liberty {

// Every Liberty failure: message carries file, line and what was wrong.
class Error : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------- parser

// `name : value ;` (simple) or `name ( a, b, "c, d" ) ;` (complex).
struct Attr {
  std::string name;
  std::string value;                // simple attribute value
  std::vector<std::string> values;  // complex attribute arguments, quotes stripped
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;               // library, cell, pin, timing, ...
  std::vector<std::string> args;  // group (args) {
  std::vector<Attr> attrs;        // includes define(...) statements as complex attrs
  std::vector<Group> groups;
  int line = 0;
  std::string file;               // set on the root group only

  // First child group of `type` whose first arg is `arg` (any, if arg empty).
  const Group* find(const std::string& type, const std::string& arg = "") const;
  std::vector<const Group*> find_all(const std::string& type) const;
  // As find(), but throws Error (naming `file`) when absent.
  const Group& child(const std::string& type, const std::string& arg,
                     const std::string& file) const;
  const Attr* attr(const std::string& name) const;
};

Group parse_file(const std::string& path);  // plain or gzip (.gz)
Group parse_text(const std::string& text, const std::string& name);

// ---------------------------------------------------------------- header

struct OperatingConditions {
  std::string name;
  double process = NAN, temperature = NAN, voltage = NAN;
};

// input_voltage / output_voltage groups: attribute values kept as written.
struct VoltageGroup {
  std::string type, name;
  std::vector<std::pair<std::string, std::string>> attrs;
};

struct Header {
  std::string library_name, delay_model;
  // Unit strings exactly as in the file, plus their SI scale.
  std::string time_unit;             double time_scale = NAN;         // "1ps"
  std::string capacitive_load_unit;  double cap_scale = NAN;          // "1,ff"
  std::string voltage_unit;          double voltage_scale = NAN;      // "1V"
  std::string current_unit;          double current_scale = NAN;      // "1mA"
  std::string leakage_power_unit;    double leakage_power_scale = NAN;
  std::string pulling_resistance_unit; double resistance_scale = NAN;
  double input_threshold_pct_rise = NAN, input_threshold_pct_fall = NAN;
  double output_threshold_pct_rise = NAN, output_threshold_pct_fall = NAN;
  double slew_lower_threshold_pct_rise = NAN, slew_lower_threshold_pct_fall = NAN;
  double slew_upper_threshold_pct_rise = NAN, slew_upper_threshold_pct_fall = NAN;
  double slew_derate_from_library = NAN;
  double nom_process = NAN, nom_temperature = NAN, nom_voltage = NAN;
  std::vector<std::pair<std::string, double>> voltage_map;
  std::vector<OperatingConditions> operating_conditions;
  std::string default_operating_conditions;
  std::vector<VoltageGroup> voltage_groups;
};

Header read_header(const std::string& path);  // stops parsing at the first cell
Header read_header(const Group& lib);         // from a parsed library (lib.file names it)

// ---------------------------------------------------------------- tables

// NLDM table in SI. index_1 is always the input (or constrained pin)
// transition, index_2 the load (or related pin transition). An empty or
// single-point axis is not interpolated along.
struct Table {
  std::vector<double> index_1, index_2;
  Eigen::MatrixXd values;  // rows = index_1, cols = index_2
  double lookup(double x1, double x2) const;  // bilinear, OpenSTA Table2 rules
};

struct TimingArc {
  std::string related_pin, timing_sense, timing_type;
  // keys: cell_rise, cell_fall, rise_transition, fall_transition,
  //       rise_constraint, fall_constraint
  std::map<std::string, Table> tables;
  std::string when;  // condition (the kit's min_pulse_width groups are per D level); empty: none
};

// The timing group of cell/pin whose related_pin contains `related_pin` and,
// if given, whose timing_type matches; exactly one must match.
TimingArc read_timing_arc(const Group& lib, const Header& h, const std::string& cell,
                          const std::string& pin, const std::string& related_pin,
                          const std::string& timing_type_or_empty);
// Every timing group that matches (e.g. the kit's when-conditioned min_pulse_width groups);
// throws when there is none.
std::vector<TimingArc> read_timing_arcs(const Group& lib, const Header& h, const std::string& cell,
                                        const std::string& pin, const std::string& related_pin,
                                        const std::string& timing_type);
Table read_timing_table(const Group& lib, const Header& h, const std::string& cell,
                        const std::string& pin, const std::string& related_pin,
                        const std::string& timing_type_or_empty,
                        const std::string& table_name);
double read_pin_capacitance(const Group& lib, const Header& h, const std::string& cell,
                            const std::string& pin);  // farads

// ---------------------------------------------------------------- writer model

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

struct Pin {
  std::string name, direction, function;
  bool clock = false;
  double capacitance = kNaN, rise_capacitance = kNaN, fall_capacitance = kNaN,
         max_capacitance = kNaN, max_transition = kNaN;
  std::vector<TimingArc> timing;
};
struct PgPin { std::string name, pg_type, voltage_name; };
struct Ff { std::string iq, iqn, clocked_on, next_state; };
struct Latch { std::string iq, iqn, enable, data_in; };
struct Cell {
  std::string name;
  double area = kNaN;
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  std::optional<Ff> ff;
  std::optional<Latch> latch;
  std::string comment;
};
struct Library {
  std::string name;
  Header header;
  std::vector<Cell> cells;
  std::vector<std::string> comments;  // /* ... */ lines before the library group
  std::string comment;                // the library's `comment` attribute (what was run)
};

// Complete Liberty text, numbers in the header's units.
std::string write_library(const Library& lib);

}  // namespace mural::liberty
