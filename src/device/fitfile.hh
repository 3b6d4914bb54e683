// What `mural fit` writes per corner and what `mural playback`, `mural shift` and `mural verify`
// read back: per device the extracted figures, the fitted parameters and the fit's statistics.
#pragma once
#include <string>
#include <vector>

#include "device/fit.hh"

namespace mural::device {

struct DeviceFit {
  std::string device, flavour, type, corner;
  double vdd = 0, temp_c = 0;
  Extracted ex;
  FitResult fit;
  int train_points = 0;
};

// TSV with a header line: device flavour type corner vdd temp_c vth_lin_v vth_sat_v ss_mv_dec
// dibl_mv_v ion_a ioff_a i_crit_a gidl <every parameter by Params::name> train_points
// train_max_err evals starts converged_starts.
std::string format_fits(const std::vector<DeviceFit>& fits);
// Reads it back by column name; throws naming the file and line for anything malformed.
std::vector<DeviceFit> read_fits(const std::string& path);

}  // namespace mural::device
