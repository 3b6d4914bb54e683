// IEEE 1481 SPEF of lumped wires: the pipeline's wire capacitors (the SDC's set_load nets, the
// capacitors decks/pipeline_path.sp puts on them) as parasitics OpenSTA reads with read_spef.
// One *D_NET per loaded net: the whole capacitance on the driver pin node, and every load pin
// joined to that node by a 0-ohm resistor. The resistors carry no delay; they are there
// because OpenSTA builds the net from the *RES graph, and a load pin no resistor reaches is
// "partially unannotated" and loses its pin capacitance (seen with sta 3.1.0).
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "deck/netlist.hh"

namespace mural::deck {

// Direction of a pin of a cell: "input" or "output"; throws when the cell or pin is unknown.
using PinDirection = std::function<std::string(const std::string& cell, const std::string& pin)>;

// SPEF of module m with a lumped wire of wire_ff fF on every net matching one of the glob
// patterns (get_nets style). Times in ps, capacitance in fF, resistance in ohm.
// Throws NetlistError when a pattern matches no net, or a loaded net has not exactly one
// driver (an instance output or an input port) and at least one load.
std::string write_spef(const Module& m, const PinDirection& dir, const std::vector<std::string>& patterns,
                       double wire_ff);

}  // namespace mural::deck
