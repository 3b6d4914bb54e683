// mural spef: the SPEF of the pipeline's lumped wires (issue 8, item 7). The same nets and
// value as the SDC's set_load (sta/lifetime.tcl) and the path deck's capacitors.
#include <iostream>
#include <sstream>

#include "app/common.hh"
#include "cell/library.hh"
#include "deck/netlist.hh"
#include "deck/spef.hh"
#include "deck/template.hh"

namespace mural::app {

int cmd_spef(const Options& o) {
  const std::string netlist = get(o, "netlist", std::string(MURAL_SOURCE_DIR) + "/tests/cases/pipeline.v");
  const double wire_ff = std::stod(need(o, "wire-ff"));
  const std::string out = need(o, "out");
  // The patterns of sta/lifetime.tcl's set_load [get_nets {n1_* n2_*}].
  std::istringstream pats(get(o, "nets", "n1_* n2_*"));
  std::vector<std::string> patterns;
  for (std::string p; pats >> p;) patterns.push_back(p);
  const auto m = deck::parse_verilog(read_file(netlist), netlist);
  const auto dir = [](const std::string& cell, const std::string& pin) {
    for (auto& p : cell::spec(cell).pins)
      if (p.name == pin) return p.direction;
    throw deck::NetlistError("cell " + cell + " has no pin " + pin);
  };
  const std::string text = deck::write_spef(m, dir, patterns, wire_ff);
  write_file(out, text);
  size_t nets = 0;
  for (size_t p = text.find("\n*D_NET "); p != std::string::npos; p = text.find("\n*D_NET ", p + 1)) ++nets;
  std::cout << "wrote " << out << ": " << nets << " nets of " << m.name << ", " << deck::num(wire_ff) << " fF each\n";
  return 0;
}

}  // namespace mural::app
