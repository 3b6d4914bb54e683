// The stress report of one cell and corner (mural stress), and its reader: the characterisation
// and the independent reference read each pMOS's stressed fraction with read_report.
//
// DIR/stress/<cell>_<corner>.tsv:
//   # key=value           header lines, every key of kHeaderKeys (and a few more: hold, edge_ps,
//                         load_ff, tmax_ps, max_difference, devices = the number of rows)
//   device model gate_net class toggles_per_cycle stressed_fraction ever_stressed drain_net source_net
//                         the column line: the six columns, then three more
//   one row per pMOS of the cell netlist (ever_stressed: 1 when max(V(d), V(s)) - V(g) > |Vth| at
//   some instant of the measured window, else 0; the nets: a port or the kit's parasitic network)
// DIR/stress/<cell>_<corner>.md: the stimulus, the rule, the convergence, a table per device and
// the stress ratio alpha_condition x stressed_fraction for the paper's WC, Nom and BC.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "stress/stress.hh"

namespace mural::stress {

// Keys the header must carry.
extern const std::vector<std::string> kHeaderKeys;
extern const std::vector<std::string> kColumns;
// The rule in one line, as the header's `rule` states it.
extern const char* const kRule;

struct Row {
  std::string device, model, gate_net, cls, drain_net, source_net;
  double toggles_per_cycle = 0, stressed_fraction = 0;
  bool ever_stressed = false;
};

struct Report {
  std::string path;
  std::map<std::string, std::string> header;
  std::vector<Row> rows;
  // The row of a device; throws Error naming the file and the device when it is absent.
  const Row& device(const std::string& name) const;
  const std::string& key(const std::string& k) const;  // throws Error naming the file and the key
};

// Throws Error naming the file and the line on a malformed or incomplete file: a header line that
// is not `# key=value`, a missing header key, a column line other than kColumns, a row of the wrong
// field count, a number that does not parse, a fraction outside [0, 1], a class other than
// clock/data/static, a device twice, or a row count other than the header's `devices`.
Report read_report(const std::string& path);

// The files' text.
struct Context {
  std::string cell, corner, hold_text, deck_path, netlist_path;
  double temp_c = 0, wall_s = 0;
  Workload workload;
};
std::string report_tsv(const Context& ctx, const Outcome& o);
std::string report_md(const Context& ctx, const Outcome& o);

}  // namespace mural::stress
