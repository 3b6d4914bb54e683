#include "deck/spef.hh"

#include <algorithm>
#include <sstream>

#include "deck/template.hh"

namespace mural::deck {

std::string write_spef(const Module& m, const PinDirection& dir, const std::vector<std::string>& patterns,
                       double wire_ff) {
  if (!(wire_ff >= 0)) throw NetlistError("spef: wire capacitance " + num(wire_ff) + " fF is not >= 0");
  std::vector<std::string> loaded;
  for (auto& pat : patterns) {
    bool any = false;
    for (auto& net : m.nets())
      if (glob_match(pat, net)) {
        any = true;
        if (std::find(loaded.begin(), loaded.end(), net) == loaded.end()) loaded.push_back(net);
      }
    if (!any) throw NetlistError("spef: pattern " + pat + " matches no net of " + m.name);
  }
  std::ostringstream s;
  s << "*SPEF \"IEEE 1481-1998\"\n"
    << "*DESIGN \"" << m.name << "\"\n"
    << "*DATE \"not recorded\"\n"
    << "*VENDOR \"Mural\"\n"
    << "*PROGRAM \"mural spef\"\n"
    << "*VERSION \"1\"\n"
    << "*DESIGN_FLOW \"PIN_CAP NONE\" \"NAME_SCOPE LOCAL\"\n"
    << "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    << "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
    << "// Lumped wire of " << num(wire_ff) << " fF on each net below, at its driver; 0-ohm\n"
    << "// resistors join the loads to it (connectivity only, no delay).\n\n"
    << "*PORTS\n";
  for (auto& p : m.ports) s << p << (m.is_input(p) ? " I" : " O") << '\n';
  for (auto& net : loaded) {
    std::string driver;
    std::vector<std::string> loads;
    std::ostringstream conn;
    if (std::find(m.ports.begin(), m.ports.end(), net) != m.ports.end()) {
      if (m.is_input(net)) {
        driver = net;
        conn << "*P " << net << " I\n";
      } else {
        loads.push_back(net);
        conn << "*P " << net << " O\n";
      }
    }
    for (auto& inst : m.instances)
      for (auto& [pin, n] : inst.pins) {
        if (n != net) continue;
        const std::string node = inst.name + ":" + pin;
        const std::string d = dir(inst.cell, pin);
        if (d == "output") {
          if (!driver.empty()) throw NetlistError("spef: net " + net + " has two drivers, " + driver + " and " + node);
          driver = node;
          conn << "*I " << node << " O\n";
        } else if (d == "input") {
          loads.push_back(node);
          conn << "*I " << node << " I\n";
        } else {
          throw NetlistError("spef: pin " + node + " (" + inst.cell + ") has direction '" + d + "'");
        }
      }
    if (driver.empty()) throw NetlistError("spef: net " + net + " has no driver");
    if (loads.empty()) throw NetlistError("spef: net " + net + " has no load");
    s << "\n*D_NET " << net << ' ' << num(wire_ff) << "\n*CONN\n" << conn.str() << "*CAP\n1 " << driver << ' '
      << num(wire_ff) << "\n*RES\n";
    for (size_t k = 0; k < loads.size(); ++k) s << k + 1 << ' ' << driver << ' ' << loads[k] << " 0\n";
    s << "*END\n";
  }
  return s.str();
}

}  // namespace mural::deck
