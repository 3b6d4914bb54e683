#include "device/device.hh"

#include <cmath>

#include "deck/template.hh"
#include "measure/waveform.hh"

namespace mural::device {

bool is_pmos(const std::string& model) { return model.rfind("pmos", 0) == 0; }

Sweep idvg(const Context& ctx, const std::string& model, const std::string& corner, int nfin, double vds_abs,
           kit::Celsius temp, double vshift, double vdd_max) {
  const double sign = is_pmos(model) ? -1.0 : 1.0;
  Sweep s{model, corner, nfin, sign * vds_abs, temp, vshift, {}, {}};
  const double l = ctx.kit.device_length().l;  // the cells' L, not the card's default l
  using deck::num;
  const std::string deck = deck::render_file(
      "idvg.sp", {{"model", model},
                  {"nfin", std::to_string(nfin)},
                  {"corner", corner},
                  {"vds_abs", num(vds_abs)},
                  {"vshift", num(vshift)},
                  {"models", ctx.kit.model_card(corner)},
                  {"temp_c", num(temp.value())},
                  {"vd", num(s.vds)},
                  {"l", num(l)},
                  {"vg_start", "0"},
                  {"vg_stop", num(sign * vdd_max)},
                  {"vg_step", num(sign * 0.005)}});
  const std::string tag = "device " + model + " nfin=" + std::to_string(nfin) + " Id-Vgs corner " + corner;
  auto r = spice::run_cached(deck, tag, ctx.cache, ctx.fail_dir);
  s.vg = r.at("v(g)");
  s.id = r.at("i(vd)");
  return s;
}

double i_crit(const kit::Kit& kit, const std::string& corner, const std::string& model, int nfin) {
  const double hfin = kit.model_param(corner, model, "hfin");
  const double tfin = kit.model_param(corner, model, "tfin");
  const double l = kit.device_length().l;  // the L the device is instantiated with
  return 100e-9 * nfin * (2 * hfin + tfin) / l;
}

double vth(const Context& ctx, const Sweep& s) {
  std::vector<double> vg_abs(s.vg.size());
  for (size_t i = 0; i < s.vg.size(); ++i) vg_abs[i] = std::fabs(s.vg[i]);
  return measure::vth_constant_current(vg_abs, s.id, i_crit(ctx.kit, s.corner, s.model, s.nfin));
}

double cox(const kit::Kit& kit, const std::string& corner, const std::string& model) {
  constexpr double eps0 = 8.8541878128e-12;
  return kit.model_param(corner, model, "epsrox") * eps0 / kit.model_param(corner, model, "eot");
}

}  // namespace mural::device
