// Playback, the sign-off of the fitted model (read by neither OpenSTA nor Yosys): the model
// written as an ngspice behavioural source (.func + B source, device/model.hh's bsource_expr)
// and BSIM-CMG solved side by side in one operating point (decks/playback.sp) at seeded bias
// points over 0..Vdd on |Vgs| and 10 mV..Vdd on |Vds| that are not sweep points.
#pragma once
#include <string>
#include <vector>

#include "device/fitfile.hh"
#include "device/sweep.hh"

namespace mural::device {

struct PlayPoint {
  std::string device;
  double vgs = 0, vds = 0;           // magnitudes, V
  double id_bsim = 0, id_model = 0;  // |Id|, A
  std::string region;                // sub, near, strong (around the extracted vth_lin, +-50 mV)
  double err() const { return id_model / id_bsim - 1; }
};

constexpr double kRegionHalfWidth = 0.05;
std::string region_of(double vgs, double vth_lin);

// n points per device in [0, vdd] x [10 mV, vdd], none within 0.25 mV of a sweep point in both
// coordinates (the sweep step of the corner): points the fit never saw.
std::vector<PlayPoint> playback_points(const std::string& device, double vdd, int n, unsigned seed);

// The deck: every device of `fits` with its points. phit is what the B-source model is written
// with (kT/q at the corner's temperature in kelvin).
std::string playback_circuit(const CornerSpec& c, const std::vector<DeviceFit>& fits,
                             const std::vector<PlayPoint>& points, double phit);

// Runs the deck once (one `op`) and fills id_bsim and id_model. Throws SimError with the tag.
void run_playback(const Context& ctx, const CornerSpec& c, const std::vector<DeviceFit>& fits,
                  std::vector<PlayPoint>& points, double phit, const std::string& tag);

// TSV: device flavour type corner vgs vds id_bsim id_model err region.
std::string format_playback(const std::vector<PlayPoint>& pts, const std::string& corner);
std::vector<PlayPoint> read_playback(const std::string& path);

}  // namespace mural::device
