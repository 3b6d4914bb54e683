// Device sweeps and threshold extraction on the kit's BSIM-CMG cards.
//
// Threshold rule (constant current): |Vth| is the |Vgs| at which |Id| reaches
//   I_crit = 100 nA * W_eff / L,  W_eff = nfin * (2*hfin + tfin),
// at |Vds| = 50 mV, with hfin and tfin read from the model card and L the cells' L
// (kit::Kit::device_length: the one L of every transistor of the kit's cell netlist, 20 nm; the
// card's default l, 21 nm, is not used). The device is instantiated with that same L.
// Interpolated in log|Id|.
#pragma once
#include <string>
#include <vector>

#include "kit/kit.hh"
#include "kit/temperature.hh"
#include "spice/cache.hh"

namespace mural::device {

struct Sweep {
  std::string model, corner;
  int nfin = 1;
  double vds = 0;      // volts, signed (negative for pMOS)
  kit::Celsius temp{25.0};  // SPICE .temp
  double vshift = 0;   // DC source in series with the gate
  std::vector<double> vg, id;
};

struct Context {
  const kit::Kit& kit;
  const spice::Cache& cache;
  std::string fail_dir;
};

bool is_pmos(const std::string& model);
// Id-Vgs from 0 to +-vdd_max in 5 mV steps (decks/idvg.sp), l = the cells' L.
Sweep idvg(const Context& ctx, const std::string& model, const std::string& corner, int nfin, double vds_abs,
           kit::Celsius temp, double vshift, double vdd_max);
double i_crit(const kit::Kit& kit, const std::string& corner, const std::string& model, int nfin);
// |Vth| by the rule above.
double vth(const Context& ctx, const Sweep& s);
// Gate oxide capacitance per area (F/m^2) from the card: epsrox * eps0 / eot.
double cox(const kit::Kit& kit, const std::string& corner, const std::string& model);

}  // namespace mural::device
