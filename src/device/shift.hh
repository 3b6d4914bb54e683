// The Calimera gate-series method checked against a real change of the device: a parameter of
// one model changed in a copy of the card, the threshold shift it causes measured by the
// extractor (constant current at 50 mV), then that shift applied as a DC source in series with
// the gate of the unchanged device; the two Id-Vgs (50 mV and Vdd) compared over strong
// inversion (|Vgs| above the changed device's vth_lin + 50 mV). A change that is a threshold
// shift (the gate work function phig) agrees; one that is not (mobility u0) does not.
#pragma once
#include <string>

#include "device/sweep.hh"

namespace mural::device {

struct CardVsGate {
  double from = 0, to = 0;  // the parameter's value in the card and in the copy
  double vth0 = 0;          // vth_lin of the unchanged device, V
  double dv_card = 0;       // vth_lin(changed) - vth0, V: the shift the change causes
  int points = 0;           // strong-inversion points compared
  double worst = 0;         // max |I_gate / I_card - 1| over them
};

CardVsGate card_vs_gate(const Context& ctx, const CornerSpec& c, const std::string& device, const std::string& param,
                        double value, double i_crit);

}  // namespace mural::device
