// ASAP7 kit adapter: finds the kit, reads model cards once per corner, and turns the
// extracted .sp cell netlists into the form ngspice wants (N-prefixed OSDI instances,
// nfin without W=, no Calibre $-annotations).
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace mural::kit {

// Raised for a kit path that does not exist or holds no ASAP7; what() starts with "nokit".
class NoKit : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Device {
  std::string name;   // instance name as in the kit, e.g. "M23"
  std::string drain, gate, source, bulk, model;
  double l = 0;       // metres
  int nfin = 0;
};

// The channel length the kit's cells are drawn with: every transistor line of the cell netlist
// carries one L (20 nm in ASAP7, while the model cards' default l is 21 nm). The device that
// ages in a cell is this one, so Milestone 1 and the threshold of the ageing model use it.
struct DeviceLength {
  double l = 0;          // metres
  int transistors = 0;   // transistor lines that carry it
  std::string netlist;   // where it was read
};

struct CellNetlist {
  std::string name;
  std::vector<std::string> ports;    // subckt port order
  std::vector<Device> devices;       // transistors of the top subckt
  std::vector<std::string> lines;    // ngspice-ready: parasitic subckts then the cell subckt
  std::string text() const;
};

// Per-transistor edits: a DC shift in series with a gate (ageing), a factor on a length.
struct Edits {
  std::map<std::string, double> gate_shift;  // device -> DC volts in series with its gate (+ = weaker pMOS)
  std::map<std::string, double> l_scale;     // device -> factor on its length
};

class Kit {
 public:
  // root is $PDK_ROOT/asap7 (or any folder with the same layout). Throws NoKit.
  explicit Kit(std::string root, std::string flavour = "R");
  const std::string& root() const { return root_; }
  const std::string& flavour() const { return flavour_; }
  std::string osdi() const;
  std::string netlist_path() const;  // extracted .sp of this flavour
  // Model card text of a corner (TT, FF, SS), read from disk once per process.
  const std::string& model_card(const std::string& corner) const;
  // One model's parameter from a corner's card (e.g. "pmos_rvt", "eot").
  double model_param(const std::string& corner, const std::string& model, const std::string& param) const;
  CellNetlist cell(const std::string& name) const;
  // The one L of every transistor of netlist_path(), read once per process (uniform_length).
  const DeviceLength& device_length() const;
  // Cell area (um^2) from the platform LEF SIZE, when $FLOW_HOME is set; NaN otherwise.
  double cell_area(const std::string& name) const;

 private:
  std::string root_, flavour_;
  mutable std::map<std::string, std::string> cards_;
  mutable std::vector<std::string> joined_;  // netlist with continuations joined, read once
  mutable DeviceLength length_;              // device_length(), once
  const std::vector<std::string>& joined() const;
};

// One model's parameter from a model card's text (a kit card or an edited copy of one); throws
// NoKit naming `where` when the card lacks it.
double card_param(const std::string& card, const std::string& model, const std::string& param, const std::string& where);
// A copy of the card with one parameter of one model set to value (a real change of the device,
// e.g. its gate work function phig). Throws NoKit when the model or parameter is absent.
std::string with_card_param(const std::string& card, const std::string& model, const std::string& param, double value);

// The one L (metres) every transistor line (M...) of a SPICE netlist's text carries, '+'
// continuations joined. Throws NoKit naming `where` when two transistors differ (naming both, with
// their cells), when an L is missing or not a plain number, or when there is no transistor.
DeviceLength uniform_length(const std::string& text, const std::string& where);

// The cell `name` from another netlist file of the kit's form (an edited copy of the kit's
// netlist, say): its subckt and parasitic subckts. Throws NoKit naming the file when it lacks it.
CellNetlist read_cell(const std::string& netlist, const std::string& name);
CellNetlist apply(const CellNetlist& cell, const Edits& edits);
// Writes the ngspice-ready subckt into dir/<cell>.sp (run folder, outside the sources).
std::string write_ready(const CellNetlist& cell, const std::string& dir);
// Default kit root: $PDK_ROOT/asap7. Throws NoKit when PDK_ROOT is unset.
std::string default_root();
// A path as committed files may show it: $PDK_ROOT/... when it lies under $PDK_ROOT, else as given.
std::string shown_path(const std::string& path);

}  // namespace mural::kit
