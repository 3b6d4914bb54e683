// The independent check of Ion and Ioff: decks/ionoff_op.sp (its own netlist, not the sweep
// template) rendered per corner and state and run as a separate `ngspice -b` process, its
// `.op` printout parsed for the drain-source currents. Nothing here calls the sweep code
// (sweep.cc, decks/device_corner.sp, device_sweep.ctl) or the libngspice session.
#pragma once
#include <map>
#include <string>

#include "device/sweep.hh"  // CornerSpec only
#include "kit/kit.hh"

namespace mural::device {

// Source currents of an `ngspice -b` .op printout, lower-case source name -> amperes
// ("vdrain_nmos_rvt#branch  3.5e-05" -> {"vdrain_nmos_rvt", 3.5e-05}).
std::map<std::string, double> parse_op_currents(const std::string& ngspice_stdout);

struct OpCurrents {
  std::map<std::string, double> on, off;  // device -> |Id| per fin, A
  double cpu_s = 0;                       // user + system CPU of the ngspice processes
  int runs = 0;
};

// Both states of one corner, every one of the six devices. dir (<run>/device/ionoff_op) holds
// work/ while a deck runs and failed/<key>/ (deck, .spiceinit, ngspice output, error) when one
// fails; the error names device(s), flavour, corner, state and the deck id.
OpCurrents op_currents(const kit::Kit& kit, const CornerSpec& c, const std::string& dir);

}  // namespace mural::device
