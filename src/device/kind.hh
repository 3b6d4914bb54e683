// The kinds of device sweep: Id-Vgs at |Vds| = 50 mV and at Vdd, Id-Vds at a fixed |Vgs|.
// Shared by the sweeps that produce them and the fit that reads them.
#pragma once
#include <string>

namespace mural::device {

enum class Kind { IdvgLin, IdvgSat, Idvd };
const char* kind_name(Kind k);  // idvg_lin, idvg_sat, idvd
Kind kind_from(const std::string& name);

}  // namespace mural::device
