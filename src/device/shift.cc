#include "device/shift.hh"

#include <algorithm>
#include <cmath>
#include <utility>

#include "measure/waveform.hh"

namespace mural::device {

CardVsGate card_vs_gate(const Context& ctx, const CornerSpec& c, const std::string& device, const std::string& param,
                        double value, double i_crit) {
  CardVsGate r;
  r.from = kit::card_param(c.card, device, param, "corner " + c.name);
  r.to = value;
  CornerSpec changed = c;
  changed.card = kit::with_card_param(c.card, device, param, value);
  auto vth = [&](const Curve& cv) { return measure::vth_constant_current(cv.vgs, cv.id, i_crit); };
  r.vth0 = vth(idvg(ctx, c, device, kVdsLin));
  const auto card_lin = idvg(ctx, changed, device, kVdsLin);
  const auto card_sat = idvg(ctx, changed, device, c.vdd);
  const double vth_card = vth(card_lin);
  r.dv_card = vth_card - r.vth0;
  const auto gate_lin = idvg(ctx, c, device, kVdsLin, r.dv_card);
  const auto gate_sat = idvg(ctx, c, device, c.vdd, r.dv_card);
  for (auto [a, b] : {std::pair{&card_lin, &gate_lin}, std::pair{&card_sat, &gate_sat}})
    for (size_t i = 0; i < a->vgs.size(); ++i)
      if (a->vgs[i] > vth_card + 0.05) {
        ++r.points;
        r.worst = std::max(r.worst, std::fabs(b->id[i] / a->id[i] - 1));
      }
  return r;
}

}  // namespace mural::device
